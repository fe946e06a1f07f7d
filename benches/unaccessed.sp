unaccessed: cells of the written column facing the negative line, both polarities
.include ../spice/bitslice.sp
.include ../build/benches/slice_10.inc
.param lowv=1
* trapezoidal steps: on a sample at ff_hot, 1.32 V, the flip count matched gear with
* reltol=1e-3 and no cell level moved by 1 uV, in 6.0 s against 9.6 s (doc/design_notes.rst)
.option method=trap reltol=2e-3 chgtol=1e-16

VDD vdd 0 {vdd}

* write 0 to leg 0, then 1 to leg 1, each in the macro's order
VACT act_in 0 PWL(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0)
XBACT act act_in vdd 0 sg13g2_buf_2
VWE we_in 0 {vdd}
XBWE we we_in vdd 0 sg13g2_buf_1
VD d_in 0 PWL(0 0 8n 0 8.1n {vdd})
XBD d d_in vdd 0 sg13g2_buf_1
VA0 a0_in 0 PWL(0 0 8n 0 8.1n {vdd})
XBA0 sel1 a0_in vdd 0 sg13g2_buf_1
XBA0B sel0 a0_in vdd 0 sg13g2_inv_1
VLV lowv_in 0 {lowv*vdd}
XBLV lowv lowv_in vdd 0 sg13g2_buf_1
XTIM act we preb wlen sae wen nblf done vdd 0 timing

* word line, column selects and the slice; unaccessed rows 1 to 15 stay at VSS
VHI high_in 0 {vdd}
XBHI high high_in vdd 0 sg13g2_buf_1
XWL0 wlen high wl0 vdd 0 wl_driver
XCWL0 wl0 0 cparasitic c=8f
XWS0 wsel0 wen sel0 vdd 0 sg13g2_and2_2
XWS1 wsel1 wen sel1 vdd 0 sg13g2_and2_2
XBRS rselb preb vdd 0 sg13g2_buf_2
XS wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb rselb rselb wsel0 wsel1 d wen nblf lowv sae q vdd 0 bitslice
XCQ q 0 cparasitic c=10f

.tran 10p 20n 0 0.2n

* unaccessed cells: leg 0 keeps 1 through the first write, leg 1 keeps 0 through the second
.meas tran a1 find v(xs.xcol.xpair_xcell1_q) at=19.9n
.meas tran b1 find v(xs.xpair1.xcell1.q) at=19.9n
.meas tran a2 find v(xs.xcol.xpair_xcell2_q) at=19.9n
.meas tran b2 find v(xs.xpair1.xcell2.q) at=19.9n
.meas tran a3 find v(xs.xcol.xpair_xcell3_q) at=19.9n
.meas tran b3 find v(xs.xpair1.xcell3.q) at=19.9n
.meas tran a4 find v(xs.xcol.xpair_xcell4_q) at=19.9n
.meas tran b4 find v(xs.xpair1.xcell4.q) at=19.9n
.meas tran a5 find v(xs.xcol.xpair_xcell5_q) at=19.9n
.meas tran b5 find v(xs.xpair1.xcell5.q) at=19.9n
.meas tran a6 find v(xs.xcol.xpair_xcell6_q) at=19.9n
.meas tran b6 find v(xs.xpair1.xcell6.q) at=19.9n
.meas tran a7 find v(xs.xcol.xpair_xcell7_q) at=19.9n
.meas tran b7 find v(xs.xpair1.xcell7.q) at=19.9n
.meas tran a8 find v(xs.xcol.xpair_xcell8_q) at=19.9n
.meas tran b8 find v(xs.xpair1.xcell8.q) at=19.9n
.meas tran a9 find v(xs.xcol.xpair_xcell9_q) at=19.9n
.meas tran b9 find v(xs.xpair1.xcell9.q) at=19.9n
.meas tran a10 find v(xs.xcol.xpair_xcell10_q) at=19.9n
.meas tran b10 find v(xs.xpair1.xcell10.q) at=19.9n
.meas tran a11 find v(xs.xcol.xpair_xcell11_q) at=19.9n
.meas tran b11 find v(xs.xpair1.xcell11.q) at=19.9n
.meas tran a12 find v(xs.xcol.xpair_xcell12_q) at=19.9n
.meas tran b12 find v(xs.xpair1.xcell12.q) at=19.9n
.meas tran a13 find v(xs.xcol.xpair_xcell13_q) at=19.9n
.meas tran b13 find v(xs.xpair1.xcell13.q) at=19.9n
.meas tran a14 find v(xs.xcol.xpair_xcell14_q) at=19.9n
.meas tran b14 find v(xs.xpair1.xcell14.q) at=19.9n
.meas tran a15 find v(xs.xcol.xpair_xcell15_q) at=19.9n
.meas tran b15 find v(xs.xpair1.xcell15.q) at=19.9n
.meas tran flips param='(a1 < vdd/2 ? 1 : 0)+(b1 > vdd/2 ? 1 : 0)+(a2 < vdd/2 ? 1 : 0)+(b2 > vdd/2 ? 1 : 0)+(a3 < vdd/2 ? 1 : 0)+(b3 > vdd/2 ? 1 : 0)+(a4 < vdd/2 ? 1 : 0)+(b4 > vdd/2 ? 1 : 0)+(a5 < vdd/2 ? 1 : 0)+(b5 > vdd/2 ? 1 : 0)+(a6 < vdd/2 ? 1 : 0)+(b6 > vdd/2 ? 1 : 0)+(a7 < vdd/2 ? 1 : 0)+(b7 > vdd/2 ? 1 : 0)+(a8 < vdd/2 ? 1 : 0)+(b8 > vdd/2 ? 1 : 0)+(a9 < vdd/2 ? 1 : 0)+(b9 > vdd/2 ? 1 : 0)+(a10 < vdd/2 ? 1 : 0)+(b10 > vdd/2 ? 1 : 0)+(a11 < vdd/2 ? 1 : 0)+(b11 > vdd/2 ? 1 : 0)+(a12 < vdd/2 ? 1 : 0)+(b12 > vdd/2 ? 1 : 0)+(a13 < vdd/2 ? 1 : 0)+(b13 > vdd/2 ? 1 : 0)+(a14 < vdd/2 ? 1 : 0)+(b14 > vdd/2 ? 1 : 0)+(a15 < vdd/2 ? 1 : 0)+(b15 > vdd/2 ? 1 : 0)'

* the two written cells, for the log
.meas tran written0 find v(xs.xcol.xpair_xcell0_q) at=19.9n
.meas tran written1 find v(xs.xpair1.xcell0.q) at=19.9n
.meas tran line0_min min v(xs.bl0) from=1n to=7n
.meas tran line1_min min v(xs.blb1) from=11n to=17n
.end
