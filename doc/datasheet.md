# Mausel datasheet

Mausel is a 32-word by 8-bit single-port 6T SRAM hard macro for IHP SG13G2, built only from
sg13_lv devices. It runs from one supply in two ranges that the LOWV pin selects, both over 0
to 85 C. A write is helped by a negative bit line: after the write driver has pulled the bit
line to VSS, a cap_cmim capacitor kicks it below VSS just before the word line rises, which
shortens the word-line pulse that flips the cell (WL_crit). The cell array has 16 rows and 16
columns. A[4:1] selects the row and A0 the column of each pair, so bit b of a word sits in
column 2b + A0, and the other column of every pair is half-selected during an access.

Every access is self-timed from the rising CLK edge. A clock gate samples CE, the control
registers take A, D, WE and LOWV, and an inverter chain then fires the word line, the sense
amplifier (a StrongARM latch) or the write assist, and ends the access by itself.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge samples the inputs and starts an access |
| CE | in | Access enable. With CE = 0 the edge starts nothing |
| WE | in | 1 writes D to word A, 0 reads word A to Q |
| A[4:0] | in | Word address |
| D[7:0] | in | Write data |
| LOWV | in | Range select, sampled with the other inputs |
| RST_N | in | Asynchronous reset of the control registers to idle |
| Q[7:0] | out | Read data, held until the next read |
| VDD, VSS | | Supply and ground. The substrate is tied to VSS |

## Reading and writing

To read, hold CE = 1 and WE = 0 with the address on A, and raise CLK. Q changes to the word
at A once the read is done and keeps it until the next read. To write, hold CE = 1, WE = 1,
the address on A and the data on D, and raise CLK. A write leaves Q as it was, and an edge
with CE = 0 changes nothing in the array or on Q.

The clock gate samples CE while CLK is low, and the registers take the other inputs on the
gated edge. No setup or hold time has been characterized. The testbenches change every
input as CLK falls before the edge that samples it and hold it until CLK falls after that
edge, so keep your inputs stable over that window. CLK must be high for at least 1.0 ns and
low for at least 1.0 ns. The testbenches run a 10 ns cycle at 0.90 V and 1.08 V and a 6 ns
cycle at 1.2 V. A shorter cycle has not been simulated.

The diagram below shows the order of events in a read and in a write at 0.90 V. Its times
are design targets from the CLK edge at the worst corner, not measurements. The measured
CLK to Q time at the worst corner is later than the 4.5 ns drawn (5.553 ns at ss_cold, 0.90 V,
in the table of results), and it is the table that you must design to. Dashed edges have no
target time and show only their order.

![Read and write sequence](sequence.png)

| Event, from the CLK edge | Target at 0.90 V | Target at 1.08 V |
|---|---|---|
| Control registers and ACT settled | 0.5 ns | 0.3 ns |
| Read: word line at 50 % | 1.5 ns | 0.9 ns |
| Read: SAE, with a bit-line split of at least 100 mV | 3.0 ns | 1.8 ns |
| Read: Q at 50 % | 4.5 ns | 2.7 ns |
| Write: NBLF, the assist capacitor's plate falls | 1.5 ns | 0.9 ns |
| Write: word line at 50 % | 2.0 ns | 1.2 ns |
| Write: word-line pulse | 1.6 ns | 1.0 ns |

In a read the word line falls soon after SAE, to limit the bit-line swing. In a write the
word line falls first and the kick is released only after it, so the bit line never rises
above VSS while the cell is open. The write word line is open 1.04 to 1.62 ns at 0.90 V over
the corners, at least twice the assisted WL_crit (the `nbl` bench without mismatch on commit
eb2de09, extracted column, as the design notes record it).

RST_N clears the control registers at once when the macro is idle. A reset that arrives
during an access waits until the access has ended, so the open word line never moves to
another row. The testbenches do not check the word being written when such a reset arrives,
so treat it as unknown. The cells power up with random contents. Hold RST_N low while the
supply comes up, as the testbenches do, and the first access after RST_N rises is a normal one.

## Supply ranges and LOWV

| Range | VDD | LOWV | Assist | NBL depth limit |
|---|---|---|---|---|
| Standard | 1.08 to 1.32 V | 0 | C1 alone, shallow kick | 8 to 14 % of VDD |
| Low | 0.90 to 1.08 V | 1 | C1 and C2, deeper kick | 12 to 20 % of VDD |

Set LOWV to the range that the supply is in. LOWV is sampled with the other inputs at each
edge, so it can change between any two accesses. At 1.08 V both settings meet the
specification, so when you move the supply from one range to the other, change LOWV while the
supply is at 1.08 V. LOWV = 1 above 1.08 V and LOWV = 0 below 1.08 V have not been
simulated.

