v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vddl}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=gnd}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -700 0 0 {name=p6 lab=out}
C {sg13g2_pr/npn13G2.sym} -300 -700 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -730 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -320 -700 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 -670 0 0 {name=l3 lab=shift1p}
C {lab_pin.sym} -280 -700 0 0 {name=l4 lab=gnd}
T {first VBE shift} -260 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -700 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -730 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -20 -700 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 -670 0 0 {name=l7 lab=shift1n}
C {lab_pin.sym} 20 -700 0 0 {name=l8 lab=gnd}
T {first VBE shift} 40 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -580 0 0 {name=R1 w=1e-6 l=60e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} -280 -610 0 0 {name=l9 lab=shift1p}
C {lab_pin.sym} -280 -550 0 0 {name=l10 lab=gnd}
T {15.7 kOhm: 150 uA at 2.4 V} -240 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -580 0 0 {name=R2 w=1e-6 l=60e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 20 -610 0 0 {name=l11 lab=shift1n}
C {lab_pin.sym} 20 -550 0 0 {name=l12 lab=gnd}
T {15.7 kOhm: 150 uA at 2.4 V} 60 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -440 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -470 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} -320 -440 0 0 {name=l14 lab=shift1p}
C {lab_pin.sym} -280 -410 0 0 {name=l15 lab=shift2p}
C {lab_pin.sym} -280 -440 0 0 {name=l16 lab=gnd}
T {second VBE shift} -260 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -440 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -470 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} -20 -440 0 0 {name=l18 lab=shift1n}
C {lab_pin.sym} 20 -410 0 0 {name=l19 lab=shift2n}
C {lab_pin.sym} 20 -440 0 0 {name=l20 lab=gnd}
T {second VBE shift} 40 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -320 0 0 {name=R3 w=1e-6 l=16e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} -280 -350 0 0 {name=l21 lab=shift2p}
C {lab_pin.sym} -280 -290 0 0 {name=l22 lab=gatep}
T {divider top: gates near 0.85 V at every corner} -240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -320 0 0 {name=R4 w=1e-6 l=16e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l23 lab=shift2n}
C {lab_pin.sym} 20 -290 0 0 {name=l24 lab=gaten}
T {divider top} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -200 0 0 {name=R5 w=1e-6 l=20e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l25 lab=gatep}
C {lab_pin.sym} -280 -170 0 0 {name=l26 lab=gnd}
T {divider bottom: 0.55 of the shifted level} -240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R6 w=1e-6 l=20e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l27 lab=gaten}
C {lab_pin.sym} 20 -170 0 0 {name=l28 lab=gnd}
T {divider bottom} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l29 lab=vddl}
C {lab_pin.sym} 380 -800 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 420 -770 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 420 -800 0 0 {name=l32 lab=vddl}
T {mirror: twice the pair's width, so its diode drop leaves the pair in saturation at 1.14 V} 440 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=M4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l33 lab=vddl}
C {lab_pin.sym} 680 -800 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 720 -770 0 0 {name=l35 lab=ampout}
C {lab_pin.sym} 720 -800 0 0 {name=l36 lab=vddl}
T {mirror output} 740 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 380 -600 0 0 {name=l38 lab=gatep}
C {lab_pin.sym} 420 -570 0 0 {name=l39 lab=source}
C {lab_pin.sym} 420 -600 0 0 {name=l40 lab=gnd}
T {input pair: switches on the 170 mV gate swing, four times the first width with the tail for a fast ampout} 440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l41 lab=ampout}
C {lab_pin.sym} 680 -600 0 0 {name=l42 lab=gaten}
C {lab_pin.sym} 720 -570 0 0 {name=l43 lab=source}
C {lab_pin.sym} 720 -600 0 0 {name=l44 lab=gnd}
T {input pair} 740 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 570 -450 0 0 {name=R7 w=4e-6 l=2.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 570 -480 0 0 {name=l45 lab=source}
C {lab_pin.sym} 570 -420 0 0 {name=l46 lab=gnd}
T {tail: about 0.17 kOhm, 0.89 mA at tt and 0.49 mA at slow and -40 C, where the converter sets the chain's top input} 610 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l47 lab=inverted}
C {lab_pin.sym} 980 -600 0 0 {name=l48 lab=ampout}
C {lab_pin.sym} 1020 -570 0 0 {name=l49 lab=gnd}
C {lab_pin.sym} 1020 -600 0 0 {name=l50 lab=gnd}
T {threshold set for duty near 50 %; 3u to drive the output pair} 1040 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=l51 lab=vddl}
C {lab_pin.sym} 980 -800 0 0 {name=l52 lab=ampout}
C {lab_pin.sym} 1020 -770 0 0 {name=l53 lab=inverted}
C {lab_pin.sym} 1020 -800 0 0 {name=l54 lab=vddl}
T {threshold set for duty near 50 %, kept at twice the NMOS} 1040 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1280 -600 0 0 {name=l56 lab=inverted}
C {lab_pin.sym} 1320 -570 0 0 {name=l57 lab=gnd}
C {lab_pin.sym} 1320 -600 0 0 {name=l58 lab=gnd}
T {drives the TSPC clock, whose gates are 7.4 um wide} 1340 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -800 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l59 lab=vddl}
C {lab_pin.sym} 1280 -800 0 0 {name=l60 lab=inverted}
C {lab_pin.sym} 1320 -770 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1320 -800 0 0 {name=l62 lab=vddl}
T {drives the TSPC clock} 1340 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 -130 0 0 {name=l63 lab=inp}
C {lab_pin.sym} -600 -70 0 0 {name=l64 lab=gnd}
T {input stub} -560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -450 -130 0 0 {name=l65 lab=inn}
C {lab_pin.sym} -450 -70 0 0 {name=l66 lab=gnd}
T {input stub} -410 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l67 lab=gatep}
C {lab_pin.sym} -300 -70 0 0 {name=l68 lab=gnd}
T {shift to pair} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -150 -130 0 0 {name=l69 lab=gaten}
C {lab_pin.sym} -150 -70 0 0 {name=l70 lab=gnd}
T {shift to pair} -110 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l71 lab=ampout}
C {lab_pin.sym} 0 -70 0 0 {name=l72 lab=gnd}
T {pair to inverter} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 -100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l73 lab=out}
C {lab_pin.sym} 150 -70 0 0 {name=l74 lab=gnd}
T {route to the TSPC} 190 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -320 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -350 0 0 {name=l75 lab=gatep}
C {lab_pin.sym} -150 -290 0 0 {name=l76 lab=shift2p}
T {speed-up: the follower's edge reaches the gate nearly whole, the divider sets only its level} -110 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -320 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -350 0 0 {name=l77 lab=gaten}
C {lab_pin.sym} 150 -290 0 0 {name=l78 lab=shift2n}
T {speed-up} 190 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=C9 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l79 lab=shift2p}
C {lab_pin.sym} 300 -70 0 0 {name=l80 lab=gnd}
T {speed-up capacitor's bottom plate} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 -100 0 0 {name=C10 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l81 lab=shift2n}
C {lab_pin.sym} 450 -70 0 0 {name=l82 lab=gnd}
T {bottom plate} 490 -150 0 0 0.2 0.2 {}
