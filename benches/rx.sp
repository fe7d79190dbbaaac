* rx  X resistance of exccii_b with the bias mirror, code 4
* ---------------------------------------------------------------------------
* rx.sp  X resistance, bias mirror included
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65 code=4
.include bias_inputs.spice

* ammeter on the cell's bias, the other outputs into their next stages' diodes
VIB   ibn1  ibnc  0
XLN2  ibn2 ibn2 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
XLP2  ibp2 ibp2 vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=1
XLFF  iff iff 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLBI  ibi ibi vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
XLBR  ibr ibr 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLOK  biasok biasok vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

XC    vdd 0 ibnc ibp1 vmid x1 x2 z1n ioi zr exccii_b
VX1   x1    vmid  0
VX2   x2    vmid  0
VZ1   z1n   vmid  0
VIO   ioi   vmid  0
VZR   zr    vmid  0

.control
dc VX1 -2m 2m 1m
let rx_kohm = 4m/abs(i(vx1)[4] - i(vx1)[0])/1k
let ib_na = i(vib)[2]*1e9
let rx_ib_ut = rx_kohm*1k*i(vib)[2]/v(ut)[2]
let z1n_gain = (i(vz1)[4] - i(vz1)[0])/(i(vx1)[4] - i(vx1)[0])
print rx_kohm ib_na rx_ib_ut z1n_gain
.endc

.end
