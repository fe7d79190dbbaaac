v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
rectifier.sch   Class-AB current-mode full-wave rectifier
==================================================} -600 -420 0 0 0.4 0.4 {}

T {Ports} -600 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 80 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -560 120 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -560 160 0 0 {name=p5 lab=OUT}

T {Bias, 12.5 nA quiescent} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIB w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {bias input diode} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MC w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l5 lab=PR}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 720 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 0 2 0 {name=l8 lab=VSS}
T {1:1} 870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPR w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l9 lab=PR}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=PR}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l12 lab=VDD}
T {PMOS reference} 1570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPS w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l13 lab=GN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=PR}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l16 lab=VDD}
T {stack source} 2270 -20 0 0 0.2 0.2 {}

T {Level stack, input near 1.2 V} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNA w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 lab=GN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=GN}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 lab=R}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 lab=VSS}
T {NMOS translinear diode} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MPA w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 2 0 {name=l21 lab=GP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l22 lab=GP}
C {devices/lab_pin.sym} 720 270 2 0 {name=l23 lab=R}
C {devices/lab_pin.sym} 720 300 2 0 {name=l24 lab=R}
T {PMOS translinear diode, well on source} 870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MNG w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l25 lab=GP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l26 lab=GP}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l28 lab=VSS}
T {ground diode, sets the level without VMID} 1570 280 0 0 0.2 0.2 {}

T {Class-AB input} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNI w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l29 lab=DNR}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=GN}
C {devices/lab_pin.sym} 20 630 2 0 {name=l31 lab=IN}
C {devices/lab_pin.sym} 20 600 2 0 {name=l32 lab=VSS}
T {equal to MNA, carries the positive half} 170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPI w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 630 2 0 {name=l33 lab=DPR}
C {devices/lab_pin.sym} 680 600 0 0 {name=l34 lab=GP}
C {devices/lab_pin.sym} 720 570 2 0 {name=l35 lab=IN}
C {devices/lab_pin.sym} 720 600 2 0 {name=l36 lab=IN}
T {equal to MPA, carries the negative half} 870 580 0 0 0.2 0.2 {}

T {Sum of both halves into OUT} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MDP w=8u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 2 0 {name=l37 lab=DNR}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=DNR}
C {devices/lab_pin.sym} 20 870 2 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 900 2 0 {name=l40 lab=VDD}
T {mirror diode, long L against channel-length modulation} 170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MDN w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 870 2 0 {name=l41 lab=DPR}
C {devices/lab_pin.sym} 680 900 0 0 {name=l42 lab=DPR}
C {devices/lab_pin.sym} 720 930 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 900 2 0 {name=l44 lab=VSS}
T {mirror diode} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MON w=3.84u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l46 lab=DPR}
C {devices/lab_pin.sym} 1420 930 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 900 2 0 {name=l48 lab=VSS}
T {0.96:1, cancels the mirror and quiescent error (+4.7%)} 1570 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=MOP w=8u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 2 0 {name=l49 lab=F}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l50 lab=DNR}
C {devices/lab_pin.sym} 2120 870 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l52 lab=VDD}
T {1:1 of the positive half} 2270 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MFD w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l53 lab=F}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l54 lab=F}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l56 lab=VSS}
T {turned to a sink} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MFO w=3.84u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l58 lab=F}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l60 lab=VSS}
T {0.96:1, as MON} 870 1180 0 0 0.2 0.2 {}

