Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below came with a failing case worked by hand, and the plan was changed to fix it.
The second table holds the cases that a later reading of the plan raised, the third the
findings on the first cut, the fourth the findings on the drawn column, the fifth the
findings on the whole macro with its model, logic and flow, and the sixth the findings on
the plan as revised after them. The last column names the run or test that covers each case
today. "Open" means that no run covers it yet, and in the last two tables the step of the
plan's build order that will take it is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NBLF fired once the line was below 10 % of VDD, and the charge left on the line ate
       most of the kick (about 8 % depth at sf_cold, 0.90 V, and 3 % at 1.08 V).
     - serious
     - WEN rises with precharge off, well before the word line, and NBLF fires from a replica
       of the decoder path, so it rises with the word line.
     - ``nbl`` prints the line level when NBLF fires; rows nbl_depth_std and nbl_depth_low
       at every corner
   * - 2
     - A weak pull-up makes the unassisted write fast, so the assist cannot halve WL_crit.
     - serious
     - Bitcell rule I_PG/I_PU at most 1.8 at sf_cold, 0.90 V, printed by the sizing script.
       The strong pull-up that the rule favours drained the kick and broke writes at 1.32 V
       (see the design notes), so the cell keeps a minimum pull-up and the ratio goal is open.
     - ``sizing/bitcell.py``; rows wl_crit, wl_crit_off and the goal wl_crit_ratio
   * - 3
     - The kick is a fixed charge that the written cell's pull-up drains; fired early and held
       long, the line ends above VSS and the write fails.
     - serious
     - NBLF fires with the word line, never before. A ballast capacitor on NEG stores charge.
     - ``wlcrit`` writes in the macro's order and prints the line level when the word line
       falls; row wl_crit
   * - 4
     - C1 and C2 were sized from a 20 fF line; C2 came out under the kit's smallest MIM and the
       low range read 21 to 25 %.
     - serious
     - C1, C2 and the ballast are sized from the whole floating node. C2 is 2.9 um\ :sup:`2`
       (about 4.3 fF), above the smallest MIM.
     - rows nbl_depth_std and nbl_depth_low, with the extracted column in every bench; C1 is
       now 4.76 um for the drawn wire on the floating node
   * - 5
     - The pattern runs did not fit the CI time.
     - serious
     - ``uic`` with ``.ic`` presets, the pattern split into four quarters of 32 accesses,
       trapezoidal integration with a 1 ns step cap and KLU, and a chain that clears in
       parallel. The cost runs at ss_cold, 0.90 V, are recorded before each whole CI run.
     - the cost table in the design notes; every pattern quarter at every corner in
       ``signoff run``; the CI log's duration
   * - 6
     - A model without the control, decoder and SAE-to-Q delays misses 15 % at most corners.
     - serious
     - The model takes CLK to WL, CLK to SAE and SAE to Q from block benches.
     - open (the model is not built yet)
   * - 7
     - The chain fired on every CLK edge while CE was registered on that edge.
     - moderate
     - A kit clock gate (sg13g2_lgcp_1) samples CE while CLK is low and gives GCLK.
     - ``function`` has CE = 0 cycles after a write and after a read; row function_tt
   * - 8
     - The energy budget left out the control flip-flops and a capacitor-loaded chain.
     - moderate
     - The chain sets its delay with long channels; the energy bench meters each block group.
     - ``energy`` prints each block group's share; row energy
   * - 9
     - ``wlcrit`` and ``nbl`` on one column loaded the word-line driver with two gates and left
       the second mux leg off NEG.
     - moderate
     - Both benches run on ``bitslice`` with the real word-line driver and 14 cells of row load.
     - rows wl_crit, nbl_depth_std and nbl_depth_low

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reset during a write clears the address register while the word line is high; the
       decoder moves the open row to row 0, whose cells take the written word.
     - serious
     - The access runs from its own flop (ACT), set by GCLK and cleared by the chain's DONE. The
       registers' reset is held off while the access is busy (BUSY is the precharge-off
       signal), and the clock gate's enable is CE and RST_N.
     - ``function`` asserts RST_N 1.5 ns into a write of word 30, while its word line is high, and reads words 0, 2 and 31
       afterwards; row function_tt
   * - 2
     - The checkerboard cannot see a decoder that ignores an upper address bit, because aliased
       words expect the same data.
     - serious
     - ``function`` writes a distinct byte to address 0, to every walking-one address and to
       31, and reads them all back, so any stuck or shorted address bit aliases
       two words with different data.
     - row function_tt
   * - 3
     - No row checks the bit-line split at SAE against the sense-amplifier offset.
     - serious
     - ``pattern`` measures the split between RBL and RBLB of every bit when SAE rises and
       counts a read whose split is under 100 mV, or of the wrong sign, as an error. SAE was
       moved one chain unit later when the split read 76 mV at ss_cold, 0.90 V (design
       notes). The model, not built yet, is to return wrong data below that split.
     - the reading quarters of rows pattern_low, pattern_std and pattern_085; the model part
       is open
   * - 4
     - A short CLK high time cuts a self-timed access when the registers are latches or the
       pulses are formed from GCLK.
     - serious
     - Registers are flip-flops and every pulse comes from the chain driven by ACT, so the
       access does not depend on the CLK high time. The minimum CLK high time is 1.0 ns.
     - ``function`` and ``pattern`` run with a 1.0 ns CLK high time; row function_tt and the
       pattern rows. Latch registers were tried and withdrawn because they break this case
       (design notes)

