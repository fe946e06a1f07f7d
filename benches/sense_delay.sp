sense_delay: SAE to Q of the drawn column at a given bit-line split
.param lowv=0 split_mv=50
.option method=gear reltol=1e-3 chgtol=1e-16

* preset the output latch to 1, the complement of the first read
.ic v(q)={vdd} v(xcol.xsa.qs)={vdd} v(xcol.xsa.qr)=0

VDD vdd 0 {vdd}
VLV lowv 0 {lowv*vdd}

* precharge between the reads, through a kit buffer
VPRE preb_in 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 3.0n 0 3.1n {vdd} 6.7n {vdd} 6.8n 0 7.5n 0 7.6n {vdd})
XBPRE preb preb_in vdd 0 sg13g2_buf_2

* three reads: a 150 mV 0 that sets the latch, then a 1 and a 0 at the split
VSAE sae_in 0 PWL(0 0 0.1n 0 0.2n {vdd} 2.1n {vdd} 2.2n 0 4.6n 0 4.7n {vdd} 6.6n {vdd} 6.7n 0 9.1n 0 9.2n {vdd})
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* split the bit lines through 10 kOhm; each level settles while precharge is off
.param low_first='vdd-0.15' low_split='vdd-split_mv/1000'
VDRBL pull_bl 0 PWL(0 {low_first} 2.3n {low_first} 2.8n {vdd} 6.8n {vdd} 7.3n {low_split})
VDRBLB pull_blb 0 PWL(0 {vdd} 2.3n {vdd} 2.8n {low_split} 6.8n {low_split} 7.3n {vdd})
RBL pull_bl bl 10k
RBLB pull_blb blb 10k

* drawn column, word lines low, read select on
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb 0 0 0 0 0 lowv sae q rbl rblb wbl wblb bl blb vdd 0 column
XCQ q 0 cparasitic c=10f

* second pair's mux leg and the wire between the legs
XLEG vdd vdd rbl rblb wbl wblb vdd 0 vdd 0 colmux
XCRBL rbl 0 cparasitic c=3f
XCRBLB rblb 0 cparasitic c=3f
XCWBL wbl 0 cparasitic c=3f
XCWBLB wblb 0 cparasitic c=3f

.tran 10p 11.5n 0 50p
.meas tran split_rise_mv find par('1000*(v(rbl)-v(rblb))') at=4.65n
.meas tran split_fall_mv find par('1000*(v(rblb)-v(rbl))') at=9.15n
.meas tran t_sae_rise when v(sae)='vdd/2' rise=2
.meas tran t_sae_fall when v(sae)='vdd/2' rise=3
.meas tran t_q_rise when v(q)='vdd/2' rise=1 td=4.6n
.meas tran t_q_fall when v(q)='vdd/2' fall=1 td=9.1n
.meas tran rise_ns param='1e9*(t_q_rise-t_sae_rise)'
.meas tran fall_ns param='1e9*(t_q_fall-t_sae_fall)'
.meas tran saq_ns param='max(rise_ns, fall_ns)'
.end
