# Mausel

Mausel is a 32-word by 8-bit single-port 6T SRAM hard macro for IHP SG13G2, built only from
sg13_lv devices. It runs from one supply in two ranges that the LOWV pin selects: the standard
range (1.08 to 1.32 V, LOWV = 0) and the low range (0.90 to 1.08 V, LOWV = 1), both over 0 to
85 C. Writes use a negative bit-line assist: after the write driver pulls a bit line to VSS, a
cap_cmim capacitor kicks it below VSS, which shortens the word-line pulse that flips the cell.
LOWV adds a second capacitor for a deeper kick in the low range.

This is the first cut: every analog block is a transistor circuit, the control logic is the
kit's standard cells, and the whole macro writes and reads at the typical corner. Nothing is
drawn yet.

## Block diagram

```
 CLK CE WE A[4:0] D[7:0] LOWV RST_N
        |
  +-------------+  ACT, A_Q, D_Q, WE_Q, LOWV_Q
  | mausel_ctrl |-----------------------------+
  | clock gate, |<-- DONE, BUSY --+           |
  | flip-flops  |                 |           |
  +-------------+          +------------+     |
        | ACT              |   timing   |     |
        +----------------->| self-timed |     |
                           |   chain    |     |
                           +------------+     |
              PREB WLEN WEN SAE NBLF |        |
                  +------------------+        |
                  v                           v
          +-------------+ WL[15:0]  +------------------------------+
          | row_decoder |---------->| 8 x bitslice                 |
          | and column  | RSELB,WSEL| 2 colpairs of 16 bitcells,   |
          | selects     |---------->| write_driver with NBL kick,  |
          +-------------+           | sense_amp --> Q[7:0]         |
                                    +------------------------------+
```

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Rising edge samples the inputs and starts a self-timed access |
| CE | in | Access enable, sampled by the clock gate while CLK is low |
| WE | in | 1 writes D to A, 0 reads A to Q |
| A[4:0] | in | Word address; A[4:1] selects the row and A0 the column of each pair |
| D[7:0] | in | Write data |
| LOWV | in | Range select, sampled with the other inputs |
| RST_N | in | Asynchronous reset of the control registers; held off until a running access ends |
| Q[7:0] | out | Read data, held until the next read |
| VDD, VSS | | Supply and ground |

The minimum CLK high and low times are 1.0 ns, and the minimum cycle is 10 ns in the low
range and 6 ns in the standard range.

## Results

All figures below are from the schematic (transistors with estimated wire loads), made by
`signoff sim signoff/mausel.toml BENCH` at the corner and supply named. The whole corner and
mismatch table is what `signoff run signoff/mausel.toml` prints, and every row not met stands
in `signoff/pending`.

RESULTS_TABLE

## Use

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Yosys, Python 3 with pytest, and
`signoff`, the sign-off command installed on the design machines. `signoff` runs the benches
over corners and mismatch and judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

```
make          # build the control netlist and the decks, then run the typical function bench
make test     # build, unit tests, signoff run on each configuration in signoff/, then the open items
```

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file. `colpair.sp`, `row_decoder.sp` and `mausel.sp` are typed out by the script beside each |
| `rtl/` | `mausel_ctrl.sv`, its Yosys script and the converter to a SPICE netlist of kit cells |
| `sizing/` | gm/ID, delay and bitcell sizing scripts |
| `benches/` | ngspice testbenches; the macro decks are typed out by `macro_decks.py`, the cell presets by `states.py` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |
