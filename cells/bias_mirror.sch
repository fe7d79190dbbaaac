v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
bias_mirror.sch   Coded PTAT bias, (4 + code) x 25 nA
==================================================} -200 -120 0 0 0.4 0.4 {}
N -200 150 260 150 {}
N 260 150 520 150 {}
N 520 150 780 150 {}
N 780 150 1040 150 {}
N 1040 150 1300 150 {}
N 1300 150 1560 150 {}
N 1560 150 1740 150 {}
N -200 720 0 720 {}
N 0 720 260 720 {}
N 260 720 520 720 {}
N 520 720 780 720 {}
N 780 720 1040 720 {}
N 1040 720 1300 720 {}
N 1300 720 1560 720 {}
N 1560 720 1900 720 {}
N 1900 720 2160 720 {}
N 2160 720 2420 720 {}
N 2420 720 2680 720 {}
N 2680 720 2940 720 {}
N 0 600 -60 600 {}
N -200 520 0 520 {}
N 0 520 0 570 {}
N 0 520 80 520 {}
N 80 520 80 600 {}
N 40 600 80 600 {}
N 80 600 80 680 {}
N 80 680 220 680 {}
N 220 680 480 680 {}
N 480 680 740 680 {}
N 740 680 1000 680 {}
N 1000 680 1260 680 {}
N 1260 680 1520 680 {}
N 0 630 0 720 {}
N 260 600 320 600 {}
N 220 600 220 680 {}
N 260 630 260 720 {}
N 260 570 260 400 {}
N 520 600 580 600 {}
N 480 600 480 680 {}
N 520 630 520 720 {}
N 520 510 520 540 {}
N 520 540 520 570 {}
N 520 480 580 480 {}
N 520 450 520 400 {}
N 780 600 840 600 {}
N 740 600 740 680 {}
N 780 630 780 720 {}
N 780 510 780 540 {}
N 780 540 780 570 {}
N 780 480 840 480 {}
N 780 450 780 400 {}
N 1040 600 1100 600 {}
N 1000 600 1000 680 {}
N 1040 630 1040 720 {}
N 1040 510 1040 540 {}
N 1040 540 1040 570 {}
N 1040 480 1100 480 {}
N 1040 450 1040 400 {}
N 1300 600 1360 600 {}
N 1260 600 1260 680 {}
N 1300 630 1300 720 {}
N 1300 510 1300 540 {}
N 1300 540 1300 570 {}
N 1300 480 1360 480 {}
N 1300 450 1300 400 {}
N 260 400 520 400 {}
N 520 400 780 400 {}
N 780 400 1040 400 {}
N 1040 400 1300 400 {}
N 260 220 260 150 {}
N 260 250 200 250 {}
N 260 280 260 320 {}
N 260 320 260 400 {}
N 260 320 340 320 {}
N 340 320 340 250 {}
N 300 250 340 250 {}
N 340 250 340 190 {}
N 340 190 480 190 {}
N 480 190 740 190 {}
N 740 190 1000 190 {}
N 1000 190 1260 190 {}
N 480 250 480 190 {}
N 520 220 520 150 {}
N 520 250 580 250 {}
N 520 280 520 320 {}
N 520 320 600 320 {}
N 740 250 740 190 {}
N 780 220 780 150 {}
N 780 250 840 250 {}
N 780 280 780 320 {}
N 780 320 860 320 {}
N 1000 250 1000 190 {}
N 1040 220 1040 150 {}
N 1040 250 1100 250 {}
N 1040 280 1040 320 {}
N 1040 320 1120 320 {}
N 1260 250 1260 190 {}
N 1300 220 1300 150 {}
N 1300 250 1360 250 {}
N 1300 280 1300 320 {}
N 1300 320 1380 320 {}
N 1560 600 1620 600 {}
N 1520 600 1520 680 {}
N 1560 630 1560 720 {}
N 1560 570 1560 320 {}
N 1560 220 1560 150 {}
N 1560 250 1500 250 {}
N 1560 280 1560 320 {}
N 1560 320 1640 320 {}
N 1640 320 1640 250 {}
N 1600 250 1640 250 {}
N 1640 250 1700 250 {}
N 1740 220 1740 150 {}
N 1740 250 1800 250 {}
N 1740 280 1740 320 {}
N 1740 320 1820 320 {}
N 1900 600 1840 600 {}
N 1800 520 1900 520 {}
N 1900 520 1900 570 {}
N 1900 520 1980 520 {}
N 1980 520 1980 600 {}
N 1940 600 1980 600 {}
N 1980 600 1980 680 {}
N 1980 680 2120 680 {}
N 2120 680 2380 680 {}
N 2380 680 2640 680 {}
N 2640 680 2900 680 {}
N 1900 630 1900 720 {}
N 2160 600 2220 600 {}
N 2120 600 2120 680 {}
N 2160 630 2160 720 {}
N 2160 570 2160 530 {}
N 2160 530 2240 530 {}
N 2420 600 2480 600 {}
N 2380 600 2380 680 {}
N 2420 630 2420 720 {}
N 2420 570 2420 530 {}
N 2420 530 2500 530 {}
N 2680 600 2740 600 {}
N 2640 600 2640 680 {}
N 2680 630 2680 720 {}
N 2680 570 2680 530 {}
N 2680 530 2760 530 {}
N 2940 600 3000 600 {}
N 2900 600 2900 680 {}
N 2940 630 2940 720 {}
N 2940 570 2940 530 {}
N 2940 530 3020 530 {}

