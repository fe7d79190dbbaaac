v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
startup.sch   Start-up hold, release timer and seed of A
==================================================} -300 -520 0 0 0.4 0.4 {}
N -300 -80 -20 -80 {}
N -20 -80 160 -80 {}
N 160 -80 360 -80 {}
N 360 -80 580 -80 {}
N 580 -80 780 -80 {}
N -300 240 160 240 {}
N 160 240 360 240 {}
N 360 240 580 240 {}
N 580 240 780 240 {}
N -20 -30 -20 -80 {}
N -20 0 -80 0 {}
N -300 60 -20 60 {}
N -20 30 -20 60 {}
N -20 60 60 60 {}
N 60 60 60 0 {}
N 60 60 300 60 {}
N 20 0 60 0 {}
N 60 0 120 0 {}
N 160 -30 160 -80 {}
N 160 0 220 0 {}
N 160 30 160 100 {}
N 160 100 160 130 {}
N 160 100 100 100 {}
N 100 100 100 160 {}
N 100 160 120 160 {}
N 160 160 220 160 {}
N 160 190 160 240 {}
N 300 60 300 0 {}
N 300 0 320 0 {}
N 360 -30 360 -80 {}
N 360 0 420 0 {}
N 360 30 360 100 {}
N 360 100 360 130 {}
N 360 100 440 100 {}
N 440 100 520 100 {}
N 360 190 360 240 {}
N 580 0 640 0 {}
N 580 160 640 160 {}
N 520 100 520 0 {}
N 520 0 540 0 {}
N 520 100 520 160 {}
N 520 160 540 160 {}
N 580 -30 580 -80 {}
N 580 190 580 240 {}
N 580 30 580 100 {}
N 580 100 580 130 {}
N 580 100 650 100 {}
N 650 100 720 100 {}
N 780 0 840 0 {}
N 780 160 840 160 {}
N 720 100 720 0 {}
N 720 0 740 0 {}
N 720 100 720 160 {}
N 720 160 740 160 {}
N 780 -30 780 -80 {}
N 780 190 780 240 {}
N 780 30 780 100 {}
N 780 100 780 130 {}
N 780 100 900 100 {}
N 20 500 80 500 {}
N 240 500 180 500 {}
N 20 470 20 440 {}
N 240 470 240 440 {}
N -300 440 20 440 {}
N 20 440 240 440 {}
N 240 440 620 440 {}
N 20 530 20 560 {}
N 240 530 240 560 {}
N 20 560 240 560 {}
N 240 560 330 560 {}
N 330 560 420 560 {}
N 330 560 330 590 {}
N 330 650 330 680 {}
N 330 680 420 680 {}
N -100 500 -20 500 {}
N 280 500 340 500 {}
N 620 500 680 500 {}
N 840 500 780 500 {}
N 620 470 620 440 {}
N 840 470 840 440 {}
N 620 440 840 440 {}
N 620 530 620 560 {}
N 840 530 840 560 {}
N 620 560 840 560 {}
N 840 560 1000 560 {}
N 500 500 580 500 {}
N 880 500 940 500 {}
N 1320 500 1380 500 {}
N 1540 500 1480 500 {}
N 1320 470 1320 440 {}
N 1540 470 1540 440 {}
N 1320 440 1540 440 {}
N 1540 440 1660 440 {}
N 1320 530 1320 560 {}
N 1320 560 1540 560 {}
N 1200 560 1320 560 {}
N 1200 500 1280 500 {}
N 1580 500 2000 500 {}
N 2000 450 2000 500 {}
N 2000 500 2100 500 {}
N 1880 420 1960 420 {}
N 2000 420 2060 420 {}
N 2000 390 2000 360 {}
N 2000 360 2080 360 {}
N 200 780 360 780 {}
N 360 780 440 780 {}
N 200 810 200 780 {}
N 200 840 140 840 {}
N 200 870 200 900 {}
N 200 900 280 900 {}
N 280 900 280 840 {}
N 240 840 280 840 {}
N 280 840 320 840 {}
N 200 900 200 930 {}
N 360 810 360 780 {}
N 360 840 420 840 {}
N 360 870 360 1190 {}
N 0 930 200 930 {}
N 200 930 600 930 {}
N 0 970 0 930 {}
N 600 970 600 930 {}
N 0 1000 60 1000 {}
N 0 1030 0 1060 {}
N 0 1060 0 1090 {}
N 0 1060 60 1060 {}
N 60 1060 120 1060 {}
N 0 1120 60 1120 {}
N 60 1120 60 1060 {}
N -40 1000 -80 1000 {}
N -40 1120 -80 1120 {}
N -80 1000 -80 1060 {}
N -80 1060 -80 1120 {}
N -200 1060 -80 1060 {}
N 0 1150 0 1190 {}
N 600 1000 660 1000 {}
N 600 1030 600 1060 {}
N 600 1060 600 1090 {}
N 600 1060 660 1060 {}
N 660 1060 720 1060 {}
N 600 1120 660 1120 {}
N 660 1120 660 1060 {}
N 560 1000 520 1000 {}
N 560 1120 520 1120 {}
N 520 1000 520 1060 {}
N 520 1060 520 1120 {}
N 440 1060 520 1060 {}
N 600 1150 600 1190 {}
N 0 1190 200 1190 {}
N 200 1190 360 1190 {}
N 360 1190 600 1190 {}
N 200 1300 140 1300 {}
N 200 1190 200 1230 {}
N 200 1230 200 1270 {}
N 200 1230 280 1230 {}
N 280 1230 280 1300 {}
N 240 1300 280 1300 {}
N 280 1300 420 1300 {}
N 460 1300 520 1300 {}
N 460 1270 460 1250 {}
N 460 1250 560 1250 {}
N 200 1330 200 1360 {}
N 460 1330 460 1360 {}
N 200 1360 460 1360 {}
N 460 1360 560 1360 {}

