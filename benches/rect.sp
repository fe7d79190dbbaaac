* rect  rectifier at its nominal input, 157 nA peak at 200 kHz
* ---------------------------------------------------------------------------
* rect.sp  error of the rectified mean
* ---------------------------------------------------------------------------

.param vdd=3.3 vmid=1.65 ipk=157n

VDD   vdd   0     {vdd}

* 6.25 nA PTAT bias, as from the bias mirror
BIB   vdd   ib    i=6.25n*(temper+273.15)/300.15
RIB   vdd   ib    1g
CIB   vdd   ib    1p

* sine input with the output impedance of a mirror
IIN   0     in    sin(0 {ipk} 200k)
RIN   in    vin0  1g
VIN0  vin0  0     1.2
CIN   in    0     50f

XR    vdd 0 ib in out 0 rectifier

* next stage: the input diode of amp_integrator
VOUT  outm  out   0
XLD   outm outm vdd vdd sg13_hv_pmos w=50u l=5u ng=1 m=1

.control
tran 20n 120u
meas tran iavg avg i(vout) from=20u to=120u
let offset_pct = (iavg/(2/pi*157n) - 1)*100
print offset_pct
.endc

.end
