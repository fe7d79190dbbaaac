* recovery  core kicked to either rail, a VMID step and an IREF dip
* ---------------------------------------------------------------------------
* recovery.sp  return of the oscillation after disturbances
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n tvmid=2.2m dvmid=0.1
.param tiref=2.8m kiref=0.1 tiref2=3.1m

* IREF falls to a tenth for 300 us from 2.8 ms, which drives the loop to its
* largest tail, and then returns.

* node A pulled to VDD at 1.0 ms and to VSS at 1.6 ms, 2 us each through 1 kohm.
* Gear with reltol 1e-4 is needed at ff_hot, where the default stops on a
* timestep too small at the pull to VSS.
VKH   kickh 0 pwl(0 0 1.0m 0 1.0005m 1 1.0025m 1 1.003m 0)
VKL   kickl 0 pwl(0 0 1.6m 0 1.6005m 1 1.6025m 1 1.603m 0)
BKH   vdd    xdut.a i=v(kickh)*(v(vdd)-v(xdut.a))/1k
BKL   xdut.a 0      i=v(kickl)*v(xdut.a)/1k

.options method=gear reltol=1e-4

.control
save v(io_i) v(vmid0)
tran 50n 3.8m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
set wr_singlescale
set wr_vecnames
wrdata recovery.dat iout_i
.endc

.end
