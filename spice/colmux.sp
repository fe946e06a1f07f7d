* Column mux leg
.subckt colmux BL BLB RBL RBLB WBL WBLB RSELB WSEL VDD VSS
XRL RBL RSELB BL VDD sg13_lv_pmos w=0.5u l=0.13u $ read pass, a pMOS passes the high level near VDD
XRR RBLB RSELB BLB VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XRL
XWL WBL WSEL BL VSS sg13_lv_nmos w=1.0u l=0.13u $ write pass, an nMOS carries the kick below VSS, kept in the 1.8 kOhm pull-down budget
XWR WBLB WSEL BLB VSS sg13_lv_nmos w=1.0u l=0.13u $ same as XWL
.ends colmux
