function: walking addresses, CE = 0 cycles, a reset during a write, short CLK high time
.include ../spice/mausel.sp
.include ../spice/bitslice.sp
.include ../build/rtl/mausel_ctrl.sp
.include ../build/benches/preset_zeros.inc
.option method=gear reltol=1e-3 chgtol=1e-16
.param lowv=0

VDD vdd 0 {vdd}

* pins through kit buffers, 100 ps edges
VCLK clk_in 0 PWL(0n 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 9n {vdd} 9.1n 0 14n 0 14.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 21n {vdd} 21.1n 0 26n 0 26.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 33n {vdd} 33.1n 0 38n 0 38.1n {vdd} 39n {vdd} 39.1n 0 44n 0 44.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 51n {vdd} 51.1n 0 56n 0 56.1n {vdd} 57n {vdd} 57.1n 0 62n 0 62.1n {vdd} 63n {vdd} 63.1n 0 68n 0 68.1n {vdd} 69n {vdd} 69.1n 0 74n 0 74.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 81n {vdd} 81.1n 0 86n 0 86.1n {vdd} 87n {vdd} 87.1n 0 92n 0 92.1n {vdd} 93n {vdd} 93.1n 0 98n 0 98.1n {vdd} 99n {vdd} 99.1n 0 104n 0 104.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 111n {vdd} 111.1n 0 116n 0 116.1n {vdd} 117n {vdd} 117.1n 0 122n 0 122.1n {vdd} 123n {vdd} 123.1n 0 128n 0 128.1n {vdd} 129n {vdd} 129.1n 0)
XBCLK CLK clk_in vdd 0 sg13g2_buf_1
VCE ce_in 0 PWL(0n 0 3n 0 3.1n {vdd} 45n {vdd} 45.1n 0 51n 0 51.1n {vdd} 93n {vdd} 93.1n 0 99n 0 99.1n {vdd} 105n {vdd} 105.1n 0 111n 0 111.1n {vdd})
XBCE CE ce_in vdd 0 sg13g2_buf_1
VWE we_in 0 PWL(0n 0 3n 0 3.1n {vdd} 51n {vdd} 51.1n 0 93n 0 93.1n {vdd} 105n {vdd} 105.1n 0)
XBWE WE we_in vdd 0 sg13g2_buf_1
VA0 a0_in 0 PWL(0n 0 9n 0 9.1n {vdd} 15n {vdd} 15.1n 0 39n 0 39.1n {vdd} 45n {vdd} 45.1n 0 57n 0 57.1n {vdd} 63n {vdd} 63.1n 0 87n 0 87.1n {vdd} 93n {vdd} 93.1n 0 123n 0 123.1n {vdd})
XBA0 A0 a0_in vdd 0 sg13g2_buf_1
VA1 a1_in 0 PWL(0n 0 15n 0 15.1n {vdd} 21n {vdd} 21.1n 0 39n 0 39.1n {vdd} 45n {vdd} 45.1n 0 63n 0 63.1n {vdd} 69n {vdd} 69.1n 0 87n 0 87.1n {vdd} 105n {vdd} 105.1n 0 117n 0 117.1n {vdd})
XBA1 A1 a1_in vdd 0 sg13g2_buf_1
VA2 a2_in 0 PWL(0n 0 21n 0 21.1n {vdd} 27n {vdd} 27.1n 0 39n 0 39.1n {vdd} 45n {vdd} 45.1n 0 69n 0 69.1n {vdd} 75n {vdd} 75.1n 0 87n 0 87.1n {vdd} 93n {vdd} 93.1n 0 99n 0 99.1n {vdd} 105n {vdd} 105.1n 0 123n 0 123.1n {vdd})
XBA2 A2 a2_in vdd 0 sg13g2_buf_1
VA3 a3_in 0 PWL(0n 0 27n 0 27.1n {vdd} 33n {vdd} 33.1n 0 39n 0 39.1n {vdd} 45n {vdd} 45.1n 0 75n 0 75.1n {vdd} 81n {vdd} 81.1n 0 87n 0 87.1n {vdd} 93n {vdd} 93.1n 0 99n 0 99.1n {vdd} 105n {vdd} 105.1n 0 123n 0 123.1n {vdd})
XBA3 A3 a3_in vdd 0 sg13g2_buf_1
VA4 a4_in 0 PWL(0n 0 33n 0 33.1n {vdd} 45n {vdd} 45.1n 0 81n 0 81.1n {vdd} 93n {vdd} 93.1n 0 99n 0 99.1n {vdd} 105n {vdd} 105.1n 0 123n 0 123.1n {vdd})
XBA4 A4 a4_in vdd 0 sg13g2_buf_1
VD0 d0_in 0 PWL(0n 0 9n 0 9.1n {vdd} 15n {vdd} 15.1n 0 39n 0 39.1n {vdd} 51n {vdd} 51.1n 0 93n 0 93.1n {vdd} 99n {vdd} 99.1n 0)
XBD0 D0 d0_in vdd 0 sg13g2_buf_1
VD1 d1_in 0 PWL(0n 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0 21n 0 21.1n {vdd} 39n {vdd} 39.1n 0 93n 0 93.1n {vdd} 105n {vdd} 105.1n 0)
XBD1 D1 d1_in vdd 0 sg13g2_buf_1
VD2 d2_in 0 PWL(0n 0 9n 0 9.1n {vdd} 27n {vdd} 27.1n 0 39n 0 39.1n {vdd} 51n {vdd} 51.1n 0 99n 0 99.1n {vdd} 105n {vdd} 105.1n 0)
XBD2 D2 d2_in vdd 0 sg13g2_buf_1
VD3 d3_in 0 PWL(0n 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0 21n 0 21.1n {vdd} 27n {vdd} 27.1n 0 33n 0 33.1n {vdd} 39n {vdd} 39.1n 0 93n 0 93.1n {vdd} 99n {vdd} 99.1n 0)
XBD3 D3 d3_in vdd 0 sg13g2_buf_1
VD4 d4_in 0 PWL(0n 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0 39n 0 39.1n {vdd} 45n {vdd} 45.1n 0 93n 0 93.1n {vdd} 105n {vdd} 105.1n 0)
XBD4 D4 d4_in vdd 0 sg13g2_buf_1
VD5 d5_in 0 PWL(0n 0 9n 0 9.1n {vdd} 27n {vdd} 27.1n 0 33n 0 33.1n {vdd} 39n {vdd} 39.1n 0 45n 0 45.1n {vdd} 51n {vdd} 51.1n 0)
XBD5 D5 d5_in vdd 0 sg13g2_buf_1
VD6 d6_in 0 PWL(0n 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0 21n 0 21.1n {vdd} 27n {vdd} 27.1n 0 39n 0 39.1n {vdd} 45n {vdd} 45.1n 0 93n 0 93.1n {vdd} 99n {vdd} 99.1n 0)
XBD6 D6 d6_in vdd 0 sg13g2_buf_1
VD7 d7_in 0 PWL(0n 0 15n 0 15.1n {vdd} 51n {vdd} 51.1n 0 99n 0 99.1n {vdd} 105n {vdd} 105.1n 0)
XBD7 D7 d7_in vdd 0 sg13g2_buf_1
VLOWV lowv_in 0 PWL(0n {LOWV*vdd})
XBLOWV LOWV lowv_in vdd 0 sg13g2_buf_1
VRST_N rst_n_in 0 PWL(0n 0 1n 0 1.1n {vdd} 105.5n {vdd} 105.6n 0 113n 0 113.1n {vdd})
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

