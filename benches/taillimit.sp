* taillimit  largest net tail of the amplitude loop against the DC-stability bound
* ---------------------------------------------------------------------------
* taillimit.sp  loss pair at the largest tail, Z1N gain and X1 conductance
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65 code=0 iref=100n
.include bias_inputs.spice
.include tail_limit.spice

* exccii_b on the bias mirror, X1 driven about VMID, outputs into VMID
VIB   ibn1  ibnc  0
XC    vdd 0 ibnc ibp1 vmid x1 x2 z1n ioi zr exccii_b
VX1   x1    vmid  0
VX2   x2    vmid  0
VZ1   z1n   vmid  0
VIO   ioi   vmid  0
VZR   zr    vmid  0

* the other bias outputs into their next stages' diodes
XLN2  ibn2 ibn2 0 0 sg13_hv_nmos w=8u l=8u ng=1 m=1
XLP2  ibp2 ibp2 vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=1
XLFF  iff iff 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLBI  ibi ibi vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
XLBR0 ibr ibr 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLOK0 biasok biasok vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames

* largest tail, and the loss conductance at node A there
dc VAL 1.649 1.651 0.002
let itail = i(vtll)
let iloss = i(val)
wrdata limit.dat itail iloss

* X1 conductance and Z1N gain of exccii_b
dc VX1 -2m 2m 1m
let ix1 = i(vx1)
let iz1 = i(vz1)
let ib = i(vib)
wrdata xport.dat ix1 iz1 ib
.endc

.end
