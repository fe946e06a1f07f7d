* StrongARM sense amplifier
.subckt sense_amp RBL RBLB SAE Q VDD VSS

* clocked tail
XTAIL1 TAIL SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 3 um in all; 2 um took 40 ps longer from SAE to Q at ss_cold, 0.9 V, and two halves keep their row 1.5 um tall
XTAIL2 TAIL SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XTAIL1

* input pair, two fingers a side, drawn with the latch nMOS as mirror images about the middle
XINA1 DN RBL TAIL VSS sg13_lv_nmos w=4u l=0.17u $ 1.36 um2 a side for about 3.3 mV of pair offset; 4 um is the latch nMOS' height, so the row grows no taller
XINA2 DN RBL TAIL VSS sg13_lv_nmos w=4u l=0.17u $ same as XINA1
XINB1 DP RBLB TAIL VSS sg13_lv_nmos w=4u l=0.17u $ same as XINA1
XINB2 DP RBLB TAIL VSS sg13_lv_nmos w=4u l=0.17u $ same as XINA1

* cross-coupled pair
XCNA SN SP DN VSS sg13_lv_nmos w=4u l=0.3u $ the largest share of the offset, a 10 mV Vt step moves it about 13 mV; 1.2 um2 for 3.6 mV of Vt sigma, and at 0.3 um it was also faster at ss_cold, 0.9 V than at 0.2 um
XCNB SP SN DP VSS sg13_lv_nmos w=4u l=0.3u $ same as XCNA
XCPA SN SP VDD VDD sg13_lv_pmos w=1u l=0.3u $ restores the losing side; its Vt step moves the offset against XCNA's, and 0.3 um against 0.6 um cut the latch's share of the offset by about a tenth with XCNA at 0.3 um
XCPB SP SN VDD VDD sg13_lv_pmos w=1u l=0.3u $ same as XCPA

* reset while SAE is low
XRSN SN SAE VDD VDD sg13_lv_pmos w=0.8u l=0.2u $ restores SN with DN and TAIL behind it to 90 % within 0.7 ns at ss_cold, 0.9 V, where 0.4/0.26 um took 1.7 ns and the next read started from a low SN; 0.2 um for less Vt spread at SAE, no longer because eight of these load SAE
XRSP SP SAE VDD VDD sg13_lv_pmos w=0.8u l=0.2u $ same as XRSN
XRDN DN SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ clears the charge left on DN so no read remembers the last; sized with XRSN for the same 0.7 ns
XRDP DP SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XRDN

* isolation inverters
* The latch must not load SN and SP directly, because its input capacitance follows the stored
* state and gave 23 mV of hysteresis. An inverter presents the same load on both sides at every state.
XISP SET SN VDD VDD sg13_lv_pmos w=2u l=0.13u $ strong pull-up raises the trip point and speeds the set edge at ss 0.9 V; 2 um against 1.2 um saved 50 ps there
XISN SET SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on SN
XIRP RESET SP VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XISP
XIRN RESET SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XISN
XISBP SETB SET VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ drives one NAND input and the Q pull-up
XISBN SETB SET VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ fall edge sets the latch and pulls Q up, the slower of Q's edges, so twice XIRBN
XIRBP RESETB RESET VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ drives the other NAND input
XIRBN RESETB RESET VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ fall edge resets the latch; Q falls from RESET directly

* NAND set-reset latch, set by SETB low
XSPA QS SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ set edge, QS rises through one pMOS
XSPB QS QR VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holding device only
XSNA QS SETB SMID VSS sg13_lv_nmos w=1u l=0.13u $ two in series, sized for the reset edge at ss 0.9 V
XSNB SMID QR VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XSNA
XRPA QR RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XSPA
XRPB QR QS VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XSPB
XRNA QR RESETB RMID VSS sg13_lv_nmos w=1u l=0.13u $ same as XSNA
XRNB RMID QS VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XSNA

* output driver and keeper
* Q is driven straight from SETB and RESET, so a read reaches Q two gates after the latch
* instead of four; the NAND latch only holds Q between reads, through a weak inverter.
XQP Q SETB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives 10 fF plus wire at ss 0.9 V
XQN Q RESET VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pMOS width for balanced edges
XKP Q QR VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ holds Q; long, so the driver overrides it at once
XKN Q QR VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ same as XKP
.ends sense_amp