T {DC servo, nulls the mean of the input current near f0/16} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MSP w=2u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l901a lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l901b lab=DNR}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l901c lab=S}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l901d lab=VDD}
T {1/10 of the negative half into S} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MSN w=1u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l902a lab=S}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l902b lab=DPR}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l902c lab=VSS}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l902d lab=VSS}
T {1/10 of the positive half out of S} 870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CS model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 2 0 {name=l903a lab=S}
C {devices/lab_pin.sym} 1400 1530 2 0 {name=l903b lab=RF}
T {5.4 pF, returned to RF so that S starts balanced} 1570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MRF1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l904a lab=VDD}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l904b lab=PR}
C {devices/lab_pin.sym} 2120 1530 2 0 {name=l904c lab=RF}
C {devices/lab_pin.sym} 2120 1500 2 0 {name=l904d lab=VDD}
T {8 x 6.25 nA; short and small, so PR is up within about 15 us of the bias} 2270 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MRF2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l905a lab=RF}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l905b lab=RF}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l905c lab=RM}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l905d lab=VSS}
T {two diodes, RF near 1.2 V} 170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1800 0 0 {name=MRF3 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 2 0 {name=l906a lab=RM}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l906b lab=RM}
C {devices/lab_pin.sym} 720 1830 2 0 {name=l906c lab=VSS}
C {devices/lab_pin.sym} 720 1800 2 0 {name=l906d lab=VSS}
T {lower diode} 870 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MS1 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 2 0 {name=l907a lab=SD}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l907b lab=S}
C {devices/lab_pin.sym} 1420 1830 2 0 {name=l907c lab=ST}
C {devices/lab_pin.sym} 1420 1800 2 0 {name=l907d lab=VSS}
T {pair, 4.3 uS at 300 nA} 1570 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MS2 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 2 0 {name=l908a lab=IN}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l908b lab=RF}
C {devices/lab_pin.sym} 2120 1830 2 0 {name=l908c lab=ST}
C {devices/lab_pin.sym} 2120 1800 2 0 {name=l908d lab=VSS}
T {sinks from IN} 2270 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MST w=12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l909a lab=ST}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l909b lab=STD}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l909c lab=VSS}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l909d lab=VSS}
T {1:1 copy of the 300 nA diode MSTD, the range at IN} 170 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2100 0 0 {name=MSM1 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 2 0 {name=l910a lab=VDD}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l910b lab=SD}
C {devices/lab_pin.sym} 720 2130 2 0 {name=l910c lab=SD}
C {devices/lab_pin.sym} 720 2100 2 0 {name=l910d lab=VDD}
T {mirror load} 870 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MSM2 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 2 0 {name=l911a lab=VDD}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l911b lab=SD}
C {devices/lab_pin.sym} 1420 2130 2 0 {name=l911c lab=IN}
C {devices/lab_pin.sym} 1420 2100 2 0 {name=l911d lab=VDD}
T {sources into IN} 1570 2080 0 0 0.2 0.2 {}
T {Servo tail reference: 6 x IB, then a PMOS 1:8, so the IB node carries no large gate and the rectifier is biased before the hold ends} 0 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MST1 w=12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 2 0 {name=lx21856 lab=STP}
C {devices/lab_pin.sym} -20 2500 0 0 {name=lx76836 lab=IB}
C {devices/lab_pin.sym} 20 2530 2 0 {name=lx56152 lab=VSS}
C {devices/lab_pin.sym} 20 2500 2 0 {name=lx94482 lab=VSS}
T {6 x IB = 37.5 nA; replaces a 96u/8u gate on IB that took 100 us to charge} 170 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2500 0 0 {name=MSTP w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2470 2 0 {name=lx73546 lab=VDD}
C {devices/lab_pin.sym} 680 2500 0 0 {name=lx60882 lab=STP}
C {devices/lab_pin.sym} 720 2530 2 0 {name=lx58293 lab=STP}
C {devices/lab_pin.sym} 720 2500 2 0 {name=lx49267 lab=VDD}
T {diode} 870 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2500 0 0 {name=MSTQ w=32u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 2 0 {name=lx77784 lab=VDD}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=lx40131 lab=STP}
C {devices/lab_pin.sym} 1420 2530 2 0 {name=lx99246 lab=STD}
C {devices/lab_pin.sym} 1420 2500 2 0 {name=lx13620 lab=VDD}
T {8 x = 300 nA} 1570 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2500 0 0 {name=MSTD w=12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2470 2 0 {name=lx52084 lab=STD}
C {devices/lab_pin.sym} 2080 2500 0 0 {name=lx21863 lab=STD}
C {devices/lab_pin.sym} 2120 2530 2 0 {name=lx12527 lab=VSS}
C {devices/lab_pin.sym} 2120 2500 2 0 {name=lx28734 lab=VSS}
T {diode of the servo tail} 2270 2480 0 0 0.2 0.2 {}
