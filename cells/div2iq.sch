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
C {opin.sym} 2300 -380 0 0 {name=p7 lab=ip}
C {opin.sym} 2300 -400 0 0 {name=p8 lab=in}
C {opin.sym} 2300 -420 0 0 {name=p9 lab=qp}
C {opin.sym} 2300 -440 0 0 {name=p10 lab=qn}
N 20 -30 20 -10 {lab=Q5Ae}
N 420 -30 420 -10 {lab=Q6Ae}
N 100 -30 100 -10 {lab=Q5Be}
N 500 -30 500 -10 {lab=Q6Be}
N 180 -30 180 -10 {lab=Q5Ce}
N 580 -30 580 -10 {lab=Q6Ce}
N 260 -30 260 -10 {lab=Q5De}
N 660 -30 660 -10 {lab=Q6De}
N 1020 -30 1020 -10 {lab=Q13Ae}
N 1420 -30 1420 -10 {lab=Q14Ae}
N 1100 -30 1100 -10 {lab=Q13Be}
N 1500 -30 1500 -10 {lab=Q14Be}
N 1180 -30 1180 -10 {lab=Q13Ce}
N 1580 -30 1580 -10 {lab=Q14Ce}
N 1260 -30 1260 -10 {lab=Q13De}
N 1660 -30 1660 -10 {lab=Q14De}
N 20 -400 20 -280 {lab=in}
N 420 -400 420 -280 {lab=in}
N 540 -400 540 -250 {lab=in}
N 100 -400 100 -280 {lab=in}
N 500 -400 500 -280 {lab=in}
N 620 -400 620 -250 {lab=in}
N 740 -450 740 -400 {lab=in}
N 1140 -400 1140 -250 {lab=in}
N 1220 -400 1220 -250 {lab=in}
N 20 -400 100 -400 {lab=in}
N 100 -400 420 -400 {lab=in}
N 420 -400 500 -400 {lab=in}
N 500 -400 540 -400 {lab=in}
N 540 -400 620 -400 {lab=in}
N 620 -400 740 -400 {lab=in}
N 740 -400 1140 -400 {lab=in}
N 1140 -400 1220 -400 {lab=in}
N 1220 -400 2120 -400 {lab=in}
N 2120 -400 2300 -400 {lab=in}
N -20 -440 -20 -250 {lab=qn}
N 60 -440 60 -250 {lab=qn}
N 1020 -440 1020 -280 {lab=qn}
N 1420 -440 1420 -280 {lab=qn}
N 1540 -440 1540 -250 {lab=qn}
N 1100 -440 1100 -280 {lab=qn}
N 1500 -440 1500 -280 {lab=qn}
N 1620 -440 1620 -250 {lab=qn}
N 1740 -450 1740 -440 {lab=qn}
N -20 -440 60 -440 {lab=qn}
N 60 -440 1020 -440 {lab=qn}
N 1020 -440 1100 -440 {lab=qn}
N 1100 -440 1420 -440 {lab=qn}
N 1420 -440 1500 -440 {lab=qn}
N 1500 -440 1540 -440 {lab=qn}
N 1540 -440 1620 -440 {lab=qn}
N 1620 -440 1740 -440 {lab=qn}
N 1740 -440 2280 -440 {lab=qn}
N 2280 -440 2300 -440 {lab=qn}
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
N 820 -450 820 -380 {lab=ip}
N 980 -380 980 -250 {lab=ip}
N 1060 -380 1060 -250 {lab=ip}
N 180 -380 260 -380 {lab=ip}
N 260 -380 380 -380 {lab=ip}
N 380 -380 460 -380 {lab=ip}
N 460 -380 580 -380 {lab=ip}
N 580 -380 660 -380 {lab=ip}
N 660 -380 820 -380 {lab=ip}
N 820 -380 980 -380 {lab=ip}
N 980 -380 1060 -380 {lab=ip}
N 1060 -380 2040 -380 {lab=ip}
N 2040 -380 2300 -380 {lab=ip}
N 140 -420 140 -250 {lab=qp}
N 220 -420 220 -250 {lab=qp}
N 1180 -420 1180 -280 {lab=qp}
N 1380 -420 1380 -250 {lab=qp}
N 1580 -420 1580 -280 {lab=qp}
N 1260 -420 1260 -280 {lab=qp}
N 1460 -420 1460 -250 {lab=qp}
N 1660 -420 1660 -280 {lab=qp}
N 1820 -450 1820 -420 {lab=qp}
N 140 -420 220 -420 {lab=qp}
N 220 -420 1180 -420 {lab=qp}
N 1180 -420 1260 -420 {lab=qp}
N 1260 -420 1380 -420 {lab=qp}
N 1380 -420 1460 -420 {lab=qp}
N 1460 -420 1580 -420 {lab=qp}
N 1580 -420 1660 -420 {lab=qp}
N 1660 -420 1820 -420 {lab=qp}
N 1820 -420 2200 -420 {lab=qp}
N 2200 -420 2300 -420 {lab=qp}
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
N 1380 -60 1380 100 {lab=inp}
N 1460 -60 1460 100 {lab=inp}
N 1540 -60 1540 100 {lab=inp}
N 1620 -60 1620 100 {lab=inp}
N -200 100 -120 100 {lab=inp}
N -120 100 -20 100 {lab=inp}
N -20 100 60 100 {lab=inp}
N 60 100 140 100 {lab=inp}
N 140 100 220 100 {lab=inp}
N 220 100 1380 100 {lab=inp}
N 1380 100 1460 100 {lab=inp}
N 1460 100 1540 100 {lab=inp}
N 1540 100 1620 100 {lab=inp}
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
N 980 -60 980 120 {lab=inn}
N 1060 -60 1060 120 {lab=inn}
N 1140 -60 1140 120 {lab=inn}
N 1220 -60 1220 120 {lab=inn}
N -200 120 -40 120 {lab=inn}
N -40 120 380 120 {lab=inn}
N 380 120 460 120 {lab=inn}
N 460 120 540 120 {lab=inn}
N 540 120 620 120 {lab=inn}
N 620 120 980 120 {lab=inn}
N 980 120 1060 120 {lab=inn}
N 1060 120 1140 120 {lab=inn}
N 1140 120 1220 120 {lab=inn}
N -20 220 -20 280 {lab=vbn}
N 380 220 380 280 {lab=vbn}
N 60 220 60 280 {lab=vbn}
N 460 220 460 280 {lab=vbn}
N 140 220 140 280 {lab=vbn}
N 540 220 540 280 {lab=vbn}
N 980 220 980 280 {lab=vbn}
N 1380 220 1380 280 {lab=vbn}
N 1060 220 1060 280 {lab=vbn}
N 1460 220 1460 280 {lab=vbn}
N 1140 220 1140 280 {lab=vbn}
N 1540 220 1540 280 {lab=vbn}
N -200 280 -40 280 {lab=vbn}
N -40 280 -20 280 {lab=vbn}
N -20 280 60 280 {lab=vbn}
N 60 280 140 280 {lab=vbn}
N 140 280 380 280 {lab=vbn}
N 380 280 460 280 {lab=vbn}
N 460 280 540 280 {lab=vbn}
N 540 280 980 280 {lab=vbn}
N 980 280 1060 280 {lab=vbn}
N 1060 280 1140 280 {lab=vbn}
N 1140 280 1380 280 {lab=vbn}
N 1380 280 1460 280 {lab=vbn}
N 1460 280 1540 280 {lab=vbn}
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
N 1120 370 1120 400 {lab=gnd}
N 1520 370 1520 400 {lab=gnd}
N -200 400 120 400 {lab=gnd}
N 120 400 520 400 {lab=gnd}
N 520 400 1120 400 {lab=gnd}
N 1120 400 1520 400 {lab=gnd}
N 780 -520 780 -480 {lab=vg}
N 700 -520 700 -480 {lab=vg}
N 1780 -520 1780 -480 {lab=vg}
N 1700 -520 1700 -480 {lab=vg}
N -200 -520 -120 -520 {lab=vg}
N -120 -520 700 -520 {lab=vg}
N 700 -520 780 -520 {lab=vg}
N 780 -520 1700 -520 {lab=vg}
N 1700 -520 1780 -520 {lab=vg}
N 820 -560 820 -510 {lab=vcc}
N 740 -560 740 -510 {lab=vcc}
N 1820 -560 1820 -510 {lab=vcc}
N 1740 -560 1740 -510 {lab=vcc}
N -200 -560 740 -560 {lab=vcc}
N 740 -560 820 -560 {lab=vcc}
N 820 -560 1740 -560 {lab=vcc}
N 1740 -560 1820 -560 {lab=vcc}
N 1020 -220 1020 -180 {lab=ss1}
N 1180 -220 1180 -180 {lab=ss1}
N 1100 -220 1100 -180 {lab=ss1}
N 1260 -220 1260 -180 {lab=ss1}
N 1020 -180 1020 -90 {lab=ss1}
N 1100 -180 1100 -90 {lab=ss1}
N 1180 -180 1180 -90 {lab=ss1}
N 1260 -180 1260 -90 {lab=ss1}
N 1020 -180 1100 -180 {lab=ss1}
N 1100 -180 1180 -180 {lab=ss1}
N 1180 -180 1260 -180 {lab=ss1}
N 1420 -220 1420 -160 {lab=ss2}
N 1580 -220 1580 -160 {lab=ss2}
N 1500 -220 1500 -160 {lab=ss2}
N 1660 -220 1660 -160 {lab=ss2}
N 1420 -160 1420 -90 {lab=ss2}
N 1500 -160 1500 -90 {lab=ss2}
N 1580 -160 1580 -90 {lab=ss2}
N 1660 -160 1660 -90 {lab=ss2}
N 1420 -160 1500 -160 {lab=ss2}
N 1500 -160 1580 -160 {lab=ss2}
N 1580 -160 1660 -160 {lab=ss2}
N 1020 50 1020 80 {lab=st}
N 1420 50 1420 80 {lab=st}
N 1100 50 1100 80 {lab=st}
N 1500 50 1500 80 {lab=st}
N 1180 50 1180 80 {lab=st}
N 1580 50 1580 80 {lab=st}
N 1260 50 1260 80 {lab=st}
N 1660 50 1660 80 {lab=st}
N 1020 80 1020 190 {lab=st}
N 1420 80 1420 190 {lab=st}
N 1100 80 1100 190 {lab=st}
N 1500 80 1500 190 {lab=st}
N 1180 80 1180 190 {lab=st}
N 1580 80 1580 190 {lab=st}
N 1020 80 1100 80 {lab=st}
N 1100 80 1180 80 {lab=st}
N 1180 80 1260 80 {lab=st}
N 1260 80 1420 80 {lab=st}
N 1420 80 1500 80 {lab=st}
N 1500 80 1580 80 {lab=st}
N 1580 80 1660 80 {lab=st}
N 1020 250 1020 300 {lab=se1}
N 1100 250 1100 300 {lab=se1}
N 1180 250 1180 300 {lab=se1}
N 1120 300 1120 310 {lab=se1}
N 1020 300 1100 300 {lab=se1}
N 1100 300 1120 300 {lab=se1}
N 1120 300 1180 300 {lab=se1}
N 1420 250 1420 300 {lab=se2}
N 1500 250 1500 300 {lab=se2}
N 1580 250 1580 300 {lab=se2}
N 1520 300 1520 310 {lab=se2}
N 1420 300 1500 300 {lab=se2}
N 1500 300 1520 300 {lab=se2}
N 1520 300 1580 300 {lab=se2}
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
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 220 0 0 {name=Q8A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 80 220 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 220 0 0 {name=Q8B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 220 0 0 {name=Q7C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 220 0 0 {name=Q8C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 120 340 0 0 {name=R1 w=6e-6 l=2.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 340 0 0 {name=R2 w=6e-6 l=2.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=M1 w=120u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -480 0 0 {name=M2 w=120u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1000 -250 0 0 {name=Q9A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1160 -250 0 0 {name=Q10A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1400 -250 0 0 {name=Q11A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1560 -250 0 0 {name=Q12A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 -250 0 0 {name=Q9B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1240 -250 0 0 {name=Q10B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 -250 0 0 {name=Q11B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1640 -250 0 0 {name=Q12B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 -60 0 0 {name=Q13A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1020 20 0 0 {name=RE13A w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1400 -60 0 0 {name=Q14A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1420 20 0 0 {name=RE14A w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1080 -60 0 0 {name=Q13B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1100 20 0 0 {name=RE13B w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1480 -60 0 0 {name=Q14B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1500 20 0 0 {name=RE14B w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1160 -60 0 0 {name=Q13C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1180 20 0 0 {name=RE13C w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1560 -60 0 0 {name=Q14C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1580 20 0 0 {name=RE14C w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1240 -60 0 0 {name=Q13D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1260 20 0 0 {name=RE13D w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1640 -60 0 0 {name=Q14D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1660 20 0 0 {name=RE14D w=4e-6 l=1.9e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1000 220 0 0 {name=Q15A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1400 220 0 0 {name=Q16A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 220 0 0 {name=Q15B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 220 0 0 {name=Q16B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1160 220 0 0 {name=Q15C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1560 220 0 0 {name=Q16C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1120 340 0 0 {name=R3 w=6e-6 l=2.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1520 340 0 0 {name=R4 w=6e-6 l=2.5e-6 b=0 m=1 model=rppd body=gnd spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -480 0 0 {name=M3 w=120u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -480 0 0 {name=M4 w=120u l=0.4u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {lab_pin.sym} 740 -480 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 1020 -250 0 0 {name=l25 lab=gnd}
C {lab_pin.sym} 1180 -250 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 1420 -250 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 1580 -250 0 0 {name=l28 lab=gnd}
C {lab_pin.sym} 1100 -250 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 1260 -250 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} 1500 -250 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 1660 -250 0 0 {name=l32 lab=gnd}
C {lab_pin.sym} 1020 -60 0 0 {name=l33 lab=gnd}
C {lab_pin.sym} 1420 -60 0 0 {name=l34 lab=gnd}
C {lab_pin.sym} 1100 -60 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 1500 -60 0 0 {name=l36 lab=gnd}
C {lab_pin.sym} 1180 -60 0 0 {name=l37 lab=gnd}
C {lab_pin.sym} 1580 -60 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 1260 -60 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 1660 -60 0 0 {name=l40 lab=gnd}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 1100 220 0 0 {name=l43 lab=gnd}
C {lab_pin.sym} 1500 220 0 0 {name=l44 lab=gnd}
C {lab_pin.sym} 1180 220 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 1820 -480 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 1740 -480 0 0 {name=l48 lab=vcc}
C {lab_pin.sym} 20 -180 0 0 {name=l57 lab=ms1}
C {lab_pin.sym} 420 -160 0 0 {name=l58 lab=ms2}
C {lab_pin.sym} 20 80 0 0 {name=l59 lab=mt}
C {lab_pin.sym} 20 300 0 0 {name=l60 lab=me1}
C {lab_pin.sym} 420 300 0 0 {name=l61 lab=me2}
C {lab_pin.sym} 1020 -180 0 0 {name=l62 lab=ss1}
C {lab_pin.sym} 1420 -160 0 0 {name=l63 lab=ss2}
C {lab_pin.sym} 1020 80 0 0 {name=l64 lab=st}
C {lab_pin.sym} 1020 300 0 0 {name=l65 lab=se1}
C {lab_pin.sym} 1420 300 0 0 {name=l66 lab=se2}
T {master data pair: 2 units a side, 1.1 mA a unit at tt} -20 -330 0 0 0.2 0.2 {}
T {master latch pair: 2 units a side as the data pair} 380 -330 0 0 0.2 0.2 {}
T {master clock pair: 4 units a side, each over 140 ohm, cut the offset's pull on fso} -20 -140 0 0 0.2 0.2 {}
T {master tails: 6 units a side as drawn (12 a latch), 0.37 mA a unit at tt, set by R1 and R2; the drawn outputs' wiring needs this current for 18.2 GHz at slow} -20 150 0 0 0.2 0.2 {}
T {loads: 53 ohm at the top code, 5 um fingers as the DAC replica; wide enough that vg stays off ground at the top code at slow} 720 -620 0 0 0.2 0.2 {}
T {slave data pair: as the master} 980 -330 0 0 0.2 0.2 {}
T {slave latch pair: as the master} 1380 -330 0 0 0.2 0.2 {}
T {slave clock pair: as the master, clocked in antiphase} 980 -140 0 0 0.2 0.2 {}
T {slave tails: as the master} 980 150 0 0 0.2 0.2 {}
T {loads: equal to M1 for equal I and Q} 1720 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q7D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l67 lab=mt}
C {lab_pin.sym} -20 520 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 20 550 0 0 {name=l69 lab=me1}
C {lab_pin.sym} 20 520 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 80 520 0 0 {name=Q7E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 490 0 0 {name=l71 lab=mt}
C {lab_pin.sym} 60 520 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 100 550 0 0 {name=l73 lab=me1}
C {lab_pin.sym} 100 520 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 160 520 0 0 {name=Q7F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 490 0 0 {name=l75 lab=mt}
C {lab_pin.sym} 140 520 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 180 550 0 0 {name=l77 lab=me1}
C {lab_pin.sym} 180 520 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=Q8D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 490 0 0 {name=l79 lab=mt}
C {lab_pin.sym} 380 520 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 420 550 0 0 {name=l81 lab=me2}
C {lab_pin.sym} 420 520 0 0 {name=l82 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 520 0 0 {name=Q8E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 490 0 0 {name=l83 lab=mt}
C {lab_pin.sym} 460 520 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 500 550 0 0 {name=l85 lab=me2}
C {lab_pin.sym} 500 520 0 0 {name=l86 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 520 0 0 {name=Q8F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 490 0 0 {name=l87 lab=mt}
C {lab_pin.sym} 540 520 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 580 550 0 0 {name=l89 lab=me2}
C {lab_pin.sym} 580 520 0 0 {name=l90 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 520 0 0 {name=Q15D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 490 0 0 {name=l91 lab=st}
C {lab_pin.sym} 980 520 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1020 550 0 0 {name=l93 lab=se1}
C {lab_pin.sym} 1020 520 0 0 {name=l94 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 520 0 0 {name=Q15E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 490 0 0 {name=l95 lab=st}
C {lab_pin.sym} 1060 520 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 1100 550 0 0 {name=l97 lab=se1}
C {lab_pin.sym} 1100 520 0 0 {name=l98 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1160 520 0 0 {name=Q15F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 490 0 0 {name=l99 lab=st}
C {lab_pin.sym} 1140 520 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 1180 550 0 0 {name=l101 lab=se1}
C {lab_pin.sym} 1180 520 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 520 0 0 {name=Q16D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 490 0 0 {name=l103 lab=st}
C {lab_pin.sym} 1380 520 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 1420 550 0 0 {name=l105 lab=se2}
C {lab_pin.sym} 1420 520 0 0 {name=l106 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1480 520 0 0 {name=Q16E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 490 0 0 {name=l107 lab=st}
C {lab_pin.sym} 1460 520 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 1500 550 0 0 {name=l109 lab=se2}
C {lab_pin.sym} 1500 520 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 520 0 0 {name=Q16F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 490 0 0 {name=l111 lab=st}
C {lab_pin.sym} 1540 520 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1580 550 0 0 {name=l113 lab=se2}
C {lab_pin.sym} 1580 520 0 0 {name=l114 lab=gnd}
