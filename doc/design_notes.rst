Design notes
============

Each entry records a design failure: what failed, its cause and the fix. Figures name the
run that made them, and all are schematic.

Write enable never rose
-----------------------

*Failed.* In the first ``nbl`` run at tt, 0.90 V, the bit line stayed at VDD and the cell
was not written. *Cause.* The NOR that forms WEN in ``timing`` had the gate and source of
its second series pMOS exchanged. *Fix.* The device was rewired; the same run then wrote
the cell.

Kick fired half a nanosecond before the word line
-------------------------------------------------

*Failed.* At tt, 0.90 V, NBLF rose 0.5 ns before WL, because WL passes four more gates
(predecoder NAND3 and inverter, row NAND2 and driver) than NBLF. The kick was then spent
before the cell opened. *Cause.* Both signals came from the same chain tap. *Fix.* NBLF now
starts from a replica of the decoder path that drives a dummy word line of 20 fF, so it
tracks the decoder over corners.

Strong pull-up drained the kick and broke writes at 1.32 V
----------------------------------------------------------

*Failed.* With a 0.35 um pull-up, sized so that the unassisted write is marginal at
sf_cold, 0.90 V, the ``nbl`` bench failed to write at 1.32 V at ff_hot, fs_hot, sf_cold
and ss_cold. The line rose to +0.12 to +0.23 V by the time the word line fell. A 0.22 um
pull-up failed the same way at ff_hot and sf_cold. *Cause.* While the kick is held, NEG
floats. The cell's current through its access device charges the whole floating node, and a
strong pull-up keeps that current flowing until the line is above VSS, where the write is
lost. *Fix.* The pull-up is 0.15 um, the kit's minimum, and every ``nbl`` run writes.
``sizing/bitcell.py`` then gives I_PG/I_PU = 0.55 at sf_cold, 0.90 V, within the rule of
1.8, and a nominal WL_crit of 0.282 ns unassisted against 0.167 ns assisted at sf_cold, a
ratio of 0.59, so its nominal ratio check fails. Under mismatch the goal is met (0.114 in
the sign-off run), because three of 150 samples do not flip within 5 ns unassisted. A re-clamp of NEG partway through the word-line pulse, or a larger ballast, would let
a stronger pull-up back in.

Chain too slow to clear for a 6 ns cycle
----------------------------------------

*Failed.* At tt, 1.2 V, DONE stayed high for 2.5 ns after the access ended, because the
falling edge of ACT crossed the same long-channel devices as the rising edge. The next
access was close to being held in reset. *Cause.* Symmetric long-channel inverters. *Fix.*
Each unit is skewed, with only the devices that carry the access edge long. The chain now
clears in a few hundred picoseconds.

Depth spread over corners
-------------------------

*Failed.* With C1 and C2 centred at tt, ``nbl_depth_std`` spread from 8.4 to 14.9 % of VDD
across the corners and ``nbl_depth_low`` from 11.9 to 18.7 %. *Cause.* The written cell
drains the node while the plate is still moving, most at ff_hot, and the MIM corner moves
C1 against the junction capacitance that does not follow it. *Fix.* The plate driver is
four times stronger, which made the kick sharper, and C1 and C2 were re-centred. The
standard range still spans about six points against a six-point window.

Bench control scripts
---------------------

*Failed.* The first ``wlcrit`` and ``halfsel`` runs printed nothing. *Cause.* In ngspice's
control language, ``<`` and ``>`` redirect output, and vectors made with ``let`` belong to
the plot of the last run. *Fix.* Comparisons use ``lt`` and ``gt``, and the search keeps its
state in the ``const`` plot.

Macro cycle over the simulation budget
--------------------------------------

*Failed.* Four macro cycles (a write and a read of two words) after one idle cycle, at
ss_cold, 0.90 V, with a 10 ns cycle, took 10,147 Newton iterations over 3,276 time points
and 318 s of CPU, that is about 2,000 iterations and 64 s a cycle against the budget of
1,000 iterations. A whole ``pattern`` run of 129 cycles would have taken about 2.3 hours.
*Cause.* Gear integration with ``.tran 20p``, which also caps every step at 20 ps, and the
long sequence of edges in one access. *Fix.* The pattern runs as four quarters of 32
accesses, each its own run. The macro decks use trapezoidal integration with a 1 ns step
cap, KLU takes the matrix, and the chain clears in parallel (see the next note). Each option
was kept only where the access time and the smallest split at SAE moved by less than 2 % at
tt.

