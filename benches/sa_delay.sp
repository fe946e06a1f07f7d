sense amplifier delay

.option method=gear reltol=1e-3 chgtol=1e-16

* split of every read, volts
.param split=0.1

* supply
VSUP vdd 0 {vdd}

* Three reads: a 0 to set Q, then a 1 and a 0 to time both edges of Q.
VPRE preb_in 0 PWL(0 0 1n 0 1.1n {vdd} 4.0n {vdd} 4.1n 0 5.4n 0 5.5n {vdd}
+ 8.5n {vdd} 8.6n 0 9.9n 0 10n {vdd})
XBPRE preb preb_in vdd 0 sg13g2_buf_2
VSAE sae_in 0 PWL(0 0 3.0n 0 3.1n {vdd} 3.8n {vdd} 3.9n 0 7.5n 0 7.6n {vdd} 8.3n {vdd} 8.4n 0
+ 12n 0 12.1n {vdd} 12.8n {vdd} 12.9n 0)
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* split sources, one behind each bit line
VDRBL pull_bl 0 PWL(0 {vdd} 1.2n {vdd} 1.7n {vdd-split} 4.0n {vdd-split} 4.2n {vdd}
+ 10.1n {vdd} 10.6n {vdd-split})
VDRBLB pull_blb 0 PWL(0 {vdd} 5.6n {vdd} 6.1n {vdd-split} 8.5n {vdd-split} 8.7n {vdd})
RBL pull_bl bl 10k
RBLB pull_blb blb 10k

* bit-line pair with its precharge and mux leg
XCBL bl 0 cparasitic c=14f
XCBLB blb 0 cparasitic c=14f
XPRE bl blb preb vdd precharge
XMUX bl blb rbl rblb wbl wblb 0 0 vdd 0 colmux
XCWBL wbl 0 cparasitic c=2f
XCWBLB wblb 0 cparasitic c=2f

* sense amplifier with its output load
XSA rbl rblb sae q vdd 0 sense_amp
XCQ q 0 cparasitic c=10f

.control
set noaskquit
tran 5p 13.5n

* time both edges of Q from SAE
let sae_share = v(sae) / v(vdd)
let q_share = v(q) / v(vdd)
let rise_ns = -1
let fall_ns = -1
meas tran rise_ns trig sae_share val=0.5 rise=2 targ q_share val=0.5 rise=1 td=7n
meas tran fall_ns trig sae_share val=0.5 rise=3 targ q_share val=0.5 fall=1 td=11.5n
if rise_ns gt 0 and fall_ns gt 0
  let ns = 1e9 * rise_ns
  if fall_ns gt rise_ns
    let ns = 1e9 * fall_ns
  end
  print ns
end
.endc

.end
