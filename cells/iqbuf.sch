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
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=R1 w=20e-6 l=6.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -300 -370 0 0 {name=l2 lab=outn}
T {load: 93 Ohm, 280 mV at 3 mA; 136 um2 since its mismatch moves the sampler edge} -270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=R2 w=20e-6 l=6.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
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
T {pair: six Nx=1 a side, one area draw each; four load DIV1 too little for the DAC's bottom code at fast, eight nearly too much for its top code at slow} -700 -290 0 0 0.2 0.2 {}
T {pair: matches Q1 to Q6} 400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q17A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 220 330 0 0 {name=l95 lab=te1}
C {lab_pin.sym} 220 300 0 0 {name=l96 lab=gnd}
T {tail unit: 12 of 0.25 mA give 3 mA, one mismatch draw each} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 400 0 0 {name=R3A w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l97 lab=te1}
C {lab_pin.sym} 220 430 0 0 {name=l98 lab=gnd}
T {unit emitter resistor} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=Q17B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 270 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 520 330 0 0 {name=l101 lab=te2}
C {lab_pin.sym} 520 300 0 0 {name=l102 lab=gnd}
T {matches Q17A} 540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=R3B w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l103 lab=te2}
C {lab_pin.sym} 520 430 0 0 {name=l104 lab=gnd}
T {matches R3A} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q17C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 780 300 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l107 lab=te3}
C {lab_pin.sym} 820 300 0 0 {name=l108 lab=gnd}
T {matches Q17A} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=R3C w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l109 lab=te3}
C {lab_pin.sym} 820 430 0 0 {name=l110 lab=gnd}
T {matches R3A} 860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=Q17D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 270 0 0 {name=l111 lab=tail}
C {lab_pin.sym} 1080 300 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1120 330 0 0 {name=l113 lab=te4}
C {lab_pin.sym} 1120 300 0 0 {name=l114 lab=gnd}
T {matches Q17A} 1140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 400 0 0 {name=R3D w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 370 0 0 {name=l115 lab=te4}
C {lab_pin.sym} 1120 430 0 0 {name=l116 lab=gnd}
T {matches R3A} 1160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=Q17E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 0 {name=l117 lab=tail}
C {lab_pin.sym} 1380 300 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1420 330 0 0 {name=l119 lab=te5}
C {lab_pin.sym} 1420 300 0 0 {name=l120 lab=gnd}
T {matches Q17A} 1440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 400 0 0 {name=R3E w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 370 0 0 {name=l121 lab=te5}
C {lab_pin.sym} 1420 430 0 0 {name=l122 lab=gnd}
T {matches R3A} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 300 0 0 {name=Q17F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 270 0 0 {name=l123 lab=tail}
C {lab_pin.sym} 1680 300 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 1720 330 0 0 {name=l125 lab=te6}
C {lab_pin.sym} 1720 300 0 0 {name=l126 lab=gnd}
T {matches Q17A} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 400 0 0 {name=R3F w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 370 0 0 {name=l127 lab=te6}
C {lab_pin.sym} 1720 430 0 0 {name=l128 lab=gnd}
T {matches R3A} 1760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q17G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 0 {name=l129 lab=tail}
C {lab_pin.sym} 1980 300 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 2020 330 0 0 {name=l131 lab=te7}
C {lab_pin.sym} 2020 300 0 0 {name=l132 lab=gnd}
T {matches Q17A} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 400 0 0 {name=R3G w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 370 0 0 {name=l133 lab=te7}
C {lab_pin.sym} 2020 430 0 0 {name=l134 lab=gnd}
T {matches R3A} 2060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 300 0 0 {name=Q17H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 270 0 0 {name=l135 lab=tail}
C {lab_pin.sym} 2280 300 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 2320 330 0 0 {name=l137 lab=te8}
C {lab_pin.sym} 2320 300 0 0 {name=l138 lab=gnd}
T {matches Q17A} 2340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 400 0 0 {name=R3H w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 370 0 0 {name=l139 lab=te8}
C {lab_pin.sym} 2320 430 0 0 {name=l140 lab=gnd}
T {matches R3A} 2360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 300 0 0 {name=Q17I model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 270 0 0 {name=l141 lab=tail}
C {lab_pin.sym} 2580 300 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 2620 330 0 0 {name=l143 lab=te9}
C {lab_pin.sym} 2620 300 0 0 {name=l144 lab=gnd}
T {matches Q17A} 2640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 400 0 0 {name=R3I w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 370 0 0 {name=l145 lab=te9}
C {lab_pin.sym} 2620 430 0 0 {name=l146 lab=gnd}
T {matches R3A} 2660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2900 300 0 0 {name=Q17J model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 270 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 2880 300 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 2920 330 0 0 {name=l149 lab=te10}
C {lab_pin.sym} 2920 300 0 0 {name=l150 lab=gnd}
T {matches Q17A} 2940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2920 400 0 0 {name=R3J w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 370 0 0 {name=l151 lab=te10}
C {lab_pin.sym} 2920 430 0 0 {name=l152 lab=gnd}
T {matches R3A} 2960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 300 0 0 {name=Q17K model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 270 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 3180 300 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 3220 330 0 0 {name=l155 lab=te11}
C {lab_pin.sym} 3220 300 0 0 {name=l156 lab=gnd}
T {matches Q17A} 3240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 400 0 0 {name=R3K w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 370 0 0 {name=l157 lab=te11}
C {lab_pin.sym} 3220 430 0 0 {name=l158 lab=gnd}
T {matches R3A} 3260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 300 0 0 {name=Q17L model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 270 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 3480 300 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} 3520 330 0 0 {name=l161 lab=te12}
C {lab_pin.sym} 3520 300 0 0 {name=l162 lab=gnd}
T {matches Q17A} 3540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 400 0 0 {name=R3L w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 370 0 0 {name=l163 lab=te12}
C {lab_pin.sym} 3520 430 0 0 {name=l164 lab=gnd}
T {matches R3A} 3560 330 0 0 0.2 0.2 {}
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
