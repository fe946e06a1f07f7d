Crossing runs
=============

Every block of the macro is run with its shortest bench at the corners where the supply
ranges cross the process, temperature and passive corners. Slow devices are taken cold at
the bottom of each range and fast devices hot at 0.90 V. The resistors and MIM capacitors
are then turned against the transistors at 0.90 V and at the harder end of the standard
range (1.32 V with fast devices, 1.08 V with slow ones). Each run is nominal, with no
mismatch samples. In every run the column is its extracted layout and the rest of the
macro its schematic, since ``signoff/mausel.toml`` gives the column its layout; signoff
labels the runs "schematic" because the other cells are not drawn. The runs
are those of ``benches/crossings.py`` under ``build/crossings``.

You can repeat the runs with ``make crossings`` from the project's root.
The script calls ``signoff sim`` on ``signoff/crossings/crossings.toml``, two runs at a time,
takes about ten minutes and rewrites this page. It exits with 1 when a case misses a row
and with 2 when a run could not be made.

Corners
-------

The ss_cold and ff_hot corners are the locked ones. The two corners with the passives
turned against the transistors are added by the crossings configuration. The temperature
of the corner is passed to every run, because the access rows otherwise sweep 0 and 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - res
     - cap
     - hbt
     - Temperature, C
     - Supplies
   * - ss_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 0
     - * 0.90 V, LOWV = 1
       * 1.08 V, LOWV = 0
   * - ff_hot
     - ff
     - bcs
     - bcs
     - bcs
     - 85
     - * 0.90 V, LOWV = 1
   * - ff_hot_rc_wcs
     - ff
     - wcs
     - wcs
     - bcs
     - 85
     - * 0.90 V, LOWV = 1
       * 1.32 V, LOWV = 0
   * - ss_cold_rc_bcs
     - ss
     - bcs
     - bcs
     - wcs
     - 0
     - * 0.90 V, LOWV = 1
       * 1.08 V, LOWV = 0

Judging
-------

A figure is judged by the row of the same figure whose supply and range match the case.
Where no row names the supply, the row of the same range is used, and where no row names
the range either (the written flag and the offset in the low range), any row of the figure
is used. The limit is taken from the verdict line that signoff prints for that row. Rows
with mismatch samples are left out of a run with ``--samples 0``, so their figures are
judged against the row's own bounds on the nominal run. The nominal offset is compared by
magnitude with the bound of the sigma row. A run that crashed or printed no figure is a
failure.

