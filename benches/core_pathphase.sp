* pathphase  phase of the I path against the equalized Q path, core alone
* ---------------------------------------------------------------------------
* core_pathphase.sp  quadrature error of the core's output paths at 200 kHz
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65

VDD   vdd   0     {vdd}
VMID  vmid  0     {vmid}

* cell bias, 200 nA PTAT through 1 Gohm and 1 pF
BN1   vdd   ibn1  i=200n*(temper+273.15)/300.15
RN1   vdd   ibn1  1g
CN1   vdd   ibn1  1p
BN2   vdd   ibn2  i=200n*(temper+273.15)/300.15
RN2   vdd   ibn2  1g
CN2   vdd   ibn2  1p
BP1   ibp1  0     i=200n*(temper+273.15)/300.15
RP1   ibp1  0     1g
CP1   ibp1  0     1p
BP2   ibp2  0     i=200n*(temper+273.15)/300.15
RP2   ibp2  0     1g
CP2   ibp2  0     1p

* The first run drives node B with node A held and reads IO_I against v(B).
* The second drives node A with node B held: the whole current of the Z2N
* output then flows into VB, so IO_Q is read against the current into C2
* as it is in the oscillator, extracted node capacitance included.
VB    b     0     dc {vmid} ac 1
VA    a     0     dc {vmid} ac 0

XCORE vdd 0 vmid ibn1 ibp1 ibn2 ibp2 a b ioq ioi zr core
VIOQ  ioq   vmid  0
VIOI  ioi   vmid  0

* the rectifier input holds ZR near 1.2 V
VZR   zr    0     1.2

.control
ac lin 1 200k 200k
let phase_i = ph(i(vioi)/v(b))
alter @vb[acmag] = 0
alter @va[acmag] = 1
ac lin 1 200k 200k
let phase_q = ph(i(vioq)/i(vb))
let d = (phase_q - ac1.phase_i)*180/pi
let path_err_deg = d - 360*floor((d + 180)/360)
print path_err_deg
.endc

.end