All runs below are the ``access`` deck as it then was (an idle cycle and three reads,
42.5 ns) at ss_cold, 0.90 V, LOWV = 1, with ``.option acct`` added, eight runs side by side
on the eight cores. CPU is user time. The first block is the macro as it first landed, the
second the macro with the parallel chain clear.

.. list-table::
   :header-rows: 1
   :widths: 44 14 12 10 20

   * - Options
     - Iterations
     - Points
     - CPU, s
     - Access time, ns
   * - gear, reltol=1e-3, ``.tran 20p``
     - 7,750
     - 2,556
     - 253
     - 4.635
   * - gear, reltol=2e-3, 1 ns tmax
     - 5,320
     - 1,434
     - 169
     - 4.654
   * - trap, reltol=2e-3, 1 ns tmax
     - 3,252
     - 795
     - 104
     - 4.649
   * - trap, reltol=2e-3, 2 ns tmax
     - 3,228
     - 782
     - 109
     - 4.650
   * - trap, reltol=2e-3, vntol=1e-5, abstol=1e-10
     - 3,183
     - 794
     - 98
     - 4.651
   * - trap, reltol=3e-3
     - 2,707
     - 633
     - 91
     - 4.748
   * - trap, reltol=2e-3, trtol=10
     - 2,698
     - 624
     - 93
     - 4.747
   * - trap, reltol=2e-3, chgtol=1e-15
     - 2,040
     - 386
     - 77
     - 4.980
   * - trap, reltol=2e-3, trtol=20
     - 2,162
     - 392
     - 72
     - 4.997
   * - chain clear, KLU, trap, reltol=2e-3
     - 3,073
     - 759
     - 89
     - 4.760
   * - chain clear, KLU, trap, reltol=3e-3
     - 2,571
     - 592
     - 78
     - 4.835
   * - chain clear, KLU, trap, reltol=2e-3, trtol=10
     - 2,580
     - 595
     - 75
     - 4.839
   * - chain clear, KLU, trap, reltol=3e-3, trtol=10
     - 2,154
     - 452
     - 64
     - 4.901

KLU leaves the iterations as they are (3,201 on one deck) and cut the analysis from 81.9 to
72.5 s, because factoring took 6.9 s of it and takes 2.1 s with KLU. Device evaluation is
about 85 % of the rest. The same ``access`` deck at tt, 0.90 V, with the chain clear and
KLU gave 3.454 ns, 2,918 iterations and a smallest split at SAE of 102.5 mV with
reltol=2e-3, and 3.498 ns (+1.3 %), 2,388 iterations and 101.7 mV (-0.8 %) with reltol=3e-3.
With trtol=10 as well the access time moved +5.3 % at tt, so it was not kept. The
``pattern`` and ``function`` decks use reltol=3e-3 and ``access`` keeps 2e-3.

With reltol=3e-3 an access costs about 800 iterations, within the budget of 1,000. At
about 30 ms an iteration with eight runs side by side (22 ms alone), that is 24 CPU-s an
access, over the 20 CPU-s that would let the 60 pattern quarters fit the CI time with room
to spare. In the CI run a quarter took 495 to 652 s, and the whole ``.ci/run`` took about
100 minutes on 8 cores. Each iteration evaluates about 3,100 PSP devices, so the next steps
are fewer devices in the control block and fewer sequential edges an access.

The slice benches had the same step cap, 10 ps in gear. ``wlcrit`` now uses trap with
reltol=1e-3 and a 0.2 ns cap. On mismatch sample 1 at tt, 0.90 V, this alone moved on_ns
from 0.2869 to 0.2887 ns and off_ns from 0.3788 to 0.3766 ns, and took 69 s against about
110 s. The search then starts with a 1.5 ns trial, and runs the 5 ns one only when the cell
has not flipped. A first attempt to narrow its bracket to the trial's crossing time plus
50 ps missed: the critical pulse is 0.09 to 0.17 ns longer than the crossing time, so every
search fell back to the 5 ns cap (30 transients a sample at sf_cold and ss_cold). The
bracket is now 0.16 ns either side of the crossing time, in the units of the pulse
parameter, and a sample takes 15 or 16 transients. On two samples at sf_cold and ss_cold the
figures agree with the exact fall-back search within 9 ps, under the 10 ps step.
``halfsel`` and ``unaccessed`` keep gear and lose only the 10 ps cap (28 s against 37 s and
113 s against 174 s for their tt runs), with the same flip counts.