C {devices/iopin.sym} -300 -80 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 240 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 440 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} 420 560 0 0 {name=p4 lab=A}
C {devices/iopin.sym} 1000 560 0 0 {name=p5 lab=B}
C {devices/iopin.sym} 1660 440 0 0 {name=p6 lab=CINT}
C {devices/ipin.sym} -300 60 0 0 {name=p7 lab=BIASOK}
C {devices/iopin.sym} 2100 500 0 0 {name=p8 lab=ARM}
C {devices/opin.sym} 420 680 0 0 {name=p9 lab=HOLD}
C {devices/iopin.sym} 560 1250 0 0 {name=p10 lab=TMR}

T {Bias current in} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 1 {name=MB w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 lab=VDD}
T {100 nA at code 4} -260 -40 0 0 0.2 0.2 {}

T {Start level of C_int, replica of the trim device} -300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 0 0 {name=ML w=3.8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 lab=VDD}
C {devices/lab_wire.sym} 100 100 0 0 {name=l5 lab=LVL}
T {BIASOK x 0.95, less 0.16 IREF in MLI: at code 15 and ff_hot the start trim sits just under the critical tail, and 5% more leaves it without oscillation} 140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 160 0 0 {name=MLR w=1u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 160 2 0 {name=l12 lab=VSS}
T {equal to MT of amp_integrator, 1u/16u} 180 205 0 0 0.2 0.2 {}

T {Release timer, about 30 us after the bias is up} -300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=MT w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 2 0 {name=l16 lab=VDD}
T {25 nA} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=CT model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_wire.sym} 440 100 0 0 {name=l17 lab=TMR}
T {2.4 pF, release about 50 us after the ramp, once C_int is at its level} 360 260 0 0 0.2 0.2 {}

