* model_core  admittance matrix of the drawn core at nodes A and B
* ---------------------------------------------------------------------------
* model_core.sp  AC of the core with its loads, A and B driven in turn
* ---------------------------------------------------------------------------

.param drive_a=1 drive_b=0
.include bias_inputs.spice

* bias outputs into their next stages, as in the top level
XLFF  iff iff 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLBI  ibi ibi vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
XLOK  biasok biasok vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

XCORE vdd 0 vmid ibn1 ibp1 ibn2 ibp2 a b ioq ioi zr core

* loss pair with its tail off, for its gate load on A
XLOSS vdd 0 vmid a a tail gm_loss
RTAIL tail  0     1g

* rectifier and the integrator's input diode
XR    vdd 0 ibr zr irect 0 rectifier
VRECT irectm irect 0
XLR   irectm irectm vdd vdd sg13_hv_pmos w=50u l=5u ng=1 m=1

* wire loads of the top level
XWA   a     0     cparasitic C=15f
XWB   b     0     cparasitic C=15f
XWZR  zr    0     cparasitic C=15f
XWIOI ioi   0     cparasitic C=25f
XWIOQ ioq   0     cparasitic C=25f

* outputs into the host load, 1 kohm and 2 pF to VMID
VIOI  ioi   ioil  0
RLI   ioil  vmid0 1k
CLI   ioi   0     2p
VIOQ  ioq   ioql  0
RLQ   ioql  vmid0 1k
CLQ   ioq   0     2p

VA    a     0     dc {vmid} ac {drive_a}
VB    b     0     dc {vmid} ac {drive_b}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 20k 2meg
let ya_re = real(-i(va))
let ya_im = imag(-i(va))
let yb_re = real(-i(vb))
let yb_im = imag(-i(vb))
let ii_re = real(i(vioi))
let ii_im = imag(i(vioi))
let iq_re = real(i(vioq))
let iq_im = imag(i(vioq))
wrdata core_a.dat ya_re ya_im yb_re yb_im ii_re ii_im iq_re iq_im
alterparam drive_a=0
alterparam drive_b=1
reset
ac dec 20 20k 2meg
let ya_re = real(-i(va))
let ya_im = imag(-i(va))
let yb_re = real(-i(vb))
let yb_im = imag(-i(vb))
let ii_re = real(i(vioi))
let ii_im = imag(i(vioi))
let iq_re = real(i(vioq))
let iq_im = imag(i(vioq))
wrdata core_b.dat ya_re ya_im yb_re yb_im ii_re ii_im iq_re iq_im
.endc

.end
