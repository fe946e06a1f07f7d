* 6T bitcell
.subckt bitcell BL BLB WL VDD VSS
XL BL WL qb q VDD VSS bitcell_half
XR BLB WL q qb VDD VSS bitcell_half
.ends bitcell
