v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vg}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vbn}
C {opin.sym} -300 240 0 0 {name=p7 lab=ip}
C {opin.sym} -300 280 0 0 {name=p8 lab=in}
C {opin.sym} -300 320 0 0 {name=p9 lab=qp}
C {opin.sym} -300 360 0 0 {name=p10 lab=qn}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 w=96u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=ip}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vcc}
T {load: 84 ohm at the top code, 4 um fingers as the DAC replica} 230 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M2 w=96u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vcc}
T {load: matches M1} 550 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=ms1}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=gnd}
T {data pair: 1.5 mA a device near peak ft} 870 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=ip}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=ms1}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=gnd}
T {data pair: matches Q1} 1190 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=ip}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=ms2}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=gnd}
T {latch pair: equal to the data pair} 1510 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=ip}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=ms2}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=gnd}
T {latch pair: matches Q3} 1830 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 240 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 210 0 0 {name=l25 lab=ms1}
C {lab_pin.sym} 180 240 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=mt}
C {lab_pin.sym} 220 240 0 0 {name=l28 lab=gnd}
T {clock pair: carries the full 3 mA tail} 230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 240 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 540 210 0 0 {name=l29 lab=ms2}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=mt}
C {lab_pin.sym} 540 240 0 0 {name=l32 lab=gnd}
T {clock pair: matches Q5} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 240 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 860 210 0 0 {name=l33 lab=mt}
C {lab_pin.sym} 820 240 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 860 270 0 0 {name=l35 lab=me1}
C {lab_pin.sym} 860 240 0 0 {name=l36 lab=gnd}
T {6 unit tails: 1.5 mA} 870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 240 0 0 {name=R1 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1160 210 0 0 {name=l37 lab=me1}
C {lab_pin.sym} 1160 270 0 0 {name=l38 lab=gnd}
T {6 unit emitter resistors in parallel} 1190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 240 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1500 210 0 0 {name=l39 lab=mt}
C {lab_pin.sym} 1460 240 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1500 270 0 0 {name=l41 lab=me2}
C {lab_pin.sym} 1500 240 0 0 {name=l42 lab=gnd}
T {6 unit tails: 1.5 mA, 3 mA a latch with Q7} 1510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 240 0 0 {name=R2 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l43 lab=me2}
C {lab_pin.sym} 1800 270 0 0 {name=l44 lab=gnd}
T {matches R1} 1830 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 480 0 0 {name=M3 w=96u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 180 480 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 220 510 0 0 {name=l47 lab=qp}
C {lab_pin.sym} 220 480 0 0 {name=l48 lab=vcc}
T {load: equal to M1 for equal I and Q} 230 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=M4 w=96u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 500 480 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 540 510 0 0 {name=l51 lab=qn}
C {lab_pin.sym} 540 480 0 0 {name=l52 lab=vcc}
T {load: matches M3} 550 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 480 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 450 0 0 {name=l53 lab=qn}
C {lab_pin.sym} 820 480 0 0 {name=l54 lab=ip}
C {lab_pin.sym} 860 510 0 0 {name=l55 lab=ss1}
C {lab_pin.sym} 860 480 0 0 {name=l56 lab=gnd}
T {data pair: 1.5 mA a device near peak ft} 870 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 480 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1180 450 0 0 {name=l57 lab=qp}
C {lab_pin.sym} 1140 480 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1180 510 0 0 {name=l59 lab=ss1}
C {lab_pin.sym} 1180 480 0 0 {name=l60 lab=gnd}
T {data pair: matches Q9} 1190 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 480 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1500 450 0 0 {name=l61 lab=qn}
C {lab_pin.sym} 1460 480 0 0 {name=l62 lab=qp}
C {lab_pin.sym} 1500 510 0 0 {name=l63 lab=ss2}
C {lab_pin.sym} 1500 480 0 0 {name=l64 lab=gnd}
T {latch pair: equal to the data pair} 1510 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 480 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 450 0 0 {name=l65 lab=qp}
C {lab_pin.sym} 1780 480 0 0 {name=l66 lab=qn}
C {lab_pin.sym} 1820 510 0 0 {name=l67 lab=ss2}
C {lab_pin.sym} 1820 480 0 0 {name=l68 lab=gnd}
T {latch pair: matches Q11} 1830 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 720 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 690 0 0 {name=l69 lab=ss1}
C {lab_pin.sym} 180 720 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 220 750 0 0 {name=l71 lab=st}
C {lab_pin.sym} 220 720 0 0 {name=l72 lab=gnd}
T {clock pair: carries the full 3 mA tail} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 720 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 540 690 0 0 {name=l73 lab=ss2}
C {lab_pin.sym} 500 720 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 540 750 0 0 {name=l75 lab=st}
C {lab_pin.sym} 540 720 0 0 {name=l76 lab=gnd}
T {clock pair: matches Q13} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 720 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 860 690 0 0 {name=l77 lab=st}
C {lab_pin.sym} 820 720 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 860 750 0 0 {name=l79 lab=se1}
C {lab_pin.sym} 860 720 0 0 {name=l80 lab=gnd}
T {6 unit tails: 1.5 mA} 870 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 720 0 0 {name=R3 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1160 690 0 0 {name=l81 lab=se1}
C {lab_pin.sym} 1160 750 0 0 {name=l82 lab=gnd}
T {6 unit emitter resistors in parallel} 1190 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 720 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1500 690 0 0 {name=l83 lab=st}
C {lab_pin.sym} 1460 720 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 1500 750 0 0 {name=l85 lab=se2}
C {lab_pin.sym} 1500 720 0 0 {name=l86 lab=gnd}
T {6 unit tails: 1.5 mA, 3 mA a latch with Q15} 1510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 720 0 0 {name=R4 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l87 lab=se2}
C {lab_pin.sym} 1800 750 0 0 {name=l88 lab=gnd}
T {matches R3} 1830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 960 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l89 lab=ip}
C {lab_pin.sym} 200 990 0 0 {name=l90 lab=gnd}
T {wire: short I net to its two loads} 230 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l91 lab=in}
C {lab_pin.sym} 520 990 0 0 {name=l92 lab=gnd}
T {wire: matches CW1} 550 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 960 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l93 lab=qp}
C {lab_pin.sym} 840 990 0 0 {name=l94 lab=gnd}
T {wire: Q routed as I} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 960 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 930 0 0 {name=l95 lab=qn}
C {lab_pin.sym} 1160 990 0 0 {name=l96 lab=gnd}
T {wire: matches CW3} 1190 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 960 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 930 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 1480 990 0 0 {name=l98 lab=gnd}
T {wire: oscillator feed} 1510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 960 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 1800 990 0 0 {name=l100 lab=gnd}
T {wire: matches CW5} 1830 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l101 lab=vg}
C {lab_pin.sym} 200 1230 0 0 {name=l102 lab=gnd}
T {wire: load-gate line to four loads} 230 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 520 1230 0 0 {name=l104 lab=gnd}
T {wire: tail bias line} 550 1120 0 0 0.2 0.2 {}
