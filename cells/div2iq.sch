v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 400 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 100 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=vg}
C {ipin.sym} -200 280 0 0 {name=p6 lab=vbn}
C {opin.sym} 4600 -380 0 0 {name=p7 lab=ip}
C {opin.sym} 4600 -400 0 0 {name=p8 lab=in}
C {opin.sym} 4600 -420 0 0 {name=p9 lab=qp}
C {opin.sym} 4600 -440 0 0 {name=p10 lab=qn}
N 20 -30 20 -10 {lab=Q5Ae}
N 420 -30 420 -10 {lab=Q6Ae}
N 100 -30 100 -10 {lab=Q5Be}
N 500 -30 500 -10 {lab=Q6Be}
N 180 -30 180 -10 {lab=Q5Ce}
N 580 -30 580 -10 {lab=Q6Ce}
N 260 -30 260 -10 {lab=Q5De}
N 660 -30 660 -10 {lab=Q6De}
N 2220 -30 2220 -10 {lab=Q13Ae}
N 2620 -30 2620 -10 {lab=Q14Ae}
N 2300 -30 2300 -10 {lab=Q13Be}
N 2700 -30 2700 -10 {lab=Q14Be}
N 2380 -30 2380 -10 {lab=Q13Ce}
N 2780 -30 2780 -10 {lab=Q14Ce}
N 2460 -30 2460 -10 {lab=Q13De}
N 2860 -30 2860 -10 {lab=Q14De}
N 20 -400 20 -280 {lab=in}
N 420 -400 420 -280 {lab=in}
N 540 -400 540 -250 {lab=in}
N 100 -400 100 -280 {lab=in}
N 500 -400 500 -280 {lab=in}
N 620 -400 620 -250 {lab=in}
N 820 -450 820 -400 {lab=in}
N 900 -450 900 -400 {lab=in}
N 980 -450 980 -400 {lab=in}
N 1060 -450 1060 -400 {lab=in}
N 1140 -450 1140 -400 {lab=in}
N 1220 -450 1220 -400 {lab=in}
N 2340 -400 2340 -250 {lab=in}
N 2420 -400 2420 -250 {lab=in}
N 4360 -400 4360 -330 {lab=in}
N 20 -400 100 -400 {lab=in}
N 100 -400 420 -400 {lab=in}
N 420 -400 500 -400 {lab=in}
N 500 -400 540 -400 {lab=in}
N 540 -400 620 -400 {lab=in}
N 620 -400 820 -400 {lab=in}
N 820 -400 900 -400 {lab=in}
N 900 -400 980 -400 {lab=in}
N 980 -400 1060 -400 {lab=in}
N 1060 -400 1140 -400 {lab=in}
N 1140 -400 1220 -400 {lab=in}
N 1220 -400 2340 -400 {lab=in}
N 2340 -400 2420 -400 {lab=in}
N 2420 -400 4360 -400 {lab=in}
N 4360 -400 4600 -400 {lab=in}
N -20 -440 -20 -250 {lab=qn}
N 60 -440 60 -250 {lab=qn}
N 2220 -440 2220 -280 {lab=qn}
N 2620 -440 2620 -280 {lab=qn}
N 2740 -440 2740 -250 {lab=qn}
N 2300 -440 2300 -280 {lab=qn}
N 2700 -440 2700 -280 {lab=qn}
N 2820 -440 2820 -250 {lab=qn}
N 3020 -450 3020 -440 {lab=qn}
N 3100 -450 3100 -440 {lab=qn}
N 3180 -450 3180 -440 {lab=qn}
N 3260 -450 3260 -440 {lab=qn}
N 3340 -450 3340 -440 {lab=qn}
N 3420 -450 3420 -440 {lab=qn}
N 4520 -440 4520 -330 {lab=qn}
N -20 -440 60 -440 {lab=qn}
N 60 -440 2220 -440 {lab=qn}
N 2220 -440 2300 -440 {lab=qn}
N 2300 -440 2620 -440 {lab=qn}
N 2620 -440 2700 -440 {lab=qn}
N 2700 -440 2740 -440 {lab=qn}
N 2740 -440 2820 -440 {lab=qn}
N 2820 -440 3020 -440 {lab=qn}
N 3020 -440 3100 -440 {lab=qn}
N 3100 -440 3180 -440 {lab=qn}
N 3180 -440 3260 -440 {lab=qn}
N 3260 -440 3340 -440 {lab=qn}
N 3340 -440 3420 -440 {lab=qn}
N 3420 -440 4520 -440 {lab=qn}
N 4520 -440 4600 -440 {lab=qn}
N 20 -220 20 -180 {lab=ms1}
N 180 -220 180 -180 {lab=ms1}
N 100 -220 100 -180 {lab=ms1}
N 260 -220 260 -180 {lab=ms1}
N 20 -180 20 -90 {lab=ms1}
N 100 -180 100 -90 {lab=ms1}
N 180 -180 180 -90 {lab=ms1}
N 260 -180 260 -90 {lab=ms1}
N 20 -180 100 -180 {lab=ms1}
N 100 -180 180 -180 {lab=ms1}
N 180 -180 260 -180 {lab=ms1}
N 180 -380 180 -280 {lab=ip}
N 380 -380 380 -250 {lab=ip}
N 580 -380 580 -280 {lab=ip}
N 260 -380 260 -280 {lab=ip}
N 460 -380 460 -250 {lab=ip}
N 660 -380 660 -280 {lab=ip}
N 1300 -450 1300 -380 {lab=ip}
N 1380 -450 1380 -380 {lab=ip}
N 1460 -450 1460 -380 {lab=ip}
N 1540 -450 1540 -380 {lab=ip}
N 1620 -450 1620 -380 {lab=ip}
N 1700 -450 1700 -380 {lab=ip}
N 2180 -380 2180 -250 {lab=ip}
N 2260 -380 2260 -250 {lab=ip}
N 4280 -380 4280 -330 {lab=ip}
N 180 -380 260 -380 {lab=ip}
N 260 -380 380 -380 {lab=ip}
N 380 -380 460 -380 {lab=ip}
N 460 -380 580 -380 {lab=ip}
N 580 -380 660 -380 {lab=ip}
N 660 -380 1300 -380 {lab=ip}
N 1300 -380 1380 -380 {lab=ip}
N 1380 -380 1460 -380 {lab=ip}
N 1460 -380 1540 -380 {lab=ip}
N 1540 -380 1620 -380 {lab=ip}
N 1620 -380 1700 -380 {lab=ip}
N 1700 -380 2180 -380 {lab=ip}
N 2180 -380 2260 -380 {lab=ip}
N 2260 -380 4280 -380 {lab=ip}
N 4280 -380 4600 -380 {lab=ip}
N 140 -420 140 -250 {lab=qp}
N 220 -420 220 -250 {lab=qp}
N 2380 -420 2380 -280 {lab=qp}
N 2580 -420 2580 -250 {lab=qp}
N 2780 -420 2780 -280 {lab=qp}
N 2460 -420 2460 -280 {lab=qp}
N 2660 -420 2660 -250 {lab=qp}
N 2860 -420 2860 -280 {lab=qp}
N 3500 -450 3500 -420 {lab=qp}
N 3580 -450 3580 -420 {lab=qp}
N 3660 -450 3660 -420 {lab=qp}
N 3740 -450 3740 -420 {lab=qp}
N 3820 -450 3820 -420 {lab=qp}
N 3900 -450 3900 -420 {lab=qp}
N 4440 -420 4440 -330 {lab=qp}
N 140 -420 220 -420 {lab=qp}
N 220 -420 2380 -420 {lab=qp}
N 2380 -420 2460 -420 {lab=qp}
N 2460 -420 2580 -420 {lab=qp}
N 2580 -420 2660 -420 {lab=qp}
N 2660 -420 2780 -420 {lab=qp}
N 2780 -420 2860 -420 {lab=qp}
N 2860 -420 3500 -420 {lab=qp}
N 3500 -420 3580 -420 {lab=qp}
N 3580 -420 3660 -420 {lab=qp}
N 3660 -420 3740 -420 {lab=qp}
N 3740 -420 3820 -420 {lab=qp}
N 3820 -420 3900 -420 {lab=qp}
N 3900 -420 4440 -420 {lab=qp}
N 4440 -420 4600 -420 {lab=qp}
N 420 -220 420 -160 {lab=ms2}
N 580 -220 580 -160 {lab=ms2}
N 500 -220 500 -160 {lab=ms2}
N 660 -220 660 -160 {lab=ms2}
N 420 -160 420 -90 {lab=ms2}
N 500 -160 500 -90 {lab=ms2}
N 580 -160 580 -90 {lab=ms2}
N 660 -160 660 -90 {lab=ms2}
N 420 -160 500 -160 {lab=ms2}
N 500 -160 580 -160 {lab=ms2}
N 580 -160 660 -160 {lab=ms2}
N -20 -60 -20 100 {lab=inp}
N 60 -60 60 100 {lab=inp}
N 140 -60 140 100 {lab=inp}
N 220 -60 220 100 {lab=inp}
N 2580 -60 2580 100 {lab=inp}
N 2660 -60 2660 100 {lab=inp}
N 2740 -60 2740 100 {lab=inp}
N 2820 -60 2820 100 {lab=inp}
N -120 100 -120 170 {lab=inp}
N -200 100 -120 100 {lab=inp}
N -120 100 -20 100 {lab=inp}
N -20 100 60 100 {lab=inp}
N 60 100 140 100 {lab=inp}
N 140 100 220 100 {lab=inp}
N 220 100 2580 100 {lab=inp}
N 2580 100 2660 100 {lab=inp}
N 2660 100 2740 100 {lab=inp}
N 2740 100 2820 100 {lab=inp}
N 20 50 20 80 {lab=mt}
N 420 50 420 80 {lab=mt}
N 100 50 100 80 {lab=mt}
N 500 50 500 80 {lab=mt}
N 180 50 180 80 {lab=mt}
N 580 50 580 80 {lab=mt}
N 260 50 260 80 {lab=mt}
N 660 50 660 80 {lab=mt}
N 20 80 20 190 {lab=mt}
N 420 80 420 190 {lab=mt}
N 100 80 100 190 {lab=mt}
N 500 80 500 190 {lab=mt}
N 180 80 180 190 {lab=mt}
N 580 80 580 190 {lab=mt}
N 20 80 100 80 {lab=mt}
N 100 80 180 80 {lab=mt}
N 180 80 260 80 {lab=mt}
N 260 80 420 80 {lab=mt}
N 420 80 500 80 {lab=mt}
N 500 80 580 80 {lab=mt}
N 580 80 660 80 {lab=mt}
N 380 -60 380 120 {lab=inn}
N 460 -60 460 120 {lab=inn}
N 540 -60 540 120 {lab=inn}
N 620 -60 620 120 {lab=inn}
N 2180 -60 2180 120 {lab=inn}
N 2260 -60 2260 120 {lab=inn}
N 2340 -60 2340 120 {lab=inn}
N 2420 -60 2420 120 {lab=inn}
N -40 120 -40 170 {lab=inn}
N -200 120 -40 120 {lab=inn}
N -40 120 380 120 {lab=inn}
N 380 120 460 120 {lab=inn}
N 460 120 540 120 {lab=inn}
N 540 120 620 120 {lab=inn}
N 620 120 2180 120 {lab=inn}
N 2180 120 2260 120 {lab=inn}
N 2260 120 2340 120 {lab=inn}
N 2340 120 2420 120 {lab=inn}
N -20 220 -20 280 {lab=vbn}
N 380 220 380 280 {lab=vbn}
N 60 220 60 280 {lab=vbn}
N 460 220 460 280 {lab=vbn}
N 140 220 140 280 {lab=vbn}
N 540 220 540 280 {lab=vbn}
N 2180 220 2180 280 {lab=vbn}
N 2580 220 2580 280 {lab=vbn}
N 2260 220 2260 280 {lab=vbn}
N 2660 220 2660 280 {lab=vbn}
N 2340 220 2340 280 {lab=vbn}
N 2740 220 2740 280 {lab=vbn}
N -200 280 -40 280 {lab=vbn}
N -40 280 -20 280 {lab=vbn}
N -20 280 60 280 {lab=vbn}
N 60 280 140 280 {lab=vbn}
N 140 280 380 280 {lab=vbn}
N 380 280 460 280 {lab=vbn}
N 460 280 540 280 {lab=vbn}
N 540 280 2180 280 {lab=vbn}
N 2180 280 2260 280 {lab=vbn}
N 2260 280 2340 280 {lab=vbn}
N 2340 280 2580 280 {lab=vbn}
N 2580 280 2660 280 {lab=vbn}
N 2660 280 2740 280 {lab=vbn}
N 20 250 20 300 {lab=me1}
N 100 250 100 300 {lab=me1}
N 180 250 180 300 {lab=me1}
N 120 300 120 310 {lab=me1}
N 20 300 100 300 {lab=me1}
N 100 300 120 300 {lab=me1}
N 120 300 180 300 {lab=me1}
N 420 250 420 300 {lab=me2}
N 500 250 500 300 {lab=me2}
N 580 250 580 300 {lab=me2}
N 520 300 520 310 {lab=me2}
N 420 300 500 300 {lab=me2}
N 500 300 520 300 {lab=me2}
N 520 300 580 300 {lab=me2}
N 120 370 120 400 {lab=gnd}
N 520 370 520 400 {lab=gnd}
N 2320 370 2320 400 {lab=gnd}
N 2720 370 2720 400 {lab=gnd}
N -200 400 120 400 {lab=gnd}
N 120 400 520 400 {lab=gnd}
N 520 400 2320 400 {lab=gnd}
N 2320 400 2720 400 {lab=gnd}
N 780 -520 780 -480 {lab=vg}
N 1260 -520 1260 -480 {lab=vg}
N 860 -520 860 -480 {lab=vg}
N 1340 -520 1340 -480 {lab=vg}
N 940 -520 940 -480 {lab=vg}
N 1420 -520 1420 -480 {lab=vg}
N 1020 -520 1020 -480 {lab=vg}
N 1500 -520 1500 -480 {lab=vg}
N 1100 -520 1100 -480 {lab=vg}
N 1580 -520 1580 -480 {lab=vg}
N 1180 -520 1180 -480 {lab=vg}
N 1660 -520 1660 -480 {lab=vg}
N 2980 -520 2980 -480 {lab=vg}
N 3460 -520 3460 -480 {lab=vg}
N 3060 -520 3060 -480 {lab=vg}
N 3540 -520 3540 -480 {lab=vg}
N 3140 -520 3140 -480 {lab=vg}
N 3620 -520 3620 -480 {lab=vg}
N 3220 -520 3220 -480 {lab=vg}
N 3700 -520 3700 -480 {lab=vg}
N 3300 -520 3300 -480 {lab=vg}
N 3780 -520 3780 -480 {lab=vg}
N 3380 -520 3380 -480 {lab=vg}
N 3860 -520 3860 -480 {lab=vg}
N -200 -520 -120 -520 {lab=vg}
N -120 -520 780 -520 {lab=vg}
N 780 -520 860 -520 {lab=vg}
N 860 -520 940 -520 {lab=vg}
N 940 -520 1020 -520 {lab=vg}
N 1020 -520 1100 -520 {lab=vg}
N 1100 -520 1180 -520 {lab=vg}
N 1180 -520 1260 -520 {lab=vg}
N 1260 -520 1340 -520 {lab=vg}
N 1340 -520 1420 -520 {lab=vg}
N 1420 -520 1500 -520 {lab=vg}
N 1500 -520 1580 -520 {lab=vg}
N 1580 -520 1660 -520 {lab=vg}
N 1660 -520 2980 -520 {lab=vg}
N 2980 -520 3060 -520 {lab=vg}
N 3060 -520 3140 -520 {lab=vg}
N 3140 -520 3220 -520 {lab=vg}
N 3220 -520 3300 -520 {lab=vg}
N 3300 -520 3380 -520 {lab=vg}
N 3380 -520 3460 -520 {lab=vg}
N 3460 -520 3540 -520 {lab=vg}
N 3540 -520 3620 -520 {lab=vg}
N 3620 -520 3700 -520 {lab=vg}
N 3700 -520 3780 -520 {lab=vg}
N 3780 -520 3860 -520 {lab=vg}
N 820 -560 820 -510 {lab=vcc}
N 1300 -560 1300 -510 {lab=vcc}
N 900 -560 900 -510 {lab=vcc}
N 1380 -560 1380 -510 {lab=vcc}
N 980 -560 980 -510 {lab=vcc}
N 1460 -560 1460 -510 {lab=vcc}
N 1060 -560 1060 -510 {lab=vcc}
N 1540 -560 1540 -510 {lab=vcc}
N 1140 -560 1140 -510 {lab=vcc}
N 1620 -560 1620 -510 {lab=vcc}
N 1220 -560 1220 -510 {lab=vcc}
N 1700 -560 1700 -510 {lab=vcc}
N 3020 -560 3020 -510 {lab=vcc}
N 3500 -560 3500 -510 {lab=vcc}
N 3100 -560 3100 -510 {lab=vcc}
N 3580 -560 3580 -510 {lab=vcc}
N 3180 -560 3180 -510 {lab=vcc}
N 3660 -560 3660 -510 {lab=vcc}
N 3260 -560 3260 -510 {lab=vcc}
N 3740 -560 3740 -510 {lab=vcc}
N 3340 -560 3340 -510 {lab=vcc}
N 3820 -560 3820 -510 {lab=vcc}
N 3420 -560 3420 -510 {lab=vcc}
N 3900 -560 3900 -510 {lab=vcc}
N -200 -560 820 -560 {lab=vcc}
N 820 -560 900 -560 {lab=vcc}
N 900 -560 980 -560 {lab=vcc}
N 980 -560 1060 -560 {lab=vcc}
N 1060 -560 1140 -560 {lab=vcc}
N 1140 -560 1220 -560 {lab=vcc}
N 1220 -560 1300 -560 {lab=vcc}
N 1300 -560 1380 -560 {lab=vcc}
N 1380 -560 1460 -560 {lab=vcc}
N 1460 -560 1540 -560 {lab=vcc}
N 1540 -560 1620 -560 {lab=vcc}
N 1620 -560 1700 -560 {lab=vcc}
N 1700 -560 3020 -560 {lab=vcc}
N 3020 -560 3100 -560 {lab=vcc}
N 3100 -560 3180 -560 {lab=vcc}
N 3180 -560 3260 -560 {lab=vcc}
N 3260 -560 3340 -560 {lab=vcc}
N 3340 -560 3420 -560 {lab=vcc}
N 3420 -560 3500 -560 {lab=vcc}
N 3500 -560 3580 -560 {lab=vcc}
N 3580 -560 3660 -560 {lab=vcc}
N 3660 -560 3740 -560 {lab=vcc}
N 3740 -560 3820 -560 {lab=vcc}
N 3820 -560 3900 -560 {lab=vcc}
N 2220 -220 2220 -180 {lab=ss1}
N 2380 -220 2380 -180 {lab=ss1}
N 2300 -220 2300 -180 {lab=ss1}
N 2460 -220 2460 -180 {lab=ss1}
N 2220 -180 2220 -90 {lab=ss1}
N 2300 -180 2300 -90 {lab=ss1}
N 2380 -180 2380 -90 {lab=ss1}
N 2460 -180 2460 -90 {lab=ss1}
N 2220 -180 2300 -180 {lab=ss1}
N 2300 -180 2380 -180 {lab=ss1}
N 2380 -180 2460 -180 {lab=ss1}
N 2620 -220 2620 -160 {lab=ss2}
N 2780 -220 2780 -160 {lab=ss2}
N 2700 -220 2700 -160 {lab=ss2}
N 2860 -220 2860 -160 {lab=ss2}
N 2620 -160 2620 -90 {lab=ss2}
N 2700 -160 2700 -90 {lab=ss2}
N 2780 -160 2780 -90 {lab=ss2}
N 2860 -160 2860 -90 {lab=ss2}
N 2620 -160 2700 -160 {lab=ss2}
N 2700 -160 2780 -160 {lab=ss2}
N 2780 -160 2860 -160 {lab=ss2}
N 2220 50 2220 80 {lab=st}
N 2620 50 2620 80 {lab=st}
N 2300 50 2300 80 {lab=st}
N 2700 50 2700 80 {lab=st}
N 2380 50 2380 80 {lab=st}
N 2780 50 2780 80 {lab=st}
N 2460 50 2460 80 {lab=st}
N 2860 50 2860 80 {lab=st}
N 2220 80 2220 190 {lab=st}
N 2620 80 2620 190 {lab=st}
N 2300 80 2300 190 {lab=st}
N 2700 80 2700 190 {lab=st}
N 2380 80 2380 190 {lab=st}
N 2780 80 2780 190 {lab=st}
N 2220 80 2300 80 {lab=st}
N 2300 80 2380 80 {lab=st}
N 2380 80 2460 80 {lab=st}
N 2460 80 2620 80 {lab=st}
N 2620 80 2700 80 {lab=st}
N 2700 80 2780 80 {lab=st}
N 2780 80 2860 80 {lab=st}
N 2220 250 2220 300 {lab=se1}
N 2300 250 2300 300 {lab=se1}
N 2380 250 2380 300 {lab=se1}
N 2320 300 2320 310 {lab=se1}
N 2220 300 2300 300 {lab=se1}
N 2300 300 2320 300 {lab=se1}
N 2320 300 2380 300 {lab=se1}
N 2620 250 2620 300 {lab=se2}
N 2700 250 2700 300 {lab=se2}
N 2780 250 2780 300 {lab=se2}
N 2720 300 2720 310 {lab=se2}
N 2620 300 2700 300 {lab=se2}
N 2700 300 2720 300 {lab=se2}
N 2720 300 2780 300 {lab=se2}
C {sg13g2_pr/npn13G2.sym} 0 -250 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 -250 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 -250 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 -250 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 80 -250 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 -250 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 -250 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 -250 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 20 0 0 {name=RE5A w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 400 -60 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 20 0 0 {name=RE6A w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 80 -60 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=RE5B w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 480 -60 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 500 20 0 0 {name=RE6B w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 160 -60 0 0 {name=Q5C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 180 20 0 0 {name=RE5C w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 560 -60 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 580 20 0 0 {name=RE6C w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 240 -60 0 0 {name=Q5D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 260 20 0 0 {name=RE5D w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 640 -60 0 0 {name=Q6D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 660 20 0 0 {name=RE6D w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 400 220 0 0 {name=Q8A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 80 220 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 480 220 0 0 {name=Q8B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 160 220 0 0 {name=Q7C model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 560 220 0 0 {name=Q8C model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 120 340 0 0 {name=R1 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 340 0 0 {name=R2 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=M2A w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -480 0 0 {name=M1A w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -480 0 0 {name=M2B w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -480 0 0 {name=M1B w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -480 0 0 {name=M2C w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -480 0 0 {name=M1C w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -480 0 0 {name=M2D w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -480 0 0 {name=M1D w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -480 0 0 {name=M2E w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -480 0 0 {name=M1E w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=M2F w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -480 0 0 {name=M1F w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2200 -250 0 0 {name=Q9A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2360 -250 0 0 {name=Q10A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2600 -250 0 0 {name=Q11A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2760 -250 0 0 {name=Q12A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2280 -250 0 0 {name=Q9B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2440 -250 0 0 {name=Q10B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2680 -250 0 0 {name=Q11B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2840 -250 0 0 {name=Q12B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2200 -60 0 0 {name=Q13A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2220 20 0 0 {name=RE13A w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2600 -60 0 0 {name=Q14A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2620 20 0 0 {name=RE14A w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2280 -60 0 0 {name=Q13B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2300 20 0 0 {name=RE13B w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2680 -60 0 0 {name=Q14B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2700 20 0 0 {name=RE14B w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2360 -60 0 0 {name=Q13C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2380 20 0 0 {name=RE13C w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2760 -60 0 0 {name=Q14C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2780 20 0 0 {name=RE14C w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2440 -60 0 0 {name=Q13D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2460 20 0 0 {name=RE13D w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2840 -60 0 0 {name=Q14D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2860 20 0 0 {name=RE14D w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2200 220 0 0 {name=Q15A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2600 220 0 0 {name=Q16A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2280 220 0 0 {name=Q15B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2680 220 0 0 {name=Q16B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2360 220 0 0 {name=Q15C model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2760 220 0 0 {name=Q16C model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 2320 340 0 0 {name=R3 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 340 0 0 {name=R4 w=6e-6 l=4e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -480 0 0 {name=M4A w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -480 0 0 {name=M3A w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -480 0 0 {name=M4B w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -480 0 0 {name=M3B w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -480 0 0 {name=M4C w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -480 0 0 {name=M3C w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -480 0 0 {name=M4D w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 -480 0 0 {name=M3D w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -480 0 0 {name=M4E w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -480 0 0 {name=M3E w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -480 0 0 {name=M4F w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -480 0 0 {name=M3F w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4280 -300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4360 -300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4440 -300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4520 -300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 -490 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 310 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l1 lab=gnd}
C {lab_pin.sym} 180 -250 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 420 -250 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 580 -250 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} 100 -250 0 0 {name=l5 lab=gnd}
C {lab_pin.sym} 260 -250 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} 500 -250 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 660 -250 0 0 {name=l8 lab=gnd}
C {lab_pin.sym} 20 -60 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} 420 -60 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 100 -60 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 500 -60 0 0 {name=l12 lab=gnd}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 260 -60 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 660 -60 0 0 {name=l16 lab=gnd}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=gnd}
C {lab_pin.sym} 420 220 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 100 220 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 500 220 0 0 {name=l20 lab=gnd}
C {lab_pin.sym} 180 220 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 580 220 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 820 -480 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 1300 -480 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 900 -480 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 1380 -480 0 0 {name=l26 lab=vcc}
C {lab_pin.sym} 980 -480 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 1460 -480 0 0 {name=l28 lab=vcc}
C {lab_pin.sym} 1060 -480 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 1540 -480 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 1140 -480 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 1620 -480 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} 1220 -480 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1700 -480 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 2220 -250 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 2380 -250 0 0 {name=l36 lab=gnd}
C {lab_pin.sym} 2620 -250 0 0 {name=l37 lab=gnd}
C {lab_pin.sym} 2780 -250 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 2300 -250 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 2460 -250 0 0 {name=l40 lab=gnd}
C {lab_pin.sym} 2700 -250 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 2860 -250 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 2220 -60 0 0 {name=l43 lab=gnd}
C {lab_pin.sym} 2620 -60 0 0 {name=l44 lab=gnd}
C {lab_pin.sym} 2300 -60 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 2700 -60 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 2380 -60 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 2780 -60 0 0 {name=l48 lab=gnd}
C {lab_pin.sym} 2460 -60 0 0 {name=l49 lab=gnd}
C {lab_pin.sym} 2860 -60 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} 2220 220 0 0 {name=l51 lab=gnd}
C {lab_pin.sym} 2620 220 0 0 {name=l52 lab=gnd}
C {lab_pin.sym} 2300 220 0 0 {name=l53 lab=gnd}
C {lab_pin.sym} 2700 220 0 0 {name=l54 lab=gnd}
C {lab_pin.sym} 2380 220 0 0 {name=l55 lab=gnd}
C {lab_pin.sym} 2780 220 0 0 {name=l56 lab=gnd}
C {lab_pin.sym} 3020 -480 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 3500 -480 0 0 {name=l58 lab=vcc}
C {lab_pin.sym} 3100 -480 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 3580 -480 0 0 {name=l60 lab=vcc}
C {lab_pin.sym} 3180 -480 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 3660 -480 0 0 {name=l62 lab=vcc}
C {lab_pin.sym} 3260 -480 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 3740 -480 0 0 {name=l64 lab=vcc}
C {lab_pin.sym} 3340 -480 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 3820 -480 0 0 {name=l66 lab=vcc}
C {lab_pin.sym} 3420 -480 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 3900 -480 0 0 {name=l68 lab=vcc}
C {lab_pin.sym} 4280 -270 0 0 {name=l69 lab=gnd}
C {lab_pin.sym} 4360 -270 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 4440 -270 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 4520 -270 0 0 {name=l72 lab=gnd}
C {lab_pin.sym} -120 230 0 0 {name=l73 lab=gnd}
C {lab_pin.sym} -40 230 0 0 {name=l74 lab=gnd}
C {lab_pin.sym} -120 -460 0 0 {name=l75 lab=gnd}
C {lab_pin.sym} -40 340 0 0 {name=l76 lab=gnd}
C {lab_pin.sym} 20 -180 0 0 {name=l77 lab=ms1}
C {lab_pin.sym} 420 -160 0 0 {name=l78 lab=ms2}
C {lab_pin.sym} 20 80 0 0 {name=l79 lab=mt}
C {lab_pin.sym} 20 300 0 0 {name=l80 lab=me1}
C {lab_pin.sym} 420 300 0 0 {name=l81 lab=me2}
C {lab_pin.sym} 2220 -180 0 0 {name=l82 lab=ss1}
C {lab_pin.sym} 2620 -160 0 0 {name=l83 lab=ss2}
C {lab_pin.sym} 2220 80 0 0 {name=l84 lab=st}
C {lab_pin.sym} 2220 300 0 0 {name=l85 lab=se1}
C {lab_pin.sym} 2620 300 0 0 {name=l86 lab=se2}
T {master data pair: 2 units a side, 0.75 mA a unit near peak ft} -20 -330 0 0 0.2 0.2 {}
T {master latch pair: 2 units a side as the data pair} 380 -330 0 0 0.2 0.2 {}
T {master clock pair: 4 units a side, each over 140 ohm, cut the offset's pull on fso} -20 -140 0 0 0.2 0.2 {}
T {master tails: 3 units of Nx=2 a side, 0.5 mA a unit} -20 150 0 0 0.2 0.2 {}
T {loads: 6 units of 16 um a side, since the kit draws channel length once an instance, 4 um fingers as the DAC replica} 800 -620 0 0 0.2 0.2 {}
T {slave data pair: as the master} 2180 -330 0 0 0.2 0.2 {}
T {slave latch pair: as the master} 2580 -330 0 0 0.2 0.2 {}
T {slave clock pair: as the master, clocked in antiphase} 2180 -140 0 0 0.2 0.2 {}
T {slave tails: as the master} 2180 150 0 0 0.2 0.2 {}
T {loads: as the master for equal I and Q} 3000 -620 0 0 0.2 0.2 {}
T {wire: I and Q routed alike} 4260 -220 0 0 0.2 0.2 {}
T {wire: oscillator feed} -160 250 0 0 0.2 0.2 {}
T {wire: load-gate line to four loads} -160 -450 0 0 0.2 0.2 {}
