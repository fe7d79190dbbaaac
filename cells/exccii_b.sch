v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
exccii_b.sch   Translinear core with Z1N, I and rectifier outputs
==================================================} -200 -460 0 0 0.4 0.4 {}
N -200 0 0 0 {}
N 0 0 200 0 {}
N 200 0 440 0 {}
N 440 0 720 0 {}
N 720 0 1000 0 {}
N 1000 0 1300 0 {}
N 1300 0 1600 0 {}
N -200 620 0 620 {}
N 0 620 200 620 {}
N 200 620 440 620 {}
N 440 620 720 620 {}
N 720 620 1000 620 {}
N 1000 620 1300 620 {}
N 1300 620 1600 620 {}
N 0 50 0 0 {}
N 0 80 -60 80 {}
N 0 110 0 160 {}
N -200 160 0 160 {}
N 0 160 80 160 {}
N 80 160 80 80 {}
N 40 80 80 80 {}
N 80 80 160 80 {}
N 0 550 0 620 {}
N 0 520 -60 520 {}
N -200 440 0 440 {}
N 0 440 0 490 {}
N 0 440 80 440 {}
N 80 440 80 520 {}
N 40 520 80 520 {}
N 80 520 160 520 {}
N 200 50 200 0 {}
N 200 80 260 80 {}
N 200 550 200 620 {}
N 200 520 260 520 {}
N 200 110 200 140 {}
N 200 140 200 170 {}
N 200 140 280 140 {}
N 280 140 280 150 {}
N 280 150 280 200 {}
N 240 200 280 200 {}
N 280 200 400 200 {}
N 280 150 620 150 {}
N 620 150 620 200 {}
N 620 200 680 200 {}
N 200 200 140 200 {}
N 200 230 200 260 {}
N 200 260 200 290 {}
N 200 260 100 260 {}
N 200 320 140 320 {}
N 200 350 200 400 {}
N 200 400 200 490 {}
N 200 400 280 400 {}
N 280 400 280 380 {}
N 280 380 280 320 {}
N 240 320 280 320 {}
N 280 320 400 320 {}
N 280 380 620 380 {}
N 620 380 620 320 {}
N 620 320 680 320 {}
N 440 50 440 0 {}
N 440 80 380 80 {}
N 440 110 440 140 {}
N 440 140 440 170 {}
N 440 140 520 140 {}
N 520 140 520 80 {}
N 480 80 520 80 {}
N 440 200 500 200 {}
N 440 230 440 260 {}
N 440 260 440 290 {}
N 440 260 520 260 {}
N 440 320 500 320 {}
N 440 350 440 440 {}
N 440 440 440 490 {}
N 440 440 520 440 {}
N 520 440 520 520 {}
N 480 520 520 520 {}
N 440 520 380 520 {}
N 440 550 440 620 {}
N 720 50 720 0 {}
N 720 80 660 80 {}
N 720 110 720 140 {}
N 720 140 720 170 {}
N 720 140 800 140 {}
N 800 140 800 80 {}
N 760 80 800 80 {}
N 720 200 780 200 {}
N 720 230 720 260 {}
N 720 260 720 290 {}
N 720 260 800 260 {}
N 720 320 780 320 {}
N 720 350 720 440 {}
N 720 440 720 490 {}
N 720 440 800 440 {}
N 800 440 800 520 {}
N 760 520 800 520 {}
N 720 520 660 520 {}
N 720 550 720 620 {}
N 900 80 960 80 {}
N 1000 50 1000 0 {}
N 1000 80 1060 80 {}
N 900 520 960 520 {}
N 1000 550 1000 620 {}
N 1000 520 1060 520 {}
N 1000 110 1000 300 {}
N 1000 300 1000 490 {}
N 1000 300 1100 300 {}
N 1200 80 1260 80 {}
N 1300 50 1300 0 {}
N 1300 80 1360 80 {}
N 1200 520 1260 520 {}
N 1300 550 1300 620 {}
N 1300 520 1360 520 {}
N 1300 110 1300 300 {}
N 1300 300 1300 490 {}
N 1300 300 1400 300 {}
N 1500 80 1560 80 {}
N 1600 50 1600 0 {}
N 1600 80 1660 80 {}
N 1500 520 1560 520 {}
N 1600 550 1600 620 {}
N 1600 520 1660 520 {}
N 1600 110 1600 300 {}
N 1600 300 1600 490 {}
N 1600 300 1700 300 {}

