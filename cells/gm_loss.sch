v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
gm_loss.sch   Loss transconductor with PMOS mirror load
==================================================} -460 -620 0 0 0.4 0.4 {}
N -160 -400 0 -400 {}
N 0 -400 240 -400 {}
N 0 -400 0 -330 {}
N 240 -400 240 -330 {}
N 0 -300 -60 -300 {}
N 240 -300 300 -300 {}
N 40 -300 120 -300 {}
N 120 -300 200 -300 {}
N 120 -300 120 -240 {}
N 0 -240 70 -240 {}
N 70 -240 120 -240 {}
N 0 -270 0 -240 {}
N 0 -240 0 -170 {}
N 240 -270 240 -220 {}
N 240 -220 240 -170 {}
N 240 -220 420 -220 {}
N -160 -140 -40 -140 {}
N 280 -140 420 -140 {}
N 0 -140 60 -140 {}
N 240 -140 180 -140 {}
N 0 -110 0 -80 {}
N 240 -110 240 -80 {}
N 0 -80 120 -80 {}
N 120 -80 240 -80 {}
N 120 -80 120 -40 {}
N -160 -40 120 -40 {}
C {devices/iopin.sym} -160 -400 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 20 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 420 -140 2 0 {name=p4 lab=INN}
C {devices/opin.sym} 420 -220 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -160 -40 0 0 {name=p6 lab=TAIL}

T {Mirror load} -160 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -300 0 1 {name=M3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -300 0 0 {name=p10 lab=VDD}
T {16 um2 for offset on node A} -120 -340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=M4 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -300 2 0 {name=p14 lab=VDD}
T {twin of M3} 360 -340 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 70 -240 0 0 {name=p8 lab=D1}

T {Input pair} -160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -140 0 0 {name=M1 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -140 2 0 {name=p18 lab=VSS}
T {weak inversion, Gt = Itail/(2 n UT)} -60 -120 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -140 0 1 {name=M2 w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -140 0 0 {name=p22 lab=VSS}
T {twin of M1} 320 -110 0 0 0.2 0.2 {}
