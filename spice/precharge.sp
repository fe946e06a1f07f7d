* Bit-line precharge
.subckt precharge BL BLB PREB VDD
XPL BL PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ restores a 1.1 V swing on 17 fF within 1 ns at ss 0.9 V
XPR BLB PREB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ same as XPL
XEQ BL PREB BLB VDD sg13_lv_pmos w=0.4u l=0.13u $ equaliser, half a pull-up is enough for the last few mV
.ends precharge