C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 620 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 440 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} 100 260 2 0 {name=p5 lab=Y}
C {devices/iopin.sym} 520 260 0 0 {name=p6 lab=X1}
C {devices/iopin.sym} 800 260 0 0 {name=p7 lab=X2}
C {devices/opin.sym} 1100 300 0 0 {name=p8 lab=Z1N}
C {devices/opin.sym} 1400 300 0 0 {name=p9 lab=IOI}
C {devices/opin.sym} 1700 300 0 0 {name=p10 lab=ZR}

T {Bias references} -200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 80 0 1 {name=MPR w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 80 0 0 {name=l4 lab=VDD}
T {W/L 4, twin of the exccii_a source} -40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 520 0 1 {name=MNR w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 520 0 0 {name=l8 lab=VSS}
T {64 um2, matches the bottom source} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 80 0 0 {name=MPT w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 80 2 0 {name=l12 lab=VDD}
C {devices/lab_wire.sym} 280 140 0 0 {name=l9 lab=GN}
T {top source of the Y stack, twin of MPR} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 520 0 0 {name=MNT w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 520 2 0 {name=l16 lab=VSS}
C {devices/lab_wire.sym} 280 400 0 0 {name=l13 lab=GP}
T {bottom source, W/L 1, twin of exccii_a} 160 670 0 0 0.2 0.2 {}

T {Y stack} 160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 1 {name=MND w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 0 {name=l20 lab=VSS}
T {W/L 14, as exccii_a} 60 205 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 320 0 1 {name=MPD w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 320 0 0 {name=l24 lab=VDD}
T {W/L 34, well on VDD, as exccii_a} 60 325 0 1 0.2 0.2 {}

T {X ports} 400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MNX1 w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 200 2 0 {name=l28 lab=VSS}
T {equal to MND} 545 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MPX1 w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 320 2 0 {name=l32 lab=VDD}
T {equal to MPD} 540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MNX2 w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 200 2 0 {name=l36 lab=VSS}
T {equal to MND} 840 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MPX2 w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 320 2 0 {name=l40 lab=VDD}
T {equal to MPD} 840 335 0 0 0.2 0.2 {}

T {X mirrors} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 80 0 1 {name=MD1P w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 80 0 0 {name=l44 lab=VDD}
C {devices/lab_wire.sym} 520 140 0 0 {name=l41 lab=DN1}
T {unit PMOS mirror, short L for a fast pole} 400 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 520 0 1 {name=MD1N w=2.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 520 0 0 {name=l48 lab=VSS}
C {devices/lab_wire.sym} 520 440 0 0 {name=l45 lab=DP1}
T {unit NMOS mirror} 400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 80 0 1 {name=MD2P w=8.75u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 80 0 0 {name=l52 lab=VDD}
C {devices/lab_wire.sym} 800 140 0 0 {name=l49 lab=DN2}
T {unit PMOS mirror, 31 um2} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 520 0 1 {name=MD2N w=4.375u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 520 0 0 {name=l56 lab=VSS}
C {devices/lab_wire.sym} 800 440 0 0 {name=l53 lab=DP2}
T {unit NMOS mirror, 31 um2} 680 670 0 0 0.2 0.2 {}

T {Z1N output} 980 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 80 0 0 {name=MZP w=11u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 80 0 0 {name=l58 lab=DN1}
C {devices/lab_pin.sym} 1060 80 2 0 {name=l60 lab=VDD}
T {k2 = 2.2, f0 200 kHz extracted, DC-stability bound above 7 Ib of tail} 980 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 520 0 0 {name=MZN w=5.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 520 0 0 {name=l62 lab=DP1}
C {devices/lab_pin.sym} 1060 520 2 0 {name=l64 lab=VSS}
T {k2 = 2.2} 980 650 0 0 0.2 0.2 {}

T {I and rectifier outputs} 1260 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 80 0 0 {name=MIP w=43.75u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l66 lab=DN2}
C {devices/lab_pin.sym} 1360 80 2 0 {name=l68 lab=VDD}
T {kI = 5 for 400 nA peak, 153 um2 for the kR match} 1280 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MIN w=21.875u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l70 lab=DP2}
C {devices/lab_pin.sym} 1360 520 2 0 {name=l72 lab=VSS}
T {kI = 5} 1280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 80 0 0 {name=MRP w=16.95u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 80 0 0 {name=l74 lab=DN2}
C {devices/lab_pin.sym} 1660 80 2 0 {name=l76 lab=VDD}
T {kR = 1.94, centres IO_I on 400 nA} 1580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 520 0 0 {name=MRN w=8.475u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 520 0 0 {name=l78 lab=DP2}
C {devices/lab_pin.sym} 1660 520 2 0 {name=l80 lab=VSS}
T {kR = 1.94} 1580 650 0 0 0.2 0.2 {}
