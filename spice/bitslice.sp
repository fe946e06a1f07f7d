* Bit slice: drawn column and the second pair
.subckt bitslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB RSELB0 RSELB1 WSEL0 WSEL1 D WEN NBLF LOWV SAE Q VDD VSS
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB RSELB0 WSEL0 D WEN NBLF LOWV SAE Q rbl rblb wbl wblb bl0 blb0 VDD VSS column
XPAIR1 bl1 blb1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB rbl rblb wbl wblb RSELB1 WSEL1 VDD VSS colpair

* bit-line wire of the second pair, as Magic extracts it on the drawn one (10.9 and 10.6 fF)
* The drawn pair's lines carry their extracted wire already, so they get no estimate here.
XWBL1 bl1 VSS cparasitic c=11f
XWBLB1 blb1 VSS cparasitic c=11f

* read and write lines between the two mux legs, about 12 um of Metal2
XCRBL rbl VSS cparasitic c=3f
XCRBLB rblb VSS cparasitic c=3f
XCWBL wbl VSS cparasitic c=3f
XCWBLB wblb VSS cparasitic c=3f
.ends bitslice