* read checks just before the next edge
.meas tran r9b0 find v(Q0) at=61.8n
.meas tran e9b0 param='r9b0 > vdd/2 ? 1 : 0'
.meas tran r9b1 find v(Q1) at=61.8n
.meas tran e9b1 param='r9b1 > vdd/2 ? 0 : 1'
.meas tran r9b2 find v(Q2) at=61.8n
.meas tran e9b2 param='r9b2 > vdd/2 ? 1 : 0'
.meas tran r9b3 find v(Q3) at=61.8n
.meas tran e9b3 param='r9b3 > vdd/2 ? 0 : 1'
.meas tran r9b4 find v(Q4) at=61.8n
.meas tran e9b4 param='r9b4 > vdd/2 ? 0 : 1'
.meas tran r9b5 find v(Q5) at=61.8n
.meas tran e9b5 param='r9b5 > vdd/2 ? 1 : 0'
.meas tran r9b6 find v(Q6) at=61.8n
.meas tran e9b6 param='r9b6 > vdd/2 ? 0 : 1'
.meas tran r9b7 find v(Q7) at=61.8n
.meas tran e9b7 param='r9b7 > vdd/2 ? 1 : 0'
.meas tran r10b0 find v(Q0) at=67.8n
.meas tran e10b0 param='r10b0 > vdd/2 ? 0 : 1'
.meas tran r10b1 find v(Q1) at=67.8n
.meas tran e10b1 param='r10b1 > vdd/2 ? 0 : 1'
.meas tran r10b2 find v(Q2) at=67.8n
.meas tran e10b2 param='r10b2 > vdd/2 ? 0 : 1'
.meas tran r10b3 find v(Q3) at=67.8n
.meas tran e10b3 param='r10b3 > vdd/2 ? 0 : 1'
.meas tran r10b4 find v(Q4) at=67.8n
.meas tran e10b4 param='r10b4 > vdd/2 ? 0 : 1'
.meas tran r10b5 find v(Q5) at=67.8n
.meas tran e10b5 param='r10b5 > vdd/2 ? 0 : 1'
.meas tran r10b6 find v(Q6) at=67.8n
.meas tran e10b6 param='r10b6 > vdd/2 ? 0 : 1'
.meas tran r10b7 find v(Q7) at=67.8n
.meas tran e10b7 param='r10b7 > vdd/2 ? 1 : 0'
.meas tran r11b0 find v(Q0) at=73.8n
.meas tran e11b0 param='r11b0 > vdd/2 ? 1 : 0'
.meas tran r11b1 find v(Q1) at=73.8n
.meas tran e11b1 param='r11b1 > vdd/2 ? 1 : 0'
.meas tran r11b2 find v(Q2) at=73.8n
.meas tran e11b2 param='r11b2 > vdd/2 ? 0 : 1'
.meas tran r11b3 find v(Q3) at=73.8n
.meas tran e11b3 param='r11b3 > vdd/2 ? 1 : 0'
.meas tran r11b4 find v(Q4) at=73.8n
.meas tran e11b4 param='r11b4 > vdd/2 ? 1 : 0'
.meas tran r11b5 find v(Q5) at=73.8n
.meas tran e11b5 param='r11b5 > vdd/2 ? 0 : 1'
.meas tran r11b6 find v(Q6) at=73.8n
.meas tran e11b6 param='r11b6 > vdd/2 ? 1 : 0'
.meas tran r11b7 find v(Q7) at=73.8n
.meas tran e11b7 param='r11b7 > vdd/2 ? 0 : 1'
.meas tran r12b0 find v(Q0) at=79.8n
.meas tran e12b0 param='r12b0 > vdd/2 ? 1 : 0'
.meas tran r12b1 find v(Q1) at=79.8n
.meas tran e12b1 param='r12b1 > vdd/2 ? 0 : 1'
.meas tran r12b2 find v(Q2) at=79.8n
.meas tran e12b2 param='r12b2 > vdd/2 ? 0 : 1'
.meas tran r12b3 find v(Q3) at=79.8n
.meas tran e12b3 param='r12b3 > vdd/2 ? 0 : 1'
.meas tran r12b4 find v(Q4) at=79.8n
.meas tran e12b4 param='r12b4 > vdd/2 ? 1 : 0'
.meas tran r12b5 find v(Q5) at=79.8n
.meas tran e12b5 param='r12b5 > vdd/2 ? 0 : 1'
.meas tran r12b6 find v(Q6) at=79.8n
.meas tran e12b6 param='r12b6 > vdd/2 ? 0 : 1'
.meas tran r12b7 find v(Q7) at=79.8n
.meas tran e12b7 param='r12b7 > vdd/2 ? 0 : 1'
.meas tran r13b0 find v(Q0) at=85.8n
.meas tran e13b0 param='r13b0 > vdd/2 ? 1 : 0'
.meas tran r13b1 find v(Q1) at=85.8n
.meas tran e13b1 param='r13b1 > vdd/2 ? 0 : 1'
.meas tran r13b2 find v(Q2) at=85.8n
.meas tran e13b2 param='r13b2 > vdd/2 ? 1 : 0'
.meas tran r13b3 find v(Q3) at=85.8n
.meas tran e13b3 param='r13b3 > vdd/2 ? 1 : 0'
.meas tran r13b4 find v(Q4) at=85.8n
.meas tran e13b4 param='r13b4 > vdd/2 ? 1 : 0'
.meas tran r13b5 find v(Q5) at=85.8n
.meas tran e13b5 param='r13b5 > vdd/2 ? 1 : 0'
.meas tran r13b6 find v(Q6) at=85.8n
.meas tran e13b6 param='r13b6 > vdd/2 ? 1 : 0'
.meas tran r13b7 find v(Q7) at=85.8n
.meas tran e13b7 param='r13b7 > vdd/2 ? 0 : 1'
.meas tran r14b0 find v(Q0) at=91.8n
.meas tran e14b0 param='r14b0 > vdd/2 ? 1 : 0'
.meas tran r14b1 find v(Q1) at=91.8n
.meas tran e14b1 param='r14b1 > vdd/2 ? 0 : 1'
.meas tran r14b2 find v(Q2) at=91.8n
.meas tran e14b2 param='r14b2 > vdd/2 ? 1 : 0'
.meas tran r14b3 find v(Q3) at=91.8n
.meas tran e14b3 param='r14b3 > vdd/2 ? 0 : 1'
.meas tran r14b4 find v(Q4) at=91.8n
.meas tran e14b4 param='r14b4 > vdd/2 ? 1 : 0'
.meas tran r14b5 find v(Q5) at=91.8n
.meas tran e14b5 param='r14b5 > vdd/2 ? 0 : 1'
.meas tran r14b6 find v(Q6) at=91.8n
.meas tran e14b6 param='r14b6 > vdd/2 ? 1 : 0'
.meas tran r14b7 find v(Q7) at=91.8n
.meas tran e14b7 param='r14b7 > vdd/2 ? 0 : 1'
.meas tran r15b0 find v(Q0) at=97.8n
.meas tran e15b0 param='r15b0 > vdd/2 ? 0 : 1'
.meas tran r15b1 find v(Q1) at=97.8n
.meas tran e15b1 param='r15b1 > vdd/2 ? 1 : 0'
.meas tran r15b2 find v(Q2) at=97.8n
.meas tran e15b2 param='r15b2 > vdd/2 ? 0 : 1'
.meas tran r15b3 find v(Q3) at=97.8n
.meas tran e15b3 param='r15b3 > vdd/2 ? 1 : 0'
.meas tran r15b4 find v(Q4) at=97.8n
.meas tran e15b4 param='r15b4 > vdd/2 ? 0 : 1'
.meas tran r15b5 find v(Q5) at=97.8n
.meas tran e15b5 param='r15b5 > vdd/2 ? 1 : 0'
.meas tran r15b6 find v(Q6) at=97.8n
.meas tran e15b6 param='r15b6 > vdd/2 ? 0 : 1'
.meas tran r15b7 find v(Q7) at=97.8n
.meas tran e15b7 param='r15b7 > vdd/2 ? 0 : 1'
.meas tran r19b0 find v(Q0) at=121.8n
.meas tran e19b0 param='r19b0 > vdd/2 ? 1 : 0'
.meas tran r19b1 find v(Q1) at=121.8n
.meas tran e19b1 param='r19b1 > vdd/2 ? 0 : 1'
.meas tran r19b2 find v(Q2) at=121.8n
.meas tran e19b2 param='r19b2 > vdd/2 ? 1 : 0'
.meas tran r19b3 find v(Q3) at=121.8n
.meas tran e19b3 param='r19b3 > vdd/2 ? 0 : 1'
.meas tran r19b4 find v(Q4) at=121.8n
.meas tran e19b4 param='r19b4 > vdd/2 ? 0 : 1'
.meas tran r19b5 find v(Q5) at=121.8n
.meas tran e19b5 param='r19b5 > vdd/2 ? 1 : 0'
.meas tran r19b6 find v(Q6) at=121.8n
.meas tran e19b6 param='r19b6 > vdd/2 ? 0 : 1'
.meas tran r19b7 find v(Q7) at=121.8n
.meas tran e19b7 param='r19b7 > vdd/2 ? 1 : 0'
.meas tran r20b0 find v(Q0) at=127.8n
.meas tran e20b0 param='r20b0 > vdd/2 ? 1 : 0'
.meas tran r20b1 find v(Q1) at=127.8n
.meas tran e20b1 param='r20b1 > vdd/2 ? 1 : 0'
.meas tran r20b2 find v(Q2) at=127.8n
.meas tran e20b2 param='r20b2 > vdd/2 ? 0 : 1'
.meas tran r20b3 find v(Q3) at=127.8n
.meas tran e20b3 param='r20b3 > vdd/2 ? 1 : 0'
.meas tran r20b4 find v(Q4) at=127.8n
.meas tran e20b4 param='r20b4 > vdd/2 ? 1 : 0'
.meas tran r20b5 find v(Q5) at=127.8n
.meas tran e20b5 param='r20b5 > vdd/2 ? 0 : 1'
.meas tran r20b6 find v(Q6) at=127.8n
.meas tran e20b6 param='r20b6 > vdd/2 ? 1 : 0'
.meas tran r20b7 find v(Q7) at=127.8n
.meas tran e20b7 param='r20b7 > vdd/2 ? 0 : 1'
.meas tran r21b0 find v(Q0) at=133.8n
.meas tran e21b0 param='r21b0 > vdd/2 ? 0 : 1'
.meas tran r21b1 find v(Q1) at=133.8n
.meas tran e21b1 param='r21b1 > vdd/2 ? 1 : 0'
.meas tran r21b2 find v(Q2) at=133.8n
.meas tran e21b2 param='r21b2 > vdd/2 ? 0 : 1'
.meas tran r21b3 find v(Q3) at=133.8n
.meas tran e21b3 param='r21b3 > vdd/2 ? 1 : 0'
.meas tran r21b4 find v(Q4) at=133.8n
.meas tran e21b4 param='r21b4 > vdd/2 ? 0 : 1'
.meas tran r21b5 find v(Q5) at=133.8n
.meas tran e21b5 param='r21b5 > vdd/2 ? 1 : 0'
.meas tran r21b6 find v(Q6) at=133.8n
.meas tran e21b6 param='r21b6 > vdd/2 ? 0 : 1'
.meas tran r21b7 find v(Q7) at=133.8n
.meas tran e21b7 param='r21b7 > vdd/2 ? 0 : 1'
.meas tran s0 param='e9b0 + e9b1 + e9b2 + e9b3 + e9b4 + e9b5 + e9b6 + e9b7 + e10b0 + e10b1 + e10b2 + e10b3 + e10b4 + e10b5 + e10b6 + e10b7 + e11b0 + e11b1 + e11b2 + e11b3 + e11b4 + e11b5 + e11b6 + e11b7 + e12b0 + e12b1 + e12b2 + e12b3 + e12b4 + e12b5 + e12b6 + e12b7'
.meas tran s1 param='e13b0 + e13b1 + e13b2 + e13b3 + e13b4 + e13b5 + e13b6 + e13b7 + e14b0 + e14b1 + e14b2 + e14b3 + e14b4 + e14b5 + e14b6 + e14b7 + e15b0 + e15b1 + e15b2 + e15b3 + e15b4 + e15b5 + e15b6 + e15b7 + e19b0 + e19b1 + e19b2 + e19b3 + e19b4 + e19b5 + e19b6 + e19b7'
.meas tran s2 param='e20b0 + e20b1 + e20b2 + e20b3 + e20b4 + e20b5 + e20b6 + e20b7 + e21b0 + e21b1 + e21b2 + e21b3 + e21b4 + e21b5 + e21b6 + e21b7'
.meas tran errors param='s0 + s1 + s2'

.tran 20p 134.5n uic
.end
