v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
gm_loss.sch   Loss transconductor with PMOS mirror load
==================================================} -460 -620 0 0 0.4 0.4 {}
T {Ports} -460 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -300 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 -260 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -420 -220 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -420 -180 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -420 -140 0 0 {name=p6 lab=TAIL}

T {Mirror load} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=p7 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p8 lab=D1}
C {devices/lab_pin.sym} 20 -270 2 0 {name=p9 lab=D1}
C {devices/lab_pin.sym} 20 -300 2 0 {name=p10 lab=VDD}
T {16 um2 for offset on node A} 170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M4 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 2 0 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 680 -300 0 0 {name=p12 lab=D1}
C {devices/lab_pin.sym} 720 -270 2 0 {name=p13 lab=OUT}
C {devices/lab_pin.sym} 720 -300 2 0 {name=p14 lab=VDD}
T {twin of M3} 870 -320 0 0 0.2 0.2 {}

T {Input pair} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M1 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=p15 lab=D1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=p16 lab=INP}
C {devices/lab_pin.sym} 20 -10 2 0 {name=p17 lab=TAIL}
C {devices/lab_pin.sym} 20 -40 2 0 {name=p18 lab=VSS}
T {weak inversion, Gt = Itail/(2 n UT)} 170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=M2 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 2 0 {name=p19 lab=OUT}
C {devices/lab_pin.sym} 680 -40 0 0 {name=p20 lab=INN}
C {devices/lab_pin.sym} 720 -10 2 0 {name=p21 lab=TAIL}
C {devices/lab_pin.sym} 720 -40 2 0 {name=p22 lab=VSS}
T {twin of M1} 870 -60 0 0 0.2 0.2 {}
