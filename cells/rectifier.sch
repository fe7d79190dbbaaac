v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
rectifier.sch   Class-AB current-mode full-wave rectifier
==================================================} -200 -460 0 0 0.4 0.4 {}
N -200 0 200 0 {}
N 200 0 400 0 {}
N 400 0 640 0 {}
N 640 0 800 0 {}
N 800 0 1500 0 {}
N 1500 0 1820 0 {}
N 1820 0 2040 0 {}
N 2040 0 2240 0 {}
N 2240 0 2800 0 {}
N 2800 0 3040 0 {}
N -200 620 0 620 {}
N 0 620 200 620 {}
N 200 620 400 620 {}
N 400 620 640 620 {}
N 640 620 800 620 {}
N 800 620 1040 620 {}
N 1040 620 1200 620 {}
N 1200 620 1500 620 {}
N 1500 620 1930 620 {}
N 1930 620 2240 620 {}
N 2240 620 2800 620 {}
N 2800 620 3040 620 {}
N 0 520 -60 520 {}
N -200 440 0 440 {}
N 0 440 0 490 {}
N 0 440 80 440 {}
N 80 440 80 520 {}
N 40 520 80 520 {}
N 80 520 160 520 {}
N 0 550 0 620 {}
N 200 520 260 520 {}
N 200 550 200 620 {}
N 200 490 200 160 {}
N 200 50 200 0 {}
N 200 80 140 80 {}
N 200 110 200 160 {}
N 200 160 280 160 {}
N 280 160 280 80 {}
N 240 80 280 80 {}
N 280 80 360 80 {}
N 400 50 400 0 {}
N 400 80 460 80 {}
N 400 110 400 140 {}
N 400 140 400 170 {}
N 400 140 480 140 {}
N 480 140 480 200 {}
N 440 200 480 200 {}
N 480 200 600 200 {}
N 400 200 340 200 {}
N 400 230 400 260 {}
N 400 260 400 290 {}
N 400 260 340 260 {}
N 340 260 340 320 {}
N 400 320 340 320 {}
N 400 350 400 400 {}
N 400 400 400 490 {}
N 400 400 480 400 {}
N 440 320 480 320 {}
N 480 320 480 400 {}
N 480 320 600 320 {}
N 480 400 480 520 {}
N 440 520 480 520 {}
N 400 520 340 520 {}
N 400 550 400 620 {}
N 640 50 640 0 {}
N 640 80 580 80 {}
N 640 110 640 140 {}
N 640 140 640 170 {}
N 640 140 720 140 {}
N 720 140 720 80 {}
N 680 80 720 80 {}
N 720 80 760 80 {}
N 640 200 700 200 {}
N 640 230 640 260 {}
N 640 260 640 290 {}
N 640 260 700 260 {}
N 700 260 700 320 {}
N 640 320 700 320 {}
N 700 260 740 260 {}
N 640 350 640 440 {}
N 640 440 640 490 {}
N 640 440 720 440 {}
N 720 440 720 520 {}
N 680 520 720 520 {}
N 720 520 760 520 {}
N 640 520 580 520 {}
N 640 550 640 620 {}
N 800 50 800 0 {}
N 800 80 860 80 {}
N 800 520 860 520 {}
N 800 550 800 620 {}
N 800 110 800 160 {}
N 800 160 1040 160 {}
N 1040 160 1040 440 {}
N 1040 440 1040 490 {}
N 1040 440 1120 440 {}
N 1120 440 1120 520 {}
N 1080 520 1120 520 {}
N 1120 520 1160 520 {}
N 1040 520 980 520 {}
N 1040 550 1040 620 {}
N 1200 520 1260 520 {}
N 1200 550 1200 620 {}
N 800 490 800 380 {}
N 800 380 1200 380 {}
N 1200 490 1200 380 {}
N 1200 380 1300 380 {}
N 1400 80 1460 80 {}
N 1400 520 1460 520 {}
N 1500 50 1500 0 {}
N 1500 80 1560 80 {}
N 1500 520 1560 520 {}
N 1500 550 1500 620 {}
N 1500 110 1500 300 {}
N 1500 300 1500 490 {}
N 1500 300 1780 300 {}
N 1820 300 1880 300 {}
N 1820 110 1820 0 {}
N 1820 140 1760 140 {}
N 1820 170 1820 210 {}
N 1820 210 1820 270 {}
N 1820 210 1900 210 {}
N 1900 210 1900 140 {}
N 1860 140 1900 140 {}
N 1900 140 2000 140 {}
N 2040 110 2040 0 {}
N 2040 140 2100 140 {}
N 2040 170 2040 210 {}
N 2040 210 2040 270 {}
N 2040 210 2140 210 {}
N 2040 300 1980 300 {}
N 1820 330 1820 370 {}
N 2040 330 2040 370 {}
N 1820 370 1930 370 {}
N 1930 370 2040 370 {}
N 1930 370 1930 490 {}
N 1930 520 1990 520 {}
N 1830 520 1890 520 {}
N 1930 550 1930 620 {}
N 2080 300 2180 300 {}
N 2180 250 2180 300 {}
N 2180 300 2180 340 {}
N 2180 340 2200 340 {}
N 2240 250 2180 250 {}
N 2240 50 2240 0 {}
N 2240 80 2300 80 {}
N 2140 80 2200 80 {}
N 2240 110 2240 250 {}
N 2240 250 2240 310 {}
N 2240 250 2440 250 {}
N 2440 250 2440 280 {}
N 2440 340 2440 380 {}
N 2440 380 2500 380 {}
N 2240 340 2300 340 {}
N 2240 370 2240 400 {}
N 2240 400 2240 430 {}
N 2240 400 2180 400 {}
N 2180 400 2180 460 {}
N 2180 460 2200 460 {}
N 2240 460 2300 460 {}
N 2240 490 2240 620 {}
N 2700 520 2760 520 {}
N 2800 520 2860 520 {}
N 2800 550 2800 620 {}
N 2800 50 2800 0 {}
N 2800 80 2740 80 {}
N 2800 110 2800 160 {}
N 2800 160 2800 490 {}
N 2800 160 2880 160 {}
N 2880 160 2880 80 {}
N 2840 80 2880 80 {}
N 2880 80 3000 80 {}
N 3040 50 3040 0 {}
N 3040 80 3100 80 {}
N 3040 110 3040 440 {}
N 3040 440 3040 490 {}
N 3040 440 3120 440 {}
N 3120 440 3120 520 {}
N 3080 520 3120 520 {}
N 3120 520 3180 520 {}
N 3040 520 2980 520 {}
N 3040 550 3040 620 {}

