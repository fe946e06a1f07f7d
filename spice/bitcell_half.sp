* Bitcell half
.subckt bitcell_half BIT WL IN OUT VDD VSS
XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum width, since a stronger pull-up drains the negative kick and the write then fails at 1.32 V
XPD OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ cell ratio 2.0 with XPG, lengthened rather than widened to keep the nMOS strip narrow
XPG BIT WL OUT VSS sg13_lv_nmos w=0.15u l=0.6u $ 0.6 um: the cell sweep gave an unassisted WL_crit at sf_cold, 0.90 V, of 0.92 and 1.05 ns (mean + 3 sigma, two seeds), but the final macro 0.56 ns on signoff's seed; 0.7 um left cells unwritten at 1.32 V
.ends bitcell_half
