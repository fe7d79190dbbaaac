* headroom  margin above saturation of every bias source
* ---------------------------------------------------------------------------
* headroom.sp  VDS less VDSsat of the bias sources, settled cycles
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n

* Gear at reltol 1e-4, as in the osc deck: trapezoidal integration rang on
* the supply node at the arm, when it was still a latch, and stopped with a
* timestep too small.
* 1 Tohm from every node to ground (1 pA at 1 V) keeps ngspice from stopping
* with 'timestep too small', as it did in the recovery run at ss_cold, code 0
.options method=gear reltol=1e-4 rshunt=1e12

* The core is extracted here and its devices are renumbered, so the Y-stack
* sources of the cells are taken in the cellheadroom deck.
* The margins are taken as the minimum over the last 100 us (about 20 cycles)
* of a 700 us run, well after the start-up has settled at every corner. The
* points before 600 us are lifted out of the minimum by adding 1e6 mV.

.control
save @n.xdut.xbias.xmpn1.nsg13_hv_pmos[vds] @n.xdut.xbias.xmpn1.nsg13_hv_pmos[vdss]
save @n.xdut.xbias.xmpn2.nsg13_hv_pmos[vds] @n.xdut.xbias.xmpn2.nsg13_hv_pmos[vdss]
save @n.xdut.xbias.xmnp1.nsg13_hv_nmos[vds] @n.xdut.xbias.xmnp1.nsg13_hv_nmos[vdss]
save @n.xdut.xbias.xmnp2.nsg13_hv_nmos[vds] @n.xdut.xbias.xmnp2.nsg13_hv_nmos[vdss]
save @n.xdut.xbias.xmff.nsg13_hv_pmos[vds] @n.xdut.xbias.xmff.nsg13_hv_pmos[vdss]
save @n.xdut.xbias.xmoff.nsg13_hv_nmos[vds] @n.xdut.xbias.xmoff.nsg13_hv_nmos[vdss]
save @n.xdut.xbias.xmr3.nsg13_hv_pmos[vds] @n.xdut.xbias.xmr3.nsg13_hv_pmos[vdss]
save @n.xdut.xbias.xmf.nsg13_hv_nmos[vds] @n.xdut.xbias.xmf.nsg13_hv_nmos[vdss]
save @n.xdut.xrect.xmps.nsg13_hv_pmos[vds] @n.xdut.xrect.xmps.nsg13_hv_pmos[vdss]
save @n.xdut.xrect.xmst.nsg13_hv_nmos[vds] @n.xdut.xrect.xmst.nsg13_hv_nmos[vdss]
save @n.xdut.xrect.xmrf1.nsg13_hv_pmos[vds] @n.xdut.xrect.xmrf1.nsg13_hv_pmos[vdss]
save @n.xdut.xamp.xmo2.nsg13_hv_pmos[vds] @n.xdut.xamp.xmo2.nsg13_hv_pmos[vdss]
save @n.xdut.xamp.xmfo.nsg13_hv_nmos[vds] @n.xdut.xamp.xmfo.nsg13_hv_nmos[vdss]
save @n.xdut.xamp.xmoq.nsg13_hv_pmos[vds] @n.xdut.xamp.xmoq.nsg13_hv_pmos[vdss]
save @n.xdut.xamp.xmto.nsg13_hv_nmos[vds] @n.xdut.xamp.xmto.nsg13_hv_nmos[vdss]
tran 50n 700u 0 50n uic
* bias mirror outputs
let hr_ibn1 = (abs(@n.xdut.xbias.xmpn1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmpn1.nsg13_hv_pmos[vdss]))*1000
let hr_ibn1_mv = vecmin(hr_ibn1 + 1e6*(time lt 600u))
let hr_ibn2 = (abs(@n.xdut.xbias.xmpn2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmpn2.nsg13_hv_pmos[vdss]))*1000
let hr_ibn2_mv = vecmin(hr_ibn2 + 1e6*(time lt 600u))
let hr_ibp1 = (abs(@n.xdut.xbias.xmnp1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmnp1.nsg13_hv_nmos[vdss]))*1000
let hr_ibp1_mv = vecmin(hr_ibp1 + 1e6*(time lt 600u))
let hr_ibp2 = (abs(@n.xdut.xbias.xmnp2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmnp2.nsg13_hv_nmos[vdss]))*1000
let hr_ibp2_mv = vecmin(hr_ibp2 + 1e6*(time lt 600u))
let hr_iff = (abs(@n.xdut.xbias.xmff.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmff.nsg13_hv_pmos[vdss]))*1000
let hr_iff_mv = vecmin(hr_iff + 1e6*(time lt 600u))
let hr_ibi = (abs(@n.xdut.xbias.xmoff.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmoff.nsg13_hv_nmos[vdss]))*1000
let hr_ibi_mv = vecmin(hr_ibi + 1e6*(time lt 600u))
let hr_ibr = (abs(@n.xdut.xbias.xmr3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmr3.nsg13_hv_pmos[vdss]))*1000
let hr_ibr_mv = vecmin(hr_ibr + 1e6*(time lt 600u))
let hr_sum = (abs(@n.xdut.xbias.xmf.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmf.nsg13_hv_nmos[vdss]))*1000
let hr_sum_mv = vecmin(hr_sum + 1e6*(time lt 600u))
* loop sources
let hr_rect = (abs(@n.xdut.xrect.xmps.nsg13_hv_pmos[vds]) - abs(@n.xdut.xrect.xmps.nsg13_hv_pmos[vdss]))*1000
let hr_rect_mv = vecmin(hr_rect + 1e6*(time lt 600u))
let hr_servo = (abs(@n.xdut.xrect.xmst.nsg13_hv_nmos[vds]) - abs(@n.xdut.xrect.xmst.nsg13_hv_nmos[vdss]))*1000
let hr_servo_mv = vecmin(hr_servo + 1e6*(time lt 600u))
let hr_servo_ref = (abs(@n.xdut.xrect.xmrf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xrect.xmrf1.nsg13_hv_pmos[vdss]))*1000
let hr_servo_ref_mv = vecmin(hr_servo_ref + 1e6*(time lt 600u))
let hr_offset = (abs(@n.xdut.xamp.xmo2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.xmo2.nsg13_hv_pmos[vdss]))*1000
let hr_offset_mv = vecmin(hr_offset + 1e6*(time lt 600u))
let hr_feed = (abs(@n.xdut.xamp.xmfo.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xmfo.nsg13_hv_nmos[vdss]))*1000
let hr_feed_mv = vecmin(hr_feed + 1e6*(time lt 600u))
let hr_moq = (abs(@n.xdut.xamp.xmoq.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.xmoq.nsg13_hv_pmos[vdss]))*1000
let hr_moq_mv = vecmin(hr_moq + 1e6*(time lt 600u))
let hr_tail = (abs(@n.xdut.xamp.xmto.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xmto.nsg13_hv_nmos[vdss]))*1000
let hr_tail_mv = vecmin(hr_tail + 1e6*(time lt 600u))
let margins = vector(15)
let margins[0] = hr_ibn1_mv
let margins[1] = hr_ibn2_mv
let margins[2] = hr_ibp1_mv
let margins[3] = hr_ibp2_mv
let margins[4] = hr_iff_mv
let margins[5] = hr_ibi_mv
let margins[6] = hr_ibr_mv
let margins[7] = hr_sum_mv
let margins[8] = hr_rect_mv
let margins[9] = hr_servo_mv
let margins[10] = hr_servo_ref_mv
let margins[11] = hr_offset_mv
let margins[12] = hr_feed_mv
let margins[13] = hr_moq_mv
let margins[14] = hr_tail_mv
let headroom_min_mv = vecmin(margins)
print headroom_min_mv
.endc

.end
