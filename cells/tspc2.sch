v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vddl}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -780 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -770 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=vddl}
T {input stage} 40 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l5 lab=stack}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -570 0 0 {name=l7 lab=first}
C {lab_pin.sym} 20 -600 0 0 {name=l8 lab=vddl}
T {input stage} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=first}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=q}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=gnd}
T {input stage} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l13 lab=vddl}
C {lab_pin.sym} 280 -800 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -770 0 0 {name=l15 lab=second}
C {lab_pin.sym} 320 -800 0 0 {name=l16 lab=vddl}
T {precharge} 340 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l17 lab=second}
C {lab_pin.sym} 280 -600 0 0 {name=l18 lab=first}
C {lab_pin.sym} 320 -570 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 320 -600 0 0 {name=l20 lab=gnd}
T {evaluate, 3u: the falling output edge has two stages to the rising one's one} 340 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l21 lab=foot}
C {lab_pin.sym} 280 -400 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 -370 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 320 -400 0 0 {name=l24 lab=gnd}
T {evaluate} 340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M7 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 580 -800 0 0 {name=l26 lab=second}
C {lab_pin.sym} 620 -770 0 0 {name=l27 lab=q}
C {lab_pin.sym} 620 -800 0 0 {name=l28 lab=vddl}
T {pull-up against the stack below, duty near 50 %} 640 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l29 lab=q}
C {lab_pin.sym} 580 -600 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 -570 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 620 -600 0 0 {name=l32 lab=gnd}
T {pull-down, duty near 50 %} 640 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M9 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=second}
C {lab_pin.sym} 620 -370 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 620 -400 0 0 {name=l36 lab=gnd}
T {pull-down, duty near 50 %} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l37 lab=out}
C {lab_pin.sym} 880 -400 0 0 {name=l38 lab=q}
C {lab_pin.sym} 920 -370 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 920 -400 0 0 {name=l40 lab=gnd}
T {output buffer: 2u/3u for fast edges into the PFD and the next stage, duty near 50 %} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l41 lab=vddl}
C {lab_pin.sym} 880 -600 0 0 {name=l42 lab=q}
C {lab_pin.sym} 920 -570 0 0 {name=l43 lab=out}
C {lab_pin.sym} 920 -600 0 0 {name=l44 lab=vddl}
T {output buffer} 940 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 -130 0 0 {name=l45 lab=clk}
C {lab_pin.sym} -600 -70 0 0 {name=l46 lab=gnd}
T {clock stub} -560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -450 -130 0 0 {name=l47 lab=q}
C {lab_pin.sym} -450 -70 0 0 {name=l48 lab=gnd}
T {feedback to the input stage} -410 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l49 lab=out}
C {lab_pin.sym} -300 -70 0 0 {name=l50 lab=gnd}
T {route to the next stage} -260 -150 0 0 0.2 0.2 {}
