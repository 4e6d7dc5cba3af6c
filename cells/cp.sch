v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=dnb}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=iref}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vmid}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=hold}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vcc}
T {iref diode: 50 uA at 0.2 V overdrive, slow} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2 l=1u w=359u ng=44 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=pr}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=vcc}
T {replica of MP5: the nmos reference carries the full Icp, so its noise reaches DN once and not 4.3 times over in power (pump jitter 281 to 177 fs at slow, model bench)} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP12 l=0.5u w=240u ng=24 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l133 lab=pr}
C {lab_pin.sym} 220 -170 0 0 {name=l134 lab=ngate}
C {lab_pin.sym} 180 -200 0 0 {name=l135 lab=pcas}
C {lab_pin.sym} 220 -200 0 0 {name=l136 lab=vcc}
T {replica of MP6, holds MP2 at the drain voltage of MP5} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 l=0.5u w=90u ng=18 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l19 lab=ngate}
C {lab_pin.sym} 220 230 0 0 {name=l20 lab=nref}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=ncas}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=gnd}
T {reference cascode, replica of MN6} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN1 l=1u w=128u ng=32 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l23 lab=nref}
C {lab_pin.sym} 220 430 0 0 {name=l24 lab=gnd}
C {lab_pin.sym} 180 400 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 220 400 0 0 {name=l26 lab=gnd}
T {nmos reference: replica of MN5 at 0.18 V overdrive} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=ncas}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=vcc}
T {25 uA into the ncas diode} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN3 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l31 lab=ncas}
C {lab_pin.sym} 420 230 0 0 {name=l32 lab=gnd}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=ncas}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=gnd}
T {ncas diode: puts 0.2 V across MN5} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 620 30 0 0 {name=l36 lab=pcas}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=pcas}
C {lab_pin.sym} 620 0 0 0 {name=l38 lab=vcc}
T {pcas diode: puts 0.25 V across MP5} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4 l=1u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} 620 230 0 0 {name=l40 lab=gnd}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=ngate}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=gnd}
T {25 uA out of the pcas diode} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP5 l=1u w=359u ng=44 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 920 30 0 0 {name=l44 lab=ps}
C {lab_pin.sym} 880 0 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 920 0 0 0 {name=l46 lab=vcc}
T {UP source: three of 4.5 times MP1, 651 uA at tt. The noise power of the pump's sources grows with the current and the detector gain with the current itself, so three times the current with a third of the filter's R and three times its C keeps the loop and takes the pump's share of the phase noise to a third} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP6 l=0.5u w=240u ng=24 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l47 lab=ps}
C {lab_pin.sym} 920 230 0 0 {name=l48 lab=xu}
C {lab_pin.sym} 880 200 0 0 {name=l49 lab=pcas}
C {lab_pin.sym} 920 200 0 0 {name=l50 lab=vcc}
T {UP cascode, 0.2 V overdrive} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MP7 l=0.45u w=10u ng=2 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=xu}
C {lab_pin.sym} 820 430 0 0 {name=l52 lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 820 400 0 0 {name=l54 lab=vcc}
T {UP switch to out: 10 um a unit, where its gate charge into out no longer outweighs MN7 (spur -79.2 dBc at tt against -65.7 at 16 um, pump bench)} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MP8 l=0.45u w=10u ng=2 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=xu}
C {lab_pin.sym} 1020 430 0 0 {name=l56 lab=dump}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=up}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=vcc}
T {UP switch to dump, matches MP7} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN7 l=0.45u w=6u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=out}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=xd}
C {lab_pin.sym} 780 600 0 0 {name=l61 lab=dn}
C {lab_pin.sym} 820 600 0 0 {name=l62 lab=gnd}
T {DN switch to out: 6 um, since 16 um beside a 16 um MP7 raised the spur to -59.3 dBc at tt (pump bench)} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MN8 l=0.45u w=6u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l63 lab=dump}
C {lab_pin.sym} 1020 630 0 0 {name=l64 lab=xd}
C {lab_pin.sym} 980 600 0 0 {name=l65 lab=dnb}
C {lab_pin.sym} 1020 600 0 0 {name=l66 lab=gnd}
T {DN switch to dump, matches MN7} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MN6 l=0.5u w=90u ng=18 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l67 lab=xd}
C {lab_pin.sym} 920 830 0 0 {name=l68 lab=ns}
C {lab_pin.sym} 880 800 0 0 {name=l69 lab=ncas}
C {lab_pin.sym} 920 800 0 0 {name=l70 lab=gnd}
T {DN cascode, 6 x MN2} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MN5 l=1u w=128u ng=32 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l71 lab=ns}
C {lab_pin.sym} 920 1030 0 0 {name=l72 lab=gnd}
C {lab_pin.sym} 880 1000 0 0 {name=l73 lab=ngate}
C {lab_pin.sym} 920 1000 0 0 {name=l74 lab=gnd}
T {DN source: equal to MN1, so DN follows UP within 1 % at vmid at every corner (pump bench)} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP9 l=1u w=80u ng=8 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l75 lab=vcc}
C {lab_pin.sym} 1320 30 0 0 {name=l76 lab=bt}
C {lab_pin.sym} 1280 0 0 0 {name=l77 lab=iref}
C {lab_pin.sym} 1320 0 0 0 {name=l78 lab=vcc}
T {buffer tail: 150 uA covers UP-DN mismatch} 1340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP10 l=1u w=20u ng=2 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l79 lab=bt}
C {lab_pin.sym} 1220 230 0 0 {name=l80 lab=ba}
C {lab_pin.sym} 1180 200 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1220 200 0 0 {name=l82 lab=bt}
T {buffer input, senses out} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MP11 l=1u w=20u ng=2 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l83 lab=bt}
C {lab_pin.sym} 1420 230 0 0 {name=l84 lab=dump}
C {lab_pin.sym} 1380 200 0 0 {name=l85 lab=dump}
C {lab_pin.sym} 1420 200 0 0 {name=l86 lab=bt}
T {buffer input, follows out onto dump} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN9 l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l87 lab=ba}
C {lab_pin.sym} 1220 430 0 0 {name=l88 lab=gnd}
C {lab_pin.sym} 1180 400 0 0 {name=l89 lab=ba}
C {lab_pin.sym} 1220 400 0 0 {name=l90 lab=gnd}
T {buffer load diode} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MN10 l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l91 lab=dump}
C {lab_pin.sym} 1420 430 0 0 {name=l92 lab=gnd}
C {lab_pin.sym} 1380 400 0 0 {name=l93 lab=ba}
C {lab_pin.sym} 1420 400 0 0 {name=l94 lab=gnd}
T {buffer load, matches MN9} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l95 lab=dump}
C {lab_pin.sym} 1600 430 0 0 {name=l96 lab=gnd}
T {dump reservoir: 1.5 pF holds dump through switching} 1620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l97 lab=pcas}
C {lab_pin.sym} 600 430 0 0 {name=l98 lab=vcc}
T {pcas bypass: 1.5 pF against switch kickback} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l99 lab=ncas}
C {lab_pin.sym} 400 430 0 0 {name=l100 lab=gnd}
T {ncas bypass: 1.5 pF against switch kickback} 420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN11 l=0.45u w=40u ng=8 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1620 30 0 0 {name=l102 lab=vmid}
C {lab_pin.sym} 1580 0 0 0 {name=l103 lab=hold}
C {lab_pin.sym} 1620 0 0 0 {name=l104 lab=gnd}
T {hold switch: about 57 Ohm at slow, vtune within 50 mV of vmid with the pump fully on} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l105 lab=out}
C {lab_pin.sym} 0 1330 0 0 {name=l106 lab=gnd}
T {long run to the filter and oscillator} 20 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1300 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 1270 0 0 {name=l107 lab=dump}
C {lab_pin.sym} 150 1330 0 0 {name=l108 lab=gnd}
T {dump across the switch pairs} 170 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l109 lab=xu}
C {lab_pin.sym} 300 1330 0 0 {name=l110 lab=gnd}
T {short, UP steering node} 320 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1300 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 1270 0 0 {name=l111 lab=xd}
C {lab_pin.sym} 450 1330 0 0 {name=l112 lab=gnd}
T {short, DN steering node} 470 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=C24 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l137 lab=pr}
C {lab_pin.sym} 2100 1330 0 0 {name=l138 lab=gnd}
T {short, replica cascode node} 2120 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l113 lab=iref}
C {lab_pin.sym} 600 1330 0 0 {name=l114 lab=gnd}
T {long line from the bias} 620 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1300 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 1270 0 0 {name=l115 lab=ngate}
C {lab_pin.sym} 750 1330 0 0 {name=l116 lab=gnd}
T {gate line across the nmos mirrors} 770 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l117 lab=pcas}
C {lab_pin.sym} 900 1330 0 0 {name=l118 lab=gnd}
T {gate line to the pmos cascodes} 920 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1300 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 1270 0 0 {name=l119 lab=ncas}
C {lab_pin.sym} 1050 1330 0 0 {name=l120 lab=gnd}
T {gate line to the nmos cascodes} 1070 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l121 lab=up}
C {lab_pin.sym} 1200 1330 0 0 {name=l122 lab=gnd}
T {from the UP shifter} 1220 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1300 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 1270 0 0 {name=l123 lab=upb}
C {lab_pin.sym} 1350 1330 0 0 {name=l124 lab=gnd}
T {from the UP shifter} 1370 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 1500 1330 0 0 {name=l126 lab=gnd}
T {from the DN shifter} 1520 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1300 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1650 1270 0 0 {name=l127 lab=dnb}
C {lab_pin.sym} 1650 1330 0 0 {name=l128 lab=gnd}
T {from the DN shifter} 1670 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l129 lab=hold}
C {lab_pin.sym} 1800 1330 0 0 {name=l130 lab=gnd}
T {hold line from its shifter} 1820 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1300 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1950 1270 0 0 {name=l131 lab=vmid}
C {lab_pin.sym} 1950 1330 0 0 {name=l132 lab=gnd}
T {vmid line from the bias} 1970 1290 0 0 0.2 0.2 {}
