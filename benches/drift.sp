* drift  f0 of the whole oscillator at -40, 27 and 85 C
* ---------------------------------------------------------------------------
* drift.sp  temperature drift of f0 at code 4
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n

* Gear at reltol 1e-4, as in the osc deck: trapezoidal integration rang on
* the supply node at the arm, when it was still a latch, and stopped with a
* timestep too small.
* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12

.control
* the option must follow reset, which restores the corner's .temp
save v(io_i) v(vmid0)
set wr_singlescale
set wr_vecnames

reset
option temp=-40
tran 50n 1.2m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
wrdata drift_cold.dat iout_i

reset
option temp=27
tran 50n 1.2m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
wrdata drift_room.dat iout_i

reset
option temp=85
tran 50n 1.2m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
wrdata drift_hot.dat iout_i
.endc

.end
