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

The minimum CLK high and low times are 1.0 ns. The testbenches run a 10 ns cycle at 0.90 V
and 1.08 V and a 6 ns cycle at 1.2 V; a shorter cycle has not been simulated.

## Results

All figures below are from the schematic (transistors with estimated wire loads), made by
`signoff run signoff/mausel.toml` inside `.ci/run` on a clean clone, with signoff's fixed
mismatch seeds. Its verdict is SIGNOFF OPEN, and every row not met stands in
`signoff/pending`. The worst point is the corner and supply where the figure sits.

| Row | Limit | Figure (schematic) | Worst point | State |
|---|---|---|---|---|
| function_tt: words written and read, typical | 0 bits | 0 bits | tt, 1.2 V | met |
| pattern_low, pattern_std: checkerboard and inverse | 0 bits | not measured | every corner | open: a run exceeds its time-out |
| wl_crit: assisted WL_crit, mean + 3 sigma, 0.90 V | at most 1.0 ns | 0.483 ns | ss_cold | met |
| wl_crit_off: unassisted, mean + 3 sigma (stretch) | at most 5 ns | 4.24 ns | sf_cold | met |
| wl_crit_ratio (goal) | at most 0.5 | 0.114 | | met |
| nbl_depth_std: kick depth, standard range | 8 to 14 % of VDD | 7.9986 to 13.98 % | ff_hot, 1.08 V | open |
| nbl_depth_low: kick depth, low range | 12 to 20 % of VDD | 12.35 to 18.97 % | ff_hot, 1.08 V | met |
| unaccessed_flips_std, unaccessed_flips_low | 0 cells | 0 cells in 80 runs | ff_hot | met |
| snm_halfsel: half-selected read SNM, mean - 3 sigma | at least 60 mV | 110.5 mV | fs_hot | met |
| halfsel_flips | 0 cells | 0 cells in 150 runs | | met |
| t_access_std: CLK to Q, 1.08 V | at most 4 ns | 2.83 ns | ss_cold, 85 C | met |
| t_access_low: CLK to Q, 0.90 V | at most 7 ns | 4.63 ns | ss_cold, 0 C | met |
| sa_offset_sigma: sense-amplifier offset, typical | at most 12 mV | 7.38 mV | tt | met |
| energy: mean of a write and a read, 1.2 V | at most 2 pJ | 2.38 pJ | tt | open |
| leakage: standby current (stretch) | at most 400 nA | 3,933 nA | ff_hot, 1.32 V | open |
| model_agreement, logic and flow rows | | not built | | open |

The unassisted WL_crit is about 0.4 to 0.5 ns in most mismatch samples, but three of the 150
samples did not flip within 5 ns without the assist and count as 5 ns, which sets the mean +
3 sigma figure and so the goal. The access rows, the offset row and the pattern rows are to be
judged on the drawn and extracted column, which is not built yet; their figures here are
schematic.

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
