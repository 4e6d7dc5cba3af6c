v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vddl}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=fb}
C {opin.sym} -340 -130 0 0 {name=p5 lab=up}
C {opin.sym} -340 -100 0 0 {name=p6 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ap}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
T {arm precharge, off in reset} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=a}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vddl}
T {arm precharge while ref is low: a must be high again within ref's low half at slow} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=gnd}
T {disarm on reset: wide, since the fall of a ends the pulse and its slope sets that edge's noise} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=ub}
C {lab_pin.sym} 20 480 0 0 {name=l14 lab=ua}
C {lab_pin.sym} -20 450 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=gnd}
T {evaluate on the ref edge: the fall of ub into MP5 sets UP's slope and the edge noise} 120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=ua}
C {lab_pin.sym} 20 630 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=a}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=gnd}
T {evaluate: wider than MN2 for a steeper fall of ub} 120 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP3 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l21 lab=vddl}
C {lab_pin.sym} 20 780 0 0 {name=l22 lab=ub}
C {lab_pin.sym} -20 750 0 0 {name=l23 lab=a}
C {lab_pin.sym} 20 750 0 0 {name=l24 lab=vddl}
T {reset pull-up of ub: its rise ends the pulse, against MN3 turning off} 120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 20 930 0 0 {name=l26 lab=ub}
C {lab_pin.sym} -20 900 0 0 {name=l27 lab=up}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=vddl}
T {keeper: holds ub high between pulses, weak against MN2 and MN3} 120 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MN4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l29 lab=ub}
C {lab_pin.sym} 20 1080 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} -20 1050 0 0 {name=l31 lab=up}
C {lab_pin.sym} 20 1050 0 0 {name=l32 lab=gnd}
T {keeper: holds UP through a pulse that outlasts ref, weak against MP3} 120 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP5 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=vddl}
C {lab_pin.sym} 20 1230 0 0 {name=l34 lab=up}
C {lab_pin.sym} -20 1200 0 0 {name=l35 lab=ub}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vddl}
T {output: UP's rising slope into shifter and nand sets the PFD's edge noise} 120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MN5 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l37 lab=up}
C {lab_pin.sym} 20 1380 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} -20 1350 0 0 {name=l39 lab=ub}
C {lab_pin.sym} 20 1350 0 0 {name=l40 lab=gnd}
T {output: UP's fall after reset, the end of the pulse} 120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=vddl}
C {lab_pin.sym} 1620 30 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 1580 0 0 0 {name=l43 lab=rst}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=vddl}
T {arm precharge, as MP1} 1720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MP7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l45 lab=bp}
C {lab_pin.sym} 1620 180 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1580 150 0 0 {name=l47 lab=fb}
C {lab_pin.sym} 1620 150 0 0 {name=l48 lab=vddl}
T {arm precharge while fb is low, as MP2} 1720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=b}
C {lab_pin.sym} 1620 330 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} 1580 300 0 0 {name=l51 lab=rst}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=gnd}
T {disarm, as MN1} 1720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MN7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l53 lab=db}
C {lab_pin.sym} 1620 480 0 0 {name=l54 lab=da}
C {lab_pin.sym} 1580 450 0 0 {name=l55 lab=fb}
C {lab_pin.sym} 1620 450 0 0 {name=l56 lab=gnd}
T {evaluate on the fb edge, as MN2} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN8 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=da}
C {lab_pin.sym} 1620 630 0 0 {name=l58 lab=gnd}
C {lab_pin.sym} 1580 600 0 0 {name=l59 lab=b}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=gnd}
T {evaluate, as MN3} 1720 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=MP8 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l61 lab=vddl}
C {lab_pin.sym} 1620 780 0 0 {name=l62 lab=db}
C {lab_pin.sym} 1580 750 0 0 {name=l63 lab=b}
C {lab_pin.sym} 1620 750 0 0 {name=l64 lab=vddl}
T {reset pull-up, as MP3} 1720 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MP9 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l65 lab=vddl}
C {lab_pin.sym} 1620 930 0 0 {name=l66 lab=db}
C {lab_pin.sym} 1580 900 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 1620 900 0 0 {name=l68 lab=vddl}
T {keeper, as MP4} 1720 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1050 0 0 {name=MN9 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 0 {name=l69 lab=db}
C {lab_pin.sym} 1620 1080 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 1580 1050 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 1620 1050 0 0 {name=l72 lab=gnd}
T {keeper, as MN4} 1720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP10 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l73 lab=vddl}
C {lab_pin.sym} 1620 1230 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1580 1200 0 0 {name=l75 lab=db}
C {lab_pin.sym} 1620 1200 0 0 {name=l76 lab=vddl}
T {output: DN's slope, as MP5} 1720 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MN10 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 1620 1380 0 0 {name=l78 lab=gnd}
C {lab_pin.sym} 1580 1350 0 0 {name=l79 lab=db}
C {lab_pin.sym} 1620 1350 0 0 {name=l80 lab=gnd}
T {output, as MN5} 1720 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l81 lab=vddl}
C {lab_pin.sym} 3220 30 0 0 {name=l82 lab=rstb}
C {lab_pin.sym} 3180 0 0 0 {name=l83 lab=up}
C {lab_pin.sym} 3220 0 0 0 {name=l84 lab=vddl}
T {reset nand: small, since its delay is part of the on-time} 3320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MP12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 0 {name=l85 lab=vddl}
C {lab_pin.sym} 3220 180 0 0 {name=l86 lab=rstb}
C {lab_pin.sym} 3180 150 0 0 {name=l87 lab=dn}
C {lab_pin.sym} 3220 150 0 0 {name=l88 lab=vddl}
T {reset nand} 3320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MN11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l89 lab=rstb}
C {lab_pin.sym} 3220 330 0 0 {name=l90 lab=rn}
C {lab_pin.sym} 3180 300 0 0 {name=l91 lab=up}
C {lab_pin.sym} 3220 300 0 0 {name=l92 lab=gnd}
T {reset nand} 3320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 450 0 0 {name=MN12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 420 0 0 {name=l93 lab=rn}
C {lab_pin.sym} 3220 480 0 0 {name=l94 lab=gnd}
C {lab_pin.sym} 3180 450 0 0 {name=l95 lab=dn}
C {lab_pin.sym} 3220 450 0 0 {name=l96 lab=gnd}
T {reset nand} 3320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MP13 w=1u l=0.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l97 lab=vddl}
C {lab_pin.sym} 3220 630 0 0 {name=l98 lab=rd}
C {lab_pin.sym} 3180 600 0 0 {name=l99 lab=rstb}
C {lab_pin.sym} 3220 600 0 0 {name=l100 lab=vddl}
T {reset delay: with C5 on rd it sets the on-time, whose pulse the shifters must pass at slow with no dead zone. it drives only MP14 and MN14, so its slow ramp stays off a and b. short, since a 0.73u channel kicked rd up to 0.5 V past the rails through its own gate charge} 3320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 750 0 0 {name=MN13 w=0.5u l=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 720 0 0 {name=l101 lab=rd}
C {lab_pin.sym} 3220 780 0 0 {name=l102 lab=gnd}
C {lab_pin.sym} 3180 750 0 0 {name=l103 lab=rstb}
C {lab_pin.sym} 3220 750 0 0 {name=l104 lab=gnd}
T {reset delay, with MP13} 3320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l113 lab=vddl}
C {lab_pin.sym} 4820 30 0 0 {name=l114 lab=rdb}
C {lab_pin.sym} 4780 0 0 0 {name=l115 lab=rd}
C {lab_pin.sym} 4820 0 0 0 {name=l116 lab=vddl}
T {reset buffer: squares up the ramp of rd} 4920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 150 0 0 {name=MN14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 120 0 0 {name=l117 lab=rdb}
C {lab_pin.sym} 4820 180 0 0 {name=l118 lab=gnd}
C {lab_pin.sym} 4780 150 0 0 {name=l119 lab=rd}
C {lab_pin.sym} 4820 150 0 0 {name=l120 lab=gnd}
T {reset buffer, with MP14} 4920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 300 0 0 {name=MP15 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l121 lab=vddl}
C {lab_pin.sym} 4820 330 0 0 {name=l122 lab=rst}
C {lab_pin.sym} 4780 300 0 0 {name=l123 lab=rdb}
C {lab_pin.sym} 4820 300 0 0 {name=l124 lab=vddl}
T {reset driver: a steep rise of rst into MN1 and MN6} 4920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 450 0 0 {name=MN15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 420 0 0 {name=l125 lab=rst}
C {lab_pin.sym} 4820 480 0 0 {name=l126 lab=gnd}
C {lab_pin.sym} 4780 450 0 0 {name=l127 lab=rdb}
C {lab_pin.sym} 4820 450 0 0 {name=l128 lab=gnd}
T {reset driver, with MP15} 4920 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1000 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 970 0 0 {name=l105 lab=up}
C {lab_pin.sym} 3200 1030 0 0 {name=l106 lab=gnd}
T {up wire} 3320 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 1120 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 3200 1180 0 0 {name=l108 lab=gnd}
T {dn wire} 3320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 1270 0 0 {name=l109 lab=rstb}
C {lab_pin.sym} 3200 1330 0 0 {name=l110 lab=gnd}
T {nand output} 3320 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1450 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 1420 0 0 {name=l111 lab=rst}
C {lab_pin.sym} 3200 1480 0 0 {name=l112 lab=gnd}
T {reset line to both halves} 3320 1440 0 0 0.2 0.2 {}
T {at the pump in lock UP lasts 570, 815 and 392 ps and DN 553, 801 and 375 ps at tt, slow and fast (pump bench on this schematic)} 260 -200 0 0 0.2 0.2 {}
T {either half can power up set, and the other input's next edge clears it, so decks that start in lock hold rstb low at the operating point} 260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 900 0 0 {name=C5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l200 lab=rd}
C {lab_pin.sym} 3500 930 0 0 {name=l201 lab=gnd}
T {delay capacitor C5, about 25 fF: it holds rd within 0.03 V of the rails at tt, slow and fast, against up to 0.51 V past vddl with the 0.73u stage and no capacitor (PFD deck of the design notes)} 3540 850 0 0 0.2 0.2 {}