T {Release logic} -300 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MI1P w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 0 2 0 {name=l22 lab=VDD}
C {devices/lab_wire.sym} 650 100 0 0 {name=l19 lab=HOLD}
T {small, the slow edge costs little} 600 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 160 0 0 {name=MI1N w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 160 2 0 {name=l26 lab=VSS}
T {small, as MI1P} 600 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MI2P w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 0 2 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 900 100 2 0 {name=l27 lab=HOLDN}
T {small, as MI1P} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 160 0 0 {name=MI2N w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 160 2 0 {name=l34 lab=VSS}
T {small, as MI1P} 800 205 0 0 0.2 0.2 {}

T {Holds, transmission gates near VMID} -300 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 500 2 0 {name=MAN w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 500 2 0 {name=l36 lab=HOLD}
C {devices/lab_pin.sym} 180 500 0 0 {name=l38 lab=VSS}
T {hold switch on A} 260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MAP w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 500 0 0 {name=l40 lab=HOLDN}
C {devices/lab_pin.sym} 80 500 2 0 {name=l42 lab=VDD}
T {twin of MAN} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 500 2 0 {name=MBN w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 500 2 0 {name=l44 lab=HOLD}
C {devices/lab_pin.sym} 780 500 0 0 {name=l46 lab=VSS}
T {hold switch on B} 860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MBP w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 500 0 0 {name=l48 lab=HOLDN}
C {devices/lab_pin.sym} 680 500 2 0 {name=l50 lab=VDD}
T {twin of MBN} 640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 500 0 0 {name=MC w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l52 lab=HOLD}
C {devices/lab_pin.sym} 1200 560 0 0 {name=l53 lab=LVL}
C {devices/lab_pin.sym} 1380 500 2 0 {name=l54 lab=VSS}
T {C_int sits low, NMOS alone passes it} 1200 620 0 0 0.2 0.2 {}

T {Seed, HOLD falls 3.3 V and steps A by about 3 mV} -300 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 330 620 0 0 {name=CS model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {14 fF against 13.2 pF} 140 610 0 0 0.2 0.2 {}

T {Watchdog, restarts the hold when A or B runs to a rail} -300 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1120 0 0 {name=MWP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -200 1060 0 0 {name=l201 lab=VMID}
C {devices/lab_pin.sym} 120 1060 2 0 {name=l200 lab=A}
T {on when A is 0.6 V above VMID} -300 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1000 0 0 {name=MWN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 1000 2 0 {name=l207 lab=VSS}
T {on when A is 0.9 V below VMID} -300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1120 0 0 {name=MWPB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1060 0 0 {name=l209 lab=VMID}
C {devices/lab_pin.sym} 720 1060 2 0 {name=l208 lab=B}
T {as MWP, for node B} 760 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1000 0 0 {name=MWNB w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1000 2 0 {name=l215 lab=VSS}
T {as MWN, for node B} 760 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 840 0 1 {name=MWPD w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 840 0 0 {name=l219 lab=VDD}
C {devices/lab_wire.sym} 0 930 0 0 {name=l217 lab=WDP}
T {turns the low detector} -60 800 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 840 0 0 {name=MWPC w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 840 2 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 440 780 2 0 {name=l220 lab=VDD}
T {1:1} 460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1300 0 1 {name=MWD w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 1300 0 0 {name=l227 lab=VSS}
C {devices/lab_wire.sym} 600 1190 0 0 {name=l224 lab=WD}
T {sum of both detectors} 120 1340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1300 0 0 {name=MWR w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1300 2 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 560 1360 2 0 {name=l230 lab=VSS}
T {x4, empties the timer} 600 1300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1560 500 0 1 {name=MC2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1540 530 0 0 {name=l264 lab=CL}
T {C_int held at its start level until the arm, or until the arm timeout} 1200 660 0 0 0.2 0.2 {}

T {Arm reset during the hold} 1880 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 420 0 0 {name=MAR w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 420 0 0 {name=l902b lab=HOLDN}
C {devices/lab_pin.sym} 2060 420 2 0 {name=l902d lab=VDD}
C {devices/lab_pin.sym} 2080 360 2 0 {name=l902a lab=VDD}
T {returns ARM to its disarmed state while HOLD is high} 1880 560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 160 0 0 {name=p11 lab=IREF}
N -300 160 -160 160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 160 0 0 {name=MLI w=6.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 130 0 0 {name=l90 lab=LVL}
N -120 190 -120 240 {}
N -120 160 -60 160 {}
C {devices/lab_pin.sym} -60 160 2 0 {name=l91 lab=VSS}
T {IREF share of the start trim, 0.16 IREF} -300 200 0 0 0.2 0.2 {}

T {Restart latch, empties the timer once a watchdog trips} 2400 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 800 0 0 {name=MEL w=1u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l301 lab=BIASOK}
C {devices/lab_pin.sym} 2520 770 2 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 2520 800 2 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 2520 830 2 0 {name=l304 lab=EMPTY}
T {12.5 nA at code 4, the standing current of the latch; EMPTY rises slowly, so TMR reaches VSS before RUN clears} 2580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=MED w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l305 lab=TMR}
C {devices/lab_pin.sym} 2520 870 2 0 {name=l306 lab=EMPTY}
C {devices/lab_pin.sym} 2520 900 2 0 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 2520 930 2 0 {name=l308 lab=EQ}
T {empty-timer detector, trips near 0.5 V of TMR} 2580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1000 0 0 {name=MEQ w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l309 lab=RUN}
C {devices/lab_pin.sym} 2520 970 2 0 {name=l310 lab=EQ}
C {devices/lab_pin.sym} 2520 1000 2 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2520 1030 2 0 {name=l312 lab=VSS}
T {detector on only while RUN is set, so EMPTY keeps the latch clear up to the release; the large gate holds RUN when HOLDN falls} 2580 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1120 0 0 {name=MRS w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1120 0 0 {name=l313 lab=HOLDN}
C {devices/lab_pin.sym} 2520 1090 2 0 {name=l314 lab=VMID}
C {devices/lab_pin.sym} 2520 1120 2 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2520 1150 2 0 {name=l316 lab=RUN}
T {sets RUN to VMID once HOLD has fallen; short, it wins over MRR} 2580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1240 0 0 {name=MRR w=0.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1240 0 0 {name=l317 lab=EMPTY}
C {devices/lab_pin.sym} 2520 1210 2 0 {name=l318 lab=RUN}
C {devices/lab_pin.sym} 2520 1240 2 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2520 1270 2 0 {name=l320 lab=VSS}
T {clears RUN once TMR is empty, weak against MRS} 2580 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1360 0 0 {name=MDT w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1360 0 0 {name=l321 lab=RUN}
C {devices/lab_pin.sym} 2520 1330 2 0 {name=l322 lab=TMR}
C {devices/lab_pin.sym} 2520 1360 2 0 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 2520 1390 2 0 {name=l324 lab=HOLDN}
T {empties TMR into HOLDN, about 20 uA at the trip} 2580 1340 0 0 0.2 0.2 {}
T {RUN sits at VMID, so MDT stays off while a watchdog drags TMR down to the inverter threshold, and it cannot fire at the release, when HOLDN is already high} 2400 1440 0 0 0.2 0.2 {}

T {Servo release, halfway through the hold} 3200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 800 0 0 {name=MSVP w=0.5u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l331 lab=TMR}
C {devices/lab_pin.sym} 3320 770 2 0 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 3320 800 2 0 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 3320 830 2 0 {name=l334 lab=SRST}
T {weak, about 1 uA while TMR ramps through} 3380 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 900 0 0 {name=MSVN w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 900 0 0 {name=l335 lab=TMR}
C {devices/lab_pin.sym} 3320 870 2 0 {name=l336 lab=SRST}
C {devices/lab_pin.sym} 3320 900 2 0 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 3320 930 2 0 {name=l338 lab=VSS}
T {strong, so SRST falls near 0.75 V of TMR at ss_cold, about half the hold's threshold} 3380 880 0 0 0.2 0.2 {}
T {The rectifier's servo is reset while SRST is high and then nulls the DC at ZR for the rest of the hold, so an output offset cannot reach the arm detector at the release} 3200 1000 0 0 0.2 0.2 {}
C {devices/opin.sym} 3500 820 0 0 {name=p12 lab=SRST}

T {Arm timeout after the release} 3200 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1300 0 0 {name=MT2 w=1u l=52u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 1300 0 0 {name=l361 lab=BIASOK}
C {devices/lab_pin.sym} 3920 1270 2 0 {name=l362 lab=VDD}
C {devices/lab_pin.sym} 3920 1300 2 0 {name=l363 lab=VDD}
C {devices/lab_pin.sym} 3920 1330 2 0 {name=l364 lab=TMR2}
T {0.15 of MT, 4 nA at code 4} 3980 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1460 0 0 {name=CT2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1430 2 0 {name=l365 lab=TMR2}
C {devices/lab_pin.sym} 3900 1490 2 0 {name=l366 lab=VSS}
T {0.6 pF, BOFF falls about one hold after the release, the timeout about 2.7 holds after it} 3980 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1600 0 0 {name=MT2R w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 1600 0 0 {name=l367 lab=HOLD}
C {devices/lab_pin.sym} 3920 1570 2 0 {name=l368 lab=TMR2}
C {devices/lab_pin.sym} 3920 1600 2 0 {name=l369 lab=VSS}
C {devices/lab_pin.sym} 3920 1630 2 0 {name=l370 lab=VSS}
T {empties TMR2 during every hold, so the timeout counts from the release} 3980 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1300 0 0 {name=MTHP w=0.5u l=19u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 1300 0 0 {name=l341 lab=TMR2}
C {devices/lab_pin.sym} 3320 1270 2 0 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 3320 1300 2 0 {name=l343 lab=VDD}
C {devices/lab_pin.sym} 3320 1330 2 0 {name=l344 lab=TMRL}
T {weak, so TMRL falls near 1.5 V of TMR2, about 2.7 holds after the release at every code: well after the arm of a start that grows, and early enough that a start held under the arm level still settles in time} 3380 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1400 0 0 {name=MTHN w=0.5u l=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 1400 0 0 {name=l345 lab=TMR2}
C {devices/lab_pin.sym} 3320 1370 2 0 {name=l346 lab=TMRL}
C {devices/lab_pin.sym} 3320 1400 2 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 3320 1430 2 0 {name=l348 lab=VSS}
T {weak, under 2 uA while TMR2 ramps through} 3380 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1520 0 0 {name=MC3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 1520 0 0 {name=l349 lab=TMRL}
C {devices/lab_pin.sym} 3320 1490 2 0 {name=l350 lab=CL}
C {devices/lab_pin.sym} 3320 1520 2 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 3320 1550 2 0 {name=l352 lab=LVL}
T {in series with MC2: opens the clamp without arming, so the integral path lowers a start trim that lies above the critical tail, and the amplitude-lost watchdog stays off until a real arm} 3380 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=ML3 w=0.5u l=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l903 lab=BIASOK}
C {devices/lab_pin.sym} 4420 -30 2 0 {name=l904 lab=VDD}
C {devices/lab_pin.sym} 4420 0 2 0 {name=l905 lab=VDD}
C {devices/lab_pin.sym} 4420 30 2 0 {name=l906 lab=L3}
T {0.04 BIASOK, 9.5 nA at code 15, makes up the 6 mV that the doubled rectifier bias adds to the settled trim} 4480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 160 0 0 {name=MLS3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 160 0 0 {name=l907 lab=CODE3}
C {devices/lab_pin.sym} 4420 130 2 0 {name=l908 lab=L3}
C {devices/lab_pin.sym} 4420 160 2 0 {name=l909 lab=VSS}
C {devices/lab_pin.sym} 4420 190 2 0 {name=l910 lab=LVL}
T {switch} 4480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 460 0 0 {name=MEP w=0.5u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 460 0 0 {name=l911 lab=BIASOK}
C {devices/lab_pin.sym} 4420 430 2 0 {name=l912 lab=VDD}
C {devices/lab_pin.sym} 4420 460 2 0 {name=l913 lab=VDD}
C {devices/lab_pin.sym} 4420 490 2 0 {name=l914 lab=BOFF}
T {weak source, 15 nA at code 15} 4480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 620 0 0 {name=MEN w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 620 0 0 {name=l915 lab=TMR2}
C {devices/lab_pin.sym} 4420 590 2 0 {name=l916 lab=BOFF}
C {devices/lab_pin.sym} 4420 620 2 0 {name=l917 lab=VSS}
C {devices/lab_pin.sym} 4420 650 2 0 {name=l918 lab=VSS}
T {pulls BOFF low once TMR2 passes about 0.6 V, about one hold after the release; TMR2 is empty in every hold} 4480 600 0 0 0.2 0.2 {}
T {Start level at codes 8 to 15} 4300 -200 0 0 0.3 0.3 {}
T {Boost enable} 4300 320 0 0 0.3 0.3 {}
C {devices/ipin.sym} 4200 820 0 0 {name=p13 lab=CODE3}
C {devices/opin.sym} 4600 820 0 0 {name=p14 lab=BOFF}
