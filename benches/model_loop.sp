* model_loop  loss pair, integrator and rectifier of the amplitude loop
* ---------------------------------------------------------------------------
* model_loop.sp  static and small-signal figures of the loop blocks
* ---------------------------------------------------------------------------

.param irect=100n vcint=0.8 vdiff=0 ipk=157n
.include bias_inputs.spice

* ---------------------------------------------------------------------------
* Loss pair, 300 nA tail, input swept about VMID
* ---------------------------------------------------------------------------
XL1   vdd 0 vhold lin lout ltail gm_loss
VHOLD vhold 0     {vmid}
VLIN  lin   vhold {vdiff}
VLOUT lout  vhold 0
ILT   ltail 0     300n

* ---------------------------------------------------------------------------
* Integrator with the top level's loss pair as its tail load
* ---------------------------------------------------------------------------
* BOFF low turns the start share of the fast attack off, and CODE3 low the
* start boost of codes 8 to 15, both parts of the start-up that the model
* leaves out
XAMP  vdd 0 ibi iff irect iref tail cint arm 0 wdog 0 0 amp_integrator
* With BOFF and CODE3 low, nodes of the start boost and of the start share
* of the fast attack are left high-impedance, and the DC sweeps below then
* landed on a wrong point now and then (4 of 1960 points at code 15 and tt);
* 1 Tohm from every node to ground (1 pA at 1 V) keeps them on the right one
.options rshunt=1e12
XCINT cint  0     cap_cmim w=38u l=38u m=1
IRS   irect 0     dc {irect} ac 1
IREF  vdd   iref  100n
VC    cint  0     dc {vcint} ac 0
RARM  arm   0     1g
RWD   wdog  0     1g
VTL   tail  ptail 0
XLOSS vdd 0 vmid pa pa ptail gm_loss
VPA   pa    0     {vmid}

* start-up block for its start level, held released with the core's nodes
* at VMID, so that only BIASOK and IREF set LVL
XSTART vdd 0 vmid vmid vmid 0 biasok 0 shold stmr iref ssrst code3 sboff startup
VTMR  stmr  0     {vdd}

* The timeout timer charges from a few nA, too little for gmin stepping to
* find its level at ss_cold; it sits at VDD once released.
.nodeset v(xstart.tmr2)={vdd}

* ---------------------------------------------------------------------------
* Rectifier at 200 kHz into the integrator's input diode
* ---------------------------------------------------------------------------
IIN   0     rin   sin(0 {ipk} 200k)
RIN   rin   vrin  1g
VRIN  vrin  0     1.2
CIN   rin   0     50f
XR    vdd 0 ibr rin rout 0 rectifier
VROUT routm rout  0
XLR   routm routm vdd vdd sg13_hv_pmos w=50u l=5u ng=1 m=1

* a second rectifier under a 30 nA DC step, for its DC servo, with the
* 6.25 nA PTAT bias of the bias mirror from its own source
ISTEP 0     rin2  pwl(0 0 20u 0 20.1u 30n)
RIN2  rin2  vrin  1g
CIN2  rin2  0     50f
XR2   vdd 0 ib2 rin2 rout2 0 rectifier
BIB2  vdd   ib2   i=6.25n*(temper+273.15)/300.15
RIB2  vdd   ib2   1g
CIB2  vdd   ib2   1p
VROUT2 routm2 rout2 0
XLR2  routm2 routm2 vdd vdd sg13_hv_pmos w=50u l=5u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames

* loss pair transfer
dc VLIN -150m 150m 5m
let iloss = i(vlout)
wrdata loss.dat iloss

* tail and integrator current against the rectified current and C_int
dc IRS 10n 400n 10n VC 0.3 1.5 0.025
let itail = i(vtl)
let icint = -i(vc)
let cint_v = v(cint)
wrdata integrator.dat itail icint cint_v

* proportional path, ripple filter, with C_int where the tail is a third
* of its largest and clear of the limit
dc VC 0.3 1.5 0.005
let tail_dc = -i(vtl)
let tail_op = vecmax(tail_dc)/3
meas dc vc_op find v(cint) when tail_dc=$&tail_op cross=1
alter VC dc=$&vc_op
op
let v_lvl = v(xstart.lvl)
print v_lvl
ac dec 10 100 10meg
let tail_re = real(i(vtl))
let tail_im = imag(i(vtl))
wrdata ripple.dat tail_re tail_im

* integrator capacitance
alter IRS ac=0
alter VC ac=1
ac lin 1 100k 100k
let cint_f = imag(-i(vc))/(2*pi*100k)
print cint_f

* rectified mean and the servo's answer to the DC step
tran 20n 120u
meas tran rect_avg avg i(vrout) from=20u to=120u
let iservo = i(vrout2)
wrdata servo.dat iservo
.endc

.end
