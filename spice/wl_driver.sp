* Word-line driver
.subckt wl_driver LOW HIGH WL VDD VSS
XNP1 wlb LOW VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ NAND of the two predecoded lines
XNP2 wlb HIGH VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNN1 wlb LOW mid VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series, sized to the driver's input
XNN2 mid HIGH VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XDP WL wlb VDD VDD sg13_lv_pmos w=2u l=0.13u $ 32 access gates and 42 um of wire, rise within 150 ps at ss 0.9 V
XDN WL wlb VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds the row low against the bit-line coupling
.ends wl_driver
