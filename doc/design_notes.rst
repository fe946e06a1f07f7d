Design notes
============

Each entry records a design failure met while building the first cut: what failed, its
cause and the fix. Figures name the run that made them; all are schematic.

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
1,000 iterations. Device evaluation took 260 s of that, about 25 ms an iteration for the
macro's 3,100 devices (the control block's 16 kit flip-flops alone are 550 of them). A
whole ``pattern`` run of 129 cycles would take about 2.3 hours, far over its 30-minute
bound. *Cause.* Every cycle carries two bursts of edges (inputs at mid-cycle, then the
clock), the 16 flip-flops switch on each gated clock edge, and the chain's slow
long-channel edges and the bit-line swings need many small steps. *Tried.* On the same
deck, ``trtol=20`` and ``reltol=3e-3`` each cut the iterations by 12 %, and KLU changed
nothing. *Status.* Not fixed. The pattern rows stay open, and ``pattern`` has a short
time-out in CI so that the rest of the table fits the CI time. The next steps are fewer
devices in the control block, inputs that change on the clock's falling edge, and a
shorter chain.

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

Standby current over the stretch limit
--------------------------------------

*Failed.* ``leakage`` at ff_hot, 1.32 V, with the clock stopped, gives 3.9 uA against the
400 nA stretch limit. *Cause.* The 256 cells and the periphery are all thin-oxide sg13_lv
devices at minimum length, with no source biasing or power gating. *Status.* Not fixed;
the row is a stretch row and gates nothing.
