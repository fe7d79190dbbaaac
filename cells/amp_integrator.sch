v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
amp_integrator.sch   PI amplitude loop driving the loss tail
==================================================} -500 -420 0 0 0.4 0.4 {}

T {Ports} -500 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -460 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -460 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -460 80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -460 120 0 0 {name=p4 lab=IFF}
C {devices/ipin.sym} -460 160 0 0 {name=p5 lab=IRECT}
C {devices/ipin.sym} -460 200 0 0 {name=p6 lab=IREF}
C {devices/opin.sym} -460 240 0 0 {name=p7 lab=TAIL}
C {devices/iopin.sym} -460 280 0 0 {name=p8 lab=CINT}
C {devices/opin.sym} -460 320 0 0 {name=p9 lab=ARM}
C {devices/ipin.sym} -460 360 0 0 {name=p10 lab=HOLD}
C {devices/iopin.sym} -460 400 0 0 {name=p11 lab=WDOG}

T {Rectified current in} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR w=50u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=IRECT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IRECT}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {diode for the rectifier output, ten 5u/5u units} 170 -20 0 0 0.2 0.2 {}

T {IREF input and its PMOS copy} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MI w=50u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 330 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l8 lab=VSS}
T {input diode, ten 5u/10u units} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MI2 w=50u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 2 0 {name=l9 lab=PREF}
C {devices/lab_pin.sym} 680 300 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 720 330 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 300 2 0 {name=l12 lab=VSS}
T {1:1} 870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MPF w=40u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l13 lab=PREF}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l14 lab=PREF}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l16 lab=VDD}
T {PMOS reference for the arm threshold} 1570 280 0 0 0.2 0.2 {}



T {Trim} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MT w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 2 0 {name=l33 lab=TAILS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=CINT}
C {devices/lab_pin.sym} 20 930 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 900 2 0 {name=l36 lab=VSS}
T {weak inversion, about 3 uS at 100 nA} 170 880 0 0 0.2 0.2 {}

T {Proportional path with ripple filter} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP1 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l37 lab=PF}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l38 lab=IRECT}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l40 lab=VDD}
T {Irect/10, one unit of MR} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MP2 w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l41 lab=PF}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l42 lab=PF}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l44 lab=VSS}
T {10 nA diode, 0.3 uS} 870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CP model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 2 0 {name=l45 lab=PF}
C {devices/lab_pin.sym} 1400 1230 2 0 {name=l46 lab=VSS}
T {0.94 pF, pole near 50 kHz} 1570 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MP3 w=40u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l48 lab=PF}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l50 lab=VSS}
T {Kp = 2, crossover near f0/17; at Kp = 1 the loop wandered at code 15, where MT gives five times the integral gain of code 4} 2270 1180 0 0 0.2 0.2 {}

T {Fast attack above 2 x IREF, 1.27 x the settled peak} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MF1 w=25u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l51 lab=FA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l52 lab=IRECT}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l54 lab=VDD}
T {Irect/2} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MF2 w=50u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l55 lab=FA}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l56 lab=IREF}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l58 lab=VSS}
T {IREF, so the threshold is 2 x IREF} 870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MF3 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 2 0 {name=l59 lab=FA}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l60 lab=FA}
C {devices/lab_pin.sym} 1420 1530 2 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1420 1500 2 0 {name=l62 lab=VSS}
T {conducts only above threshold, short L for a fast node} 1570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=MF4 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l63 lab=TAILS}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l64 lab=FA}
C {devices/lab_pin.sym} 2120 1530 2 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 2 0 {name=l66 lab=VSS}
T {gain 20 on the excess over 2 x IREF} 2270 1480 0 0 0.2 0.2 {}

T {Offset source for a two-sided trim} 0 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MO1 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l67 lab=IB}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l68 lab=IB}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l70 lab=VDD}
T {60 nA PTAT in} 170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=MO2 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1830 2 0 {name=l71 lab=TAIL}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l72 lab=IB}
C {devices/lab_pin.sym} 720 1770 2 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 720 1800 2 0 {name=l74 lab=VDD}
T {0.3 Ib offset, lets the trim run under the feed-forward} 870 1780 0 0 0.2 0.2 {}

