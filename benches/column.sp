column: a 0 then a 1 read from the drawn column
.param lowv=0
.option method=gear reltol=1e-3 chgtol=1e-16

* preset the output latch to 1
* Q starts at the complement of the first read, so a read that never turns Q over fails. QS and
* QR are the only inner nodes of the amplifier that the deck names. The run starts from an
* operating point, not uic, so that SETB, RESETB and the bit lines start idle around the preset
* instead of at 0 V.
.ic v(q)={vdd} v(xcol.xsa.qs)={vdd} v(xcol.xsa.qr)=0

* bound Q's edge after SAE
* A working amplifier turns Q over within 1 ns of SAE at the corners of signoff/column.toml, so
* 2.5 ns leaves a wide margin. The bound must stay under the 4.5 ns between the reads, so that
* the first read cannot take the second read's edge as its own.
.param q_bound=2.5n

VDD vdd 0 {vdd}

* turn precharge off for each access, through kit gates
VPRE preb_in 0 PWL(0 0 1n 0 1.1n {vdd} 4.3n {vdd} 4.4n 0 5.5n 0 5.6n {vdd} 8.8n {vdd} 8.9n 0)
XBPRE preb preb_in vdd 0 sg13g2_buf_2

* hold read select on through precharge
* The decoder keeps RSELB low on the selected leg between reads, so RBL and RBLB are precharged
* with the bit lines. Turned off with precharge, they float at the last read's levels, which
* took 211 mV from the second read's split at ss_cold.
VRS rsel_in 0 {vdd}
XIRS rselb rsel_in vdd 0 sg13g2_inv_2

* pulse word lines 0 then 1 for 1.5 ns, the macro's three chain units at ss_cold, 0.90 V
VWL0 wl0_in 0 PWL(0 0 1.5n 0 1.6n {vdd} 3.1n {vdd} 3.2n 0)
XBWL0 wl0 wl0_in vdd 0 sg13g2_buf_4
XCWL0 wl0 0 cparasitic c=8f
VWL1 wl1_in 0 PWL(0 0 6n 0 6.1n {vdd} 7.6n {vdd} 7.7n 0)
XBWL1 wl1 wl1_in vdd 0 sg13g2_buf_4
XCWL1 wl1 0 cparasitic c=8f

* fire sense enable as each word line falls
VSAE sae_in 0 PWL(0 0 3.1n 0 3.2n {vdd} 4.1n {vdd} 4.2n 0 7.6n 0 7.7n {vdd} 8.6n {vdd} 8.7n 0)
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* idle the write path
VLV lowv_in 0 {lowv*vdd}
XBLV lowv lowv_in vdd 0 sg13g2_buf_1

XCOL wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb rselb 0 0 0 0 lowv sae q rbl rblb wbl wblb bl blb vdd 0 column
XCQ q 0 cparasitic c=10f

* store 0 in cell 0 and 1 in the other fifteen
* The first read is the worst case, with fifteen cells leaking into BLB against its split. The
* second read (cell 1) has only cell 0 against it.
.ic v(xcol.xpair.xcell0.q)=0 v(xcol.xpair.xcell0.qb)={vdd}
.ic v(xcol.xpair.xcell1.q)={vdd} v(xcol.xpair.xcell1.qb)=0
.ic v(xcol.xpair.xcell2.q)={vdd} v(xcol.xpair.xcell2.qb)=0
.ic v(xcol.xpair.xcell3.q)={vdd} v(xcol.xpair.xcell3.qb)=0
.ic v(xcol.xpair.xcell4.q)={vdd} v(xcol.xpair.xcell4.qb)=0
.ic v(xcol.xpair.xcell5.q)={vdd} v(xcol.xpair.xcell5.qb)=0
.ic v(xcol.xpair.xcell6.q)={vdd} v(xcol.xpair.xcell6.qb)=0
.ic v(xcol.xpair.xcell7.q)={vdd} v(xcol.xpair.xcell7.qb)=0
.ic v(xcol.xpair.xcell8.q)={vdd} v(xcol.xpair.xcell8.qb)=0
.ic v(xcol.xpair.xcell9.q)={vdd} v(xcol.xpair.xcell9.qb)=0
.ic v(xcol.xpair.xcell10.q)={vdd} v(xcol.xpair.xcell10.qb)=0
.ic v(xcol.xpair.xcell11.q)={vdd} v(xcol.xpair.xcell11.qb)=0
.ic v(xcol.xpair.xcell12.q)={vdd} v(xcol.xpair.xcell12.qb)=0
.ic v(xcol.xpair.xcell13.q)={vdd} v(xcol.xpair.xcell13.qb)=0
.ic v(xcol.xpair.xcell14.q)={vdd} v(xcol.xpair.xcell14.qb)=0
.ic v(xcol.xpair.xcell15.q)={vdd} v(xcol.xpair.xcell15.qb)=0

.tran 10p 10.4n 0 0.2n

* measure the splits at SAE, positive for the value read
.meas tran rbl_0 find v(rbl) when v(sae)='vdd/2' rise=1
.meas tran rblb_0 find v(rblb) when v(sae)='vdd/2' rise=1
.meas tran rbl_1 find v(rbl) when v(sae)='vdd/2' rise=2
.meas tran rblb_1 find v(rblb) when v(sae)='vdd/2' rise=2
.meas tran split0_mv param='1000*(rblb_0 - rbl_0)'
.meas tran split1_mv param='1000*(rbl_1 - rblb_1)'
.meas tran split_mv param='min(split0_mv, split1_mv)'

* time Q's edges against SAE
* A measure that finds no edge leaves its time at the 0 given here, before SAE, so the read
* counts as wrong.
.param q_fall=0 q_rise=0
.meas tran sae_0 when v(sae)='vdd/2' rise=1
.meas tran sae_1 when v(sae)='vdd/2' rise=2
.meas tran q_fall when v(q)='vdd/2' fall=1 td=3.1n
.meas tran q_rise when v(q)='vdd/2' rise=1 td=7.6n
.meas tran q_end0 find v(q) at=7.5n
.meas tran q_end1 find v(q) at=10.3n
.meas tran sae_to_q0_ns param='1e9*(q_fall - sae_0)'
.meas tran sae_to_q1_ns param='1e9*(q_rise - sae_1)'

* count wrong reads
.meas tran wrong0 param='q_fall > sae_0 && q_fall < sae_0 + q_bound && q_end0 < vdd/2 ? 0 : 1'
.meas tran wrong1 param='q_rise > sae_1 && q_rise < sae_1 + q_bound && q_end1 > vdd/2 ? 0 : 1'
.meas tran wrong param='wrong0 + wrong1'
.end