Sign-off run over 90 minutes
----------------------------

*Failed.* The whole ``.ci/run`` with the 60 pattern quarters took about 95 minutes on
8 cores, over its 90-minute bound. *Cause.* Read from the start and end times of every run
folder of a local sign-off run (5,981 s for the spec check): the runs took 46,700 CPU-s
together, and eight workers packed them within 0.2 % of that total over eight. ``pattern``
took 34,700 s, ``wlcrit`` 6,900 s (46 s a sample), ``access`` 1,540 s, ``halfsel`` 1,440 s,
``unaccessed`` 700 s, ``offset`` 500 s and ``function`` 400 s. ``energy`` (150 s) and
``leakage`` (180 s) run last, alone, and left six workers idle for almost three minutes.
*Fix.* Every bench except ``pattern`` was made cheaper, each with its figures compared
against the previous deck:

- ``wlcrit`` starts its bisection at the middle of the bracket instead of its top, runs the
  top only when no step flipped, and stops at 20 ps with the kick and 40 ps without it. The
  figure is the shortest pulse seen to flip the cell, so it is high by up to one step, 2 %
  of the 1 ns limit. Two samples take 29 s each against 56 s, at ss_cold and at sf_cold.
  Sample by sample, the assisted figures moved by 0 and +17 ps at ss_cold and by 0 and
  +18 ps at sf_cold, and the unassisted ones by +8 and +10 ps and by 0 and +37 ps.
- ``access`` presets the sense latches to the complement of the first word, as ``pattern``
  does, and measures the falling edges on the first read and the rising ones on the second,
  so it needs two reads instead of three. At ss_cold, 0.90 V, 0 C it took 2,319 iterations
  and 45.4 s against 3,124 and 60.9 s, and the access time moved from 4.9512 to 4.9537 ns; at
  ss_cold, 1.08 V, 85 C it gives 3.1438 ns against 3.149 ns in the last whole run.
- ``energy`` and ``leakage`` take the access deck's options (trap, reltol=2e-3, a 1 ns step
  cap) instead of gear with a 20 ps cap: 64 s against 156 s and 45 s against 186 s. The
  energy moved from 2.6775 to 2.6853 pJ (+0.3 %) and the standby current from 3,953.6 to
  3,953.5 nA. Trap with reltol=1e-3 and a 0.1 ns cap gave 2.6772 pJ in 97 s.
- ``unaccessed`` takes trap with reltol=2e-3: 6.0 s against 9.6 s on a sample at ff_hot,
  1.32 V, with the same flip count and no cell level moved by 1 uV. ``halfsel`` keeps gear:
  trap saved 6 % at reltol=1e-3, and at 2e-3 the peak word-line level that sets its
  butterfly fell by 4 mV.

Replaying the local run's folders with these factors on eight workers in signoff's order
gives 89.5 minutes for the spec check, against 99.6 minutes replayed unchanged.
The pattern quarters are unchanged. Two attempts on them gave too little to keep. Ending a
read at t6 instead of t7 cut the ``access`` deck's iterations by 2 % only, because the chain
clear and the precharge still follow every access. Newton options (itl4=25, vntol=1e-5 with
abstol=1e-10) left the iterations within 2 % and the time points and rejections unchanged.
A pattern access therefore still costs about 24 CPU-s.

The whole ``.ci/run`` on a clean clone with an empty HOME then took 5,258 s (88 minutes) on
8 cores, with SIGNOFF OPEN and the same verdict on every row as before. The runs took
41,600 CPU-s: ``pattern`` 33,000 s (7.4 to 11.6 minutes a quarter), ``wlcrit`` 4,270 s
(21 to 35 s a sample), ``halfsel`` 1,600 s, ``access`` 1,180 s, ``offset`` 470 s,
``unaccessed`` 450 s, ``function`` 350 s, ``nbl`` 190 s, ``energy`` 62 s and ``leakage``
43 s. The assisted WL_crit rose from 0.476 to 0.494 ns, within its 20 ps step, and the
access times moved by under 0.2 %. ``pattern`` now has 16 minutes, a third over its slowest
quarter.

Pattern checks found no vector
------------------------------

