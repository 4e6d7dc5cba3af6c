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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {arm precharge while ref is low} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=gnd}
T {disarm on reset} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=ub}
C {lab_pin.sym} 20 480 0 0 {name=l14 lab=ua}
C {lab_pin.sym} -20 450 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=gnd}
T {evaluate on the ref edge: the fall of ub into MP6 sets the start of UP and its edge noise} 120 440 0 0 0.2 0.2 {}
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
T {reset pull-up of ub, against MN3 turning off} 120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 20 930 0 0 {name=l26 lab=ub}
C {lab_pin.sym} -20 900 0 0 {name=l27 lab=uk}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=vddl}
T {keeper: holds ub high while armed, weak against MN2 and MN3} 120 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MN4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l29 lab=ub}
C {lab_pin.sym} 20 1080 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} -20 1050 0 0 {name=l31 lab=uk}
C {lab_pin.sym} 20 1050 0 0 {name=l32 lab=gnd}
T {keeper: holds ub low through a set that outlasts ref, weak against MP3} 120 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=vddl}
C {lab_pin.sym} 20 1230 0 0 {name=l34 lab=uk}
C {lab_pin.sym} -20 1200 0 0 {name=l35 lab=ub}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vddl}
T {keeper drive from ub itself: UP is held past the reset and must not drive the keepers} 120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l37 lab=uk}
C {lab_pin.sym} 20 1380 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} -20 1350 0 0 {name=l39 lab=ub}
C {lab_pin.sym} 20 1350 0 0 {name=l40 lab=gnd}
T {keeper drive} 120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP6 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l41 lab=vddl}
C {lab_pin.sym} 20 1530 0 0 {name=l42 lab=up}
C {lab_pin.sym} -20 1500 0 0 {name=l43 lab=ub}
C {lab_pin.sym} 20 1500 0 0 {name=l44 lab=vddl}
T {output: UP's rising slope into shifter and lock window sets the PFD's edge noise} 120 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MP7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l45 lab=vddl}
C {lab_pin.sym} 20 1680 0 0 {name=l46 lab=up}
C {lab_pin.sym} -20 1650 0 0 {name=l47 lab=holdb}
C {lab_pin.sym} 20 1650 0 0 {name=l48 lab=vddl}
T {output hold: keeps UP high from the reset to the end of the stretch} 120 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l49 lab=up}
C {lab_pin.sym} 20 1830 0 0 {name=l50 lab=us}
C {lab_pin.sym} -20 1800 0 0 {name=l51 lab=holdb}
C {lab_pin.sym} 20 1800 0 0 {name=l52 lab=gnd}
T {output: the end of UP, on the edge of holdb that also ends DN} 120 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1950 0 0 {name=MN7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1920 0 0 {name=l53 lab=us}
C {lab_pin.sym} 20 1980 0 0 {name=l54 lab=gnd}
C {lab_pin.sym} -20 1950 0 0 {name=l55 lab=ub}
C {lab_pin.sym} 20 1950 0 0 {name=l56 lab=gnd}
T {output: off while ub is low} 120 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l57 lab=vddl}
C {lab_pin.sym} 1620 30 0 0 {name=l58 lab=bp}
C {lab_pin.sym} 1580 0 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vddl}
T {as MP1} 1720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MP9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 1620 180 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1580 150 0 0 {name=l63 lab=fb}
C {lab_pin.sym} 1620 150 0 0 {name=l64 lab=vddl}
T {as MP2} 1720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l65 lab=b}
C {lab_pin.sym} 1620 330 0 0 {name=l66 lab=gnd}
C {lab_pin.sym} 1580 300 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 1620 300 0 0 {name=l68 lab=gnd}
T {as MN1} 1720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MN9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l69 lab=db}
C {lab_pin.sym} 1620 480 0 0 {name=l70 lab=da}
C {lab_pin.sym} 1580 450 0 0 {name=l71 lab=fb}
C {lab_pin.sym} 1620 450 0 0 {name=l72 lab=gnd}
T {evaluate on the fb edge, as MN2} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN10 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l73 lab=da}
C {lab_pin.sym} 1620 630 0 0 {name=l74 lab=gnd}
C {lab_pin.sym} 1580 600 0 0 {name=l75 lab=b}
C {lab_pin.sym} 1620 600 0 0 {name=l76 lab=gnd}
T {as MN3} 1720 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=MP10 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l77 lab=vddl}
C {lab_pin.sym} 1620 780 0 0 {name=l78 lab=db}
C {lab_pin.sym} 1580 750 0 0 {name=l79 lab=b}
C {lab_pin.sym} 1620 750 0 0 {name=l80 lab=vddl}
T {as MP3} 1720 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MP11 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l81 lab=vddl}
C {lab_pin.sym} 1620 930 0 0 {name=l82 lab=db}
C {lab_pin.sym} 1580 900 0 0 {name=l83 lab=dk}
C {lab_pin.sym} 1620 900 0 0 {name=l84 lab=vddl}
T {as MP4} 1720 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1050 0 0 {name=MN11 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 0 {name=l85 lab=db}
C {lab_pin.sym} 1620 1080 0 0 {name=l86 lab=gnd}
C {lab_pin.sym} 1580 1050 0 0 {name=l87 lab=dk}
C {lab_pin.sym} 1620 1050 0 0 {name=l88 lab=gnd}
T {as MN4} 1720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l89 lab=vddl}
C {lab_pin.sym} 1620 1230 0 0 {name=l90 lab=dk}
C {lab_pin.sym} 1580 1200 0 0 {name=l91 lab=db}
C {lab_pin.sym} 1620 1200 0 0 {name=l92 lab=vddl}
T {as MP5} 1720 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MN12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 0 {name=l93 lab=dk}
C {lab_pin.sym} 1620 1380 0 0 {name=l94 lab=gnd}
C {lab_pin.sym} 1580 1350 0 0 {name=l95 lab=db}
C {lab_pin.sym} 1620 1350 0 0 {name=l96 lab=gnd}
T {as MN5} 1720 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MP13 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l97 lab=vddl}
C {lab_pin.sym} 1620 1530 0 0 {name=l98 lab=dn}
C {lab_pin.sym} 1580 1500 0 0 {name=l99 lab=db}
C {lab_pin.sym} 1620 1500 0 0 {name=l100 lab=vddl}
T {as MP6} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1650 0 0 {name=MP14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1620 0 0 {name=l101 lab=vddl}
C {lab_pin.sym} 1620 1680 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 1580 1650 0 0 {name=l103 lab=holdb}
C {lab_pin.sym} 1620 1650 0 0 {name=l104 lab=vddl}
T {as MP7} 1720 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MN13 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 1620 1830 0 0 {name=l106 lab=ds}
C {lab_pin.sym} 1580 1800 0 0 {name=l107 lab=holdb}
C {lab_pin.sym} 1620 1800 0 0 {name=l108 lab=gnd}
T {as MN6} 1720 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1950 0 0 {name=MN14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1920 0 0 {name=l109 lab=ds}
C {lab_pin.sym} 1620 1980 0 0 {name=l110 lab=gnd}
C {lab_pin.sym} 1580 1950 0 0 {name=l111 lab=db}
C {lab_pin.sym} 1620 1950 0 0 {name=l112 lab=gnd}
T {as MN7} 1720 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP15 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l113 lab=vddl}
C {lab_pin.sym} 3220 30 0 0 {name=l114 lab=rp}
C {lab_pin.sym} 3180 0 0 0 {name=l115 lab=ub}
C {lab_pin.sym} 3220 0 0 0 {name=l116 lab=vddl}
T {reset nor: rst rises once ub and db are both low and falls as soon as a half has reset, so each half re-arms a few gate delays after the later edge, well inside half a period} 3320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MP16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 0 {name=l117 lab=rp}
C {lab_pin.sym} 3220 180 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 3180 150 0 0 {name=l119 lab=db}
C {lab_pin.sym} 3220 150 0 0 {name=l120 lab=vddl}
T {reset nor} 3320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MN15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l121 lab=rst}
C {lab_pin.sym} 3220 330 0 0 {name=l122 lab=gnd}
C {lab_pin.sym} 3180 300 0 0 {name=l123 lab=ub}
C {lab_pin.sym} 3220 300 0 0 {name=l124 lab=gnd}
T {reset nor} 3320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 450 0 0 {name=MN16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 420 0 0 {name=l125 lab=rst}
C {lab_pin.sym} 3220 480 0 0 {name=l126 lab=gnd}
C {lab_pin.sym} 3180 450 0 0 {name=l127 lab=db}
C {lab_pin.sym} 3220 450 0 0 {name=l128 lab=gnd}
T {reset nor} 3320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MP17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l129 lab=vddl}
C {lab_pin.sym} 3220 630 0 0 {name=l130 lab=ramp}
C {lab_pin.sym} 3180 600 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 3220 600 0 0 {name=l132 lab=vddl}
T {stretch ramp: with C5 it sets how long UP and DN are held after the reset, so the pulse stays above the shortest one the shifters pass at slow} 3320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 750 0 0 {name=MN17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 720 0 0 {name=l133 lab=ramp}
C {lab_pin.sym} 3220 780 0 0 {name=l134 lab=gnd}
C {lab_pin.sym} 3180 750 0 0 {name=l135 lab=rst}
C {lab_pin.sym} 3220 750 0 0 {name=l136 lab=gnd}
T {stretch ramp: discharged at once by rst} 3320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=MP18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l137 lab=vddl}
C {lab_pin.sym} 3220 930 0 0 {name=l138 lab=stretch}
C {lab_pin.sym} 3180 900 0 0 {name=l139 lab=ramp}
C {lab_pin.sym} 3220 900 0 0 {name=l140 lab=vddl}
T {squares the ramp} 3320 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1050 0 0 {name=MN18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 0 {name=l141 lab=stretch}
C {lab_pin.sym} 3220 1080 0 0 {name=l142 lab=gnd}
C {lab_pin.sym} 3180 1050 0 0 {name=l143 lab=ramp}
C {lab_pin.sym} 3220 1050 0 0 {name=l144 lab=gnd}
T {squares the ramp} 3320 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP19 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l145 lab=vddl}
C {lab_pin.sym} 4820 30 0 0 {name=l146 lab=hp}
C {lab_pin.sym} 4780 0 0 0 {name=l147 lab=rst}
C {lab_pin.sym} 4820 0 0 0 {name=l148 lab=vddl}
T {hold nor: holdb falls with rst and rises when the stretch ends, which ends UP and DN on one edge} 4920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 150 0 0 {name=MP20 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 120 0 0 {name=l149 lab=hp}
C {lab_pin.sym} 4820 180 0 0 {name=l150 lab=holdb}
C {lab_pin.sym} 4780 150 0 0 {name=l151 lab=stretch}
C {lab_pin.sym} 4820 150 0 0 {name=l152 lab=vddl}
T {hold nor: the last input to arrive, next to the output} 4920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=MN19 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l153 lab=holdb}
C {lab_pin.sym} 4820 330 0 0 {name=l154 lab=gnd}
C {lab_pin.sym} 4780 300 0 0 {name=l155 lab=rst}
C {lab_pin.sym} 4820 300 0 0 {name=l156 lab=gnd}
T {hold nor: holdb must fall before the reset pulls ub high, and leads it by 87, 59 and 42 ps or more at slow, tt and fast (design notes)} 4920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 450 0 0 {name=MN20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 420 0 0 {name=l157 lab=holdb}
C {lab_pin.sym} 4820 480 0 0 {name=l158 lab=gnd}
C {lab_pin.sym} 4780 450 0 0 {name=l159 lab=stretch}
C {lab_pin.sym} 4820 450 0 0 {name=l160 lab=gnd}
T {hold nor} 4920 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 750 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 720 0 0 {name=l161 lab=ramp}
C {lab_pin.sym} 4800 780 0 0 {name=l162 lab=gnd}
T {stretch capacitor C5, about 11 fF} 4920 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 900 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4800 870 0 0 {name=l163 lab=up}
C {lab_pin.sym} 4800 930 0 0 {name=l164 lab=gnd}
T {up wire} 4920 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 1050 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4800 1020 0 0 {name=l165 lab=dn}
C {lab_pin.sym} 4800 1080 0 0 {name=l166 lab=gnd}
T {dn wire} 4920 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 1200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 1170 0 0 {name=l167 lab=rst}
C {lab_pin.sym} 4800 1230 0 0 {name=l168 lab=gnd}
T {reset line to both halves} 4920 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 1350 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 1320 0 0 {name=l169 lab=holdb}
C {lab_pin.sym} 4800 1380 0 0 {name=l170 lab=gnd}
T {hold line to both outputs} 4920 1340 0 0 0.2 0.2 {}
T {at the pump in lock UP lasts 583, 792 and 422 ps and DN 566, 779 and 405 ps at tt, slow and fast (pump bench on this schematic)} 260 -200 0 0 0.2 0.2 {}
T {either half can power up set, and the other input's next edge clears it, so decks that start in lock hold ub and db high, both halves clear, at the operating point} 260 -170 0 0 0.2 0.2 {}
