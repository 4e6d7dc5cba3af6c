v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vddl}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=up}
C {ipin.sym} -400 -70 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -40 0 0 {name=p6 lab=clr}
C {opin.sym} -340 -130 0 0 {name=p7 lab=late}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 0 0 0 {name=x1 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {either pump pulse, one gate load on each PFD output} -60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=up}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=pulse}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 0 0 0 {name=x2 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {window delay: kit delay gates like the PFD reset path, so the window stays about 1.4 times the in-lock pulse over the corners, clears it by 160 ps or more and reads a 450 ps phase error as late at slow} 240 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 0 0 0 {name=l4 lab=pulse}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=early}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 0 0 0 {name=x3 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {window delay} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 0 0 0 {name=l6 lab=early}
C {lab_pin.sym} 640 0 0 0 {name=l7 lab=middle}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 900 0 0 0 {name=x8 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {window delay, trim} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 0 0 0 {name=l29 lab=middle}
C {lab_pin.sym} 940 0 0 0 {name=l30 lab=sample}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=x4 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {per-cycle sample: pulse still high one window after it began} -60 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -90 180 0 0 {name=l8 lab=sample}
C {lab_pin.sym} -90 200 0 0 {name=l9 lab=pulse}
C {lab_pin.sym} -90 220 0 0 {name=l10 lab=vddl}
C {lab_pin.sym} 90 180 0 0 {name=l11 lab=long}
C {lab_pin.sym} 90 200 0 0 {name=l12 lab=longb}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 200 0 0 {name=x5 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {hold once set} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 180 0 0 {name=l13 lab=long}
C {lab_pin.sym} 240 220 0 0 {name=l14 lab=late}
C {lab_pin.sym} 360 200 0 0 {name=l15 lab=next}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 200 0 0 {name=x6 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {sticky flag, moves only on ref so the logic sees one edge a cycle} 540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 180 0 0 {name=l16 lab=ref}
C {lab_pin.sym} 510 200 0 0 {name=l17 lab=next}
C {lab_pin.sym} 510 220 0 0 {name=l18 lab=clrb}
C {lab_pin.sym} 690 180 0 0 {name=l19 lab=late}
C {lab_pin.sym} 690 200 0 0 {name=l20 lab=lateb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 200 0 0 {name=x7 VDD=vddl VSS=gnd prefix=sg13g2_ }
T {clear is active high from the logic} 860 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 200 0 0 {name=l21 lab=clr}
C {lab_pin.sym} 940 200 0 0 {name=l22 lab=clrb}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {pulse to sample D and delay} 220 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 0 {name=l23 lab=pulse}
C {lab_pin.sym} 200 430 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {sample clock} 520 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 370 0 0 {name=l25 lab=sample}
C {lab_pin.sym} 500 430 0 0 {name=l26 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {late out to the logic} 820 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 0 {name=l27 lab=late}
C {lab_pin.sym} 800 430 0 0 {name=l28 lab=gnd}
