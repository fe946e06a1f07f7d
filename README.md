# Mausel

Mausel is a 32-word by 8-bit single-port 6T SRAM hard macro for IHP SG13G2, built only from
sg13_lv devices. It runs from one supply in two ranges that the LOWV pin selects: the standard
range (1.08 to 1.32 V, LOWV = 0) and the low range (0.90 to 1.08 V, LOWV = 1), both over 0 to
85 C. Writes use a negative bit-line assist: after the write driver pulls a bit line to VSS, a
cap_cmim capacitor kicks it below VSS before the word line rises, which shortens the word-line
pulse that flips the cell, and holds it there until the word line has fallen. LOWV adds a
second capacitor for a deeper kick in the low range. A cross-coupled keeper holds the other
bit line at VDD through the write.

Every analog block is a transistor circuit, the control logic is the kit's standard cells, and
one column (16 bitcells, precharge, mux leg, write driver and sense amplifier) is drawn and
passes DRC and LVS. Every bench of the macro runs that column as its extracted netlist, and
the rest as schematic. So built, the macro writes and reads the checkerboard and its inverse
at every corner at 0.85, 0.90 and 1.08 V, and writes both over the whole array under
mismatch at sf_cold, 0.90 and 1.32 V. A real-number SystemVerilog model of the macro, whose
parameters come from block simulations at each corner, reads within 5.22 % of the transistors
at 0.90 V, and the control logic passes its self-checking bench around that model, a reset
test in Icarus and the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`.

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

The figures below are from the CI run (`.ci/run`, which calls `make test`) on a clean
clone of commit 9b095c2 with an empty HOME and the system's own `python3` first on the PATH,
on 2026-12-26 from 09:57 to 11:35 UTC, with signoff's fixed mismatch seeds. In every bench
the column (16 bitcells, precharge and keeper, mux leg, write driver and sense amplifier) runs
as the netlist that Magic extracts from the drawn layout (see Layout); the second pair of each
bit slice, the decoder, the timing block and the control logic are schematic, with estimated
wire loads. signoff labels every row "on the schematic" because those cells have no layout
yet, so the table says "extracted column". The run's verdict was SIGNOFF OPEN: every row not
met (the energy, the goal wl_crit_ratio and the leakage stretch row) stands in
`signoff/pending`, and each of the three planted faults of `signoff/mausel.toml` was caught;
`signoff run signoff/column.toml` passed with both of its faults caught. The model, logic and
flow rows come from the model in Icarus, the RTL and the routed control logic, as the table
says. The worst point is the corner and supply where the figure sits.

| Row | Limit | Figure (extracted column) | Worst point | State |
|---|---|---|---|---|
| function_tt: words written and read, typical | 0 bits | 0 bits | tt, 1.2 V | met |
| pattern_low: checkerboard and inverse, 0.90 V | 0 bits | 0 bits in 20 quarters | every corner | met |
| pattern_std: checkerboard and inverse, 1.08 V | 0 bits | 0 bits in 20 quarters | every corner | met |
| pattern_085: checkerboard and inverse, 0.85 V (stretch) | 0 bits | 0 bits in 20 quarters | every corner | met |
| pattern_write_low_mismatch (project row): both patterns written, every cell checked, 3 samples | 0 cells | 0 cells in 6 runs | sf_cold, 0.90 V | met |
| pattern_write_std_mismatch (project row): the same, 2 samples | 0 cells | 0 cells in 4 runs | sf_cold, 1.32 V | met |
| wl_crit: assisted WL_crit, mean + 3 sigma, 0.90 V | at most 1.0 ns | 0.492 ns | ss_cold | met |
| wl_crit_off: unassisted, mean + 3 sigma (stretch) | at most 5 ns | 0.622 ns | ss_cold | met |
| wl_crit_ratio (goal) | at most 0.5 | 0.791 | ss_cold | open |
| nbl_depth_std: kick depth, standard range | 8 to 14 % of VDD | 9.021 to 12.924 % | ff_hot, ss_cold 1.32 V | met |
| nbl_depth_low: kick depth, low range | 12 to 20 % of VDD | 13.052 to 18.771 % | ff_hot, ss_cold 1.08 V | met |
| nbl_written_std (project row): written at 1.32 V, 60 samples | at least 1 | 1 in every sample | ff_hot, sf_cold | met |
| unaccessed_flips_std, _low, _std_fs, _low_fs | 0 cells | 0 cells in 160 runs | ff_hot, fs_hot | met |
| snm_halfsel: half-selected read SNM, mean - 3 sigma | at least 60 mV | 95.3 mV | fs_hot | met |
| halfsel_flips | 0 cells | 0 cells in 150 runs | | met |
| t_access_std: CLK to Q, 1.08 V | at most 4 ns | 3.513 ns | ss_cold, 85 C | met |
| t_access_low: CLK to Q, 0.90 V | at most 7 ns | 5.553 ns | ss_cold, 0 C | met |
| sa_offset_sigma: sense-amplifier offset, typical | at most 12 mV | 7.931 mV | tt | met |
| energy: mean of a write and a read, 1.2 V | at most 2 pJ | 3.168 pJ | tt | open |
| leakage: standby current (stretch) | at most 400 nA | 4,073 nA | ff_hot, 1.32 V | open |
| model_agreement: model read access against the transistor macro, 0.90 V | at most 15 % | 5.22 % (model against the macro with the extracted column) | ss_cold | met |
| logic_bench: self-checking bench of the control logic around the model | 0 checks | 0 checks failed (RTL and model) | | met |
| logic_reset: outputs unknown after reset, Icarus | 0 bits | 0 bits (RTL) | | met |
| flow_violations: routing DRC of the control logic | 0 | 0 (routed block) | | met |
| flow_setup_slack: 5 % derate | at least 0 ns | 0.391 ns (routed block) | slow | met |
| flow_hold_slack: 5 % derate | at least 0 ns | 0.176 ns (routed block) | fast | met |

Each pattern point runs as four quarters of 32 accesses: the checkerboard written over its
inverse, read back, then the same for the inverse. A reading quarter counts every wrong Q
bit, every read whose bit-line split at SAE is under 100 mV or of the wrong sign, and every
cell that lost its value; the 0.85 V stretch point holds at every corner. Each WL_crit is the
shortest pulse seen to flip the cell in a bisection to 20 ps with the assist and 40 ps
without it, so it is high by up to one step. The bitcell's access device is 0.15/0.6 um,
chosen by a sweep of the cell against both WL_crit figures and the written flag at 1.32 V
(`doc/design_notes.rst`, "Unassisted write too fast for the assist to halve WL_crit", and
`doc/cell_sweep.png`). On the sweep's two seeds it halved WL_crit at sf_cold (ratios 0.392
and 0.437), but on signoff's seed in the run above no sample writes slowly without the assist,
and the goal reads 0.791 ("The goal wl_crit_ratio on the macro's draw"). The write path is
that of the CI run of commit 9207721; wl_crit and wl_crit_off moved from 0.480 and 0.606 ns
because the redrawn amplifier changed the extracted netlist and with it signoff's mismatch
draws. The kick falls 0.25
to 0.66 ns before the word line's 50 % rise, with the line at most 1.71 % of VDD above VSS as
the plate falls, and the write word line stays open 1.04 to 1.62 ns at 0.90 V, at least
twice the assisted WL_crit at every corner (`signoff sim signoff/mausel.toml nbl --samples
0` on commit eb2de09, in the design notes; the write path has not changed since).

The sense amplifier was made faster for the low range ("Sense amplifier slow at 0.90 V" in
the design notes). t_access_std is 0.487 ns and t_access_low 1.447 ns under their limits,
against 41 ps and 0.547 ns in the CI run of commit 9207721, with the chain unchanged.
sa_offset_sigma is 7.931 mV on signoff's seed and 8.584 mV with `--seed 2` (`signoff sim` on
commit 9e6540c, whose amplifier this run has). On the drawn column at ss_cold, 0.90 V the
amplifier turns Q over 1.067 ns (rise) and 0.957 ns (fall) after SAE for a 46 to 48 mV split,
where the design aims at 0.6 ns (`sense-delay-low` in `signoff/pending`). The energy is
3.168 pJ: control 0.603, timing 0.523, decoder 0.191 and bit slices 1.850 pJ, the larger
amplifier adding about 0.1 pJ to the slices' share.

## Layout

The column is drawn by `layout/column.py` with gdstk from three parts: the pair of 16
bitcells with its ties, precharge, keeper and mux leg (`layout/colpair.py`, polygons), and the
write driver and sense amplifier (`layout/periphery.py`, the kit's MOS and cap_cmim PCells).
The sense amplifier sits at the bottom, the write driver above it with its three MIM
capacitors over its transistors and its two pMOS kick-node capacitors in its top row, and
the pair on top. The sense amplifier is drawn at the write driver's width, so that the supply
spines run straight through both. Its first four rows (latch nMOS and input pair, tail and
isolation nMOS, latch pMOS and reset devices, isolation pMOS and the SETB and RESETB
pull-ups) are drawn as mirror images about its TAIL spine, and RBLB crosses its top on Metal5
to the mirror image of RBL's place, so that the two halves see the same wires
(`doc/design_notes.rst`, "Latch nMOS share of the offset, and the mirrored amplifier" and
"Offset of the mirrored amplifier moved by the output rows"). `signoff run signoff/column.toml` judges DRC (the kit's KLayout deck), LVS,
the extracted netlist and two reads of the column alone, a 0 and then a 1, each of which must
turn Q over within 2.5 ns of SAE. The figures below come from `signoff
run signoff/column.toml` on the layout of the commit that the Results name: the areas, and the
wire, the sum of the extracted wire capacitors of each cell that its report gives.

| Cell | Size | Area (signoff) | Wiring (Magic) |
|---|---|---|---|
| bitcell (pitch) | 2.89 x 1.88 um | 5.43 um2 (10.59 um2 as the single drawn cell, with its tie row and rails) | |
| colpair | 2.89 x 38.77 um (3.18 um with the ground rails that straddle its edges) | 123.3 um2 | 58.4 fF |
| write_driver | 11.34 x 19.41 um | 220.1 um2 | 78.7 fF |
| sense_amp | 11.34 x 19.24 um | 218.2 um2 | 75.3 fF |
| column | 11.34 x 77.42 um (11.49 um with the rails) | 889.17 um2, against the 900 um2 limit | 224.0 fF |

The bitcell's devices are 0.15/0.13 um (pull-up), 0.15/0.3 um (pull-down) and 0.15/0.6 um
(access); `doc/design_notes.rst` ("Unassisted write too fast for the assist to halve
WL_crit") holds the sweep that chose the access length, and `doc/cell_sweep.png` its plot.
Each bit line carries 11.5 fF (BL) and 11.2 fF (BLB) of extracted wire, which the schematic
bit slice models as 11 fF on its second pair only (`tests/test_loads.py` fails if an estimate
is put back on the drawn pair's lines). The read lines pass the write driver on Metal4 and
carry 8.6 (RBL) and 10.8 fF (RBLB), and the write driver's inner nets 5 to 17 fF each, for
which its gates were sized up (`doc/design_notes.rst`, "Drawn column slower than its
schematic"). `signoff/mausel.toml` gives the column its layout, so every macro and slice
bench runs the column as Magic's extracted netlist (its wire loads, not the schematic's);
the second pair of each bit slice, the decoder, the timing block and the control logic stay
schematic. signoff renamed the schematic's inner-net names where the column sits at a
deck's top level (`benches/column.sp`), but left them as written where it sits inside the
bit slice, and ngspice stopped on them; so the macro and slice benches name the column's
inner nets as the flat extracted netlist does (`xcol.xpair_xcell0_q`), and no longer run
with `--schematic` (the `tool-inner-nets` row of `signoff/pending`). `layout/rules.py` measures LU.b and the wide-metal spacing
rules on the column in `make test`.

![Column layout](doc/column.png)

## Model

`model/mausel.sv` is a real-number model of the macro for long address sequences in Icarus.
It runs `rtl/mausel_ctrl.sv` unchanged, on the kit's Verilog cells, around a core that stands
for the timing chain, decoder, array and sense amplifiers. At time zero the core reads the
file given by `+params=PATH` (`name = value`, the unit in the name, `#` comments), powers the
array and Q up at random and draws one offset for each sense amplifier, all from `+seed=N`
(default 1). A missing file, a missing or unknown parameter or an unparsed line stops it with
`$fatal`. An unknown ACT after power-up reads as idle, since the macro powers up with idle
control.

