v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
exccii_a.sch   Translinear core with Z2N and Q outputs
==================================================} -200 -460 0 0 0.4 0.4 {}
N -200 0 0 0 {}
N 0 0 200 0 {}
N 200 0 440 0 {}
N 440 0 720 0 {}
N 720 0 1000 0 {}
N -200 620 0 620 {}
N 0 620 200 620 {}
N 200 620 440 620 {}
N 440 620 720 620 {}
N 720 620 1000 620 {}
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
N 140 800 240 800 {}
N 240 800 500 800 {}
N 500 800 800 800 {}
N 140 1420 240 1420 {}
N 240 1420 500 1420 {}
N 140 880 200 880 {}
N 240 850 240 800 {}
N 240 880 300 880 {}
N 240 910 240 1250 {}
N 240 1250 240 1290 {}
N 240 1250 320 1250 {}
N 320 1250 320 1320 {}
N 280 1320 320 1320 {}
N 320 1320 400 1320 {}
N 400 1320 460 1320 {}
N 240 1320 180 1320 {}
N 240 1350 240 1420 {}
N 400 1300 400 1320 {}
N 370 1260 400 1260 {}
N 400 1260 430 1260 {}
N 500 1320 560 1320 {}
N 500 1350 500 1420 {}
N 500 1290 500 960 {}
N 500 960 500 910 {}
N 500 960 580 960 {}
N 580 960 580 880 {}
N 540 880 580 880 {}
N 580 880 660 880 {}
N 660 880 760 880 {}
N 500 850 500 800 {}
N 500 880 440 880 {}
N 660 880 660 900 {}
N 630 940 660 940 {}
N 660 940 690 940 {}
N 800 850 800 800 {}
N 800 880 860 880 {}
N 800 910 800 1000 {}
N 800 1000 900 1000 {}
N 140 1600 240 1600 {}
N 240 1600 500 1600 {}
N 140 2220 240 2220 {}
N 240 2220 500 2220 {}
N 500 2220 800 2220 {}
N 140 2120 200 2120 {}
N 240 2150 240 2220 {}
N 240 2120 300 2120 {}
N 240 2090 240 1760 {}
N 240 1760 240 1710 {}
N 240 1760 320 1760 {}
N 320 1760 320 1680 {}
N 280 1680 320 1680 {}
N 320 1680 400 1680 {}
N 400 1680 460 1680 {}
N 240 1650 240 1600 {}
N 240 1680 180 1680 {}
N 400 1680 400 1700 {}
N 370 1740 400 1740 {}
N 400 1740 430 1740 {}
N 500 1650 500 1600 {}
N 500 1680 560 1680 {}
N 500 1710 500 2040 {}
N 500 2040 500 2090 {}
N 500 2040 580 2040 {}
N 580 2040 580 2120 {}
N 540 2120 580 2120 {}
N 580 2120 660 2120 {}
N 660 2120 760 2120 {}
N 500 2150 500 2220 {}
N 500 2120 440 2120 {}
N 660 2100 660 2120 {}
N 630 2060 660 2060 {}
N 660 2060 690 2060 {}
N 800 2090 800 2000 {}
N 800 2000 880 2000 {}
N 800 2150 800 2220 {}
N 800 2120 860 2120 {}

C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 620 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 440 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} 100 260 2 0 {name=p5 lab=Y}
C {devices/iopin.sym} 520 260 0 0 {name=p6 lab=X1}
C {devices/iopin.sym} 800 260 0 0 {name=p7 lab=X2}
C {devices/opin.sym} 1100 300 0 0 {name=p8 lab=Z2N}
C {devices/opin.sym} 900 1000 0 0 {name=p9 lab=IOQ}

