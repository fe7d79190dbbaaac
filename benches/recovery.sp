* recovery  core kicked to either rail and a VMID step
* ---------------------------------------------------------------------------
* recovery.sp  return of the oscillation after disturbances
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n tvmid=2.2m dvmid=0.1

* node A pulled to VDD at 1.0 ms and to VSS at 1.6 ms, 2 us each through 1 kohm
VKH   kickh 0 pwl(0 0 1.0m 0 1.0001m 1 1.0021m 1 1.0022m 0)
VKL   kickl 0 pwl(0 0 1.6m 0 1.6001m 1 1.6021m 1 1.6022m 0)
SKH   vdd xdut.a kickh 0 kick
SKL   xdut.a 0 kickl 0 kick
.model kick sw vt=0.5 vh=0.1 ron=1k roff=1e13

.options method=gear

.control
save v(io_i) v(vmid0)
tran 50n 2.8m 0 50n uic
let iout_i = (v(io_i) - v(vmid0))/1k
set wr_singlescale
set wr_vecnames
wrdata recovery.dat iout_i
.endc

.end