| Quantity | Model |
|---|---|
| Split at SAE | I_read (t_SAE - t_WL) / C_BL, at most VDD |
| Read access from CLK | max(t_SAE, t_WL + C_BL v_sense / I_read) + t_SAQ, with v_sense the 100 mV sense margin |
| Q | 1 when RBL - RBLB (+split for a stored 1, -split for a 0) exceeds the amplifier's offset |
| Assisted write current | I_write ((1 + d) VDD - V_t) / (VDD - V_t), with d the NBL depth of the LOWV range |
| Write | the cell flips after C_node (VDD / 2) / (I_write,NBL - I_pullup) if that ends within the write word-line pulse, and keeps its value otherwise |

The `model` bench (`model/bench.py`) measures the parameters at each corner on the blocks:
the cell currents, C_BL and both kick depths on the extracted column; the node capacitance and
the effective pull-up from the unassisted and assisted flip times on the same column; CLK to
WL, CLK to SAE, SAE to Q, the write word line and DONE on the control netlist, timing block
and decoder, with bit 0's extracted column in place and the other columns' drawn wire as
loads; the offset sigma from 8 mismatch samples of `benches/offset.sp` at 1.2 V. It then runs
the model in Icarus on a read of each polarity at 0.90 V, runs the same reads on the
transistor macro, and prints t_access_err_pct, the worse of the two. `model/params_tt_0v90.txt`
and `model/params_tt_1v20.txt` are copied from its typical runs at 0.90 V (LOWV = 1) and
1.20 V (LOWV = 0). `make model-long` runs a March C- over all 32 words and 10,000 seeded random
accesses through the model in each range and writes `doc/model_runs.rst`, failures too.