T {Bias references, one long-channel source per branch} -200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 80 0 1 {name=MPR w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 80 0 0 {name=l4 lab=VDD}
T {W/L 4, 0.2 V above saturation at ss_cold, 64 um2 for Y offset} -40 -30 0 0 0.2 0.2 {}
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
T {bottom source, W/L 1, 0.28 V above saturation at ss_cold} 160 670 0 0 0.2 0.2 {}

T {Y stack} 160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 1 {name=MND w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 0 {name=l20 lab=VSS}
T {W/L 14 keeps IC low up to code 15 (f0 ratio), 49 um2 for Rx match} 60 205 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 320 0 1 {name=MPD w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 320 0 0 {name=l24 lab=VDD}
T {W/L 34, 48 um2, well on VDD so that In and Ip are symmetric} 60 325 0 1 0.2 0.2 {}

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
C {sg13g2_pr/sg13_hv_pmos.sym} 740 80 0 1 {name=MD2P w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 80 0 0 {name=l52 lab=VDD}
C {devices/lab_wire.sym} 800 140 0 0 {name=l49 lab=DN2}
T {unit PMOS mirror} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 520 0 1 {name=MD2N w=2.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 520 0 0 {name=l56 lab=VSS}
C {devices/lab_wire.sym} 800 440 0 0 {name=l53 lab=DP2}
T {unit NMOS mirror} 680 670 0 0 0.2 0.2 {}

T {Z2N output} 980 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 80 0 0 {name=MZP w=3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 80 0 0 {name=l58 lab=DN2}
C {devices/lab_pin.sym} 1060 80 2 0 {name=l60 lab=VDD}
T {k = 0.6 leaves 18% excess gain} 980 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 520 0 0 {name=MZN w=1.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 520 0 0 {name=l62 lab=DP2}
C {devices/lab_pin.sym} 1060 520 2 0 {name=l64 lab=VSS}
T {k = 0.6} 980 650 0 0 0.2 0.2 {}

T {Q replica of the I path, top half} -200 760 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 140 800 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 880 0 0 {name=MQ1P w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 880 0 0 {name=l66 lab=DN2}
C {devices/lab_pin.sym} 300 880 2 0 {name=l68 lab=VDD}
T {1:1 copy of In} 300 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 1 {name=MRN w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l72 lab=VSS}
C {devices/lab_wire.sym} 320 1250 0 0 {name=l69 lab=RN}
T {replica of the Y node of exccii_b} 170 1290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1280 3 0 {name=MRND1 w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 430 1260 2 0 {name=l76 lab=VSS}
T {one dummy gate, the mirror of MD2P adds the rest of the lag} 340 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1320 0 0 {name=MQ2N w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 1320 2 0 {name=l84 lab=VSS}
T {1:1 back to a PMOS node} 480 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 1 {name=MMR w=8.75u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 880 0 0 {name=l88 lab=VDD}
C {devices/lab_wire.sym} 580 960 0 0 {name=l85 lab=MR}
T {replica of the X2 mirror of exccii_b} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 920 1 0 {name=MMRD w=29.3u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 690 940 2 0 {name=l92 lab=VDD}
T {gate load to the area of the I output node of exccii_b} 850 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MQP w=28.43u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 880 2 0 {name=l96 lab=VDD}
T {kQ chain output, IO_Q = IO_I with C2 at 8 pF} 820 780 0 0 0.2 0.2 {}

T {Q replica, bottom half} -200 1560 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 140 2220 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2120 0 0 {name=MQ1N w=2.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 2120 0 0 {name=l98 lab=DP2}
C {devices/lab_pin.sym} 300 2120 2 0 {name=l100 lab=VSS}
T {1:1 copy of Ip} 260 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1680 0 1 {name=MRP w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l104 lab=VDD}
C {devices/lab_wire.sym} 320 1760 0 0 {name=l101 lab=RP}
T {replica of the Y node, PMOS side} 170 1710 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1720 1 0 {name=MRPD1 w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 430 1740 2 0 {name=l108 lab=VDD}
T {dummy gate} 380 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1680 0 0 {name=MQ2P w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 1680 2 0 {name=l116 lab=VDD}
T {1:1 back to an NMOS node} 500 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2120 0 1 {name=MNR2 w=4.375u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2120 0 0 {name=l120 lab=VSS}
C {devices/lab_wire.sym} 580 2040 0 0 {name=l117 lab=NR}
T {replica of the X2 mirror, NMOS side} 480 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2080 3 0 {name=MNRD w=14.65u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 690 2060 2 0 {name=l124 lab=VSS}
T {gate load to the area of the I output node of exccii_b} 600 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2120 0 0 {name=MQN w=14.22u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 2000 2 0 {name=l125 lab=IOQ}
C {devices/lab_pin.sym} 860 2120 2 0 {name=l128 lab=VSS}
T {kQ chain output} 880 2040 0 0 0.2 0.2 {}
