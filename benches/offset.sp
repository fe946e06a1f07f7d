sense amplifier input offset on the drawn column

.option method=gear reltol=1e-3 chgtol=1e-16

* supply and idle write side
VSUP vdd 0 {vdd}
VLV lowv 0 {lowv*vdd}

* precharge and sense enable through kit buffers
* The first read holds SAE for 2 ns and the judged one for 2.9 ns. At ss_cold, 0.90 V, the drawn
* amplifier takes about 1.3 ns from SAE to SETB or RESETB and 2.2 ns to Q, and a judged read
* that sampled Q 1.9 ns after SAE found Q still set from the first read.
VPRE preb_in 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 3.0n 0 3.1n {vdd})
XBPRE preb preb_in vdd 0 sg13g2_buf_2
VSAE sae_in 0 PWL(0 0 0.1n 0 0.2n {vdd} 2.1n {vdd} 2.2n 0 4.6n 0 4.7n {vdd})
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* split sources behind 10 kOhm, levels set by the search
VDRBL pull_bl 0 PWL(0 {vdd} 2.3n {vdd} 2.8n {vdd})
VDRBLB pull_blb 0 PWL(0 {vdd} 2.3n {vdd} 2.8n {vdd})
RBL pull_bl bl 10k
RBLB pull_blb blb 10k

* drawn column, word lines low, read select on
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb 0 0 0 0 0 lowv sae q rbl rblb wbl wblb bl blb vdd 0 column
XCQ q 0 cparasitic c=10f

* second pair's mux leg and the wire between the legs
* Only the leg is modelled. Its bit lines sit at VDD, as they do precharged with no word line up.
XLEG vdd vdd rbl rblb wbl wblb vdd 0 vdd 0 colmux
XCRBL rbl 0 cparasitic c=3f
XCRBLB rblb 0 cparasitic c=3f
XCWBL wbl 0 cparasitic c=3f
XCWBLB wblb 0 cparasitic c=3f

.save v(sae) v(q) v(rbl) v(rblb) v(xcol.xsa_sn) v(xcol.xsa_sp)

.control
set noaskquit

* Splits are in mV, RBL minus RBLB at the sources. Each transient makes two reads: the first from
* the operating point at split_first, the second after a precharge at split_second. The split is
* taken just before SAE rises, because the drawn SAE wire couples into RBL on the edge.
let supply = @vsup[dc]
let split_first = 0
let split_second = 0

* search state
let center = 0
let known_low = -1000
let known_high = 1000
let spread = 40
let width = 6.4
let low = 0
let high = 0
let split_low = 0
let split_high = 0
let need_low = 1
let need_high = 1
let phase = 0
let estimates = 0
let misses = 0
let runs = 0
let failed = 0

