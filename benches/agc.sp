* agc  amplitude loop step response to a 10% step of IREF
* ---------------------------------------------------------------------------
* agc.sp  overshoot of the amplitude after a reference step
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n tiref=1.2m kiref=1.1

* Gear at reltol 1e-4, as in the osc deck: trapezoidal integration rang on
* the supply node at the arm, when it was still a latch, and stopped with a
* timestep too small.
* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(io_i) v(vmid0) v(xdut.cint)
tran 50n 2.4m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
let v_cint = v(xdut.cint)
set wr_singlescale
set wr_vecnames
wrdata agc.dat iout_i v_cint
.endc

.end
