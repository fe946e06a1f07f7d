Design notes
============

Each entry records a design failure: what failed, its cause and the fix. Figures name the
run that made them. Up to "Drawn column slower than its schematic" they are schematic; from
there on the column runs as its extracted layout unless an entry says otherwise, with the
rest of the macro schematic.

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

Kick after the cell had flipped
-------------------------------

*Failed.* Once the slice benches drove the word line through the macro's own decoder, the
``nbl`` run at ss_cold, 0.90 V, put the plate's fall 0.35 ns after the word line reached
95 % of VDD, and the nominal cell had flipped before the kick arrived. *Cause.* The replica
path (four stages into a 20 fF dummy word line, then the NAND, the clamp, fire and plate
stages) was three stages and a heavy load longer than the decoder path. *Fix.* The replica
keeps four light stages and drives a 12 fF load. A first try with two stages put the plate
0.37 ns before the word line, while the line was still discharging, and the kick was spent
on that (1.4 % depth at ss_cold, 0.90 V). With the final sizes, ``signoff sim`` runs of
``nbl`` give the plate's fall from 0.06 ns before to 0.12 ns after the word line reaches
95 % of VDD over the five corners and both ranges, and the line is within 1 % of VSS when
the word line rises. ``wlcrit`` fires its kick 0.55 ns after the word-line enable, which
gives the same lag (+0.07 ns) at ss_cold, 0.90 V.

Kick drained before the word line fell
--------------------------------------

*Failed.* With ``nbl`` judging the floor on the line level at word-line fall, the level was
0.3 % of VDD at ss_cold, 0.90 V, against a 17 % dip. *Cause.* Two things. The clamp closed
0.25 ns before the word line fell, because the decoder adds six stages to the word line's
fall and only three to the clamp's. And the written cell drains the floating node through
its pass gate and pull-down for as long as the word line is high: at ss_cold, 0.90 V, the
line rose from -152 to -105 mV in the first nanosecond. *Attempts.*

#. The NOR gates that drive the pull-downs were returned to NEG instead of VSS, so the idle
   pull-down sees no gate drive. The level at word-line fall stayed at 53 % of the dip at
   ss_cold, 0.90 V, so the change was withdrawn.
#. The clamp inverter was returned to NEG as well. It dumped the clamp gate's charge into
   NEG as the kick started, and the depth fell to 1.4 to 6.7 %. Withdrawn.
#. The write word line now ends at t4 like the read one, a unit earlier, and NBLF lasts to
   t6, so the clamp closes 0.28 to 0.45 ns after the word line falls. C1, C2 and the ballast
   were scaled up together, to about 245 fF on the floating node, so that the cell's current
   moves the level less. This is the fix.

With C1 of 4.4 um, C2 of 2.67 um and a 9.3 um ballast, ``signoff sim`` runs of ``nbl`` at
the ten corner points of each range (schematic) give 10.52 to 12.89 % in the standard range
and 14.32 to 18.05 % in the low range, each value being either the dip or the level at
word-line fall. Each end has more than one point of margin.

Standard-range write lost under mismatch at 1.32 V
--------------------------------------------------

*Failed.* The new project row ``nbl_written_std`` (30 samples at ff_hot and at sf_cold,
1.32 V, LOWV = 0) found one sample at ff_hot that was not written with C1 at 4.2 um. The
line reached -133 mV and the cell never began to flip. *Cause.* A strong pull-up against a
weak pass gate, with the standard range's shallow kick and the short word line of the fast
corner. A longer write word line (t1 to t5) did not write it either. *Fix.* C1 of 4.4 um
raises the standard range's kick by about a point. With C1 of 4.35 um one sf_cold sample
still failed. With 4.4 um all 60 samples are written, and the highest standard-range depth
is 12.89 % at ss_cold, 1.08 V.

Precharge against the write driver
----------------------------------

*Failed.* At the end of a write the precharge turned on while WEN still held the line at
VSS, about 0.2 pJ a write. *Cause.* PREB followed ACT, and WEN falls four stages later.
*Fix.* PREB is now NOR(ACT, WEN) inverted, so the precharge waits for the write driver, and
the driver enable takes ACT through three light inverters of its own. The busy flag, which
is PREB, is held as long.

Drawn column slower than its schematic
--------------------------------------

*Failed.* With the extracted column in place of its schematic in ``signoff/mausel.toml``,
``signoff sim signoff/mausel.toml nbl`` gave a standard-range depth of 7.88 % at ff_hot,
1.08 V (floor 8 %) and 11.51 % in the low range at ss_cold, 0.90 V (floor 12 %), and the
nominal cell was not written in 2 of 30 samples at ff_hot, 1.32 V. At ss_cold, 1.08 V, the
bit line still stood at 28 % of VDD when the word line rose (0.3 % on the schematic), and
the plate fell 0.38 ns after the word line rose (0.17 ns on the schematic).

*Cause.* The write driver's logic gates were sized for the schematic's bare gate loads.
Magic extracts 5 to 13 fF of wire on each of its inner nets (clamp 12.8 fF, fire 9.1 fF,
wenb 7.1 fF, gl 5.9 fF), and with it every stage of the driver took about twice as long: at
ss_cold, 1.08 V, WEN to wenb 150 ps against 80 ps, wenb to gl 190 ps against 100 ps, clamp
to fire 164 ps against 80 ps. The same run with the 739 wire capacitors deleted gave the
schematic's timing, so the devices themselves were drawn as sized. The kick then met a line
that had not yet reached VSS, and the drawn NEG node (9.2 fF of wire) diluted it.

*Attempts* (``signoff sim signoff/mausel.toml nbl``, extracted column, the slice's second
pair schematic):

#. WEN inverter 1.2/0.6 um (was 0.6/0.3), clamp inverter pMOS 1.2 um (was 1.0), fire
   inverter 2.0/1.0 um (was 1.2/0.6), rows kept at their height: at ss_cold the line stood
   at 8.0 % (1.08 V) and 17.2 % (0.90 V) of VDD at word-line rise; depth 10.26 to 10.60 %
   in the standard range and 14.73 to 15.60 % in the low range.
#. The NOR pull-up pairs 2.0 um (was 1.2) and the clamp inverter's nMOS 1.0 um (was 0.6):
   line at 4.7 % and 9.1 % of VDD at word-line rise, plate 0.27 and 0.51 ns after it at
   ss_cold. Depth over the corners 8.70 to 10.82 % (standard) and 12.47 to 15.87 % (low),
   under the one point of margin at sf_cold and ff_hot, and the written flag missed in one
   sample at ff_hot and two at sf_cold, 1.32 V.
#. C1 of 4.76 um (34 fF, was 4.4 um): depth 10.39 to 12.68 % in the standard range and
   14.10 to 17.59 % in the low range over the five corners, all 60 samples written at
   1.32 V, and the column still passes DRC and LVS in ``signoff run signoff/column.toml``
   (852.4 um2, 208.1 fF of wire).

*Status.* The extracted column is in place for every bench of ``signoff/mausel.toml``. The
line reaches VSS later than on the schematic: at ss_cold, 0.90 V, it stands at 9.1 % of VDD
when the word line rises, against the 2 % aimed at, and the plate falls 0.51 ns after the
word line rises, where the word line reaches 95 % of VDD after 0.22 ns. Both come from the
timing block's NBLF and WEN edges, which were set on the schematic; the depth and written
rows hold at every corner with the column as drawn.

Read split at 0.85 V on the drawn column
----------------------------------------

*Failed.* With the extracted column in place, ``signoff sim signoff/mausel.toml pattern
--corner ss_cold`` counted 64 bits in each reading quarter at 0.85 V (the stretch row
pattern_085): every read from the drawn pair split 87.5 to 90.2 mV at SAE (89.4 to 90.6 mV at
sf_cold in a run of the same bench at 0.85 and 0.90 V), under the 100 mV
that the bench demands, while Q was right. The reads from the schematic pair of the same
slices split 152 mV. At 0.90 V the drawn pair's smallest split was 103.9 mV, and at 1.08 V
149.0 mV; at sf_cold, 0.90 V, 106.0 mV. *Cause.* The read lines pass the write driver on Metal4 and carry 9.6 and 10.0 fF
of drawn wire, where the schematic bit slice gives them 3 fF; SAE is timed by the replica
on the schematic's load. *Status.* Open, one attempt (the drawn column itself). The next
steps are a shorter read-line route past the driver and a replica that carries the drawn
read-line load.

