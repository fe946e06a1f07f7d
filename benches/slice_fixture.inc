* Bit slice behind the macro's decoder, with a full row of load
* Address 0 throughout. Rows 1 to 15 of the slice stay at VSS, and the pulsed row carries the
* other seven slices' cells, 14 bitcells with precharged lines, and its wire.
VADR adr_in 0 0
XBADR adr adr_in vdd 0 sg13g2_buf_1
XDEC adr adr adr adr adr wlen preb wen wl0 dwl1 dwl2 dwl3 dwl4 dwl5 dwl6 dwl7 dwl8 dwl9 dwl10
+ dwl11 dwl12 dwl13 dwl14 dwl15 rselb0 rselb1 wsel0 wsel1 vdd 0 row_decoder
XCWL0 wl0 0 cparasitic c=8f
XS wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb rselb0 rselb1 wsel0 wsel1 d wen nblf lowv sae q vdd 0 bitslice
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
