* Bitcell half
.subckt bitcell_half BIT WL IN OUT VDD VSS
XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum width, since a stronger pull-up drains the negative kick and the write then fails at 1.32 V
XPD OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ cell ratio 1.67 with XPG, lengthened rather than widened to keep the nMOS strip narrow
XPG BIT WL OUT VSS sg13_lv_nmos w=0.15u l=0.5u $ 0.5 um: with 0.7 um the standard kick left 1 to 4 of 256 cells unwritten at sf_cold, 1.32 V, under mismatch
.ends bitcell_half
