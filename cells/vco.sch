v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=mute}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbn}
C {iopin.sym} -400 400 0 0 {name=p11 lab=tp}
C {iopin.sym} -400 440 0 0 {name=p12 lab=tn}
C {opin.sym} -400 480 0 0 {name=p13 lab=outp}
C {opin.sym} -400 520 0 0 {name=p14 lab=outn}
T {core} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ecore}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {core: Nx=2 keeps the tail peaks near peak fT} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ecore}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=gnd}
T {core: matches Q1} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=bp}
T {base coupling 84 fF: about 3x base input} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=bn}
T {base coupling: matches C1} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=0.5e-6 l=8e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=vbb}
T {base feed: >30x tank impedance} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=8e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=bn}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=vbb}
T {base feed: matches R1} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R3 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 2400 30 0 0 {name=l18 lab=vbb}
T {vbb divider: vbb at 3/4 vcc, 40 uA} 2440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R4 w=0.5e-6 l=120e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l19 lab=vbb}
C {lab_pin.sym} 2800 30 0 0 {name=l20 lab=gnd}
T {vbb divider: 3 x top} 2840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l21 lab=vbb}
C {lab_pin.sym} 3200 30 0 0 {name=l22 lab=gnd}
T {vbb bypass 216 fF: 5x base coupling} 3240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=ecore}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vbt}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=et}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=gnd}
T {12 unit tails: 3.00 mA core} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R5 w=12.83e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l27 lab=et}
C {lab_pin.sym} 400 330 0 0 {name=l28 lab=es}
T {12 unit emitter resistors in parallel, 7 % wider to make up R70's 11 mV and M2's 7 mV at tt} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l30 lab=vbs}
C {lab_pin.sym} 780 300 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=gnd}
T {tail bias pass: always on, about 0.8 kohm of the filter} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M2 l=0.6u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=es}
C {lab_pin.sym} 1220 330 0 0 {name=l34 lab=gnd}
C {lab_pin.sym} 1180 300 0 0 {name=l35 lab=muteb}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=gnd}
T {mute switch: opens the tail emitter, 2.3 ohm at tt; L for the full gate swing} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1620 330 0 0 {name=l38 lab=muteb}
C {lab_pin.sym} 1580 300 0 0 {name=l39 lab=mute}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=vcc}
T {mute inverter: 4 um to turn M2 on in a few ns} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=muteb}
C {lab_pin.sym} 2020 330 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 1980 300 0 0 {name=l43 lab=mute}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=gnd}
T {mute inverter: static, min length} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l45 lab=vbt}
C {lab_pin.sym} 2400 330 0 0 {name=l46 lab=gnd}
T {tail base filter 51 pF: 0.8 MHz corner with R70 and the pass switch, under the loop bandwidth} 2440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l319 lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l320 lab=tp}
C {lab_pin.sym} 20 630 0 0 {name=l321 lab=folp}
C {lab_pin.sym} 20 600 0 0 {name=l322 lab=gnd}
T {follower unit: three share 2 mA near peak fT} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l323 lab=vcc}
C {lab_pin.sym} 380 600 0 0 {name=l324 lab=tp}
C {lab_pin.sym} 420 630 0 0 {name=l325 lab=folp}
C {lab_pin.sym} 420 600 0 0 {name=l326 lab=gnd}
T {matches Q4A} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l327 lab=vcc}
C {lab_pin.sym} 780 600 0 0 {name=l328 lab=tp}
C {lab_pin.sym} 820 630 0 0 {name=l329 lab=folp}
C {lab_pin.sym} 820 600 0 0 {name=l330 lab=gnd}
T {matches Q4A} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l331 lab=vcc}
C {lab_pin.sym} 1180 600 0 0 {name=l332 lab=tn}
C {lab_pin.sym} 1220 630 0 0 {name=l333 lab=foln}
C {lab_pin.sym} 1220 600 0 0 {name=l334 lab=gnd}
T {matches Q4A} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 0 {name=l335 lab=vcc}
C {lab_pin.sym} 1580 600 0 0 {name=l336 lab=tn}
C {lab_pin.sym} 1620 630 0 0 {name=l337 lab=foln}
C {lab_pin.sym} 1620 600 0 0 {name=l338 lab=gnd}
T {matches Q4A} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Q5C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 0 {name=l339 lab=vcc}
C {lab_pin.sym} 1980 600 0 0 {name=l340 lab=tn}
C {lab_pin.sym} 2020 630 0 0 {name=l341 lab=foln}
C {lab_pin.sym} 2020 600 0 0 {name=l342 lab=gnd}
T {matches Q4A} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=C60 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l343 lab=folp}
C {lab_pin.sym} 2400 630 0 0 {name=l344 lab=outp}
T {coupling 0.5 pF: keeps the followers' VBE offset off DIV1's clock pairs} 2440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=C61 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l345 lab=foln}
C {lab_pin.sym} 2800 630 0 0 {name=l346 lab=outn}
T {matches C60} 2840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 600 0 0 {name=R60 w=1e-6 l=7.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3200 570 0 0 {name=l347 lab=outp}
C {lab_pin.sym} 3200 630 0 0 {name=l348 lab=vref}
T {1.9 kohm: 170 MHz corner with C60} 3240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=R61 w=1e-6 l=7.1e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l349 lab=outn}
C {lab_pin.sym} 3600 630 0 0 {name=l350 lab=vref}
T {matches R60} 3640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 570 0 0 {name=l351 lab=vcc}
C {lab_pin.sym} 3980 600 0 0 {name=l352 lab=vcc}
C {lab_pin.sym} 4020 630 0 0 {name=l353 lab=vref}
C {lab_pin.sym} 4020 600 0 0 {name=l354 lab=gnd}
T {replica follower: DIV1's clock common mode one VBE under vcc} 4040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4400 600 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 570 0 0 {name=l355 lab=vref}
C {lab_pin.sym} 4380 600 0 0 {name=l356 lab=vbn}
C {lab_pin.sym} 4420 630 0 0 {name=l357 lab=erep}
C {lab_pin.sym} 4420 600 0 0 {name=l358 lab=gnd}
T {replica pull-down: one unit} 4440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 600 0 0 {name=R8 w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 4800 570 0 0 {name=l359 lab=erep}
C {lab_pin.sym} 4800 630 0 0 {name=l360 lab=gnd}
T {unit emitter resistor} 4840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5200 600 0 0 {name=C62 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 570 0 0 {name=l361 lab=vref}
C {lab_pin.sym} 5200 630 0 0 {name=l362 lab=gnd}
T {reference bypass 216 fF} 5240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3600 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3570 0 0 {name=l363 lab=folp}
C {lab_pin.sym} -20 3600 0 0 {name=l364 lab=vbn}
C {lab_pin.sym} 20 3630 0 0 {name=l365 lab=eop1}
C {lab_pin.sym} 20 3600 0 0 {name=l366 lab=gnd}
T {pull-down unit: eight give 2 mA to slew C60 and DIV1's clock bases} 40 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 3600 0 0 {name=R6A w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 3570 0 0 {name=l367 lab=eop1}
C {lab_pin.sym} 400 3630 0 0 {name=l368 lab=gnd}
T {unit emitter resistor} 440 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 3600 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 3570 0 0 {name=l369 lab=folp}
C {lab_pin.sym} 780 3600 0 0 {name=l370 lab=vbn}
C {lab_pin.sym} 820 3630 0 0 {name=l371 lab=eop2}
C {lab_pin.sym} 820 3600 0 0 {name=l372 lab=gnd}
T {matches Q6A} 840 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3600 0 0 {name=R6B w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l373 lab=eop2}
C {lab_pin.sym} 1200 3630 0 0 {name=l374 lab=gnd}
T {matches R6A} 1240 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 3600 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 3570 0 0 {name=l375 lab=folp}
C {lab_pin.sym} 1580 3600 0 0 {name=l376 lab=vbn}
C {lab_pin.sym} 1620 3630 0 0 {name=l377 lab=eop3}
C {lab_pin.sym} 1620 3600 0 0 {name=l378 lab=gnd}
T {matches Q6A} 1640 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 3600 0 0 {name=R6C w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 0 {name=l379 lab=eop3}
C {lab_pin.sym} 2000 3630 0 0 {name=l380 lab=gnd}
T {matches R6A} 2040 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 3600 0 0 {name=Q6D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 3570 0 0 {name=l381 lab=folp}
C {lab_pin.sym} 2380 3600 0 0 {name=l382 lab=vbn}
C {lab_pin.sym} 2420 3630 0 0 {name=l383 lab=eop4}
C {lab_pin.sym} 2420 3600 0 0 {name=l384 lab=gnd}
T {matches Q6A} 2440 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 3600 0 0 {name=R6D w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2800 3570 0 0 {name=l385 lab=eop4}
C {lab_pin.sym} 2800 3630 0 0 {name=l386 lab=gnd}
T {matches R6A} 2840 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 3600 0 0 {name=Q6E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 3570 0 0 {name=l387 lab=folp}
C {lab_pin.sym} 3180 3600 0 0 {name=l388 lab=vbn}
C {lab_pin.sym} 3220 3630 0 0 {name=l389 lab=eop5}
C {lab_pin.sym} 3220 3600 0 0 {name=l390 lab=gnd}
T {matches Q6A} 3240 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 3600 0 0 {name=R6E w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3600 3570 0 0 {name=l391 lab=eop5}
C {lab_pin.sym} 3600 3630 0 0 {name=l392 lab=gnd}
T {matches R6A} 3640 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 3600 0 0 {name=Q6F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 3570 0 0 {name=l393 lab=folp}
C {lab_pin.sym} 3980 3600 0 0 {name=l394 lab=vbn}
C {lab_pin.sym} 4020 3630 0 0 {name=l395 lab=eop6}
C {lab_pin.sym} 4020 3600 0 0 {name=l396 lab=gnd}
T {matches Q6A} 4040 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 3600 0 0 {name=R6F w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 4400 3570 0 0 {name=l397 lab=eop6}
C {lab_pin.sym} 4400 3630 0 0 {name=l398 lab=gnd}
T {matches R6A} 4440 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 3600 0 0 {name=Q6G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 3570 0 0 {name=l399 lab=folp}
C {lab_pin.sym} 4780 3600 0 0 {name=l400 lab=vbn}
C {lab_pin.sym} 4820 3630 0 0 {name=l401 lab=eop7}
C {lab_pin.sym} 4820 3600 0 0 {name=l402 lab=gnd}
T {matches Q6A} 4840 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 3600 0 0 {name=R6G w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 5200 3570 0 0 {name=l403 lab=eop7}
C {lab_pin.sym} 5200 3630 0 0 {name=l404 lab=gnd}
T {matches R6A} 5240 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 3600 0 0 {name=Q6H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 3570 0 0 {name=l405 lab=folp}
C {lab_pin.sym} 5580 3600 0 0 {name=l406 lab=vbn}
C {lab_pin.sym} 5620 3630 0 0 {name=l407 lab=eop8}
C {lab_pin.sym} 5620 3600 0 0 {name=l408 lab=gnd}
T {matches Q6A} 5640 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 3600 0 0 {name=R6H w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 6000 3570 0 0 {name=l409 lab=eop8}
C {lab_pin.sym} 6000 3630 0 0 {name=l410 lab=gnd}
T {matches R6A} 6040 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3900 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3870 0 0 {name=l411 lab=foln}
C {lab_pin.sym} -20 3900 0 0 {name=l412 lab=vbn}
C {lab_pin.sym} 20 3930 0 0 {name=l413 lab=eon1}
C {lab_pin.sym} 20 3900 0 0 {name=l414 lab=gnd}
T {matches Q6A} 40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 3900 0 0 {name=R7A w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 3870 0 0 {name=l415 lab=eon1}
C {lab_pin.sym} 400 3930 0 0 {name=l416 lab=gnd}
T {matches R6A} 440 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 3900 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 3870 0 0 {name=l417 lab=foln}
C {lab_pin.sym} 780 3900 0 0 {name=l418 lab=vbn}
C {lab_pin.sym} 820 3930 0 0 {name=l419 lab=eon2}
C {lab_pin.sym} 820 3900 0 0 {name=l420 lab=gnd}
T {matches Q6A} 840 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3900 0 0 {name=R7B w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 3870 0 0 {name=l421 lab=eon2}
C {lab_pin.sym} 1200 3930 0 0 {name=l422 lab=gnd}
T {matches R6A} 1240 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 3900 0 0 {name=Q7C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 3870 0 0 {name=l423 lab=foln}
C {lab_pin.sym} 1580 3900 0 0 {name=l424 lab=vbn}
C {lab_pin.sym} 1620 3930 0 0 {name=l425 lab=eon3}
C {lab_pin.sym} 1620 3900 0 0 {name=l426 lab=gnd}
T {matches Q6A} 1640 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 3900 0 0 {name=R7C w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 3870 0 0 {name=l427 lab=eon3}
C {lab_pin.sym} 2000 3930 0 0 {name=l428 lab=gnd}
T {matches R6A} 2040 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 3900 0 0 {name=Q7D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 3870 0 0 {name=l429 lab=foln}
C {lab_pin.sym} 2380 3900 0 0 {name=l430 lab=vbn}
C {lab_pin.sym} 2420 3930 0 0 {name=l431 lab=eon4}
C {lab_pin.sym} 2420 3900 0 0 {name=l432 lab=gnd}
T {matches Q6A} 2440 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 3900 0 0 {name=R7D w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2800 3870 0 0 {name=l433 lab=eon4}
C {lab_pin.sym} 2800 3930 0 0 {name=l434 lab=gnd}
T {matches R6A} 2840 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 3900 0 0 {name=Q7E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 3870 0 0 {name=l435 lab=foln}
C {lab_pin.sym} 3180 3900 0 0 {name=l436 lab=vbn}
C {lab_pin.sym} 3220 3930 0 0 {name=l437 lab=eon5}
C {lab_pin.sym} 3220 3900 0 0 {name=l438 lab=gnd}
T {matches Q6A} 3240 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 3900 0 0 {name=R7E w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3600 3870 0 0 {name=l439 lab=eon5}
C {lab_pin.sym} 3600 3930 0 0 {name=l440 lab=gnd}
T {matches R6A} 3640 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 3900 0 0 {name=Q7F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 3870 0 0 {name=l441 lab=foln}
C {lab_pin.sym} 3980 3900 0 0 {name=l442 lab=vbn}
C {lab_pin.sym} 4020 3930 0 0 {name=l443 lab=eon6}
C {lab_pin.sym} 4020 3900 0 0 {name=l444 lab=gnd}
T {matches Q6A} 4040 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 3900 0 0 {name=R7F w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 4400 3870 0 0 {name=l445 lab=eon6}
C {lab_pin.sym} 4400 3930 0 0 {name=l446 lab=gnd}
T {matches R6A} 4440 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 3900 0 0 {name=Q7G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 3870 0 0 {name=l447 lab=foln}
C {lab_pin.sym} 4780 3900 0 0 {name=l448 lab=vbn}
C {lab_pin.sym} 4820 3930 0 0 {name=l449 lab=eon7}
C {lab_pin.sym} 4820 3900 0 0 {name=l450 lab=gnd}
T {matches Q6A} 4840 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 3900 0 0 {name=R7G w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 5200 3870 0 0 {name=l451 lab=eon7}
C {lab_pin.sym} 5200 3930 0 0 {name=l452 lab=gnd}
T {matches R6A} 5240 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 3900 0 0 {name=Q7H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 3870 0 0 {name=l453 lab=foln}
C {lab_pin.sym} 5580 3900 0 0 {name=l454 lab=vbn}
C {lab_pin.sym} 5620 3930 0 0 {name=l455 lab=eon8}
C {lab_pin.sym} 5620 3900 0 0 {name=l456 lab=gnd}
T {matches Q6A} 5640 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 3900 0 0 {name=R7H w=1e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 6000 3870 0 0 {name=l457 lab=eon8}
C {lab_pin.sym} 6000 3930 0 0 {name=l458 lab=gnd}
T {matches R6A} 6040 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C50 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l223 lab=tp}
C {lab_pin.sym} 0 930 0 0 {name=l224 lab=wellp1}
T {varactor coupling 63 fF: about 3x varactor max} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M50 l=1u w=4.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l225 lab=wellp1}
C {lab_pin.sym} 420 930 0 0 {name=l226 lab=wellp1}
C {lab_pin.sym} 380 900 0 0 {name=l227 lab=vtune}
C {lab_pin.sym} 420 900 0 0 {name=l228 lab=wellp1}
T {outer slice: 4 um holds Kvco out to vmid +-0.6 V} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R50 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l229 lab=tap1}
C {lab_pin.sym} 800 930 0 0 {name=l230 lab=wellp1}
T {well feed: >100x coupling reactance} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=C51 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l231 lab=tn}
C {lab_pin.sym} 2400 930 0 0 {name=l232 lab=welln1}
T {matches C50} 2440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=M51 l=1u w=4.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l233 lab=welln1}
C {lab_pin.sym} 2820 930 0 0 {name=l234 lab=welln1}
C {lab_pin.sym} 2780 900 0 0 {name=l235 lab=vtune}
C {lab_pin.sym} 2820 900 0 0 {name=l236 lab=welln1}
T {matches M50} 2840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 900 0 0 {name=R51 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3200 870 0 0 {name=l237 lab=tap1}
C {lab_pin.sym} 3200 930 0 0 {name=l238 lab=welln1}
T {matches R50} 3240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=C52 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l239 lab=tp}
C {lab_pin.sym} 0 1080 0 0 {name=l240 lab=wellp2}
T {varactor coupling 58 fF: about 3x varactor max} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1050 0 0 {name=M52 l=1u w=3.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l241 lab=wellp2}
C {lab_pin.sym} 420 1080 0 0 {name=l242 lab=wellp2}
C {lab_pin.sym} 380 1050 0 0 {name=l243 lab=vtune}
C {lab_pin.sym} 420 1050 0 0 {name=l244 lab=wellp2}
T {inner slice: four a side give 300 MHz/V at 16 GHz} 440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1050 0 0 {name=R52 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 800 1020 0 0 {name=l245 lab=tap2}
C {lab_pin.sym} 800 1080 0 0 {name=l246 lab=wellp2}
T {matches R50} 840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1050 0 0 {name=C53 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1020 0 0 {name=l247 lab=tn}
C {lab_pin.sym} 2400 1080 0 0 {name=l248 lab=welln2}
T {matches C52} 2440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1050 0 0 {name=M53 l=1u w=3.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1020 0 0 {name=l249 lab=welln2}
C {lab_pin.sym} 2820 1080 0 0 {name=l250 lab=welln2}
C {lab_pin.sym} 2780 1050 0 0 {name=l251 lab=vtune}
C {lab_pin.sym} 2820 1050 0 0 {name=l252 lab=welln2}
T {matches M52} 2840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1050 0 0 {name=R53 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3200 1020 0 0 {name=l253 lab=tap2}
C {lab_pin.sym} 3200 1080 0 0 {name=l254 lab=welln2}
T {matches R50} 3240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C54 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l255 lab=tp}
C {lab_pin.sym} 0 1230 0 0 {name=l256 lab=wellp3}
T {matches C52} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=M54 l=1u w=3.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l257 lab=wellp3}
C {lab_pin.sym} 420 1230 0 0 {name=l258 lab=wellp3}
C {lab_pin.sym} 380 1200 0 0 {name=l259 lab=vtune}
C {lab_pin.sym} 420 1200 0 0 {name=l260 lab=wellp3}
T {matches M52} 440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R54 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l261 lab=tap3}
C {lab_pin.sym} 800 1230 0 0 {name=l262 lab=wellp3}
T {matches R50} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=C55 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l263 lab=tn}
C {lab_pin.sym} 2400 1230 0 0 {name=l264 lab=welln3}
T {matches C52} 2440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=M55 l=1u w=3.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l265 lab=welln3}
C {lab_pin.sym} 2820 1230 0 0 {name=l266 lab=welln3}
C {lab_pin.sym} 2780 1200 0 0 {name=l267 lab=vtune}
C {lab_pin.sym} 2820 1200 0 0 {name=l268 lab=welln3}
T {matches M52} 2840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1200 0 0 {name=R55 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 0 {name=l269 lab=tap3}
C {lab_pin.sym} 3200 1230 0 0 {name=l270 lab=welln3}
T {matches R50} 3240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1350 0 0 {name=C56 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=l271 lab=tp}
C {lab_pin.sym} 0 1380 0 0 {name=l272 lab=wellp4}
T {matches C50} 40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1350 0 0 {name=M56 l=1u w=4.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 0 {name=l273 lab=wellp4}
C {lab_pin.sym} 420 1380 0 0 {name=l274 lab=wellp4}
C {lab_pin.sym} 380 1350 0 0 {name=l275 lab=vtune}
C {lab_pin.sym} 420 1350 0 0 {name=l276 lab=wellp4}
T {matches M50} 440 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1350 0 0 {name=R56 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 800 1320 0 0 {name=l277 lab=tap4}
C {lab_pin.sym} 800 1380 0 0 {name=l278 lab=wellp4}
T {matches R50} 840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1350 0 0 {name=C57 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1320 0 0 {name=l279 lab=tn}
C {lab_pin.sym} 2400 1380 0 0 {name=l280 lab=welln4}
T {matches C50} 2440 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1350 0 0 {name=M57 l=1u w=4.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1320 0 0 {name=l281 lab=welln4}
C {lab_pin.sym} 2820 1380 0 0 {name=l282 lab=welln4}
C {lab_pin.sym} 2780 1350 0 0 {name=l283 lab=vtune}
C {lab_pin.sym} 2820 1350 0 0 {name=l284 lab=welln4}
T {matches M50} 2840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1350 0 0 {name=R57 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 3200 1320 0 0 {name=l285 lab=tap4}
C {lab_pin.sym} 3200 1380 0 0 {name=l286 lab=welln4}
T {matches R50} 3240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l287 lab=vfol}
C {lab_pin.sym} 20 1530 0 0 {name=l288 lab=gnd}
C {lab_pin.sym} -20 1500 0 0 {name=l289 lab=vmid}
C {lab_pin.sym} 20 1500 0 0 {name=l290 lab=vfol}
T {replica follower: tracks the varactor threshold, l=2u lifts vfol 0.3 V for the top tap} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R10 w=0.5e-6 l=24e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l291 lab=vcc}
C {lab_pin.sym} 400 1530 0 0 {name=l292 lab=vfol}
T {follower load: 22 uA at tt} 440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R20 w=0.5e-6 l=45e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l293 lab=vfol}
C {lab_pin.sym} 800 1530 0 0 {name=l294 lab=tap1}
T {well taps 0.42 V apart about vmid + 0.6 V: steps spread evenly over vmid +-0.6 V} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R21 w=0.5e-6 l=125e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l295 lab=tap1}
C {lab_pin.sym} 1200 1530 0 0 {name=l296 lab=tap2}
T {well tap spacing} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R22 w=0.5e-6 l=125e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l297 lab=tap2}
C {lab_pin.sym} 1600 1530 0 0 {name=l298 lab=tap3}
T {well tap spacing} 1640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R23 w=0.5e-6 l=125e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l299 lab=tap3}
C {lab_pin.sym} 2000 1530 0 0 {name=l300 lab=tap4}
T {well tap spacing} 2040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=R24 w=0.5e-6 l=481e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l301 lab=tap4}
C {lab_pin.sym} 2400 1530 0 0 {name=l302 lab=gnd}
T {well tap bottom: 6.6 uA ladder} 2440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1500 0 0 {name=C5 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l303 lab=tap1}
C {lab_pin.sym} 2800 1530 0 0 {name=l304 lab=gnd}
T {well tap bypass 9.6 pF: 0.15 to 0.75 MHz corner with the ladder's 22 to 114 kohm} 2840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1500 0 0 {name=C6 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1470 0 0 {name=l305 lab=tap2}
C {lab_pin.sym} 3200 1530 0 0 {name=l306 lab=gnd}
T {matches C5} 3240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1500 0 0 {name=C7 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1470 0 0 {name=l307 lab=tap3}
C {lab_pin.sym} 3600 1530 0 0 {name=l308 lab=gnd}
T {matches C5} 3640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1500 0 0 {name=C8 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1470 0 0 {name=l309 lab=tap4}
C {lab_pin.sym} 4000 1530 0 0 {name=l310 lab=gnd}
T {matches C5} 4040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l115 lab=vcc}
C {lab_pin.sym} 20 1830 0 0 {name=l116 lab=b0n}
C {lab_pin.sym} -20 1800 0 0 {name=l117 lab=b0}
C {lab_pin.sym} 20 1800 0 0 {name=l118 lab=vcc}
T {bit inverter: static, min length} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l119 lab=b0n}
C {lab_pin.sym} 420 1830 0 0 {name=l120 lab=gnd}
C {lab_pin.sym} 380 1800 0 0 {name=l121 lab=b0}
C {lab_pin.sym} 420 1800 0 0 {name=l122 lab=gnd}
T {bit inverter: static, min length} 440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=C10 model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l123 lab=tp}
C {lab_pin.sym} 800 1830 0 0 {name=l124 lab=sa0}
T {bit 0: 21.0 fF, binary weight} 840 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C11 model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l125 lab=tn}
C {lab_pin.sym} 1200 1830 0 0 {name=l126 lab=sb0}
T {bit 0: matches the tp side} 1240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=M12 l=0.45u w=62u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l127 lab=sa0}
C {lab_pin.sym} 1620 1830 0 0 {name=l128 lab=sb0}
C {lab_pin.sym} 1580 1800 0 0 {name=l129 lab=b0n}
C {lab_pin.sym} 1620 1800 0 0 {name=l130 lab=gnd}
T {bank switch: Q above 40 at 16 GHz} 1640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R11 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l131 lab=sa0}
C {lab_pin.sym} 2000 1830 0 0 {name=l132 lab=b0}
T {switch node bias: open bit lifts it to vcc} 2040 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=R12 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l133 lab=sb0}
C {lab_pin.sym} 2400 1830 0 0 {name=l134 lab=b0}
T {bit 0: matches} 2440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l135 lab=vcc}
C {lab_pin.sym} 20 2130 0 0 {name=l136 lab=b1n}
C {lab_pin.sym} -20 2100 0 0 {name=l137 lab=b1}
C {lab_pin.sym} 20 2100 0 0 {name=l138 lab=vcc}
T {bit inverter: static, min length} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l139 lab=b1n}
C {lab_pin.sym} 420 2130 0 0 {name=l140 lab=gnd}
C {lab_pin.sym} 380 2100 0 0 {name=l141 lab=b1}
C {lab_pin.sym} 420 2100 0 0 {name=l142 lab=gnd}
T {bit inverter: static, min length} 440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=C12 model=cap_cmim w=5.28e-6 l=5.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l143 lab=tp}
C {lab_pin.sym} 800 2130 0 0 {name=l144 lab=sa1}
T {bit 1: 41.8 fF, binary weight} 840 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=C13 model=cap_cmim w=5.28e-6 l=5.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l145 lab=tn}
C {lab_pin.sym} 1200 2130 0 0 {name=l146 lab=sb1}
T {bit 1: matches the tp side} 1240 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=M16 l=0.45u w=124u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l147 lab=sa1}
C {lab_pin.sym} 1620 2130 0 0 {name=l148 lab=sb1}
C {lab_pin.sym} 1580 2100 0 0 {name=l149 lab=b1n}
C {lab_pin.sym} 1620 2100 0 0 {name=l150 lab=gnd}
T {bank switch: Q above 40 at 16 GHz} 1640 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=R13 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l151 lab=sa1}
C {lab_pin.sym} 2000 2130 0 0 {name=l152 lab=b1}
T {switch node bias: open bit lifts it to vcc} 2040 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2100 0 0 {name=R14 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l153 lab=sb1}
C {lab_pin.sym} 2400 2130 0 0 {name=l154 lab=b1}
T {bit 1: matches} 2440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 20 2430 0 0 {name=l156 lab=b2n}
C {lab_pin.sym} -20 2400 0 0 {name=l157 lab=b2}
C {lab_pin.sym} 20 2400 0 0 {name=l158 lab=vcc}
T {bit inverter: static, min length} 40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l159 lab=b2n}
C {lab_pin.sym} 420 2430 0 0 {name=l160 lab=gnd}
C {lab_pin.sym} 380 2400 0 0 {name=l161 lab=b2}
C {lab_pin.sym} 420 2400 0 0 {name=l162 lab=gnd}
T {bit inverter: static, min length} 440 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=C14 model=cap_cmim w=7.46e-6 l=7.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l163 lab=tp}
C {lab_pin.sym} 800 2430 0 0 {name=l164 lab=sa2}
T {bit 2: 83.5 fF, binary weight} 840 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C15 model=cap_cmim w=7.46e-6 l=7.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l165 lab=tn}
C {lab_pin.sym} 1200 2430 0 0 {name=l166 lab=sb2}
T {bit 2: matches the tp side} 1240 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=M20 l=0.45u w=248u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l167 lab=sa2}
C {lab_pin.sym} 1620 2430 0 0 {name=l168 lab=sb2}
C {lab_pin.sym} 1580 2400 0 0 {name=l169 lab=b2n}
C {lab_pin.sym} 1620 2400 0 0 {name=l170 lab=gnd}
T {bank switch: Q above 40 at 16 GHz} 1640 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=R15 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=l171 lab=sa2}
C {lab_pin.sym} 2000 2430 0 0 {name=l172 lab=b2}
T {switch node bias: open bit lifts it to vcc} 2040 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2400 0 0 {name=R16 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l173 lab=sb2}
C {lab_pin.sym} 2400 2430 0 0 {name=l174 lab=b2}
T {bit 2: matches} 2440 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l175 lab=vcc}
C {lab_pin.sym} 20 2730 0 0 {name=l176 lab=b3n}
C {lab_pin.sym} -20 2700 0 0 {name=l177 lab=b3}
C {lab_pin.sym} 20 2700 0 0 {name=l178 lab=vcc}
T {bit inverter: static, min length} 40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l179 lab=b3n}
C {lab_pin.sym} 420 2730 0 0 {name=l180 lab=gnd}
C {lab_pin.sym} 380 2700 0 0 {name=l181 lab=b3}
C {lab_pin.sym} 420 2700 0 0 {name=l182 lab=gnd}
T {bit inverter: static, min length} 440 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2700 0 0 {name=C16 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2670 0 0 {name=l183 lab=tp}
C {lab_pin.sym} 800 2730 0 0 {name=l184 lab=sa3}
T {bit 3: 167.3 fF, binary weight} 840 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=C17 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l185 lab=tn}
C {lab_pin.sym} 1200 2730 0 0 {name=l186 lab=sb3}
T {bit 3: matches the tp side} 1240 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2700 0 0 {name=M24 l=0.45u w=496u ng=99 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l187 lab=sa3}
C {lab_pin.sym} 1620 2730 0 0 {name=l188 lab=sb3}
C {lab_pin.sym} 1580 2700 0 0 {name=l189 lab=b3n}
C {lab_pin.sym} 1620 2700 0 0 {name=l190 lab=gnd}
T {bank switch: Q above 40 at 16 GHz} 1640 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2700 0 0 {name=R17 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l191 lab=sa3}
C {lab_pin.sym} 2000 2730 0 0 {name=l192 lab=b3}
T {switch node bias: open bit lifts it to vcc} 2040 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2700 0 0 {name=R18 w=0.5e-6 l=40e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 0 {name=l193 lab=sb3}
C {lab_pin.sym} 2400 2730 0 0 {name=l194 lab=b3}
T {bit 3: matches} 2440 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1800 0 0 {name=C20 model=cap_cmim w=10.8e-6 l=10.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l195 lab=tp}
C {lab_pin.sym} 2800 1830 0 0 {name=l196 lab=gnd}
T {fixed tank cap: centres the bank} 2840 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1800 0 0 {name=C21 model=cap_cmim w=10.8e-6 l=10.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1770 0 0 {name=l197 lab=tn}
C {lab_pin.sym} 3200 1830 0 0 {name=l198 lab=gnd}
T {matches C20} 3240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=C30 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l199 lab=tp}
C {lab_pin.sym} 0 3330 0 0 {name=l200 lab=gnd}
T {tank wire: coil, bank and core} 40 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3300 0 0 {name=C31 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 3270 0 0 {name=l201 lab=tn}
C {lab_pin.sym} 400 3330 0 0 {name=l202 lab=gnd}
T {tank wire: matches tp} 440 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3300 0 0 {name=C32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l203 lab=outp}
C {lab_pin.sym} 800 3330 0 0 {name=l204 lab=gnd}
T {output wire to DIV1} 840 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3300 0 0 {name=C33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l205 lab=outn}
C {lab_pin.sym} 1200 3330 0 0 {name=l206 lab=gnd}
T {output wire to DIV1} 1240 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3300 0 0 {name=C34 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 3270 0 0 {name=l207 lab=bp}
C {lab_pin.sym} 1600 3330 0 0 {name=l208 lab=gnd}
T {base wire} 1640 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3300 0 0 {name=C35 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 0 {name=l209 lab=bn}
C {lab_pin.sym} 2000 3330 0 0 {name=l210 lab=gnd}
T {base wire} 2040 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 3300 0 0 {name=C38 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 3270 0 0 {name=l215 lab=vtune}
C {lab_pin.sym} 3200 3330 0 0 {name=l216 lab=gnd}
T {tune line} 3240 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 3300 0 0 {name=C39 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3600 3270 0 0 {name=l217 lab=vbt}
C {lab_pin.sym} 3600 3330 0 0 {name=l218 lab=gnd}
T {bias line} 3640 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 3300 0 0 {name=C40 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 3270 0 0 {name=l219 lab=vbn}
C {lab_pin.sym} 4000 3330 0 0 {name=l220 lab=gnd}
T {bias line} 4040 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4400 3300 0 0 {name=C41 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4400 3270 0 0 {name=l221 lab=vfol}
C {lab_pin.sym} 4400 3330 0 0 {name=l222 lab=gnd}
T {bias line} 4440 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 3300 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 3270 0 0 {name=l311 lab=tap1}
C {lab_pin.sym} 4800 3330 0 0 {name=l312 lab=gnd}
T {well bias line} 4840 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5200 3300 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5200 3270 0 0 {name=l313 lab=tap2}
C {lab_pin.sym} 5200 3330 0 0 {name=l314 lab=gnd}
T {well bias line} 5240 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 3300 0 0 {name=C42 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5600 3270 0 0 {name=l315 lab=tap3}
C {lab_pin.sym} 5600 3330 0 0 {name=l316 lab=gnd}
T {well bias line} 5640 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6000 3300 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6000 3270 0 0 {name=l317 lab=tap4}
C {lab_pin.sym} 6000 3330 0 0 {name=l318 lab=gnd}
T {well bias line} 6040 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 3300 0 0 {name=C44 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6400 3270 0 0 {name=l459 lab=folp}
C {lab_pin.sym} 6400 3330 0 0 {name=l460 lab=gnd}
T {follower node: wire and coupling cap plate} 6440 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6800 3300 0 0 {name=C45 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6800 3270 0 0 {name=l461 lab=foln}
C {lab_pin.sym} 6800 3330 0 0 {name=l462 lab=gnd}
T {follower node} 6840 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7200 3300 0 0 {name=C46 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7200 3270 0 0 {name=l463 lab=vref}
C {lab_pin.sym} 7200 3330 0 0 {name=l464 lab=gnd}
T {reference line} 7240 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=R70 w=1e-6 l=11.4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l470 lab=vbs}
C {lab_pin.sym} 2800 330 0 0 {name=l471 lab=vbt}
T {tail base filter 3.0 kohm: 11 mV drop at the tail's 3.7 uA base current} 2840 230 0 0 0.2 0.2 {}
