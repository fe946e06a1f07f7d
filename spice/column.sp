* Drawn column: one pair with its driver and sense amplifier
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB RSELB WSEL D WEN NBLF LOWV SAE Q RBL RBLB WBL WBLB BL BLB VDD VSS
XPAIR BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB RBL RBLB WBL WBLB RSELB WSEL VDD VSS colpair
XDRV WBL WBLB D WEN NBLF LOWV VDD VSS write_driver
XSA RBL RBLB SAE Q VDD VSS sense_amp
.ends column
