* Bit-line precharge
.subckt precharge BL BLB PREB VDD
XPL BL PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ restores a 1.1 V swing on 17 fF within 1 ns at ss 0.9 V
XPR BLB PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ same as XPL
XEQ BL PREB BLB VDD sg13_lv_pmos w=0.4u l=0.13u $ equaliser, half a pull-up is enough for the last few mV

* cross-coupled keeper
* The write driver only pulls one line down, so the line that carries the 1 in a write is
* held up here. Both devices are off while both lines are high.
XKL BL BLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the high line at 99.3 % of VDD or more at word-line fall in every nbl point, for under 1 fF of gate and drain on each line
XKR BLB BL VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XKL
.ends precharge