## Results

Every figure below is from the CI run of commit 9b095c2 (`signoff run signoff/mausel.toml`,
with signoff's fixed mismatch seeds). In every bench the drawn column (16 bitcells,
precharge and keeper, mux leg, write driver and sense amplifier) runs as the netlist that
Magic extracts from its layout. The second pair of each bit slice, the decoder, the timing
block and the control logic run from their schematics with estimated wire loads. signoff
labels each value "schematic" because those cells have no layout. The Source column says
what each bench holds: the macro, a bit slice behind the macro's decoder, or the column
alone. In `halfsel` the judged cells are schematic: the half-selected cell watched in the
transient sits in the second pair, and the butterfly comes from two schematic half cells at
the word-line level that the slice drives.

The corners are tt (27 C), ss_cold (0 C), ff_hot (85 C), sf_cold (0 C) and fs_hot (85 C).
sf_cold, with a slow nMOS access device against a fast pMOS pull-up and the least MIM
coupling, is the hardest write. fs_hot, with the most MIM coupling, has the weakest hold.
Each row sets its own supply, and the access rows run every corner at 0 and 85 C.

| Row | Checks | Limit | Figure | Worst point | Source | State |
|---|---|---|---|---|---|---|
| function_tt | Words written and read, CE = 0 cycles and a reset | 0 bits | 0 bits | tt, 1.2 V, standard | macro | met |
| pattern_low | Checkerboard and inverse, all 32 words | 0 bits | 0 bits in 20 quarters | every corner, 0.90 V, low | macro | met |
| pattern_std | The same at 1.08 V | 0 bits | 0 bits in 20 quarters | every corner, 1.08 V, standard | macro | met |
| pattern_085 (stretch) | The same at 0.85 V | 0 bits | 0 bits in 20 quarters | every corner, 0.85 V, low | macro | met |
| wl_crit | Assisted WL_crit, mean + 3 sigma of 30 samples | at most 1.0 ns | 0.492 ns | ss_cold, 0.90 V, low | bit slice | met |
| wl_crit_off (stretch) | Unassisted WL_crit, mean + 3 sigma of 30 samples | at most 5 ns | 0.622 ns | ss_cold, 0.90 V, low | bit slice | met |
| nbl_depth_std | Depth of the kick below VSS | 8 to 14 % of VDD | 9.021 to 12.924 % | ff_hot, 1.32 V (least) and ss_cold, 1.32 V (greatest), standard | bit slice | met |
| nbl_depth_low | Depth of the kick below VSS | 12 to 20 % of VDD | 13.052 to 18.771 % | ff_hot, 1.08 V (least) and ss_cold, 1.08 V (greatest), low | bit slice | met |
| unaccessed_flips_std | Unaccessed cells of the written column that flip, 20 samples | 0 cells | 0 cells in 40 runs | ff_hot, 1.08 and 1.32 V, standard | bit slice | met |
| unaccessed_flips_low | The same in the low range | 0 cells | 0 cells in 40 runs | ff_hot, 0.90 and 1.08 V, low | bit slice | met |
| snm_halfsel | Half-selected read SNM in an assisted write, mean - 3 sigma of 30 samples | at least 60 mV | 95.3 mV | fs_hot, 0.90 V, low | bit slice, schematic half cells | met |
| halfsel_flips | Half-selected cells that flip in the transient, 30 samples | 0 cells | 0 cells in 150 runs | every corner, 0.90 V, low | bit slice, schematic second pair | met |
| t_access_std | CLK to Q | at most 4 ns | 3.513 ns | ss_cold, 1.08 V, 85 C, standard | macro | met |
| t_access_low | CLK to Q | at most 7 ns | 5.553 ns | ss_cold, 0.90 V, 0 C, low | macro | met |
| sa_offset_sigma | Sense-amplifier offset sigma, untrimmed, 30 samples | at most 12 mV | 7.931 mV | tt, 1.2 V, standard | column alone | met |
| energy | Mean of one read and one write | at most 2 pJ | 3.168 pJ | tt, 1.2 V, 27 C, standard | macro | unmet |
| leakage (stretch) | Standby current, clock stopped | at most 400 nA | 4,073 nA | ff_hot, 1.32 V, 85 C, standard | macro | unmet |
| model_agreement | Model against transistor read access time | at most 15 % | 5.22 % | ss_cold, 0.90 V, low | model against the macro | met |
| logic_bench | Self-checking bench of the control logic around the model | 0 checks | 0 checks | 0.90 V and 1.20 V parameters | RTL and model | met |
| logic_reset | Outputs unknown after reset in Icarus | 0 bits | 0 of 16 bits | | RTL | met |
| flow_violations | Routing DRC violations of the control logic | 0 | 0 | | routed control logic | met |
| flow_setup_slack | Worst setup slack, 5 % derate | at least 0 ns | 0.391 ns | slow Liberty corner | routed control logic | met |
| flow_hold_slack | Worst hold slack, 5 % derate | at least 0 ns | 0.176 ns | fast Liberty corner | routed control logic | met |
| pattern_write_low_mismatch (project row) | Both patterns written over the other, every cell checked, 3 samples | 0 cells | 0 cells in 6 runs | sf_cold, 0.90 V, low | macro | met |
| pattern_write_std_mismatch (project row) | The same, 2 samples | 0 cells | 0 cells in 4 runs | sf_cold, 1.32 V, standard | macro | met |
| nbl_written_std (project row) | The cell is written with the standard kick, 30 samples | at least 1 | 1 in all 60 runs | ff_hot and sf_cold, 1.32 V, standard | bit slice | met |
| unaccessed_flips_std_fs (project row) | Unaccessed cells that flip, weakest hold, 20 samples | 0 cells | 0 cells in 40 runs | fs_hot, 1.08 and 1.32 V, standard | bit slice | met |
| unaccessed_flips_low_fs (project row) | The same in the low range | 0 cells | 0 cells in 40 runs | fs_hot, 0.90 and 1.08 V, low | bit slice | met |
| wl_crit_ratio (goal) | wl_crit / wl_crit_off | at most 0.5 | 0.791 | ss_cold, 0.90 V, low | bit slice | unmet |

