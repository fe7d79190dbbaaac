v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
exccii_a.sch   Translinear core with Z2N and Q outputs
==================================================} -600 -420 0 0 0.4 0.4 {}

T {Ports} -600 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 80 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -560 120 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} -560 160 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -560 200 0 0 {name=p6 lab=X1}
C {devices/iopin.sym} -560 240 0 0 {name=p7 lab=X2}
C {devices/opin.sym} -560 280 0 0 {name=p8 lab=Z2N}
C {devices/opin.sym} -560 320 0 0 {name=p9 lab=IOQ}

T {Bias references, one long-channel source per branch} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=IBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBP}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W/L 4, 0.2 V above saturation at ss_cold, 64 um2 for Y offset} 170 -20 0 0 0.2 0.2 {}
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
T {bottom source, W/L 1, 0.28 V above saturation at ss_cold} 2270 -20 0 0 0.2 0.2 {}

T {Y stack} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MND w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 lab=GN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=GN}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 lab=VSS}
T {W/L 14 keeps IC low up to code 15 (f0 ratio), 49 um2 for Rx match} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MPD w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 2 0 {name=l21 lab=GP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l22 lab=GP}
C {devices/lab_pin.sym} 720 270 2 0 {name=l23 lab=Y}
C {devices/lab_pin.sym} 720 300 2 0 {name=l24 lab=VDD}
T {W/L 34, 48 um2, well on VDD so that In and Ip are symmetric} 870 280 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=MD2P w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 2 0 {name=l49 lab=DN2}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l50 lab=DN2}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1420 900 2 0 {name=l52 lab=VDD}
T {unit PMOS mirror} 1570 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MD2N w=2.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 2 0 {name=l53 lab=DP2}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l54 lab=DP2}
C {devices/lab_pin.sym} 2120 930 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l56 lab=VSS}
T {unit NMOS mirror} 2270 880 0 0 0.2 0.2 {}

T {Z2N output} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MZP w=3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l57 lab=Z2N}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l58 lab=DN2}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l60 lab=VDD}
T {k = 0.6 leaves 18% excess gain} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MZN w=1.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l61 lab=Z2N}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l62 lab=DP2}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l64 lab=VSS}
T {k = 0.6} 870 1180 0 0 0.2 0.2 {}

T {Q replica of the I path, top half} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MQ1P w=5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l65 lab=RN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l66 lab=DN2}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l68 lab=VDD}
T {1:1 copy of In} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MRN w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l69 lab=RN}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l70 lab=RN}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l72 lab=VSS}
T {replica of the Y node of exccii_b} 870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MRND1 w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 2 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l74 lab=RN}
C {devices/lab_pin.sym} 1420 1530 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1420 1500 2 0 {name=l76 lab=VSS}
T {one dummy gate, the mirror of MD2P adds the rest of the lag} 1570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MQ2N w=26u l=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l81 lab=MR}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l82 lab=RN}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l84 lab=VSS}
T {1:1 back to a PMOS node} 170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=MMR w=8.75u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1830 2 0 {name=l85 lab=MR}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l86 lab=MR}
C {devices/lab_pin.sym} 720 1770 2 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 720 1800 2 0 {name=l88 lab=VDD}
T {replica of the X2 mirror of exccii_b} 870 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MMRD w=29.3u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1830 2 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l90 lab=MR}
C {devices/lab_pin.sym} 1420 1770 2 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1420 1800 2 0 {name=l92 lab=VDD}
T {gate load to the area of the I output node of exccii_b} 1570 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=MQP w=28.43u l=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1830 2 0 {name=l93 lab=IOQ}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l94 lab=MR}
C {devices/lab_pin.sym} 2120 1770 2 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2120 1800 2 0 {name=l96 lab=VDD}
T {kQ chain output, IO_Q = IO_I with C2 at 8 pF} 2270 1780 0 0 0.2 0.2 {}

T {Q replica, bottom half} 0 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MQ1N w=2.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l97 lab=RP}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l98 lab=DP2}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l100 lab=VSS}
T {1:1 copy of Ip} 170 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2100 0 0 {name=MRP w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2130 2 0 {name=l101 lab=RP}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l102 lab=RP}
C {devices/lab_pin.sym} 720 2070 2 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 720 2100 2 0 {name=l104 lab=VDD}
T {replica of the Y node, PMOS side} 870 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MRPD1 w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2130 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l106 lab=RP}
C {devices/lab_pin.sym} 1420 2070 2 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1420 2100 2 0 {name=l108 lab=VDD}
T {dummy gate} 1570 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MQ2P w=40u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l113 lab=NR}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l114 lab=RP}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l116 lab=VDD}
T {1:1 back to an NMOS node} 170 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2400 0 0 {name=MNR2 w=4.375u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 2 0 {name=l117 lab=NR}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l118 lab=NR}
C {devices/lab_pin.sym} 720 2430 2 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 720 2400 2 0 {name=l120 lab=VSS}
T {replica of the X2 mirror, NMOS side} 870 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MNRD w=14.65u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 2 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l122 lab=NR}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1420 2400 2 0 {name=l124 lab=VSS}
T {gate load to the area of the I output node of exccii_b} 1570 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=MQN w=14.22u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l125 lab=IOQ}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l126 lab=NR}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l128 lab=VSS}
T {kQ chain output} 2270 2380 0 0 0.2 0.2 {}
