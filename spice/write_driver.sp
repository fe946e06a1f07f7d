* Write driver with negative bit-line kick
.subckt write_driver WBL WBLB D WEN NBLF LOWV VDD VSS

* data and enable
XDBP db D VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ local inverse of D, light load
XDBN db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWBP wenb WEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives both NOR gates and 7 fF of drawn wire
XWBN wenb WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ half of XWBP

* pull-down gates, NOR(wenb, D) selects WBL and NOR(wenb, db) selects WBLB
XGLP1 gl1 wenb VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair, 2 um each for XPDL's gate and the 6 fF of drawn wire on gl
XGLP2 gl D gl1 VDD sg13_lv_pmos w=2u l=0.13u $ same as XGLP1
XGLN1 gl wenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGLN2 gl D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGRP1 gr1 wenb VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as the WBL side
XGRP2 gr db gr1 VDD sg13_lv_pmos w=2u l=0.13u $ same as XGLP1
XGRN1 gr wenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGRN2 gr db VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* pull-downs to the floating node
XPDL WBL gl neg VSS sg13_lv_nmos w=2u l=0.13u $ about 0.6 kOhm at ss 0.9 V, keeps the path to VSS under 1.8 kOhm
XPDR WBLB gr neg VSS sg13_lv_nmos w=2u l=0.13u $ same as XPDL

* clamp, opens one stage before the plate falls
XCKP clamp NBLF VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the clamp, the fire inverter and 13 fF of drawn wire
XCKN clamp NBLF VSS VSS sg13_lv_nmos w=1u l=0.13u $ drops the clamp and 13 fF of drawn wire, the edge that fires the plate
XCLAMP neg clamp VSS VSS sg13_lv_nmos w=3.4u l=0.13u $ holds neg at VSS while the line discharges; 3 um left the line at 2.1 % of VDD at the kick, ss_cold, 0.90 V
XFWP fire clamp VDD VDD sg13_lv_pmos w=2u l=0.13u $ one stage of delay after the clamp, sized for a sharp plate edge through 9 fF of drawn wire; 1.4 um left NEG floating longer before the plate fell, and the line higher
XFWN fire clamp VSS VSS sg13_lv_nmos w=1u l=0.13u $ half of XFWP

* plate drivers, C2 joins only in the low range
XP1P plate1 fire VDD VDD sg13_lv_pmos w=2u l=0.13u $ fast plate edge, the cell drains the kick while the plate moves
XP1N plate1 fire VSS VSS sg13_lv_nmos w=2u l=0.13u
XP2P1 plate2 fire VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND(fire, LOWV) holds plate2 at VDD in the standard range
XP2P2 plate2 LOWV VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP2N1 plate2 fire p2mid VSS sg13_lv_nmos w=2u l=0.13u $ series pair, twice the single width
XP2N2 p2mid LOWV VSS VSS sg13_lv_nmos w=2u l=0.13u

* coupling and ballast capacitors
* The written cell drains the kick through its pass gate and pull-down for as long as the word
* line stays high, and the flip itself dumps the cell's charge into the line. The level at
* word-line fall is the dip less that charge over the node, so the node is made large against it
* and the kick scaled with it. MIM sets C1 and C2, which must track the node; the pMOS pair under
* the capacitors adds node capacitance at ten times the MIM's density, with its channel held at VDD.
XC1 neg plate1 cap_cmim w=4.5u l=5.45u $ 37.6 fF, about 13 % of the node, the standard range kick; tall, so that C1 and C2 fit the width
XC2 neg plate2 cap_cmim w=3.0u l=4.0u $ 18.6 fF, the low range's extra 5 to 6 %
XCB neg VSS cap_cmim w=9.3u l=9.3u $ 131 fF ballast, sets the column's width
XCM1 VDD neg VDD VDD sg13_lv_pmos w=3u l=1.25u $ 46 fF of gate at every corner, inverted while neg is near VSS; a short channel keeps it fast enough for the kick
XCM2 VDD neg VDD VDD sg13_lv_pmos w=3u l=1.25u $ same as XCM1
.ends write_driver