*Since.* With the 0.5 um access device (entry "Standard-range writes lost in the whole
array"), the CI run of commit ee1f718 counts 0 bits in all 20 quarters at 0.85 V, so the
stretch row is met.

Offset bench unsettled at ss, 0.90 V
------------------------------------

*Failed.* In the first ``make crossings`` run, ``offset`` gave -13.62 mV with no mismatch at
ss_cold, 0.90 V, and -13.34 mV with the passives at bcs, against -0.04 mV at every other
case. *Cause.* The bench held SAE for 0.7 ns and read Q at 9 ns. At ss, 0.90 V, a split of
a few millivolts had not resolved by then, and the trial reads left Q between the rails.
*Fix.* The judged read holds SAE for 2 ns and reads Q at 9.5 ns. The same case then gives
-2.39 mV, tt gives -0.039 mV as before, and all 35 crossing cases pass
(``doc/crossings.rst``).

Assist no longer halves WL_crit
-------------------------------

*Failed.* With ``wlcrit`` writing through the macro's decoder and firing its kick with the
macro's lag, the goal wl_crit_ratio reads 0.805 against 0.5: in ``signoff sim`` runs of 30
samples at each of the five corners, 0.90 V, the assisted WL_crit (mean + 3 sigma) is 0.41 to
0.56 ns and the unassisted one 0.44 to 0.70 ns, both worst at sf_cold. *Cause.* The kick now
arrives as the word line reaches VDD, and a cell that flips within half a nanosecond has
mostly flipped by then, so the kick shortens the pulse by only 0.04 to 0.14 ns. The earlier
figure of 0.117 came from a kick that fell before the word line rose, and from three samples
that never flipped without the assist. Adding the decoder to the slice benches changed the
order of the devices and with it signoff's mismatch draws, and in the new draws every
sample flips unassisted within 0.7 ns. *Status.* Open. The kick's timing is set by the
macro's write, where it holds the written cell through the rest of a long word line; the
assist helps a short pulse only if the plate falls before the word line rises, which the
``nbl`` floor forbids because the line must reach VSS first.

*Since.* With the extracted column in place, the CI run of commit fdd0826 gives 0.728 ns
assisted and 0.929 ns unassisted at sf_cold, a ratio of 0.784.

*Since,* with the kick before the word line (``signoff sim signoff/mausel.toml wlcrit
--corner sf_cold``, 30 samples, 0.90 V, mean + 3 sigma, extracted column):

#. Before the depth was re-centred (C1 4.76 um, 131 fF node): 0.420 ns assisted against
   1.715 ns unassisted, a ratio of 0.245. One sample took 2.47 ns without the assist; the
   other 29 took 0.45 to 0.8 ns.
#. With the two pMOS capacitors added and C1 of 4.5 x 6.0 um: 0.439 against 0.777 ns, a
   ratio of 0.565. Two more devices in the netlist changed signoff's mismatch draws, and the
   slow sample was gone.
#. With the 0.5 um access device and the final capacitors: 0.370 against 0.481 ns, a ratio
   of 0.769. The plate leads the word line's 50 % rise by 0.506 ns on average over the 30
   samples, against 0.520 ns in ``nbl`` at the same point.
#. The same with ``--seed 2``, a draw that the project does not gate on: 0.384 against
   0.482 ns, a ratio of 0.796. Both draws give the same verdict.

The verdict hangs on whether the draw holds a slow cell, as the second of these shows, and
the cell that writes all 256 cells at 1.32 V has none at 0.90 V. The sweep of the cell
against both statistics is in the entry "Unassisted write too fast for the assist to halve
WL_crit", which lengthened the access device to 0.6 um.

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

*Attempts* (``signoff sim signoff/mausel.toml energy --corner tt``, schematic):

#. The precharge waits for the write driver and the write word line ends at t4: 2.278 pJ.
#. The eight data flip-flops are clocked by a second clock gate on writes only, and each
   group of eight flip-flops has a buf_2: 2.166 pJ (control 0.568, timing 0.378, decoder
   0.170, bit slices 1.050 pJ), with C1 at 4.2 um and 9 fF of bit-line wire. With the final
   C1 of 4.4 um and the 11 fF of wire that Magic extracts on the drawn pair, the figure is
   2.204 pJ (control 0.570, timing 0.379, decoder 0.169, bit slices 1.086 pJ).
#. A probe of the read at tt, 1.2 V, shows where the rest goes. The read word line stays
   open about 0.55 ns, and the unselected column's line falls to 0.41 V and the selected
   one's to 0.59 V, far beyond the 100 mV that the sense amplifier needs. The chain is timed
   for ss_cold, 0.90 V, so at tt every one of the 16 columns swings five times too far.

*Status.* Unmet at 2.204 pJ. The next step is a replica bit line that stops the word line
and fires SAE once a fixed split is reached, so the swing stops growing with the corner.

*Since.* With the extracted column in place and the write driver's gates sized for its wire
(C1 of 4.76 um), the CI run of commit fdd0826 gives 2.976 pJ: control 0.598, timing 0.489,
decoder 0.195 and bit slices 1.693 pJ. Which part of the bit slices' 0.61 pJ rise comes from
the drawn wire and which from the larger gates and C1 has not been separated.

With the duplicate bit-line load removed and nothing else changed, ``signoff sim
signoff/mausel.toml energy`` gives 2.905 pJ (entry "Bit lines of the drawn pair loaded
twice"). With the kick before the word line, the keeper, the eighth chain unit, the larger
kick node and the 0.5 um access device, the same command gives 2.996 pJ: control 0.604,
timing 0.477, decoder 0.188 and bit slices 1.727 pJ, the bit slices drawing 1.95 pJ in the
write cycle and 1.50 pJ in the read cycle. Which of these changes costs what has not been
separated; the shorter access device lets every read line of the 16 columns swing further in
the same read window. *Status.* Unmet, in ``signoff/pending``.

Standby current over the stretch limit
--------------------------------------

*Failed.* ``leakage`` at ff_hot, 1.32 V, with the clock stopped, gives 3.9 uA against the
400 nA stretch limit. *Cause.* The 256 cells and the periphery are all thin-oxide sg13_lv
devices at minimum length, with no source biasing or power gating. *Status.* Not fixed;
the row is a stretch row and gates nothing.

Bit lines of the drawn pair loaded twice
----------------------------------------

*Failed.* ``spice/bitslice.sp`` put 11 fF on bl0 and blb0, the estimate of the schematic
pair's wire, while the extracted column already carries 10.92 and 10.58 fF of wire on the
same nets, so every bench ran the drawn pair on about twice its wire. *Cause.* The estimate
was kept when the column's layout went in place. *Fix.* The two loads are removed; the
second pair's estimate and the wire between the pairs stay. ``spice/loads.py`` lists every
``cparasitic`` load in a level above the column that sits on a net only the column reaches
and whose port carries extracted wire, and ``tests/test_loads.py`` runs it on the bit slice
against a fresh ``signoff extract`` of the drawn column and puts the two loads back in a copy
to show that they are caught.

*What the duplicate cost* (``signoff sim signoff/mausel.toml energy nbl access``, nominal,
with the two loads removed and nothing else changed, against the CI run of commit fdd0826):
energy 2.905 pJ against 2.976 pJ (control 0.594, timing 0.490, decoder 0.197, bit slices
1.625 pJ); ``nbl`` depth 11.47 to 14.46 % in the standard range against 10.39 to 12.68 %,
and 15.57 to 19.62 % in the low range against 14.10 to 17.59 %; t_access_std 3.734 ns
against 3.733 ns and t_access_low 6.199 ns against 6.203 ns, since the chain sets SAE. The
pattern's smallest split was not measured separately in that state.

Sense amplifier offset on the drawn column
------------------------------------------

*Failed.* With ``offset`` splitting the extracted column's own bit lines (every word line
low), ``signoff sim signoff/mausel.toml offset --corner tt`` gave a sigma of 9.91 mV over 30
samples, but every sample decided between -159 and -119 mV. The same deck without mismatch
gave -139.97 mV with the extracted column and -0.08 mV with the schematic column (ngspice
runs by hand of the run folder's deck). *Cause.* Asymmetric wire in the drawn amplifier.
SAE's Metal3 track crossed the input row beside RBL's, 1.60 fF from RBL to SAE against
0.09 fF from RBLB; deleting that one capacitor in the netlist gave -70.2 mV. The rest came
from the latch's inner spines, which the router placed by their pins: SETB beside SP
(1.49 fF, 0.06 fF to SN), RESETB beside DP (1.16 fF), SAE 0.94 fF to DP and 0.16 fF to DN.
Deleting every capacitor on the inner nets as well gave +5.7 mV.

*Attempts* (layout, then the nominal deck by hand on a fresh extraction):

#. The tail device moved to the second row, so that SAE no longer has a track in the input
   row, and the inner nets' Metal4 spines placed as a mirror about TAIL (SETB, SET, SN, DN,
   TAIL, DP, SP, RESET, RESETB): +25.7 mV; RBL to SAE 0.024 fF, RBLB to SAE 0.015 fF.
#. The tail device first in its row and SAE's spine leftmost, to shorten SAE's track:
   -73.4 mV, withdrawn.

*Status.* Attempt 1 stands. ``signoff sim signoff/mausel.toml offset`` on it gives a sigma
of 10.02 mV over 30 samples (row limit 12 mV), with the samples between +5.2 and +54.9 mV.
The +26 mV that remains comes from the per-row Metal3 tracks, which the router packs from
the left (SAE to DN 1.60 against 0.17 fF to DP in the second row, RBLB to TAIL 1.80 against
0.64 fF). It ate a quarter of the 100 mV split that the pattern rows demand at SAE. The
longer latch pMOS and reset devices of the entry "Offset sigma over its limit after the cell
and driver changes" took the mean to -2.7 mV at tt; a placement with the two halves mirrored
row by row is still the next step.

*Since.* ``make crossings`` on the drawn column found the same offset at the crossing
corners (``doc/crossings.rst``): +24.1 to +29.8 mV at ss_cold, 1.08 V, and ff_hot, 0.90 V,
with either passive corner, and +56.7 mV at ff_hot, 1.32 V, with the passives at wcs, each
over the 12 mV that the crossing script takes from the sigma row. At ss_cold, 0.90 V, the
first run gave no figure: the judged read sampled Q 1.9 ns after SAE, and the drawn latch
takes about 2.2 ns there, so Q still held the first read's value and the bench's own check
failed. The judged read now samples Q 2.8 ns after SAE, and the same case gives +1.1 mV
(+1.3 mV with the passives at bcs).

Kick before the word line
-------------------------

*Failed.* The kick came as the word line reached VDD, after the nominal cell had flipped,
so the assist shortened WL_crit only a little (the entry "Assist no longer halves
WL_crit"). *Cause.* The word line and the kick started from the same chain tap, and the
decoder path and the kick path differ by corner. *Fix.* The write word line now runs from
t3 to t6 and the read one keeps t1 to t4. NBLF runs from t2 to t8: from t2 the line has a
unit and a half after the driver enable to reach VSS before the clamp opens, and the plate
falls a unit before the word line rises. Firing from the first unit's middle node left the
line above VSS when the clamp opened, so the write word line starts two units after the
read's, not one. The decoder takes about 1.5 ns at ss_cold, 0.90 V, to close a word line
after t6, so the kick lasts to t8 (a new eighth unit) and the clamp closes after the word
line has fallen. The replica path and its 12 fF load are gone.

With the final capacitors and cell (below), ``signoff sim signoff/mausel.toml nbl``
(extracted column, nominal points) gives, over the five corners and both supplies of each
range: the plate falls 0.25 (sf_cold, 1.32 V) to 0.66 ns (ss_cold, 0.90 V) before the word
line's 50 % rise; the line is between +0.01 and +1.94 % of VDD and NEG between -0.36 and
+1.15 % when the clamp opens (the largest at ss_cold, 0.90 V); the write word line is open
0.64 (sf_cold, 1.32 V) to 1.62 ns (ss_cold, 0.90 V), 50 % to 50 %.

Line carrying the 1 floated through a write
-------------------------------------------

*Failed.* The write driver pulls only one line down; the other kept what the precharge had
left and drooped through the written cell's access device: at WL fall it stood at 56 to
72 % of VDD over the corners (``nbl``, nominal, loads removed). *Cause.* Nothing held it.
*Fix.* A cross-coupled pMOS pair in the precharge (0.3/0.13 um each) holds whichever line
is higher at VDD once the other falls, and is off while both lines are high. The high line
now stands at 99.3 to 99.5 % of VDD at word-line fall in every ``nbl`` point. The keeper
sits under the equaliser in the drawn leg; the column still passes DRC and LVS.

Depth out of its window once the kick led the word line
-------------------------------------------------------

*Failed.* With the kick before the word line and the duplicate load gone, ``signoff sim
signoff/mausel.toml nbl`` (C1 4.76 um, C2 2.67 um, 131 fF ballast) gave dips of 15.84 to
17.28 % in the standard range (ceiling 14 %) and 20.42 to 22.39 % in the low range
(ceiling 20 %). *Cause.* The line now reaches the full C1/C_total before the cell opens,
and the level at word-line fall is the dip less the charge that the flipping cell and the
column's leakage put on the node. At ff_hot, 1.32 V, a probe of that run put 6.4 fC on the
line between the kick and the word line's rise and 11.4 fC while the word line was open
(the clamp and the off pull-down less than 0.5 fC together); the level fell from -209 to
-135 mV, most of it in the 0.25 ns of the flip. The ratio of the lowest level to the highest
dip sets whether any C1 fits the window: 0.59 here, against 8/14 = 0.57 for the row and
9/13 = 0.69 for one point of margin at each end.

*Attempts* (``signoff sim signoff/mausel.toml nbl --samples 0`` unless marked as a probe,
where the extracted netlist of a run was edited by hand and run at three or five points):

#. C1 3.95 um and C2 2.95 um, nothing else: standard range 7.60 (ff_hot, 1.32 V, at WL
   fall) to 12.87 %, floor missed; low range 12.12 to 19.32 %.
#. Probe: 110 fF more MIM ballast with C1 4.84 um and C2 3.61 um: standard 8.19 to
   11.25 %, low 12.86 to 16.98 %, a ratio of 0.74; it would take about 73 um2 of MIM, and
   the column has 9 um2 left under its 900 um2 limit.
#. Probe: the ballast as pMOS gate capacitance (channel at VDD, gate on NEG), at about ten
   times the MIM's density: two 3 x 2.5 um devices gave a ratio of 0.66, one 0.67, five
   3 x 0.8 um devices 0.67. The kit's gate capacitance is 46 fF for 3 x 1.25 um at every
   corner, so the spread comes from the cell, not the capacitor: the dip is highest at
   ss_cold and the level lowest at ff_hot and sf_cold.
#. Two pMOS of 3 x 1.25 um on NEG in a new row at the top of the write driver, C1 a tall
   4.5 x 5.55 um MIM (38 fF) and C2 3.0 x 4.0 um (19 fF), so that both fit the width:
   standard range 8.79 (ff_hot, 1.32 V, at WL fall) to 12.93 % (ss_cold, 1.32 V, dip), low
   range 13.09 (ff_hot, 1.08 V) to 18.67 % (ss_cold, 1.08 V), with 0.79 point over the
   standard floor. The column takes 891.2 um2 and passes DRC and LVS. But the project row
   nbl_written_std (``signoff sim signoff/mausel.toml nbl``, 30 samples at ff_hot and at
   sf_cold, 1.32 V) found two sf_cold samples (11 and 17) not written, with dips of 11.92
   and 11.98 %. Probes of those two samples with C1 raised wrote both at 12.34 % (C1 4.5 x
   5.8 um) and above.
#. C1 4.5 x 6.0 um (41 fF) and C2 3.0 x 3.6 um (17 fF), the rest as in attempt 4: standard
   range 9.46 (ff_hot, 1.32 V, at WL fall) to 13.80 % (ss_cold, 1.32 V, dip), low range 13.28
   (ff_hot, 1.08 V) to 18.98 % (ss_cold, 1.08 V), and all 60 samples written at 1.32 V; but
   only 0.20 point under the standard ceiling, and the whole array still lost writes at
   1.32 V (the next entry).
#. The access device shortened to 0.5 um (the next entry), C1 4.5 x 5.6 um (39 fF) and C2
   3.0 x 4.2 um (19 fF): ``signoff sim signoff/mausel.toml nbl`` gives 9.05 (ff_hot, 1.08 and
   1.32 V, at WL fall) to 12.94 % (ss_cold, 1.32 V, dip) in the standard range, 13.01
   (ff_hot, 0.90 V) to 18.91 % (ss_cold, 1.08 V) in the low range, and all 60 samples written
   at 1.32 V. This is the fix.

*Status.* Both rows and the written flag are met at every corner with more than one point
of margin at each end: 1.05 and 1.06 points in the standard range, 1.01 and 1.09 in the low
range. The line stands at most 1.94 % of VDD above VSS when the clamp opens (ss_cold,
0.90 V), and the plate leads the word line's 50 % rise by 0.25 to 0.66 ns.

Standard-range writes lost in the whole array
---------------------------------------------

*Failed.* The project row pattern_write_std_mismatch (quarters 1 and 3 of ``pattern`` at
sf_cold, 1.32 V, LOWV = 0, two mismatch samples, run with ``signoff sim`` on a configuration
holding only that row) left 5 and 6 of the 256 cells unwritten in sample 1 with C1 4.5 x
5.55 um, and 1, 3, 3 and 4 cells in its four runs with C1 4.5 x 6.0 um, where the standard
dip already stood 0.2 point under its ceiling. The same quarters at 0.90 V, LOWV = 1, three
samples, left none. *Cause.* With a 0.15/0.7 um access device and the kit's pull-up, the
unassisted write does not complete at 1.32 V, so every cell of the standard range is written
by the kick alone, and the weakest of 256 needs more than the window gives. In ``nbl``,
samples 11 and 17 at sf_cold, 1.32 V, were not written at 11.9 % and were written at 12.3 %.
*Fix.* The access device is 0.15/0.5 um (cell ratio 1.67). Probes of the same two samples
with it wrote both at a 10.6 % dip, and the level at word-line fall at ff_hot rose slightly
(9.64 against 9.46 % at the same C1), because the cell flips sooner. The bitcell's gate
poly is 0.2 um shorter on the bit-line side; the cell keeps its 2.89 x 1.88 um pitch and the
column passes DRC and LVS. With it and the final capacitors, both project rows leave no cell unwritten: 0
cells in each of the ten runs (quarters 1 and 3; three samples at 0.90 V, LOWV = 1, and two
at 1.32 V, LOWV = 0, all at sf_cold), 454 to 516 CPU-s each with eight runs side by side.
The half-selected SNM falls from 109.4 to 80.6 mV at fs_hot, 0.90 V, mean - 3 sigma (limit
60 mV, ``signoff sim signoff/mausel.toml halfsel``), with no half-selected or unaccessed cell
flipped (``halfsel`` and ``unaccessed``, every row's corners and samples).

Offset sigma over its limit after the cell and driver changes
-------------------------------------------------------------

*Failed.* After the kick node's pMOS capacitors, the new C1 and C2 and the 0.5 um access
device, ``signoff sim signoff/mausel.toml offset`` gave 12.67 mV sigma over 30 samples at tt,
1.2 V (limit 12 mV), with a mean of +38 mV, where it had given 10.02 mV and +25 mV before.
*Cause.* Two things. The new top row of the write driver carried NEG's Metal4 spine up
beside the RBLB read line, 2.95 fF from RBLB to NEG against 0.08 fF from RBL, so the read
lines were 9.2 and 12.3 fF; that moved the mean. And the sigma itself depends on the draw:
the added devices changed the order of the netlist and with it signoff's mismatch draws of
the amplifier, and a second seed shows how far the estimate moves (below).

*Attempts* (``signoff sim signoff/mausel.toml offset``, 30 samples at tt, 1.2 V, extracted
column, sigma and mean of the samples):

#. Input pair 3/0.3 um and 3/0.25 um (was 3/0.17): 12.33 and 12.90 mV, so the input pair
   is not what sets the spread. Withdrawn.
#. No Metal4 spine of the write driver within one pitch of either read line: RBLB to NEG
   1.23 fF, read lines 9.2 and 10.8 fF, mean back to +26.1 mV, sigma 12.72 mV. Kept.
#. Latch nMOS 2/0.4 um (was 2/0.2): 12.95 mV, and the column's own read in ``signoff run
   signoff/column.toml`` failed, since the three-device stack lost its headroom. Withdrawn.
#. Latch pMOS 1/0.6 um (was 1/0.3): 11.89 mV, mean -4.2 mV. Kept.
#. Reset pMOS 0.4/0.26 and 0.3/0.26 um (were at 0.13 um): 11.39 mV, mean -2.7 mV. Kept.

*Status.* The row is met on the project's seed at 11.39 mV, but with ``--seed 2`` the same
design gives 15.56 mV (17.37 mV after attempt 4 alone), so the verdict hangs on the draw and
the drawn amplifier's true spread is above the limit; the schematic amplifier gave 7.38 mV.
The extracted inner nets carry 7 to 10 fF each and slow the latch, so the reset and latch
devices, whose spread the schematic barely felt, now count. The item stood in
``signoff/pending`` as ``sa-offset-draw``; the next steps are the mirrored placement of the
two halves and larger latch and reset devices with the access time re-checked. In the CI run
of commit eb2de09, with the 0.6 um access device, the 3.4 um clamp and the new C1 and C2 (none
of them in the amplifier), the row read 12.755 mV (mean -6.1 mV) on signoff's seed, and it
now stands in ``signoff/pending`` under its own key, ``mausel:spec:sa_offset_sigma``. The longer latch
pMOS costs access time: ``signoff sim signoff/mausel.toml access --corner ss_cold,tt,ff_hot``
gives t_access_std 3.963 ns at ss_cold, 85 C, 1.08 V (limit 4 ns, 3.838 ns before) and
t_access_low 6.456 ns at ss_cold, 0 C, 0.90 V (limit 7 ns, 6.252 ns before).

``make crossings`` on this design (``doc/crossings.rst``) gives -7.6 to +0.8 mV with no
mismatch at five of its seven cases, where the amplifier before attempts 4 and 5 gave +24 to
+57 mV. At ss_cold, 0.90 V (both passive corners), the bench reports -55.1 and -54.2 mV, but
the trials near that figure left Q between the rails 2.8 ns after SAE, and the estimate from
the latch's swing is -1.5 mV: the longer latch pMOS and reset devices resolve a split of a few
millivolts more slowly than the bench waits. Reads in the macro split 100 mV or more at SAE,
which the pattern rows check; the case stands in ``signoff/pending``. The entry "Latch nMOS
share of the offset, and the mirrored amplifier" brings the row back under its limit.

Latch nMOS share of the offset, and the mirrored amplifier
----------------------------------------------------------

*Failed.* ``sa_offset_sigma`` read 12.755 mV against 12 mV in the CI run of commit eb2de09,
and 15.56 mV with ``--seed 2`` on the design before it. *Cause.* The latch nMOS, not the input
pair, set the spread. Each device's gate was stepped by 10 mV in turn in the nominal deck of a
``signoff sim ... offset`` run folder (tt, 1.2 V, extracted column, ngspice by hand, the
kit's ``mos_tt`` section): the offset moved 14.3 and 13.4 mV for the latch nMOS (2/0.2 um,
sigma of Vt 6.2 mV from the kit's 3.9 mV um), 4.8 to 5.1 mV for each input finger, and under
1.2 mV for every other device. Weighted by each device's sigma of Vt, the latch nMOS gave 8.8
and 8.3 mV, the four input fingers 2.6 to 2.8 mV each, and the root sum of squares was
13.3 mV. So the input pair does not divide the latch nMOS' mismatch down; a likely cause, not
checked on the waveforms, is that at 1.2 V the input pair enters triode before the latch nMOS
turn on, so that DN and DP split less than the inputs do. A smaller
tail lowered the larger step only to 13.3 mV (1 um) and 12.8 mV (0.6 um), and longer devices
raised it (latch nMOS 2/0.3 um 15.0 mV, input pair at 0.3 um 15.8 mV).

*Fix.* Latch nMOS 4/0.2 um: twice the area, at the length that keeps the three-device stack's
headroom at 0.9 V. They take the two ends of the input row, where the dummies stood, and the
tail is split into two 1 um halves, so the second row shrinks by as much as the first grows.
The first three rows are drawn as mirror images about the TAIL spine, RBLB crosses the top on
Metal5 to the mirror image of RBL's place, the router puts mirror partners on one track
where both fit, and the input row's tracks are fixed by hand (attempt 7). The sense amplifier is 212.89 um2 and the column 884.96 um2 (``signoff run
signoff/column.toml``, DRC and LVS clean).

*Attempts* (``signoff sim signoff/mausel.toml offset --corner tt --samples 30``, 1.2 V,
extracted column, sigma and mean of the samples; signoff's seed unless named):

#. Latch nMOS 4/0.2 um at the ends of the input row, rows as before: 12.22 mV, mean +27 mV.
   DN carried 12.2 fF of wire against 9.0 fF on DP, and the latch nMOS' steps were 18.5 and
   9.7 mV. Rows mirrored next. A build before it, with XCNB left at 2 um by a slip in the
   netlist, passed LVS (the schematic carried the same slip) but failed ``read_wrong`` of
   ``signoff run signoff/column.toml`` at ss_cold: Q fell 1.01 ns after SAE, and
   ``benches/column.sp`` samples it 0.8 ns after SAE. The earlier amplifier passed that check
   only because Q already held the expected value from the operating point, so the check does
   not time a read that has to turn Q over; that is not mended yet.
#. First three rows mirrored about TAIL: 8.38 mV, mean -29 mV.
#. RBLB crossing to the mirror image of RBL's place: 9.74 mV, mean -17.8 mV; RBL to DN
   1.52 fF and RBLB to DP 1.53 fF, where they had been 1.53 and 1.25 fF.
#. Mirror partners on one track (SN and SP, SET and RESET in the second row): 9.21 mV, mean
   -29.8 mV; 11.24 mV with ``--seed 2``. Kept, and its mean taken up in attempt 7.
#. Latch nMOS in the middle of the input row, so that SN and SP span only its middle: 13.51 mV,
   mean +8.0 mV; 9.50 mV with ``--seed 2``. Rerun by hand with the kit's mismatch switched off
   (mm_ok=0) outside the amplifier it gave 10.16 mV, and with it off in the amplifier 1.25 mV.
   Withdrawn, since it fails on signoff's seed.
#. Latch nMOS 5/0.2 um on attempt 4: 10.37 mV, 15.15 mV with ``--seed 2``. Withdrawn.
#. Attempt 4 left a mean of about -30 mV, and ``make crossings`` found -34 to -40 mV with no
   mismatch at five corners. SN and SP each span the whole input row, since each latch nMOS at
   one end takes its gate from the other side, and the router had put SP beside the read
   lines' track and SN beside the DN and DP track: DN to SN 3.71 fF against DP to SP 2.53 fF,
   DP to SN 1.09 against DN to SP 0.07 fF, and RBL and RBLB 0.72 and 0.71 fF to SP against
   0.09 fF to SN (deleting each from the netlist moved the nominal offset by +42, -16, +22 and
   +10 mV). With SN and SP one each side of the DN and DP track, the read lines above SN and
   TAIL below SP: +19.8 mV nominal at tt, 1.2 V, from RBLB to SN 0.75 fF and SP to TAIL
   1.00 fF. With an empty track between SN and the read lines and between SP and TAIL as well
   (the row's height is set by its devices, so the area does not change): 9.74 mV, mean
   +3.8 mV; 11.58 mV, mean +7.0 mV, with ``--seed 2``. Kept.

*Status.* Met on both seeds with attempt 7: 9.738 mV on signoff's seed and 11.582 mV with
``--seed 2``, so the drawn amplifier's spread is about 10 to 11.5 mV against the 12 mV limit.
The nominal offset (``signoff sim signoff/crossings/crossings.toml offset --samples 0``) is
+5.6 mV at tt, 1.2 V, -8.7 to +8.7 mV at ff_hot and -6.9 and -0.8 mV at ss_cold, 1.08 and
1.2 V. ``signoff sim signoff/mausel.toml access --corner ss_cold`` gives t_access_std
3.959 ns at 85 C, 1.08 V (3.966 ns in the CI run of commit eb2de09) and t_access_low 6.453 ns
at 0 C, 0.90 V, LOWV = 1 (6.468 ns). The latch nMOS' share stays the largest: in the final layout a
10 mV step on each moves the nominal offset 15.3 and 13.8 mV, and the root sum of squares of
the Vt terms is 10.4 mV. A wider input pair, which would divide it down, needs a row that the
column's area does not leave.

CI run of commit ee1f718
------------------------

The whole CI on a clean clone took 107 minutes on 8 cores, over the 100-minute bound. The
ten writing quarters under mismatch were started last, after every other bench, and ran
for about ten minutes on their own. In that run the assisted WL_crit (mean + 3 sigma of 30
samples, 0.90 V) is 0.348 (tt), 0.480 (ss_cold), 0.276 (ff_hot), 0.377 (sf_cold) and
0.313 ns (fs_hot), and the write word line at 0.90 V is open 1.25, 1.62, 1.04, 1.18 and
1.35 ns (``nbl``, nominal), so it stays open at least twice the assisted WL_crit at every
corner, with the kick held until after it falls. The energy reads 3.045 pJ there against
2.996 pJ in the ``signoff sim`` made before the sense amplifier's latch and reset devices
were lengthened, and t_access_std 3.964 ns.


Unassisted write too fast for the assist to halve WL_crit
---------------------------------------------------------

*Failed.* The goal wl_crit_ratio read 0.810 in the CI run of commit ee1f718 (0.480 ns
assisted against 0.593 ns unassisted, both at ss_cold, 0.90 V, mean + 3 sigma of 30 samples,
extracted column), and 0.769 and 0.796 at sf_cold on two seeds (the entry "Assist no longer
halves WL_crit"). *Cause.* With the 0.15/0.5 um access device every sample of both draws
writes without the assist within 0.5 ns at 0.90 V, so the kick has no slow write to
shorten. The kit's pull-up makes the unassisted write harder as VDD rises, so the assisted
write at 1.32 V bounds how weak the access device may be, and the ratio at 0.90 V has to
come from a slow unassisted tail there.

*Sweep.* ``sizing/cell_sweep.py`` copies the committed tree for each point into
``build/sweep/``, sets the pull-up width and the access length in the half-cell netlist and
the layout script, draws and extracts the column, and runs two benches with ``signoff sim``
on a configuration that holds only the rows it judges: ``wlcrit`` at sf_cold, 0.90 V,
LOWV = 1, 30 samples (rows wl_crit and wl_crit_off), and ``nbl`` at ff_hot and sf_cold,
1.32 V, LOWV = 0, 30 samples each (row nbl_written_std). Each point is the run
``python3 sizing/cell_sweep.py run --width PU --length PG --seed S -j 2``, with the column
drawn and extracted and the rest of the macro schematic, C1 4.5 x 5.6 um and C2 3.0 x
4.2 um. WL_crit is mean + 3 sigma; "slowest off" is the slowest unassisted sample, 5 ns
being the bench's cap (not written within 5 ns); the level at word-line fall is the lowest
over the 60 samples at 1.32 V, 0 where a cell was not written. ``python3
sizing/cell_sweep.py table`` prints the table and ``plot doc/cell_sweep.png`` draws the
plot. The run folders did not outlive the machine that ran them, so the figures below are
typed into the script's ``RECORDED`` list from each run's tables, and ``table --recorded``
and ``plot --recorded`` print and draw them; the plot in ``doc/cell_sweep.png`` was drawn
that way. The written counts and the level of the 0.20 um point, and all figures of the
0.25 um point, are from runs made one session before the others, on the same tree and
command. The run at 0.30 um did not finish and has no figures.

=====  =======  ====  =====  ======  =====  ==============  ================  =================  ==================
PU um  PG L um  seed  on ns  off ns  ratio  slowest off ns  unwritten ff_hot  unwritten sf_cold  level at WL fall %
=====  =======  ====  =====  ======  =====  ==============  ================  =================  ==================
0.15   0.50     1     0.380  0.475   0.800  0.459           0 of 30           0 of 30            8.93
0.20   0.50     1     0.380  0.457   0.832  0.438           0 of 30           0 of 30            8.81
0.25   0.50     1     0.382  0.491   0.778  0.506           0 of 30           0 of 30            8.63
0.15   0.60     1     0.413  1.053   0.392  1.463           0 of 30           0 of 30            8.76
0.15   0.60     2     0.400  0.915   0.437  1.234           0 of 30           0 of 30            8.53
0.15   0.70     1     0.446  3.198   0.139  5.000           1 of 30           1 of 30            0.00
=====  =======  ====  =====  ======  =====  ==============  ================  =================  ==================

#. Pull-up width at the 0.5 um access device: the unassisted tail barely moves (0.475,
   0.457 and 0.491 ns from 0.15 to 0.25 um) and the ratio stays near 0.8; the runs do not say
   why, and a likely reason is that a stronger pull-up also completes the flip sooner once
   the storage node has crossed.
#. Access device 0.7 um: the unassisted tail is slow (3.20 ns, one sample not written
   within 5 ns) and the ratio 0.139, but one sample in 30 is not written at 1.32 V at both
   ff_hot and sf_cold, as the whole array showed before with this device (the entry
   "Standard-range writes lost in the whole array").
#. Access device 0.6 um: 0.413 against 1.053 ns (ratio 0.392) on the project's seed and
   0.400 against 0.915 ns (ratio 0.437) with ``--seed 2``, every sample written at 1.32 V on
   both seeds. Both draws meet the aim of at most 0.85 ns and 0.45.

*Fix.* The access device is 0.15/0.6 um (cell ratio 2.0). Its gate grows towards the
bit-line contact inside the same 2.89 x 1.88 um cell, and the column passed DRC and LVS at
the same 894.44 um2 (``signoff run signoff/column.toml``). With the weaker cell the flip
drains the kick less, so the depths moved up: ``signoff sim signoff/mausel.toml nbl
--samples 0`` at the five corners gave 9.075 to 12.989 % in the standard range and 13.245
to 19.041 % in the low range, 0.96 point under the low ceiling. C2 went from 3.0 x 4.2 to
3.0 x 4.0 um (18.6 fF), which left the standard range at 9.097 to 13.011 % (C2 is part of the
node there), and C1 from 4.5 x 5.6 to 4.5 x 5.58 um gave 9.071 to 12.974 % and 13.073 to
18.767 %. That run also showed the line at 2.10 % of VDD when the plate fell at ss_cold,
0.90 V, LOWV = 1 (1.94 % with the 0.5 um device), over the 2 % that the kick's timing
allows; the entry "Clamp widened for the line's level at the kick" follows it. The
half-cell netlist and the layout script hold the sizes; ``sizing/bitcell.py`` prints
I_PG/I_PU for reference and judges nothing on it.


Clamp widened for the line's level at the kick
----------------------------------------------

*Failed.* With the 0.6 um access device the line stood at 2.10 % of VDD when the plate fell
at ss_cold, 0.90 V, LOWV = 1 (NEG 1.23 %), where it must be within 2 %. *Cause.* The line
discharges through the write driver's pull-down and the clamp in series, and at ss_cold,
0.90 V the 3 um clamp is the slower half. *Attempts.* (1) A 4 um clamp made the driver's
lowest row 1 um taller: the column grew to 906.00 um2, over the 900 um2 limit, and LVS
failed, because the column script joined the driver's supply spines at rail heights typed
from the driver's bottom edge, and the rails had moved up with the row; the pull-ups of the
pair's well were then left off VDD. (2) The joins now measure the rails from the driver's
top edge, and a 3.4 um clamp grows the row by 0.4 um: the column is 899.06 um2 and passes
DRC and LVS. ``signoff sim signoff/mausel.toml nbl --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`` then gave the line at 1.71 % and NEG at
0.92 % at ss_cold, 0.90 V, and 0.77 % or less elsewhere, but the standard-range depth read
9.192 to 13.167 %, 0.83 point under the ceiling: the stiffer clamp leaves NEG lower when the
plate falls. (3) C1 at 4.5 x 5.45 um (37.6 fF) centres it again. (4) Kept out: with the 3 um
clamp and C1 back at 4.5 x 5.58 um, a weaker fire pull-up (XFWP 1.4 instead of 2 um) let
the plate fall 0.06 ns later at ss_cold, 0.90 V, but the line then stood at 2.15 % (NEG
1.24 %), higher than before: the clamp opens one stage before the plate falls, so a later
plate leaves NEG floating longer while the line still discharges into it. The level at the
kick is set where the clamp opens, by the clamp's strength.

*Fix.* Clamp 3.4 um, C1 4.5 x 5.45 um, C2 3.0 x 4.0 um. The same ``signoff sim`` over the
five corners, nominal, with the column extracted and the rest of the macro schematic, as in
every run of this entry: standard range 9.020 to 12.921 %, low range 13.050 to 18.767 %, each
with more than one point of margin at both ends; the line at most 1.71 % and NEG at most
0.92 % of VDD when the plate falls (ss_cold, 0.90 V); the plate's lead on the word line's
50 % rise 0.247 ns (sf_cold, 1.32 V) to 0.657 ns (ss_cold, 0.90 V); the cell written and the
high line at 99.3 % of VDD or more at word-line fall in all 20 cases; the write word line
open 1.038 (ff_hot) to 1.623 ns (ss_cold) at 0.90 V. ``signoff sim signoff/mausel.toml nbl
--corner ff_hot,sf_cold --samples 30 --at vdd=1.32 --at lowv=0`` wrote all 60 samples
(row nbl_written_std). The pattern's two writing quarters under mismatch at sf_cold, run
with ``signoff sim`` on a copy of the configuration whose ``pattern`` had 60 minutes (eight
other runs shared the machine), left 0 cells wrong in the three samples at 0.90 V, LOWV = 1,
and in the two at 1.32 V, LOWV = 0 (rows pattern_write_low_mismatch and
pattern_write_std_mismatch).


The goal wl_crit_ratio on the macro's draw
------------------------------------------

*Failed.* The sweep chose the 0.6 um access device on two seeds, but on the final tree (clamp
3.4 um, C1 4.5 x 5.45 um) ``signoff sim signoff/mausel.toml wlcrit --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 --at vdd=0.9 --at lowv=1``, with signoff's
own seed, gave these figures (mean + 3 sigma of 30 samples, ns):

=========  ========  ==========  ==================
Corner     Assisted  Unassisted  Slowest unassisted
=========  ========  ==========  ==================
tt         0.356     0.464       0.451
ss_cold    0.490     0.598       0.574
ff_hot     0.292     0.438       0.415
sf_cold    0.397     0.559       0.536
fs_hot     0.328     0.435       0.409
=========  ========  ==========  ==================

(mean + 3 sigma of each corner's 30 samples, computed from each sample's printed figure;
the last column is the corner's slowest sample), so the goal
reads 0.490 / 0.598 = 0.820 against 0.5. *Cause.* The unassisted figure at mean + 3 sigma
is set by the one or two slowest of 30 samples, and it moved a long way between trees that
differ only in parts that barely act on the unassisted write: at sf_cold with ``--seed 1`` the sweep's tree gave 1.053
ns (slowest 1.463), the tree with the 3 um clamp, C1 5.58 um and XFWP 1.4 um gave 0.821 ns
(slowest 1.046), and the final tree 0.627 ns (slowest 0.706). The unassisted search fires no
kick, so C1, C2 and XFWP do not act in it, and a clamp 13 % wider shortens the line's path
by less than that; the runs suggest that the seeded samples fall on other devices when the
drawn column's extracted netlist changes, which was not checked further. The assisted
figure moved by at most 0.01 ns over the same three runs (0.413, 0.417 and 0.407 ns). *Attempts* on the goal, all recorded
above: (1) pull-up 0.15 to 0.25 um at the 0.5 um access device, ratio 0.78 to 0.83; (2)
access device 0.7 um, ratio 0.139 but one sample in 30 left unwritten at 1.32 V at ff_hot
and at sf_cold; (3) access device 0.6 um, 0.392 and 0.437 on the sweep's two seeds but
0.820 on the final tree with signoff's seed. The assisted WL_crit meets its row (0.490 ns
against 1.0 ns) at every corner. *State.* The goal stays in ``signoff/pending`` with 0.820.
A cell whose unassisted write is slow in most samples needs a longer access device, and
that needs a deeper standard-range kick at ff_hot, 1.32 V, where the depth sits at 9.02 %;
the depth spreads 3.9 points over the corners, so the kick would have to track the corner
more closely first.


CI over 100 minutes, and the pattern's step control
---------------------------------------------------

*Failed.* The CI run of commit ee1f718 took 107 minutes on 8 cores, over the 100-minute
bound (entry "CI run of commit ee1f718"). *Cause.* The pattern quarters hold most of the
CPU time, and the ten writing quarters under mismatch, the longest runs, were started last.
*Attempts*, each on quarter 2 (reading) of ``pattern``, one thread, with ``.option acct``,
at tt, 1.08 V, LOWV = 0 and at ss_cold, 0.85 V, LOWV = 1, against the committed options
(trap, reltol=3e-3, chgtol=1e-16). Eight other runs shared the machine, so the iteration
counts are compared and not the seconds:

=========================  ==========  =============  ==========================
Options                    Corner      Iterations     Smallest split
=========================  ==========  =============  ==========================
committed                  tt          23,219         323.2 mV
trtol=8                    tt          21,854 (-5.9)  325.1 mV (+0.6 %)
xmu=0.3                    tt          22,598 (-2.7)  310.9 mV (-3.8 %), rejected
committed                  ss_cold     21,405         175.8 mV
trtol=8                    ss_cold     19,896 (-7.0)  174.8 mV (-0.6 %)
=========================  ==========  =============  ==========================

The committed run at tt took 5,697 time points with 1,173 rejected; every run read 0
errors. Gear integration was stopped as slower before it finished. trtol=10 moved the access
time by 5.3 % (rejected), itl4=25 changed nothing, and chgtol=1e-14 stopped the run with a
time step too small. *Fix.* The pattern deck alone takes trtol=8
(``benches/macro_decks.py``, ``PATTERN_OPTIONS``); ``access``, ``wlcrit`` and the other
decks keep their options, so their figures do not move. The project rows that write the
whole array under mismatch now come first among the project rows of
``signoff/mausel.toml``, since signoff starts the runs in the order of the rows and they are
the longest. The CI duration after both changes is in the README.


CI run of commit eb2de09
------------------------

The whole ``.ci/run`` on a clean clone with an empty HOME ran from 15:20 to 17:12 on
2026-12-25, 111 minutes on 8 cores, and ended in SIGNOFF FAIL on one row: sa_offset_sigma
read 12.755 mV against 12 mV (entry "Offset sigma over its limit after the cell and driver
changes"). Every other row held its verdict, and the goal wl_crit_ratio read 0.820, as the
``signoff sim`` of ``wlcrit`` on the same tree had given (entry "The goal wl_crit_ratio on the
macro's draw"). The writing quarters under mismatch left 0 cells wrong, nbl_written_std wrote
all 60 samples, the half-selected SNM rose from 80.5 to 95.6 mV with the weaker access device,
t_access_std moved from 3.964 to 3.966 ns and t_access_low from 6.457 to 6.468 ns, and the
energy from 3.045 to 3.034 pJ.

*Failed.* The run took 111 minutes, over the 100-minute bound, against 107 in the run of
commit ee1f718. *Cause*, from the start and end times of each run folder (wall time of runs
with eight side by side, summed by bench): ``pattern`` 553 minutes over 70 quarters (6.7 to
8.9 minutes each), ``wlcrit`` 204 minutes over 150 samples (82 s a sample, against 21 to 35 s
in the run of commit 0258220), ``halfsel`` 39, ``access`` 21, ``nbl`` 18, ``unaccessed`` 16,
``function`` 11, ``offset`` 7, ``energy`` and ``leakage`` 1 each: 869 minutes, 109 on eight
workers. The ten writing quarters under mismatch started at 16:56, after every locked row, and
the last two could start only at 17:04, when the first ones ended, so they ran on their own
until 17:12. Why ``wlcrit`` costs almost three times what it did is not traced yet: a slower
unassisted write lengthens the search's pulses, but the 0.7 um device of commit 0258220 wrote
more slowly still without the assist and cost less, and that run had the schematic column
where this one has the extracted one. Each sample's log in that run shows 19 transients.
*Next.* Trace ``wlcrit``'s iterations per sample with ``.option
acct``, and keep the writing quarters within one wave of eight workers. The item stays in
``signoff/pending`` as ``simulation-cost``.

A second whole ``.ci/run`` on a clean clone of commit de189eb (the same design; text changes
and the sa_offset_sigma row on the pending list) ran from 17:17 to 18:45, 88 minutes, and
ended in SIGNOFF OPEN with every figure as above. Its run times summed by bench were 441
minutes for ``pattern`` and 148 for ``wlcrit``, against 553 and 204 in the first run, with
nothing else running on the machine in either; why the same runs took a fifth less is not
traced, so the margin under 100 minutes is not to be relied on.

CI run of commit 3aa777e
------------------------

The whole ``.ci/run`` on a clean clone of commit 3aa777e (the mirrored sense amplifier with
4/0.2 um latch nMOS, and ``wlcrit`` going straight to gmin stepping) with an empty HOME ran
from 22:12 to 23:40 on 2026-12-25, 88 minutes on 8 cores, and ended in SIGNOFF OPEN.
sa_offset_sigma read 9.738 mV, as the ``signoff sim`` before it had given (entry "Latch nMOS
share of the offset, and the mirrored amplifier"), and left the pending list. Every other
row kept its verdict: the writing quarters under mismatch left 0 cells wrong, nbl_written_std
wrote all 60 samples, wl_crit read 0.480 ns and wl_crit_off 0.606 ns (the goal ratio 0.792,
against 0.820 before, since the new netlist moved signoff's draw), the depths 9.021 to
12.924 % and 13.052 to 18.771 %, snm_halfsel 95.3 mV, t_access_std 3.959 ns and t_access_low
6.453 ns, the energy 3.050 pJ and the leakage 3,993 nA.

Run time, from the start and end times of each run folder (wall time of runs with eight side
by side, summed by bench): ``pattern`` 451 minutes over 70 quarters (5.5 to 8.0 minutes
each), ``wlcrit`` 133 minutes over 150 samples (45 to 99 s, 53 s on average), ``halfsel``
30, ``access`` 17, ``nbl`` 15, ``unaccessed`` 13, ``function`` 8, ``offset`` 6, ``energy``
and ``leakage`` 1 each: 675 minutes, 84 on eight workers. ``wlcrit`` was traced first
(``rusage`` after each analysis in a run folder's deck at sf_cold, 0.90 V): a sample ran ten
transients of 2.0 to 3.0 s, and each operating point before them took about 1.6 s more,
because its direct Newton solve never converged and dynamic gmin stepping followed every
time. With ``noopiter`` the sample took 43.9 s against 51.3 s with the same figures, and the
deck now carries it. A pattern quarter spends 92 % of its time loading the devices (306 of
334 s at ss_cold, 0.90 V: 4,464 time points, 885 of them rejected, and 20,189 iterations);
vntol=1e-5, with abstol=1e-10 as well, left the time within 1 %, as in the entry "Macro cycle
over the simulation budget". The ten writing quarters under mismatch still started last, from
23:25, and the last two could start only at 23:32, so they ran on their own for the last
8 minutes. The item stays in ``signoff/pending`` as ``simulation-cost``.

Planted faults that no short bench caught
-----------------------------------------

*Failed.* The first choice of circuit fault for the model was the sense amplifier's input
pair drawn at half its width (four fingers of 1.5/0.17 um instead of 3/0.17 um, schematic and
layout together, since ``layout/periphery.py`` takes its sizes from ``spice/sense_amp.sp``).
The column still passed DRC and LVS, and no short bench failed on it (runs on a patched copy,
extracted column): ``signoff sim signoff/mausel.toml offset --samples 30`` gave sa_offset_sigma 11.996 mV against the 12 mV
limit (9.738 mV without the fault), and ``access`` at ss_cold gave t_access_std 3.934 ns
(3.959 ns without it). With ``--seed 2`` the same patched copy read 15.71 mV (11.58 mV without
the fault), so whether the offset row catches this slip rests on the draw. A tail split into two 0.5 um halves did fail t_access_std, at 4.059 ns
(ss_cold, 1.08 V, 85 C), but only by 59 ps, and the row runs ten macro reads, which the
faults check would add to the end of every CI run. Latch nMOS of 2/0.2 um were drawn with a
device that reaches its net only through the well, so LVS failed before any bench ran.

*Cause.* At the typical corner the latch nMOS, not the input pair, set most of the offset
(entry "Latch nMOS share of the offset, and the mirrored amplifier"), so halving the pair's
area raised the spread on signoff's draw by less than the margin to the limit, though not on
the draw of ``--seed 2``. A weaker pair also discharges
DN and DP a little later but the split at SAE is large, so the read does not slow.

*Fix.* The circuit fault that moves a figure of the model is now one that no mismatch draw
decides, the standard-range coupling capacitor C1 drawn at C2's size (``tests/faults/small_kick_capacitor.patch``): the model
takes the negative bit-line depth from the column, and ``nbl`` at tt gives 5.1 to 7.1 % of
VDD in the standard range and 10.4 to 13.3 % in the low range, both outside their windows
(``signoff sim signoff/mausel.toml nbl --corner tt`` on the patched copy). The other
circuit fault ends the kick with the write window instead of after the word line has fallen
(``kick_ends_with_window.patch``): the clamp then closes while the decoder still holds the
word line open, and the line is 1.1 to 2.6 % of VDD above VSS as the word line falls at tt
and ss_cold. The layout fault widens the bitcell's Metal2 word line to 0.905 um, 0.2 um from
the bit-line contact pads (``wide_word_line.patch``), which the kit's DRC deck reports as
M2.b at 48 places in the column. It stands in ``signoff/column.toml``, because
``signoff/mausel.toml`` is of kind models, whose checks include no DRC.

Model read 9 % fast with SAE to Q on the amplifier alone
--------------------------------------------------------

*Failed.* SAE to Q measured on the drawn column alone, with SAE from a kit buffer into that
one amplifier, was 1.22 ns at tt, 0.90 V, where the macro gave 1.48 ns, so the model read
4.25 ns against 4.67 ns on transistors (9 % fast). CLK to SAE on the control, timing and
decoder blocks was 3.03 ns against 3.17 ns in the macro.

*Cause.* In the macro SAE drives eight amplifiers and 7.9 fF of drawn wire in each column
(63.5 fF in all), so its edge is slow, and the amplifier alone saw a fast one.

*Fix.* CLK to SAE and SAE to Q are measured in one deck, with bit 0's extracted column in
place and the other columns' wire taken from the extracted netlist as loads. The model then
agreed within 0.83 % at tt and 3.42 % at ss_cold (``signoff sim signoff/mausel.toml model``,
extracted column).

Write race of the model
-----------------------

*Failed.* The bitcell's pull-up at mid-rail with its gate at VSS gave 16.6 uA, against 16.3 uA
from the access device, yet the cell flipped in 0.14 ns (the first cut's write decks run by
``signoff sim signoff/mausel.toml model`` at tt, 0.90 V, extracted column), so a
race of the two static currents would have called every write lost.

*Cause.* As the node falls the other side rises and turns the pull-up off, so its current in
the race is far below its static value.

*Fix.* The effective pull-up and the node capacitance are solved from the unassisted and
assisted flip times on the column (bit line held at 0 and at -15 % of VDD). A square-law
relation between the depth and the write current fitted a threshold of 0.203 V at 0.90 V and
-0.142 V at 1.20 V, so the relation was made linear in the overdrive, which fits 0.582 and
0.571 V.

Offset of the model drawn at 1.2 V
----------------------------------

*Failed.* ``benches/offset.sp`` under mismatch at tt, 0.90 V gave -25.6 and -41.8 mV on seeds
1 and 2, against +7.2 and -17.6 mV at 1.2 V, and its trials from +10 to -34 mV all read 1
(the ``model`` bench's offset decks, the kit's mismatch sections, extracted column).

*Cause.* Not established: either the amplifier's offset depends this much on the supply, or
a split of a few millivolts does not settle within the deck's 2.8 ns wait at 0.90 V, as the
crossing runs then found at ss_cold. With the faster amplifier of "Sense amplifier slow at
0.90 V" the crossing runs settle at every case (+2.36 to +5.22 mV with no mismatch), but the
offset at tt, 0.90 V under mismatch was not run again.

*Fix.* None yet. The ``model`` bench draws its offset sigma from 8 samples at 1.2 V at each
corner, which the sa_offset_sigma row judges at tt. Reads in the macro split by 100 mV or
more at 0.90 V, so the model's reads are not decided by the offset.

Model bench cost
----------------

With ``.tran 20p`` and no step cap, the control deck took 55 s at tt. With the access deck's
options (trap, reltol 2e-3, 1 ns tmax) it took 22 s, with figures within 1 %. The whole
command then took 180 to 207 CPU-s a corner in ``signoff sim`` (``cpu_s`` in its output).

Control registers unknown after the power-up reset
--------------------------------------------------

*Failed.* In the first runs of the logic bench (``signoff sim signoff/mausel.toml logic``, RTL
and model), ACT and the registered outputs were still
unknown 9.8 ns after RST_N rose, and stayed so until the first access: 12 failed checks at
each supply, all before that access.

*Cause.* The registers' reset waits for BUSY, which follows ACT, and only the reset or DONE
clears ACT. In silicon a set ACT runs one access and DONE then clears it, but in a
four-state simulation an unknown ACT holds its own reset off for ever.

*Fix.* The model's core reads an unknown ACT as idle (``BUSY = ACT === 1'b1``), as the macro
powers up with idle control. Both supplies then give 0 failures. A reset that falls after the
CLK edge but before BUSY rises clears ACT partway through the start of an access; the
zero-delay models cannot show that window, and no bench covers it.

Port budgets and the flow's clock tree
--------------------------------------

*Failed.* With every port counted from the registers' mean clock arrival, the clock gate's
enable check failed by 0.08 ns at the slow corner (``flow/run.py`` on the routed control logic).

*Cause.* The flow's clock tree puts the clock gates 0.47 ns ahead of the registers.

*Fix.* The pin inputs count from CLK, where the gate sits in the macro, and DONE, BUSY and
the registered outputs from the registers. The architecture's 0.3 ns for the registers left
-0.209 ns of setup slack against the slow Liberty's clock-to-Q alone, so the outputs are
bounded by the word line's 0.9 ns at 1.08 V instead. The flow then routed with no violation
(its first routing pass had 6, the second cleared them), with 0.391 ns of setup slack at the
slow corner and 0.176 ns of hold slack at the fast one.

CI run of commit 9207721
------------------------

The whole ``.ci/run`` on a clean clone of commit 9207721 (the model, logic and flow benches and
the planted faults added, the circuits and layout of commit 3aa777e) with an empty HOME ran
from 02:06 to 03:37 on 2026-12-26, 91 minutes on 8 cores, and ended in SIGNOFF OPEN. Every row
of the earlier run read the same to the last digit printed. model_agreement read 0.11 to
3.42 % (worst at ss_cold, where the model gave 6.641 ns against 6.453 ns on transistors),
logic_bench 0 of 2,298 checks failed, logic_reset 0 unknown bits, and the flow 0 violations,
0.391 ns of setup slack and 0.176 ns of hold slack. The three faults of
``signoff/mausel.toml`` were caught in 53 s after the last row, and the layout fault in
``signoff/column.toml`` in 7 s.

Run time, from the start and end times of each run folder, summed by bench: ``pattern`` 459
minutes over 70 quarters, ``wlcrit`` 134 minutes over 150 samples (54 s a sample),
``halfsel`` 29, ``model`` 17 (five corners of 200 to 210 CPU-s, all five from 03:19 to
03:23), ``access`` 17, ``nbl`` 15, ``unaccessed`` 14, ``function`` 9, ``offset`` 6,
``energy``, ``leakage`` and ``flow`` under a minute each: 701 minutes, 88 on eight workers.
The last two writing quarters under mismatch started at 03:27 and 03:28 and ran alone until
03:35. The item stays in ``signoff/pending`` as ``simulation-cost``.

Sense amplifier slow at 0.90 V
------------------------------

*Failed.* On the drawn column at ss_cold, 0.90 V, SAE to Q took 2.16 ns for a 136 mV split,
and a 47 mV split was not resolved within the 1.9 ns that ``benches/sense_delay.sp`` holds
SAE. At ss, 85 C, 1.08 V it took 0.95 to 1.12 ns, and t_access_std had 41 ps of margin.

*Cause.* At ss_cold both device types have a threshold near 0.55 V (a 1/0.13 um nMOS carries
2.8 uA at a gate of 0.55 V and 0.23 uA at 0.45 V), so at 0.90 V no level of SN and SP holds
a latch nMOS and a latch pMOS on together. The input pair and the tail pull DN and DP down
within about 0.15 ns of SAE, SN and SP then fall together to about 0.45 V before they part,
and the winning side falls further only through a latch nMOS whose gate is the sagged losing
side, in weak inversion. After the latch, SET reached Q through four more gates (SETB, the
NAND latch and two output inverters), about 0.6 ns at ss_cold, 0.90 V. With the larger latch
below, the reset devices also took 1.7 ns to bring SN, SP, DN and DP back to 90 % of VDD at
ss_cold, 0.90 V, and a read that followed within 2.5 ns started from a low SN and decided the
wrong way at 45 mV.

*Fix.* The steps were chosen on schematic runs of one amplifier (two reads, the first of the
opposite value, SAE through a kit buffer) and on the same runs with each device's gate
stepped by 10 mV for its share of the offset. ``python3 sizing/sense_amp.py`` makes these
runs for ``spice/sense_amp.sp`` or any netlist given with ``--netlist``. The intermediate
netlists are not kept, so the figures of each step below come from runs that cannot be
repeated from the project.

1. Q is driven straight from SETB (pMOS) and RESET (nMOS), and the NAND latch holds Q between
   reads through a weak inverter from QR. This took about 0.35 ns from SAE to Q at ss_cold,
   0.90 V on the schematic.
2. The latch nMOS went from 4/0.2 to 4/0.3 um and the latch pMOS from 1/0.6 to 1/0.3 um. Both
   are faster at 0.90 V, and the pMOS step now moves the offset against the nMOS step.
3. The tail went from 2 to 3 um, the isolation pMOS from 1.2 to 2 um, the input fingers from
   3 to 4 um (the latch nMOS' height, so the row grows no taller), and the reset devices from
   0.4/0.26 and 0.3/0.26 um to 0.8/0.2 and 0.6/0.13 um. The reset now takes 0.7 ns at
   ss_cold, 0.90 V. With 0.8/0.26 um reset devices the single amplifier was 25 ps faster, but
   the eight amplifiers' gates on SAE slowed its edge in the macro, and t_access_std read
   3.652 ns against 3.575 ns with the shorter devices at that step.
4. The SETB inverter's nMOS went from 0.6 to 1.2 um, because Q's rise (three gates after SN)
   was 0.1 ns slower than its fall (two gates after SP).

Tried and dropped: leaving DN and DP without a reset device was about 0.15 ns faster, but the
threshold then moved by 19 mV with the last read's value at ss_cold, 0.90 V (hysteresis); a
tail of 1 um or less, which cut the latch's share of the offset but slowed every corner; and
pMOS devices from SETB and RESETB that pull the losing side up, which turn on only after the
decision.

The drawn column (``signoff sim signoff/column.toml sense_delay --corner ss_cold --at vdd=0.9
--at split_mv=50,150``, and the same with ``--at vdd=1.08 --at temp=85``, extracted column of
commit 9e6540c) gives, with the split measured at RBL and RBLB just before SAE:

===============================  =============  ===============  ===============
Point                            Split at SAE   Before (Q rise,  After (Q rise,
                                                Q fall)          Q fall)
===============================  =============  ===============  ===============
ss_cold, 0.90 V                  46 to 48 mV    no decision      1.067, 0.957 ns
ss_cold, 0.90 V                  135 to 137 mV  2.155, 2.132 ns  0.920, 0.830 ns
ss, 85 C, 1.08 V                 47 to 48 mV    1.122, 1.077 ns  0.562, 0.511 ns
ss, 85 C, 1.08 V                 142 to 144 mV  0.980, 0.954 ns  0.478, 0.434 ns
===============================  =============  ===============  ===============

"Before" is the same bench on the layout of commit e6616b0. The target of 0.6 ns for a 50 mV
split at ss_cold, 0.90 V is not met (``sense-delay-low`` in ``signoff/pending``). On the
schematic the final amplifier alone takes 0.688 ns (Q rise) and 0.638 ns (Q fall) there
(``python3 sizing/sense_amp.py`` on commit 9e6540c), so the drawn column's wire adds about
half. The same script
weighs each gate step by the device's Vt sigma (3.9 mV um) and gives an offset sigma of
8.09 mV, the latch nMOS 4.49 mV and each input finger 2.41 mV of each side's share.

In ``signoff sim signoff/mausel.toml access --corner ss_cold`` on commit 9e6540c (this
amplifier and the mirrored fourth row of the next entry), t_access_std reads 3.513 ns (ss, 85 C, 1.08 V) and
t_access_low 5.553 ns (ss_cold, 0.90 V), against 3.959 and 6.453 ns before, with the chain
unchanged. ``signoff sim signoff/mausel.toml offset --corner tt`` gives an offset sigma of
7.931 mV on signoff's seed and 8.584 mV with ``--seed 2`` (means +5.15 and +5.86 mV), against
9.738 and 11.582 mV before. The column is 889.17 um2 (``signoff run signoff/column.toml``)
and passes DRC and LVS.

The larger devices cost charge. ``signoff sim signoff/mausel.toml energy --corner tt`` on
commit 9e6540c reads
3.168 pJ against 3.050 pJ in the CI run of commit 9207721: the bit slices draw 1.76 pJ in the
read against 1.56 pJ, eight amplifiers at about 25 fJ each, and the timing block 0.523 pJ
against 0.509 pJ for the heavier SAE. The energy row was already over its limit and stays in
``signoff/pending``.

Offset of the mirrored amplifier moved by the output rows
---------------------------------------------------------

*Failed.* After the changes above, ``offset`` with no mismatch read +14.69 mV on the drawn
column at tt (``signoff sim signoff/mausel.toml offset --corner tt --samples 0 --at lowv=0``),
against +0.67 mV on the schematic, and the 30 samples had a mean of +14.4 mV on signoff's
seed and +15.4 mV on the second seed.

*Cause.* The isolation inverters' pMOS sat side by side in the fourth row, outside the
mirrored rows. In the extracted netlist SN saw 0.41 fF to RESET where SP saw 0.03 fF to SET,
and SP saw 0.69 fF to SETB where SN saw 0.02 fF to RESETB. With every coupling capacitor
between SN or SP and SET, RESET, SETB or RESETB deleted from a copy of the extracted netlist,
the same run gave +5.56 mV.

*Fix.* The fourth row is drawn as mirror images about TAIL as well (isolation pMOS and the
SETB and RESETB pull-ups), with the Q pull-up at its right end and the keeper's pMOS moved to
the fifth row (commit 9e6540c). The nominal offset is then +5.13 mV, near the +5.58 mV of the
layout of commit e6616b0.

Macro decks left the output latch to a start-up race
----------------------------------------------------

*Failed.* With the new amplifier, ``signoff sim signoff/mausel.toml access --corner ss_cold``
found no falling Q edge at ss, 85 C, 1.08 V. Q0 fell from its preset 1.08 V to 0 within 2.5 ns
of the start, before the first access.

*Cause.* The decks preset only QS and QR with ``uic``, so SN, SP, SET, RESET, SETB and RESETB
started at 0 V. Both NAND inputs and the Q pull-up's gate were then low, and the latch ended
wherever the start-up race left it. The old output stage happened to end on the preset.

*Fix.* ``benches/macro_decks.py`` and the model bench start every amplifier idle (SN, SP, DN,
DP, SETB and RESETB at VDD, SET and RESET at 0) beside the latch and Q presets, and a unit test
checks those lines for every bit.

Sense amplifier narrower than the driver
----------------------------------------

*Failed.* With the shorter latch pMOS and the output buffer gone, the sense amplifier came out
10.76 um wide under the 11.34 um write driver, and the column failed LVS (LOWV shorted to VDD
and VSS) and DRC (three M2.b spacing errors near x = 10.1 um, y = 21 um).

*Cause.* ``layout/column.py`` joins the two blocks' supply spines with Metal2 jogs that run
from the driver's spine positions to the amplifier's, so a narrower amplifier moved the jogs
under the driver's LOWV track.

*Fix.* The amplifier is drawn at least as wide as the driver, so the supply spines run
straight. The column then passed DRC and LVS at 889.17 um2.

Column read check that a dead amplifier passed
----------------------------------------------

*Failed.* ``benches/column.sp`` ran one read from ``uic`` without presetting the sense
amplifier's output latch, and counted it wrong only if Q was above VDD/2 at 4.0 ns, where a 0
was expected. In ``signoff sim signoff/column.toml column`` (extracted column, commit
e10008e) Q read 20 uV at 0.5 ns at tt and 0.21 V at ss_cold, before SAE rose, so an amplifier
that never moved Q would have passed there. The 4.0 ns sample also came before the edge at
ss_cold, where the amplifier then turned Q over 0.93 ns after SAE. With the input pair's gates
exchanged between RBL and RBLB on a copy of the project, the old deck gave read_wrong 1 at tt
and ff_hot but 0 at ss_cold.

*Cause.* ``uic`` starts every node without an ``.ic`` at 0 V, so SETB and RESETB began low and
the NAND latch ended wherever the start-up race left it. One read tests one polarity only, and
a sample at a fixed time does not time the edge.

*Fix.* The deck presets Q, QS and QR to 1 and starts from an operating point. It reads cell 0
(a 0, against fifteen cells holding 1) and, after a 1.1 ns precharge, cell 1 (a 1). A read is
wrong unless Q crosses VDD/2 in the expected direction after SAE's 50 % rise, within 2.5 ns of
it, and is on that side at the end of the read. A measure that finds no edge leaves its time at
0, before SAE, and the bench lists the two edge measures in ``may_fail``, so such a read
counts as wrong instead of voiding the run. Read select is held on through precharge, as the
decoder holds it on the selected leg, because switched off it left RBL and RBLB floating at
the first read's levels and took 211 mV from the second read's split at ss_cold.
``read_split`` is the smaller of the two signed splits.

The planted fault ``swapped_input_pair`` (``signoff/column.toml``) crosses the input pair's
gates on a copy of the project and redraws it, and ``signoff run signoff/column.toml`` on
commit 9e6540c (the amplifier above) reports it caught by read_wrong with 2 bits at tt, ss_cold
and ff_hot: Q stays at VDD through the first read and falls only in the second, 4.67 to 4.92 ns
after the first SAE. The unbroken column reads 0 wrong bits, with SAE to Q of 0.247 and 0.272
ns at tt, 0.435 and 0.461 ns at ss_cold (1.08 V) and 0.168 and 0.187 ns at ff_hot, for splits
of 407 to 780 mV.

CI stopped at the first install on the system's Python
------------------------------------------------------

*Failed.* ``.ci/run`` stopped at once on a machine whose ``python3`` is the system's own:
``python3 -m pip install`` is refused there as an externally managed environment (PEP 668).

*Cause.* The script installed pytest, gdstk and matplotlib into whatever Python came first on
the PATH.

*Fix.* The Makefile makes a virtual environment under ``build/venv`` from the pinned
``requirements.txt``, every script of the Makefile runs in it, and the command benches of
``signoff/mausel.toml`` call ``build/venv/bin/python``. ``.ci/run`` installs ``python3-venv``
with apt where ``ensurepip`` is missing. ``make build unit rules`` then passed on a clean clone
with ``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= PDK_ROOT=/opt/pdk``, where ``python3`` is
the system's Python 3.13 (176 tests).

Cost of one access at ss_cold, 0.90 V
-------------------------------------

The pending list gave about 24 CPU-s an access from an earlier deck, while the CI run of commit
9207721 summed 459 minutes over 70 quarters of 32 accesses, about 12.3 CPU-s an access. One
writing and one reading quarter were run with ``signoff sim signoff/mausel.toml pattern
--corner ss_cold --at vdd=0.90 --at lowv=1 --at part=1 --samples 0 -j 1`` (and ``part=2``) on
commit e10008e, then again by hand in the run folders with ``.option acct`` added to a copy of
the deck and ``/usr/bin/time -v`` around ngspice. Both read 0 errors. Each quarter has an
idle cycle and 32 accesses. CPU-s an access is the transient's time less the idle cycle, over
32. The amplifier of commit e10008e has as many devices as today's.

==========================================  ==================  ==================
Figure                                      Writing quarter     Reading quarter
==========================================  ==================  ==================
Process CPU (user and system)               418.8 s             408.6 s
Transient analysis                          413.2 s             402.9 s
Device evaluation                           379.2 s (91.8 %)    368.4 s (91.4 %)
Factor and solve (KLU)                      20.3 s (5.0 %)      21.0 s (5.2 %)
Newton iterations                           21,185              20,240
Time points accepted, rejected              3,812, 930          3,604, 883
Start-up before the transient               5.6 s               5.7 s
Idle cycle, 0 to 12 ns                      8.5 s               7.3 s
CPU-s an access                             12.65               12.36
Iterations an access                        646                 618
==========================================  ==================  ==================

The deck has 3,121 PSP devices (ngspice ``inventory``), 6,016 capacitors and 10,693
equations: 1,536 devices are bitcells, 584 the control logic (512 in its 16 kit flip-flops),
632 the bit-slice periphery, 196 the decoder, 101 the timing block and 72 the bench's input
buffers. An iteration costs 19.5 to 19.9 ms, 5.7 us a device, and other jobs shared the
machine during these runs, so the seconds carry about 10 %. An access is therefore within the
20 CPU-s target, but the 70 quarters still need 430 to 490 CPU-minutes, 215 to 245 minutes on
two cores before any other bench. The accounting points at the rejected time points (about
28 an access, 4.5 iterations each) and at the devices outside the array (the flip-flops are
16 % of the devices), not at the solver.

CI run of commit 9b095c2
------------------------

The whole ``.ci/run`` on a clean clone of commit 9b095c2 (the faster sense amplifier, the read
check, the virtual environment), run with ``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=``
so that the system's Python 3.13 came first and HOME was empty, ran from 09:57 to 11:35 on
2026-12-26, 98 minutes on 8 cores, and ended in SIGNOFF OPEN, with ``signoff/column.toml`` in
SIGNOFF PASS and both of its faults caught. Every row met in the CI run of commit 9207721 was
met again. t_access_std read 3.513 ns and t_access_low 5.553 ns, sa_offset_sigma 7.931 mV and
model_agreement 1.51 to 5.22 %. The energy rose from 3.050 to 3.168 pJ with the larger
amplifier, and the leakage stretch row from 3,993 to 4,073 nA after the same change (not
traced further). wl_crit and wl_crit_off moved from
0.480 and 0.606 ns to 0.492 and 0.622 ns (goal 0.791) with no change to the write path,
because the redrawn amplifier changed the extracted netlist and so signoff's mismatch draws.

Run time, from the first and last file of each run folder, summed by bench: ``pattern`` 476
minutes over 70 quarters, ``wlcrit`` 153 minutes over 150 samples (61 s a sample),
``halfsel`` 34, ``access`` 18, ``nbl`` 17, ``model`` 17, ``unaccessed`` 14, ``function`` 9,
``offset`` 7, ``energy``, ``leakage``, ``flow`` and ``logic`` under a minute each: 748 minutes,
against 701 in the run of commit 9207721. The locked pattern quarters ended at 10:51, and the
ten writing quarters under mismatch started last, from 11:17 to 11:20, so the last two ran
alone from 11:28 to 11:34. The item stays in ``signoff/pending`` as ``simulation-cost``.