C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 620 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 440 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} 740 260 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 1300 380 0 0 {name=p5 lab=OUT}

T {Bias, 12.5 nA quiescent} -200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 520 0 1 {name=MIB w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 520 0 0 {name=l4 lab=VSS}
T {bias input diode} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 520 0 0 {name=MC w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 520 2 0 {name=l8 lab=VSS}
T {1:1} 180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 80 0 1 {name=MPR w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 80 0 0 {name=l12 lab=VDD}
C {devices/lab_wire.sym} 280 160 0 0 {name=l9 lab=PR}
T {PMOS reference} 180 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 80 0 0 {name=MPS w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 80 2 0 {name=l16 lab=VDD}
T {stack source} 380 -50 0 0 0.2 0.2 {}

T {Level stack, input near 1.2 V} 340 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 1 {name=MNA w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 200 0 0 {name=l20 lab=VSS}
C {devices/lab_wire.sym} 480 140 0 0 {name=l17 lab=GN}
T {NMOS translinear diode} 190 215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 1 {name=MPA w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 340 260 0 0 {name=l23 lab=R}
T {PMOS translinear diode, well on source} 190 335 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 1 {name=MNG w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 520 0 0 {name=l28 lab=VSS}
C {devices/lab_wire.sym} 480 400 0 0 {name=l25 lab=GP}
T {ground diode, sets the level without VMID} 380 670 0 0 0.2 0.2 {}

T {Class-AB input} 600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MNI w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 200 2 0 {name=l32 lab=VSS}
T {equal to MNA, carries the positive half} 810 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 320 0 0 {name=MPI w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to MPA, carries the negative half} 810 320 0 0 0.2 0.2 {}

T {Sum of both halves into OUT} 780 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 80 0 1 {name=MDP w=8u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 80 0 0 {name=l40 lab=VDD}
C {devices/lab_wire.sym} 720 140 0 0 {name=l37 lab=DNR}
T {mirror diode, long L against channel-length modulation} 620 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 520 0 1 {name=MDN w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 520 0 0 {name=l44 lab=VSS}
C {devices/lab_wire.sym} 720 440 0 0 {name=l41 lab=DPR}
T {mirror diode} 620 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 520 0 0 {name=MON w=3.84u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 520 2 0 {name=l48 lab=VSS}
T {0.96:1, cancels the mirror and quiescent error (+4.7%)} 780 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 80 0 0 {name=MOP w=8u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 80 2 0 {name=l52 lab=VDD}
T {1:1 of the positive half} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 520 0 1 {name=MFD w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 520 0 0 {name=l56 lab=VSS}
C {devices/lab_wire.sym} 1120 440 0 0 {name=l53 lab=F}
T {turned to a sink} 1020 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 520 0 0 {name=MFO w=3.84u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 520 2 0 {name=l60 lab=VSS}
T {0.96:1, as MON} 1180 670 0 0 0.2 0.2 {}

T {DC servo, nulls the mean of the input current near f0/16} 1460 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 80 0 0 {name=MSP w=2u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l901b lab=DNR}
C {devices/lab_pin.sym} 1560 80 2 0 {name=l901d lab=VDD}
C {devices/lab_wire.sym} 1500 300 0 0 {name=l901c lab=S}
T {1/10 of the negative half into S} 1480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 520 0 0 {name=MSN w=1u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l902b lab=DPR}
C {devices/lab_pin.sym} 1560 520 2 0 {name=l902d lab=VSS}
T {1/10 of the positive half out of S} 1480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2440 310 2 0 {name=CS model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 380 2 0 {name=l903a lab=S}
T {5.4 pF, returned to RF so that S starts balanced} 2460 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 80 0 0 {name=MRF1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 80 0 0 {name=l904b lab=PR}
C {devices/lab_pin.sym} 2300 80 2 0 {name=l904d lab=VDD}
C {devices/lab_wire.sym} 2180 250 0 0 {name=l904c lab=RF}
T {8 x 6.25 nA; short and small, so PR is up within about 15 us of the bias} 2220 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 340 0 0 {name=MRF2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 340 2 0 {name=l905d lab=VSS}
C {devices/lab_wire.sym} 2180 400 0 0 {name=l905c lab=RM}
T {two diodes, RF near 1.2 V} 2320 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 460 0 0 {name=MRF3 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 460 2 0 {name=l906d lab=VSS}
T {lower diode} 2320 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MS1 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 300 2 0 {name=l907d lab=VSS}
T {pair, 4.3 uS at 300 nA} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 300 0 1 {name=MS2 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l908d lab=VSS}
C {devices/lab_wire.sym} 1930 370 0 0 {name=l908c lab=ST}
T {sinks from IN} 2060 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1910 520 0 0 {name=MST w=12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1830 520 0 0 {name=l909b lab=STD}
C {devices/lab_pin.sym} 1990 520 2 0 {name=l909d lab=VSS}
T {1:1 copy of the 300 nA diode MSTD, the range at IN} 1900 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 140 0 1 {name=MSM1 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 140 0 0 {name=l910d lab=VDD}
C {devices/lab_wire.sym} 1900 210 0 0 {name=l910c lab=SD}
T {mirror load} 1800 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 140 0 0 {name=MSM2 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 210 2 0 {name=l911c lab=IN}
C {devices/lab_pin.sym} 2100 140 2 0 {name=l911d lab=VDD}
T {sources into IN} 2020 -30 0 0 0.2 0.2 {}
T {Servo tail reference: 6 x IB, then a PMOS 1:8, so the IB node carries no large gate and the rectifier is biased before the hold ends} 2680 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 520 0 0 {name=MST1 w=12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 520 0 0 {name=lx76836 lab=IB}
C {devices/lab_pin.sym} 2860 520 2 0 {name=lx94482 lab=VSS}
T {6 x IB = 37.5 nA; replaces a 96u/8u gate on IB that took 100 us to charge} 2680 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 80 0 1 {name=MSTP w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 80 0 0 {name=lx49267 lab=VDD}
C {devices/lab_wire.sym} 2880 160 0 0 {name=lx60882 lab=STP}
T {diode} 2780 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 80 0 0 {name=MSTQ w=32u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 80 2 0 {name=lx13620 lab=VDD}
T {8 x = 300 nA} 3020 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 520 0 1 {name=MSTD w=12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 520 0 0 {name=lx28734 lab=VSS}
C {devices/lab_pin.sym} 3180 520 2 0 {name=lx21863 lab=STD}
T {diode of the servo tail} 3020 690 0 0 0.2 0.2 {}

C {devices/ipin.sym} -200 760 0 0 {name=p6 lab=SRST}
T {Servo reset in the first half of the hold} 1460 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 860 0 0 {name=MSR w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l920 lab=SRST}
C {devices/lab_pin.sym} 1580 830 2 0 {name=l921 lab=S}
C {devices/lab_pin.sym} 1580 860 2 0 {name=l922 lab=VSS}
C {devices/lab_pin.sym} 1580 890 2 0 {name=l923 lab=RF}
T {ties S to RF, so a restart begins with the pair balanced; 0.1 mV of charge on CS when it opens} 1460 930 0 0 0.2 0.2 {}