T {PTAT feed-forward} 0 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MFF w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l75 lab=IFF}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l76 lab=IFF}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l78 lab=VSS}
T {25 nA PTAT in} 170 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2100 0 0 {name=MFO w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 2 0 {name=l79 lab=TAIL}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l80 lab=IFF}
C {devices/lab_pin.sym} 720 2130 2 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 720 2100 2 0 {name=l82 lab=VSS}
T {1:1} 870 2080 0 0 0.2 0.2 {}

T {Integral held until the amplitude reaches 0.6 of its target, so the start-up does not wind it down} 0 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MA1 w=4u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 2 0 {name=l308 lab=ARM}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l309 lab=PF}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 1420 2400 2 0 {name=l311 lab=VSS}
T {filtered Irect/10, as MP2} 1570 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2400 0 0 {name=MA2 w=1.5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l313 lab=PREF}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l314 lab=ARM}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l315 lab=VDD}
T {0.03 IREF, arms at about 0.25 of the target at every code, well under the settled level, so the ripple cannot disarm it} 2270 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MA3 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 2 0 {name=l316 lab=VDD}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l317 lab=ARM}
C {devices/lab_pin.sym} 20 2730 2 0 {name=l318 lab=ARMN}
C {devices/lab_pin.sym} 20 2700 2 0 {name=l319 lab=VDD}
T {inverter} 170 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2700 0 0 {name=MA4 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 2 0 {name=l320 lab=ARMN}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l321 lab=ARM}
C {devices/lab_pin.sym} 720 2730 2 0 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 720 2700 2 0 {name=l323 lab=VSS}
T {inverter} 870 2680 0 0 0.2 0.2 {}

T {Limit of 4 Ib on the trim and fast-attack sinks. With the proportional sink beside it, the tail stays under the DC-stability bound of the core up to five times the settled amplitude} 1400 2570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2700 0 0 {name=MLIM w=64u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 2 0 {name=l400 lab=TAIL}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l401 lab=IFF}
C {devices/lab_pin.sym} 1420 2730 2 0 {name=l402 lab=TAILS}
C {devices/lab_pin.sym} 1420 2700 2 0 {name=l403 lab=VSS}
T {32 x IFF = 4 Ib on the trim and fast attack} 1570 2680 0 0 0.2 0.2 {}

