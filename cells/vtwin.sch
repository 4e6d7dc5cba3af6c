v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vddl}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=gnd}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vtune}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vmid}
C {opin.sym} -340 -50 0 0 {name=p6 lab=low}
C {opin.sym} -340 -20 0 0 {name=p7 lab=high}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tap1}
T {ladder unit of about 10 kOhm, identical units set the 4 : 7 : 7 : 4 ratio} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=tap1}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=tap2}
T {ladder unit} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=tap2}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=tap3}
T {ladder unit} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R4 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=tap3}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=ref_high}
T {ref_high at vcc - 0.6 V} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R5 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=ref_high}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=tap5}
T {ladder unit} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R6 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=tap5}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=tap6}
T {ladder unit} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R7 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=tap6}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=tap7}
T {ladder unit} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 260 0 0 {name=R8 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l15 lab=tap7}
C {lab_pin.sym} 300 290 0 0 {name=l16 lab=tap8}
T {ladder unit} 330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 260 0 0 {name=R9 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l17 lab=tap8}
C {lab_pin.sym} 600 290 0 0 {name=l18 lab=tap9}
T {ladder unit} 630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=R10 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l19 lab=tap9}
C {lab_pin.sym} 900 290 0 0 {name=l20 lab=tap10}
T {ladder unit} 930 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 260 0 0 {name=R11 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l21 lab=tap10}
C {lab_pin.sym} 1200 290 0 0 {name=l22 lab=tap11}
T {ladder unit} 1230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 260 0 0 {name=R12 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l23 lab=tap11}
C {lab_pin.sym} 1500 290 0 0 {name=l24 lab=tap12}
T {ladder unit} 1530 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R13 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=tap12}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=tap13}
T {ladder unit} 30 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 520 0 0 {name=R14 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l27 lab=tap13}
C {lab_pin.sym} 300 550 0 0 {name=l28 lab=tap14}
T {ladder unit} 330 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 520 0 0 {name=R15 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l29 lab=tap14}
C {lab_pin.sym} 600 550 0 0 {name=l30 lab=tap15}
T {ladder unit} 630 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=R16 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l31 lab=tap15}
C {lab_pin.sym} 900 550 0 0 {name=l32 lab=tap16}
T {ladder unit} 930 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=R17 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l33 lab=tap16}
C {lab_pin.sym} 1200 550 0 0 {name=l34 lab=tap17}
T {ladder unit} 1230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=R18 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l35 lab=tap17}
C {lab_pin.sym} 1500 550 0 0 {name=l36 lab=ref_low}
T {ref_low at 0.6 V} 1530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R19 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=ref_low}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=tap19}
T {ladder unit} 30 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 780 0 0 {name=R20 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l39 lab=tap19}
C {lab_pin.sym} 300 810 0 0 {name=l40 lab=tap20}
T {ladder unit} 330 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 780 0 0 {name=R21 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l41 lab=tap20}
C {lab_pin.sym} 600 810 0 0 {name=l42 lab=tap21}
T {ladder unit} 630 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 780 0 0 {name=R22 w=1e-6 l=7e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l43 lab=tap21}
C {lab_pin.sym} 900 810 0 0 {name=l44 lab=gnd}
T {ladder unit} 930 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 780 0 0 {name=R23 w=0.5e-6 l=160e-6 b=0 m=1 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 1200 810 0 0 {name=l46 lab=nbias}
T {bias feed, about 5 uA} 1230 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MN1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1520 810 0 0 {name=l48 lab=gnd}
C {lab_pin.sym} 1480 780 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 1520 780 0 0 {name=l50 lab=gnd}
T {bias diode, long for matching} 1530 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 20 1070 0 0 {name=l52 lab=gnd}
C {lab_pin.sym} -20 1040 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 20 1040 0 0 {name=l54 lab=gnd}
T {pmos bias leg, 1 : 1} 30 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 320 1070 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 280 1040 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 320 1040 0 0 {name=l58 lab=vcc}
T {pmos bias diode} 330 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 620 1070 0 0 {name=l60 lab=tail_low}
C {lab_pin.sym} 580 1040 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 620 1040 0 0 {name=l62 lab=vcc}
T {low tail, 5 uA} 630 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MP3 w=10u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l63 lab=tail_low}
C {lab_pin.sym} 920 1070 0 0 {name=l64 lab=mirror_low}
C {lab_pin.sym} 880 1040 0 0 {name=l65 lab=vtune}
C {lab_pin.sym} 920 1040 0 0 {name=l66 lab=vcc}
T {pmos pair for an input near gnd, 20 um2 each for a few mV of offset} 930 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MP4 w=10u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l67 lab=tail_low}
C {lab_pin.sym} 1220 1070 0 0 {name=l68 lab=stage_low}
C {lab_pin.sym} 1180 1040 0 0 {name=l69 lab=ref_low}
C {lab_pin.sym} 1220 1040 0 0 {name=l70 lab=vcc}
T {pair, equal to MP3} 1230 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=MN3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l71 lab=mirror_low}
C {lab_pin.sym} 1520 1070 0 0 {name=l72 lab=gnd}
C {lab_pin.sym} 1480 1040 0 0 {name=l73 lab=mirror_low}
C {lab_pin.sym} 1520 1040 0 0 {name=l74 lab=gnd}
T {mirror load diode} 1530 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l75 lab=stage_low}
C {lab_pin.sym} 20 1330 0 0 {name=l76 lab=gnd}
C {lab_pin.sym} -20 1300 0 0 {name=l77 lab=mirror_low}
C {lab_pin.sym} 20 1300 0 0 {name=l78 lab=gnd}
T {mirror load} 30 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MN5 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l79 lab=out_low_h}
C {lab_pin.sym} 320 1330 0 0 {name=l80 lab=gnd}
C {lab_pin.sym} 280 1300 0 0 {name=l81 lab=stage_low}
C {lab_pin.sym} 320 1300 0 0 {name=l82 lab=gnd}
T {gain stage twice MN4, balanced at the tail current} 330 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MP5 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 620 1330 0 0 {name=l84 lab=out_low_h}
C {lab_pin.sym} 580 1300 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 620 1300 0 0 {name=l86 lab=vcc}
T {gain stage load, 5 uA} 630 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MN6 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l87 lab=tail_high}
C {lab_pin.sym} 920 1330 0 0 {name=l88 lab=gnd}
C {lab_pin.sym} 880 1300 0 0 {name=l89 lab=nbias}
C {lab_pin.sym} 920 1300 0 0 {name=l90 lab=gnd}
T {high tail, 5 uA} 930 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MN7 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l91 lab=stage_high}
C {lab_pin.sym} 1220 1330 0 0 {name=l92 lab=tail_high}
C {lab_pin.sym} 1180 1300 0 0 {name=l93 lab=vtune}
C {lab_pin.sym} 1220 1300 0 0 {name=l94 lab=gnd}
T {nmos pair for an input near vcc, sized as MP3} 1230 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MN8 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l95 lab=mirror_high}
C {lab_pin.sym} 1520 1330 0 0 {name=l96 lab=tail_high}
C {lab_pin.sym} 1480 1300 0 0 {name=l97 lab=ref_high}
C {lab_pin.sym} 1520 1300 0 0 {name=l98 lab=gnd}
T {pair, equal to MN7} 1530 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MP6 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l99 lab=vcc}
C {lab_pin.sym} 20 1590 0 0 {name=l100 lab=mirror_high}
C {lab_pin.sym} -20 1560 0 0 {name=l101 lab=mirror_high}
C {lab_pin.sym} 20 1560 0 0 {name=l102 lab=vcc}
T {mirror load diode} 30 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1560 0 0 {name=MP7 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 320 1590 0 0 {name=l104 lab=stage_high}
C {lab_pin.sym} 280 1560 0 0 {name=l105 lab=mirror_high}
C {lab_pin.sym} 320 1560 0 0 {name=l106 lab=vcc}
T {mirror load} 330 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1560 0 0 {name=MP8 w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 620 1590 0 0 {name=l108 lab=out_high_h}
C {lab_pin.sym} 580 1560 0 0 {name=l109 lab=stage_high}
C {lab_pin.sym} 620 1560 0 0 {name=l110 lab=vcc}
T {gain stage twice MP7, balanced at the tail current} 630 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=MN9 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l111 lab=out_high_h}
C {lab_pin.sym} 920 1590 0 0 {name=l112 lab=gnd}
C {lab_pin.sym} 880 1560 0 0 {name=l113 lab=nbias}
C {lab_pin.sym} 920 1560 0 0 {name=l114 lab=gnd}
T {gain stage load, 5 uA} 930 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MP9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l115 lab=vddl}
C {lab_pin.sym} 1220 1590 0 0 {name=l116 lab=low_b}
C {lab_pin.sym} 1180 1560 0 0 {name=l117 lab=out_low_h}
C {lab_pin.sym} 1220 1560 0 0 {name=l118 lab=vddl}
T {thick oxide takes the 3.3 V swing on its gate} 1230 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1560 0 0 {name=MN10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l119 lab=low_b}
C {lab_pin.sym} 1520 1590 0 0 {name=l120 lab=gnd}
C {lab_pin.sym} 1480 1560 0 0 {name=l121 lab=out_low_h}
C {lab_pin.sym} 1520 1560 0 0 {name=l122 lab=gnd}
T {down shift} 1530 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1820 0 0 {name=x1 VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -40 1820 0 0 {name=l123 lab=low_b}
C {lab_pin.sym} 40 1820 0 0 {name=l124 lab=low}
T {output buffer, kit cell} -40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1820 0 0 {name=MP10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l125 lab=vddl}
C {lab_pin.sym} 320 1850 0 0 {name=l126 lab=high_b}
C {lab_pin.sym} 280 1820 0 0 {name=l127 lab=out_high_h}
C {lab_pin.sym} 320 1820 0 0 {name=l128 lab=vddl}
T {down shift, equal to MP9} 330 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1820 0 0 {name=MN11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l129 lab=high_b}
C {lab_pin.sym} 620 1850 0 0 {name=l130 lab=gnd}
C {lab_pin.sym} 580 1820 0 0 {name=l131 lab=out_high_h}
C {lab_pin.sym} 620 1820 0 0 {name=l132 lab=gnd}
T {down shift} 630 1750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 1820 0 0 {name=x2 VDD=vddl VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 860 1820 0 0 {name=l133 lab=high_b}
C {lab_pin.sym} 940 1820 0 0 {name=l134 lab=high}
T {output buffer, kit cell} 860 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1820 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 0 {name=l135 lab=vtune}
C {lab_pin.sym} 1200 1850 0 0 {name=l136 lab=gnd}
T {vtune to both pairs} 1220 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1820 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1790 0 0 {name=l137 lab=ref_low}
C {lab_pin.sym} 1500 1850 0 0 {name=l138 lab=gnd}
T {ref_low line} 1520 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l139 lab=ref_high}
C {lab_pin.sym} 0 2110 0 0 {name=l140 lab=gnd}
T {ref_high line} 20 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2080 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2050 0 0 {name=l141 lab=low}
C {lab_pin.sym} 300 2110 0 0 {name=l142 lab=gnd}
T {low out to the logic} 320 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2080 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2050 0 0 {name=l143 lab=high}
C {lab_pin.sym} 600 2110 0 0 {name=l144 lab=gnd}
T {high out to the logic} 620 2070 0 0 0.2 0.2 {}
T {vmid is left open, since tied to the ladder centre it carried the bias cell's mismatch into both thresholds} -400 2400 0 0 0.2 0.2 {}
