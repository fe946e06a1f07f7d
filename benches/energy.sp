energy: supply charge of one write and one read, typical
.include ../spice/mausel.sp
.include ../spice/bitslice.sp
.include ../build/rtl/mausel_ctrl.sp
.include ../build/benches/preset_checkerboard.inc
.option method=gear reltol=1e-3 chgtol=1e-16
.param lowv=0

VDDCTRL vdd_ctrl 0 {vdd}
VDDTIMING vdd_timing 0 {vdd}
VDDDECODER vdd_decoder 0 {vdd}
VDDSLICES vdd_slices 0 {vdd}
VDD vdd 0 {vdd}

* pins through kit buffers, 100 ps edges
VCLK clk_in 0 PWL(0n 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0 14n 0 14.1n {vdd} 17n {vdd} 17.1n 0)
XBCLK CLK clk_in vdd 0 sg13g2_buf_1
VCE ce_in 0 PWL(0n 0 5n 0 5.1n {vdd})
XBCE CE ce_in vdd 0 sg13g2_buf_1
VWE we_in 0 PWL(0n 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0)
XBWE WE we_in vdd 0 sg13g2_buf_1
VA0 a0_in 0 PWL(0n 0)
XBA0 A0 a0_in vdd 0 sg13g2_buf_1
VA1 a1_in 0 PWL(0n 0)
XBA1 A1 a1_in vdd 0 sg13g2_buf_1
VA2 a2_in 0 PWL(0n 0 5n 0 5.1n {vdd})
XBA2 A2 a2_in vdd 0 sg13g2_buf_1
VA3 a3_in 0 PWL(0n 0 5n 0 5.1n {vdd})
XBA3 A3 a3_in vdd 0 sg13g2_buf_1
VA4 a4_in 0 PWL(0n 0)
XBA4 A4 a4_in vdd 0 sg13g2_buf_1
VD0 d0_in 0 PWL(0n 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0)
XBD0 D0 d0_in vdd 0 sg13g2_buf_1
VD1 d1_in 0 PWL(0n 0)
XBD1 D1 d1_in vdd 0 sg13g2_buf_1
VD2 d2_in 0 PWL(0n 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0)
XBD2 D2 d2_in vdd 0 sg13g2_buf_1
VD3 d3_in 0 PWL(0n 0)
XBD3 D3 d3_in vdd 0 sg13g2_buf_1
VD4 d4_in 0 PWL(0n 0)
XBD4 D4 d4_in vdd 0 sg13g2_buf_1
VD5 d5_in 0 PWL(0n 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0)
XBD5 D5 d5_in vdd 0 sg13g2_buf_1
VD6 d6_in 0 PWL(0n 0)
XBD6 D6 d6_in vdd 0 sg13g2_buf_1
VD7 d7_in 0 PWL(0n 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0)
XBD7 D7 d7_in vdd 0 sg13g2_buf_1
VLOWV lowv_in 0 PWL(0n {LOWV*vdd})
XBLOWV LOWV lowv_in vdd 0 sg13g2_buf_1
VRST_N rst_n_in 0 PWL(0n 0 1n 0 1.1n {vdd})
XBRST_N RST_N rst_n_in vdd 0 sg13g2_buf_1

* macro and its output load
XMEM CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 LOWV RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd_ctrl vdd_timing vdd_decoder vdd_slices 0 mausel_metered
XCQ0 Q0 0 cparasitic c=10f
XCQ1 Q1 0 cparasitic c=10f
XCQ2 Q2 0 cparasitic c=10f
XCQ3 Q3 0 cparasitic c=10f
XCQ4 Q4 0 cparasitic c=10f
XCQ5 Q5 0 cparasitic c=10f
XCQ6 Q6 0 cparasitic c=10f
XCQ7 Q7 0 cparasitic c=10f

.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) i(VDDCTRL) i(VDDTIMING) i(VDDDECODER) i(VDDSLICES)

* energy of each block group in each cycle
.meas tran q_write_ctrl integ i(VDDCTRL) from=8n to=14n
.meas tran q_write_timing integ i(VDDTIMING) from=8n to=14n
.meas tran q_write_decoder integ i(VDDDECODER) from=8n to=14n
.meas tran q_write_slices integ i(VDDSLICES) from=8n to=14n
.meas tran q_read_ctrl integ i(VDDCTRL) from=14n to=20n
.meas tran q_read_timing integ i(VDDTIMING) from=14n to=20n
.meas tran q_read_decoder integ i(VDDDECODER) from=14n to=20n
.meas tran q_read_slices integ i(VDDSLICES) from=14n to=20n
.meas tran pj param='-1e12*vdd*(q_write_ctrl + q_write_timing + q_write_decoder + q_write_slices + q_read_ctrl + q_read_timing + q_read_decoder + q_read_slices)/2'
.meas tran ctrl_pj param='-1e12*vdd*(q_write_ctrl + q_read_ctrl)/2'
.meas tran ctrl_pct param='100*ctrl_pj/pj'
.meas tran timing_pj param='-1e12*vdd*(q_write_timing + q_read_timing)/2'
.meas tran timing_pct param='100*timing_pj/pj'
.meas tran decoder_pj param='-1e12*vdd*(q_write_decoder + q_read_decoder)/2'
.meas tran decoder_pct param='100*decoder_pj/pj'
.meas tran slices_pj param='-1e12*vdd*(q_write_slices + q_read_slices)/2'
.meas tran slices_pct param='100*slices_pj/pj'

.tran 20p 20.5n uic
.end
