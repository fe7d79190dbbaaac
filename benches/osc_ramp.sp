* osc_ramp  whole oscillator with VMID and both bias currents rising with the supply, code 4
* ---------------------------------------------------------------------------
* osc_ramp.sp  settling after a supply ramp that the host reference and the
* bias inputs follow, as they do on a chip that powers them from one supply
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n rise=1

* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12

* 2 ms, so that the final amplitude, read over the last cycles, is taken
* after the slow rise that follows a late arm has ended; a shorter record
* reads the final value low and the settling short.
.control
save vsup#branch v(io_i) v(io_q) v(vmid0) v(xdut.a) v(xdut.cint)
tran 50n 2m 0 50n uic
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
