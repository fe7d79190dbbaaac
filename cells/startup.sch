v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
startup.sch   Start-up hold, release timer and seed of A
==================================================} -600 -420 0 0 0.4 0.4 {}

T {Ports} -600 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 80 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} -560 120 0 0 {name=p4 lab=A}
C {devices/iopin.sym} -560 160 0 0 {name=p5 lab=B}
C {devices/iopin.sym} -560 200 0 0 {name=p6 lab=CINT}
C {devices/ipin.sym} -560 240 0 0 {name=p7 lab=BIASOK}
C {devices/iopin.sym} -560 280 0 0 {name=p8 lab=ARM}
C {devices/opin.sym} -560 320 0 0 {name=p9 lab=HOLD}
C {devices/iopin.sym} -560 360 0 0 {name=p10 lab=TMR}

T {Bias current in} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=BIASOK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BIASOK}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {100 nA at code 4} 170 -20 0 0 0.2 0.2 {}

T {Start level of C_int, replica of the trim device} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=ML w=10u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 2 0 {name=l5 lab=LVL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=BIASOK}
C {devices/lab_pin.sym} 20 270 2 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 300 2 0 {name=l8 lab=VDD}
T {2.5 x BIASOK: start trim 250 nA at code 4, under the 4 Ib limit; a start at the limit killed code 15 at ff_hot and 13 of 30 mismatch samples} 170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MLR w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 2 0 {name=l9 lab=LVL}
C {devices/lab_pin.sym} 680 300 0 0 {name=l10 lab=LVL}
C {devices/lab_pin.sym} 720 330 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 300 2 0 {name=l12 lab=VSS}
T {equal to MT of amp_integrator} 870 280 0 0 0.2 0.2 {}

T {Release timer, about 30 us after the bias is up} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MT w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=l13 lab=TMR}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=BIASOK}
C {devices/lab_pin.sym} 20 570 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=l16 lab=VDD}
T {25 nA} 170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CT model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 2 0 {name=l17 lab=TMR}
C {devices/lab_pin.sym} 700 630 2 0 {name=l18 lab=VSS}
T {2.4 pF, release about 50 us after the ramp, once C_int is at its level} 870 580 0 0 0.2 0.2 {}

T {Release logic} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MI1P w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 2 0 {name=l19 lab=HOLD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l20 lab=TMR}
C {devices/lab_pin.sym} 20 870 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 900 2 0 {name=l22 lab=VDD}
T {small, the slow edge costs little} 170 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MI1N w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 870 2 0 {name=l23 lab=HOLD}
C {devices/lab_pin.sym} 680 900 0 0 {name=l24 lab=TMR}
C {devices/lab_pin.sym} 720 930 2 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 720 900 2 0 {name=l26 lab=VSS}
T {small, as MI1P} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=MI2P w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 2 0 {name=l27 lab=HOLDN}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l28 lab=HOLD}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1420 900 2 0 {name=l30 lab=VDD}
T {small, as MI1P} 1570 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MI2N w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 2 0 {name=l31 lab=HOLDN}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l32 lab=HOLD}
C {devices/lab_pin.sym} 2120 930 2 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l34 lab=VSS}
T {small, as MI1P} 2270 880 0 0 0.2 0.2 {}

T {Holds, transmission gates near VMID} 0 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MAN w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l35 lab=A}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l36 lab=HOLD}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l37 lab=VMID}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l38 lab=VSS}
T {hold switch on A} 170 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=MAP w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l39 lab=A}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l40 lab=HOLDN}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l41 lab=VMID}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l42 lab=VDD}
T {twin of MAN} 870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MBN w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l43 lab=B}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l44 lab=HOLD}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l45 lab=VMID}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l46 lab=VSS}
T {hold switch on B} 1570 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MBP w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l47 lab=B}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l48 lab=HOLDN}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l49 lab=VMID}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l50 lab=VDD}
T {twin of MBN} 2270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MC w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l51 lab=CINT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l52 lab=HOLD}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l53 lab=LVL}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l54 lab=VSS}
T {C_int sits low, NMOS alone passes it} 170 1480 0 0 0.2 0.2 {}

T {Seed, HOLD falls 3.3 V and steps A by about 3 mV} 0 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CS model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 2 0 {name=l55 lab=A}
C {devices/lab_pin.sym} 0 1830 2 0 {name=l56 lab=HOLD}
T {14 fF against 13.2 pF} 170 1780 0 0 0.2 0.2 {}

T {Watchdog, restarts the hold when A or B runs to a rail} 0 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MWP w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l200 lab=A}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l201 lab=VMID}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l202 lab=WD}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l203 lab=A}
T {on when A is 0.6 V above VMID} 170 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2100 0 0 {name=MWN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 2 0 {name=l204 lab=WDP}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l205 lab=VMID}
C {devices/lab_pin.sym} 720 2130 2 0 {name=l206 lab=A}
C {devices/lab_pin.sym} 720 2100 2 0 {name=l207 lab=VSS}
T {on when A is 0.9 V below VMID} 870 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MWPB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 2 0 {name=l208 lab=B}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l209 lab=VMID}
C {devices/lab_pin.sym} 1420 2130 2 0 {name=l210 lab=WD}
C {devices/lab_pin.sym} 1420 2100 2 0 {name=l211 lab=B}
T {as MWP, for node B} 1570 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=MWNB w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2070 2 0 {name=l212 lab=WDP}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l213 lab=VMID}
C {devices/lab_pin.sym} 2120 2130 2 0 {name=l214 lab=B}
C {devices/lab_pin.sym} 2120 2100 2 0 {name=l215 lab=VSS}
T {as MWN, for node B} 2270 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MWPD w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l217 lab=WDP}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l218 lab=WDP}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l219 lab=VDD}
T {turns the low detector} 170 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2400 0 0 {name=MWPC w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 2 0 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l221 lab=WDP}
C {devices/lab_pin.sym} 720 2430 2 0 {name=l222 lab=WD}
C {devices/lab_pin.sym} 720 2400 2 0 {name=l223 lab=VDD}
T {1:1} 870 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MWD w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 2 0 {name=l224 lab=WD}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l225 lab=WD}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1420 2400 2 0 {name=l227 lab=VSS}
T {sum of both detectors} 1570 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=MWR w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l228 lab=TMR}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l229 lab=WD}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l231 lab=VSS}
T {x4, empties the timer} 2270 2380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MC2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l260 lab=CINT}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l261 lab=ARM}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l262 lab=LVL}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l263 lab=VSS}
T {C_int back to its start level while the amplitude is under 0.7 of its target, so a dead oscillation restarts} 870 1480 0 0 0.2 0.2 {}

T {Arm reset during the hold} 0 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3100 0 0 {name=MAR w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 2 0 {name=l902a lab=VDD}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l902b lab=HOLDN}
C {devices/lab_pin.sym} 20 3130 2 0 {name=l902c lab=ARM}
C {devices/lab_pin.sym} 20 3100 2 0 {name=l902d lab=VDD}
T {returns ARM to its disarmed state while HOLD is high} 170 3080 0 0 0.2 0.2 {}