v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
amp_integrator.sch   PI amplitude loop driving the loss tail
==================================================} -200 -600 0 0 0.4 0.4 {}
N -200 0 0 0 {}
N 0 0 260 0 {}
N 260 0 520 0 {}
N 520 0 780 0 {}
N 780 0 2080 0 {}
N 2080 0 2340 0 {}
N 2340 0 2600 0 {}
N -200 620 0 620 {}
N 0 620 260 620 {}
N 260 620 520 620 {}
N 520 620 780 620 {}
N 780 620 1040 620 {}
N 1040 620 1300 620 {}
N 1300 620 1560 620 {}
N 1560 620 2080 620 {}
N 2080 620 2340 620 {}
N 2340 620 2600 620 {}
N 0 50 0 0 {}
N 0 80 -60 80 {}
N 0 110 0 150 {}
N -200 150 0 150 {}
N 0 150 80 150 {}
N 80 150 80 80 {}
N 40 80 80 80 {}
N 80 150 220 150 {}
N 220 150 740 150 {}
N 220 150 220 80 {}
N 740 150 740 80 {}
N 0 550 0 620 {}
N 0 520 -60 520 {}
N -200 450 0 450 {}
N 0 450 0 490 {}
N 0 450 80 450 {}
N 80 450 80 520 {}
N 40 520 80 520 {}
N 80 450 480 450 {}
N 480 450 740 450 {}
N 480 450 480 520 {}
N 740 450 740 520 {}
N 260 50 260 0 {}
N 260 80 320 80 {}
N 260 110 260 300 {}
N 260 300 260 490 {}
N 260 300 340 300 {}
N 340 300 340 520 {}
N 300 520 340 520 {}
N 260 520 200 520 {}
N 260 550 260 620 {}
N 520 50 520 0 {}
N 520 80 460 80 {}
N 520 110 520 300 {}
N 520 300 520 490 {}
N 520 300 600 300 {}
N 600 300 600 80 {}
N 560 80 600 80 {}
N 520 520 580 520 {}
N 520 550 520 620 {}
N 780 50 780 0 {}
N 780 80 840 80 {}
N 780 520 840 520 {}
N 780 550 780 620 {}
N 780 110 780 300 {}
N 780 300 780 490 {}
N 780 300 1040 300 {}
N 1040 300 1040 440 {}
N 1040 440 1040 490 {}
N 1040 440 1120 440 {}
N 1120 440 1120 520 {}
N 1080 520 1120 520 {}
N 1120 520 1260 520 {}
N 1040 520 980 520 {}
N 1040 550 1040 620 {}
N 1300 520 1360 520 {}
N 1300 550 1300 620 {}
N 1300 490 1300 400 {}
N 1300 400 1560 400 {}
N 1560 400 1820 400 {}
N 1460 520 1520 520 {}
N 1560 490 1560 400 {}
N 1560 520 1620 520 {}
N 1560 550 1560 620 {}
N 1820 200 1820 400 {}
N 1820 200 2080 200 {}
N 2080 200 2600 200 {}
N 2600 200 2720 200 {}
N 1980 80 2040 80 {}
N 2080 50 2080 0 {}
N 2080 80 2140 80 {}
N 2080 110 2080 200 {}
N 1980 520 2040 520 {}
N 2080 490 2080 200 {}
N 2080 520 2140 520 {}
N 2080 550 2080 620 {}
N 2340 50 2340 0 {}
N 2340 80 2280 80 {}
N 2200 160 2340 160 {}
N 2340 110 2340 160 {}
N 2340 160 2420 160 {}
N 2420 160 2420 80 {}
N 2380 80 2420 80 {}
N 2420 80 2560 80 {}
N 2600 50 2600 0 {}
N 2600 80 2660 80 {}
N 2600 110 2600 200 {}
N 2340 520 2280 520 {}
N 2340 550 2340 620 {}
N 2200 440 2340 440 {}
N 2340 440 2340 490 {}
N 2340 440 2420 440 {}
N 2420 440 2420 520 {}
N 2380 520 2420 520 {}
N 2420 520 2560 520 {}
N 2600 490 2600 200 {}
N 2600 520 2660 520 {}
N 2600 550 2600 620 {}
N 600 800 720 800 {}
N 720 800 1000 800 {}
N -200 1420 -100 1420 {}
N -100 1420 460 1420 {}
N 460 1420 720 1420 {}
N 720 1420 1000 1420 {}
N -200 1200 -100 1200 {}
N -100 1200 -100 1270 {}
N -100 1200 200 1200 {}
N 200 1200 200 1290 {}
N 200 1200 420 1200 {}
N 420 1200 420 1320 {}
N 420 1200 680 1200 {}
N 680 1200 680 1320 {}
N -100 1330 -100 1420 {}
N 100 1320 160 1320 {}
N 200 1320 260 1320 {}
N 200 1350 200 1380 {}
N 200 1380 260 1380 {}
N 460 1320 520 1320 {}
N 460 1350 460 1420 {}
N 460 1290 460 1250 {}
N 460 1250 540 1250 {}
N 720 1320 780 1320 {}
N 720 1350 720 1420 {}
N 620 880 680 880 {}
N 720 850 720 800 {}
N 720 880 780 880 {}
N 720 910 720 1060 {}
N 720 1060 720 1290 {}
N 720 1060 800 1060 {}
N 800 1060 940 1060 {}
N 800 1060 800 1160 {}
N 940 880 960 880 {}
N 940 880 940 1060 {}
N 940 1060 940 1320 {}
N 940 1320 960 1320 {}
N 1000 850 1000 800 {}
N 1000 880 1060 880 {}
N 1000 910 1000 1100 {}
N 1000 1100 1000 1290 {}
N 1000 1320 1060 1320 {}
N 1000 1350 1000 1420 {}
N 100 1620 200 1620 {}
N 200 1670 200 1620 {}
N 60 1700 120 1700 {}
N 160 1700 120 1700 {}
N 160 1800 120 1800 {}
N 160 1900 120 1900 {}
N 160 2000 120 2000 {}
N 160 2100 120 2100 {}
N 160 2200 120 2200 {}
N 160 2300 120 2300 {}
N 160 2400 120 2400 {}
N 160 2500 120 2500 {}
N 160 2600 120 2600 {}
N 120 1700 120 1800 {}
N 120 1800 120 1900 {}
N 120 1900 120 2000 {}
N 120 2000 120 2100 {}
N 120 2100 120 2200 {}
N 120 2200 120 2300 {}
N 120 2300 120 2400 {}
N 120 2400 120 2500 {}
N 120 2500 120 2600 {}
N 200 1730 200 1750 {}
N 200 1750 200 1770 {}
N 200 1830 200 1850 {}
N 200 1850 200 1870 {}
N 200 1930 200 1950 {}
N 200 1950 200 1970 {}
N 200 2030 200 2050 {}
N 200 2050 200 2070 {}
N 200 2130 200 2150 {}
N 200 2150 200 2170 {}
N 200 2230 200 2250 {}
N 200 2250 200 2270 {}
N 200 2330 200 2350 {}
N 200 2350 200 2370 {}
N 200 2430 200 2450 {}
N 200 2450 200 2470 {}
N 200 2530 200 2550 {}
N 200 2550 200 2570 {}
N 200 1700 260 1700 {}
N 200 1800 260 1800 {}
N 200 1900 260 1900 {}
N 200 2000 260 2000 {}
N 200 2100 260 2100 {}
N 200 2200 260 2200 {}
N 200 2300 260 2300 {}
N 200 2400 260 2400 {}
N 200 2500 260 2500 {}
N 200 2600 260 2600 {}
N 200 2630 200 2680 {}
N 200 2680 200 2710 {}
N 200 2680 400 2680 {}
N 60 2740 120 2740 {}
N 160 2740 120 2740 {}
N 160 2840 120 2840 {}
N 160 2940 120 2940 {}
N 160 3040 120 3040 {}
N 160 3140 120 3140 {}
N 160 3240 120 3240 {}
N 160 3340 120 3340 {}
N 160 3440 120 3440 {}
N 160 3540 120 3540 {}
N 160 3640 120 3640 {}
N 120 2740 120 2840 {}
N 120 2840 120 2940 {}
N 120 2940 120 3040 {}
N 120 3040 120 3140 {}
N 120 3140 120 3240 {}
N 120 3240 120 3340 {}
N 120 3340 120 3440 {}
N 120 3440 120 3540 {}
N 120 3540 120 3640 {}
N 200 2770 200 2790 {}
N 200 2790 200 2810 {}
N 200 2870 200 2890 {}
N 200 2890 200 2910 {}
N 200 2970 200 2990 {}
N 200 2990 200 3010 {}
N 200 3070 200 3090 {}
N 200 3090 200 3110 {}
N 200 3170 200 3190 {}
N 200 3190 200 3210 {}
N 200 3270 200 3290 {}
N 200 3290 200 3310 {}
N 200 3370 200 3390 {}
N 200 3390 200 3410 {}
N 200 3470 200 3490 {}
N 200 3490 200 3510 {}
N 200 3570 200 3590 {}
N 200 3590 200 3610 {}
N 200 2740 260 2740 {}
N 200 2840 260 2840 {}
N 200 2940 260 2940 {}
N 200 3040 260 3040 {}
N 200 3140 260 3140 {}
N 200 3240 260 3240 {}
N 200 3340 260 3340 {}
N 200 3440 260 3440 {}
N 200 3540 260 3540 {}
N 200 3640 260 3640 {}
N 200 3670 200 3720 {}
N 100 3720 200 3720 {}