## Control logic

`benches/logic/run.py` (the `logic` bench) compiles `rtl/mausel_ctrl.sv` with the kit's cell
models in Icarus and runs two testbenches. `macro_tb.sv` drives the model's pins against a
reference memory: every word in both polarities, CE = 0 cycles after reads and writes, LOWV
changed between accesses, and a reset during a write, during a read and while idle, all with
the 1.0 ns CLK high time, at a 10 ns cycle with the 0.90 V parameters and at a 6 ns cycle with
the 1.20 V ones. It prints `failures`. `reset_tb.sv` holds every input of `mausel_ctrl` unknown
until RST_N falls and prints `unknown_outputs`, the output bits still unknown after release.

`flow/run.py` (the `flow` bench) takes the same RTL through the kit's stock OpenROAD flow
(ORFS, `FLOW_HOME`) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5 % derate, then times the routed block with OpenSTA, one corner at a time, and prints the
routing DRC violations and the worst setup slack (slow) and hold slack (fast). It takes under
a minute on two cores. The IHP traps of the stock flow are met by a clock-tree cluster size of
8, the cells' track grid and fill cells without decaps, placed before detailed routing.

| Constraint (`flow/constraint.sdc`) | Value |
|---|---|
| CLK period | 6 ns, the bench cycle at 1.2 V |
| Pin inputs, from CLK | settled 1.0 ns before the edge, held 1.0 ns after it |
| DONE and BUSY, from the registers' clock | released by 4.0 ns |
| Registered outputs, from the registers' clock | within 0.9 ns, the word line's 50 % rise at 1.08 V |
| Derate | 0.95 early, 1.05 late |

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and
each must fail the check named beside it. The layout fault stands in `signoff/column.toml`,
because `signoff/mausel.toml` is of kind models, which has no DRC check, and so does the
crossed input pair, whose row read_wrong judges the column alone.

