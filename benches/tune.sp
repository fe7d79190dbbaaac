* tune  f0 of the whole oscillator at code 0 and code 15
* ---------------------------------------------------------------------------
* tune.sp  range of f0 and settling at the range pins
* ---------------------------------------------------------------------------

.include harness.spice
.include tail_limit.spice
.param vdd=3.3 vmid=1.65 code=0 iref=100n

* Gear at reltol 1e-4, as in the osc deck: trapezoidal integration rang on
* the supply node at the arm, when it was still a latch, and stopped with a
* timestep too small.
* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12

* Loss pair on a forced tail, beside the oscillator, for the loss
* conductance against the tail: two copies with node A 0.5 mV either side
* of VMID on one tail current, ramped through the code 0 run. A DC sweep
* would need the operating point of the whole deck, which fails at ss_cold;
* the ramp is slow enough that the pair follows it statically.
VDDG  vddg  0     {vdd}
VMG   vmg   0     {vmid}
ITG   tgs   0     pwl(0 0 100u 0 2.1m 8u)
VTG   tailgp tgs  0
FTGN  tailgn 0    VTG 1
XLGP  vddg 0 vmg agp agp tailgp gm_loss
XLGN  vddg 0 vmg agn agn tailgn gm_loss
VAGP  agp   0     {vmid+0.5m}
VAGN  agn   0     {vmid-0.5m}

.control
save v(io_i) v(io_q) v(vmid0) @n.xdut.xamp.xmto.nsg13_hv_nmos[ids] i(vtll)
save i(vtg) i(vagp) i(vagn)
set wr_singlescale
set wr_vecnames

* The loss tail of the oscillator is read at its sink MTO, and the largest
* tail from the copy of the loop blocks held at their limit.

* code 0
* The first step follows tstep; at 100n the extracted core at ff_hot stopped
* on node vdd 1 ns into the run, so code 0 keeps the 50n of the osc deck.
* The run is 2.1 ms long so that 150 cycles of settling and the settled
* window after them fit at 92.6 kHz (ss_cold).
alterparam code=0
reset
tran 50n 2.1m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
let iout_q = (v(io_q) - v(vmid0))/1k
let itail = @n.xdut.xamp.xmto.nsg13_hv_nmos[ids]
let itail_max = -i(vtll)
wrdata tune_lo.dat iout_i iout_q itail itail_max
let itail_g = i(vtg)
let gloss = (i(vagn) - i(vagp))/1m
wrdata tail_g.dat itail_g gloss

* code 15
alterparam code=15
reset
tran 25n 0.8m 0 25n uic
let iout_i = (v(io_i) - v(vmid0))/1k
let iout_q = (v(io_q) - v(vmid0))/1k
let itail = @n.xdut.xamp.xmto.nsg13_hv_nmos[ids]
let itail_max = -i(vtll)
wrdata tune_hi.dat iout_i iout_q itail itail_max
.endc

.end