A pattern point runs as four quarters of 32 accesses: the checkerboard written over its
inverse, read back, then the same for the inverse. A reading quarter counts every wrong Q
bit, every read whose bit-line split at SAE is under 100 mV or of the wrong sign, and every
cell that lost its value. Each WL_crit is the shortest pulse that flipped the cell in a
bisection to 20 ps with the assist and 40 ps without it, so it reads high by up to one step.
The access rows drive the pins from kit buffers with 100 ps edges and load each Q with 10 fF,
and t_access_std is 0.487 ns under its limit. The energy divides into control 0.603, timing
0.523, decoder 0.191 and bit slices 1.850 pJ.

Three rows are measured and not met:

- energy is unmet at 3.168 pJ against 2 pJ. The best figure reached is 2.204 pJ, on the
  schematic column after three recorded attempts (design notes, "Energy over the limit").
- The goal wl_crit_ratio is unmet at 0.791 against 0.5, its best figure on signoff's seed.
  The unassisted figure rests on the slowest one or two of 30 samples. A sweep of the cell
  on two other seeds gave 0.392 and 0.437 at sf_cold (design notes, "Unassisted write too
  fast for the assist to halve WL_crit"). The assisted WL_crit meets its own row
  at every corner.
- The leakage stretch row is unmet at 4,073 nA against 400 nA. Every device is a thin-oxide
  sg13_lv device and the macro has no source biasing or power gating. A stretch row gates
  nothing.

The model row compares the behavioural model (see below) with the transistor macro on the
same reads. The logic rows come from the control logic's RTL in Icarus, and the flow rows from
the control logic routed by the kit's OpenROAD flow at a 6 ns clock period. The offset bench
settles at every crossing corner (`make crossings`, `doc/crossings.rst`), at +2.36 to +5.22 mV
with no mismatch.

## Plots

The plots below come from the same run. Make them again after a sign-off run with

```
make plots RUN="CI run of commit 9b095c2"
```

which reads the run's `values.csv` and the `halfsel` run folders beside it.

The read access time at each corner and temperature rises steeply as the supply falls. The
ss_cold corner sets both rows.

![Read access time](access_time.png)

The assisted WL_crit lies under 0.5 ns at every corner. The unassisted figure is only 0.11 to
0.18 ns longer, which is why the goal ratio is not met.

![WL_crit](wl_crit.png)

Each range keeps the kick within its window at every corner and supply. The upper mark is the
deepest level of the bit line (judged against the ceiling) and the lower mark its level when
the word line falls (judged against the floor).

![NBL depth](nbl_depth.png)

The butterfly is that of the sample with the smallest margin at fs_hot, the corner of the
worst snm_halfsel figure. Its 98.3 mV is a single sample, while the row reads 95.3 mV, the
mean - 3 sigma of the corner's 30 samples.

![Half-selected butterfly](butterfly.png)

## Behavioural model

`model/mausel.sv` is a real-number SystemVerilog model of the macro with the same pins, for
your system simulations and long address sequences. It runs the control logic's RTL
(`rtl/mausel_ctrl.sv`) on the kit's standard-cell Verilog models and times every access from
parameters that block simulations measured at one corner and supply. Compile it in Icarus with

```
iverilog -g2012 -o mausel.vvp model/mausel.sv rtl/mausel_ctrl.sv YOUR_BENCH.sv \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
vvp mausel.vvp +params=model/params_tt_0v90.txt +seed=1
```

`model/params_tt_0v90.txt` holds the typical corner at 0.90 V with LOWV = 1, and
`model/params_tt_1v20.txt` the typical corner at 1.20 V with LOWV = 0. The model stops with an
error if the file or any parameter is missing. It powers the cells and Q up at random from
the seed, and draws one offset for each sense amplifier from the measured sigma. A read
returns the stored word after max(t_SAE, t_WL + C_BL · 100 mV / I_read) + t_SAQ from the CLK
edge, and returns wrong bits if the bit-line split at SAE is under a sense amplifier's offset.
A write lands if the cell's node falls to VDD/2 within the word-line pulse, with the write
current raised by the negative bit-line depth of the range that LOWV selects.

The model bench measured these parameters and access times at 0.90 V with LOWV = 1, in the
CI run of commit 9b095c2 (blocks and macro with the extracted column; the offset sigma from 8
mismatch samples at 1.2 V). The transistor and model times are the slower of a read of each
polarity.

| Corner | I_read (uA) | C_BL (fF) | Offset sigma (mV) | CLK to WL (ns) | CLK to SAE (ns) | SAE to Q (ns) | Transistors (ns) | Model (ns) | Error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.72 | 34.9 | 6.4 | 2.099 | 3.271 | 0.858 | 4.077 | 4.128 | 2.31 % |
| ss_cold | 7.97 | 34.3 | 6.2 | 3.023 | 4.471 | 1.299 | 5.553 | 5.770 | 5.22 % |
| ff_hot | 12.41 | 35.2 | 6.9 | 1.554 | 2.586 | 0.558 | 3.124 | 3.144 | 1.61 % |
| sf_cold | 9.53 | 34.8 | 6.2 | 2.137 | 3.178 | 0.884 | 4.047 | 4.062 | 1.51 % |
| fs_hot | 10.94 | 35.1 | 6.8 | 2.077 | 3.450 | 0.794 | 4.169 | 4.244 | 3.31 % |

`make model-long` runs a March C- over all 32 words and 10,000 seeded random accesses through
the model in each range and writes `doc/model_runs.rst`. With the two typical parameter files
and seed 1 it found no failure and no lost write in either range (model figures, not
transistors).

## Layout

One column is drawn with gdstk and passes DRC (the kit's KLayout deck) and LVS. The sense
amplifier is placed at the bottom, the write driver with its MIM capacitors above it and the
pair of 16 bitcells on top. The decoder, the timing block, the control logic and the second
pair of each bit slice have no layout yet, so the macro's area is not known. The areas below
and the wiring (the sum of the extracted wire capacitors of each cell) come from
`signoff run signoff/column.toml` in the CI run of commit 9b095c2.

| Cell | Size | Area | Extracted wire |
|---|---|---|---|
| bitcell (pitch) | 2.89 x 1.88 um | 5.43 um2 (10.59 um2 as the single drawn cell with its tie row and rails) | |
| colpair | 2.89 x 38.77 um | 123.3 um2 | 58.4 fF |
| write_driver | 11.34 x 19.41 um | 220.1 um2 | 78.7 fF |
| sense_amp | 11.34 x 19.24 um | 218.2 um2 | 75.3 fF |
| column | 11.34 x 77.42 um | 889.17 um2 | 224.0 fF |

The bitcell's devices are 0.15/0.13 um (pull-up), 0.15/0.3 um (pull-down) and 0.15/0.6 um
(access). Each bit line carries 11.5 fF (BL) and 11.2 fF (BLB) of extracted wire. In the CI run
of commit 9b095c2, `signoff run signoff/column.toml` also judged the extracted column alone on
three rows of its own, and caught both of its planted faults.

| Row | Checks | Limit | Figure | Worst point | State |
|---|---|---|---|---|---|
| area | Bounding box of the column | at most 900 um2 | 889.17 um2 | | met |
| read_split | Bit-line split at SAE after a 1.5 ns word-line pulse, the smaller of a 0 read against fifteen cells leaking the other way and a 1 read | at least 100 mV | 407.2 mV | ss_cold, 1.08 V | met |
| read_wrong | Both reads, Q preset to the complement, each turning Q over within 2.5 ns of SAE | 0 bits | 0 bits | tt, ss_cold and ff_hot | met |

![Column layout](column.png)
