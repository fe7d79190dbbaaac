* osc_hi  whole oscillator from a supply ramp, code 15
* ---------------------------------------------------------------------------
* osc_hi.sp  start-up and settled figures at the highest code
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=15 iref=100n

* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12

* 0.8 ms holds 150 cycles of settling and the analysis window after them at
* the lowest f0 of code 15 (about 600 kHz at ss_cold).
.control
save vsup#branch v(io_i) v(io_q) v(vmid0) v(xdut.a) v(xdut.cint)
tran 25n 0.8m 0 25n uic
let iout_i = (v(io_i) - v(vmid0))/1k
let iout_q = (v(io_q) - v(vmid0))/1k
let idd = -vsup#branch
let v_a = v(xdut.a)
let v_cint = v(xdut.cint)
set wr_singlescale
set wr_vecnames
wrdata osc.dat iout_i iout_q idd v_a v_cint
.endc

.end
