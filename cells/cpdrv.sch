v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vddl}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=gnd}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=up}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -150 0 0 {name=p6 lab=upp}
C {opin.sym} -400 -120 0 0 {name=p7 lab=upn}
C {opin.sym} -400 -90 0 0 {name=p8 lab=dnp}
C {opin.sym} -400 -60 0 0 {name=p9 lab=dnn}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=1e-6 l=72e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=nb}
T {tail reference, 0.14 mA at tt} 30 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MN1 w=15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 320 -570 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 320 -600 0 0 {name=l6 lab=gnd}
T {mirror diode, an eighth of each tail} 340 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=R2 w=1e-6 l=50e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 600 -570 0 0 {name=l8 lab=vcas}
T {cascode gates at 0.6 vcc} 630 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -600 0 0 {name=R3 w=1e-6 l=77e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 900 -570 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l11 lab=vcas}
C {lab_pin.sym} 1200 -570 0 0 {name=l12 lab=gnd}
T {holds the cascode gates through the edges} 1230 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -600 0 0 {name=R10 w=1e-6 l=20e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l13 lab=vddl}
C {lab_pin.sym} 1500 -570 0 0 {name=l14 lab=vref}
T {pair reference, 5/6 of vddl, so the tail keeps its current with either side on} 1530 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=R11 w=1e-6 l=100e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 1800 -570 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2100 -600 0 0 {name=C8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 2100 -570 0 0 {name=l18 lab=gnd}
T {holds the reference against both pairs} 2130 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 w=30u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=upa}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=upt}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=up}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=gnd}
T {steering pair: wide, so the 0.2 V from the reference to vddl switches it fully at slow} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4 w=30u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=upc}
C {lab_pin.sym} 920 30 0 0 {name=l24 lab=upt}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 920 0 0 0 {name=l26 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN5 w=120u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=upt}
C {lab_pin.sym} 620 330 0 0 {name=l28 lab=gnd}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 620 300 0 0 {name=l30 lab=gnd}
T {tail: 2 um long, so its current holds as the pair source moves between the states; 1.2 mA at tt for the edge rate into the pump gates} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MN6 w=32u l=0.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l31 lab=upn}
C {lab_pin.sym} 920 330 0 0 {name=l32 lab=upa}
C {lab_pin.sym} 880 300 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 920 300 0 0 {name=l34 lab=gnd}
T {cascode: 0.6 um, the shortest rated for its gate voltage; keeps the thin-oxide drains under 1.5 V} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN7 w=32u l=0.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=upp}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=upc}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=vcas}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R4 w=2e-6 l=4.6e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l39 lab=uptop}
C {lab_pin.sym} 1500 30 0 0 {name=l40 lab=upn}
T {load: 0.54 V swing at tt; more lifts xu at the crossing and pushes the charge per lead over Icp} 1530 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5 w=2e-6 l=4.6e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l41 lab=uptop}
C {lab_pin.sym} 1800 30 0 0 {name=l42 lab=upp}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R6 w=2e-6 l=10.0e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 2100 30 0 0 {name=l44 lab=uptop}
T {common load: the on gate near 1.1 V at tt, where xu stays under the UP cascode saturation at slow} 2130 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN9 w=30u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l45 lab=dna}
C {lab_pin.sym} 620 1230 0 0 {name=l46 lab=dnt}
C {lab_pin.sym} 580 1200 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 620 1200 0 0 {name=l48 lab=gnd}
T {as the UP pair} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN10 w=30u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l49 lab=dnc}
C {lab_pin.sym} 920 1230 0 0 {name=l50 lab=dnt}
C {lab_pin.sym} 880 1200 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 920 1200 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MN11 w=120u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l53 lab=dnt}
C {lab_pin.sym} 620 1530 0 0 {name=l54 lab=gnd}
C {lab_pin.sym} 580 1500 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 620 1500 0 0 {name=l56 lab=gnd}
T {as the UP tail} 640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MN12 w=32u l=0.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l57 lab=dnn}
C {lab_pin.sym} 920 1530 0 0 {name=l58 lab=dna}
C {lab_pin.sym} 880 1500 0 0 {name=l59 lab=vcas}
C {lab_pin.sym} 920 1500 0 0 {name=l60 lab=gnd}
T {as the UP cascode} 940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MN13 w=32u l=0.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l61 lab=dnp}
C {lab_pin.sym} 1220 1530 0 0 {name=l62 lab=dnc}
C {lab_pin.sym} 1180 1500 0 0 {name=l63 lab=vcas}
C {lab_pin.sym} 1220 1500 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R7 w=2e-6 l=4.2e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l65 lab=dntop}
C {lab_pin.sym} 1500 1230 0 0 {name=l66 lab=dnn}
T {load: 0.49 V swing at tt, the DN switches needing less overdrive} 1530 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R8 w=2e-6 l=4.2e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l67 lab=dntop}
C {lab_pin.sym} 1800 1230 0 0 {name=l68 lab=dnp}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=R9 w=2e-6 l=10.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 2100 1230 0 0 {name=l70 lab=dntop}
T {common load: the on gate near 1.55 V at tt, where xd stays above the DN cascode saturation} 2130 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l71 lab=upp}
C {lab_pin.sym} 0 2630 0 0 {name=l72 lab=gnd}
T {to the UP pair} 30 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 2600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 2570 0 0 {name=l73 lab=upn}
C {lab_pin.sym} 150 2630 0 0 {name=l74 lab=gnd}
T {to the UP pair} 180 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l75 lab=dnp}
C {lab_pin.sym} 300 2630 0 0 {name=l76 lab=gnd}
T {to the DN pair} 330 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 2600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 2570 0 0 {name=l77 lab=dnn}
C {lab_pin.sym} 450 2630 0 0 {name=l78 lab=gnd}
T {to the DN pair} 480 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l79 lab=up}
C {lab_pin.sym} 600 2630 0 0 {name=l80 lab=gnd}
T {from the PFD} 630 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2600 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 2570 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 750 2630 0 0 {name=l82 lab=gnd}
T {from the PFD} 780 2590 0 0 0.2 0.2 {}