T {Integral path, 1/100 copies as ten units in series, so short-channel effects match the diodes} 0 2870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MSR1 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 2 0 {name=l901a lab=VDD}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l901b lab=IRECT}
C {devices/lab_pin.sym} 20 3030 2 0 {name=l901c lab=PS1}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l901d lab=VDD}
T {unit of MR} 170 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3000 0 0 {name=MSR2 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 2 0 {name=l902a lab=PS1}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l902b lab=IRECT}
C {devices/lab_pin.sym} 720 3030 2 0 {name=l902c lab=PS2}
C {devices/lab_pin.sym} 720 3000 2 0 {name=l902d lab=VDD}
T {unit} 870 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3000 0 0 {name=MSR3 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2970 2 0 {name=l903a lab=PS2}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l903b lab=IRECT}
C {devices/lab_pin.sym} 1420 3030 2 0 {name=l903c lab=PS3}
C {devices/lab_pin.sym} 1420 3000 2 0 {name=l903d lab=VDD}
T {unit} 1570 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MSR4 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2970 2 0 {name=l904a lab=PS3}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l904b lab=IRECT}
C {devices/lab_pin.sym} 2120 3030 2 0 {name=l904c lab=PS4}
C {devices/lab_pin.sym} 2120 3000 2 0 {name=l904d lab=VDD}
T {unit} 2270 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MSR5 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 2 0 {name=l905a lab=PS4}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l905b lab=IRECT}
C {devices/lab_pin.sym} 20 3330 2 0 {name=l905c lab=PS5}
C {devices/lab_pin.sym} 20 3300 2 0 {name=l905d lab=VDD}
T {unit} 170 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3300 0 0 {name=MSR6 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3270 2 0 {name=l906a lab=PS5}
C {devices/lab_pin.sym} 680 3300 0 0 {name=l906b lab=IRECT}
C {devices/lab_pin.sym} 720 3330 2 0 {name=l906c lab=PS6}
C {devices/lab_pin.sym} 720 3300 2 0 {name=l906d lab=VDD}
T {unit} 870 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3300 0 0 {name=MSR7 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3270 2 0 {name=l907a lab=PS6}
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l907b lab=IRECT}
C {devices/lab_pin.sym} 1420 3330 2 0 {name=l907c lab=PS7}
C {devices/lab_pin.sym} 1420 3300 2 0 {name=l907d lab=VDD}
T {unit} 1570 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3300 0 0 {name=MSR8 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3270 2 0 {name=l908a lab=PS7}
C {devices/lab_pin.sym} 2080 3300 0 0 {name=l908b lab=IRECT}
C {devices/lab_pin.sym} 2120 3330 2 0 {name=l908c lab=PS8}
C {devices/lab_pin.sym} 2120 3300 2 0 {name=l908d lab=VDD}
T {unit} 2270 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MSR9 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 2 0 {name=l909a lab=PS8}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l909b lab=IRECT}
C {devices/lab_pin.sym} 20 3630 2 0 {name=l909c lab=PS9}
C {devices/lab_pin.sym} 20 3600 2 0 {name=l909d lab=VDD}
T {unit} 170 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3600 0 0 {name=MSR10 w=5u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 2 0 {name=l910a lab=PS9}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l910b lab=IRECT}
C {devices/lab_pin.sym} 720 3630 2 0 {name=l910c lab=CINT}
C {devices/lab_pin.sym} 720 3600 2 0 {name=l910d lab=VDD}
T {unit} 870 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=MNC1 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 2 0 {name=l911a lab=NS1}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l911b lab=IREF}
C {devices/lab_pin.sym} 20 3930 2 0 {name=l911c lab=VSS}
C {devices/lab_pin.sym} 20 3900 2 0 {name=l911d lab=VSS}
T {unit of MI} 170 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3900 0 0 {name=MNC2 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3870 2 0 {name=l912a lab=NS2}
C {devices/lab_pin.sym} 680 3900 0 0 {name=l912b lab=IREF}
C {devices/lab_pin.sym} 720 3930 2 0 {name=l912c lab=NS1}
C {devices/lab_pin.sym} 720 3900 2 0 {name=l912d lab=VSS}
T {unit} 870 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3900 0 0 {name=MNC3 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3870 2 0 {name=l913a lab=NS3}
C {devices/lab_pin.sym} 1380 3900 0 0 {name=l913b lab=IREF}
C {devices/lab_pin.sym} 1420 3930 2 0 {name=l913c lab=NS2}
C {devices/lab_pin.sym} 1420 3900 2 0 {name=l913d lab=VSS}
T {unit} 1570 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3900 0 0 {name=MNC4 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3870 2 0 {name=l914a lab=NS4}
C {devices/lab_pin.sym} 2080 3900 0 0 {name=l914b lab=IREF}
C {devices/lab_pin.sym} 2120 3930 2 0 {name=l914c lab=NS3}
C {devices/lab_pin.sym} 2120 3900 2 0 {name=l914d lab=VSS}
T {unit} 2270 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4200 0 0 {name=MNC5 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 2 0 {name=l915a lab=NS5}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l915b lab=IREF}
C {devices/lab_pin.sym} 20 4230 2 0 {name=l915c lab=NS4}
C {devices/lab_pin.sym} 20 4200 2 0 {name=l915d lab=VSS}
T {unit} 170 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 4200 0 0 {name=MNC6 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4170 2 0 {name=l916a lab=NS6}
C {devices/lab_pin.sym} 680 4200 0 0 {name=l916b lab=IREF}
C {devices/lab_pin.sym} 720 4230 2 0 {name=l916c lab=NS5}
C {devices/lab_pin.sym} 720 4200 2 0 {name=l916d lab=VSS}
T {unit} 870 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4200 0 0 {name=MNC7 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 4170 2 0 {name=l917a lab=NS7}
C {devices/lab_pin.sym} 1380 4200 0 0 {name=l917b lab=IREF}
C {devices/lab_pin.sym} 1420 4230 2 0 {name=l917c lab=NS6}
C {devices/lab_pin.sym} 1420 4200 2 0 {name=l917d lab=VSS}
T {unit} 1570 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4200 0 0 {name=MNC8 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 4170 2 0 {name=l918a lab=NS8}
C {devices/lab_pin.sym} 2080 4200 0 0 {name=l918b lab=IREF}
C {devices/lab_pin.sym} 2120 4230 2 0 {name=l918c lab=NS7}
C {devices/lab_pin.sym} 2120 4200 2 0 {name=l918d lab=VSS}
T {unit} 2270 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4500 0 0 {name=MNC9 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 2 0 {name=l919a lab=NS9}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l919b lab=IREF}
C {devices/lab_pin.sym} 20 4530 2 0 {name=l919c lab=NS8}
C {devices/lab_pin.sym} 20 4500 2 0 {name=l919d lab=VSS}
T {unit} 170 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 4500 0 0 {name=MNC10 w=5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4470 2 0 {name=l920a lab=CINT}
C {devices/lab_pin.sym} 680 4500 0 0 {name=l920b lab=IREF}
C {devices/lab_pin.sym} 720 4530 2 0 {name=l920c lab=NS9}
C {devices/lab_pin.sym} 720 4500 2 0 {name=l920d lab=VSS}
T {unit} 870 4480 0 0 0.2 0.2 {}


C {sg13g2_pr/sg13_hv_nmos.sym} 0 5600 0 0 {name=MPS w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5570 2 0 {name=lx69140 lab=PF}
C {devices/lab_pin.sym} -20 5600 0 0 {name=lx16805 lab=HOLD}
C {devices/lab_pin.sym} 20 5630 2 0 {name=lx20382 lab=IREF}
C {devices/lab_pin.sym} 20 5600 2 0 {name=lx89173 lab=VSS}
T {switch, open once the hold ends; at V(IREF) MP3 carries IREF x 1.25/5} 170 5580 0 0 0.2 0.2 {}
T {Large-amplitude watchdog: past about 10 times the settled rectified current it empties the release timer of startup, which restarts the oscillator} 0 5800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5900 0 0 {name=MWF w=1u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5870 2 0 {name=lx96610 lab=WDOG}
C {devices/lab_pin.sym} -20 5900 0 0 {name=lx86433 lab=PF}
C {devices/lab_pin.sym} 20 5930 2 0 {name=lx24778 lab=VSS}
C {devices/lab_pin.sym} 20 5900 2 0 {name=lx12544 lab=VSS}
T {0.25 of MP2: 3 nA at the target, 130 nA in the rail-to-rail state, against the 25 nA that charges the timer} 170 5880 0 0 0.2 0.2 {}
T {Both 1/100 copies feed C_int directly; before the arm, the clamp of startup holds C_int on its start-level diode, which takes their 1 nA, so no node floats to a rail and nothing steps C_int at the arm} 0 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MOQ w=28u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 2 0 {name=lx50518 lab=VDD}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=lx73971 lab=PREF}
C {devices/lab_pin.sym} 1420 1830 2 0 {name=lx55166 lab=TAIL}
C {devices/lab_pin.sym} 1420 1800 2 0 {name=lx43147 lab=VDD}
T {0.7 IREF into the tail: cancels most of the settled proportional current, which follows IREF and not the bias, so the trim scales with the code; a full copy rang the loop on an IREF step} 1570 1780 0 0 0.2 0.2 {}
