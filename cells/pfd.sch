v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UP and DN at lock last 0.33 to 0.65 ns over the corners, mostly the flops own reset time} 260 -140 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vddl}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=fb}
C {opin.sym} -340 -130 0 0 {name=p5 lab=up}
C {opin.sym} -340 -100 0 0 {name=p6 lab=dn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {ref flop, kit cell} -60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vddl}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=upn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=x2 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {fb flop, same cell as ref} -60 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -90 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l7 lab=vddl}
C {lab_pin.sym} -90 220 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 90 180 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 90 200 0 0 {name=l10 lab=dnn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 100 0 0 {name=x3 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {AND of UP and DN, inverted} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 80 0 0 {name=l11 lab=up}
C {lab_pin.sym} 240 120 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 360 100 0 0 {name=l13 lab=rst0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 100 0 0 {name=x4 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {reset delay, minimum size} 460 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 100 0 0 {name=l14 lab=rst0}
C {lab_pin.sym} 540 100 0 0 {name=l15 lab=rst1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 100 0 0 {name=x5 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {delay stage 2, drives both resets} 660 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 100 0 0 {name=l16 lab=rst1}
C {lab_pin.sym} 740 100 0 0 {name=l17 lab=rstb}
C {sg13g2_pr/cap_cpara.sym} 200 -100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {up to shifter and nand} 220 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -130 0 0 {name=l22 lab=up}
C {lab_pin.sym} 200 -70 0 0 {name=l23 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {dn to shifter and nand} 220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 0 {name=l24 lab=dn}
C {lab_pin.sym} 200 330 0 0 {name=l25 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {reset line to both flops} 1220 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 1200 230 0 0 {name=l27 lab=gnd}
