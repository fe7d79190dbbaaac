* headroom  margin above saturation of every bias source
* ---------------------------------------------------------------------------
* headroom.sp  VDS less VDSsat of the bias sources, end of a run
* ---------------------------------------------------------------------------

.include harness.spice
.param vdd=3.3 vmid=1.65 code=4 iref=100n

.control
save v(io_i)
tran 50n 300u 0 50n uic
* cells: Y stack sources and references
let hr_xc1_top_mv = (abs(@n.xdut.xcore.xc1.xmpt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xc1.xmpt.nsg13_hv_pmos[vdss]))*1000
let hr_xc1_bot_mv = (abs(@n.xdut.xcore.xc1.xmnt.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xc1.xmnt.nsg13_hv_nmos[vdss]))*1000
let hr_xc2_top_mv = (abs(@n.xdut.xcore.xc2.xmpt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xc2.xmpt.nsg13_hv_pmos[vdss]))*1000
let hr_xc2_bot_mv = (abs(@n.xdut.xcore.xc2.xmnt.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xc2.xmnt.nsg13_hv_nmos[vdss]))*1000
* bias mirror outputs
let hr_ibn1_mv = (abs(@n.xdut.xbias.xmpn1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmpn1.nsg13_hv_pmos[vdss]))*1000
let hr_ibn2_mv = (abs(@n.xdut.xbias.xmpn2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmpn2.nsg13_hv_pmos[vdss]))*1000
let hr_ibp1_mv = (abs(@n.xdut.xbias.xmnp1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmnp1.nsg13_hv_nmos[vdss]))*1000
let hr_ibp2_mv = (abs(@n.xdut.xbias.xmnp2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmnp2.nsg13_hv_nmos[vdss]))*1000
let hr_iff_mv = (abs(@n.xdut.xbias.xmff.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmff.nsg13_hv_pmos[vdss]))*1000
let hr_ibi_mv = (abs(@n.xdut.xbias.xmoff.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmoff.nsg13_hv_nmos[vdss]))*1000
let hr_ibr_mv = (abs(@n.xdut.xbias.xmr3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmr3.nsg13_hv_pmos[vdss]))*1000
let hr_sum_mv = (abs(@n.xdut.xbias.xmf.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.xmf.nsg13_hv_nmos[vdss]))*1000
* loop sources
let hr_rect_mv = (abs(@n.xdut.xrect.xmps.nsg13_hv_pmos[vds]) - abs(@n.xdut.xrect.xmps.nsg13_hv_pmos[vdss]))*1000
let hr_offset_mv = (abs(@n.xdut.xamp.xmo2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp.xmo2.nsg13_hv_pmos[vdss]))*1000
let hr_feed_mv = (abs(@n.xdut.xamp.xmfo.nsg13_hv_nmos[vds]) - abs(@n.xdut.xamp.xmfo.nsg13_hv_nmos[vdss]))*1000
print hr_xc1_top_mv hr_xc1_bot_mv hr_xc2_top_mv hr_xc2_bot_mv
print hr_ibn1_mv hr_ibn2_mv hr_ibp1_mv hr_ibp2_mv hr_iff_mv hr_ibi_mv hr_ibr_mv hr_sum_mv
print hr_rect_mv hr_offset_mv hr_feed_mv
let margins = vector(15)
let margins[0] = hr_xc1_top_mv
let margins[1] = hr_xc1_bot_mv
let margins[2] = hr_xc2_top_mv
let margins[3] = hr_xc2_bot_mv
let margins[4] = hr_ibn1_mv
let margins[5] = hr_ibn2_mv
let margins[6] = hr_ibp1_mv
let margins[7] = hr_ibp2_mv
let margins[8] = hr_iff_mv
let margins[9] = hr_ibi_mv
let margins[10] = hr_ibr_mv
let margins[11] = hr_sum_mv
let margins[12] = hr_rect_mv
let margins[13] = hr_offset_mv
let margins[14] = hr_feed_mv
let headroom_min_mv = vecmin(margins)
print headroom_min_mv
.endc

.end
