nbl: negative bit-line depth, bit slice written in the macro's order
.include ../spice/bitslice.sp
.include slice_fixture.inc
.include ../build/benches/slice_1.inc
.param lowv=1
.option method=gear reltol=1e-3 chgtol=1e-16

VDD vdd 0 {vdd}

* access pulse and inputs through kit buffers
VACT act_in 0 PWL(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
XBACT act act_in vdd 0 sg13g2_buf_2
VWE we_in 0 {vdd}
XBWE we we_in vdd 0 sg13g2_buf_1
VD d_in 0 0
XBD d d_in vdd 0 sg13g2_buf_1
VLV lowv_in 0 {lowv*vdd}
XBLV lowv lowv_in vdd 0 sg13g2_buf_1

* timing chain
XTIM act we preb wlen sae wen nblf done vdd 0 timing

.tran 10p 8n
.meas tran wl_rise when v(wl0)='vdd/2' rise=1
.meas tran wl_fall when v(wl0)='vdd/2' fall=1
.meas tran plate_fall when v(xs.xcol.xdrv_plate1)='vdd/2' fall=1
.meas tran clamp_fall when v(xs.xcol.xdrv_clamp)='vdd/2' fall=1
.meas tran clamp_rise when v(xs.xcol.xdrv_clamp)='vdd/2' rise=1
.meas tran clamp_at_kick find v(xs.xcol.xdrv_clamp) when v(xs.xcol.xdrv_plate1)='vdd/2' fall=1
.meas tran line_at_wl_rise find v(xs.bl0) when v(wl0)='vdd/2' rise=1
.meas tran line_at_kick find v(xs.bl0) when v(xs.xcol.xdrv_clamp)='vdd/2' fall=1
.meas tran neg_at_kick find v(xs.xcol.xdrv_neg) when v(xs.xcol.xdrv_clamp)='vdd/2' fall=1
.meas tran line_min min v(xs.bl0) from=1n to=7n
.meas tran neg_min min v(xs.xcol.xdrv_neg) from=1n to=7n
.meas tran line_at_wl_fall find v(xs.bl0) when v(wl0)='vdd/2' fall=1
.meas tran high_at_wl_fall find v(xs.blb0) when v(wl0)='vdd/2' fall=1
.meas tran cell_q find v(xs.xcol.xpair_xcell0_q) at=7.9n
.meas tran written param='cell_q < vdd/2 ? 1 : 0'

* depth twice: the dip for the ceiling, the level at word-line fall for the floor (0 if unwritten)
.meas tran depth_pct param='-100*line_min/vdd'
.meas tran depth_pct param='-100*line_at_wl_fall/vdd*written'
.meas tran neg_mv param='1000*neg_min'
.meas tran clamp_at_kick_mv param='1000*clamp_at_kick'
.meas tran line_at_wl_rise_pct param='100*line_at_wl_rise/vdd'
.meas tran high_at_wl_fall_pct param='100*high_at_wl_fall/vdd'
.meas tran line_at_kick_pct param='100*line_at_kick/vdd'
.meas tran neg_at_kick_pct param='100*neg_at_kick/vdd'
.meas tran kick_lead_ns param='1e9*(wl_rise - plate_fall)'
.meas tran clamp_open_before_plate_ns param='1e9*(plate_fall - clamp_fall)'
.meas tran clamp_close_after_wl_ns param='1e9*(clamp_rise - wl_fall)'
.end
