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
VA a_in 0 0
XBA a a_in vdd 0 sg13g2_buf_1

* timing chain
XTIM act we preb wlen sae wen nblf done vdd 0 timing

.tran 10p 8n
.meas tran line_at_nblf find v(xs.xcol.bl) when v(nblf)='vdd/2' rise=1
.meas tran line_min min v(xs.xcol.bl) from=1n to=7n
.meas tran line_at_wl_fall find v(xs.xcol.bl) when v(wl0)='vdd/2' fall=1
.meas tran cell_q find v(xs.xcol.xpair.xcell0.q) at=7.9n
.meas tran depth_pct param='-100*line_min/vdd'
.meas tran level_at_nblf_mv param='1000*line_at_nblf'
.meas tran level_at_wl_fall_mv param='1000*line_at_wl_fall'
.meas tran written param='cell_q < vdd/2 ? 1 : 0'
.end
