* Three cells with the kit's port order, for the converter tests
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A int VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 int B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* Port list continued on a second line
.subckt sg13g2_nor2_1 Y A
+ B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 int A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B int VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
