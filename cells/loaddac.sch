v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d0}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d1}
C {ipin.sym} -300 160 0 0 {name=p5 lab=d2}
C {ipin.sym} -300 200 0 0 {name=p6 lab=d3}
C {ipin.sym} -300 240 0 0 {name=p7 lab=d4}
C {ipin.sym} -300 280 0 0 {name=p8 lab=d5}
C {opin.sym} -300 320 0 0 {name=p9 lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vcc}
T {replica: one 5 um finger of a DIV1 load, 1/24 of it} 230 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1e-6 l=89.25e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=k6}
T {fixed leg: 23.0 k, so the top code reaches 18.2 GHz at slow with the drawn DIV1's output wiring} 550 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R15 w=2e-6 l=76.38e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=k6}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=k5}
T {bit 5: 32 x 310 ohm, length corrected for the contacts} 870 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 0 {name=M15 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l9 lab=k6}
C {lab_pin.sym} 1140 0 0 0 {name=l10 lab=d5}
C {lab_pin.sym} 1180 30 0 0 {name=l11 lab=k5}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=gnd}
T {bit switch: on-resistance well under one step} 1190 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=R14 w=2e-6 l=38.05e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=k5}
C {lab_pin.sym} 1480 30 0 0 {name=l14 lab=k4}
T {bit 4: 16 x 310 ohm, length corrected for the contacts} 1510 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M14 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 lab=k5}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=d4}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=k4}
C {lab_pin.sym} 1820 0 0 0 {name=l18 lab=gnd}
T {bit switch: as M15} 1830 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R13 w=2e-6 l=18.89e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l19 lab=k4}
C {lab_pin.sym} 200 270 0 0 {name=l20 lab=k3}
T {bit 3: 8 x 310 ohm, length corrected for the contacts} 230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=M13 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l21 lab=k4}
C {lab_pin.sym} 500 240 0 0 {name=l22 lab=d3}
C {lab_pin.sym} 540 270 0 0 {name=l23 lab=k3}
C {lab_pin.sym} 540 240 0 0 {name=l24 lab=gnd}
T {bit switch: as M15} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=R12 w=2e-6 l=9.31e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 840 210 0 0 {name=l25 lab=k3}
C {lab_pin.sym} 840 270 0 0 {name=l26 lab=k2}
T {bit 2: 4 x 310 ohm, length corrected for the contacts} 870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 240 0 0 {name=M12 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 210 0 0 {name=l27 lab=k3}
C {lab_pin.sym} 1140 240 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 1180 270 0 0 {name=l29 lab=k2}
C {lab_pin.sym} 1180 240 0 0 {name=l30 lab=gnd}
T {bit switch: as M15} 1190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 240 0 0 {name=R11 w=2e-6 l=4.519e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1480 210 0 0 {name=l31 lab=k2}
C {lab_pin.sym} 1480 270 0 0 {name=l32 lab=k1}
T {bit 1: 2 x 310 ohm, length corrected for the contacts} 1510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=M11 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l33 lab=k2}
C {lab_pin.sym} 1780 240 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 1820 270 0 0 {name=l35 lab=k1}
C {lab_pin.sym} 1820 240 0 0 {name=l36 lab=gnd}
T {bit switch: as M15} 1830 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R10 w=2e-6 l=2.124e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l37 lab=k1}
C {lab_pin.sym} 200 510 0 0 {name=l38 lab=gnd}
T {bit 0: 1 x 310 ohm, length corrected for the contacts} 230 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=M10 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l39 lab=k1}
C {lab_pin.sym} 500 480 0 0 {name=l40 lab=d0}
C {lab_pin.sym} 540 510 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 540 480 0 0 {name=l42 lab=gnd}
T {bit switch: as M15} 550 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=R2 w=1e-6 l=6.70e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 840 510 0 0 {name=l44 lab=b}
T {reference: with R3 about 0.17 V across the replica; loads 53 ohm at the top code, span 1.85 to the bottom code} 870 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 480 0 0 {name=R3 w=1e-6 l=122.7e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1160 450 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1160 510 0 0 {name=l46 lab=gnd}
T {reference leg: 31.6 k, the same 1 um rppd as R1 so the bridge ratio tracks} 1190 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 480 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 450 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 1460 480 0 0 {name=l48 lab=a}
C {lab_pin.sym} 1500 510 0 0 {name=l49 lab=as}
C {lab_pin.sym} 1500 480 0 0 {name=l50 lab=gnd}
T {level shift: bridge nodes sit 0.2 V below vcc} 1510 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 480 0 0 {name=R4 w=0.5e-6 l=223e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l51 lab=as}
C {lab_pin.sym} 1800 510 0 0 {name=l52 lab=gnd}
T {follower load: 20 uA} 1830 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 720 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 690 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 180 720 0 0 {name=l54 lab=b}
C {lab_pin.sym} 220 750 0 0 {name=l55 lab=bs}
C {lab_pin.sym} 220 720 0 0 {name=l56 lab=gnd}
T {level shift: matches Q1} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=R5 w=0.5e-6 l=223e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l57 lab=bs}
C {lab_pin.sym} 520 750 0 0 {name=l58 lab=gnd}
T {matches R4} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=M2 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l59 lab=x}
C {lab_pin.sym} 820 720 0 0 {name=l60 lab=as}
C {lab_pin.sym} 860 750 0 0 {name=l61 lab=t}
C {lab_pin.sym} 860 720 0 0 {name=l62 lab=gnd}
T {input pair: long for low offset} 870 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 720 0 0 {name=M3 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 690 0 0 {name=l63 lab=y}
C {lab_pin.sym} 1140 720 0 0 {name=l64 lab=bs}
C {lab_pin.sym} 1180 750 0 0 {name=l65 lab=t}
C {lab_pin.sym} 1180 720 0 0 {name=l66 lab=gnd}
T {input pair: matches M2} 1190 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 720 0 0 {name=R6 w=0.5e-6 l=145e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l67 lab=t}
C {lab_pin.sym} 1480 750 0 0 {name=l68 lab=gnd}
T {pair tail: 20 uA} 1510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 720 0 0 {name=M4 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1780 720 0 0 {name=l70 lab=y}
C {lab_pin.sym} 1820 750 0 0 {name=l71 lab=x}
C {lab_pin.sym} 1820 720 0 0 {name=l72 lab=vcc}
T {mirror: 10 uA a side} 1830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 960 0 0 {name=M5 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 180 960 0 0 {name=l74 lab=y}
C {lab_pin.sym} 220 990 0 0 {name=l75 lab=y}
C {lab_pin.sym} 220 960 0 0 {name=l76 lab=vcc}
T {mirror: matches M4} 230 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=M6 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 500 960 0 0 {name=l78 lab=x}
C {lab_pin.sym} 540 990 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 540 960 0 0 {name=l80 lab=vcc}
T {output stage: 2 x mirror, about 20 uA} 550 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=R7 w=0.5e-6 l=194e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l81 lab=vg}
C {lab_pin.sym} 840 990 0 0 {name=l82 lab=gnd}
T {output load: 100 k lets vg reach gnd} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 960 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 930 0 0 {name=l83 lab=vg}
C {lab_pin.sym} 1160 990 0 0 {name=l84 lab=x}
T {miller 0.6 pF: 10% overshoot on a full-scale step} 1190 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 960 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 930 0 0 {name=l85 lab=vg}
C {lab_pin.sym} 1480 990 0 0 {name=l86 lab=gnd}
T {wire: vg line to DIV1} 1510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 960 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l87 lab=a}
C {lab_pin.sym} 1800 990 0 0 {name=l88 lab=gnd}
T {wire} 1830 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l89 lab=b}
C {lab_pin.sym} 200 1230 0 0 {name=l90 lab=gnd}
T {wire} 230 1120 0 0 0.2 0.2 {}