C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 620 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 2200 160 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 2200 440 0 0 {name=p4 lab=IFF}
C {devices/ipin.sym} -200 150 0 0 {name=p5 lab=IRECT}
C {devices/ipin.sym} -200 450 0 0 {name=p6 lab=IREF}
C {devices/opin.sym} 3520 200 0 0 {name=p7 lab=TAIL}
C {devices/lab_wire.sym} 2720 200 0 0 {name=l64 lab=SUM}
C {devices/iopin.sym} 400 2680 0 0 {name=p8 lab=CINT}
C {devices/opin.sym} 800 1160 0 0 {name=p9 lab=ARM}
C {devices/ipin.sym} 100 1320 0 0 {name=p10 lab=HOLD}
C {devices/iopin.sym} 540 1250 0 0 {name=p11 lab=WDOG}

T {Rectified current in} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 80 0 1 {name=MR w=50u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 80 0 0 {name=l4 lab=VDD}
T {diode for the rectifier output, ten 5u/5u units} -40 -30 0 0 0.2 0.2 {}

T {IREF input and its PMOS copy} -200 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 520 0 1 {name=MI w=50u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 520 0 0 {name=l8 lab=VSS}
T {input diode, ten 5u/10u units} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 520 0 0 {name=MI2 w=50u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 520 2 0 {name=l12 lab=VSS}
T {1:1} 500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 80 0 1 {name=MPF w=40u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 80 0 0 {name=l16 lab=VDD}
C {devices/lab_wire.sym} 600 300 0 0 {name=l13 lab=PREF}
T {PMOS reference for the arm threshold} 500 -30 0 0 0.2 0.2 {}

T {Trim} 1500 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 520 0 0 {name=MT w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l34 lab=CINT}
C {devices/lab_pin.sym} 1620 520 2 0 {name=l36 lab=VSS}
T {weak inversion, about 3 uS at 100 nA} 1540 670 0 0 0.2 0.2 {}

T {Proportional path with ripple filter} 200 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 80 0 0 {name=MP1 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 80 2 0 {name=l40 lab=VDD}
T {Irect/10, one unit of MR} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 520 0 1 {name=MP2 w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 520 0 0 {name=l44 lab=VSS}
C {devices/lab_wire.sym} 340 300 0 0 {name=l41 lab=PF}
T {10 nA diode, 0.3 uS} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 1300 0 0 {name=CP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 1200 0 0 {name=l45 lab=PF}
C {devices/lab_pin.sym} -200 1420 0 0 {name=l46 lab=VSS}
T {0.94 pF, pole near 50 kHz} -20 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 520 0 0 {name=MP3 w=10u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l48 lab=PF}
C {devices/lab_pin.sym} 2140 520 2 0 {name=l50 lab=VSS}
T {Kp = 2, crossover near f0/17; at Kp = 1 the loop wandered at code 15, where MT gives five times the integral gain of code 4} 2040 710 0 0 0.2 0.2 {}

T {Fast attack above 2 x IREF, 1.27 x the settled peak, and above 1.19 x IREF while BOFF is high} 700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 80 0 0 {name=MF1 w=25u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 80 2 0 {name=l54 lab=VDD}
T {Irect/2} 760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 520 0 0 {name=MF2 w=50u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 520 2 0 {name=l58 lab=VSS}
T {IREF, so the threshold is 2 x IREF} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 520 0 1 {name=MF3 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 520 0 0 {name=l62 lab=VSS}
C {devices/lab_wire.sym} 1120 440 0 0 {name=l59 lab=FA}
T {conducts only above threshold, short L for a fast node} 1020 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MF4 w=2.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 520 2 0 {name=l66 lab=VSS}
C {devices/lab_wire.sym} 1300 400 0 0 {name=l63 lab=SUM}
T {gain 20 on the excess over the threshold} 1280 650 0 0 0.2 0.2 {}

T {Offset source for a two-sided trim} 2300 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 80 0 1 {name=MO1 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l70 lab=VDD}
T {60 nA PTAT in} 2300 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 80 0 0 {name=MO2 w=1.67u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 80 2 0 {name=l74 lab=VDD}
T {0.3 Ib offset, lets the trim run under the feed-forward} 2560 -50 0 0 0.2 0.2 {}

T {PTAT feed-forward} 2300 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 520 0 1 {name=MFF w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l78 lab=VSS}
T {25 nA PTAT in} 2300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 520 0 0 {name=MFO w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 520 2 0 {name=l82 lab=VSS}
T {1:1} 2560 670 0 0 0.2 0.2 {}

T {Integral held until the amplitude reaches 0.6 of its target, so the start-up does not wind it down} -200 700 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 600 800 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1320 0 0 {name=MA1 w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1320 2 0 {name=l311 lab=VSS}
T {filtered Irect/10, as MP2} 700 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 880 0 0 {name=MA2 w=1.5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 880 0 0 {name=l313 lab=PREF}
C {devices/lab_pin.sym} 780 880 2 0 {name=l315 lab=VDD}
T {0.03 IREF, arms at about 0.25 of the target at every code, well under the settled level, so the ripple cannot disarm it} 700 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 880 0 0 {name=MA3 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 880 2 0 {name=l319 lab=VDD}
T {inverter} 1110 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1320 0 0 {name=MA4 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1320 2 0 {name=l323 lab=VSS}
C {devices/lab_wire.sym} 1000 1100 0 0 {name=l320 lab=ARMN}
T {inverter} 1110 1325 0 0 0.2 0.2 {}


T {Integral path, 1/100 copies as ten units in series, so short-channel effects match the diodes} -200 1580 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 100 1620 0 0 {name=l901a lab=VDD}
C {devices/lab_pin.sym} 60 1700 0 0 {name=l901b lab=IRECT}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1700 0 0 {name=MSR1 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1700 2 0 {name=l901d lab=VDD}
C {devices/lab_wire.sym} 200 1750 0 0 {name=l901c lab=PS1}
T {unit of MR} 310 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1800 0 0 {name=MSR2 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1800 2 0 {name=l902d lab=VDD}
C {devices/lab_wire.sym} 200 1850 0 0 {name=l902c lab=PS2}
T {unit} 310 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1900 0 0 {name=MSR3 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1900 2 0 {name=l903d lab=VDD}
C {devices/lab_wire.sym} 200 1950 0 0 {name=l903c lab=PS3}
T {unit} 310 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2000 0 0 {name=MSR4 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2000 2 0 {name=l904d lab=VDD}
C {devices/lab_wire.sym} 200 2050 0 0 {name=l904c lab=PS4}
T {unit} 310 1995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2100 0 0 {name=MSR5 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2100 2 0 {name=l905d lab=VDD}
C {devices/lab_wire.sym} 200 2150 0 0 {name=l905c lab=PS5}
T {unit} 310 2095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2200 0 0 {name=MSR6 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2200 2 0 {name=l906d lab=VDD}
C {devices/lab_wire.sym} 200 2250 0 0 {name=l906c lab=PS6}
T {unit} 310 2195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2300 0 0 {name=MSR7 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2300 2 0 {name=l907d lab=VDD}
C {devices/lab_wire.sym} 200 2350 0 0 {name=l907c lab=PS7}
T {unit} 310 2295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2400 0 0 {name=MSR8 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2400 2 0 {name=l908d lab=VDD}
C {devices/lab_wire.sym} 200 2450 0 0 {name=l908c lab=PS8}
T {unit} 310 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2500 0 0 {name=MSR9 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2500 2 0 {name=l909d lab=VDD}
C {devices/lab_wire.sym} 200 2550 0 0 {name=l909c lab=PS9}
T {unit} 310 2495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2600 0 0 {name=MSR10 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2600 2 0 {name=l910d lab=VDD}
T {unit} 310 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3640 0 0 {name=MNC1 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3640 2 0 {name=l911d lab=VSS}
C {devices/lab_pin.sym} 100 3720 0 0 {name=l911c lab=VSS}
T {unit of MI} 310 3635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3540 0 0 {name=MNC2 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3540 2 0 {name=l912d lab=VSS}
C {devices/lab_wire.sym} 200 3590 0 0 {name=l911a lab=NS1}
T {unit} 310 3535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3440 0 0 {name=MNC3 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3440 2 0 {name=l913d lab=VSS}
C {devices/lab_wire.sym} 200 3490 0 0 {name=l912a lab=NS2}
T {unit} 310 3435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3340 0 0 {name=MNC4 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3340 2 0 {name=l914d lab=VSS}
C {devices/lab_wire.sym} 200 3390 0 0 {name=l913a lab=NS3}
T {unit} 310 3335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3240 0 0 {name=MNC5 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3240 2 0 {name=l915d lab=VSS}
C {devices/lab_wire.sym} 200 3290 0 0 {name=l914a lab=NS4}
T {unit} 310 3235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3140 0 0 {name=MNC6 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3140 2 0 {name=l916d lab=VSS}
C {devices/lab_wire.sym} 200 3190 0 0 {name=l915a lab=NS5}
T {unit} 310 3135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 3040 0 0 {name=MNC7 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 3040 2 0 {name=l917d lab=VSS}
C {devices/lab_wire.sym} 200 3090 0 0 {name=l916a lab=NS6}
T {unit} 310 3035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 2940 0 0 {name=MNC8 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2940 2 0 {name=l918d lab=VSS}
C {devices/lab_wire.sym} 200 2990 0 0 {name=l917a lab=NS7}
T {unit} 310 2935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 2840 0 0 {name=MNC9 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2840 2 0 {name=l919d lab=VSS}
C {devices/lab_wire.sym} 200 2890 0 0 {name=l918a lab=NS8}
T {unit} 310 2835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 2740 0 0 {name=MNC10 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 2740 0 0 {name=l920b lab=IREF}
C {devices/lab_pin.sym} 260 2740 2 0 {name=l920d lab=VSS}
C {devices/lab_wire.sym} 200 2790 0 0 {name=l919a lab=NS9}
T {unit} 310 2735 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 180 1320 0 0 {name=MPS w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1380 2 0 {name=lx20382 lab=IREF}
C {devices/lab_pin.sym} 260 1320 2 0 {name=lx89173 lab=VSS}
T {switch, open once the hold ends; at V(IREF) MP3 carries IREF x 1.25/5} 100 1450 0 0 0.2 0.2 {}
T {Large-amplitude watchdog: past about 10 times the settled rectified current it empties the release timer of startup, which restarts the oscillator} -200 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1320 0 0 {name=MWF w=1u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1320 2 0 {name=lx12544 lab=VSS}
T {0.25 of MP2: 3 nA at the target, 130 nA in the rail-to-rail state, against the 25 nA that charges the timer} 440 1470 0 0 0.2 0.2 {}
T {Both 1/100 copies feed C_int directly; before the arm, the clamp of startup holds C_int on its start-level diode, which takes their 1 nA, so no node floats to a rail and nothing steps C_int at the arm} 460 2740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 80 0 0 {name=MOQ w=7u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 80 0 0 {name=lx73971 lab=PREF}
C {devices/lab_pin.sym} 2140 80 2 0 {name=lx43147 lab=VDD}
T {0.7 IREF into the tail: cancels most of the settled proportional current, which follows IREF and not the bias, so the trim scales with the code; a full copy rang the loop on an IREF step} 2040 -70 0 0 0.2 0.2 {}
T {Summing diode and the tail limit} 2900 -170 0 0 0.3 0.3 {}
T {Every sink and source of the loop meets in MS at a quarter of the tail; one copy into a series limit, mirrored 1:4 into the tail, bounds the net tail at the gate of MTO} 2900 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 80 0 0 {name=MS w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3020 50 3020 0 {}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l501 lab=VDD}
N 3020 80 3080 80 {}
C {devices/lab_pin.sym} 3080 80 2 0 {name=l502 lab=VDD}
N 2980 80 2960 80 {}
N 2960 80 2960 140 {}
N 2960 140 3020 140 {}
N 3020 110 3020 140 {}
C {devices/lab_pin.sym} 2960 140 0 0 {name=l503 lab=SUM}
T {net demand of the loop, a quarter of the tail} 2900 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 80 0 0 {name=MSC w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 50 3220 0 {}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l504 lab=VDD}
N 3220 80 3280 80 {}
C {devices/lab_pin.sym} 3280 80 2 0 {name=l505 lab=VDD}
C {devices/lab_pin.sym} 3180 80 0 0 {name=l506 lab=SUM}
T {1:1 copy of the demand} 3240 20 0 0 0.2 0.2 {}
N 3220 110 3220 200 {}
N 3220 200 3220 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=MLD w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3180 300 3160 300 {}
N 3160 300 3160 200 {}
N 3160 200 3220 200 {}
N 3220 200 3360 200 {}
C {devices/lab_wire.sym} 3300 200 0 0 {name=l507 lab=LD}
N 3220 300 3280 300 {}
C {devices/lab_pin.sym} 3280 300 2 0 {name=l508 lab=VSS}
T {diode of the tail gate} 3240 340 0 0 0.2 0.2 {}
N 3220 330 3220 490 {}
C {devices/lab_wire.sym} 3220 420 0 0 {name=l509 lab=LS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 520 0 0 {name=MLS w=22u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 520 0 0 {name=l510 lab=IFF}
N 3220 520 3280 520 {}
C {devices/lab_pin.sym} 3280 520 2 0 {name=l511 lab=VSS}
N 3220 550 3220 620 {}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l512 lab=VSS}
T {limit, 22 x IFF = 2.75 Ib, so the tail stops at 11 Ib: three times the settled loss conductance at code 15, where the pair nears moderate inversion at the limit, and under 0.85 of the DC-stability bound at code 0} 3240 560 0 0 0.2 0.2 {}
N 3360 200 3360 300 {}
N 3360 300 3380 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 300 0 0 {name=MTO w=16u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 270 3420 200 {}
N 3420 200 3520 200 {}
N 3420 300 3480 300 {}
C {devices/lab_pin.sym} 3480 300 2 0 {name=l513 lab=VSS}
T {tail sink, 4 x MLD} 3440 240 0 0 0.2 0.2 {}
N 3420 330 3420 490 {}
C {devices/lab_wire.sym} 3420 420 0 0 {name=l517 lab=TS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 520 0 0 {name=MTS w=88u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 520 0 0 {name=l514 lab=IFF}
N 3420 520 3480 520 {}
C {devices/lab_pin.sym} 3480 520 2 0 {name=l515 lab=VSS}
N 3420 550 3420 620 {}
C {devices/lab_pin.sym} 3420 620 0 0 {name=l516 lab=VSS}
T {4 x MLS, its own series drop copies that of MLS, so MTO follows MLD below the limit} 3440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1320 0 0 {name=MA5 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l520 lab=ARM}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l521 lab=ARMN}
N 1220 1320 1280 1320 {}
C {devices/lab_pin.sym} 1280 1320 2 0 {name=l522 lab=VSS}
N 1220 1350 1220 1380 {}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l523 lab=VSS}
T {arm latch: once armed, ARM stays low until the next hold pulls it up through MAR, so a collapse of the amplitude leaves the integral path free to restart the growth} 1160 1420 0 0 0.2 0.2 {}

T {Amplitude-lost watchdog: once armed, an amplitude under 0.125 of its target empties the release timer, so a dead oscillation restarts through the hold. At codes 8 to 15 it is off once BOFF has fallen, because a start that the boost holds under this level would restart into the same start; an oscillation that dies there later regrows through the boost or, where the boost cannot regrow it, through the integral path} 4000 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 800 0 0 {name=MAL2 w=0.75u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 800 0 0 {name=l_mal2g lab=PREF}
C {devices/lab_pin.sym} 4120 770 2 0 {name=l_mal2s lab=VDD}
C {devices/lab_pin.sym} 4120 800 2 0 {name=l_mal2b lab=VDD}
C {devices/lab_pin.sym} 4120 830 2 0 {name=l_mal2d lab=LOST}
T {half of MA2, 0.015 IREF: half the arm level, so it cannot overlap the arm} 4180 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 920 0 0 {name=MAL1 w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 920 0 0 {name=l_mal1g lab=PF}
C {devices/lab_pin.sym} 4120 890 2 0 {name=l_mal1d lab=LOST}
C {devices/lab_pin.sym} 4120 920 2 0 {name=l_mal1b lab=VSS}
C {devices/lab_pin.sym} 4120 950 2 0 {name=l_mal1s lab=VSS}
T {filtered Irect/10 as MA1, small so PF keeps its pole} 4180 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 1040 0 0 {name=MLT1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 1040 0 0 {name=l_mlt1g lab=LOST}
C {devices/lab_pin.sym} 4120 1010 2 0 {name=l_mlt1d lab=LW}
C {devices/lab_pin.sym} 4120 1040 2 0 {name=l_mlt1b lab=VSS}
C {devices/lab_pin.sym} 4120 1070 2 0 {name=l_mlt1s lab=VSS}
T {pulls the timer down while the amplitude is lost} 4180 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 1160 0 0 {name=MLG w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 1160 0 0 {name=l_mlgg lab=ARM}
C {devices/lab_pin.sym} 4120 1130 2 0 {name=l_mlgd lab=LOST}
C {devices/lab_pin.sym} 4120 1160 2 0 {name=l_mlgb lab=VSS}
C {devices/lab_pin.sym} 4120 1190 2 0 {name=l_mlgs lab=VSS}
T {holds LOST low until the arm, so MLT1 needs no series switch, whose floating middle node stopped a recovery run at the arm; the hold resets ARM and so ends the pull} 4180 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1450 0 0 {name=MBS w=0.5u l=57u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 1450 0 0 {name=l921 lab=IB}
C {devices/lab_pin.sym} 4520 1420 2 0 {name=l922 lab=VDD}
C {devices/lab_pin.sym} 4520 1450 2 0 {name=l923 lab=VDD}
C {devices/lab_pin.sym} 4520 1480 2 0 {name=l924 lab=BD}
T {0.0175 IB, 2.5 nA at code 15, so the boost ends at Irect = 0.5 IREF there} 4580 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1610 0 0 {name=MBA w=2u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 1610 0 0 {name=l925 lab=PF}
C {devices/lab_pin.sym} 4520 1580 2 0 {name=l926 lab=BD}
C {devices/lab_pin.sym} 4520 1610 2 0 {name=l927 lab=VSS}
C {devices/lab_pin.sym} 4520 1640 2 0 {name=l928 lab=VSS}
T {filtered Irect/20, half of MP2; its gate loads PF, whose pole the model bench fits anew in every run} 4580 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 1610 0 0 {name=MBD w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4680 1610 0 0 {name=l929 lab=BD}
C {devices/lab_pin.sym} 4720 1580 2 0 {name=l930 lab=BD}
C {devices/lab_pin.sym} 4720 1610 2 0 {name=l931 lab=VSS}
C {devices/lab_pin.sym} 4720 1640 2 0 {name=l932 lab=VSS}
T {diode of the shortfall} 4780 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1610 0 0 {name=MBM w=36u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 1610 0 0 {name=l933 lab=BD}
C {devices/lab_pin.sym} 4920 1580 2 0 {name=l934 lab=LD}
C {devices/lab_pin.sym} 4920 1610 2 0 {name=l935 lab=VSS}
C {devices/lab_pin.sym} 4920 1640 2 0 {name=l936 lab=BE}
T {x36 out of LD; the rectifier keeps PF at about a fifth of its target with no signal, so the boost reaches about 50 nA there at code 15, 200 nA of tail} 4980 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1770 0 0 {name=MBE w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 1770 0 0 {name=l937 lab=CODE3}
C {devices/lab_pin.sym} 4920 1740 2 0 {name=l938 lab=BE}
C {devices/lab_pin.sym} 4920 1770 2 0 {name=l939 lab=VSS}
C {devices/lab_pin.sym} 4920 1800 2 0 {name=l940 lab=VSS}
T {switch} 4980 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 1770 0 0 {name=MBG w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4680 1770 0 0 {name=l941 lab=BOFF}
C {devices/lab_pin.sym} 4720 1740 2 0 {name=l942 lab=BD}
C {devices/lab_pin.sym} 4720 1770 2 0 {name=l943 lab=VSS}
C {devices/lab_pin.sym} 4720 1800 2 0 {name=l944 lab=VSS}
T {holds the boost off in the hold and about one hold after it} 4780 1750 0 0 0.2 0.2 {}
T {Start boost at codes 8 to 15} 4400 1300 0 0 0.3 0.3 {}
T {Under half its target at code 15 the net tail falls in proportion to the shortfall, so a part whose start trim lies above its critical tail still grows; at the settled amplitude the boost takes nothing} 4400 1880 0 0 0.2 0.2 {}
C {devices/ipin.sym} 4300 1960 0 0 {name=p12 lab=BOFF}
C {devices/ipin.sym} 4300 2020 0 0 {name=p13 lab=CODE3}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 900 0 0 {name=MLP w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5880 900 0 0 {name=l945 lab=C3N}
C {devices/lab_pin.sym} 5920 870 2 0 {name=l946 lab=WDOG}
C {devices/lab_pin.sym} 5920 900 2 0 {name=l947 lab=VSS}
C {devices/lab_pin.sym} 5920 930 2 0 {name=l948 lab=LW}
T {passes the pull at codes 0 to 7} 5980 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 1060 0 0 {name=MLB w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5880 1060 0 0 {name=l949 lab=BOFF}
C {devices/lab_pin.sym} 5920 1030 2 0 {name=l950 lab=WDOG}
C {devices/lab_pin.sym} 5920 1060 2 0 {name=l951 lab=VSS}
C {devices/lab_pin.sym} 5920 1090 2 0 {name=l952 lab=LW}
T {and at every code until BOFF falls} 5980 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 1220 0 0 {name=MCP w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5880 1220 0 0 {name=l953 lab=CODE3}
C {devices/lab_pin.sym} 5920 1190 2 0 {name=l954 lab=VDD}
C {devices/lab_pin.sym} 5920 1220 2 0 {name=l955 lab=VDD}
C {devices/lab_pin.sym} 5920 1250 2 0 {name=l956 lab=C3N}
T {inverter of the static CODE3, no static current; an NMOS pass pulls WDOG fully low, which a PMOS pass could not} 5980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 1380 0 0 {name=MCN w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5880 1380 0 0 {name=l957 lab=CODE3}
C {devices/lab_pin.sym} 5920 1350 2 0 {name=l958 lab=C3N}
C {devices/lab_pin.sym} 5920 1380 2 0 {name=l959 lab=VSS}
C {devices/lab_pin.sym} 5920 1410 2 0 {name=l960 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 100 0 0 {name=MF1B w=17u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6380 100 0 0 {name=l961 lab=IRECT}
C {devices/lab_pin.sym} 6420 70 2 0 {name=l962 lab=VDD}
C {devices/lab_pin.sym} 6420 100 2 0 {name=l963 lab=VDD}
C {devices/lab_pin.sym} 6420 130 2 0 {name=l964 lab=FB}
T {0.34 Irect, with MF1 0.84 Irect: the threshold falls to 1.19 x IREF, under the settled peak of pi/2 IREF} 6480 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 260 0 0 {name=MFB w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6380 260 0 0 {name=l965 lab=BOFF}
C {devices/lab_pin.sym} 6420 230 2 0 {name=l966 lab=FB}
C {devices/lab_pin.sym} 6420 260 2 0 {name=l967 lab=VSS}
C {devices/lab_pin.sym} 6420 290 2 0 {name=l968 lab=FA}
T {switch, on while BOFF is high} 6480 240 0 0 0.2 0.2 {}
T {Start share of the fast attack} 6300 -60 0 0 0.3 0.3 {}
T {In the hold and about one hold after the release it catches the burst of a part whose start tail lies far under its critical tail; once BOFF falls the threshold is back above the settled peak, so the settled loop never sees the fast attack} 6300 380 0 0 0.2 0.2 {}