C {devices/iopin.sym} -200 150 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 720 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 520 0 0 {name=p3 lab=IPTAT}
C {devices/ipin.sym} 480 480 0 0 {name=p4 lab=CODE0}
C {devices/ipin.sym} 740 480 0 0 {name=p5 lab=CODE1}
C {devices/ipin.sym} 1000 480 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} 1260 480 0 0 {name=p7 lab=CODE3}
C {devices/opin.sym} 600 320 0 0 {name=p8 lab=IBN1}
C {devices/opin.sym} 2240 530 0 0 {name=p9 lab=IBP1}
C {devices/opin.sym} 860 320 0 0 {name=p10 lab=IBN2}
C {devices/opin.sym} 2500 530 0 0 {name=p11 lab=IBP2}
C {devices/opin.sym} 1380 320 0 0 {name=p12 lab=IFF}
C {devices/opin.sym} 2760 530 0 0 {name=p13 lab=IBI}
C {devices/opin.sym} 1820 320 0 0 {name=p14 lab=IBR}
C {devices/opin.sym} 3020 530 0 0 {name=p15 lab=BIASOK}

T {PTAT input} -200 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 600 0 1 {name=M0 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 600 0 0 {name=l4 lab=VSS}
T {100 nA PTAT in, four units} -70 650 0 1 0.2 0.2 {}

T {Fixed four units} 200 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MF w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 600 2 0 {name=l8 lab=VSS}
T {100 nA} 290 650 0 0 0.2 0.2 {}

T {Code branches, long L for matching, series switch} 480 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MA0 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 600 2 0 {name=l12 lab=VSS}
T {25 nA} 550 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 480 0 0 {name=MS0 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 480 2 0 {name=l16 lab=VSS}
C {devices/lab_wire.sym} 520 540 0 0 {name=l9 lab=S0}
T {switch} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 600 0 0 {name=MA1 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 600 2 0 {name=l20 lab=VSS}
T {50 nA} 810 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 480 0 0 {name=MS1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 480 2 0 {name=l24 lab=VSS}
C {devices/lab_wire.sym} 780 540 0 0 {name=l17 lab=S1}
T {switch} 810 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 600 0 0 {name=MA2 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 600 2 0 {name=l28 lab=VSS}
T {100 nA} 1070 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 480 0 0 {name=MS2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 480 2 0 {name=l32 lab=VSS}
C {devices/lab_wire.sym} 1040 540 0 0 {name=l25 lab=S2}
T {switch} 1070 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 600 0 0 {name=MA3 w=16u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 600 2 0 {name=l36 lab=VSS}
T {200 nA} 1330 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MS3 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 480 2 0 {name=l40 lab=VSS}
C {devices/lab_wire.sym} 1300 540 0 0 {name=l33 lab=S3}
C {devices/lab_wire.sym} 1300 400 0 0 {name=l37 lab=SUM}
T {switch} 1330 530 0 0 0.2 0.2 {}

T {Sum, then one copy per branch} -200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 250 0 1 {name=MP w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 250 0 0 {name=l44 lab=VDD}
T {summing diode} 240 340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MPN1 w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 250 2 0 {name=l48 lab=VDD}
T {Ib to exccii_a} 550 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 250 0 0 {name=MPN2 w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 250 2 0 {name=l52 lab=VDD}
T {Ib to exccii_b} 810 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 250 0 0 {name=MPNN w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 2 0 {name=l53 lab=NSUM}
C {devices/lab_pin.sym} 1100 250 2 0 {name=l56 lab=VDD}
T {Ib to the NMOS side} 1070 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 600 0 1 {name=MNN w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l58 lab=NSUM}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l60 lab=VSS}
T {NMOS diode} 1830 650 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 600 0 0 {name=MNP1 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 600 2 0 {name=l64 lab=VSS}
T {Ib from exccii_a} 2190 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MNP2 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 600 2 0 {name=l68 lab=VSS}
T {Ib from exccii_b} 2450 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 250 0 0 {name=MFF w=2u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 250 2 0 {name=l72 lab=VDD}
T {Ib/8 feed-forward} 1330 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 600 0 0 {name=MOFF w=2.4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 600 2 0 {name=l76 lab=VSS}
T {0.3 Ib offset of the trim} 2710 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 600 0 0 {name=MOK w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 600 2 0 {name=l80 lab=VSS}
T {Ib/2 to the start-up block} 2970 650 0 0 0.2 0.2 {}

T {Rectifier bias, 12.5 nA PTAT, not switched} 1520 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 600 0 0 {name=MR1 w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l84 lab=VSS}
T {IPTAT/8} 1590 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 250 0 1 {name=MR2 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l88 lab=VDD}
C {devices/lab_wire.sym} 1640 320 0 0 {name=l85 lab=PR}
T {PMOS turn} 1480 300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 250 0 0 {name=MR3 w=2u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 250 2 0 {name=l92 lab=VDD}
T {1:2, 6.25 nA keeps the rectifier offset low} 1770 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 250 0 0 {name=MR3B w=2u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l93 lab=PR}
C {devices/lab_pin.sym} 1940 220 2 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1940 250 2 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1940 280 2 0 {name=l96 lab=RB}
T {as MR3, doubles the rectifier bias from code 8 up, where f0 passes 300 kHz} 2000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 420 0 0 {name=MR3S w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l97 lab=CODE3}
C {devices/lab_pin.sym} 1940 390 2 0 {name=l98 lab=RB}
C {devices/lab_pin.sym} 1940 420 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1940 450 2 0 {name=l100 lab=IBR}
T {switch} 2000 400 0 0 0.2 0.2 {}
T {Rectifier bias at codes 8 to 15} 1880 120 0 0 0.3 0.3 {}