*Failed.* The first quarter runs measured nothing: every ``find v(a,b)`` of a cell's q and qb,
or of RBL and RBLB, failed with "no such vector". *Cause.* ngspice's ``meas`` finds no vector
for the difference of two nodes this deep in the hierarchy, although each node is saved.
*Fix.* Each node is found on its own and the difference is a ``param`` measure.

Split at SAE under the sense margin
-----------------------------------

*Failed.* With SAE taken from m4, half a unit after the read word line opens, the smallest
split at SAE on the ``access`` deck was 101.7 mV at tt, 0.90 V, 75.9 mV at ss_cold, 0.90 V,
and 53.8 mV at ss_cold, 0.85 V, against the 100 mV sense margin that the pattern rows judge.
The data was still read correctly, since the offset sigma is about 7 mV. *Cause.* At the
slow corners the cell current falls faster than the chain slows down. *Fix.* SAE is taken
from m5, one unit later. The smallest split is then 242.7 mV at tt, 198.0 mV at ss_cold and
164.9 mV at ss_cold, 0.85 V, and the access time grows by about 0.45 ns (5.30 ns at
ss_cold, 0.90 V, against the 7 ns limit).

Latch registers raced the short clock high time
-----------------------------------------------

*Tried and withdrawn.* Kit latches held closed by GCLK, ACT and BUSY in place of the 15
register flip-flops cut the control block from 550 to 342 devices, the device evaluation
time by about 5 % and the access time at ss_cold, 0.90 V, from 4.65 to 4.11 ns, because
GCLK then drives one flip-flop instead of sixteen. *Cause of withdrawal.* A latch reopens
if GCLK falls before ACT rises, and ACT rose 0.83 ns after CLK at ss_cold, 0.90 V, so a
1.0 ns CLK high time left 0.17 ns, and less at 0.85 V. The registers stay flip-flops, and
the minimum CLK high time stays 1.0 ns.

Gated clock too slow at 0.85 V
------------------------------

*Failed.* The pattern quarter that writes the inverse at ss_cold, 0.85 V, counted 256 wrong
cells: no access started. *Cause.* The kit clock gate drove the sixteen flip-flop clocks
directly, and GCLK reached only 0.67 V before the 1.0 ns CLK pulse ended, so ACT never set.
*Fix.* A kit buf_4 drives the flip-flop clocks from the clock gate. The same quarter then
read 0 errors, and all 20 quarters at 0.85 V passed in the CI run.

Parallel chain clear
--------------------

*Change.* After DONE the chain cleared one stage after another, so the macro was still
switching 1.5 ns after ACT fell. Each unit's middle node now has a pull-up on ACT, and the
chain clears in about 0.9 ns at ss_cold, 0.90 V. On the ``access`` deck this cut the
iterations by 5.5 % and added 0.11 ns to the access time, since the pull-ups load the
middle nodes.

Energy over the limit
---------------------

*Failed.* ``energy`` at tt, 1.2 V, gives 2.38 pJ for the mean of a write and a read, against
2 pJ. The control block takes 0.62 pJ, the timing chain 0.37 pJ, the decoder 0.17 pJ and
the bit slices 1.22 pJ. *Cause.* All 16 kit flip-flops and the clock gate switch on every
access, the chain drives the precharge of 32 columns and a 20 fF dummy word line, and the
read word line stays open for three chain units, so the bit lines of all 16 columns swing
far more than the sense amplifier needs. *Status.* Not fixed. Ending the read word line one
unit after SAE, clock-gating the data registers on reads, and a lighter replica load are the
next steps.

*Since.* The timing changes made for the pattern runs (SAE one unit later, the parallel
chain clear and the clock buffer) raised the figure to 2.678 pJ in the CI run: control
0.665 pJ, timing 0.423 pJ, decoder 0.169 pJ and bit slices 1.421 pJ. The bit slices draw
1.90 pJ in the write cycle and 0.94 pJ in the read cycle. Which change costs what has not
been separated yet.

Standby current over the stretch limit
--------------------------------------

*Failed.* ``leakage`` at ff_hot, 1.32 V, with the clock stopped, gives 3.9 uA against the
400 nA stretch limit. *Cause.* The 256 cells and the periphery are all thin-oxide sg13_lv
devices at minimum length, with no source biasing or power gating. *Status.* Not fixed;
the row is a stretch row and gates nothing.
