* cellheadroom  margin above saturation of the Y-stack sources of the core
* ---------------------------------------------------------------------------
* cellheadroom.sp  VDS less VDSsat in exccii_a and exccii_b, operating point
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65 code=4
.include bias_inputs.spice

* The whole-circuit headroom deck runs on the extracted core, whose devices are
* renumbered, so the core's own sources are taken here on the cells alone. Nodes
* A and B sit at VMID, where the settled oscillation centres them (within 15 mV).
VB    b     0     dc {vmid}
VA    a     0     dc {vmid}

XC1   vdd 0 ibn1 ibp1 b vmid a z2n ioq exccii_a
XC2   vdd 0 ibn2 ibp2 b vmid vmid a ioi zr exccii_b
VZ2N  z2n   b     0
VIOQ  ioq   vmid  0
VIOI  ioi   vmid  0
VZR   zr    vmid  0

* loads of the other bias outputs, as in the top level
XLR   ibr ibr 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLFF  iff iff 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLBI  ibi ibi vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
XLOK  biasok biasok vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

.control
op
let hr_xc1_top = (abs(@n.xc1.xmpt.nsg13_hv_pmos[vds]) - abs(@n.xc1.xmpt.nsg13_hv_pmos[vdss]))*1000
let hr_xc1_bot = (abs(@n.xc1.xmnt.nsg13_hv_nmos[vds]) - abs(@n.xc1.xmnt.nsg13_hv_nmos[vdss]))*1000
let hr_xc2_top = (abs(@n.xc2.xmpt.nsg13_hv_pmos[vds]) - abs(@n.xc2.xmpt.nsg13_hv_pmos[vdss]))*1000
let hr_xc2_bot = (abs(@n.xc2.xmnt.nsg13_hv_nmos[vds]) - abs(@n.xc2.xmnt.nsg13_hv_nmos[vdss]))*1000
let margins = vector(4)
let margins[0] = hr_xc1_top
let margins[1] = hr_xc1_bot
let margins[2] = hr_xc2_top
let margins[3] = hr_xc2_bot
let cell_headroom_min_mv = vecmin(margins)
print cell_headroom_min_mv
.endc

.end