Results
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Case
     - Figures
     - Rows
     - Result
     - Command
   * - Read path, CLK to Q
     - ``access``
     - ss_cold, 0.90 V, LOWV = 1
     - * t_ns 5.553 (access time, ns)
     - * ``t_access_low`` at most 7 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ss_cold --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_0.90v_lowv1/access``
   * - Read path, CLK to Q
     - ``access``
     - ss_cold, 1.08 V, LOWV = 0
     - * t_ns 3.301 (access time, ns)
     - * ``t_access_std`` at most 4 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ss_cold --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_1.08v_lowv0/access``
   * - Read path, CLK to Q
     - ``access``
     - ff_hot, 0.90 V, LOWV = 1
     - * t_ns 3.124 (access time, ns)
     - * ``t_access_low`` at most 7 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ff_hot --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_0.90v_lowv1/access``
   * - Read path, CLK to Q
     - ``access``
     - ff_hot_rc_wcs, 0.90 V, LOWV = 1
     - * t_ns 3.128 (access time, ns)
     - * ``t_access_low`` at most 7 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ff_hot_rc_wcs --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_0.90v_lowv1/access``
   * - Read path, CLK to Q
     - ``access``
     - ff_hot_rc_wcs, 1.32 V, LOWV = 0
     - * t_ns 1.713 (access time, ns)
     - * ``t_access_std`` at most 4 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ff_hot_rc_wcs --at vdd=1.32 --at lowv=0 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_1.32v_lowv0/access``
   * - Read path, CLK to Q
     - ``access``
     - ss_cold_rc_bcs, 0.90 V, LOWV = 1
     - * t_ns 5.549 (access time, ns)
     - * ``t_access_low`` at most 7 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ss_cold_rc_bcs --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_0.90v_lowv1/access``
   * - Read path, CLK to Q
     - ``access``
     - ss_cold_rc_bcs, 1.08 V, LOWV = 0
     - * t_ns 3.289 (access time, ns)
     - * ``t_access_std`` at most 4 ns (signoff verdict)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml access --corner ss_cold_rc_bcs --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_1.08v_lowv0/access``
   * - Write driver
     - ``nbl``
     - ss_cold, 0.90 V, LOWV = 1
     - * depth_pct 17.69 and 14.42 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_low`` at least 12, at most 20 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ss_cold --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_0.90v_lowv1/nbl``
   * - Write driver
     - ``nbl``
     - ss_cold, 1.08 V, LOWV = 0
     - * depth_pct 12.68 and 10.19 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_std`` at least 8, at most 14 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ss_cold --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_1.08v_lowv0/nbl``
   * - Write driver
     - ``nbl``
     - ff_hot, 0.90 V, LOWV = 1
     - * depth_pct 16.69 and 13.06 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_low`` at least 12, at most 20 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ff_hot --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_0.90v_lowv1/nbl``
   * - Write driver
     - ``nbl``
     - ff_hot_rc_wcs, 0.90 V, LOWV = 1
     - * depth_pct 17.7 and 14.14 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_low`` at least 12, at most 20 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ff_hot_rc_wcs --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_0.90v_lowv1/nbl``
   * - Write driver
     - ``nbl``
     - ff_hot_rc_wcs, 1.32 V, LOWV = 0
     - * depth_pct 12.3 and 9.832 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_std`` at least 8, at most 14 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ff_hot_rc_wcs --at vdd=1.32 --at lowv=0 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_1.32v_lowv0/nbl``
   * - Write driver
     - ``nbl``
     - ss_cold_rc_bcs, 0.90 V, LOWV = 1
     - * depth_pct 16.46 and 13.11 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_low`` at least 12, at most 20 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ss_cold_rc_bcs --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_0.90v_lowv1/nbl``
   * - Write driver
     - ``nbl``
     - ss_cold_rc_bcs, 1.08 V, LOWV = 0
     - * depth_pct 11.9 and 9.327 (depth at the dip and at word-line fall, % of VDD)
       * written 1 (cell written)
     - * ``nbl_depth_std`` at least 8, at most 14 % of VDD (signoff verdict)
       * ``nbl_written_std`` at least 1 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml nbl --corner ss_cold_rc_bcs --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_1.08v_lowv0/nbl``
   * - Sense amplifier
     - ``offset``
     - ss_cold, 0.90 V, LOWV = 1
     - * mv 3.836 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ss_cold --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_0.90v_lowv1/offset``
   * - Sense amplifier
     - ``offset``
     - ss_cold, 1.08 V, LOWV = 0
     - * mv 4.153 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ss_cold --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_1.08v_lowv0/offset``
   * - Sense amplifier
     - ``offset``
     - ff_hot, 0.90 V, LOWV = 1
     - * mv 3.591 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ff_hot --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_0.90v_lowv1/offset``
   * - Sense amplifier
     - ``offset``
     - ff_hot_rc_wcs, 0.90 V, LOWV = 1
     - * mv 2.83 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ff_hot_rc_wcs --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_0.90v_lowv1/offset``
   * - Sense amplifier
     - ``offset``
     - ff_hot_rc_wcs, 1.32 V, LOWV = 0
     - * mv 2.356 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ff_hot_rc_wcs --at vdd=1.32 --at lowv=0 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_1.32v_lowv0/offset``
   * - Sense amplifier
     - ``offset``
     - ss_cold_rc_bcs, 0.90 V, LOWV = 1
     - * mv 4.623 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ss_cold_rc_bcs --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_0.90v_lowv1/offset``
   * - Sense amplifier
     - ``offset``
     - ss_cold_rc_bcs, 1.08 V, LOWV = 0
     - * mv 5.217 (offset, mV)
     - * ``sa_offset_sigma`` at most 12 mV (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml offset --corner ss_cold_rc_bcs --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_1.08v_lowv0/offset``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ss_cold, 0.90 V, LOWV = 1
     - * snm_mv 173.8 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ss_cold --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_0.90v_lowv1/halfsel``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ss_cold, 1.08 V, LOWV = 0
     - * snm_mv 220.6 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ss_cold --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_1.08v_lowv0/halfsel``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ff_hot, 0.90 V, LOWV = 1
     - * snm_mv 154.2 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ff_hot --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_0.90v_lowv1/halfsel``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ff_hot_rc_wcs, 0.90 V, LOWV = 1
     - * snm_mv 154.3 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ff_hot_rc_wcs --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_0.90v_lowv1/halfsel``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ff_hot_rc_wcs, 1.32 V, LOWV = 0
     - * snm_mv 230.9 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ff_hot_rc_wcs --at vdd=1.32 --at lowv=0 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_1.32v_lowv0/halfsel``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ss_cold_rc_bcs, 0.90 V, LOWV = 1
     - * snm_mv 173.6 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ss_cold_rc_bcs --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_0.90v_lowv1/halfsel``
   * - Bit cell and half-selected column
     - ``halfsel``
     - ss_cold_rc_bcs, 1.08 V, LOWV = 0
     - * snm_mv 220.4 (half-selected SNM, mV)
       * flips 0 (flipped cells)
     - * ``snm_halfsel`` at least 60 mV (row bounds, nominal run)
       * ``halfsel_flips`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml halfsel --corner ss_cold_rc_bcs --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_1.08v_lowv0/halfsel``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ss_cold, 0.90 V, LOWV = 1
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_low`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_low_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ss_cold --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_0.90v_lowv1/unaccessed``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ss_cold, 1.08 V, LOWV = 0
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_std`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_std_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ss_cold --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_1.08v_lowv0/unaccessed``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ff_hot, 0.90 V, LOWV = 1
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_low`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_low_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ff_hot --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_0.90v_lowv1/unaccessed``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ff_hot_rc_wcs, 0.90 V, LOWV = 1
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_low`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_low_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ff_hot_rc_wcs --at vdd=0.9 --at lowv=1 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_0.90v_lowv1/unaccessed``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ff_hot_rc_wcs, 1.32 V, LOWV = 0
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_std`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_std_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ff_hot_rc_wcs --at vdd=1.32 --at lowv=0 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_rc_wcs_1.32v_lowv0/unaccessed``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ss_cold_rc_bcs, 0.90 V, LOWV = 1
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_low`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_low_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ss_cold_rc_bcs --at vdd=0.9 --at lowv=1 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_0.90v_lowv1/unaccessed``
   * - Unaccessed cells of the column
     - ``unaccessed``
     - ss_cold_rc_bcs, 1.08 V, LOWV = 0
     - * flips 0 (flipped cells)
     - * ``unaccessed_flips_std`` at most 0 cells (row bounds, nominal run)
       * ``unaccessed_flips_std_fs`` at most 0 cells (row bounds, nominal run)
     - pass
     - ``signoff sim signoff/crossings/crossings.toml unaccessed --corner ss_cold_rc_bcs --at vdd=1.08 --at lowv=0 --at temp=0 --samples 0 -j 1 --out build/crossings/ss_cold_rc_bcs_1.08v_lowv0/unaccessed``

Failing cases
-------------

Every case meets its rows.

