v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -360 0 0 {name=p7 lab=outn}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=R1 w=10e-6 l=3.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -300 -370 0 0 {name=l2 lab=outn}
T {load: 93 Ohm, 280 mV at 3 mA, wide for matching} -270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=R2 w=10e-6 l=3.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -430 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 700 -370 0 0 {name=l4 lab=outp}
T {load: matches R1} 730 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -700 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -680 -230 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -720 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -680 -170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -680 -200 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 -230 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -620 -200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -580 -170 0 0 {name=l15 lab=tail}
C {lab_pin.sym} -580 -200 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -230 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 520 -170 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 520 -200 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -500 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 -230 0 0 {name=l21 lab=outn}
C {lab_pin.sym} -520 -200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} -480 -170 0 0 {name=l23 lab=tail}
C {lab_pin.sym} -480 -200 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -400 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -230 0 0 {name=l29 lab=outn}
C {lab_pin.sym} -420 -200 0 0 {name=l30 lab=inp}
C {lab_pin.sym} -380 -170 0 0 {name=l31 lab=tail}
C {lab_pin.sym} -380 -200 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 720 -170 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 720 -200 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -300 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -230 0 0 {name=l37 lab=outn}
C {lab_pin.sym} -320 -200 0 0 {name=l38 lab=inp}
C {lab_pin.sym} -280 -170 0 0 {name=l39 lab=tail}
C {lab_pin.sym} -280 -200 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 780 -200 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 820 -170 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 820 -200 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -200 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -230 0 0 {name=l45 lab=outn}
C {lab_pin.sym} -220 -200 0 0 {name=l46 lab=inp}
C {lab_pin.sym} -180 -170 0 0 {name=l47 lab=tail}
C {lab_pin.sym} -180 -200 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -230 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 920 -170 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 920 -200 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -100 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -230 0 0 {name=l53 lab=outn}
C {lab_pin.sym} -120 -200 0 0 {name=l54 lab=inp}
C {lab_pin.sym} -80 -170 0 0 {name=l55 lab=tail}
C {lab_pin.sym} -80 -200 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 980 -200 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1020 -200 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 0 {name=l61 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 -200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1080 -200 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1120 -170 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1120 -200 0 0 {name=l68 lab=gnd}
T {pair: eight Nx=1 a side, the kit spreads area per device, not per emitter} -700 -290 0 0 0.2 0.2 {}
T {pair: matches Q1 to Q8} 400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 -30 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l71 lab=te1}
C {lab_pin.sym} 220 0 0 0 {name=l72 lab=gnd}
T {tail: 6 unit tails, 1.5 mA} 100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=R3 w=6e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 70 0 0 {name=l73 lab=te1}
C {lab_pin.sym} 220 130 0 0 {name=l74 lab=gnd}
T {6 unit emitter resistors} 100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 520 -30 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 520 30 0 0 {name=l77 lab=te2}
C {lab_pin.sym} 520 0 0 0 {name=l78 lab=gnd}
T {tail: matches Q17} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=R4 w=6e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 0 {name=l79 lab=te2}
C {lab_pin.sym} 520 130 0 0 {name=l80 lab=gnd}
T {matches R3} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1300 -370 0 0 {name=l82 lab=gnd}
T {route to the sampler} 1300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 1400 -370 0 0 {name=l84 lab=gnd}
T {matches C1} 1400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l85 lab=inp}
C {lab_pin.sym} 1500 -170 0 0 {name=l86 lab=gnd}
T {stub from DIV1} 1500 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 1600 -170 0 0 {name=l88 lab=gnd}
T {matches C3} 1600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1500 30 0 0 {name=l90 lab=gnd}
T {tail node} 1500 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 1600 30 0 0 {name=l92 lab=gnd}
T {bias line} 1600 40 0 0 0.2 0.2 {}
