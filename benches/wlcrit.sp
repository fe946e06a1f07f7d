wlcrit: critical word-line pulse with and without the negative bit-line kick
.include ../spice/bitslice.sp
.include slice_fixture.inc
.include ../build/benches/slice_1.inc
.param lowv=1 wlw=2n assist=1 wlstart=3n
* Each operating point goes straight to gmin stepping, since the direct Newton solve never
* converged on this deck; that saves about 15 % of a sample (43.9 against 51.3 s at sf_cold,
* 0.90 V, with the same figures).
.option method=trap reltol=1e-3 chgtol=1e-16 noopiter

VDD vdd 0 {vdd}

* precharge off and driver on for the whole write
VACT act_in 0 PWL(0 0 1n 0 1.1n {vdd} {wlstart+wlw+2.5n} {vdd} {wlstart+wlw+2.6n} 0)
XBPRE preb act_in vdd 0 sg13g2_buf_4
XBWEN wen act_in vdd 0 sg13g2_buf_2

* the macro's timing block fires the kick on a write, none when assist = 0
* Its WLEN carries a load like the four predecoder gates, and the bench's word-line enable is
* moved onto it, so only the word line's width is the bench's.
XBACT act act_in vdd 0 sg13g2_buf_2
VWE we_in 0 {assist*vdd}
XBWE we we_in vdd 0 sg13g2_buf_1
XTIM act we preb_own wlen_own sae_own wen_own nblf done vdd 0 timing
XCWLEN wlen_own 0 cparasitic c=4f

* bench word-line enable
VWLEN wlen_in 0 PWL(0 0 {wlstart} 0 {wlstart+0.1n} {vdd} {wlstart+wlw} {vdd} {wlstart+wlw+0.1n} 0)
XBWLEN wlen wlen_in vdd 0 sg13g2_buf_2

* static inputs
VD d_in 0 0
XBD d d_in vdd 0 sg13g2_buf_1
VLV lowv_in 0 {lowv*vdd}
XBLV lowv lowv_in vdd 0 sg13g2_buf_1
VA a_in 0 0
XBA a a_in vdd 0 sg13g2_buf_1
VSAE sae_in 0 0
XBSAE sae sae_in vdd 0 sg13g2_buf_1

.tran 10p 9.5n 0 0.2n
.control
* state lives in the const plot, since each run makes a new current plot
let on_ns = 0
let off_ns = 0
let on_cross_ns = 0
let off_cross_ns = 0
let level_mv = 0
let line_mv = 0
let half = 0
let result = 0
let low = 0
let high = 0
let width = 0
let flips = 0
let tries = 0
let stop = 0
let look = 0
let res = 0
let q_value = 0
let t_value = 0
let start = 0
let wl_rise_ns = 0
let plate_fall_ns = 0
let kick_lead_ns = 0

* move the bench's word-line enable onto the timing block's own write window
alterparam assist = 1
alterparam wlw = 1e-9
alterparam wlstart = 3e-9
reset
tran 10p 6e-9 0 0.2n
let const.half = v(vdd)[0]/2
meas tran t_own when v(wlen_own)=$&const.half rise=1
meas tran t_bench when v(wlen)=$&const.half rise=1
let const.start = 3e-9 + t_own - t_bench
destroy all
if start lt 1e-9
  echo "word-line enable of the timing block not found"
  quit 1
end
alterparam wlstart = $&const.start

* trials of 1.5 ns and then the 5 ns cap, a bracket just around the crossing time of the first
* trial that flips, then bisection to 20 ps with the kick and 40 ps without it
* Most cells flip well within 1.5 ns, so the short trial saves the 5 ns one. The bracket is
* 0.16 ns either side of the trial's crossing time in units of wlw, and bisection starts at its
* middle, so four steps narrow it to 20 ps and three to 40 ps (the loop stops under 25 and
* 45 ps). The figure is the shortest pulse seen to flip the cell, so it is high by up to one
* step. The top of the bracket is run only when no step flipped; if it does not flip either,
* the bracket reaches up to the 5 ns cap instead, so a wrong guess costs time, not accuracy.
foreach kick 1 0
  alterparam assist = $kick
  let const.res = 2.5e-11 + 2e-11*(1 - $kick)
  let const.result = 5
  let const.t_value = 0
  let const.q_value = 10
  foreach trial 1.5e-9 5e-9
    if const.q_value gt const.half
      alterparam wlw = $trial
      reset
      let const.stop = const.start + $trial + 2.9e-9
      let const.look = const.stop - 1e-10
      tran 10p $&const.stop 0 0.2n
      let const.half = v(vdd)[0]/2
      meas tran q_cap find v(xs.xcol.xpair_xcell0_q) at=$&const.look
      let const.q_value = q_cap
      if q_cap lt const.half
        meas tran t_rise when v(wl0)=$&const.half rise=1
        meas tran t_cross when v(xs.xcol.xpair_xcell0_q)=v(xs.xcol.xpair_xcell0_qb) cross=1
        let const.t_value = t_cross - t_rise
        if $kick = 1
          meas tran t_plate when v(xs.xcol.xdrv_plate1)=$&const.half fall=1
          let const.wl_rise_ns = t_rise*1e9
          let const.plate_fall_ns = t_plate*1e9
          let const.kick_lead_ns = (t_rise - t_plate)*1e9
        end
      end
      destroy all
    end
  end
  if q_value lt half
    let low = t_value - 1.6e-10
    if low lt 1e-11
      let low = 1e-11
    end
    let high = t_value + 1.6e-10
    let width = (low + high)/2
    let flips = 0
    let tries = 0
    while tries lt 24
      let tries = tries + 1
      alterparam wlw = $&width
      reset
      let stop = start + width + 2.3e-9
      let look = stop - 1e-10
      tran 10p $&stop 0 0.2n
      meas tran q_try find v(xs.xcol.xpair_xcell0_q) at=$&const.look
      let const.q_value = q_try
      if q_try lt const.half
        meas tran wl_width trig v(wl0) val=$&const.half rise=1 targ v(wl0) val=$&const.half fall=1
        meas tran line_fall find v(xs.bl0) when v(wl0)=$&const.half fall=1
        let const.result = wl_width*1e9
        let const.line_mv = line_fall*1000
      end
      destroy all
      if q_value lt half
        let high = width
        let flips = 1
      else
        let low = width
        if low ge high
          let high = 5e-9
        end
      end
      if high - low lt res
        if flips = 1
          break
        end
        let width = high
      else
        let width = (low + high)/2
      end
    end
  end
  if $kick = 1
    let on_ns = result
    let on_cross_ns = t_value*1e9
    let level_mv = line_mv
  else
    let off_ns = result
    let off_cross_ns = t_value*1e9
  end
end
print on_ns off_ns level_mv on_cross_ns off_cross_ns wl_rise_ns plate_fall_ns kick_lead_ns
.endc
.end