* Phase 0 estimates the threshold, phase 1 checks the bracket ends and phase 2 bisects. A checked
* trial's first read has a 100 mV split to the far side of the estimate, so Q is known before the
* trial read and a dead amplifier cannot pass for a decision.
while phase lt 3
  destroy all
  let ran = phase

  * pick the splits of both reads
  if ran eq 0
    if center lt 0
      let split_first = center + spread
      let split_second = center - spread
    else
      let split_first = center - spread
      let split_second = center + spread
    end
  else
    if ran eq 2
      let split_second = (low + high) / 2
    else
      if need_low
        let split_second = low
      else
        let split_second = high
      end
    end
    if split_second gt center
      let split_first = center - 100
    else
      let split_first = center + 100
    end
  end

  * set the source levels and run
  let bl_first = supply + 0.001 * split_first * (split_first lt 0)
  let blb_first = supply - 0.001 * split_first * (split_first gt 0)
  let bl_second = supply + 0.001 * split_second * (split_second lt 0)
  let blb_second = supply - 0.001 * split_second * (split_second gt 0)
  alter @vdrbl[pwl] = [ 0 $&bl_first 2.3n $&bl_first 2.8n $&bl_second ]
  alter @vdrblb[pwl] = [ 0 $&blb_first 2.3n $&blb_first 2.8n $&blb_second ]
  tran 5p 7.5n 0 50p
  let const.runs = runs + 1

  * measure both reads
  let sae_share = v(sae) / supply
  let q_share = v(q) / supply
  let split = v(rbl) - v(rblb)
  let sae_first = -100
  let sae_second = -100
  meas tran sae_first when sae_share=0.5 rise=1
  meas tran sae_second when sae_share=0.5 rise=2
  if sae_first lt -50 or sae_second lt -50
    let const.failed = 1
  end
  meas tran measured_first find split at=0.1n
  meas tran measured_second find split at=4.6n
  meas tran first_q find q_share at=4.6n
  meas tran second_q find q_share at=7.5n
  let read_one = second_q gt 0.5

  * estimate from the latch's swing
  * SN minus SP, taken as their mean falls through 60 % of VDD, is close to linear in the split
  * near the threshold. The first read sees settled lines and the second a line still settling,
  * so both are fitted on the split at the amplifier and the zero is scaled back to the sources
  * by the second read's settled share. The two decisions bound the estimate.
  if ran eq 0 and failed eq 0
    let common = (v(xcol.xsa_sn) + v(xcol.xsa_sp)) / (2 * supply)
    let sense = v(xcol.xsa_sn) - v(xcol.xsa_sp)
    let swing_first = -100
    let swing_second = -100
    meas tran swing_first when common=0.6 fall=1 td=$&sae_first
    meas tran swing_second when common=0.6 fall=1 td=$&sae_second
    if swing_first lt -50 or swing_second lt -50
      let const.failed = 1
    end
    meas tran sense_first find sense at=$&swing_first
    meas tran sense_second find sense at=$&swing_second
    let estimate = center
    if abs(sense_first - sense_second) gt 1e-6
      let zero = measured_first + (measured_second - measured_first) * sense_first / (sense_first - sense_second)
      let estimate = zero * split_second / measured_second
    end
    echo "estimate $&estimate mV from reads at $&split_first and $&split_second mV"

    * bound the threshold by the decisions and place the next center
    if first_q gt 0.5
      let const.known_high = known_high - (known_high - split_first) * (split_first lt known_high)
    else
      let const.known_low = known_low + (split_first - known_low) * (split_first gt known_low)
    end
    if second_q gt 0.5
      let const.known_high = known_high - (known_high - split_second) * (split_second lt known_high)
    else
      let const.known_low = known_low + (split_second - known_low) * (split_second gt known_low)
    end
    if known_low ge known_high
      let const.failed = 1
    end
    if estimate le known_low or estimate ge known_high
      let estimate = (known_low + known_high) / 2
      if known_low lt -999
        let estimate = known_high - 2 * spread
      end
      if known_high gt 999
        let estimate = known_low + 2 * spread
      end
    end
    let const.estimates = estimates + 1
    if known_high - known_low le 2 * spread or abs(estimate - center) le 1.5 * spread
      let const.center = estimate
      let const.low = estimate - width / 2
      let const.high = estimate + width / 2
      let const.phase = 1
    else
      let move = estimate - center
      if move gt 200
        let move = 200
      end
      if move lt -200
        let move = -200
      end
      let const.center = center + move
      if estimates ge 5
        let const.failed = 1
      end
    end
  end

  * judge a checked trial
  if ran gt 0
    let expect_first = split_second le center
    if abs(first_q - expect_first) gt 0.2
      let const.failed = 1
    end
    echo "trial $&split_second mV split $&measured_second Q $&second_q"
  end

  * move the bracket until its ends read 0 and 1
  * A missed end becomes the other end, and the width doubles.
  if ran eq 1 and failed eq 0
    if need_low
      if read_one
        let const.high = low
        let const.split_high = measured_second
        let const.need_high = 0
        let const.low = low - width
        let const.width = 2 * width
        let const.misses = misses + 1
      else
        let const.split_low = measured_second
        let const.need_low = 0
      end
    else
      if read_one
        let const.split_high = measured_second
        let const.need_high = 0
      else
        let const.low = high
        let const.split_low = measured_second
        let const.high = high + width
        let const.width = 2 * width
        let const.misses = misses + 1
      end
    end
    if misses gt 5
      let const.failed = 1
    end
    if need_low eq 0 and need_high eq 0
      let const.phase = 2
    end
  end

  * halve the bracket
  if ran eq 2 and failed eq 0
    if read_one
      let const.high = split_second
      let const.split_high = measured_second
    else
      let const.low = split_second
      let const.split_low = measured_second
    end
  end

  * stop at 0.1 mV, or on a failed check
  if phase eq 2 and high - low lt 0.1001
    let const.phase = 3
  end
  if failed or runs ge 24
    let const.failed = 1
    let const.phase = 3
  end
end

if failed eq 0
  let mv = 1000 * (split_low + split_high) / 2
  print mv
end
.endc

.end
