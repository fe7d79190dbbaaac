* capratio  ratio of the C1 and C2 unit arrays
* ---------------------------------------------------------------------------
* capratio.sp  C1 over C2 at 200 kHz
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65
.include ../spice/core.spice

VA    a     0     dc {vmid} ac 1
VB    b     0     dc {vmid} ac 1
XC1   a     0     c1_array
XC2   b     0     c2_array
* the supply is not used by the arrays; it keeps the corner's vdd visible
VDD   vdd   0     {vdd}
RDD   vdd   0     1meg

.control
ac lin 1 200k 200k
let c1_over_c2 = mag(i(va))/mag(i(vb))
print c1_over_c2
.endc

.end