Findings on the first cut
-------------------------

The landed first cut was read against the specification, and its simulation cost was measured
on the pattern deck. Rows marked "open" are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The pattern rows never ran: an access cost about 2,650 iterations at ss_cold, 0.90 V,
       and the 15 pattern points would have needed about 1,900 CPU-minutes.
     - serious
     - Each point runs as four quarters of 32 accesses. The macro decks use trapezoidal
       integration with a 1 ns step cap and KLU, the long runs reltol=3e-3 after the access
       time and the smallest split moved by less than 2 % at tt, and the chain clears in
       parallel. An access now costs about 800 iterations and 24 CPU-s at ss_cold, 0.90 V,
       over the 20 CPU-s target.
     - every pattern quarter at every corner in ``signoff run``; the cost table in the
       design notes; the simulation-cost row of ``signoff/pending``
   * - 11
     - PWL times printed with four significant digits lose every edge after 1 us.
     - serious
     - Times are written in fixed point with four decimals of a nanosecond.
     - unit tests ``test_pwl_times_rise_strictly_in_every_deck`` and
       ``test_pwl_keeps_edges_past_one_microsecond``
   * - 12
     - A stale Q passes, because many reads expect the word that Q already holds, and the
       split check takes the absolute value.
     - serious
     - ``pattern`` reads in the order 0, 1, 3, 2, 4, 5, 7, 6, and so on, so each read
       expects the complement of the one before, and its first read finds the sense latches
       preset to the complement. The split's sign is compared with the expected bit.
       ``function`` writes each walking word's complement to a partner address and reads the
       partner just before the word.
     - unit tests ``test_pattern_reads_alternate``,
       ``test_split_is_judged_with_the_sign_of_the_expected_bit`` and
       ``test_function_reads_follow_their_complement``; rows function_tt and pattern
   * - 13
     - ``nbl`` judges both bounds on the brief dip, so a lost write passes.
     - serious
     - ``nbl`` prints ``depth_pct`` twice, the dip and the level at word-line fall (0 when the
       cell was not written), and prints NEG, the clamp gate at the kick, the kick's lag
       behind the word line and the clamp's close after its fall.
     - rows nbl_depth_std and nbl_depth_low
   * - 14
     - The precharge turns on while the write driver still holds the line, about 0.2 pJ a
       write.
     - serious
     - PREB is NOR(ACT, WEN) inverted, so the precharge waits for the driver. With the data
       registers gated on reads the energy fell from 2.685 to 2.204 pJ, still over 2 pJ.
     - row energy (pending, with three recorded attempts in the design notes)
   * - 15
     - The kick sits at the top of both windows, and the flipping cell drains it.
     - serious
     - C1, C2 and the ballast scaled up to about 245 fF on the floating node, the write word
       line ending at t4 and the clamp closing after the word line falls. The windows hold
       10.52 to 12.89 % and 14.32 to 18.05 %, each end with more than a point of margin.
     - rows nbl_depth_std and nbl_depth_low at every corner
   * - 16
     - ``wlcrit`` fires NBLF from a kit buffer, earlier and sharper than the macro's replica.
     - serious
     - ``wlcrit`` now writes through the macro's decoder and word-line driver, and its kick
       comes 0.55 ns after the word-line enable, the macro's own lag at ss_cold, 0.90 V. It
       prints the word line's and the plate's 50 % times. The kick still comes from a kit
       buffer and not from the timing block, because the unassisted search needs pulses up to
       5 ns, longer than the chain gives.
     - rows wl_crit and wl_crit_off; the timing block in ``wlcrit``: open
   * - 17
     - The standard range's write is never run under mismatch.
     - moderate
     - Project row nbl_written_std: 30 samples at ff_hot and at sf_cold, 1.32 V, LOWV = 0. It
       found a lost write with C1 of 4.2 um, mended by C1 of 4.4 um.
     - row nbl_written_std
   * - 18
     - A 14 % kick at 1.32 V puts about 1.5 V across the write pass devices.
     - moderate
     - Not changed. The standard range reaches 12.5 % at 1.32 V, about 1.49 V from gate to
       source on the write pass device.
     - open
   * - 19
     - The unaccessed-cell rows run at ff_hot, the shallowest kick.
     - moderate
     - Project rows unaccessed_flips_std_fs and unaccessed_flips_low_fs at fs_hot, where the
       MIM corner gives the deepest kick, both ranges, 20 samples each.
     - rows unaccessed_flips_std_fs and unaccessed_flips_low_fs
   * - 20
     - Rows judged extracted read "met" while they run on the schematic, and some comments
       give figures that the sizes do not.
     - moderate
     - The README says for every row that it runs with the extracted column and the rest of
       the macro on the schematic. The comments of the three capacitors, of the timing
       devices and of the write driver's resized gates give figures from the runs in the
       design notes. The other comments are not recomputed.
     - README; the other comments: open
   * - 21
     - In the macro's order the kick comes late, after the nominal cell has flipped.
     - serious
     - The replica of the decoder path is lighter (four small stages and 12 fF). The plate
       now falls within 0.06 ns before to 0.12 ns after the word line reaches 95 % of VDD, and
       the line is within 1 % of VSS when the word line rises, on the schematic column. With
       the extracted column and the driver's gates sized for its wire, the line stands at
       4.7 % of VDD at ss_cold, 1.08 V, and 9.1 % at 0.90 V when the word line rises, and the
       plate falls 0.27 and 0.51 ns after it (design notes, "Drawn column slower than its
       schematic"): open.
     - The replica is gone: the kick now leads the word line (finding 29 below). ``nbl`` prints
       ``kick_lead_ns``, ``line_at_kick_pct`` and ``line_at_wl_rise_pct``; rows
       nbl_depth_std, nbl_depth_low and wl_crit

Findings on the drawn column
----------------------------

The column drawn and extracted was read against the specification and the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The drawn pair's bit lines were loaded twice: the bit slice added 11 fF on bl0 and blb0,
       which the extracted column already carries as 10.92 and 10.58 fF of wire.
     - serious
     - The two loads are removed; the second pair's estimate stays. The cost is in the design
       notes ("Bit lines of the drawn pair loaded twice").
     - ``tests/test_loads.py`` (``spice/loads.py`` on a fresh extraction of the column)
   * - 23
     - The offset row ran on the schematic amplifier, precharge and mux.
     - serious
     - ``offset`` splits the extracted column's own bit lines with every word line low. It
       then found a systematic offset of -140 mV from the drawn amplifier's wire; the
       amplifier's spines were re-placed and its latch pMOS and reset devices lengthened:
       mean -2.7 mV and sigma 11.39 mV at tt, but 15.56 mV with ``--seed 2`` (design notes).
       In the CI run of commit eb2de09 the row read 12.755 mV on signoff's seed. The latch nMOS
       were then found to set the spread; at 4/0.2 um, with the amplifier drawn as two mirrored
       halves, the row reads 9.738 mV (CI run of commit 3aa777e) and 11.582 mV with
       ``--seed 2``, with a mean of +3.8 mV (design notes, "Latch nMOS share of the offset, and
       the mirrored amplifier").
     - row sa_offset_sigma: met
   * - 24
     - The assist did not halve WL_crit: the kick came as the word line reached VDD, after most
       cells had flipped.
     - serious
     - The kick leads the word line (finding 29). ``wlcrit`` at sf_cold, 0.90 V, 30 samples,
       mean + 3 sigma: 0.370 ns assisted against 0.481 ns unassisted (ratio 0.769), and 0.384
       against 0.482 ns with ``--seed 2`` (0.796). With the 0.7 um access device one draw had
       held a slow cell (ratio 0.245) and another none (0.565). The cell sweep then chose a
       0.6 um access device, 0.392 and 0.437 on two seeds at sf_cold; on the final tree with
       signoff's seed the goal reads 0.490 / 0.598 ns = 0.820, because the unassisted tail
       rests on one or two of 30 samples (design notes, "The goal wl_crit_ratio on the
       macro's draw"). Three attempts are recorded.
     - row wl_crit (met, 0.490 ns); goal wl_crit_ratio unmet, in ``signoff/pending`` with its
       best figure
   * - 25
     - The bitcell rule I_PG/I_PU predicted none of the write behaviour.
     - serious
     - ``sizing/bitcell.py`` prints I_PG/I_PU for reference only and no longer passes or fails
       the cell on it; the cell is judged by the rows under mismatch (finding 30).
       ``sizing/cell_sweep.py`` swept the pull-up width (0.15 to 0.25 um) and the access
       length (0.5 to 0.7 um) on the drawn column, judged as the rows judge; its table is in
       the design notes ("Unassisted write too fast for the assist to halve WL_crit") and its
       plot in ``doc/cell_sweep.png``. The access device is now 0.15/0.6 um.
     - the sweep's runs, named in the design notes; rows wl_crit, wl_crit_off,
       nbl_written_std and the goal wl_crit_ratio
   * - 26
     - ``wlcrit`` fired its kick from a fixed delay measured once.
     - serious
     - The assisted search takes NBLF from the macro's ``timing`` block; only the word line's
       width is the bench's. The bench prints the plate's lead on the word line: 0.506 ns mean
       over 30 samples at sf_cold, 0.90 V, against 0.520 ns in ``nbl`` at the same point.
     - ``wlcrit`` prints kick_lead_ns, wl_rise_ns and plate_fall_ns
   * - 27
     - The drawn periphery is 11.4 um wide against a bit slice of 5.78 um, so a drawn macro
       would be about twice as wide as its array.
     - moderate
     - After the specification's parts are built.
     - open
   * - 28
     - The crossing runs were made before the drawn column went in place.
     - moderate
     - ``make crossings`` again on the final cell, clamp, capacitors and mirrored sense
       amplifier (commit 3aa777e): 33 of 35 cases passed, and ``offset`` at ss_cold, 0.90 V,
       with either passive corner gave no settled figure. On the faster amplifier (commit
       9e6540c) all 35 cases pass, ``offset`` at +2.36 to +5.22 mV.
     - ``doc/crossings.rst``
   * - 29
     - The kick window could not be met as first written.
     - serious
     - The write word line runs from t3 to t6 (reads t1 to t4), the kick from t2 to t8. The
       plate falls 0.25 to 0.66 ns before the word line's 50 % rise. With the 0.6 um access
       device the line stood at 2.10 % of VDD when the plate fell at ss_cold, 0.90 V; a 3.4 um
       clamp brings it to 1.71 % (NEG 0.92 %), and at most 0.77 % elsewhere, at every corner
       and both ranges (design notes, "Clamp widened for the line's level at the kick").
     - ``nbl`` prints kick_lead_ns, line_at_kick_pct and neg_at_kick_pct
   * - 30
     - The revised bitcell row asked for a nominal ratio that no pull-up can give.
     - serious
     - The cell is judged by the binding statistics: the sweep chose the 0.6 um access device
       by the assisted WL_crit, its ratio to the unassisted one and the written flag at
       1.32 V, each over 30 samples.
     - rows wl_crit and nbl_written_std, goal wl_crit_ratio; the sweep's table in the design
       notes
   * - 31
     - A minimum-area access device has a large Vt sigma, so the weakest of 256 cells loses the
       standard kick's gain.
     - serious
     - The written flag is judged at 1.32 V over 30 samples at ff_hot and sf_cold. The 0.6
       um access device writes every sample there on the project's seed and with ``--seed 2``;
       0.7 um left one sample in 30 unwritten at each corner.
     - row nbl_written_std; the sweep's points on both seeds in the design notes
   * - 32
     - A stronger cell drains the held kick faster.
     - serious
     - The node is sized for the flip's charge: two pMOS gate capacitors (92 fF) on NEG and C1,
       C2 scaled with them (design notes, "Depth out of its window once the kick led the word
       line").
     - rows nbl_depth_std and nbl_depth_low
   * - 33
     - The energy plan could not reach 2 pJ as written.
     - serious
     - Not yet done.
     - row energy: open
   * - 34
     - Once the line is at VSS before the kick, the depth settles at C1/C_total, over both
       ceilings.
     - serious
     - C1 and C2 centred again on the settled kick with the larger node, the 0.6 um access
       device and the 3.4 um clamp (C1 4.5 x 5.45 um, C2 3.0 x 4.0 um): 9.020 to 12.921 % and
       13.050 to 18.767 % at the five corners, nominal (``signoff sim signoff/mausel.toml nbl
       --samples 0``, design notes "Clamp widened for the line's level at the kick"), more
       than one point from each end.
     - rows nbl_depth_std and nbl_depth_low
   * - 35
     - The benches other than ``pattern`` take more CPU time than planned.
     - moderate
     - The budget is restated with 100 minutes as the bound. The pattern quarters take
       trtol=8 and the writing quarters under mismatch come first among the project rows, but
       the CI run of commit eb2de09 took 111 minutes, ``wlcrit`` alone 204 minutes of run
       time (design notes, "CI run of commit eb2de09").
     - CI duration in the README; open, ``simulation-cost`` in ``signoff/pending``
   * - 36
     - The macro lost a write under mismatch at sf_cold, 0.90 V.
     - serious
     - Project rows pattern_write_low_mismatch (three samples at 0.90 V) and
       pattern_write_std_mismatch (two samples at 1.32 V) write both patterns over the whole
       array and check every cell.
     - rows pattern_write_low_mismatch and pattern_write_std_mismatch
   * - 37
     - The line that carries a 1 floated during a write and drooped to 0.52 V.
     - serious
     - A cross-coupled pMOS keeper in the precharge holds the higher line at VDD: 99.3 to 99.5
       % of VDD at word-line fall.
     - ``nbl`` prints high_at_wl_fall_pct; the writing quarters under mismatch

Findings on the whole macro
---------------------------

The landed tree, with the model, the control logic and its flow, the planted faults and the
datasheet, was read against the specification. Five short single-thread runs of the extracted
column were made, the logic bench was run on thirteen mutations of the RTL, and the model was run
on changed parameter files. Findings 48 and 49 come from the design notes' own figures and the
datasheet's plots. The Fix column gives the fix in the plan, which is not built yet where the
last column says "open".

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The model's agreement rests on no equation. Its access is max(t_SAE, t_WL +
       C_BL·100 mV/I_read) + t_SAQ, and the second term is 0.65 to 1.0 ns short of t_SAE at
       every corner, so the model returns t_SAE + t_SAQ, both measured on a deck that holds the
       macro's own read path. Halving I_read or doubling C_BL leaves the access at 4.688 ns. A
       fixed chain fires SAE on time whatever the cell gives, and t_SAQ stays constant as the
       split shrinks (finding 45).
     - serious
     - t_SAE from the replica's equation (t_WL + C_RBL·V_trip/(k·I_cell) and its buffer), the
       split at SAE from I_read·(t_SAE − t_WL)/C_BL, and t_SAQ as a table over the split from
       the sense amplifier alone, each parameter from a block run at the corner.
     - Row model_agreement judges today's max() form, and the unit tests
       ``test_access_time_from_known_parameters`` and ``test_split_under_offset_reads_wrong``
       check only the model's arithmetic. Open: the model's access from the replica (build
       order 8); no run covers it yet.
   * - 39
     - The circuit fault meant to move a model figure does not. ``small_kick_capacitor``
       changes nbl_depth_std_pct, which the model never reads at the agreement point (0.90 V,
       LOWV = 1), and the model cannot lose a write: its unassisted flip takes 0.136 ns in a
       1.272 ns pulse, where the transistors' unassisted WL_crit is 0.46 ns at tt.
     - serious
     - The model's flip time is fitted to the transistors' unassisted and assisted WL_crit at
       the corner and printed beside them, and one circuit fault moves a figure that the model
       outputs and a row judges.
     - The fault fails nbl_depth_std, a transistor row. The unit test
       ``test_write_race_needs_the_deeper_kick`` loses a write only on a parameter file made
       for it. Open: the write fitted to WL_crit and its row (build order 8); no run covers it
       yet.
   * - 40
     - The reset test passes only because it drives BUSY and DONE low with RST_N. The
       registers' reset is ``~RST_N & ~BUSY``, and in the macro BUSY follows ACT, so with BUSY
       unknown through the reset all 16 outputs would stay unknown.
     - serious
     - BUSY and DONE follow ACT in the reset test through a delay that stands for the chain,
       starting unknown, and the RTL resolves from that start.
     - Row logic_reset, with BUSY and DONE still driven low. The logic bench gets a known BUSY
       only because the model reads an unknown ACT as idle (design notes, "Control registers
       unknown after the power-up reset"). Open: BUSY following ACT in the reset test (build
       order 8); no run covers it yet.
   * - 41
     - BUSY is PREB, two gates after ACT, so a reset between the CLK edge and BUSY's rise
       clears ACT and the registers at once and a runt ACT enters the chain. The datasheet
       says without condition that a reset waits for the access.
     - serious
     - The reset is held off on ACT or BUSY. A transistor run drops RST_N 0 to 0.3 ns after
       the edge at ss_cold and ff_hot.
     - ``function`` resets 1.5 ns into a write (row function_tt) and the logic bench 0.5 ns
       into a write and a read (row logic_bench), both after BUSY has risen. Open: the
       hold-off on ACT and the early resets (build order 8); no run covers the window yet.
   * - 42
     - A CLK edge during an access reloads A, WE, LOWV and D, because the clock gate's enable
       is CE and RST_N alone, so the open word line moves to another row. An edge while DONE
       is high loads its inputs and starts nothing. The datasheet gives only the 1.0 ns high
       and low times, so a 2 ns period looks legal against a 6.45 ns read.
     - serious
     - BUSY gates the clock, so an edge during an access starts and loads nothing. The
       datasheet gives a minimum cycle for each range from DONE and the precharge's recovery
       at the worst corner, and a write is followed at that cycle by reads of the same word
       and of its column mate.
     - ``function`` runs a 6 ns cycle with a 1.0 ns CLK high time and CE = 0 cycles, and the
       logic bench checks that ACT has fallen before every edge and that the registers hold
       through every access. No edge of either bench falls inside an access, and no read
       follows a write in the next cycle. Open: BUSY in the clock gate, the cycle table and
       the bench (build order 8).
   * - 43
     - Row read_wrong of the column sign-off cannot catch a read that never turns Q over. Its
       deck does not preset the output latch and expects 0, and Q already reads 0 V at
       0.5 ns, before SAE.
     - serious
     - The latch is preset to the complement, both polarities are read, and Q's edge is
       timed against SAE.
     - Row read_wrong of ``signoff/column.toml``, which presets the output latch to the
       complement, reads both polarities and times Q's edge against SAE. The planted fault
       ``swapped_input_pair`` crosses the input pair's gates and fails it at every corner.
   * - 44
     - The flow can pass with constraints missing. ``flow/sta.tcl`` prints ``check_setup
       -verbose`` and ``flow/run.py`` never reads it, so an unclocked register or a lost
       input delay leaves a finite slack.
     - moderate
     - The flow fails on any ``check_setup`` finding and prints the number of timed
       endpoints.
     - ``flow/run.py`` fails a corner whose slack is infinite (unit test
       ``test_unconstrained_slack``), which catches a design with nothing timed but not one
       lost constraint. Open: the ``check_setup`` findings (build order 8).
   * - 45
     - The sense amplifier resolves slowly at 0.90 V. At ss_cold SAE to Q takes 1.83 to
       2.41 ns for splits of 182 down to 24 mV (0.93 to 1.04 ns at ss, 85 C, 1.08 V), because
       the losing node sags to about 0.52 V and the 1/0.6 um latch pMOS restores it slowly.
       About 2 ns of the 6.45 ns t_access_low is the amplifier, and ``offset`` does not settle
       at ss_cold, 0.90 V.
     - serious
     - A latch that resolves a 50 mV split within 0.6 ns at ss_cold, 0.90 V, with an offset
       sigma of at most 10 mV on two seeds.
     - Rows t_access_std and t_access_low; sa_offset_sigma on signoff's seed and on
       ``--seed 2``; SAE to Q at ss_cold, 0.90 V and at ss, 85 C, 1.08 V from the
       ``sense_delay`` bench in the design notes. The 0.6 ns aim is not met (1.07 ns at
       ss_cold, 0.90 V) and stands in ``signoff/pending`` as ``sense-delay-low``.
   * - 46
     - No low-range read runs under mismatch. The mismatch pattern rows only write, and
       ``offset`` is judged at 1.2 V.
     - moderate
     - A project row runs a reading quarter under mismatch at ss_cold, 0.90 V, once the
       replica sets the split.
     - The reading quarters of pattern_low, without mismatch, and sa_offset_sigma at tt,
       1.2 V. Open: the reading quarter under mismatch (build order 6); no run covers it yet.
   * - 47
     - The read's bit lines swing far past what the latch needs. The chain is timed for
       ss_cold, 0.90 V, so at tt, 1.2 V the selected line falls to 0.59 V and the
       half-selected one to 0.41 V on all 16 columns, and the bit slices draw 1.56 pJ in a
       read. No fixed chain bounds the swing at every corner.
     - serious
     - A replica bit line ends the read word line and fires SAE at a fixed fraction of the
       swing at every corner (Amrutur and Horowitz, "A replica technique for wordline and
       sense control in low-power SRAMs", IEEE JSSC, 1998).
     - Row energy (unmet) prices the read, and the reading quarters hold the split at SAE
       above 100 mV but not below any bound. Open: the replica bit line (build order 6); no
       run prints the swing yet.
   * - 48
     - The kick loses 2.5 to 4 points between its dip and the word line's fall, most at
       ff_hot, so the standard range's floor (9.02 % at ff_hot, 1.32 V) spreads its window
       over 3.9 points where the dips alone spread 1.2. That floor keeps the access device at
       0.6 um, because 0.7 um gave a ratio of 0.139 but lost a write at 1.32 V.
     - serious
     - What drains NEG during the pulse at ff_hot is measured and the largest drain is cut,
       so that the standard range holds at least 11 % at word-line fall at every corner. The
       access device is then chosen on the ratio with three seeds.
     - Rows nbl_depth_std and nbl_depth_low judge the dip and the level at word-line fall at
       every corner, and ``nbl`` prints the level at the word line's rise. The goal
       wl_crit_ratio runs on signoff's seed alone and the cell sweep ran on two. Open: the
       held kick and the three-seed choice (build order 7).
   * - 49
     - The drawn periphery carries more wire than the cells it serves: 78.7 fF in the write
       driver and 75.1 fF in the sense amplifier against 58.4 fF for the 16-cell pair, at
       twice the slice's pitch, and every access switches much of it in eight slices.
     - moderate
     - Each energy cut is measured on the extracted column, and the periphery is folded to
       the slice's pitch when it is drawn again.
     - Row energy, with the extracted column, prints the bit slices' share (1.748 of
       3.050 pJ). Open: the read's share (build order 6) and the periphery at the slice's
       pitch (build order 9, finding 27); no run covers them yet.
   * - 50
     - Two plots say less than their titles suggest. Every datasheet plot names whatever run
       string is typed to ``make plots``, and ``doc/cell_sweep.png`` is drawn from figures
       typed into the sweep script, measured with earlier C1 and C2.
     - moderate
     - The run's name comes from the run's own report, and recorded figures are labelled as
       recorded, with their commit.
     - The design notes ("Unassisted write too fast for the assist to halve WL_crit") say
       that the sweep's plot was drawn from the typed figures and give the sweep's C1 and C2.
       The plots themselves say neither. Open (build order 8).
   * - 51
     - The planted reset fault's bench starts with RST_N low at time zero, so about a fifth
       of its failures come from registers still unknown after power-up, not from the reset
       during an access.
     - moderate
     - RST_N starts unknown and falls after time zero.
     - The fault ``reset_during_access`` fails row logic_bench, whose bench still holds RST_N
       low from time zero. The reset test already starts RST_N unknown. Open: the logic
       bench's power-up (build order 8).

Findings on the revised plan
----------------------------

The plan as revised for the findings above (a read timed by a replica bit line, a held kick
and guards in the control logic) was read for faults between its parts, in ordinary operation,
at the limits and against the budgets. The clamp's timing in finding 54 was checked against an
``nbl`` run at ff_hot, 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - The replica gives about half the split that the plan quotes. A bare replica line (16
       cells, about 11 fF of wire and a precharge, 14 to 17 fF) against the sensed line's
       32.2 fF (read mux, RBL's wire and input pair) leaves about 70 mV at the trip with
       k = 3 at 0.90 V. That is under the 100 mV that the pattern counts and under three
       offset sigmas with margin, and the weakest cell gives less. The detector-to-SAE delay
       that would make up the rest does not track the cell.
     - serious
     - The replica line is loaded like the sensed line (its own read mux leg, RBL's wire and
       a dummy input pair) before k is chosen. The budget holds the replica's mismatch
       (sigma/√k), the detector's threshold shift at sf and fs, and the latch's offset. The
       reading quarter under mismatch runs at sf_cold as well as ss_cold.
     - The reading quarters of the pattern rows count every split under 100 mV at SAE at
       every corner, and the model bench prints the transistors' split_at_sae_mv at 0.90 V,
       both on today's fixed chain. Open: the replica line and the reads under mismatch
       (build order 6); no run covers it yet.
   * - 53
     - The read word line closes about seven gates after the trip (WLEN, the predecoder's
       NAND and inverter, the word-line driver's NAND and inverter), and at ss_cold, 0.90 V
       the decoder takes about 1.5 ns to close a row. The swing is then not bounded, and the
       read's energy falls by a fifth, not a half.
     - serious
     - The detector's stop reaches the last stage of every word-line driver through one
       buffer, so the row closes within about three gates of the trip. ``access`` prints both
       lines' swing at word-line fall and ``energy`` the bit lines' share.
     - Row energy (unmet) prices the read on today's chain. Nothing prints the swing at
       word-line fall. Open: the stop path (build order 6); no run covers it yet.
   * - 54
     - Most of the kick's loss is the flip, not a drain that can be cut. At ff_hot, 1.32 V
       the dip of 11.60 % falls to 10.23 % by the word line's rise and to 9.02 % by its fall.
       An earlier probe put 11.4 fC on the line while the word line was open, most of it in
       the flip, and under 0.5 fC through the clamp and the off pull-down. An 11 % floor
       under a 13 % dip needs the loss cut from 2.6 to 2 points, and a larger node costs
       energy and the column's last 15 um\ :sup:`2`. The clamp does close after the word line
       (0.217 ns at ff_hot, 1.32 V).
     - serious
     - The hold is set from a measured charge budget (before the word line rises, during the
       flip and after it), and the cell is judged on the depth while it flips. A second,
       smaller plate step after the flip or a shorter lead at the fast corners is weighed
       beside cutting drains, and the clamp keeps closing after the word line at every
       corner.
     - ``nbl`` prints the dip, the level at the word line's rise and fall, and
       clamp_close_after_wl_ns at every corner. Rows nbl_depth_std, nbl_depth_low and
       nbl_written_std judge the dip, the level at word-line fall and the write. Open: the
       charge budget and the held kick (build order 7); no run measures the depth during the
       flip yet.
   * - 55
     - BUSY is PREB, which falls as the precharge turns on, so a clock gate held by BUSY
       would take an edge while the lines recover. At ss_cold, 0.90 V the next access could
       start about 1 ns into a precharge sized for 95 % in 1.0 ns, and a read of another row
       that holds the complement in the same columns would lose part of its split. A read of
       the same word or of its column mate cannot show it. BUSY is also asynchronous to CLK
       and enters two clock-gate latches, so an edge near its fall can give a runt gated
       clock.
     - serious
     - BUSY stays high until the lines have recovered (for example until the replica line is
       back above 95 % of VDD), and one latch samples it for both clock gates. The datasheet
       gives the minimum cycle as a setup of the next edge to BUSY's fall, and a bench puts an
       edge right at BUSY's fall followed by a read of the complement in another row.
     - Open: BUSY, its latch, the cycle table and the bench (build order 8); no run covers it
       yet. BUSY gates no clock today.
   * - 56
     - The reset hold-off cancels itself at a clock edge and has no bound. A reset that falls
       after the gated clock reaches the flip-flops but before ACT rises asserts inside their
       removal window and releases as ACT rises, so some registers may clear and others not.
       A read whose DONE came only from the replica would never end if the replica did not
       trip (for example with the replica line low after power-up), and ACT and BUSY would
       stay high.
     - serious
     - RST_N enters the clock gate's enable as CE does, and the datasheet gives its setup and
       hold to CLK's edge, tested at both bounds. The chain's last unit still ends every
       read, so a replica that does not trip costs time and never hangs the macro.
     - The RTL already gates the clock with RST_N, but the datasheet gives no setup or hold
       for it and no bench resets at the bounds. Open (build order 8). DONE comes from the
       chain alone today, so no read can hang yet. Open: the chain kept as a backstop behind
       the replica (build order 6); no run covers it yet.
