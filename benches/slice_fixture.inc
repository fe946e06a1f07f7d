* Bit slice with its word-line driver and a full row of load
* Rows 1 to 15 and the second write select stay at VSS. The pulsed row carries the other
* seven slices' cells, 14 bitcells with precharged lines, and its wire.
VHI high_in 0 {vdd}
XBHI high high_in vdd 0 sg13g2_buf_1
XWL0 wlen high wl0 vdd 0 wl_driver
XCWL0 wl0 0 cparasitic c=8f
XBWS0 wsel0 wen vdd 0 sg13g2_buf_2
XBRS rselb preb vdd 0 sg13g2_buf_2
XS wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb rselb rselb wsel0 0 d wen nblf lowv sae q vdd 0 bitslice
XCQ q 0 cparasitic c=10f
XLOAD0 vdd vdd wl0 vdd 0 bitcell
XLOAD1 vdd vdd wl0 vdd 0 bitcell
XLOAD2 vdd vdd wl0 vdd 0 bitcell
XLOAD3 vdd vdd wl0 vdd 0 bitcell
XLOAD4 vdd vdd wl0 vdd 0 bitcell
XLOAD5 vdd vdd wl0 vdd 0 bitcell
XLOAD6 vdd vdd wl0 vdd 0 bitcell
XLOAD7 vdd vdd wl0 vdd 0 bitcell
XLOAD8 vdd vdd wl0 vdd 0 bitcell
XLOAD9 vdd vdd wl0 vdd 0 bitcell
XLOAD10 vdd vdd wl0 vdd 0 bitcell
XLOAD11 vdd vdd wl0 vdd 0 bitcell
XLOAD12 vdd vdd wl0 vdd 0 bitcell
XLOAD13 vdd vdd wl0 vdd 0 bitcell
