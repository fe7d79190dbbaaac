v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
bias_mirror.sch   Coded PTAT bias, (4 + code) x 25 nA
==================================================} -600 -420 0 0 0.4 0.4 {}

T {Ports} -600 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 80 0 0 {name=p3 lab=IPTAT}
C {devices/ipin.sym} -560 120 0 0 {name=p4 lab=CODE0}
C {devices/ipin.sym} -560 160 0 0 {name=p5 lab=CODE1}
C {devices/ipin.sym} -560 200 0 0 {name=p6 lab=CODE2}
C {devices/ipin.sym} -560 240 0 0 {name=p7 lab=CODE3}
C {devices/opin.sym} -560 280 0 0 {name=p8 lab=IBN1}
C {devices/opin.sym} -560 320 0 0 {name=p9 lab=IBP1}
C {devices/opin.sym} -560 360 0 0 {name=p10 lab=IBN2}
C {devices/opin.sym} -560 400 0 0 {name=p11 lab=IBP2}
C {devices/opin.sym} -560 440 0 0 {name=p12 lab=IFF}
C {devices/opin.sym} -560 480 0 0 {name=p13 lab=IBI}
C {devices/opin.sym} -560 520 0 0 {name=p14 lab=IBR}
C {devices/opin.sym} -560 560 0 0 {name=p15 lab=BIASOK}

T {PTAT input} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=IPTAT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IPTAT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {100 nA PTAT in, four units} 170 -20 0 0 0.2 0.2 {}

T {Fixed four units} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MF w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l5 lab=SUM}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=IPTAT}
C {devices/lab_pin.sym} 20 330 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l8 lab=VSS}
T {100 nA} 170 280 0 0 0.2 0.2 {}

T {Code branches, long L for matching, series switch} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MA0 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l9 lab=S0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 lab=IPTAT}
C {devices/lab_pin.sym} 20 630 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 600 2 0 {name=l12 lab=VSS}
T {25 nA} 170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MS0 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 2 0 {name=l13 lab=SUM}
C {devices/lab_pin.sym} 680 600 0 0 {name=l14 lab=CODE0}
C {devices/lab_pin.sym} 720 630 2 0 {name=l15 lab=S0}
C {devices/lab_pin.sym} 720 600 2 0 {name=l16 lab=VSS}
T {switch} 870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MA1 w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l17 lab=S1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l18 lab=IPTAT}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l20 lab=VSS}
T {50 nA} 1570 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MS1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 2 0 {name=l21 lab=SUM}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l22 lab=CODE1}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l23 lab=S1}
C {devices/lab_pin.sym} 2120 600 2 0 {name=l24 lab=VSS}
T {switch} 2270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MA2 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 2 0 {name=l25 lab=S2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=IPTAT}
C {devices/lab_pin.sym} 20 930 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 900 2 0 {name=l28 lab=VSS}
T {100 nA} 170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MS2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 870 2 0 {name=l29 lab=SUM}
C {devices/lab_pin.sym} 680 900 0 0 {name=l30 lab=CODE2}
C {devices/lab_pin.sym} 720 930 2 0 {name=l31 lab=S2}
C {devices/lab_pin.sym} 720 900 2 0 {name=l32 lab=VSS}
T {switch} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MA3 w=16u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l33 lab=S3}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l34 lab=IPTAT}
C {devices/lab_pin.sym} 1420 930 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1420 900 2 0 {name=l36 lab=VSS}
T {200 nA} 1570 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MS3 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 2 0 {name=l37 lab=SUM}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l38 lab=CODE3}
C {devices/lab_pin.sym} 2120 930 2 0 {name=l39 lab=S3}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l40 lab=VSS}
T {switch} 2270 880 0 0 0.2 0.2 {}

T {Sum, then one copy per branch} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l41 lab=SUM}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l42 lab=SUM}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l44 lab=VDD}
T {summing diode} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=MPN1 w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l45 lab=IBN1}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l46 lab=SUM}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l48 lab=VDD}
T {Ib to exccii_a} 870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MPN2 w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l49 lab=IBN2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l50 lab=SUM}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l52 lab=VDD}
T {Ib to exccii_b} 1570 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MPNN w=16u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l53 lab=NSUM}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l54 lab=SUM}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l56 lab=VDD}
T {Ib to the NMOS side} 2270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MNN w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l57 lab=NSUM}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l58 lab=NSUM}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l60 lab=VSS}
T {NMOS diode} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MNP1 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l61 lab=IBP1}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l62 lab=NSUM}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l64 lab=VSS}
T {Ib from exccii_a} 870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MNP2 w=8u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 2 0 {name=l65 lab=IBP2}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l66 lab=NSUM}
C {devices/lab_pin.sym} 1420 1530 2 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1420 1500 2 0 {name=l68 lab=VSS}
T {Ib from exccii_b} 1570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MFF w=2u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 2 0 {name=l69 lab=IFF}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l70 lab=SUM}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2120 1500 2 0 {name=l72 lab=VDD}
T {Ib/8 feed-forward} 2270 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MOFF w=2.4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l73 lab=IBI}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l74 lab=NSUM}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l76 lab=VSS}
T {0.3 Ib offset of the trim} 170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1800 0 0 {name=MOK w=4u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 2 0 {name=l77 lab=BIASOK}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l78 lab=NSUM}
C {devices/lab_pin.sym} 720 1830 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 720 1800 2 0 {name=l80 lab=VSS}
T {Ib/2 to the start-up block} 870 1780 0 0 0.2 0.2 {}

T {Rectifier bias, 12.5 nA PTAT, not switched} 0 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MR1 w=1u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l81 lab=PR}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l82 lab=IPTAT}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l84 lab=VSS}
T {IPTAT/8} 170 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2100 0 0 {name=MR2 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2130 2 0 {name=l85 lab=PR}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l86 lab=PR}
C {devices/lab_pin.sym} 720 2070 2 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 720 2100 2 0 {name=l88 lab=VDD}
T {PMOS turn} 870 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MR3 w=2u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2130 2 0 {name=l89 lab=IBR}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l90 lab=PR}
C {devices/lab_pin.sym} 1420 2070 2 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1420 2100 2 0 {name=l92 lab=VDD}
T {1:2, 6.25 nA keeps the rectifier offset low} 1570 2080 0 0 0.2 0.2 {}