| Fault | Slip | Caught by |
|---|---|---|
| `kick_ends_with_window` | The kick ends with the write window (t6), not after the word line has fallen | nbl_depth_low: the line is back above VSS when the word line falls |
| `small_kick_capacitor` | C1 drawn at C2's size, 18.6 instead of 37.6 fF, which moves the model's NBL depth | nbl_depth_std: the depth falls under its 8 % floor |
| `wide_word_line` | The bitcell's Metal2 word line widened to 0.905 um, 0.2 um from the bit-line contact pads | DRC of the column (M2.b) |
| `reset_during_access` | The control registers take RST_N at once, also while BUSY is high | logic_bench |
| `swapped_input_pair` | The sense amplifier's input pair takes RBL and RBLB the wrong way round | read_wrong of the column: both reads come out inverted |

## Use

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, OpenROAD with
its flow scripts (ORFS) under `FLOW_HOME`, Python 3.11 or later with its `venv` module, and
`signoff`, the sign-off command installed on the design machines. The Makefile makes a
virtual environment under `build/venv` and installs pytest, gdstk and matplotlib there from
the pinned `requirements.txt`; every script of the Makefile and every command bench of
`signoff/mausel.toml` runs in it, so the system's own Python is left as it is. `signoff` runs the benches
over corners and mismatch and judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

