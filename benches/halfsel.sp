halfsel: half-selected cell during an assisted write, transient and butterfly
.include ../spice/bitslice.sp
.include slice_fixture.inc
.include ../build/benches/slice_1.inc
.param lowv=1
.option method=gear reltol=1e-3 chgtol=1e-16

VDD vdd 0 {vdd}

* assisted write to leg 0 in the macro's order, leg 1 half-selected
VACT act_in 0 PWL(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
XBACT act act_in vdd 0 sg13g2_buf_2
VWE we_in 0 {vdd}
XBWE we we_in vdd 0 sg13g2_buf_1
VD d_in 0 0
XBD d d_in vdd 0 sg13g2_buf_1
VLV lowv_in 0 {lowv*vdd}
XBLV lowv lowv_in vdd 0 sg13g2_buf_1
XTIM act we preb wlen sae wen nblf done vdd 0 timing

* open-loop half cells for the butterfly, bit lines at the precharge level
VBFIN bf_in 0 0
VBFWL bf_wl 0 {vdd}
XBFA vdd bf_wl bf_in bf_a vdd 0 bitcell_half
XBFB vdd bf_wl bf_in bf_b vdd 0 bitcell_half

.tran 10p 8n 0 0.2n

.control
tran 10p 8n 0 0.2n
let supply = v(vdd)[0]
meas tran half_q find v(xs.xpair1.xcell0.q) at=7.9n
meas tran half_bl_min min v(xs.bl1) from=1n to=7n
meas tran wl_drive max v(wl0) from=1n to=7n
let flips = half_q lt supply/2
print flips
alter vbfwl dc = $&wl_drive
dc vbfin 0 $&supply 2m
wrdata butterfly.txt v(bf_a) v(bf_b)
.endc
.end
