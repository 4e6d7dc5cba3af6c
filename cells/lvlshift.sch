v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shifter of the static controls (enable, mute, hold, band and DAC bits): no bias stack or assist, since no pulse passes it; UP and DN use lvlshift_fast} -300 -300 0 0 0.25 0.25 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vddl}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vcc}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=gnd}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=in}
C {opin.sym} -300 -120 0 0 {name=p5 lab=out}
C {opin.sym} -300 -100 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
T {input inverter: one lv load on the driver} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=gnd}
T {input inverter} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=sa}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=gnd}
T {pull-down A: thin oxide for drive at 1.14 V} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN3 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=gnd}
T {pull-down B, equal to A} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4 w=8u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=sa}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vddl}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=gnd}
T {cascode A: gate at vddl keeps sa under 1 V} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN5 w=8u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=vddl}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=gnd}
T {cascode B, equal to A} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=xb}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vcc}
T {latch: weak, so the pull-down wins at slow} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 320 230 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 280 200 0 0 {name=l31 lab=xa}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vcc}
T {latch, equal to MP2} 330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 620 230 0 0 {name=l34 lab=s}
C {lab_pin.sym} 580 200 0 0 {name=l35 lab=xa}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vcc}
T {restoring inverter: light load on xa} 630 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=s}
C {lab_pin.sym} 920 230 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 880 200 0 0 {name=l39 lab=xa}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=gnd}
T {restoring inverter} 930 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP5 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1220 230 0 0 {name=l42 lab=sd}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=s}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vcc}
T {true path, first inverter} 1230 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 1520 230 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 1480 200 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=gnd}
T {true path, first inverter} 1530 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=s}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=st}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vcc}
T {pass gate: matches the delay of the true path's first inverter} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=st}
C {lab_pin.sym} 320 430 0 0 {name=l54 lab=s}
C {lab_pin.sym} 280 400 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=gnd}
T {pass gate, nmos half} 330 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MP7 w=12u l=0.45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 620 430 0 0 {name=l58 lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l59 lab=sd}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vcc}
T {true output: a pump switch gate of about 40 fF} 630 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN9 w=6u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l61 lab=out}
C {lab_pin.sym} 920 430 0 0 {name=l62 lab=gnd}
C {lab_pin.sym} 880 400 0 0 {name=l63 lab=sd}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=gnd}
T {true output, nmos half} 930 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP8 w=12u l=0.45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 1220 430 0 0 {name=l66 lab=outb}
C {lab_pin.sym} 1180 400 0 0 {name=l67 lab=st}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vcc}
T {complement output, equal to the true output} 1230 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MN10 w=6u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 1520 430 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 1480 400 0 0 {name=l71 lab=st}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=gnd}
T {complement output, nmos half} 1530 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l73 lab=xa}
C {lab_pin.sym} 0 830 0 0 {name=l74 lab=gnd}
T {latch node} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l75 lab=xb}
C {lab_pin.sym} 300 830 0 0 {name=l76 lab=gnd}
T {latch node} 330 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l77 lab=out}
C {lab_pin.sym} 600 830 0 0 {name=l78 lab=gnd}
T {output wire} 630 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l79 lab=outb}
C {lab_pin.sym} 900 830 0 0 {name=l80 lab=gnd}
T {output wire} 930 730 0 0 0.2 0.2 {}
