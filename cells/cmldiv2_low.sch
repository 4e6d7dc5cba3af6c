v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 -700 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -660 0 0 {name=p7 lab=outn}
C {sg13g2_pr/npn13G2.sym} -300 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 -570 0 0 {name=l3 lab=shiftp}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=gnd}
T {clock follower, one VBE down} -260 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -630 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 -570 0 0 {name=l7 lab=shiftn}
C {lab_pin.sym} 20 -600 0 0 {name=l8 lab=gnd}
T {clock follower, one VBE down} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -480 0 0 {name=R1 w=1e-6 l=1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} -280 -510 0 0 {name=l9 lab=shiftp}
C {lab_pin.sym} -280 -450 0 0 {name=l10 lab=clkp}
T {shift: 45 mV at 140 uA, keeps the clock pair out of saturation} -240 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -480 0 0 {name=R2 w=1e-6 l=1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l11 lab=shiftn}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=clkn}
T {shift: 45 mV at 140 uA} 60 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -340 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -370 0 0 {name=l13 lab=clkp}
C {lab_pin.sym} -320 -340 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -280 -310 0 0 {name=l15 lab=followp}
C {lab_pin.sym} -280 -340 0 0 {name=l16 lab=gnd}
T {follower tail: 140 uA, one unit on twice the resistor. As DIV3 it divides 10 GHz at slow, and the margin row needs 5.2 GHz (chain bench)} -260 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -340 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -370 0 0 {name=l17 lab=clkn}
C {lab_pin.sym} -20 -340 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 -310 0 0 {name=l19 lab=follown}
C {lab_pin.sym} 20 -340 0 0 {name=l20 lab=gnd}
T {follower tail: 140 uA} 40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -240 0 0 {name=R3 w=1e-6 l=8e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} -280 -270 0 0 {name=l21 lab=followp}
C {lab_pin.sym} -280 -210 0 0 {name=l22 lab=gnd}
T {two unit lengths} -240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -240 0 0 {name=R4 w=1e-6 l=8e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=follown}
C {lab_pin.sym} 20 -210 0 0 {name=l24 lab=gnd}
T {two unit lengths} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=R5 w=1e-6 l=2.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 -930 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 400 -870 0 0 {name=l26 lab=masterp}
T {load: 610 Ohm, 300 mV swing at 500 uA} 440 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -900 0 0 {name=R6 w=1e-6 l=2.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 700 -930 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 700 -870 0 0 {name=l28 lab=mastern}
T {load: 610 Ohm, 300 mV swing at 500 uA} 740 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -700 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -730 0 0 {name=l29 lab=mastern}
C {lab_pin.sym} 280 -700 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 320 -670 0 0 {name=l31 lab=masterdata}
C {lab_pin.sym} 320 -700 0 0 {name=l32 lab=gnd}
T {data pair: one finger, least capacitance} 340 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -700 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -730 0 0 {name=l33 lab=masterp}
C {lab_pin.sym} 480 -700 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 520 -670 0 0 {name=l35 lab=masterdata}
C {lab_pin.sym} 520 -700 0 0 {name=l36 lab=gnd}
T {data pair: one finger} 540 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -700 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -730 0 0 {name=l37 lab=mastern}
C {lab_pin.sym} 680 -700 0 0 {name=l38 lab=masterp}
C {lab_pin.sym} 720 -670 0 0 {name=l39 lab=masterhold}
C {lab_pin.sym} 720 -700 0 0 {name=l40 lab=gnd}
T {hold pair: one finger} 740 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -700 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -730 0 0 {name=l41 lab=masterp}
C {lab_pin.sym} 880 -700 0 0 {name=l42 lab=mastern}
C {lab_pin.sym} 920 -670 0 0 {name=l43 lab=masterhold}
C {lab_pin.sym} 920 -700 0 0 {name=l44 lab=gnd}
T {hold pair: one finger} 940 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -530 0 0 {name=l45 lab=masterdata}
C {lab_pin.sym} 480 -500 0 0 {name=l46 lab=clkp}
C {lab_pin.sym} 520 -470 0 0 {name=l47 lab=mastertail}
C {lab_pin.sym} 520 -500 0 0 {name=l48 lab=gnd}
T {clock pair: one finger at 750 uA} 540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -530 0 0 {name=l49 lab=masterhold}
C {lab_pin.sym} 780 -500 0 0 {name=l50 lab=clkn}
C {lab_pin.sym} 820 -470 0 0 {name=l51 lab=mastertail}
C {lab_pin.sym} 820 -500 0 0 {name=l52 lab=gnd}
T {clock pair: one finger at 750 uA} 840 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 650 -340 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 670 -370 0 0 {name=l53 lab=mastertail}
C {lab_pin.sym} 630 -340 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 670 -310 0 0 {name=l55 lab=masteremitter}
C {lab_pin.sym} 670 -340 0 0 {name=l56 lab=gnd}
T {latch tail: two units, 500 uA, set by the chain jitter budget and not by speed. A third unit costs 1.7 mW for 57 instead of 85 fs of edge jitter (model bench chain edges at slow)} 690 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 670 -240 0 0 {name=R7 w=2e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 670 -270 0 0 {name=l57 lab=masteremitter}
C {lab_pin.sym} 670 -210 0 0 {name=l58 lab=gnd}
T {two unit resistors in parallel} 710 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -900 0 0 {name=R8 w=1e-6 l=2.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 -930 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 1200 -870 0 0 {name=l60 lab=outp}
T {load: 610 Ohm, 300 mV swing at 500 uA} 1240 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -900 0 0 {name=R9 w=1e-6 l=2.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 -930 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 1500 -870 0 0 {name=l62 lab=outn}
T {load: 610 Ohm, 300 mV swing at 500 uA} 1540 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -700 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -730 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1080 -700 0 0 {name=l64 lab=masterp}
C {lab_pin.sym} 1120 -670 0 0 {name=l65 lab=slavedata}
C {lab_pin.sym} 1120 -700 0 0 {name=l66 lab=gnd}
T {data pair: one finger} 1140 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -700 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -730 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 1280 -700 0 0 {name=l68 lab=mastern}
C {lab_pin.sym} 1320 -670 0 0 {name=l69 lab=slavedata}
C {lab_pin.sym} 1320 -700 0 0 {name=l70 lab=gnd}
T {data pair: one finger} 1340 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -700 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -730 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1480 -700 0 0 {name=l72 lab=outp}
C {lab_pin.sym} 1520 -670 0 0 {name=l73 lab=slavehold}
C {lab_pin.sym} 1520 -700 0 0 {name=l74 lab=gnd}
T {hold pair: one finger} 1540 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -700 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -730 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 1680 -700 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 1720 -670 0 0 {name=l77 lab=slavehold}
C {lab_pin.sym} 1720 -700 0 0 {name=l78 lab=gnd}
T {hold pair: one finger} 1740 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -500 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -530 0 0 {name=l79 lab=slavedata}
C {lab_pin.sym} 1280 -500 0 0 {name=l80 lab=clkn}
C {lab_pin.sym} 1320 -470 0 0 {name=l81 lab=slavetail}
C {lab_pin.sym} 1320 -500 0 0 {name=l82 lab=gnd}
T {clock pair: one finger at 750 uA} 1340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -500 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -530 0 0 {name=l83 lab=slavehold}
C {lab_pin.sym} 1580 -500 0 0 {name=l84 lab=clkp}
C {lab_pin.sym} 1620 -470 0 0 {name=l85 lab=slavetail}
C {lab_pin.sym} 1620 -500 0 0 {name=l86 lab=gnd}
T {clock pair: one finger at 750 uA} 1640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 -340 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1470 -370 0 0 {name=l87 lab=slavetail}
C {lab_pin.sym} 1430 -340 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1470 -310 0 0 {name=l89 lab=slaveemitter}
C {lab_pin.sym} 1470 -340 0 0 {name=l90 lab=gnd}
T {latch tail: two units, 500 uA} 1490 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1470 -240 0 0 {name=R10 w=2e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1470 -270 0 0 {name=l91 lab=slaveemitter}
C {lab_pin.sym} 1470 -210 0 0 {name=l92 lab=gnd}
T {two unit resistors in parallel} 1510 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 -130 0 0 {name=l93 lab=inp}
C {lab_pin.sym} -600 -70 0 0 {name=l94 lab=gnd}
T {input stub} -560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -450 -130 0 0 {name=l95 lab=inn}
C {lab_pin.sym} -450 -70 0 0 {name=l96 lab=gnd}
T {input stub} -410 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l97 lab=clkp}
C {lab_pin.sym} -300 -70 0 0 {name=l98 lab=gnd}
T {clock line to both latches} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -150 -130 0 0 {name=l99 lab=clkn}
C {lab_pin.sym} -150 -70 0 0 {name=l100 lab=gnd}
T {clock line to both latches} -110 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l101 lab=masterp}
C {lab_pin.sym} 0 -70 0 0 {name=l102 lab=gnd}
T {master to slave} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 -100 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l103 lab=mastern}
C {lab_pin.sym} 150 -70 0 0 {name=l104 lab=gnd}
T {master to slave} 190 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 300 -70 0 0 {name=l106 lab=gnd}
T {feedback and route to the next stage} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 -100 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 450 -70 0 0 {name=l108 lab=gnd}
T {feedback and route to the next stage} 490 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 600 -70 0 0 {name=l110 lab=gnd}
T {bias line} 640 -150 0 0 0.2 0.2 {}
