v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {opin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=iref}
C {opin.sym} -200 200 0 0 {name=p6 lab=vmid}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vcc}
T {enable inverter: static, min length} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN0 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=gnd}
T {enable inverter: static, min length} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vcc}
T {off: lifts mirror gates to vcc} 830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MN9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1120 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 1120 0 0 0 {name=l16 lab=gnd}
T {off: grounds core bases} 1130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l17 lab=ncr}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1420 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=gnd}
T {off: grounds follower base} 1430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MN7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1720 30 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 1720 0 0 0 {name=l24 lab=gnd}
T {off: pulls vbn to gnd, 60 bases} 1730 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MN6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=nv}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 220 290 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 220 260 0 0 {name=l28 lab=gnd}
T {off: shuts the vbe follower} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 260 0 0 {name=MP8 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 480 260 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 520 290 0 0 {name=l31 lab=nsu}
C {lab_pin.sym} 520 260 0 0 {name=l32 lab=vcc}
T {start-up sense: copy of MP1, lifts nsu once the core runs} 530 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MN5 w=0.3u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=nsu}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=en}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 820 260 0 0 {name=l36 lab=gnd}
T {start-up pull-down: about 1 uA, far below the sense current} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 260 0 0 {name=MP13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1080 260 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1120 290 0 0 {name=l39 lab=nsu}
C {lab_pin.sym} 1120 260 0 0 {name=l40 lab=vcc}
T {off: parks nsu at vcc so the kick stays off} 1130 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MP14 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1380 260 0 0 {name=l42 lab=nsu}
C {lab_pin.sym} 1420 290 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 1420 260 0 0 {name=l44 lab=vcc}
T {start-up kick into the core base, off once nsu is high} 1430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 260 0 0 {name=MP1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 1680 260 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1720 290 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 1720 260 0 0 {name=l48 lab=vcc}
T {core mirror: 12.5 uA, 2 um long} 1730 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MP2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 220 550 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=vcc}
T {core mirror: equal to MP1} 230 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 520 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 490 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 480 520 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 520 550 0 0 {name=l55 lab=gnd}
C {lab_pin.sym} 520 520 0 0 {name=l56 lab=gnd}
T {core diode: unit device at 12.5 uA} 530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 520 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 490 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 820 550 0 0 {name=l59 lab=ne}
C {lab_pin.sym} 820 520 0 0 {name=l60 lab=gnd}
T {core: 8 units give VT ln8} 830 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=R1 w=1e-6 l=17.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l61 lab=ne}
C {lab_pin.sym} 1100 550 0 0 {name=l62 lab=gnd}
T {core: VT ln8 / 12.5 uA} 1130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MP3 w=40.8u l=2u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 1380 520 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1420 550 0 0 {name=l65 lab=ncr}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=vcc}
T {replica feed: 20.4 x MP1, 252 uA at tt, the tail current the other blocks are sized for} 1430 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 490 0 0 {name=l67 lab=ncr}
C {lab_pin.sym} 1680 520 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1720 550 0 0 {name=l69 lab=er}
C {lab_pin.sym} 1720 520 0 0 {name=l70 lab=gnd}
T {replica of a unit tail} 1730 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=R3 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l71 lab=er}
C {lab_pin.sym} 200 810 0 0 {name=l72 lab=gnd}
T {replica of a unit tail emitter resistor} 230 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 780 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 750 0 0 {name=l73 lab=c4}
C {lab_pin.sym} 480 780 0 0 {name=l74 lab=ncr}
C {lab_pin.sym} 520 810 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 520 780 0 0 {name=l76 lab=gnd}
T {vbn follower: R4's 0.5 mA plus the tail bases} 530 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=R4 w=1e-6 l=8e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 800 810 0 0 {name=l78 lab=gnd}
T {follower load: 0.5 mA, so vbn can sink the reversed base current of tails above BVceo} 830 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 780 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l79 lab=ncr}
C {lab_pin.sym} 1100 810 0 0 {name=l80 lab=gnd}
T {replica loop dominant pole} 1130 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MP4 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1380 780 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 1420 810 0 0 {name=l83 lab=nv}
C {lab_pin.sym} 1420 780 0 0 {name=l84 lab=vcc}
T {vbe bias: equal to MP1} 1430 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 780 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 750 0 0 {name=l85 lab=c5}
C {lab_pin.sym} 1680 780 0 0 {name=l86 lab=nx}
C {lab_pin.sym} 1720 810 0 0 {name=l87 lab=gnd}
C {lab_pin.sym} 1720 780 0 0 {name=l88 lab=gnd}
T {vbe source at 12.5 uA} 1730 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 0 0 {name=MN3 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l89 lab=nc}
C {lab_pin.sym} 180 1040 0 0 {name=l90 lab=nv}
C {lab_pin.sym} 220 1070 0 0 {name=l91 lab=nx}
C {lab_pin.sym} 220 1040 0 0 {name=l92 lab=gnd}
T {vbe follower: 30 uA} 230 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1040 0 0 {name=R2 w=1e-6 l=82.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 500 1010 0 0 {name=l93 lab=nx}
C {lab_pin.sym} 500 1070 0 0 {name=l94 lab=gnd}
T {ctat: vbe / 21.4 kOhm} 530 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l95 lab=nv}
C {lab_pin.sym} 800 1070 0 0 {name=l96 lab=gnd}
T {vbe loop compensation} 830 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1040 0 0 {name=MP5 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 0 {name=l97 lab=vcc}
C {lab_pin.sym} 1080 1040 0 0 {name=l98 lab=nc}
C {lab_pin.sym} 1120 1070 0 0 {name=l99 lab=nc}
C {lab_pin.sym} 1120 1040 0 0 {name=l100 lab=vcc}
T {ctat mirror input} 1130 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=MP6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 1380 1040 0 0 {name=l102 lab=nc}
C {lab_pin.sym} 1420 1070 0 0 {name=l103 lab=nsum}
C {lab_pin.sym} 1420 1040 0 0 {name=l104 lab=vcc}
T {ctat mirror output 1:1} 1430 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1040 0 0 {name=MP7 w=2.25u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1680 1040 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 1720 1070 0 0 {name=l107 lab=nsum}
C {lab_pin.sym} 1720 1040 0 0 {name=l108 lab=vcc}
T {ptat share: 1.12 x MP1 sets zero tc} 1730 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1270 0 0 {name=l109 lab=nsum}
C {lab_pin.sym} 180 1300 0 0 {name=l110 lab=nsum}
C {lab_pin.sym} 220 1330 0 0 {name=l111 lab=es}
C {lab_pin.sym} 220 1300 0 0 {name=l112 lab=gnd}
T {iref mirror input at 50 uA} 230 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1300 0 0 {name=R5 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 500 1270 0 0 {name=l113 lab=es}
C {lab_pin.sym} 500 1330 0 0 {name=l114 lab=gnd}
T {mirror degeneration: 55 mV} 530 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1270 0 0 {name=l115 lab=irefc}
C {lab_pin.sym} 780 1300 0 0 {name=l116 lab=nsum}
C {lab_pin.sym} 820 1330 0 0 {name=l117 lab=eo}
C {lab_pin.sym} 820 1300 0 0 {name=l118 lab=gnd}
T {iref sink 1:1} 830 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1300 0 0 {name=R6 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l119 lab=eo}
C {lab_pin.sym} 1100 1330 0 0 {name=l120 lab=gnd}
T {mirror degeneration: equal to R5} 1130 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1300 0 0 {name=R7 w=1e-6 l=150e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 1400 1330 0 0 {name=l122 lab=vref}
T {divider: 42 uA} 1430 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1300 0 0 {name=R8 w=1e-6 l=150e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l123 lab=vref}
C {lab_pin.sym} 1700 1330 0 0 {name=l124 lab=gnd}
T {divider: equal to R7} 1730 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1560 0 0 {name=MP10 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} 180 1560 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 220 1590 0 0 {name=l127 lab=na}
C {lab_pin.sym} 220 1560 0 0 {name=l128 lab=vcc}
T {level shift feed: 12.5 uA} 230 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1560 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1530 0 0 {name=l129 lab=na}
C {lab_pin.sym} 480 1560 0 0 {name=l130 lab=na}
C {lab_pin.sym} 520 1590 0 0 {name=l131 lab=vref}
C {lab_pin.sym} 520 1560 0 0 {name=l132 lab=gnd}
T {up shift: one vbe} 530 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MP11 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l133 lab=vref}
C {lab_pin.sym} 780 1560 0 0 {name=l134 lab=nq}
C {lab_pin.sym} 820 1590 0 0 {name=l135 lab=nq}
C {lab_pin.sym} 820 1560 0 0 {name=l136 lab=vref}
T {down shift: one vgs, own well so q10 keeps its vce} 830 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 1560 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 1530 0 0 {name=l137 lab=nq}
C {lab_pin.sym} 1080 1560 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 1120 1590 0 0 {name=l139 lab=gnd}
C {lab_pin.sym} 1120 1560 0 0 {name=l140 lab=gnd}
T {level shift sink: 12.5 uA from the core} 1130 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1560 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1420 1530 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 1380 1560 0 0 {name=l142 lab=na}
C {lab_pin.sym} 1420 1590 0 0 {name=l143 lab=vmid}
C {lab_pin.sym} 1420 1560 0 0 {name=l144 lab=gnd}
T {output source: 4 x Q9, 50 uA idle} 1430 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1560 0 0 {name=MP12 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 0 {name=l145 lab=vmid}
C {lab_pin.sym} 1680 1560 0 0 {name=l146 lab=nq}
C {lab_pin.sym} 1720 1590 0 0 {name=l147 lab=gnd}
C {lab_pin.sym} 1720 1560 0 0 {name=l148 lab=vmid}
T {output sink: 4 x MP11} 1730 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1820 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1790 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 200 1850 0 0 {name=l150 lab=gnd}
T {vbn bias line} 230 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1820 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1790 0 0 {name=l151 lab=iref}
C {lab_pin.sym} 500 1850 0 0 {name=l152 lab=gnd}
T {iref to pump} 530 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1820 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1790 0 0 {name=l153 lab=vmid}
C {lab_pin.sym} 800 1850 0 0 {name=l154 lab=gnd}
T {vmid line} 830 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1820 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l155 lab=pg}
C {lab_pin.sym} 1100 1850 0 0 {name=l156 lab=gnd}
T {mirror gate line} 1130 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1820 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1790 0 0 {name=l157 lab=nb}
C {lab_pin.sym} 1400 1850 0 0 {name=l158 lab=gnd}
T {core base line} 1430 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1820 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 1700 1850 0 0 {name=l160 lab=gnd}
T {enable line} 1730 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=MN10 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l161 lab=iref}
C {lab_pin.sym} 1980 1300 0 0 {name=l162 lab=vref}
C {lab_pin.sym} 2020 1330 0 0 {name=l163 lab=irefc}
C {lab_pin.sym} 2020 1300 0 0 {name=l164 lab=gnd}
T {iref cascode: keeps the sink's VCE under BVceo} 2030 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 780 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 750 0 0 {name=l169 lab=nv}
C {lab_pin.sym} 2680 780 0 0 {name=l170 lab=nv}
C {lab_pin.sym} 2720 810 0 0 {name=l171 lab=c5}
C {lab_pin.sym} 2720 780 0 0 {name=l172 lab=gnd}
T {diode in Q5's collector: one VBE off its 1.9 V; nx is held only by the loop through MN3, and Q5 keeps 0.15 V across its collector-base junction} 2730 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=MN11 w=80u l=0.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l173 lab=vcc}
C {lab_pin.sym} 1980 1040 0 0 {name=l174 lab=g4}
C {lab_pin.sym} 2020 1070 0 0 {name=l175 lab=c4}
C {lab_pin.sym} 2020 1040 0 0 {name=l176 lab=gnd}
T {XQ4 cascode: 80 um, so its VGS at 0.55 mA about matches MP15's and XQ4 sits near VCE = VBE, under BVceo} 2030 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1040 0 0 {name=MP15 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 0 {name=l177 lab=g4}
C {lab_pin.sym} 2280 1040 0 0 {name=l178 lab=ncr}
C {lab_pin.sym} 2320 1070 0 0 {name=l179 lab=gnd}
C {lab_pin.sym} 2320 1040 0 0 {name=l180 lab=g4}
T {cascode gate one VGS above ncr, own well, so XQ4's collector rises with ncr at start-up: 2/2 um keeps XQ4 under 1.25 V as it turns on, and lets MP16 lift g4 near vcc in operation} 2330 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1040 0 0 {name=MP16 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1010 0 0 {name=l181 lab=vcc}
C {lab_pin.sym} 2580 1040 0 0 {name=l182 lab=pg}
C {lab_pin.sym} 2620 1070 0 0 {name=l183 lab=g4}
C {lab_pin.sym} 2620 1040 0 0 {name=l184 lab=vcc}
T {cascode gate feed: equal to MP1, off with the core} 2630 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1560 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1530 0 0 {name=l185 lab=vref}
C {lab_pin.sym} 2000 1590 0 0 {name=l186 lab=gnd}
T {vmid filter 9.6 pF: 0.8 MHz corner with the divider's 20 kohm} 2030 1490 0 0 0.2 0.2 {}
