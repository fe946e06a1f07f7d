access: CLK to Q on reads that toggle every output both ways
.include ../spice/mausel.sp
.include ../spice/bitslice.sp
.include ../build/rtl/mausel_ctrl.sp
.include ../build/benches/preset_checkerboard.inc
.option method=gear reltol=1e-3 chgtol=1e-16
.param lowv=0

VDD vdd 0 {vdd}

* pins through kit buffers, 100 ps edges
VCLK clk_in 0 PWL(0n 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0)
XBCLK CLK clk_in vdd 0 sg13g2_buf_1
VCE ce_in 0 PWL(0n 0 7n 0 7.1n {vdd})
XBCE CE ce_in vdd 0 sg13g2_buf_1
VWE we_in 0 PWL(0n 0)
XBWE WE we_in vdd 0 sg13g2_buf_1
VA0 a0_in 0 PWL(0n 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd})
XBA0 A0 a0_in vdd 0 sg13g2_buf_1
VA1 a1_in 0 PWL(0n 0 7n 0 7.1n {vdd})
XBA1 A1 a1_in vdd 0 sg13g2_buf_1
VA2 a2_in 0 PWL(0n 0 7n 0 7.1n {vdd})
XBA2 A2 a2_in vdd 0 sg13g2_buf_1
VA3 a3_in 0 PWL(0n 0 7n 0 7.1n {vdd})
XBA3 A3 a3_in vdd 0 sg13g2_buf_1
VA4 a4_in 0 PWL(0n 0 7n 0 7.1n {vdd})
XBA4 A4 a4_in vdd 0 sg13g2_buf_1
VD0 d0_in 0 PWL(0n 0)
XBD0 D0 d0_in vdd 0 sg13g2_buf_1
VD1 d1_in 0 PWL(0n 0)
XBD1 D1 d1_in vdd 0 sg13g2_buf_1
VD2 d2_in 0 PWL(0n 0)
XBD2 D2 d2_in vdd 0 sg13g2_buf_1
VD3 d3_in 0 PWL(0n 0)
XBD3 D3 d3_in vdd 0 sg13g2_buf_1
VD4 d4_in 0 PWL(0n 0)
XBD4 D4 d4_in vdd 0 sg13g2_buf_1
VD5 d5_in 0 PWL(0n 0)
XBD5 D5 d5_in vdd 0 sg13g2_buf_1
VD6 d6_in 0 PWL(0n 0)
XBD6 D6 d6_in vdd 0 sg13g2_buf_1
VD7 d7_in 0 PWL(0n 0)
XBD7 D7 d7_in vdd 0 sg13g2_buf_1
VLOWV lowv_in 0 PWL(0n {LOWV*vdd})
XBLOWV LOWV lowv_in vdd 0 sg13g2_buf_1
VRST_N rst_n_in 0 PWL(0n 0 1n 0 1.1n {vdd})
XBRST_N RST_N rst_n_in vdd 0 sg13g2_buf_1

* macro and its output load
XMEM CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 LOWV RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd 0 mausel
XCQ0 Q0 0 cparasitic c=10f
XCQ1 Q1 0 cparasitic c=10f
XCQ2 Q2 0 cparasitic c=10f
XCQ3 Q3 0 cparasitic c=10f
XCQ4 Q4 0 cparasitic c=10f
XCQ5 Q5 0 cparasitic c=10f
XCQ6 Q6 0 cparasitic c=10f
XCQ7 Q7 0 cparasitic c=10f

.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)

* CLK to Q for every bit, rising on the second read and falling on the third
.meas tran trise0 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q0) val='vdd/2' td=21.5n rise=1
.meas tran trise1 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q1) val='vdd/2' td=21.5n rise=1
.meas tran trise2 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q2) val='vdd/2' td=21.5n rise=1
.meas tran trise3 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q3) val='vdd/2' td=21.5n rise=1
.meas tran trise4 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q4) val='vdd/2' td=21.5n rise=1
.meas tran trise5 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q5) val='vdd/2' td=21.5n rise=1
.meas tran trise6 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q6) val='vdd/2' td=21.5n rise=1
.meas tran trise7 trig v(CLK) val='vdd/2' td=21.5n rise=1 targ v(Q7) val='vdd/2' td=21.5n rise=1
.meas tran tfall0 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q0) val='vdd/2' td=31.5n fall=1
.meas tran tfall1 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q1) val='vdd/2' td=31.5n fall=1
.meas tran tfall2 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q2) val='vdd/2' td=31.5n fall=1
.meas tran tfall3 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q3) val='vdd/2' td=31.5n fall=1
.meas tran tfall4 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q4) val='vdd/2' td=31.5n fall=1
.meas tran tfall5 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q5) val='vdd/2' td=31.5n fall=1
.meas tran tfall6 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q6) val='vdd/2' td=31.5n fall=1
.meas tran tfall7 trig v(CLK) val='vdd/2' td=31.5n rise=1 targ v(Q7) val='vdd/2' td=31.5n fall=1
.meas tran t_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(trise0, trise1), trise2), trise3), trise4), trise5), trise6), trise7), tfall0), tfall1), tfall2), tfall3), tfall4), tfall5), tfall6), tfall7)'

.tran 20p 42.5n uic
.end
