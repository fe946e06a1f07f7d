column: read split and Q of the drawn column alone
.param lowv=0
.option method=gear reltol=1e-3 chgtol=1e-16

VDD vdd 0 {vdd}

* precharge off and read select on for the access, through kit gates
VPRE preb_in 0 PWL(0 0 1n 0 1.1n {vdd} 4.3n {vdd} 4.4n 0)
XBPRE preb preb_in vdd 0 sg13g2_buf_2
XIRS rselb preb_in vdd 0 sg13g2_inv_2

* word line 0 for 1.5 ns, the macro's three chain units at ss_cold, 0.90 V, and sense enable as it falls
VWL wl_in 0 PWL(0 0 1.5n 0 1.6n {vdd} 3.1n {vdd} 3.2n 0)
XBWL wl0 wl_in vdd 0 sg13g2_buf_4
XCWL wl0 0 cparasitic c=8f
VSAE sae_in 0 PWL(0 0 3.1n 0 3.2n {vdd} 4.1n {vdd} 4.2n 0)
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* write path idle
VLV lowv_in 0 {lowv*vdd}
XBLV lowv lowv_in vdd 0 sg13g2_buf_1

XCOL wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb rselb 0 0 0 0 lowv sae q rbl rblb wbl wblb bl blb vdd 0 column
XCQ q 0 cparasitic c=10f

* cell 0 holds 0, the other fifteen hold 1 and leak into BLB against the split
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

.tran 10p 4.8n 0 0.2n uic
.meas tran rbl_at_sae find v(rbl) when v(sae)='vdd/2' rise=1
.meas tran rblb_at_sae find v(rblb) when v(sae)='vdd/2' rise=1
.meas tran q_read find v(q) at=4.0n
.meas tran split_mv param='1000*(rblb_at_sae - rbl_at_sae)'
.meas tran wrong param='q_read > vdd/2 ? 1 : 0'
.end