```
make          # build the control netlist and the decks, then run the typical function bench
make test     # build, draw the column, unit tests, the layout rule script, signoff run on each
              # configuration in signoff/, then the open items
make crossings  # each block's shortest bench at the crossing corners, writes doc/crossings.rst
make model-long # March C- and 10,000 random accesses through the model, writes doc/model_runs.rst
make plots RUN="CI run of commit 1234567"  # the datasheet's plots from build/signoff/mausel
```

The committed `doc/crossings.rst` is the `make crossings` run made with the extracted
column on the design of commit 9e6540c: all 35 cases pass, and `offset` settles at every one
of its seven cases, at +2.36 to +5.22 mV with no mismatch.

You also need KLayout with its Python module (for the kit's PCells and DRC deck, found through
`PYTHON_EXE`), Magic and Netgen.

CI runs `.ci/run`, which installs `make`, `patch` and `python3-venv` with apt where they are
missing and calls `make test`. On 8 cores the run above took 98 minutes (09:57 to 11:35),
within the 100 minutes that the project bounds it by but far over the 30 minutes that the
specification aims at; the runs of commits 9207721, 3aa777e, eb2de09 and de189eb took 91, 88,
111 and 88 minutes. The 70 pattern quarters take most of the time: each is a transistor run
of the whole macro, about 3,100 PSP devices with the extracted column's wire capacitors in
each of the eight bit slices, for 33 cycles, and together they took 476 minutes. An access at
ss_cold, 0.90 V costs about 12.6 CPU-s ("Cost of one access at ss_cold, 0.90 V" in the design
notes). `wlcrit`, with 150 mismatch samples of a bisection, took 153 minutes together (61 s a
sample), the `model` bench 17 minutes over its five corners, `flow` under a minute, and all
other benches 101. The planted faults took 61 s after the last row. The ten writing quarters
under mismatch start after every locked row (11:17 to 11:20), so the last two ran on their own
from 11:28 to 11:34. On a 2-core machine the same runs would take over six hours
(`simulation-cost` in `signoff/pending`). The design notes record the cost of each bench
("CI run of commit 9b095c2").

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file. `colpair.sp`, `row_decoder.sp` and `mausel.sp` are typed out by the script beside each |
| `rtl/` | `mausel_ctrl.sv`, its Yosys script and the converter to a SPICE netlist of kit cells |
| `sizing/` | gm/ID, delay and bitcell sizing scripts |
| `benches/` | ngspice testbenches; the macro decks are typed out by `macro_decks.py`, the cell presets by `states.py`; `benches/logic/` holds the Icarus testbenches of the control logic |
| `model/` | The real-number model, its testbenches, the `model` bench and the typical parameter files that it wrote |
| `flow/` | ORFS configuration, constraints and script for the control logic |
| `layout/` | gdstk scripts that draw the column, and the LU.b and wide-metal rule script |
| `signoff/` | The configurations, the locked limits and the pending list; `signoff/crossings/` holds the crossing corners for `make crossings` |
| `doc/` | The datasheet and its plots (drawn by `doc/plots.py`), design review table, design notes, crossing runs, the model's long runs and the layout picture |
| `tests/` | Unit tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
