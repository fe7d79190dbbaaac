* recovery  core kicked to either rail, a VMID step, a pull on IRECT and an IREF dip
* ---------------------------------------------------------------------------
* recovery.sp  return of the oscillation after disturbances
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n

* ---------------------------------------------------------------------------
* Event times
* ---------------------------------------------------------------------------
* Each stretch must hold a whole restart: the hold, which scales as
* 1/(4 + code), then up to about 350 us of settling at code 15. A VMID step
* can stop the oscillation without tripping a watchdog on A, B or PF; the
* amplitude-lost watchdog then restarts it once the filter node has decayed,
* and the IREF dip holds the loop at its largest tail, so both stretches are
* 200 us longer. The times are whole microseconds and are written to
* recovery_events.dat for the measurement.
.param span   = {1u*floor((350u + 2m/(4+code))/1u)}
.param late   = 200u
.param dip    = {1u*floor(2.4m/(4+code)/1u)}
.param tkickh = {span}
.param tkickl = {2*span}
.param tvmid  = {3*span}                dvmid=0.1
.param tpull  = {4*span + late}
.param tiref  = {5*span + late}         kiref=0.1   tiref2={tiref + dip}
.param tstop  = {6*span + 2*late + dip}
.param tstep  = {code > 8 ? 25n : 50n}

* ---------------------------------------------------------------------------
* Disturbances
* ---------------------------------------------------------------------------
* Node A is pulled to VDD and to VSS for 2 us each through 1 kohm, which
* trips the node watchdog. Gear with reltol 1e-4 is needed at ff_hot, where
* the default stops on a timestep too small at the pull to VSS.
VKH   kickh 0 pwl(0 0 {tkickh} 0 {tkickh+0.5u} 1 {tkickh+2.5u} 1 {tkickh+3u} 0)
VKL   kickl 0 pwl(0 0 {tkickl} 0 {tkickl+0.5u} 1 {tkickl+2.5u} 1 {tkickl+3u} 0)
BKH   vdd    xdut.a i=v(kickh)*(v(vdd)-v(xdut.a))/1k
BKL   xdut.a 0      i=v(kickl)*v(xdut.a)/1k

* IRECT is pulled by 20 uA for 40 us, which the amplitude loop takes for a
* rectified current of 200 IREF. A and B stay near VMID, so only the
* filter-node watchdog can trip.
VPL   pull  0 pwl(0 0 {tpull} 0 {tpull+0.5u} 1 {tpull+40u} 1 {tpull+40.5u} 0)
BPL   xdut.irect 0  i=v(pull)*20u

* IREF falls to a tenth for the dip time (300 us at code 4), which drives
* the loop to its largest tail, and then returns.

* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tkickh={tkickh}
.csparam tkickl={tkickl}
.csparam tvmid={tvmid}
.csparam tpull={tpull}
.csparam tiref={tiref}

.control
echo "kick_vdd   $&tkickh" > recovery_events.dat
echo "kick_vss   $&tkickl" >> recovery_events.dat
echo "vmid_step  $&tvmid" >> recovery_events.dat
echo "irect_pull $&tpull" >> recovery_events.dat
echo "iref_dip   $&tiref" >> recovery_events.dat

save v(io_i) v(vmid0) v(xdut.hold) v(xdut.tmr) v(xdut.cint)
tran $&tstep $&tstop 0 $&tstep uic
let iout_i = (v(io_i) - v(vmid0))/1k
let v_hold = v(xdut.hold)
let v_tmr = v(xdut.tmr)
let v_cint = v(xdut.cint)
set wr_singlescale
set wr_vecnames
wrdata recovery.dat iout_i v_hold v_tmr v_cint
.endc

.end
