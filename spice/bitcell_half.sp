* Bitcell half
.subckt bitcell_half BIT WL IN OUT VDD VSS
XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum width, since a stronger pull-up drains the negative kick and the write then fails at 1.32 V
XPD OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ cell ratio 2.3 with XPG, lengthened rather than widened to keep the nMOS strip narrow
XPG BIT WL OUT VSS sg13_lv_nmos w=0.15u l=0.7u $ long channel weakens the access against XPU and cuts leakage from a line driven below VSS
.ends bitcell_half
