* StrongARM sense amplifier
.subckt sense_amp RBL RBLB SAE Q VDD VSS

* clocked tail
XTAIL1 TAIL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u $ 2 um in all sets the evaluation current; two 1 um halves keep their row 1 um tall
XTAIL2 TAIL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XTAIL1

* input pair, two fingers a side, drawn with the latch nMOS as mirror images about the middle
XINA1 DN RBL TAIL VSS sg13_lv_nmos w=3u l=0.17u $ 1 um2 a side for about 4 mV of pair offset; a 10 mV Vt step on one finger moves the offset about 5 mV
XINA2 DN RBL TAIL VSS sg13_lv_nmos w=3u l=0.17u $ same as XINA1
XINB1 DP RBLB TAIL VSS sg13_lv_nmos w=3u l=0.17u $ same as XINA1
XINB2 DP RBLB TAIL VSS sg13_lv_nmos w=3u l=0.17u $ same as XINA1

* cross-coupled pair
XCNA SN SP DN VSS sg13_lv_nmos w=4u l=0.2u $ the largest share of the offset: a 10 mV Vt step moves it 14 to 15 mV, so the input pair does not divide it down; 0.8 um2 takes sigma of Vt from 6.2 mV (2/0.2) to 4.4 mV, short L keeps headroom in the three-device stack at 0.9 V
XCNB SP SN DP VSS sg13_lv_nmos w=4u l=0.2u $ same as XCNA
XCPA SN SP VDD VDD sg13_lv_pmos w=1u l=0.6u $ restores the losing side; 0.6 um against 0.3 um took the drawn amplifier, before its mirrored layout, from 12.7 to 11.9 mV sigma and +26 to -4 mV mean
XCPB SP SN VDD VDD sg13_lv_pmos w=1u l=0.6u $ same as XCPA

* reset while SAE is low
XRSN SN SAE VDD VDD sg13_lv_pmos w=0.4u l=0.26u $ restores SN within the precharge phase; twice the minimum length for about 30 % less Vt spread at SAE, 11.9 to 11.4 mV sigma
XRSP SP SAE VDD VDD sg13_lv_pmos w=0.4u l=0.26u $ same as XRSN
XRDN DN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u $ clears the charge left on DN so no read remembers the last
XRDP DP SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u $ same as XRDN

* isolation inverters
* The latch must not load SN and SP directly, because its input capacitance follows the stored
* state and gave 23 mV of hysteresis. An inverter presents the same load on both sides at every state.
XISP SET SN VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ strong pull-up raises the trip point and speeds the set edge at ss 0.9 V
XISN SET SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on SN
XIRP RESET SP VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ same as XISP
XIRN RESET SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XISN
XISBP SETB SET VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ drives one NAND input at fan-out 2
XISBN SETB SET VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ fall edge sets the latch, so the nMOS is near the pMOS
XIRBP RESETB RESET VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ same as XISBP
XIRBN RESETB RESET VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ same as XISBN

* NAND set-reset latch, set by SETB low
XSPA QS SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ set edge, QS rises through one pMOS
XSPB QS QR VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holding device only
XSNA QS SETB SMID VSS sg13_lv_nmos w=1u l=0.13u $ two in series, sized for the reset edge at ss 0.9 V
XSNB SMID QR VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XSNA
XRPA QR RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XSPA
XRPB QR QS VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XSPB
XRNA QR RESETB RMID VSS sg13_lv_nmos w=1u l=0.13u $ same as XSNA
XRNB RMID QS VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XSNA

* output buffer from QS
XQBP QSB QS VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ light load on QS keeps the latch fast
XQBN QSB QS VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ same as XQBP
XQP Q QSB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives 10 fF plus wire at ss 0.9 V
XQN Q QSB VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pMOS width for balanced edges
.ends sense_amp
