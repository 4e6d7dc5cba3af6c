v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=out}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=2e-6 l=69.2e-6 b=0 m=3 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=nz}
T {zero resistor: three 9 kOhm in parallel for the pump's three units, 2 um wide for matching} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=62.7e-6 l=62.7e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=nz}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=gnd}
T {integrating cap: one third of 53.2 pF} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=62.7e-6 l=62.7e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=nz}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=gnd}
T {integrating cap: one third of 53.2 pF} 830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C3 model=cap_cmim w=62.7e-6 l=62.7e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l7 lab=nz}
C {lab_pin.sym} 1100 30 0 0 {name=l8 lab=gnd}
T {integrating cap: one third of 53.2 pF} 1130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C4 model=cap_cmim w=27.05e-6 l=27.05e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=gnd}
T {ripple cap: 3.3 pF, pole at 17 MHz} 1430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 1700 30 0 0 {name=l12 lab=gnd}
T {vtune line to the varactor} 1730 -70 0 0 0.2 0.2 {}
