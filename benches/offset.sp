sense amplifier input offset

.option method=gear reltol=1e-3 chgtol=1e-16

* The amplifier has no range input, so the row's LOWV setting is only recorded here.
.param range_low={lowv}

* bit-line drops of the two reads, volts
.param drop_bl1=0 drop_blb1=0.1 drop_bl2=0.01 drop_blb2=0

* supply
VSUP vdd 0 {vdd}

* precharge and sense enable through kit buffers
* The judged read holds SAE for 2 ns, because at ss, 0.90 V, a split of a few millivolts takes
* more than 0.7 ns to resolve and Q was still between the rails.
VPRE preb_in 0 PWL(0 0 1n 0 1.1n {vdd} 4.0n {vdd} 4.1n 0 5.4n 0 5.5n {vdd})
XBPRE preb preb_in vdd 0 sg13g2_buf_2
VSAE sae_in 0 PWL(0 0 3.0n 0 3.1n {vdd} 3.8n {vdd} 3.9n 0 7.5n 0 7.6n {vdd} 9.6n {vdd} 9.7n 0)
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* split sources, one behind each bit line
VDRBL pull_bl 0 PWL(0 {vdd} 1.2n {vdd} 1.7n {vdd-drop_bl1} 4.0n {vdd-drop_bl1} 4.2n {vdd} 5.6n {vdd} 6.1n {vdd-drop_bl2})
VDRBLB pull_blb 0 PWL(0 {vdd} 1.2n {vdd} 1.7n {vdd-drop_blb1} 4.0n {vdd-drop_blb1} 4.2n {vdd} 5.6n {vdd} 6.1n {vdd-drop_blb2})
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

* Each trial reads twice. The first read has a 100 mV split of the opposite sign to the trial, so
* Q is known before the trial read and a dead amplifier cannot pass for a decision.
let low = -40
let high = 40
let split_low = 0
let split_high = 0
let trial = 0
let step = 0
let failed = 0
let steps = 12
while step lt steps
  if step eq 0
    let const.trial = const.low
  end
  if step eq 1
    let const.trial = const.high
  end
  if step gt 1
    let const.trial = (const.low + const.high) / 2
  end

  * set the drops of both reads
  let drop = abs(trial) / 1000
  if trial gt 0
    alterparam drop_bl1 = 0.1
    alterparam drop_blb1 = 0
    alterparam drop_bl2 = 0
    alterparam drop_blb2 = $&drop
  else
    alterparam drop_bl1 = 0
    alterparam drop_blb1 = 0.1
    alterparam drop_bl2 = $&drop
    alterparam drop_blb2 = 0
  end
  reset
  tran 5p 9.8n

  * judge the first read, then the trial read
  let sae_share = v(sae) / v(vdd)
  let q_share = v(q) / v(vdd)
  let split = v(rbl) - v(rblb)
  let first_q = -100
  let second_q = -100
  let split_at_sae = -100
  let sae_time = -100
  meas tran sae_time when sae_share=0.5 rise=2
  meas tran split_at_sae find split when sae_share=0.5 rise=2
  meas tran first_q find q_share at=5n
  meas tran second_q find q_share at=9.5n
  if sae_time lt -50 or split_at_sae lt -50 or first_q lt -50 or second_q lt -50
    let const.failed = 1
  end
  let expect_first = trial le 0
  if abs(first_q - expect_first) gt 0.2
    let const.failed = 1
  end
  let read_one = second_q gt 0.5
  echo "trial $&trial mV split $&split_at_sae Q $&second_q"

  * keep the bracket, checking its ends
  if step eq 0
    if read_one
      let const.failed = 1
    end
    let const.split_low = split_at_sae
  end
  if step eq 1
    if read_one eq 0
      let const.failed = 1
    end
    let const.split_high = split_at_sae
  end
  if step gt 1
    if read_one
      let const.high = trial
      let const.split_high = split_at_sae
    else
      let const.low = trial
      let const.split_low = split_at_sae
    end
  end
  if failed
    let const.step = steps
  else
    let const.step = step + 1
  end
end

if failed eq 0
  let mv = 1000 * (split_low + split_high) / 2
  print mv
end
.endc

.end
