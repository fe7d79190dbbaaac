* pathphase  phase of the I path against the equalized Q path
* ---------------------------------------------------------------------------
* pathphase.sp  quadrature error of the output paths, AC at 200 kHz
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65 code=4
.include bias_inputs.spice

* node B driven, node A held, as the core sees them at the mean point
VB    b     0     dc {vmid} ac 1
VA    a     0     dc {vmid}

XC1   vdd 0 ibn1 ibp1 b vmid a z2n ioq exccii_a
XC2   vdd 0 ibn2 ibp2 b vmid vmid a ioi zr exccii_b
VZ2N  z2n   b     0
VIOQ  ioq   vmid  0
VIOI  ioi   vmid  0
XR    vdd 0 ibr zr irect 0 rectifier

* loads of the other bias outputs, as in the top level
VRECT irectm irect 0
XLR   irectm irectm vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XLFF  iff iff 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLBI  ibi ibi vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
XLOK  biasok biasok vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

.control
ac lin 1 200k 200k
* the I output against node B, the Q output against the current into C2
let phase_i = ph(i(vioi)/v(b))
let phase_q = ph(i(vioq)/i(vz2n))
let d = (phase_q - phase_i)*180/pi
let path_err_deg = d - 360*floor((d + 180)/360)
print path_err_deg
.endc

.end
