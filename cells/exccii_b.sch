v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
exccii_b.sch   Translinear core with Z1N, I and rectifier outputs
==================================================} -600 -420 0 0 0.4 0.4 {}

T {Ports} -600 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 80 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -560 120 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} -560 160 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -560 200 0 0 {name=p6 lab=X1}
C {devices/iopin.sym} -560 240 0 0 {name=p7 lab=X2}
C {devices/opin.sym} -560 280 0 0 {name=p8 lab=Z1N}
C {devices/opin.sym} -560 320 0 0 {name=p9 lab=IOI}
C {devices/opin.sym} -560 360 0 0 {name=p10 lab=ZR}

T {Bias references} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=IBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBP}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W/L 4, twin of the exccii_a source} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNR w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l5 lab=IBN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 720 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 0 2 0 {name=l8 lab=VSS}
T {64 um2, matches the bottom source} 870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPT w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l9 lab=GN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=IBP}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l12 lab=VDD}
T {top source of the Y stack, twin of MPR} 1570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNT w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l13 lab=GP}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=IBN}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l16 lab=VSS}
T {bottom source, W/L 1, twin of exccii_a} 2270 -20 0 0 0.2 0.2 {}

T {Y stack} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MND w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 lab=GN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=GN}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 lab=VSS}
T {W/L 14, as exccii_a} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MPD w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 2 0 {name=l21 lab=GP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l22 lab=GP}
C {devices/lab_pin.sym} 720 270 2 0 {name=l23 lab=Y}
C {devices/lab_pin.sym} 720 300 2 0 {name=l24 lab=VDD}
T {W/L 34, well on VDD, as exccii_a} 870 280 0 0 0.2 0.2 {}

T {X ports} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNX1 w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l25 lab=DN1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=GN}
C {devices/lab_pin.sym} 20 630 2 0 {name=l27 lab=X1}
C {devices/lab_pin.sym} 20 600 2 0 {name=l28 lab=VSS}
T {equal to MND} 170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPX1 w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 630 2 0 {name=l29 lab=DP1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l30 lab=GP}
C {devices/lab_pin.sym} 720 570 2 0 {name=l31 lab=X1}
C {devices/lab_pin.sym} 720 600 2 0 {name=l32 lab=VDD}
T {equal to MPD} 870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNX2 w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l33 lab=DN2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l34 lab=GN}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l35 lab=X2}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l36 lab=VSS}
T {equal to MND} 1570 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MPX2 w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l37 lab=DP2}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l38 lab=GP}
C {devices/lab_pin.sym} 2120 570 2 0 {name=l39 lab=X2}
C {devices/lab_pin.sym} 2120 600 2 0 {name=l40 lab=VDD}
T {equal to MPD} 2270 580 0 0 0.2 0.2 {}

T {X mirrors} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MD1P w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 2 0 {name=l41 lab=DN1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 lab=DN1}
C {devices/lab_pin.sym} 20 870 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 900 2 0 {name=l44 lab=VDD}
T {unit PMOS mirror, short L for a fast pole} 170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MD1N w=2.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 870 2 0 {name=l45 lab=DP1}
C {devices/lab_pin.sym} 680 900 0 0 {name=l46 lab=DP1}
C {devices/lab_pin.sym} 720 930 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 900 2 0 {name=l48 lab=VSS}
T {unit NMOS mirror} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=MD2P w=8.75u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 2 0 {name=l49 lab=DN2}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l50 lab=DN2}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1420 900 2 0 {name=l52 lab=VDD}
T {unit PMOS mirror, 31 um2} 1570 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MD2N w=4.375u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 2 0 {name=l53 lab=DP2}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l54 lab=DP2}
C {devices/lab_pin.sym} 2120 930 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l56 lab=VSS}
T {unit NMOS mirror, 31 um2} 2270 880 0 0 0.2 0.2 {}

T {Z1N output} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MZP w=11u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l57 lab=Z1N}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l58 lab=DN1}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l60 lab=VDD}
T {k2 = 2.2, f0 200 kHz extracted, DC-stability bound above 7 Ib of tail} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MZN w=5.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l61 lab=Z1N}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l62 lab=DP1}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l64 lab=VSS}
T {k2 = 2.2} 870 1180 0 0 0.2 0.2 {}

T {I and rectifier outputs} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MIP w=43.75u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l65 lab=IOI}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l66 lab=DN2}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l68 lab=VDD}
T {kI = 5 for 400 nA peak, 153 um2 for the kR match} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MIN w=21.875u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l69 lab=IOI}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l70 lab=DP2}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l72 lab=VSS}
T {kI = 5} 870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1500 0 0 {name=MRP w=16.95u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 2 0 {name=l73 lab=ZR}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l74 lab=DN2}
C {devices/lab_pin.sym} 1420 1470 2 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1420 1500 2 0 {name=l76 lab=VDD}
T {kR = 1.94, centres IO_I on 400 nA} 1570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=MRN w=8.475u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l77 lab=ZR}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l78 lab=DP2}
C {devices/lab_pin.sym} 2120 1530 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 2 0 {name=l80 lab=VSS}
T {kR = 1.94} 2270 1480 0 0 0.2 0.2 {}
