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

T {Rectified current in} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=IRECT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IRECT}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {diode for the rectifier output} 170 -20 0 0 0.2 0.2 {}

T {PMOS reference from IREF, same shape as MR} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MI w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 330 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l8 lab=VSS}
T {input diode} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MI2 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 2 0 {name=l9 lab=PREF}
C {devices/lab_pin.sym} 680 300 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 720 330 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 300 2 0 {name=l12 lab=VSS}
T {1:1} 870 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MPF w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l13 lab=PREF}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l14 lab=PREF}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l16 lab=VDD}
T {twin of MR, both scalers match} 1570 280 0 0 0.2 0.2 {}

T {Integral path, both currents scaled by 1/100} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSR w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=l17 lab=PCD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=IRECT}
C {devices/lab_pin.sym} 20 570 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=l20 lab=VDD}
T {W/L 0.1 against 10} 170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MSI w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 630 2 0 {name=l21 lab=NI}
C {devices/lab_pin.sym} 680 600 0 0 {name=l22 lab=PREF}
C {devices/lab_pin.sym} 720 570 2 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 720 600 2 0 {name=l24 lab=VDD}
T {twin of MSR} 870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNI w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l25 lab=NI}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l26 lab=NI}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l28 lab=VSS}
T {1:1 turn} 1570 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MNC w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 2 0 {name=l29 lab=NCD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l30 lab=NI}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2120 600 2 0 {name=l32 lab=VSS}
T {1:1} 2270 580 0 0 0.2 0.2 {}

T {Trim} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MT w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 2 0 {name=l33 lab=TAILS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=CINT}
C {devices/lab_pin.sym} 20 930 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 900 2 0 {name=l36 lab=VSS}
T {weak inversion, about 3 uS at 100 nA} 170 880 0 0 0.2 0.2 {}

T {Proportional path with ripple filter} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l37 lab=PF}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l38 lab=IRECT}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l40 lab=VDD}
T {Irect/10} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MP2 w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l41 lab=PF}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l42 lab=PF}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l44 lab=VSS}
T {10 nA diode, 0.3 uS} 870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CP model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 2 0 {name=l45 lab=PF}
C {devices/lab_pin.sym} 1400 1230 2 0 {name=l46 lab=VSS}
T {0.94 pF, pole near 50 kHz} 1570 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MP3 w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l48 lab=PF}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l50 lab=VSS}
T {Kp = 0.8, crossover near f0/35} 2270 1180 0 0 0.2 0.2 {}

T {Fast attack above 2 x IREF, 1.27 x the settled peak} 0 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MF1 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l51 lab=FA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l52 lab=IRECT}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l54 lab=VDD}
T {1:1 of Irect} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MF2 w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l55 lab=FA}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l56 lab=IREF}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l58 lab=VSS}
T {2 x IREF threshold} 870 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MF3 w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 2 0 {name=l59 lab=FA}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l60 lab=FA}
C {devices/lab_pin.sym} 1420 1530 2 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1420 1500 2 0 {name=l62 lab=VSS}
T {conducts only above threshold, short L for a fast node} 1570 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=MF4 w=5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l63 lab=TAILS}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l64 lab=FA}
C {devices/lab_pin.sym} 2120 1530 2 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 2 0 {name=l66 lab=VSS}
T {gain 10} 2270 1480 0 0 0.2 0.2 {}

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
T {cancels the standing proportional current} 870 1780 0 0 0.2 0.2 {}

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

T {Integral held until the amplitude reaches 0.7 of its target, so the start-up does not wind it down} 0 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MGP w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l300 lab=CINT}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l301 lab=ARMN}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l302 lab=PCD}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l303 lab=VSS}
T {gates Irect/100 into C_int} 170 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2400 0 0 {name=MG w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 2 0 {name=l304 lab=CINT}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l305 lab=ARMN}
C {devices/lab_pin.sym} 720 2430 2 0 {name=l306 lab=NCD}
C {devices/lab_pin.sym} 720 2400 2 0 {name=l307 lab=VSS}
T {gates IREF/100 out of C_int} 870 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MA1 w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 2 0 {name=l308 lab=ARM}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l309 lab=PF}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 1420 2400 2 0 {name=l311 lab=VSS}
T {filtered Irect/10, as MP2} 1570 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2400 0 0 {name=MA2 w=1.4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l313 lab=PREF}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l314 lab=ARM}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l315 lab=VDD}
T {0.07 IREF, arms at 0.7 of the target} 2270 2380 0 0 0.2 0.2 {}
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

T {Limit of about 12 Ib on the trim and fast-attack sinks, so that a railed C_int or a DC rectifier current cannot latch the loss pair} 1400 2570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2700 0 0 {name=MLIM w=192u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 2 0 {name=l400 lab=TAIL}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l401 lab=IFF}
C {devices/lab_pin.sym} 1420 2730 2 0 {name=l402 lab=TAILS}
C {devices/lab_pin.sym} 1420 2700 2 0 {name=l403 lab=VSS}
T {96 x IFF, in triode at the settled tail} 1570 2680 0 0 0.2 0.2 {}
