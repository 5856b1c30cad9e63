Results
=======

Every figure below names the run that made it. "CI run f73c173" and "CI run cf03da3" are ``bash .ci/run`` on a clean clone of that commit, with an empty HOME, on an 8-core machine of the first measurements, on 2026-12-19.

Runs
----

The runs below ran on the 8-core development machine. Where several ran at once, each set of jobs was held to its own cores with ``taskset``, and the CPU times carry the load of the others.

- The build before is ``make -k -j7`` of the per-cell libraries of all six cells at tt_025C_1v80 from commit d890685 (the extraction issue's code, one ngspice batch per round and retry), from an empty cache, on 2026-12-20. It gave the same points per arc as the extraction issue's build, and 202 CPU minutes where that build took 3.7 CPU hours.
- The build after is ``make -k -j3`` of all six cells at tt_025C_1v80 and tt_025C_1v80_nbti_10y_sp50 from commit 555cef8, from an empty cache, under ``taskset -c 0-5`` beside the benchmark.
- The options study is ``ivage options CELL`` for the six cells at once, from the working tree of commit 555cef8 (the study's own code and candidates as committed there).
- The benchmark of 2026-12-20 is ``ivage bench ss_100C_1v60 --jobs 3`` from commit 555cef8 under ``taskset -c 0-5``.
- The sign-off run of the build after is ``signoff run signoff/written.toml`` on the libraries merged from it, all six cells at both corners. It ended SIGNOFF PASS: liberty 44 of 44, logic 14 of 14, arcs 1446 of 1446 and reference 1 of 1, with a kit median of 6.62%.
- CI run 056dba1 is ``bash .ci/run`` on a clean clone of commit 056dba1 under ``taskset -c 0,1`` with an empty HOME, with the rest of the machine idle.
- The release build is ``make -k -j7`` of the five corners built so far, all six cells each, from the working tree that became commit b31793e, on 2026-12-20 (section "The kit's other fresh corners").
- The benchmark of commit b31793e is ``make bench JOBS=4`` at ss_100C_1v60 from commit b31793e, beside the release build.
- The characterised run is ``signoff run signoff/characterised.toml --only liberty,logic,arcs,reference`` on the release build.
- The release run is ``make release`` on the release build, on 2026-12-20 (section "Release run").

The runs of the CI-time issue ran on another 8-core machine (Intel Xeon at 2.00 GHz, 24 GB), on 2026-12-20, where the same work takes longer than on the development machine above (the CI sample 2113 to 2857 s in the CI runs below against 2007 s in CI run 056dba1). Each CI run is ``bash .ci/run`` on a clean clone of the commit with an empty HOME of its own, under ``taskset -c 0,1``:

- CI run b75b4a5 idle: commit b75b4a5, the other six cores idle but for editing and under a minute of unit tests on core 7. It was the first run after the machine started.
- CI run b75b4a5 busy: commit b75b4a5, while a second clean clone of the same commit ran the same script under ``taskset -c 2,3``, the other four cores idle. The second run's figures are given beside it.
- CI run df97012 idle: the same for commit df97012, which adds ``patch`` to the tools that ``.ci/run`` installs to commit d852da9, the first commit with the shared cache, with the other six cores idle.
- CI run 90e413f busy: the busy pair for commit 90e413f, which changes only comments and the README from df97012. A first busy pair of df97012 was stopped part way through its sample build when the session that started it ended, and gave no figures.
- CI run c67f3a5 idle: commit c67f3a5, which adds liberty-parser's version and a helper of the kit reader to the kit grids' key, with the other six cores idle.
- The trial run of commit d852da9: the same script under ``taskset -c 0,1`` while the release build and the release run held cores 2 to 7.
- The pytest profile: ``pytest --durations=60`` of the working tree that became commit d852da9, before its kit grids moved to the cache folder, in a build folder and an empty cache of its own, under ``taskset -c 0,1`` beside the release build.
- The release build and the release run of 2026-12-20 (section "Release run").
- The extraction timing: ``ivage extract sky130_fd_sc_hd__clkinv_8`` three times under ``taskset -c 5``, each into an empty build folder, from the code of commit f008d5c, on 2026-12-21.

The runs of the issue on the cost of a corner ran on the same machine, on 2026-12-21:

- The benchmarks before are ``make bench BENCH_CORNER=ss_100C_1v60 JOBS=6`` and then the same at tt_025C_1v80, each in a build folder of its own, from a clean clone of commit b75b4a5 under ``taskset -c 2-7``. Cores 0 and 1 meanwhile ran unit tests, three trial arcs at ss_100C_1v60, the window comparison and most of CI run 2b90caa.
- The benchmarks after are the same from a clean clone of commit 1219b3a. CI run 2b90caa's pytest and signoff steps ran on cores 0 and 1 during the first ten minutes of the ss_100C_1v60 benchmark, and then the other cores were idle but for editing.
- The window comparison is the refinement of one a222oi_1 arc at ss_100C_1v60 with the code of commit 2b90caa, once with ``Bench(predict=False)`` and once with predicted windows, two processes on core 1, each with an empty cache.
- The aged build is ``make bench BENCH_CORNER=tt_025C_1v80_nbti_10y_sp50 JOBS=4`` from the clone of commit 1219b3a under ``taskset -c 0-3``, beside the four draws below.
- The draws are ``ivage draw 15 4 CORNER`` from commit 7f4888c (the draw code of commit 1219b3a), each on a core of its own, with ``IVAGE_BUILD`` naming a benchmark's build folder and a cache of its own, so each draw reads that build's library and netlists.
- The replay run of the probe policy is described in section "Probe policy".
- CI run 2b90caa is ``bash .ci/run`` on a clean clone of commit 2b90caa under ``taskset -c 0,1`` with an empty HOME, beside the benchmarks on cores 2 to 7, and with unit tests and the window comparison beside it on cores 0 and 1 during its sample build. It ended SIGNOFF FAIL on the rebuilt check alone, because the committed Liberty samples were older than the new refinement. They were rewritten from its build in commit 7f4888c.
- CI run ae4ed9c idle is ``bash .ci/run`` on a clean clone of commit ae4ed9c under ``taskset -c 0,1`` with an empty HOME, with the other six cores idle but for editing.

Older runs named below: the full build of the extraction issue is ``make -j6`` of the same libraries from commit d993286 (six fa_1 arcs at tt were run again under commit a5ca762), beside the extraction study. CI run d36cbf6 is ``bash .ci/run`` on a clean clone of commit d36cbf6 under ``taskset -c 0,1``, with an empty HOME but for pip's cache of an attempt a minute earlier. The sign-off run of the extraction issue is ``signoff run signoff/written.toml`` on the libraries of its full build; it ended SIGNOFF PASS (liberty 44 of 44, logic 14 of 14, arcs 1446 of 1446, reference 1 of 1).

Fresh corner tt_025C_1v80 and its aged partner
----------------------------------------------

Each arc starts on the kit's grid for its pin pair and is refined by axis until bilinear interpolation agrees with ngspice within 2% or 1 ps at every cell centre, in at most three rounds. Every arc of the six cells passed at both corners (build after). The CPU time is the sum of ``cpu_s`` over the cell's arc files, the ngspice sessions included.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Points per arc, fresh (least, mean, most)
     - Tables, fresh
     - CPU, fresh
     - Points per arc, aged (least, mean, most)
     - CPU, aged
   * - clkinv_8
     - 1
     - 555
     - 16 x 16
     - 204 s
     - 580
     - 241 s
   * - nor3_4
     - 3
     - 337, 359, 403
     - 13 x 14 to 15 x 10
     - 426 s
     - 288, 381, 456
     - 428 s
   * - maj3_1
     - 6
     - 133, 141, 150
     - 9 x 7 to 9 x 8
     - 195 s
     - 112, 132, 150
     - see below
   * - mux2i_2
     - 6
     - 85, 259, 338
     - 7 x 7 to 15 x 10
     - 351 s
     - 106, 258, 338
     - see below
   * - fa_1
     - 18
     - 85, 116, 150
     - 7 x 7 to 9 x 8
     - 1226 s
     - 85, 117, 172
     - 1277 s
   * - a222oi_1
     - 54
     - 139, 215, 315
     - 9 x 7 to 14 x 10
     - 1927 s
     - 139, 227, 337
     - see below

The fresh corner took 72 CPU minutes. At the aged corner a second ``make`` was started on a222oi_1, mux2i_2 and maj3_1 beside the first, so 44 a222oi_1 arcs, 6 of mux2i_2 and 4 of maj3_1 ran twice, and the later run read some or all of its points from the other's cache. Their CPU sums undercount, so the aged corner's CPU is given only for the other three cells.

Agreement with the kit
----------------------

signoff's reference check takes the median of the relative error of every delay and slew entry against the kit's own tt_025C_1v80 tables, at our table points. The bound is 10%. ``ivage study --reference`` takes the same medians per cell from signoff's listing (``models/reference.tt_025C_1v80.csv``). Over all rows signoff gives 6.62%, and every cell is within the bound, so all six are written at both corners (sign-off run of the build after, SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Cell
     - Entries
     - Kit median
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - clkinv_8
     - 1024
     - 5.41%
     - +1.3%
     - +1.2%
     - +0.9%
     - +1.6%
   * - nor3_4
     - 1944
     - 6.50%
     - +1.3%
     - +13.5%
     - +7.3%
     - +7.4%
   * - maj3_1
     - 1620
     - 4.49%
     - -1.5%
     - -2.2%
     - +7.0%
     - +4.0%
   * - mux2i_2
     - 2860
     - 8.03%
     - +2.0%
     - +7.9%
     - +7.9%
     - +12.1%
   * - fa_1
     - 4232
     - 5.19%
     - +2.7%
     - -1.3%
     - +9.5%
     - +4.5%
   * - a222oi_1
     - 20916
     - 7.00%
     - -9.5%
     - +4.6%
     - -4.4%
     - +3.8%
   * - all six
     - 32596
     - 6.62%
     -
     -
     -
     -

The entries are our table points, so their number follows refinement. In the extraction issue's build, with both axes split and the older deck options, the medians were 5.73, 8.54, 4.63, 9.11, 5.62 and 7.32% in the order above, 7.01% over all.

The table columns are signed medians of (ours - kit) / kit. Before the extraction was changed (commit c25bff7), nor3_4 missed at 11.99% and was left out, and the other four cells were not built. ``doc/extraction.rst`` compares the netlist variants cell by cell.

The kit's other fresh corners
-----------------------------

Besides tt_025C_1v80 the kit ships Liberty for tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95, and each of its libraries has index grids of its own. For clkinv_8 from A, the kit's tt_025C_1v80 slews run from 0.01 to 1.5 ns and its loads to 1.38 pF, while at ss_100C_1v60 the slews run to 5 ns and the loads to 2.83 pF, and at tt_100C_1v80 and ff_n40C_1v95 the slews are those of tt_025C_1v80 and the loads end at 1.29 and 1.77 pF. Earlier builds started every corner on the tt_025C_1v80 grid, the benchmark of 2026-12-20 at ss_100C_1v60 included.

The rule, fixed before any corner was built on it: each arc starts on the kit's grid for its pin pair in the kit library of its corner's operating point, so that its tables span the slews and loads that the kit itself finds at that corner, and an aged corner takes the grid of its fresh partner, so that the two libraries of a pair start from the same points. The units, the delay and slew thresholds and the slew derate come from the same library (the four kit libraries agree on them). Pin capacitance is measured at the middle slew of that grid. The kit ships no library at tt_125C_1v80, tt_n40C_1v80 and tt_150C_1v80 (the aging check characterises clkinv_8 at the first two). A tt corner at 1.80 V that the kit does not ship takes the grid of tt_025C_1v80, because the kit's two tt libraries at 1.80 V share their slew axes and their loads differ by at most 7.0% over the six cells' pin pairs (both read from the kit's two Liberty files). Any other corner the kit does not ship stops with an error naming the missing file. Refinement, its bound and the transient options are those of tt_025C_1v80.

The release build is ``make -k -j7`` of the five corners built so far (tt_025C_1v80, its aged partner and the three corners of this section) from the working tree that became commit b31793e, on 2026-12-20, beside a pytest run, the benchmark of commit b31793e and two signoff runs on the same eight cores, so its CPU times carry that load. The rule for corners that the kit does not ship was added while it ran, and none of its corners uses it. Its ss_100C_1v60 and ff_n40C_1v95 libraries were merged again afterwards, with the cells that miss left out (``LEFT_OUT_CORNER`` in the Makefile). Its arc folder and cache were empty but for the points of a first start on the old grid, stopped after a few minutes, which share a handful of points of seven tt_100C_1v80 arcs. Every one of the 88 arcs passed refinement at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points per arc (mean, most)
     - Arcs after 0, 1, 2, 3 rounds
     - Points that needed a longer window
     - Arc CPU
   * - tt_025C_1v80
     - 201.6, 555
     - 7, 40, 41, 0
     - 8.0%
     - 105.4 min
   * - tt_025C_1v80_nbti_10y_sp50
     - 209.2, 580
     - 6, 33, 49, 0
     - 10.8%
     - 102.9 min
   * - tt_100C_1v80
     - 202.1, 477
     - 7, 40, 40, 1
     - 7.7%
     - 93.9 min
   * - ss_100C_1v60
     - 320.2, 691
     - 0, 20, 68, 0
     - 38.0%
     - 172.0 min
   * - ff_n40C_1v95
     - 295.5, 630
     - 2, 23, 63, 0
     - 6.5%
     - 133.5 min

tt_025C_1v80 gave the same points per arc as the build after, where it took 72 CPU minutes with fewer jobs beside it. The ss_100C_1v60 grid is the widest, and its slow points outgrow their first window most often.

signoff's arcs check passed 2892 of 2892 items over all six cells at the four kit corners (characterised run, below), so signoff's own ngspice runs of the same netlists agree with every written and every left-out table, within 5% or 2 ps, at the points that it checks (a grid point, a point between grid points and any sharp bend of each table). The misses below are therefore between the kit's tables and the kit's models as run on our extracted netlists, not between our tables and ngspice.

Agreement with the kit at the four kit corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characterised run is ``signoff run signoff/characterised.toml --only liberty,logic,arcs,reference`` on the release build, on 2026-12-20. That configuration reads every cell's own library at the four kit corners, so it judges the cells that are left out of a written library as well. It passed liberty 88 of 88, logic 28 of 28 and arcs 2892 of 2892, and its reference check failed only at ff_n40C_1v95 (SIGNOFF FAIL, as expected with the five left-out cells in it). ``ivage study --reference`` gives each cell's median from signoff's listings (``models/reference.CORNER.csv``). A cell above the bound of 10% at a corner is left out of that corner's library and has a ``cells:CELL/CORNER`` row in ``signoff/pending``; such entries are marked "left out".

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - tt_100C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - clkinv_8
     - 5.41%
     - 5.41%
     - 9.34%
     - 8.44%
   * - nor3_4
     - 6.50%
     - 5.42%
     - 9.56%
     - 12.84% (left out)
   * - maj3_1
     - 4.49%
     - 4.78%
     - 13.55% (left out)
     - 12.47% (left out)
   * - mux2i_2
     - 8.03%
     - 7.30%
     - 10.08% (left out)
     - 14.98% (left out)
   * - fa_1
     - 5.19%
     - 4.85%
     - 12.87% (left out)
     - 19.51% (left out)
   * - a222oi_1
     - 7.00%
     - 6.27%
     - 9.28%
     - 28.19% (left out)
   * - all six, as signoff gives it
     - 6.62%
     - 6.02%
     - 9.85%
     - 22.18%

The tt_025C_1v80 column equals that of the build after, whose points per arc the release build also gave. At tt_100C_1v80 every cell is within the bound, and all six are written. At ss_100C_1v60 signoff's median over all entries, 9.85%, is within the bound, because a222oi_1 holds 36596 of the 51972 entries, but maj3_1, mux2i_2 and fa_1 each miss, so the written ss_100C_1v60 library holds clkinv_8, nor3_4 and a222oi_1. At ff_n40C_1v95 only clkinv_8 is within the bound, and it is the only cell written there.

The signed medians, (ours - kit) / kit, show a pattern by process corner:

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - clkinv_8
     - tt_100C_1v80
     - -0.2%
     - -1.0%
     - -1.2%
     - -0.6%
   * - nor3_4
     - tt_100C_1v80
     - +0.4%
     - +11.6%
     - +5.6%
     - +6.5%
   * - maj3_1
     - tt_100C_1v80
     - -2.0%
     - -3.2%
     - +6.4%
     - +4.7%
   * - mux2i_2
     - tt_100C_1v80
     - +0.8%
     - +6.5%
     - +6.2%
     - +11.6%
   * - fa_1
     - tt_100C_1v80
     - +2.3%
     - -1.9%
     - +8.8%
     - +3.7%
   * - a222oi_1
     - tt_100C_1v80
     - -10.0%
     - +3.6%
     - -4.7%
     - +3.1%
   * - clkinv_8
     - ss_100C_1v60
     - -4.8%
     - -8.8%
     - -9.0%
     - -2.4%
   * - nor3_4
     - ss_100C_1v60
     - -9.6%
     - -11.0%
     - -7.8%
     - -1.6%
   * - maj3_1
     - ss_100C_1v60
     - -13.2%
     - -18.7%
     - -8.7%
     - -15.2%
   * - mux2i_2
     - ss_100C_1v60
     - -8.7%
     - -16.0%
     - -5.7%
     - -6.0%
   * - fa_1
     - ss_100C_1v60
     - -10.4%
     - -18.6%
     - -5.3%
     - -15.9%
   * - a222oi_1
     - ss_100C_1v60
     - -15.1%
     - -8.1%
     - -12.1%
     - -4.3%
   * - clkinv_8
     - ff_n40C_1v95
     - +7.6%
     - +7.1%
     - +10.9%
     - +0.1%
   * - nor3_4
     - ff_n40C_1v95
     - +10.0%
     - +51.2%
     - +18.3%
     - +6.2%
   * - maj3_1
     - ff_n40C_1v95
     - +22.6%
     - +7.1%
     - +24.3%
     - +5.4%
   * - mux2i_2
     - ff_n40C_1v95
     - +12.9%
     - +38.1%
     - +14.0%
     - +10.6%
   * - fa_1
     - ff_n40C_1v95
     - +21.6%
     - +12.6%
     - +27.5%
     - +8.7%
   * - a222oi_1
     - ff_n40C_1v95
     - +36.8%
     - +19.3%
     - +50.3%
     - +9.7%

At tt_100C_1v80 the signs and sizes follow those of tt_025C_1v80. At ss_100C_1v60 every table of every cell is faster than the kit's, and at ff_n40C_1v95 every table is slower than the kit's, so the kit's tables lie further apart between its slow and fast corners than our netlists do under the kit's ss and ff model sections. The arcs check above rules out our own tables as the cause, since signoff's own ngspice runs agree with them at every corner. We have not found the cause. The library header of the kit's ff_n40C_1v95 Liberty names no model release and no parasitic corner (it gives the operating conditions, units and a ramp driver model), and no variant was tried against the kit's tables here: a change chosen because it moves the median would be a choice made after seeing the result.


Release run
~~~~~~~~~~~

``make release`` builds the five corners built so far and runs four signoff configurations in turn: ``release_ss_100C_1v60.toml`` and ``release_ff_n40C_1v95.toml`` (each corner with the cells written there, since signoff judges every listed cell at every listed corner), ``written.toml`` and ``release.toml``. signoff 1.6c reads the locked open-list row ``release:signoff`` as a check of ``release.toml`` and stops every run of that file with SIGNOFF ERROR before any check runs, so ``written.toml``, which includes ``release.toml`` and adds nothing, runs the same corners, cells and faults under a name that the row does not match (``tool:release_key`` in ``signoff/pending``).

The release run, on the release build:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Corners and cells
     - Verdict and checks
   * - release_ss_100C_1v60
     - ss_100C_1v60: clkinv_8, nor3_4, a222oi_1
     - SIGNOFF PASS: lock 2 of 2, liberty 13 of 13, logic 3 of 3, arcs 474 of 474, reference 1 of 1
   * - release_ff_n40C_1v95
     - ff_n40C_1v95: clkinv_8
     - SIGNOFF PASS: lock 2 of 2, liberty 7 of 7, logic 1 of 1, arcs 9 of 9, reference 1 of 1
   * - written (release.toml under a second name)
     - tt_025C_1v80, tt_025C_1v80_nbti_10y_sp50 and tt_100C_1v80: all six cells; the five faults
     - SIGNOFF PASS: lock 2 of 2, liberty 66 of 66, logic 21 of 21, arcs 2169 of 2169, reference 2 of 2 (6.62% and 6.02%), faults 5 of 5 in 749 s
   * - release
     - the same as written
     - SIGNOFF ERROR: "signoff/pending: release:signoff must name one check of this configuration"

So ``make release`` ended with exit code 2 at its last step. Every check of every written cell at the five corners passed. The faults copy the project with its build folder, which held 1.4 GB in about 133,000 files after the release build, and took 749 s in all.

The row ``release:signoff`` was ours, and signoff did what its help says with it: a pending key that begins with a configuration's name is read as a check of that configuration. The row is now ``cut:release``, ``written.toml`` is gone, and ``make release`` runs the two per-corner configurations and then ``release.toml`` itself. The release run of 2026-12-20 is ``signoff run signoff/release.toml`` on the build of its three corners (release build of 2026-12-20, below), with ``IVAGE_CACHE`` set to that build's cache as ``make release`` sets it. It ran whole and ended SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Items
     - Time
   * - lock
     - 2 of 2
     - 0 s
   * - liberty
     - 66 of 66
     - 4 s
   * - logic
     - 21 of 21
     - 18 s
   * - reference
     - 2 of 2: kit median 6.62% at tt_025C_1v80 and 6.02% at tt_100C_1v80 (mux2i_2 furthest, at 8.03% and 7.30%); the aged corner carries ``unlike_kit``
     - 33 s
   * - arcs
     - 2169 of 2169
     - 41 s
   * - faults
     - 5 of 5
     - 458 s
   * - rebuilt, spec, goals
     - not applicable (none listed)
     -

The per-corner configurations were not run again, because ss_100C_1v60 and ff_n40C_1v95 were not built on this machine; their last verdicts are those of the table above. The release itself is not cut (``cut:release``): 14 of the 19 corners are not built yet, and the open list holds other rows.

The release build of 2026-12-20 is ``make -k -j6`` of tt_025C_1v80, tt_025C_1v80_nbti_10y_sp50 and tt_100C_1v80, all six cells, under ``taskset -c 2-7`` on the machine of this issue's CI runs (section "CI time on two cores"), from an empty cache and the working tree that became commit d852da9. The kit grids' cache moved from the build folder to the cache folder while it ran, which changes no value. A pytest run and the trial CI run held the other two cores. Every arc passed refinement.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU minutes, 88 arcs
     - Points per arc, mean
   * - tt_025C_1v80
     - 98.9
     - 201.6
   * - tt_025C_1v80_nbti_10y_sp50
     - 110.4
     - 209.2
   * - tt_100C_1v80
     - 94.0
     - 202.1

The points per arc at tt_025C_1v80 equal those of the build after, and the CPU is 37% above its 72 CPU minutes, because this machine is slower per core and six jobs ran at once.

Aged corner tt_025C_1v80_nbti_10y_sp50
--------------------------------------

Ten years of NBTI stress at 25 C and 1.80 V, every input high half of the time. ``doc/stress_model.rst`` states the model. Every PMOS of clkinv_8 sees Vgs = -1.80 V when A is low and 0 V when it is high, so each of the 12 gets the same shift (full build of the extraction issue, ``build/stress/tt_025C_1v80_nbti_10y_sp50/sky130_fd_sc_hd__clkinv_8.csv``):

.. list-table::
   :header-rows: 1

   * - Devices
     - Duty
     - Stress bias
     - Bias factor
     - dVth
   * - X1, X4, X5, X6, X8, X10, X11, X13, X14, X16, X17, X18
     - 0.5
     - 1.80 V
     - 1
     - 79.74 mV

The aged minus fresh delay over the kit's 7 x 7 grid points, in ps, from the arc tables of the full build of the extraction issue.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Edge
     - Smallest
     - Median
     - Largest
   * - clkinv_8
     - A_Y
     - rise
     - 1.66
     - 20.89
     - 164.89
   * - clkinv_8
     - A_Y
     - fall
     - -24.55
     - -0.28
     - 0.03
   * - nor3_4
     - A_Y__B0_C0
     - rise
     - 12.97
     - 45.11
     - 214.14
   * - nor3_4
     - A_Y__B0_C0
     - fall
     - -11.87
     - -0.75
     - -0.28
   * - nor3_4
     - C_Y__A0_B0
     - rise
     - 9.13
     - 32.03
     - 160.39
   * - nor3_4
     - C_Y__A0_B0
     - fall
     - -9.67
     - -0.18
     - -0.10

The rise grows with slew and load because the weakened pull-up sets it. The fall gets faster at large slews and small loads, where the weaker PMOS fights the pull-down for less of the input ramp. In nor3_4 the lower PMOS of the stack are stressed less: the A devices get 79.74 mV (duty 0.5), B 74.55 mV (duty 0.375) and C 57.81 mV (duty 0.125).

The aging check (``make check-aging``) runs Stress, Age, Characterise and Write itself for clkinv_8 on the sub-grid of slew indices 1 and 4 and load indices 2 and 5, and compares at the point of largest rise increment (CI run d36cbf6):

.. list-table::
   :header-rows: 1

   * - Corner
     - abs(Vth0)
     - dVth, hand
     - dVth, ivage
     - Rise increment, Liberty
     - Rise increment, second deck
     - Fall increment, Liberty
   * - tt_025C_1v80_nbti_10y_sp50
     - 0.8717 V
     - 79.74 mV
     - 79.74 mV
     - 41.15 ps
     - 41.17 ps
     - -0.19 ps
   * - tt_125C_1v80_nbti_10y_sp50
     - 0.6585 V
     - 158.08 mV
     - 158.08 mV
     - 69.51 ps
     - 69.61 ps
     - -0.79 ps
   * - tt_n40C_1v80_nbti_10y_sp50
     - 1.0135 V
     - 37.31 mV
     - 37.31 mV
     - 22.17 ps
     - 22.15 ps
     - -0.07 ps
   * - ss_100C_1v60_nbti_10y_sp50
     - 0.7913 V
     - 87.27 mV
     - 87.27 mV
     -
     -
     -

signoff plants the five faults of ``tests/faults/`` in copies of the project, and the aging check caught each one (CI run d36cbf6, faults 5 of 5).

Cost
----

The cost of a transient point and of a library load was measured with whole ngspice processes on the deck of clkinv_8 A_Y at the kit's 49 grid points, against the same deck with no points and one operating point. Each figure is the median of three runs after one warm-up, on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - library load (deck with no points)
     - 1.70 s
   * - 49 points, two edges each
     - 7.60 s
   * - one transient point
     - 0.12 s

On the development machine of the newer runs the same measurement, with whole ngspice processes on the decks of the extraction study at the kit's 49 grid points, gave the figures below (medians of three runs after one warm-up, one run for fa_1, on 2026-12-20, with the machine otherwise idle).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - library load (deck with one operating point)
     - 7.24 s
   * - clkinv_8 A_Y, 49 points
     - 23.2 s
   * - one clkinv_8 transient point
     - 0.33 s
   * - fa_1 A_COUT__B0_CIN1, 49 points
     - 29.1 s
   * - one fa_1 transient point
     - 0.45 s

A fa_1 point in one run costs only 1.4 times a clkinv_8 point, yet in the full build a fa_1 point cost two to three times as much as the others. The run folders show why: in fa_1 a ``.measure`` fails at some point of the first attempt, and the runner then runs the whole batch again with doubled stop times, for instance all 85 grid and centre points of A_COUT__B0_CIN1.

Refinement by axis
------------------

After the grid and its cell centres, a centre that misses runs the four midpoints of its cell's edges in the same session. A slew row is added where a midpoint along the slew axis misses, a load column where one along the load axis misses, and both where only the centre does. One round adds one level and runs its new rows, columns and centres together. The table gives points per arc at tt_025C_1v80 before (build before, both axes split at every missed centre) and after (build after).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Points per arc before (least, mean, most)
     - Tables before
     - Points per arc after (least, mean, most)
     - Tables after
   * - clkinv_8
     - 1
     - 615
     - 17 x 17
     - 555
     - 16 x 16
   * - nor3_4
     - 3
     - 275, 415, 628
     - 11 x 13 to 13 x 22
     - 337, 359, 403
     - 13 x 14 to 15 x 10
   * - maj3_1
     - 6
     - 199, 199, 199
     - 9 x 11
     - 133, 141, 150
     - 9 x 7 to 9 x 8
   * - mux2i_2
     - 6
     - 85, 237, 275
     - 7 x 7 to 11 x 13
     - 85, 259, 338
     - 7 x 7 to 15 x 10
   * - fa_1
     - 18
     - 85, 165, 299
     - 7 x 7 to 9 x 15
     - 85, 116, 150
     - 7 x 7 to 9 x 8
   * - a222oi_1
     - 54
     - 237, 259, 275
     - 9 x 13 to 11 x 13
     - 139, 215, 315
     - 9 x 7 to 14 x 10
   * - all 88 arcs, mean
     -
     - 243.5
     -
     - 201.6
     -

The mean fell by a sixth, and the plan's goal of at most 150 points per arc is still missed (``bench:corner``). Of the 88 arcs, 7 passed on the kit's grid, 21 grew slew rows only and 60 grew both rows and columns. None needed a third round (40 took one and 41 two). The plan expected most arcs to gain slew rows only, and at tt_025C_1v80 most still gain load columns as well. The table below lists every arc (``doc/points_tt_025C_1v80.csv``, written by ``ivage bench tt_025C_1v80 --compare`` from the two builds).

.. csv-table:: Points and table shape of every arc at tt_025C_1v80, before and after
   :file: points_tt_025C_1v80.csv
   :header-rows: 2

Probe policy
------------

Until this change every centre of every grid cell was run, 36 of the 85 points of a 7 x 7 table that needs no split. Now the probes are picked from an estimate of the interpolation error. Linear interpolation at the middle of an interval of width h errs by about h^2 f''/8, where f'' is the larger, in magnitude, of the second differences at the interval's two nodes along that grid line. An edge midpoint runs where its own axis's estimate exceeds a fraction of the miss bound (2% or 1 ps), and a centre runs where the sum of the two axes' estimates does. The cells at the smallest slew or load always run their centre. The policy is the fraction and whether a cell whose edge midpoints run also runs its centre.

The policy is chosen by the rule below, which was written and committed before the replay that applies it was run.

- The build is the tt_025C_1v80 build of the release build of 2026-12-20 (the working tree that became commit d852da9, whose refinement ran every centre of every round and the four edge midpoints of every cell whose centre missed). ``ivage probes tt_025C_1v80 CELL...`` replays its refinement of every arc from its cache, with the fixed first window of that code and no simulation, and records each round's grid, its tables, the cells whose centre missed and which of their edge midpoints missed. A point that is not in the cache stops the replay.
- The candidates are the fractions 0.05 to 1.00 in steps of 0.05, each with and without centres in the cells whose edge midpoints run, 40 in all.
- A candidate catches a missed cell of a round when, on that round's grid, it runs that cell's centre, or one of that cell's edge midpoints that missed.
- Its cost is the number of points it would run over every round of the 88 arcs: the grid points, its probes, and the four edge midpoints of each missed cell that it catches.
- The policy is the cheapest candidate that catches every missed cell. A tie goes to the larger fraction, and then to running centres. If no candidate catches every missed cell, the rule takes the cheapest of those that miss the fewest, and those cells are listed here.

The replay run of 2026-12-21 is ``ivage probes tt_025C_1v80`` on the six cells and then ``ivage probes tt_025C_1v80 --report``, from the working tree that became commit 2b90caa, which sets the policy, with ``IVAGE_BUILD`` and ``IVAGE_CACHE`` naming that release build and its cache. Every point of the 88 arcs came from the cache. Over their rounds 1191 grid cells had a centre that missed. Every candidate up to a fraction of 0.80 caught all of them, and from 0.85 on one to five were left. The rule therefore chose a fraction of 0.80 without centres in the cells whose edge midpoints run, at 149.0 points per arc against 149.9 with those centres. The build itself, with every centre, ran 201.6. The table below is the report (``doc/probe_policy_tt_025C_1v80.csv``, written by the same command).

.. csv-table:: Candidate probe policies over the replayed tt_025C_1v80 build
   :file: probe_policy_tt_025C_1v80.csv
   :header-rows: 2

These points per arc assume the splits of the build that was replayed. The new refinement also splits where an edge midpoint misses while its centre does not, which that build never ran, so a build with the policy can need more.

The replay cannot show a saddle, where the two axes' errors cancel at the centre, because that build ran edge midpoints only where a centre missed. A saddle surface built from finding F2 of the design review is a test instead (``tests/test_refine.py``). The chosen policy is measured at ss_100C_1v60 and tt_025C_1v80_nbti_10y_sp50, which did not choose it, with the random draw.

One session per arc
-------------------

Each arc now runs one ``ngspice -p`` session fed through a pipe. The session loads the model library once and then runs one block of commands per point, so refinement rounds and retries reuse the loaded circuit. Every block is cached under the hash of the circuit, the files that it reads and the block's own text, so a cached arc never starts ngspice. A point whose measure fails or whose output does not settle runs again alone with a doubled window, where the old runner ran the whole batch again. The figures below come from the arc files of the build after at tt_025C_1v80 (``load_cpu_s``, ``session_cpu_s``, ``blocks`` and ``retried``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Library load, mean per arc
     - CPU per point
     - Points that needed a longer window
     - CPU per point before (arc CPU over points, loads included)
   * - clkinv_8
     - 6.30 s
     - 0.36 s
     - 0.0%
     - 0.44 s
   * - nor3_4
     - 6.82 s
     - 0.36 s
     - 2.7%
     - 0.70 s
   * - maj3_1
     - 6.53 s
     - 0.17 s
     - 4.8%
     - 0.61 s
   * - mux2i_2
     - 5.62 s
     - 0.20 s
     - 2.5%
     - 0.50 s
   * - fa_1
     - 6.30 s
     - 0.48 s
     - 11.1%
     - 1.62 s
   * - a222oi_1
     - 6.50 s
     - 0.12 s
     - 9.2%
     - 0.34 s

CPU per point is the session's CPU less its load, over the points it ran (retries counted as points). Over the corner 8.0% of the points needed a longer window at tt_025C_1v80 and 27.3% at ss_100C_1v60 (benchmark), where the slower cells outgrow the first window more often. The last column is the build before, where a fa_1 point cost two to five times as much as a point of the other cells. The cause was the old runner: a single failed ``.measure`` in fa_1 ran the whole batch again with doubled stop times, for instance all 85 grid and centre points of A_COUT__B0_CIN1. With a retry per point, a fa_1 point costs 1.3 times a clkinv_8 point, close to the ratio of their sizes (28 devices against 20).

Transient options
-----------------

The decks take their transient options from one place, ``TRANSIENT`` in ``ivage/char.py``, which the capacitance decks share. The options study runs, for each cell, the first arc of its States file on the smallest, middle and largest slew and load of the kit's grid (3 x 3 points), once with a tight reference (``method=gear reltol=1e-6 abstol=1e-15 vntol=1e-7 trtol=1``, largest step 1 ps and a hundredth of the ramp) and once with each candidate, each without the cache. The margin is a tenth of signoff's bound, 0.5% or 0.2 ps whichever is larger, and the study keeps the cheapest candidate, by the sum of CPU per point over the six cells, whose delays and slews all stay within it. "ngspice's step" leaves the largest step at ngspice's own bound, a fiftieth of the run, and "our step" holds it to 20 ps and a tenth of the input ramp, as the deck of the extraction issue did.

Each entry gives the worst error as a share of the margin, then the same in ps and in percent, and the CPU per point (options study, six processes at once, so the CPU figures carry that load).

.. list-table::
   :header-rows: 1

   * - Candidate
     - clkinv_8
     - nor3_4
     - maj3_1
     - mux2i_2
     - fa_1
     - a222oi_1
   * - defaults (``no options``, ngspice's step)
     - 246.19 (191.97 ps, 123.10%), 0.10 s
     - 231.08 (207.18 ps, 115.54%), 0.09 s
     - 567.64 (148.97 ps, 283.82%), 0.05 s
     - 159.21 (163.69 ps, 79.60%), 0.06 s
     - 541.61 (151.94 ps, 270.80%), 0.16 s
     - 83.20 (119.87 ps, 41.60%), 0.04 s
   * - gear (``method=gear``, ngspice's step)
     - 365.84 (76.15 ps, 182.92%), 0.12 s
     - 218.98 (196.33 ps, 109.49%), 0.09 s
     - 550.64 (144.51 ps, 275.32%), 0.05 s
     - 179.24 (184.28 ps, 89.62%), 0.06 s
     - 655.90 (221.15 ps, 327.95%), 0.10 s
     - 111.17 (160.16 ps, 55.59%), 0.04 s
   * - gear, reltol 1e-4 (``method=gear reltol=1e-4``, ngspice's step)
     - 42.65 (8.88 ps, 21.32%), 0.09 s
     - 46.86 (23.29 ps, 23.43%), 0.18 s
     - 153.92 (49.78 ps, 76.96%), 0.08 s
     - 37.09 (38.13 ps, 18.55%), 0.09 s
     - 83.73 (23.49 ps, 41.86%), 0.12 s
     - 52.09 (75.04 ps, 26.04%), 0.05 s
   * - gear, reltol 1e-4, trtol 1 (``method=gear reltol=1e-4 trtol=1``, ngspice's step)
     - 5.00 (3.90 ps, 2.50%), 0.14 s
     - 8.06 (4.00 ps, 4.03%), 0.14 s
     - 11.84 (3.11 ps, 5.92%), 0.07 s
     - 7.40 (1.86 ps, 3.70%), 0.09 s
     - 13.92 (3.87 ps, 6.96%), 0.22 s
     - 8.68 (10.48 ps, 4.34%), 0.06 s
   * - trap, reltol 1e-4, trtol 1 (``reltol=1e-4 trtol=1``, ngspice's step)
     - 6.06 (4.54 ps, 3.03%), 0.15 s
     - 14.31 (2.87 ps, 7.16%), 0.12 s
     - 13.24 (3.29 ps, 6.62%), 0.06 s
     - 9.82 (10.10 ps, 4.91%), 0.08 s
     - 17.94 (4.98 ps, 8.97%), 0.19 s
     - 16.07 (19.39 ps, 8.03%), 0.05 s
   * - gear, reltol 1e-4, trtol 0.15 (``method=gear reltol=1e-4 trtol=0.15``, ngspice's step)
     - 1.29 (1.01 ps, 0.64%), 0.16 s
     - 2.59 (2.33 ps, 1.30%), 0.24 s
     - 2.82 (0.74 ps, 1.41%), 0.12 s
     - 1.68 (1.73 ps, 0.84%), 0.11 s
     - 3.38 (0.95 ps, 1.69%), 0.29 s
     - 1.90 (2.30 ps, 0.95%), 0.07 s
   * - gear, reltol 1e-5 (``method=gear reltol=1e-5``, ngspice's step)
     - 5.49 (1.10 ps, 3.47%), 0.13 s
     - 6.29 (1.26 ps, 3.15%), 0.19 s
     - 10.91 (2.86 ps, 5.46%), 0.08 s
     - 4.55 (1.14 ps, 2.28%), 0.13 s
     - 9.77 (2.74 ps, 4.88%), 0.30 s
     - 6.18 (7.45 ps, 3.09%), 0.08 s
   * - gear, reltol 1e-5, trtol 1 (``method=gear reltol=1e-5 trtol=1``, ngspice's step)
     - 1.44 (0.29 ps, 0.91%), 0.26 s
     - 1.70 (0.84 ps, 0.85%), 0.25 s
     - 2.61 (0.68 ps, 1.30%), 0.10 s
     - 1.32 (0.33 ps, 0.66%), 0.14 s
     - 2.78 (0.78 ps, 1.39%), 0.27 s
     - 1.48 (2.13 ps, 0.74%), 0.08 s
   * - gear, reltol 1e-5, trtol 0.15 (``method=gear reltol=1e-5 trtol=0.15``, ngspice's step)
     - 0.39 (0.31 ps, 0.20%), 0.27 s
     - 0.54 (0.48 ps, 0.27%), 0.36 s
     - 0.64 (0.21 ps, 0.32%), 0.15 s
     - 0.46 (0.47 ps, 0.23%), 0.19 s
     - 0.73 (0.20 ps, 0.36%), 0.46 s
     - 0.58 (0.70 ps, 0.29%), 0.11 s
   * - gear, reltol 1e-5, trtol 0.05 (``method=gear reltol=1e-5 trtol=0.05``, ngspice's step)
     - 0.18 (0.14 ps, 0.09%), 0.36 s
     - 0.26 (0.23 ps, 0.13%), 0.38 s
     - 0.43 (0.11 ps, 0.21%), 0.26 s
     - 0.18 (0.18 ps, 0.09%), 0.35 s
     - 0.38 (0.11 ps, 0.19%), 0.56 s
     - 0.28 (0.33 ps, 0.14%), 0.14 s
   * - gear, reltol 1e-6, trtol 1 (``method=gear reltol=1e-6 trtol=1``, ngspice's step)
     - 0.30 (0.24 ps, 0.15%), 0.41 s
     - 0.40 (0.36 ps, 0.20%), 0.44 s
     - 0.74 (0.19 ps, 0.37%), 0.17 s
     - 0.39 (0.40 ps, 0.19%), 0.22 s
     - 0.60 (0.17 ps, 0.30%), 0.62 s
     - 0.46 (0.56 ps, 0.23%), 0.13 s
   * - gear, reltol 1e-4, trtol 0.15, step 20 ps and ramp / 10 (``method=gear reltol=1e-4 trtol=0.15``, our step)
     - 1.49 (1.16 ps, 0.75%), 0.64 s
     - 0.94 (0.19 ps, 0.47%), 0.64 s
     - 3.16 (0.83 ps, 1.58%), 0.40 s
     - 1.19 (0.30 ps, 0.59%), 0.52 s
     - 3.49 (0.98 ps, 1.74%), 0.96 s
     - 1.34 (0.45 ps, 0.67%), 0.25 s
   * - gear, reltol 1e-5, trtol 0.15, step 20 ps and ramp / 10 (``method=gear reltol=1e-5 trtol=0.15``, our step)
     - 0.32 (0.25 ps, 0.16%), 0.72 s
     - 0.50 (0.45 ps, 0.25%), 0.73 s
     - 0.87 (0.23 ps, 0.44%), 0.37 s
     - 0.42 (0.43 ps, 0.21%), 0.54 s
     - 0.63 (0.18 ps, 0.32%), 0.97 s
     - 0.41 (0.50 ps, 0.21%), 0.35 s
   * - gear, reltol 1e-5, trtol 0.05, step 20 ps and ramp / 10 (``method=gear reltol=1e-5 trtol=0.05``, our step)
     - 0.19 (0.15 ps, 0.10%), 0.79 s
     - 0.24 (0.22 ps, 0.12%), 0.99 s
     - 0.47 (0.12 ps, 0.23%), 0.38 s
     - 0.17 (0.18 ps, 0.09%), 0.50 s
     - 0.40 (0.11 ps, 0.20%), 1.21 s
     - 0.21 (0.26 ps, 0.11%), 0.35 s

The chosen set is ``method=gear reltol=1e-5 trtol=0.15`` with ngspice's own step bound. Its worst error is 0.73 of the margin (fa_1). The deck of the extraction issue (``reltol=1e-4 trtol=0.15`` with our step) misses the margin on five cells, by up to 3.5 times (fa_1). A first run of the study held the largest step at our bound for every candidate, and there chose ``reltol=1e-5 trtol=0.15`` as well, at two to three times the CPU per point. The step bound of a tenth of the input ramp was most of the cost, because it holds the smallest slews to steps of about a picosecond over the whole transient. A point that is run again with a doubled window also doubles ngspice's step bound. The study's points include such a retry in five of the six cells, and each stayed within the margin.

Benchmark
---------

``make bench`` builds one fresh corner of all six cells, 88 arcs with their capacitance and the merged library, from an empty cache in ``build/bench``, and prints the CPU time per cell and for the whole run, and the points per arc. It is a benchmark, not a timed test. At ss_100C_1v60 (benchmark of 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Points per arc (least, mean, most)
     - Tables
     - Arc CPU
     - Library loads
     - Points that needed a longer window
   * - clkinv_8
     - 1
     - 544
     - 18 x 14
     - 210 s
     - 6 s
     - 0.0%
   * - nor3_4
     - 3
     - 218, 267, 293
     - 11 x 9 to 13 x 10
     - 334 s
     - 20 s
     - 10.5%
   * - maj3_1
     - 6
     - 108, 112, 127
     - 8 x 7 to 8 x 8
     - 187 s
     - 43 s
     - 19.1%
   * - mux2i_2
     - 6
     - 85, 220, 292
     - 7 x 7 to 13 x 10
     - 326 s
     - 38 s
     - 8.3%
   * - fa_1
     - 18
     - 85, 96, 142
     - 7 x 7 to 8 x 9
     - 1255 s
     - 120 s
     - 32.8%
   * - a222oi_1
     - 54
     - 129, 171, 251
     - 8 x 8 to 12 x 9
     - 1797 s
     - 329 s
     - 32.7%

The whole run took 72.1 CPU minutes (68.5 in the arcs, the rest in extraction, States, capacitance and Liberty) and 1456 s of wall time on three cores, with a mean of 162.6 points per arc. Both of the plan's goals are missed: 72.1 against at most 50 CPU minutes, and 162.6 against at most 150 points per arc (``bench:corner``). The figure before is the tt_025C_1v80 build of the extraction issue, 3.7 CPU hours for the same 88 arcs, and 202 CPU minutes in the build before, so a corner now costs about a third. The library loads alone are 9.3 CPU minutes of the 72, and a222oi_1's 54 arcs are 30.

Each corner now starts on the kit's grid at its own operating point (section "The kit's other fresh corners"), and at ss_100C_1v60 that grid runs the slews to 5 ns, 3.3 times as far as tt_025C_1v80's, and the largest loads are 2.0 to 2.3 times those of tt_025C_1v80, over the six cells' pin pairs (read from the kit's Liberty files). The benchmark of commit b31793e is ``make bench JOBS=4`` from commit b31793e, on 2026-12-20, while the release build ran seven jobs and two signoff runs ran beside it on the same eight cores, so its CPU times carry that load:

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Points per arc (least, mean, most)
     - Tables
     - Arc CPU
     - Library loads
     - Points that needed a longer window
   * - clkinv_8
     - 1
     - 691
     - 18 x 18
     - 359 s
     - 10 s
     - 14.8%
   * - nor3_4
     - 3
     - 490, 540, 629
     - 16 x 14 to 17 x 17
     - 1056 s
     - 29 s
     - 36.8%
   * - maj3_1
     - 6
     - 137, 166, 220
     - 9 x 7 to 11 x 9
     - 311 s
     - 46 s
     - 27.4%
   * - mux2i_2
     - 6
     - 159, 388, 513
     - 10 x 7 to 15 x 16
     - 840 s
     - 52 s
     - 31.7%
   * - fa_1
     - 18
     - 112, 149, 239
     - 8 x 7 to 11 x 10
     - 2420 s
     - 154 s
     - 32.9%
   * - a222oi_1
     - 54
     - 243, 368, 448
     - 12 x 9 to 15 x 14
     - 5906 s
     - 537 s
     - 40.9%

The whole run took 187.3 CPU minutes (181.5 in the arcs) and 3921 s of wall time on four jobs, with a mean of 320.2 points per arc, so both goals are missed by more than before: 187.3 against at most 50 CPU minutes, and 320.2 against at most 150 points per arc (``bench:corner``). The wider grid costs in three ways. Its cells are wider (the slew steps grow by a factor of 2.8 where tt_025C_1v80's grow by 2.3), so more of them miss and split; every point's window grows with its slew and load; and 38.0% of the points outgrew their first window and ran again, against 27.3% on the tt_025C_1v80 grid. The points per arc equal those of the release build's ss_100C_1v60 to the point, as the build is deterministic.

Predicted windows and estimated probes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two changes cut the cost of a corner. The first window of a point now comes from the nearest point, in the logarithms of slew and load, that the arc's session has already run. That neighbour's output time (the later edge's delay plus three of its transitions) is scaled up by the growth of the fixed formula's slew and load terms between the two points, never down, the new point's input ramp to its threshold is added, and the sum is given half as much again. Only the first point of an arc takes the fixed formula, and a point that still does not settle runs again with its window doubled, as before. No value is filled in. The second change is the probe policy of section "Probe policy".

The prediction alone was measured on one arc, a222oi_1 A1_Y__A21_B10_B20_C10_C20 at ss_100C_1v60, refined with the code of commit 2b90caa once with the fixed formula for every point and once with predicted windows, both from an empty cache and side by side on one core (window comparison of 2026-12-21). The fixed formula ran 215 points in 294 runs and 52.0 s of session CPU, the prediction 214 points in 216 runs and 39.0 s. A run cost 0.14 s either way, so the saving is the retries. The refinement also differs by one point, because a different window moves the values slightly.

``make bench`` before (commit b75b4a5) and after (commit 1219b3a) at ss_100C_1v60, both with ``JOBS=6`` (benchmarks of 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Points per arc before (least, mean, most)
     - after
     - Arc CPU minutes before
     - after
     - Retried before
     - after
   * - a222oi_1
     - 54
     - 243, 367.8, 448
     - 173, 231.0, 281
     - 86.2
     - 39.0
     - 40.9%
     - 0.4%
   * - clkinv_8
     - 1
     - 691, 691.0, 691
     - 418, 418.0, 418
     - 5.1
     - 3.2
     - 14.8%
     - 0.0%
   * - fa_1
     - 18
     - 112, 148.6, 239
     - 102, 137.7, 180
     - 37.5
     - 29.0
     - 32.9%
     - 0.7%
   * - maj3_1
     - 6
     - 137, 166.3, 220
     - 134, 154.0, 185
     - 6.3
     - 6.2
     - 27.4%
     - 0.6%
   * - mux2i_2
     - 6
     - 159, 388.3, 513
     - 123, 244.3, 304
     - 14.2
     - 8.2
     - 31.7%
     - 0.4%
   * - nor3_4
     - 3
     - 490, 539.7, 629
     - 306, 341.3, 383
     - 17.6
     - 8.1
     - 36.8%
     - 0.3%
   * - corner
     - 88
     - 320.2 mean
     - 213.5 mean
     - 166.9 (171.4 whole run)
     - 93.7 (98.3 whole run)
     - 38.0%
     - 0.5%

The whole run took 98.3 CPU minutes after against 171.4 before, and 1050 s of wall time against 1923 s. ngspice ran 18,948 transients against 41,892. Both of the plan's goals are still missed: 98.3 against at most 50 CPU minutes, and 213.5 against at most 150 points per arc (``bench:corner``). The share of points retried fell from 38.0% to 0.5%, under the goal of 2%. The table shapes hardly change (the same range for five of the six cells, and maj3_1's largest grows from 11 x 9 to 12 x 9), so the points saved are probes.

At tt_025C_1v80, the same way:

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Points per arc before (least, mean, most)
     - after
     - Arc CPU minutes before
     - after
     - Retried before
     - after
   * - a222oi_1
     - 54
     - 139, 215.1, 315
     - 117, 156.3, 206
     - 40.7
     - 29.3
     - 9.2%
     - 0.6%
   * - clkinv_8
     - 1
     - 555, 555.0, 555
     - 332, 332.0, 332
     - 4.3
     - 2.4
     - 0.0%
     - 0.0%
   * - fa_1
     - 18
     - 85, 115.9, 150
     - 70, 102.8, 143
     - 27.2
     - 22.4
     - 11.1%
     - 1.0%
   * - maj3_1
     - 6
     - 133, 141.2, 150
     - 102, 118.5, 129
     - 4.8
     - 4.7
     - 4.8%
     - 0.8%
   * - mux2i_2
     - 6
     - 85, 259.3, 338
     - 83, 176.3, 214
     - 9.6
     - 6.4
     - 2.5%
     - 0.6%
   * - nor3_4
     - 3
     - 337, 359.3, 403
     - 222, 238.0, 268
     - 10.5
     - 5.7
     - 2.7%
     - 0.4%
   * - corner
     - 88
     - 201.6 mean
     - 149.0 mean
     - 97.1 (102.4 whole run)
     - 70.8 (75.8 whole run)
     - 8.0%
     - 0.7%

The whole run took 75.8 CPU minutes after against 102.4 before, and 805 s of wall time against 1057 s. The mean of 149.0 points per arc meets the goal of at most 150, as the replay of section "Probe policy" predicted (149.0), and the CPU goal is missed (``bench:corner``). The share of points retried fell from 8.0% to 0.7%. The first point of every fa_1 arc still runs twice, because the fixed formula leaves its second edge too little time (at the smallest slew and load fa_1's SUM takes about 100 ps).

What is left of the CPU is mostly grid points. The refinement splits a grid cell until its probes agree within 2% or 1 ps, half of signoff's bound, and at ss_100C_1v60 a222oi_1's tables still grow to 12 x 9 to 15 x 14, 108 to 210 grid points per arc, at 0.15 s of CPU a run. A fa_1 run costs 0.64 s. The library loads are 11.7 CPU minutes of the 98.3 at ss_100C_1v60 and 11.9 of the 75.8 at tt_025C_1v80.

The aged corner tt_025C_1v80_nbti_10y_sp50, which did not choose the policy, was built with it by ``make bench`` with four jobs beside the draws (aged build of 2026-12-21): 64.6 CPU minutes, 151.8 points per arc (least 70, most 338) and 0.7% of its points retried. Every arc passed. The release build of 2026-12-20 took 110.4 CPU minutes and 209.2 points per arc for the same corner with six jobs.

Random draw
~~~~~~~~~~~

``ivage draw SEED K CORNER`` picks K points per arc, each in a grid cell of the written table drawn uniformly and then uniform inside that cell, simulates them with the product's bench and session, and compares them with bilinear lookup of the merged library. The bound is signoff's, 5% or 2 ps, and a share of 1 is on it. The draws of 2026-12-21 used seed 15 and K = 4 on the libraries of the benchmarks before and after, with all six cells at tt_025C_1v80 and the three cells written at ss_100C_1v60 (1408 and 928 compared values). The worst share per cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80 before
     - after
     - ss_100C_1v60 before
     - after
   * - clkinv_8
     - 0.134
     - 0.135
     - 0.287
     - 0.082
   * - nor3_4
     - 0.175
     - 0.173
     - 0.159
     - 0.259
   * - maj3_1
     - 0.325
     - 0.300
     - not written
     - not written
   * - mux2i_2
     - 0.360
     - 0.359
     - not written
     - not written
   * - fa_1
     - 0.444
     - 0.276
     - not written
     - not written
   * - a222oi_1
     - 0.932
     - 0.704
     - 0.837
     - 0.857
   * - values beyond the bound
     - 0 of 1408
     - 0 of 1408
     - 0 of 928
     - 0 of 928

At the aged corner tt_025C_1v80_nbti_10y_sp50, built with the policy (aged build above, draw of the same seed), the worst shares were 0.096 (clkinv_8), 0.227 (nor3_4), 0.254 (maj3_1), 0.218 (mux2i_2), 0.329 (fa_1) and 0.596 (a222oi_1), with 0 of 1408 values beyond the bound.

No point lies beyond the bound, before or after, at any of the three corners. The probe policy runs fewer probes than the build before, and the draw finds the tables no further from ngspice. The largest shares are all a222oi_1, at the smallest slew and load (tt_025C_1v80, A2_Y__A11_B10_B21_C10_C21 cell_rise at 0.0196 ns and 0.69 fF: 217.5 ps simulated against 207.4 ps before and 209.8 ps after), or at the largest slew and smallest load (ss_100C_1v60, A1_Y__A21_B10_B20_C10_C21 rise_transition at 2.057 ns and 0.60 fF).

Window history
~~~~~~~~~~~~~~

Those largest shares come mostly from the deck, not from interpolation. Each point runs both edges in one transient, so the second edge starts from the state that the first window left, and an internal node of a series stack is still settling when it starts. The window sweep of 2026-12-21 ran the same points with first windows of 1, 2, 4 and 8 ns (the arcs of the worst shares, on the netlists of the benchmark after, with the code of commit 7f4888c). The second edge moved by about 2 ps at every doubling and had not settled at 8 ns, while the first edge did not move.

.. list-table::
   :header-rows: 1

   * - Arc at tt_025C_1v80, point
     - Second edge at 1, 2, 4 and 8 ns
     - First edge
   * - a222oi_1 A2_Y__A11_B10_B21_C10_C21, 0.01 ns and 0.5 fF
     - cell_rise 201.5, 204.8, 207.4, 209.7 ps
     - cell_fall 51.41 ps at all four
   * - nor3_4 A_Y__B0_C0, 0.01 ns and 0.5 fF
     - cell_rise 130.2, 132.3, 134.1, 135.6 ps
     - cell_fall 19.52 ps
   * - nor3_4 A_Y__B0_C0, 0.122 ns and 8.8 fF
     - cell_rise 226.4, 229.1, 231.3, 233.1 ps
     - cell_fall 69.26 ps
   * - fa_1 B_COUT__A1_CIN0, 0.01 ns and 0.5 fF
     - cell_fall 292.8, 294.2, 295.6, 297.0 ps
     - cell_rise 116.96 ps
   * - clkinv_8 A_Y, 0.01 ns and 0.5 fF
     - cell_rise 18.42 ps at all four
     - cell_fall 19.04 ps

So the table value of the second edge depends on the window that its point ran with, by about 1.5% of the delay for every doubling. Before this change each point had its fixed window, or twice it when it was retried. Now the window follows the neighbour, and a draw point, which runs in another session, gets another window, so its value differs from the table by this much beside the interpolation error. The committed Liberty samples moved by up to 1.1% (nor3_4 cell_rise) for this reason. The remedy is to start each edge from its own settled state, a change to the deck that needs its own rule and a new measurement of the kit median. It is not part of this change. Until then, two doublings of the window move the second edge of a stacked cell by about 3%, a draw share of about 0.6, by this effect alone.

CI time
-------

Step times as ``.ci/run`` printed them in CI run f73c173, with the fresh corner only, and in CI run cf03da3, with the aged corner, the aging check and the five faults (8 cores; the sample build runs ``make -j`` with one job per core).

.. list-table::
   :header-rows: 1

   * - Step
     - f73c173
     - cf03da3
   * - install check
     - 1 s
     - 0 s
   * - virtual environment
     - 17 s
     - 18 s
   * - pytest
     - 28 s
     - 103 s
   * - CI sample (extraction to merged libraries)
     - 99 s
     - 101 s
   * - map
     - 0 s
     - 0 s
   * - aging check
     -
     - 2 s
   * - open list
     - 0 s
     - 0 s
   * - signoff run (with five faults in cf03da3)
     - 1 s
     - 96 s
   * - total
     - 146 s
     - 320 s

CI run cf03da3 used 16.1 minutes of CPU. The aging check in CI reads the simulations that its end-to-end test in pytest has just run, so it takes 2 s there and about 45 s alone.

On 2 cores (the same script under ``taskset -c 0,1``, so ``make -j`` ran two jobs) commit 1dcb0e2 took 584 s in all: pytest 97 s, the CI sample 307 s, map 1 s, the aging check 1 s and signoff with its five faults 160 s.

CI run d36cbf6, on two cores of the development machine, took 2857 s, 47.6 minutes, inside the 60 minute limit. It ended SIGNOFF PASS, with arcs 72 of 72 and faults 5 of 5.

.. list-table::
   :header-rows: 1

   * - Step
     - d36cbf6, 2 cores
   * - install check
     - 1 s
   * - virtual environment
     - 102 s
   * - pytest (598 tests)
     - 523 s
   * - CI sample, clkinv_8 and nor3_4 at both corners
     - 1391 s
   * - map
     - 3 s
   * - aging check
     - 12 s
   * - open list
     - 0 s
   * - signoff run, with the five faults
     - 825 s
   * - total
     - 2857 s

The faults take 814 s of the signoff step, because each planted patch changes the aged netlists and the aging check simulates them afresh.

With fa_1 in the CI sample at both corners, a trial run of commit 555cef8 (``bash .ci/run`` on a clean clone under ``taskset -c 6,7`` with an empty HOME, while the build after and the benchmark held the other six cores) took 3253 s, 54.2 minutes. Its only failure was signoff's rebuilt check, because ``libs/`` still held the extraction issue's samples. CI run 056dba1, the same script on a clean clone of commit 056dba1 under ``taskset -c 0,1`` with an empty HOME and the rest of the machine idle, took 3213 s, 53.6 minutes, inside the 60 minute limit. It ended SIGNOFF PASS, with rebuilt 2 of 2, liberty 26 of 26, logic 8 of 8, arcs 366 of 366, reference 1 of 1 and faults 5 of 5.

.. list-table::
   :header-rows: 1

   * - Step
     - 555cef8, 2 cores, trial
     - 056dba1, 2 cores
   * - install check
     - 0 s
     - 1 s
   * - virtual environment
     - 46 s
     - 52 s
   * - pytest
     - 456 s
     - 406 s (638 tests)
   * - CI sample, clkinv_8, nor3_4 and fa_1 at both corners
     - 2070 s
     - 2007 s
   * - map
     - 4 s
     - 4 s
   * - aging check
     - 8 s
     - 6 s
   * - open list
     - 0 s
     - 0 s
   * - signoff run, with the five faults
     - 669 s
     - 737 s
   * - total
     - 3253 s
     - 3213 s

The faults take 716 s of the signoff step in CI run 056dba1 (641 s in the trial). Each copy now runs the aging check alone, without extracting the six cells first, and still simulates the patched aged netlists afresh. The plan's goal for CI on two cores, with the ring and fit tests that are not built yet, is at most 40 minutes. Both runs are over it, and inside the limit of 60.

One cache for every checkout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rendered decks name the netlist by its absolute path, and the cache key was the hash of the deck text, the contents of the files that it includes and the ngspice version. A deck rendered in signoff's copy of the project therefore never matched the same deck in the checkout, and every fault copy ran its aging check from nothing. The key is now taken over the deck text with each included path replaced by the SHA-256 of that file's content, then the digests of every file below it in the include tree (the kit's model files), then the ngspice version. No path enters it, so a deck rendered in two checkouts gives one key, and a changed byte in any included file gives another (``tests/test_spice.py``).

``IVAGE_CACHE`` names the cache folder. It defaults to ``build/cache``, the Makefile passes it on as an absolute path, and ``.ci/run`` sets it to the checkout's ``build/cache``. signoff runs the command of a ``[[fault]]`` with the environment that it was started with, so the sample build, pytest, the aging check and the fault copies all read and write that one folder. ``ivage bench`` gives its make a cache of its own, so a corner's benchmark still starts from nothing.

The kit's grids and conventions were cached per build folder, stamped with the library's modification time, so pytest, the sample build and the aging check each read the tt_025C_1v80 library again, at about 18 s of CPU a time with liberty-parser (the setup of ``test_capacitance.py`` read the tt_025C_1v80 and ss_100C_1v60 libraries in 36.0 s in the pytest profile). They are now cached in the cache folder under the digest of the library, of the functions that read it and of liberty-parser's version (the version and the helpers ``_floats`` and ``Kit.full_name`` entered the key after the CI runs of this section, which it does not change; ``tests/test_kit.py``). ``kit.GRID_READERS`` is the one list of that code, for the key and for the guard of the planted faults below. What a fault copy's aging check does now:

.. list-table::
   :header-rows: 1

   * - Stage of the aging check in a fault copy
     - Keyed by content
     - In the copy
   * - Extract (Magic and klayout, 1.0 to 1.8 s for clkinv_8 in the extraction timing)
     - no
     - run again, so that a patch in extraction reaches the check
   * - kit grids and conventions
     - the library, the code that reads it and liberty-parser's version
     - read from the cache
   * - States and the PMOS bias of each operating point
     - deck
     - read from the cache
   * - \|Vth0\| runs
     - deck
     - read from the cache
   * - fresh arcs and capacitance at 25, 125 and -40 C
     - deck
     - read from the cache
   * - aged arcs and capacitance at the three temperatures
     - deck, which names the aged netlist that the patch changes
     - simulated
   * - second decks
     - deck, whose shifts come from the hand calculation
     - read from the cache

The cache keeps parsed result records and kit grids, so a planted patch in the code that reads ngspice's result lines or the kit's library would not reach a point or grid that is already cached. None of the five faults touches that code. ``tests/test_faults.py`` applies every patch of ``tests/faults/`` to a copy of the files that it names and compares the syntax tree of each function and constant before and after. It fails for a patch that changes one that reads result lines or the kit library, and it fails when a function elsewhere in the package reads result lines without being on its list. Such a fault would have to run with an empty cache of its own.

Each fault copy's aging check, in seconds as it printed them (signoff runs two copies at once on two cores):

.. list-table::
   :header-rows: 1

   * - Copy
     - b75b4a5 idle
     - b75b4a5 busy
     - df97012 idle
     - 90e413f busy
     - c67f3a5 idle
   * - clean copy
     - 248
     - 303
     - 14
     - 9 (8)
     - 8
   * - nmos_shift
     - 255
     - 300
     - 68
     - 56 (52)
     - 56
   * - sign_flip
     - 256
     - 311
     - 71
     - 51 (56)
     - 57
   * - mv_as_v
     - 97
     - 116
     - 6
     - 6 (6)
     - 7
   * - arrhenius_inverted
     - 221
     - 296
     - 71
     - 50 (56)
     - 63
   * - duty_ignored
     - 195
     - 295
     - 70
     - 46 (56)
     - 63
   * - signoff's faults check in all
     - 833
     - 1081
     - 180
     - 130 (138)
     - 160

A copy now simulates only the six aged runs of its three temperatures. mv_as_v ends soonest in every run, because a 55.9 V amplitude stops the aged characterisation at its first point.

Duplicated work in CI
~~~~~~~~~~~~~~~~~~~~~

Before, pytest ran first, each of its tests in a build folder with a cache of its own, and the sample build followed with another. The sample build now runs first, and pytest runs after it in ``build/pytest`` with the shared cache, so that its runs of the sample's cells read the sample's points: the aging check's 25 C arcs and capacitance, and the States runs of clkinv_8, nor3_4 and fa_1. The tests that took 4 s or more, with what they run (the pytest profile, and the ``--durations`` listing of CI run df97012 idle):

.. list-table::
   :header-rows: 1

   * - Test
     - Runs
     - Profile
     - df97012 idle
   * - ``test_check_aging.py::test_whole_check_passes``
     - the aging check: Magic, States and bias, \|Vth0\|, 6 arc sessions, 6 capacitance runs, 3 second decks
     - 275.0 s
     - 163.2 s
   * - ``test_states.py`` session build (setup of its first test)
     - Magic and States of the six cells
     - 54.4 s
     - 34.3 s
   * - ``test_capacitance.py`` setup (the session's kit grids)
     - liberty-parser on the kit's tt_025C_1v80 and ss_100C_1v60 libraries
     - 36.0 s
     - 9.2 s
   * - ``test_study.py::test_kit_tables_keep_both_senses_of_a_select_pin``
     - liberty-parser on the kit's tt_025C_1v80 library
     - 16.1 s
     - 13.5 s
   * - ``test_stress.py::test_vth0_agrees_with_model_vth``
     - \|Vth0\| runs
     - 9.4 s
     - 10.8 s
   * - ``test_stress.py::test_vth0_failed_measure``
     - one ngspice run whose measure fails
     - 8.8 s
     - 10.7 s
   * - ``test_study.py::test_zero_nrd_removes_the_model_resistance``
     - single-device runs
     - 8.3 s
     - 8.8 s
   * - ``test_states.py``: garbled result line, fighting outputs, nor3_4 bias at 1.95 V
     - one ngspice run each
     - 8.7 to 8.9 s each
     - 5.4 to 6.2 s each
   * - ``test_extract.py``
     - Magic and klayout
     - at most 2.0 s each
     - at most 2.3 s each
   * - pytest in all
     -
     - 492 s
     - 327 s

Every other test takes under 4 s. The aging check in pytest still simulates its 125 C and -40 C corners, the second decks, and the \|Vth0\| and bias runs of those operating points, which the sample does not hold; ``make check-aging`` in the next step and signoff's clean copy then read all of it from the cache. The tests of failing runs load the model library each time, and a failed run is never cached.

CI time on two cores
~~~~~~~~~~~~~~~~~~~~

Step times as ``.ci/run`` printed them. "Idle" and "busy" are the CI runs of that name (section "Runs"); a busy run's second run, under ``taskset -c 2,3``, is in parentheses. Before, pytest ran ahead of the sample build.

.. list-table::
   :header-rows: 1

   * - Step
     - b75b4a5 idle
     - b75b4a5 busy
     - df97012 idle
     - 90e413f busy
     - c67f3a5 idle
   * - install check
     - 0 s
     - 0 s (0 s)
     - 0 s
     - 0 s (0 s)
     - 1 s
   * - virtual environment
     - 60 s
     - 64 s (66 s)
     - 43 s
     - 72 s (64 s)
     - 42 s
   * - CI sample, clkinv_8, nor3_4 and fa_1 at both corners
     - 2857 s
     - 2722 s (2689 s)
     - 2624 s
     - 2715 s (2689 s)
     - 2113 s
   * - pytest
     - 647 s
     - 562 s (570 s)
     - 328 s
     - 354 s (351 s)
     - 296 s
   * - map
     - 3 s
     - 4 s (5 s)
     - 5 s
     - 4 s (3 s)
     - 2 s
   * - aging check
     - 6 s
     - 8 s (8 s)
     - 10 s
     - 6 s (7 s)
     - 6 s
   * - open list
     - 0 s
     - 0 s (0 s)
     - 0 s
     - 0 s (0 s)
     - 0 s
   * - signoff run
     - 855 s
     - 1113 s (1133 s)
     - 207 s
     - 157 s (166 s)
     - 182 s
   * - of which the five faults
     - 833 s
     - 1081 s (1100 s)
     - 180 s
     - 130 s (138 s)
     - 160 s
   * - total
     - 4428 s (73.8 min)
     - 4473 s (74.6 min), (4471 s)
     - 3217 s (53.6 min)
     - 3309 s (55.2 min), (3280 s)
     - 2642 s (44.0 min)

Every run ended SIGNOFF PASS, with rebuilt 2 of 2, liberty 26 of 26, logic 8 of 8, arcs 366 of 366, reference 1 of 1 and faults 5 of 5. Before the shared cache, CI on this machine was over the 60-minute limit, idle and busy. With it, the faults take a fifth of their time idle and an eighth busy, pytest a half to two thirds, and CI takes 44.0 to 53.6 minutes idle and 55.2 minutes busy. The faults and pytest ran faster in the busy pair than in the idle run df97012, by 50 s and less; like the sample's below, differences of that size between runs are the machine's. That is still over the plan's 40 minutes, and ``ci:time`` in ``signoff/pending`` holds these figures.

The CI sample is four fifths of what is left. It does the same work in every run, from an empty cache: 7553 points over its 44 arcs in every run of this section. Its time varied from 2113 to 2857 s, and the CPU seconds of its arcs from 3963 (CI run c67f3a5 idle) to 5272 (CI run b75b4a5 idle), so the machine's speed per core changed by a fifth between runs, and differences of that size between runs are the machine's, not the code's. Idle run b75b4a5 was the first after the machine started and was slower in the sample and in pytest than the busy runs of the same commit. Its cost is that of characterisation itself: 5272 CPU seconds in the arcs of CI run b75b4a5 idle, of which clkinv_8 ran 555 and 580 points in its one arc at the two corners and fa_1 retried 11 to 14% of its points. Fewer points per arc and fewer retries (``bench:corner``) are what can bring CI to 40 minutes. On this machine a model library load took a median of 7.7 s of CPU per arc session in the sample of CI run df97012 idle (5.0 to 11.0 s over its 44 arcs, from the arc files' ``load_cpu_s``), and 8.3 to 8.8 s in the release build with six jobs at once.


With predicted windows and the probe policy, CI run 2b90caa did the sample in 5801 points (2897 at tt_025C_1v80 and 2904 at the aged corner) against 7553, with 42 points retried, and its arcs took 3730 CPU seconds. It ran beside the benchmarks on cores 2 to 7 and beside unit tests and the window comparison on its own two cores, and took 2148 s in the sample, 414 s in pytest (765 passed), 4 s in map, 8 s in the aging check and 209 s in signoff (faults 180 s), 2840 s (47.3 min) in all. Its signoff ended SIGNOFF FAIL on the rebuilt check alone, which compares the committed Liberty samples with the build, because the samples predated the change. Every other check passed: lock 3 of 3, liberty 26 of 26, logic 8 of 8, arcs 366 of 366, reference 1 of 1 and faults 5 of 5.

CI run ae4ed9c idle, with the same sample and code, ended SIGNOFF PASS in 2475 s (41.3 min): venv 56 s, sample 1840 s (its arcs 3236 CPU seconds for the same 5801 points and 42 retries), pytest 385 s (765 passed, one listed miss), map 4 s, aging check 7 s and signoff 182 s, with lock 3 of 3, rebuilt 2 of 2, liberty 26 of 26, reference 1 of 1, logic 8 of 8, arcs 366 of 366 and faults 5 of 5 in 155 s. That is the fastest CI on this machine so far and still 1.3 minutes over the plan's 40 (``ci:time``).

Each edge from its DC state
---------------------------

Until commit 4c5ade5 each point ran both edges of its related pin in one transient, so the second edge started from the state that the first had left. A series PMOS stack whose internal nodes were pulled toward ground through a conducting PMOS then started the second edge with those nodes near \|Vtp\| instead of at their DC level, and the tables of the stacked cells came out fast (section "Window history").

Deck rule
~~~~~~~~~

The rule below was written before any corner was built on it and before any kit median or draw was taken with it.

- One circuit per arc, its related pin driven by a piecewise-linear source and its side inputs tied to their rails as the arc's ``when`` says. Each point runs two transients, one for each edge of the related pin, rising first. Each starts from the DC operating point with the pin at the level it holds before its edge, so its state is the one that ``when`` names and nothing that the session ran before reaches it.
- The ramp and the load are set with ``alter`` on the source and the capacitor, which needs no ``reset``. The ramp starts at 50 ps, as before, and is straight, with its 20 to 80% time equal to the slew index times the slew derate, from the kit library of the corner's operating point.
- A transient stops once the output is within 2% of its final rail (``stop when``, cleared with ``delete all`` after the run), which is the bound that the old deck's settling check used.
- Its first stop time is a limit: 50 ps plus twice the old fixed window (three ramps, 0.2 ns and 6 ns times the load over the grid's largest load), which is the length of the old two-edge transient, so no edge gets less time than both edges got before. A transient that reaches its limit before the output settles, or whose measure fails, runs again with the limit doubled, at most three times, and the arc then fails with no value.
- The options are those of the options study (``method=gear reltol=1e-5 trtol=0.15`` with ngspice's own largest step of a fiftieth of the run). The largest step is taken at the first limit and kept when the limit doubles, and the print step is a hundredth of the first limit, so that ngspice's first step (a tenth of the lesser of the print step and a hundredth of the stop time) stays put as well. A doubled limit then leaves a point's values unchanged. ``noinit`` is added, which only keeps each run's initial solution out of the session's log.
- The runner reads "simulation interrupted" as the normal end of a run only after that run's "condition met" line, and as a failure otherwise.
- Pin capacitance runs one instance of the cell for each arc and each edge of its related pin, each from its own DC state, in one transient whose largest step is again a fiftieth of the run.
- An aged arc starts from its fresh partner's final grid, refined rows and columns included, and refines from there.

Two faults of the first implementation showed in its first benchmark (commit 2d1de03), which stopped with eight arcs failed, and neither changes the rule. A transient stopped by its condition can end on a point that ngspice prints as the stop level itself (1.764 V), and the settling check, computed as a distance from the rail, found that a hair beyond 2% of the rail in floating point and so unsettled at every doubling. The check now compares the printed value with the stop levels as the deck writes them. And where the condition is met at the run's very last point, ngspice ends that run normally but keeps the stop request, so the next run of the session stopped at its first step with no condition line, which the runner rightly failed. The runner now takes up such a request with a run of one step before the next block (``tests/test_spice.py``). Both were fixed in commit cffce46, before any figure below was taken.

Runs
~~~~

The runs of this section ran on the 8-core machine of the CI-time issue's runs (Intel Xeon at 2.00 GHz), on 2026-12-21.

- The benchmark before is ``make bench BENCH_CORNER=tt_025C_1v80 JOBS=6`` from a clean clone of commit 4c5ade5 under ``taskset -c 2-7``, while unit tests ran on cores 0 and 1.
- The benchmark after is the same from a clean clone of commit cffce46.
- The draws are ``ivage draw 22 4 tt_025C_1v80`` from a clean clone of commit 9288242, each on a core of its own (0 and 1), with ``IVAGE_BUILD`` naming a benchmark's build folder and a cache of its own, so each scores that build's library on its netlists. The draw before scores the library of the benchmark before, written with the two-edge deck, and the draw after the library of the benchmark after.
- The table changes are ``ivage bench tt_025C_1v80 --changes BEFORE AFTER`` on the two benchmarks' build folders (commit 859ff7f).
- The limit sweep is ``ivage limits CELL tt_025C_1v80 ARC SLEW LOAD`` at stop-time limits of 1, 2, 4 and 8 ns, from the same clone as the draws, on core 0, with ``IVAGE_BUILD`` naming the build folder of the benchmark after.
- The characterised run of 2026-12-21 is ``signoff run signoff/characterised.toml --only liberty,logic,arcs,reference`` on the release build below, under ``taskset -c 2-7``.
- The release run of 2026-12-21 is ``make release`` on the same build, after the characterised run, under ``taskset -c 2-7``.
- CI run 6f01d32 idle is ``bash .ci/run`` on a clean clone of commit 6f01d32 in an empty folder, with an empty HOME, under ``taskset -c 0,1``, with the other six cores idle. An earlier run of commit 9e61795, beside the release run on the other cores, stopped in pytest, because the new nor3_4 fixture copied the kit's grids onto themselves in the shared cache; its sample build took 1707 s. The fixture was mended in commit 71107af.
- The release build is ``make -k -j6`` of the five corners built so far from a clean clone of commit 9288242 under ``taskset -c 2-7``, with a cache that held the points of the benchmark after, so its tt_025C_1v80 arcs whose netlists came out byte for byte as in the benchmark read their points from it. Magic writes the coupling capacitors of nor3_4 and a222oi_1 in another order from one extraction to the next, so those two cells were simulated again.

Tables before and after
~~~~~~~~~~~~~~~~~~~~~~~

The largest change of each table between the benchmark before and the benchmark after, at the points that both grids hold, as (before - after) / after and as a share of signoff's bound of 5% or 2 ps (table changes). Every delay table of a stacked cell was fast before, at the smallest slews and loads, where the stack's internal nodes matter most next to the load. A share above 1 is beyond signoff's bound, and the last column counts the arcs with such a point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Largest change
     - Share
     - At (ns, pF)
     - Arcs beyond
   * - clkinv_8
     - every table
     - at most 0.15%
     - 0.025
     -
     - 0 of 1
   * - nor3_4
     - cell_rise
     - -11.19%
     - 2.238
     - A_Y__B0_C0 (0.01, 0.0005)
     - 2 of 3
   * - nor3_4
     - rise_transition
     - +9.07%
     - 1.814
     - A_Y__B0_C0 (1.288, 0.0005)
     - 1 of 3
   * - nor3_4
     - cell_fall, fall_transition
     - at most 0.07%
     - 0.014
     -
     - 0 of 3
   * - maj3_1
     - cell_fall
     - -5.11%
     - 1.022
     - C_X__A1_B0 (0.01, 0.0005)
     - 1 of 6
   * - maj3_1
     - fall_transition
     - -1.90%
     - 0.380
     - A_X__B0_C1 (0.0231, 0.0088)
     - 0 of 6
   * - mux2i_2
     - rise_transition
     - -8.65%
     - 1.730
     - A0_Y__A10_S0 (0.01, 0.0005)
     - 2 of 6
   * - mux2i_2
     - cell_rise
     - -3.20%
     - 0.639
     - S_Y__A00_A11 (0.01, 0.0005)
     - 0 of 6
   * - fa_1
     - cell_fall
     - -8.67%
     - 1.734
     - CIN_SUM__A1_B1 (0.01, 0.0005)
     - 2 of 18
   * - fa_1
     - cell_rise
     - -5.55%
     - 1.110
     - B_SUM__A1_CIN0 (0.01, 0.0005)
     - 1 of 18
   * - a222oi_1
     - cell_rise
     - -14.27%
     - 2.853
     - A1_Y__A21_B10_B20_C10_C20 (0.01, 0.0005)
     - 32 of 54
   * - a222oi_1
     - rise_transition
     - +11.14%
     - 2.227
     - A1_Y__A21_B10_B20_C10_C21 (1.5, 0.0005)
     - 17 of 54
   * - a222oi_1
     - cell_fall, fall_transition
     - at most 0.14%
     - 0.028
     -
     - 0 of 54

The tables not listed moved by less than a fifth of the bound. nor3_4 A_Y__B0_C0 cell_rise at 0.01 ns and 0.5 fF went from 127.7 ps (design review) to 143.79 ps (benchmark after), which is the value from the DC state that the review's own second deck gave (143.75 ps), and ``tests/test_char.py`` holds it within 0.5% of a deck that keeps A high for 64 us before its falling edge, a test that passed in CI run 6f01d32 idle. Where the related pin's rise now comes first, the stack was precharged before and is now at its DC level, so some transitions at the largest slews grew, as in nor3_4 and a222oi_1 above.

Random draw with the draw's own deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ivage draw`` now simulates with a deck of its own (``ivage/templates/draw.sp.j2``). It takes the thresholds, slew derate, supply and temperature from the library's header, the side inputs from each timing group's ``when``, the edge directions from its ``timing_sense`` and the port order from the netlist's ``.subckt`` line, and runs one batch deck per arc in which every drawn point has one instance whose output rises and one whose output falls, each from its own DC state, at ``method=gear reltol=1e-8``. It shares no code with the product's bench. The draw's deck and the product's agree within 0.1% at eleven of twelve values of nor3_4 A to Y, and the twelfth, fall_transition at 0.41 ns and 41.3 fF, is 0.102% apart, because of the product deck's own transient options (``draw:deck_agreement``; figures from a run of ``tests/test_draw.py`` with the code of commit 9288242 on 2026-12-21, and the miss still stood in CI run 6f01d32 idle).

The draws of seed 22 with K = 4, 1408 values each:

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst share, before (two-edge deck)
     - Worst share, after
   * - clkinv_8
     - 0.208
     - 0.201
   * - nor3_4
     - 1.925
     - 0.187
   * - maj3_1
     - 0.804
     - 0.261
   * - mux2i_2
     - 0.802
     - 0.265
   * - fa_1
     - 0.854
     - 0.262
   * - a222oi_1
     - 2.149
     - 0.397
   * - values beyond the bound
     - 34 of 1408
     - 0 of 1408

With its own deck the draw finds what the product's bench could not: 34 values of the library written with the two-edge deck lie beyond the bound, 32 of them a222oi_1 cell_rise or rise_transition and two nor3_4 A_Y__B0_C0 cell_rise, the worst a222oi_1 A1_Y__A21_B10_B20_C10_C21 cell_rise at 0.0258 ns and 0.95 fF (170.3 ps in the library against 190.8 ps from the DC state). After the change no value lies beyond the bound, and the worst share is a222oi_1 C2_Y__A11_A20_B11_B20_C11 cell_fall at 1.36 ns and 45.1 fF, 0.397.

Limit sweep
~~~~~~~~~~~

The window sweep of section "Window history" again, now as the stop-time limit of every transient (limit sweep, values in ps). No value moves at the limits of 1, 2, 4 and 8 ns, except at nor3_4's second point, whose own first limit is 2.36 ns. There the limits of 1 and 2 ns are shorter than the first limit and so change ngspice's first step, and the values moved by at most 0.009 ps (fall_transition, 0.018%). At 4 and 8 ns, as at every doubling that the product runs, the values are equal to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Arc at tt_025C_1v80, point
     - Values at 1, 2, 4 and 8 ns
   * - a222oi_1 A2_Y__A11_B10_B21_C10_C21, 0.01 ns and 0.5 fF
     - cell_rise 223.301, cell_fall 51.407 ps at all four
   * - nor3_4 A_Y__B0_C0, 0.01 ns and 0.5 fF
     - cell_rise 143.790, cell_fall 19.522 ps at all four
   * - nor3_4 A_Y__B0_C0, 0.122 ns and 8.8 fF
     - cell_rise 242.698, 242.698, 242.697, 242.697 ps; cell_fall 69.259, 69.259, 69.257, 69.257 ps
   * - fa_1 B_COUT__A1_CIN0, 0.01 ns and 0.5 fF
     - cell_rise 116.965, cell_fall 308.406 ps at all four
   * - clkinv_8 A_Y, 0.01 ns and 0.5 fF
     - cell_rise 18.418, cell_fall 19.040 ps at all four

The values of the window sweep were those of the second edge, which started where the first edge had left the stack: a222oi_1 cell_rise rose from 201.5 ps with a 1 ns window to 209.7 ps with 8 ns, and from its DC state it is 223.3 ps. fa_1 B_COUT__A1_CIN0 cell_fall went from 292.8 to 297.0 ps and is 308.4 ps from the DC state.

Benchmark
~~~~~~~~~

The whole of tt_025C_1v80 from an empty cache, six jobs (benchmarks before and after). "Simulated" counts ngspice runs: one per point before, one per edge after.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points per arc, before (least, mean, most)
     - after
     - Arc CPU, before
     - after
     - Simulated, before
     - after
     - Points run again, before
     - after
   * - clkinv_8
     - 332
     - 332
     - 109.0 s
     - 83.8 s
     - 332
     - 664
     - 0.0%
     - 0.0%
   * - nor3_4
     - 222, 238.0, 268
     - 224, 239.3, 268
     - 254.1 s
     - 285.3 s
     - 717
     - 1436
     - 0.4%
     - 0.0%
   * - maj3_1
     - 102, 118.5, 129
     - 102, 119.8, 133
     - 162.8 s
     - 204.0 s
     - 717
     - 1438
     - 0.8%
     - 0.0%
   * - mux2i_2
     - 83, 176.3, 214
     - 83, 176.3, 214
     - 351.4 s
     - 236.9 s
     - 1064
     - 2116
     - 0.6%
     - 0.0%
   * - fa_1
     - 70, 102.8, 143
     - 70, 102.4, 143
     - 1125.5 s
     - 1096.3 s
     - 1872
     - 3689
     - 1.0%
     - 0.2%
   * - a222oi_1
     - 117, 156.3, 206
     - 117, 156.4, 206
     - 1454.0 s
     - 1149.0 s
     - 8509
     - 16907
     - 0.6%
     - 0.2%

The whole run took 57.8 CPU minutes after against 61.8 before (arcs 50.9 against 57.6, model loads 10.8 against 9.6), with 633 s of wall time both times, and 149.05 points per arc against 148.95. Two transients from the DC state, each stopped once its output settles, cost less than one transient that ran both edges to the end of fixed windows, so the finding G4 (a ``reset`` before each edge, 1.41 times the old cost) does not arise: the ``alter`` on the source and the capacitor needs no ``reset``. The mean of points per arc meets the goal of at most 150, and the CPU misses the goal of at most 50 minutes (``bench:corner``). The points run again fell from 87 to 18 of 13,116.

The five corners rebuilt
~~~~~~~~~~~~~~~~~~~~~~~~

Every one of the 88 arcs passed at each corner (release build). The arc CPU of tt_025C_1v80 is that of the benchmark after, since the release build read most of its points from the benchmark's cache. The aged corner now starts from its fresh partner's final grid, so 72 of its 88 arcs needed no refinement round and it runs fewer points per arc than its partner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points per arc (mean, most)
     - Arcs after 0, 1, 2, 3 rounds
     - Points run again
     - Arc CPU
   * - tt_025C_1v80
     - 149.0, 332
     - 7, 40, 41, 0
     - 0.1%
     - 50.9 min (benchmark after)
   * - tt_025C_1v80_nbti_10y_sp50
     - 124.3, 295
     - 72, 16, 0, 0
     - 0.4%
     - 57.9 min
   * - tt_100C_1v80
     - 146.9, 292
     - 7, 40, 40, 1
     - 0.1%
     - 46.0 min
   * - ss_100C_1v60
     - 213.3, 418
     - 0, 19, 69, 0
     - 11.4%
     - 77.8 min
   * - ff_n40C_1v95
     - 203.0, 394
     - 2, 22, 64, 0
     - 0.0%
     - 71.3 min

At ss_100C_1v60 11.4% of the points needed a doubled limit, because the slow corner's outputs take longer than twice the fixed window at its widest slews and loads. A doubled limit runs the transient again from the start, and this is most of the corner's cost beyond tt.

Agreement with the kit after the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characterised run of 2026-12-21 passed liberty 88 of 88, logic 28 of 28 and arcs 2892 of 2892, and its reference check failed only at ff_n40C_1v95, as before (SIGNOFF FAIL). The kit median of each cell, from ``ivage study --reference`` on its listings, with that of the characterised run of 2026-12-20 in parentheses:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - tt_100C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - clkinv_8
     - 5.41% (5.41%)
     - 5.41% (5.41%)
     - 9.34% (9.34%)
     - 8.44% (8.44%)
   * - nor3_4
     - 6.98% (6.50%)
     - 5.88% (5.42%)
     - 9.05% (9.56%)
     - 13.49% (12.84%), left out
   * - maj3_1
     - 4.38% (4.49%)
     - 4.70% (4.78%)
     - 13.35% (13.55%), left out
     - 12.58% (12.47%), left out
   * - mux2i_2
     - 8.03% (8.03%)
     - 7.36% (7.30%)
     - 10.10% (10.08%), left out
     - 15.55% (14.98%), left out
   * - fa_1
     - 5.04% (5.19%)
     - 4.70% (4.85%)
     - 12.78% (12.87%), left out
     - 19.45% (19.51%), left out
   * - a222oi_1
     - 6.89% (7.00%)
     - 6.20% (6.27%)
     - 9.08% (9.28%)
     - 28.64% (28.19%), left out
   * - all six, as signoff gives it
     - 6.57% (6.62%)
     - 5.98% (6.02%)
     - 9.64% (9.85%)
     - 22.40% (22.18%)

No cell crosses the bound either way, so the written libraries hold the same cells as before. nor3_4's cell_rise, which was fast against the DC state, moved from +1.3% to +4.0% against the kit at tt_025C_1v80 and its median from 6.50% to 6.98%; a222oi_1's cell_rise moved from -9.5% to -7.6%, toward the kit.

Release run
~~~~~~~~~~~

The release run of 2026-12-21 signed off every configuration. signoff found no ``../shared/lock`` beside the clone it ran in and so marked its lock check as not applicable; ``signoff lock`` on the checkout gives LOCK PASS.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Corners and cells
     - Verdict and checks
   * - release_ss_100C_1v60
     - ss_100C_1v60: clkinv_8, nor3_4, a222oi_1
     - SIGNOFF PASS: liberty 13 of 13, logic 3 of 3, reference 1 of 1, arcs 474 of 474
   * - release_ff_n40C_1v95
     - ff_n40C_1v95: clkinv_8
     - SIGNOFF PASS: liberty 7 of 7, logic 1 of 1, arcs 9 of 9, reference 1 of 1
   * - release
     - tt_025C_1v80, tt_025C_1v80_nbti_10y_sp50 and tt_100C_1v80: all six cells; the five faults
     - SIGNOFF PASS: liberty 66 of 66, logic 21 of 21, reference 2 of 2, arcs 2169 of 2169, faults 5 of 5 in 851 s

The committed samples under ``libs/`` were merged from this build's clkinv_8, nor3_4 and fa_1 libraries at tt_025C_1v80 and its aged partner, with ``ivage merge`` of commit 9288242.

CI time on two cores
~~~~~~~~~~~~~~~~~~~~

CI run 6f01d32 idle ended SIGNOFF PASS in 1936 s (32.3 min): install check 0 s, virtual environment 45 s, CI sample 1301 s, pytest 381 s (853 passed, two listed misses), map 4 s, aging check 5 s, open list 0 s and signoff 200 s, with rebuilt 2 of 2, liberty 26 of 26, reference 1 of 1, arcs 366 of 366, logic 8 of 8 and faults 5 of 5 in 178 s. signoff marked its lock check as not applicable, as no ``../shared/lock`` lies beside the scratch folder. The sample ran 5423 points over its 44 arcs (2893 at tt_025C_1v80 and 2530 at the aged corner), with 11 points run again and 2095 CPU seconds in its arcs, against 5801 points and 3236 CPU seconds in CI run ae4ed9c idle. That is inside the plan's 40 minutes, without the ring and fit tests, which are not built yet (``ci:time``).

Aged corners over years, profile, temperature and voltage
---------------------------------------------------------

Six corners are new: tt_025C_1v80_nbti_1y_sp50, tt_025C_1v80_nbti_3y_sp50 and tt_025C_1v80_nbti_10y_dc, which with the ten-year sp50 corner give four ages and two profiles at one operating point; tt_150C_1v80 and tt_150C_1v80_nbti_10y_dc, outside -40 to 125 C; and ss_100C_1v60_nbti_10y_sp50, at 1.60 V. An aged corner characterises and writes the cells of its fresh partner's library and no more, so ss_100C_1v60_nbti_10y_sp50 holds clkinv_8, nor3_4 and a222oi_1 (``corner_cells`` in the Makefile). tt_150C_1v80 takes the grid of tt_025C_1v80, by the rule for tt corners at 1.80 V that the kit does not ship (section "The kit's other fresh corners"). Both 150 C libraries carry the header comment "Extrapolated: the operating and stress temperature, 150 C, lies outside -40 to 125 C."

Runs
~~~~

- The release build of 2026-12-21 is ``make -j 8 all`` of the eleven corners of the Makefile's ``CORNERS``, all six cells each but at ss_100C_1v60_nbti_10y_sp50, from a clean clone of commit ebae255 with an empty cache and its own virtual environment, on the 8-core machine of section "CI time on two cores", with nothing else running but editing, unit tests and a trial merge of two of its corners' arc files in another folder. It took 5145 s (85.7 min) of wall time and 654 CPU minutes (user and system time of the whole make, GNU time).
- The derate run is ``make derate`` in the same clone after a fast-forward to commit 5d697ab, which adds the report's code, its tests, its make steps and the documents and changes nothing that builds a library; it read the release build's libraries and stress files. It wrote ``reports/derate.md``, committed as it was written and since replaced by that of the derate run of section "The rest of the release corners", whose tables of these six corners are line for line the same.
- The release run of 2026-12-21 is ``make release`` in the same clone at commit 5d697ab, on the release build, with ``../shared/lock`` reachable from the clone's parent folder so that signoff's lock check ran.

Corners built
~~~~~~~~~~~~~

Every arc passed refinement at every corner (release build). Arc CPU is the sum of the arcs' own CPU times, with eight jobs on eight cores; the whole make's 654 CPU minutes also hold extraction, States, stress, pin capacitance, Liberty and merge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Arcs
     - Points per arc (mean, most)
     - Arcs after 0, 1, 2, 3 rounds
     - Points run again
     - Arc CPU
   * - tt_025C_1v80
     - 88
     - 149.0, 332
     - 7, 40, 41, 0
     - 0.1%
     - 56.5 min
   * - tt_025C_1v80_nbti_1y_sp50
     - 88
     - 123.4, 290
     - 77, 11, 0, 0
     - 0.3%
     - 43.8 min
   * - tt_025C_1v80_nbti_3y_sp50
     - 88
     - 123.9, 292
     - 73, 15, 0, 0
     - 0.3%
     - 52.1 min
   * - tt_025C_1v80_nbti_10y_sp50
     - 88
     - 124.3, 295
     - 72, 16, 0, 0
     - 0.4%
     - 46.9 min
   * - tt_025C_1v80_nbti_10y_dc
     - 88
     - 124.5, 297
     - 70, 18, 0, 0
     - 0.5%
     - 45.9 min
   * - tt_100C_1v80
     - 88
     - 146.9, 292
     - 7, 40, 40, 1
     - 0.1%
     - 54.4 min
   * - ss_100C_1v60
     - 88
     - 213.3, 418
     - 0, 19, 69, 0
     - 11.4%
     - 72.1 min
   * - ss_100C_1v60_nbti_10y_sp50
     - 58
     - 211.5, 373
     - 57, 1, 0, 0
     - 19.4%
     - 31.8 min
   * - ff_n40C_1v95
     - 88
     - 203.0, 394
     - 2, 22, 64, 0
     - 0.0%
     - 69.2 min
   * - tt_150C_1v80
     - 88
     - 136.7, 289
     - 7, 57, 24, 0
     - 0.1%
     - 49.0 min
   * - tt_150C_1v80_nbti_10y_dc
     - 88
     - 130.9, 280
     - 49, 39, 0, 0
     - 1.0%
     - 61.3 min

The five corners that were built before gave the same points per arc and rounds as the release build of commit 9288242 (section "The five corners rebuilt"). The arc CPU of the three sp50 corners at tt_025C_1v80 varies from 43.8 to 52.1 minutes over nearly equal points, with the load of the other jobs. At ss_100C_1v60_nbti_10y_sp50, 19.4% of the points needed a doubled limit, against 11.4% at its fresh partner; its rise increments there reach 1.25 ns (section "Derate report" below). The plan's goal for the whole release is two hours on 8 cores for its 19 corners; these 11 took 85.7 minutes of wall time, and the whole release was built and timed later (section "The rest of the release corners").

Threshold shifts
~~~~~~~~~~~~~~~~

dVth of each cell's PMOS, least and largest, from ``build/reports/derate_devices.csv`` of the derate run (the Stress stage's files), with the duty that sets the least. The hand calculation of the stress model (``doc/stress_model.rst``) for a device with S = 1 gives 46.74 mV at one year sp50 (D = 0.5), 60.31 mV at three years, 79.74 mV at ten years, 93.65 mV at ten years dc and 209.44 mV at 150 C and ten years dc, the largest value of each column below; at ss_100C_1v60, 87.27 mV is the aging check's hand value at 1.60 V (section "Aged corner tt_025C_1v80_nbti_10y_sp50").

.. list-table::
   :header-rows: 1

   * - Cell
     - 1y sp50
     - 3y sp50
     - 10y dc
     - ss 10y sp50
     - 150 C 10y dc
   * - clkinv_8
     - 46.74
     - 60.31
     - 93.65
     - 87.27
     - 209.44
   * - nor3_4
     - 33.89 (D = 0.125) to 46.74
     - 43.72 to 60.31
     - 93.65
     - 63.27 to 87.27
     - 209.44
   * - maj3_1
     - 43.72 (D = 0.375) to 46.74
     - 56.41 to 60.31
     - 93.65
     - not written
     - 209.44
   * - mux2i_2
     - 43.72 (D = 0.375) to 46.74
     - 56.41 to 60.31
     - 93.65
     - not written
     - 209.44
   * - fa_1
     - 39.80 (D = 0.25) to 46.74
     - 51.35 to 60.31
     - 93.65
     - not written
     - 209.44
   * - a222oi_1
     - 40.90 (D = 0.281) to 46.74
     - 52.77 to 60.31
     - 93.65
     - 76.37 to 87.27
     - 209.44

Under dc every PMOS sees ``|Vgs|`` = Vdd all the time, so every device of every cell gets the same shift.

Derate report
~~~~~~~~~~~~~

``ivage derate`` reads each aged library and its fresh partner, and for every arc and edge subtracts the fresh cell delay from the aged one at every point of the fresh table, which the aged table holds too (it fails where it does not). A ratio is formed only where the fresh delay is at least 20 ps. The increment of each cell and edge over all its arcs and points, smallest / median / largest, in ps (derate run; ``reports/derate.md`` gives the ratios and point counts beside them, and ``build/reports/derate.csv`` each arc):

.. list-table::
   :header-rows: 1

   * - Cell
     - Edge
     - 1y sp50
     - 3y sp50
     - 10y sp50
     - 10y dc
     - ss 10y sp50
     - 150 C 10y dc
   * - clkinv_8
     - rise
     - 0.93 / 18.84 / 93.45
     - 1.22 / 24.60 / 122.24
     - 1.65 / 33.08 / 164.89
     - 1.98 / 39.33 / 196.69
     - 3.50 / 79.49 / 678.92
     - 3.76 / 71.86 / 373.12
   * - clkinv_8
     - fall
     - -15.40 / -0.18 / 0.02
     - -19.32 / -0.23 / 0.02
     - -24.48 / -0.30 / 0.03
     - -27.93 / -0.35 / 0.04
     - -97.49 / -0.53 / 0.20
     - -103.43 / -1.41 / -0.07
   * - nor3_4
     - rise
     - 5.13 / 31.88 / 122.81
     - 6.72 / 41.82 / 160.39
     - 9.15 / 56.51 / 215.82
     - 14.36 / 80.97 / 292.06
     - 20.62 / 179.90 / 874.26
     - 24.74 / 141.57 / 531.76
   * - nor3_4
     - fall
     - -7.32 / -0.43 / -0.06
     - -9.25 / -0.56 / -0.07
     - -11.85 / -0.73 / -0.09
     - -15.89 / -1.16 / -0.15
     - -58.21 / -1.38 / -0.12
     - -51.72 / -3.10 / -0.44
   * - maj3_1
     - rise
     - 2.02 / 6.54 / 76.45
     - 2.80 / 8.60 / 100.68
     - 4.06 / 11.79 / 137.39
     - 4.67 / 14.00 / 164.91
     - not written
     - -12.48 / 25.04 / 307.11
   * - maj3_1
     - fall
     - 13.67 / 23.91 / 69.83
     - 18.10 / 31.52 / 90.67
     - 24.83 / 42.92 / 120.93
     - 31.60 / 54.05 / 144.53
     - not written
     - 51.34 / 103.03 / 269.11
   * - mux2i_2
     - rise
     - 4.87 / 29.42 / 119.70
     - 6.42 / 38.69 / 156.46
     - 8.76 / 52.25 / 210.81
     - 11.16 / 65.90 / 259.40
     - not written
     - -4.31 / 115.69 / 479.21
   * - mux2i_2
     - fall
     - -9.30 / -0.63 / 53.15
     - -11.79 / -0.82 / 69.03
     - -15.21 / -1.08 / 92.08
     - -18.55 / -1.36 / 108.73
     - not written
     - -66.28 / -2.87 / 187.61
   * - fa_1
     - rise
     - 1.09 / 13.57 / 148.03
     - 1.67 / 17.83 / 193.53
     - 2.67 / 24.26 / 260.85
     - 2.89 / 28.99 / 312.80
     - not written
     - -21.79 / 53.63 / 585.60
   * - fa_1
     - fall
     - 9.63 / 25.51 / 81.50
     - 12.94 / 33.64 / 105.96
     - 18.10 / 45.64 / 141.60
     - 24.01 / 57.08 / 174.46
     - not written
     - 18.98 / 111.77 / 318.18
   * - a222oi_1
     - rise
     - 5.39 / 40.79 / 174.65
     - 7.08 / 53.21 / 228.72
     - 9.67 / 71.60 / 309.10
     - 13.19 / 94.05 / 395.65
     - 20.99 / 237.68 / 1251.30
     - 24.28 / 181.19 / 744.04
   * - a222oi_1
     - fall
     - -8.21 / -0.80 / -0.02
     - -10.54 / -1.03 / -0.02
     - -13.71 / -1.36 / -0.02
     - -17.43 / -1.81 / -0.03
     - -62.97 / -3.14 / 0.09
     - -61.19 / -5.16 / -0.43

At tt_025C_1v80 no smallest or largest figure of the table shrinks in size from one year to three, from three to ten, or from sp50 to dc. The inverting cells' falls get faster, most at the largest slew and smallest load, where the weaker pull-up fights the pull-down for less of the input ramp. The falls of maj3_1 and fa_1, and the fall of mux2i_2 from S where Y follows S (S_Y__A01_A10), get slower, because there the output falls after an internal node rises through an aged PMOS.

Three findings for the derate factors of the issue on aged timing in OpenSTA (``derate:sta_tcl``), from ``build/reports/derate.csv`` of the derate run:

- The ratio of nor3_4 C to Y fall is negative at two corners: at ss_100C_1v60_nbti_10y_sp50, 5 ns and 0.5 fF, the fresh delay of 42.4 ps becomes -7.8 ps (ratio -0.18), and at tt_150C_1v80_nbti_10y_dc it is negative at three points, down to -0.55 at 1.29 ns and 1.30 fF (25.5 ps fresh, -14.1 ps aged). An early factor taken as the smallest ratio would there be negative.
- At tt_150C_1v80_nbti_10y_dc, ten rise arcs of maj3_1, mux2i_2 and fa_1 (the non-inverting outputs and mux2i_2 from S) get faster at 1.5 ns and 0.5 fF, by up to 21.79 ps (fa_1 CIN to SUM), so the smallest rise ratio there is below 1 (0.929 for fa_1).
- clkinv_8's fall ratio at 150 C reaches 0.046 at 1.5 ns and 0.5 fF (108.4 ps fresh, 5.0 ps aged).

The report was compared with the design review's own runs at two points of clkinv_8 cell_fall: at 1.5 ns and 0.5 fF it gives 41.64 ps fresh, 17.16 ps at ten years sp50 and 13.72 ps at ten years dc, where the review gives 41.6, 17.2 and 13.7 ps; at 0.65 ns and 1.87 fF it gives 65.43 ps fresh and 59.47 ps at ten years sp50, where the review gives 65.4 and 59.5 ps at 1.9 fF.

Worst profiles
~~~~~~~~~~~~~~

tt_025C_1v80 at ten years is the one (years, temperature, voltage) with two profiles. The late worst profile of an arc and edge is the one with the largest increment, and the early worst the one with the smallest (derate run, ``reports/derate.md``):

- Rise: dc is the late worst and sp50 the early worst for all 88 arcs.
- Fall of the inverting arcs (nor3_4, a222oi_1 and five of mux2i_2's six arcs): sp50 is the late worst and dc the early worst, since dc speeds these falls up more. clkinv_8's fall is the exception: its largest fall increment is +0.04 ps at dc and +0.03 ps at sp50, so dc is both its late and its early worst.
- Fall of maj3_1, fa_1 and mux2i_2's S_Y__A01_A10: dc is the late worst and sp50 the early worst, as for a rise.

No arc tied.

Random draw
~~~~~~~~~~~

``ivage draw 16 4 CORNER`` (seed 16, four points per arc) on each new corner, from the clone of the release build at commit 5d697ab with six draws at once under ``taskset -c 2-7``, put no value beyond the 5% or 2 ps bound. The largest share of the bound per corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Values
     - Beyond the bound
     - Largest share, at
   * - tt_025C_1v80_nbti_1y_sp50
     - 1408
     - 0
     - 0.367, a222oi_1 B2_Y__A11_A20_B11_C10_C21 cell_fall
   * - tt_025C_1v80_nbti_3y_sp50
     - 1408
     - 0
     - 0.369, a222oi_1 B2_Y__A10_A21_B11_C10_C21 fall_transition
   * - tt_025C_1v80_nbti_10y_dc
     - 1408
     - 0
     - 0.358, fa_1 A_COUT__B1_CIN0 cell_rise
   * - ss_100C_1v60_nbti_10y_sp50
     - 928
     - 0
     - 0.312, a222oi_1 A2_Y__A11_B10_B21_C10_C21 fall_transition
   * - tt_150C_1v80
     - 1408
     - 0
     - 0.350, a222oi_1 A2_Y__A11_B10_B21_C11_C20 fall_transition
   * - tt_150C_1v80_nbti_10y_dc
     - 1408
     - 0
     - 0.382, a222oi_1 A1_Y__A21_B10_B20_C10_C20 fall_transition

The extrapolated mark
~~~~~~~~~~~~~~~~~~~~~

tt_150C_1v80_nbti_10y_dc is marked extrapolated in every row of ``derate.csv``, ``derate_points.csv`` and ``derate_devices.csv``, in its heading and each row of its summary in ``reports/derate.md``, and, as is tt_150C_1v80, in the header comment of its merged library. ``tests/test_derate.py`` and ``tests/test_corner.py`` test the mark at 125 C and -40 C (not marked) and at 126 C and -41 C (marked).

In CI
~~~~~

``make test`` runs ``make derate`` on the CI sample's aged corner, and then ``ivage check derate tt_025C_1v80_nbti_10y_sp50``. The check reads the two merged libraries with a reader of its own (regular expressions and brace counting, not liberty-parser, which the report uses), and at the point of clkinv_8's largest rise increment it subtracts the fresh table from the aged one for both edges. The report's rise and fall increments must each match within 0.001 ps and its ratios within 1e-5, and the two edges' increments must lie at least 0.1 ps apart, so that a swap of rise and fall shows. ``ivage check derate`` at each of the six aged corners of the derate run passed; at tt_025C_1v80_nbti_10y_sp50 the point is 1.5 ns and 1.38 pF, with a rise increment of 164.89 ps and a fall increment of -0.55 ps, and at ss_100C_1v60_nbti_10y_sp50 5 ns and 2.83 pF, with 678.92 and -1.28 ps (commit 5d697ab, in the clone of the release build).

CI run b65a080 is ``bash .ci/run`` on a clean clone of commit b65a080 under ``taskset -c 0,1`` with an empty HOME, on 2026-12-21. Its CI sample ran with the other cores idle and took 2000 s, against 1301 s in CI run 6f01d32 idle, for the same 5423 points with 11 run again, and its arcs took 3223 CPU seconds against 2095. The sample's code did not change between the two runs, so the machine ran each point about 1.5 times slower that afternoon. CI run c1d3435, the same script on commit c1d3435 while the random draws of section "Random draw" above held cores 2 to 7, ended SIGNOFF PASS, and its derate step took 6 s and the check 1 s.

Sign-off
~~~~~~~~

The release run signed off every configuration:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Corners and cells
     - Verdict and checks
   * - release_ss_100C_1v60
     - ss_100C_1v60 and ss_100C_1v60_nbti_10y_sp50: clkinv_8, nor3_4, a222oi_1
     - SIGNOFF PASS: lock 2 of 2, liberty 26 of 26, logic 6 of 6, reference 1 of 1 (kit median 9.09% at ss_100C_1v60; the aged corner carries ``unlike_kit``), arcs 948 of 948
   * - release_ff_n40C_1v95
     - ff_n40C_1v95: clkinv_8
     - SIGNOFF PASS: lock 2 of 2, liberty 7 of 7, logic 1 of 1, arcs 9 of 9, reference 1 of 1 (8.44%)
   * - release
     - tt_025C_1v80, its four aged corners, tt_100C_1v80, tt_150C_1v80 and tt_150C_1v80_nbti_10y_dc: all six cells; the five faults
     - SIGNOFF PASS: lock 2 of 2, liberty 176 of 176, logic 56 of 56, reference 2 of 2 (6.57% at tt_025C_1v80 and 5.98% at tt_100C_1v80; the other six corners carry ``unlike_kit``), arcs 5784 of 5784, faults 5 of 5 in 1449 s

``make map`` in the same clone, at commit 5d697ab, mapped each design onto each of the eleven libraries that holds its cells (37 mappings), and every proof passed. ``make release`` took 1544 s in all. signoff's arcs check simulated the written tables of the six new corners as it does the others, at 150 C as well, and passed every item. The faults step copies the project with its build folder, which held 1.6 GB after the release build, for each fault, and so took 1449 s of the run. The release is not cut (``cut:release``): 8 of the 19 corners are not built yet, and the open list holds other rows.

The rest of the release corners
-------------------------------

Eight corners are new, so that the release holds all nineteen of the plan's section "Corners": tt_100C_1v80_nbti_10y_sp50 and tt_100C_1v80_nbti_10y_dc; ss_100C_1v60_nbti_10y_dc; ff_n40C_1v95_nbti_10y_sp50; tt_125C_1v80 and tt_125C_1v80_nbti_10y_sp50, the hot edge of the qualified range; and tt_n40C_1v80 and tt_n40C_1v80_nbti_10y_sp50, the cold edge. The kit ships no library at 125 C or -40 C, so both fresh corners take the grid of tt_025C_1v80 by the rule for tt corners at 1.80 V (section "The kit's other fresh corners") and carry ``unlike_kit`` in ``signoff/release.toml``, as every aged corner does with its stress in words. ss_100C_1v60_nbti_10y_dc holds clkinv_8, nor3_4 and a222oi_1, and ff_n40C_1v95_nbti_10y_sp50 holds clkinv_8, the cells of their fresh partners' libraries. Neither 125 C nor -40 C lies outside -40 to 125 C, so neither is marked extrapolated.

Runs
~~~~

- The release run of 2026-12-21 evening is ``make -j 8 release`` on a clean clone of commit f19cda7 with an empty cache, its own virtual environment, an empty HOME and ``../shared/lock`` reachable from the clone's parent folder, on the 8-core machine of section "CI time on two cores", under GNU time. It builds all nineteen corners from extraction on and then runs signoff on the three release configurations. Nothing else ran during its build but editing and three runs of the derate tests, under three minutes in all; during its faults step the derate run below ran on two cores, and ``ivage check derate`` at the six new aged corners and the dVth comparison of section "Threshold shifts" below ran on one.
- The derate run is ``ivage derate`` on the twelve aged corners at commit 988a3d5, which adds to f19cda7 the temperature table and reversal list of the report, their tests, and the open list, and changes nothing that builds a library. It read the release run's libraries, states and stress files, copied into a folder of its own so that nothing it wrote reached the build that signoff's faults step was copying. It wrote ``reports/derate.md``, committed as it was written; its per-corner tables of the six aged corners of section "Aged corners over years, profile, temperature and voltage" are line for line those of that section's derate run, as the rebuilt libraries gave the same increments.

Corners built
~~~~~~~~~~~~~

Every arc passed refinement at every corner (release run). Arc CPU is the sum of the arcs' own CPU times, with eight jobs on eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Arcs
     - Points per arc (mean, most)
     - Arcs after 0, 1, 2, 3 rounds
     - Points run again
     - Arc CPU
   * - tt_025C_1v80
     - 88
     - 149.0, 332
     - 7, 40, 41, 0
     - 0.1%
     - 57.8 min
   * - tt_025C_1v80_nbti_1y_sp50
     - 88
     - 123.4, 290
     - 77, 11, 0, 0
     - 0.3%
     - 43.8 min
   * - tt_025C_1v80_nbti_3y_sp50
     - 88
     - 123.9, 292
     - 73, 15, 0, 0
     - 0.3%
     - 46.9 min
   * - tt_025C_1v80_nbti_10y_sp50
     - 88
     - 124.3, 295
     - 72, 16, 0, 0
     - 0.4%
     - 45.8 min
   * - tt_025C_1v80_nbti_10y_dc
     - 88
     - 124.5, 297
     - 70, 18, 0, 0
     - 0.5%
     - 43.5 min
   * - tt_100C_1v80
     - 88
     - 146.9, 292
     - 7, 40, 40, 1
     - 0.1%
     - 49.1 min
   * - tt_100C_1v80_nbti_10y_sp50
     - 88
     - 124.7, 278
     - 76, 12, 0, 0
     - 0.6%
     - 48.1 min
   * - tt_100C_1v80_nbti_10y_dc
     - 88
     - 126.8, 297
     - 69, 19, 0, 0
     - 0.8%
     - 47.6 min
   * - ss_100C_1v60
     - 88
     - 213.3, 418
     - 0, 19, 69, 0
     - 11.4%
     - 67.6 min
   * - ss_100C_1v60_nbti_10y_sp50
     - 58
     - 211.5, 373
     - 57, 1, 0, 0
     - 19.4%
     - 36.4 min
   * - ss_100C_1v60_nbti_10y_dc
     - 58
     - 212.7, 419
     - 57, 0, 1, 0
     - 20.7%
     - 33.7 min
   * - ff_n40C_1v95
     - 88
     - 203.0, 394
     - 2, 22, 64, 0
     - 0.0%
     - 61.2 min
   * - ff_n40C_1v95_nbti_10y_sp50
     - 1
     - 383.0, 383
     - 0, 1, 0, 0
     - 0.0%
     - 2.3 min
   * - tt_125C_1v80
     - 88
     - 142.9, 290
     - 7, 45, 36, 0
     - 0.1%
     - 42.9 min
   * - tt_125C_1v80_nbti_10y_sp50
     - 88
     - 126.2, 256
     - 61, 27, 0, 0
     - 0.6%
     - 47.0 min
   * - tt_n40C_1v80
     - 88
     - 152.0, 347
     - 7, 33, 48, 0
     - 0.1%
     - 48.5 min
   * - tt_n40C_1v80_nbti_10y_sp50
     - 88
     - 124.1, 299
     - 86, 2, 0, 0
     - 0.3%
     - 41.6 min
   * - tt_150C_1v80
     - 88
     - 136.7, 289
     - 7, 57, 24, 0
     - 0.1%
     - 42.2 min
   * - tt_150C_1v80_nbti_10y_dc
     - 88
     - 130.9, 280
     - 49, 39, 0, 0
     - 1.0%
     - 44.4 min

In all, 1525 arcs, 224,958 points (147.5 per arc), 7687 of them run again, and 850.5 CPU minutes in the arcs. The eleven corners built before gave the same points per arc and rounds as the release build of section "Aged corners over years, profile, temperature and voltage"; their arc CPU differs from that build's by 0.0 to 16.9 minutes a corner (tt_150C_1v80_nbti_10y_dc: 44.4 against 61.3), with the load of the other jobs. tt_n40C_1v80 takes 152.0 points per arc, above the plan's goal of at most 150 (section "Budgets"), as ss_100C_1v60 (213.3) and ff_n40C_1v95 (203.0) do (``bench:corner``). Every fresh corner takes all six cells, since a cell that misses at ss or ff is only left out of the written library.

Threshold shifts
~~~~~~~~~~~~~~~~

dVth of each cell's PMOS at the new aged corners, least and largest, in mV, from ``build/reports/derate_devices.csv`` of the derate run, with the duty that sets the least. The largest value of each column is that of a device with S = 1 (or the bias term at the corner's supply), and matches to 0.01 mV the stress model's formula (``doc/stress_model.rst``) evaluated apart from the product, in a few lines of Python with A = 55.9 mV, n = 0.232 and EA = 70 meV: 137.88 mV at 100 C sp50 (Arrhenius term 1.6980, (0.5 x 10)^0.232 = 1.45265), 161.94 mV at 100 C dc, 158.08 mV at 125 C sp50 (1.9467), 37.31 mV at -40 C sp50 (0.45946), 102.50 mV at ss_100C_1v60 dc and 52.35 mV at ff_n40C_1v95 sp50, the last two with the bias term S(Vdd) from the ``|Vth0|`` that the Stress stage measured at that process and temperature (0.791266 V at ss 100 C, 0.94425 V at ff -40 C).

.. list-table::
   :header-rows: 1

   * - Cell
     - tt 100 C 10y sp50
     - tt 100 C 10y dc
     - ss 100 C 10y dc
     - ff -40 C 10y sp50
     - tt 125 C 10y sp50
     - tt -40 C 10y sp50
   * - clkinv_8
     - 137.88
     - 161.94
     - 102.50
     - 52.35
     - 158.08
     - 37.31
   * - nor3_4
     - 99.96 (D = 0.125) to 137.88
     - 161.94
     - 102.50
     - not written
     - 114.60 to 158.08
     - 27.05 to 37.31
   * - maj3_1
     - 128.98 (D = 0.375) to 137.88
     - 161.94
     - not written
     - not written
     - 147.87 to 158.08
     - 34.90 to 37.31
   * - mux2i_2
     - 128.98 (D = 0.375) to 137.88
     - 161.94
     - not written
     - not written
     - 147.87 to 158.08
     - 34.90 to 37.31
   * - fa_1
     - 117.40 (D = 0.25) to 137.88
     - 161.94
     - not written
     - not written
     - 134.60 to 158.08
     - 31.77 to 37.31
   * - a222oi_1
     - 120.65 (D = 0.281) to 137.88
     - 161.94
     - 102.50
     - not written
     - 138.33 to 158.08
     - 32.65 to 37.31

The duty that sets the least value of a cell is the same at every sp50 corner.

Derate report
~~~~~~~~~~~~~

The increment of each cell and edge at the new aged corners over all its arcs and points, smallest / median / largest, in ps (derate run; ``reports/derate.md`` gives the ratios and point counts beside them):

.. list-table::
   :header-rows: 1

   * - Cell
     - Edge
     - tt 100 C 10y sp50
     - tt 100 C 10y dc
     - ss 100 C 10y dc
     - ff -40 C 10y sp50
     - tt 125 C 10y sp50
     - tt -40 C 10y sp50
   * - clkinv_8
     - rise
     - 2.55 / 47.43 / 242.85
     - 3.08 / 57.06 / 291.72
     - 4.23 / 94.57 / 814.64
     - 0.68 / 16.08 / 91.99
     - 2.82 / 54.37 / 282.22
     - 0.88 / 16.23 / 87.77
   * - clkinv_8
     - fall
     - -62.61 / -0.69 / -0.02
     - -71.88 / -0.79 / -0.02
     - -110.76 / -0.62 / 0.24
     - -22.24 / -0.21 / -0.02
     - -76.11 / -0.94 / -0.04
     - -3.47 / -0.05 / 0.07
   * - nor3_4
     - rise
     - 12.90 / 79.47 / 337.52
     - 21.08 / 119.90 / 463.39
     - 32.62 / 265.65 / 1192.96
     - not written
     - 13.92 / 88.91 / 358.54
     - 5.27 / 28.18 / 115.40
   * - nor3_4
     - fall
     - -28.77 / -1.24 / -0.19
     - -36.84 / -1.94 / -0.31
     - -75.93 / -2.13 / -0.20
     - not written
     - -34.86 / -1.64 / -0.23
     - -3.23 / -0.24 / -0.03
   * - maj3_1
     - rise
     - -2.70 / 17.86 / 219.76
     - -2.81 / 21.53 / 267.28
     - not written
     - not written
     - -6.71 / 18.53 / 229.88
     - 1.97 / 6.53 / 74.86
   * - maj3_1
     - fall
     - 34.48 / 66.96 / 186.74
     - 45.28 / 85.54 / 225.36
     - not written
     - not written
     - 36.57 / 73.82 / 205.14
     - 13.51 / 21.66 / 59.24
   * - mux2i_2
     - rise
     - 1.36 / 82.25 / 329.07
     - 4.91 / 105.10 / 408.84
     - not written
     - not written
     - -2.69 / 82.67 / 353.77
     - 4.92 / 28.02 / 112.08
   * - mux2i_2
     - fall
     - -37.32 / -1.80 / 134.68
     - -45.38 / -2.33 / 160.20
     - not written
     - not written
     - -45.76 / -2.01 / 146.37
     - -3.83 / -0.45 / 48.01
   * - fa_1
     - rise
     - -7.49 / 37.65 / 412.78
     - -8.60 / 45.46 / 499.28
     - not written
     - not written
     - -12.93 / 40.78 / 443.65
     - 2.03 / 13.80 / 133.78
   * - fa_1
     - fall
     - 16.40 / 70.99 / 218.77
     - 24.79 / 91.73 / 273.13
     - not written
     - not written
     - 13.52 / 78.31 / 237.05
     - 11.57 / 23.54 / 69.46
   * - a222oi_1
     - rise
     - 14.45 / 117.05 / 483.99
     - 20.16 / 154.06 / 627.32
     - 28.81 / 309.57 / 1610.82
     - not written
     - 15.83 / 130.00 / 525.40
     - 5.27 / 40.61 / 164.11
   * - a222oi_1
     - fall
     - -32.25 / -2.87 / -0.20
     - -41.41 / -3.86 / -0.25
     - -79.92 / -4.11 / 0.13
     - not written
     - -39.76 / -3.40 / -0.26
     - -4.87 / -0.48 / 0.05

Findings for the derate factors of the issue on aged timing in OpenSTA (``derate:sta_tcl``), from ``build/reports/derate.csv`` and ``derate_points.csv`` of the derate run:

- Rise arcs of maj3_1, fa_1 and (at 125 C) mux2i_2 get faster at 1.5 ns and 0.5 fF at the hotter corners, as at 150 C (section "Aged corners over years, profile, temperature and voltage"): three arcs at each 100 C corner and seven at 125 C, most for fa_1 CIN to SUM with A = B = 1, by 7.49 ps at 100 C sp50, 8.60 ps at 100 C dc and 12.93 ps at 125 C sp50 (smallest rise ratio 0.957 at 125 C). No rise arc gets faster at -40 C, 25 C, ss or ff.
- nor3_4's C to Y fall (A = B = 0) turns negative in its aged tables at two more corners: at tt_100C_1v80_nbti_10y_dc, 23.1 ps fresh becomes -4.6 ps at 1.29 ns and 1.31 fF (ratio -0.20), and at ss_100C_1v60_nbti_10y_dc, 42.4 ps becomes -33.6 ps at 5 ns and 0.5 fF (ratio -0.79). An early factor taken as the smallest ratio would be negative there.
- At ff_n40C_1v95_nbti_10y_sp50, clkinv_8's fall gets up to 22.24 ps faster (ratio 0.544 at its least), the speed-up of an aged fall at the hold corner that the plan's section "Corners" names.

Worst profiles
~~~~~~~~~~~~~~

tt_100C_1v80 and ss_100C_1v60 now have two profiles at ten years, as tt_025C_1v80 has. Late worst: the profile with the largest increment of an arc and edge; early worst: the one with the smallest. Counts are arcs (derate run, ``reports/derate.md``).

.. list-table::
   :header-rows: 1

   * - Operating point
     - Cell
     - Rise: late worst / early worst
     - Fall: late worst / early worst
   * - tt_100C_1v80
     - clkinv_8
     - dc 1 / sp50 1
     - sp50 1 / dc 1
   * - tt_100C_1v80
     - nor3_4
     - dc 3 / sp50 3
     - sp50 3 / dc 3
   * - tt_100C_1v80
     - maj3_1
     - dc 6 / sp50 4, dc 2
     - dc 6 / sp50 6
   * - tt_100C_1v80
     - mux2i_2
     - dc 6 / sp50 6
     - sp50 5, dc 1 / dc 5, sp50 1
   * - tt_100C_1v80
     - fa_1
     - dc 18 / sp50 17, dc 1
     - dc 18 / sp50 18
   * - tt_100C_1v80
     - a222oi_1
     - dc 54 / sp50 54
     - sp50 54 / dc 54
   * - ss_100C_1v60
     - clkinv_8
     - dc 1 / sp50 1
     - dc 1 / dc 1
   * - ss_100C_1v60
     - nor3_4
     - dc 3 / sp50 3
     - sp50 3 / dc 3
   * - ss_100C_1v60
     - a222oi_1
     - dc 54 / sp50 54
     - sp50 45, dc 9 / dc 54

The pattern of tt_025C_1v80 holds, with three kinds of exception, and no arc tied:

- At tt_100C_1v80, dc is the early worst of three rise arcs, two of maj3_1 and one of fa_1: the rise arcs that get faster at large slew and small load (Findings above) get faster under dc than under sp50, so dc's smallest increment is the smaller.
- clkinv_8's fall: dc is both late and early worst at tt_025C_1v80 and ss_100C_1v60, where its largest fall increment is a small positive one (+0.24 ps at ss dc), and at tt_100C_1v80 it follows the inverting cells (sp50 late, dc early).
- At ss_100C_1v60, dc is the late worst of nine a222oi_1 falls, whose largest fall increment is positive (up to +0.13 ps under dc).

Against temperature
~~~~~~~~~~~~~~~~~~~

Each cell's largest rise increment and smallest fall increment over all its arcs at ten years, in ps, at tt and 1.80 V (derate run, ``build/reports/derate_temperature.csv``; the report forms this table for every set of aged corners that differ only in temperature). The 100 C corners start on the grid of the kit's tt_100C_1v80 library and the others on that of tt_025C_1v80, whose loads differ by at most 7.0%, so each column's points are its own corner's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Edge
     - sp50 -40 C
     - sp50 25 C
     - sp50 100 C
     - sp50 125 C
     - dc 25 C
     - dc 100 C
     - dc 150 C (extrapolated)
   * - clkinv_8
     - rise, largest
     - 87.77
     - 164.89
     - 242.85
     - 282.22
     - 196.69
     - 291.72
     - 373.12
   * - clkinv_8
     - fall, smallest
     - -3.47
     - -24.48
     - -62.61
     - -76.11
     - -27.93
     - -71.88
     - -103.43
   * - nor3_4
     - rise, largest
     - 115.40
     - 215.82
     - 337.52
     - 358.54
     - 292.06
     - 463.39
     - 531.76
   * - nor3_4
     - fall, smallest
     - -3.23
     - -11.85
     - -28.77
     - -34.86
     - -15.89
     - -36.84
     - -51.72
   * - maj3_1
     - rise, largest
     - 74.86
     - 137.39
     - 219.76
     - 229.88
     - 164.91
     - 267.28
     - 307.11
   * - maj3_1
     - fall, smallest
     - 13.51
     - 24.83
     - 34.48
     - 36.57
     - 31.60
     - 45.28
     - 51.34
   * - mux2i_2
     - rise, largest
     - 112.08
     - 210.81
     - 329.07
     - 353.77
     - 259.40
     - 408.84
     - 479.21
   * - mux2i_2
     - fall, smallest
     - -3.83
     - -15.21
     - -37.32
     - -45.76
     - -18.55
     - -45.38
     - -66.28
   * - fa_1
     - rise, largest
     - 133.78
     - 260.85
     - 412.78
     - 443.65
     - 312.80
     - 499.28
     - 585.60
   * - fa_1
     - fall, smallest
     - 11.57
     - 18.10
     - 16.40
     - 13.52
     - 24.01
     - 24.79
     - 18.98
   * - a222oi_1
     - rise, largest
     - 164.11
     - 309.10
     - 483.99
     - 525.40
     - 395.65
     - 627.32
     - 744.04
   * - a222oi_1
     - fall, smallest
     - -4.87
     - -13.71
     - -32.25
     - -39.76
     - -17.43
     - -41.41
     - -61.19

No reversal: for every arc of every cell, the largest rise increment grows from each temperature to the next hotter one, under sp50 (-40, 25, 100, 125 C) and under dc (25, 100, 150 C) (derate run, ``build/reports/derate_reversals.csv`` holds no row). The rise increments grow less from 100 to 125 C (by 4.6 to 16.2%) than from 25 to 100 C (by 47.3 to 60.0%), over a step of 25 C against one of 75 C; the shift itself grows by 14.6% from 100 to 125 C and by 72.9% from 25 to 100 C. The smallest fall increment of the inverting cells falls further with temperature at every step. fa_1's smallest fall increment, a slow-down of its non-inverting fall, is the one figure of the table that does not grow in size with temperature: 18.10 ps at 25 C, 16.40 ps at 100 C and 13.52 ps at 125 C under sp50. The report does not test falls for a reversal, and the issue asks it only of the largest rise increment.

Release time
~~~~~~~~~~~~

``make -j 8 release`` from an empty cache (release run) took 9025 s (2 h 30 min) of wall time and 1001.9 CPU minutes (user 56,849 s and system 3263 s, GNU time), 6.66 cores on average:

- the build, from the virtual environment through extraction, States, stress, the arcs, pin capacitance, Liberty and the merge of the last library, took 7295 s (121.6 min), of which the arcs took 850.5 CPU minutes;
- signoff of the three configurations took the remaining 1730 s (28.8 min), of which 1600 s were the five planted faults of ``release.toml``, because signoff copies the project with its build folder, 2.5 GB after the release build, for each fault.

The plan's goal is at most 2 hours on 8 cores for the release (section "Budgets"). The build alone missed it by 1.6 minutes and the whole ``make release`` by 30.4 minutes; the release is not cut in any case (``cut:release``). The sum is 1525 arcs, not 88 x 19 = 1672, since the ss and ff aged corners hold only the cells of their fresh partners' libraries, but the fresh ss and ff corners characterise all six cells (1525 arcs at 147.5 points each). Each arc's line in the make log gives its corner, cell and arc, its points, its points run again, its CPU and its count within its corner ("[52/88]"), as in the earlier release builds.

Sign-off
~~~~~~~~

The release run signed off every configuration:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Corners and cells
     - Verdict and checks
   * - release_ss_100C_1v60
     - ss_100C_1v60, ss_100C_1v60_nbti_10y_sp50 and ss_100C_1v60_nbti_10y_dc: clkinv_8, nor3_4, a222oi_1
     - SIGNOFF PASS: lock 2 of 2, liberty 39 of 39, reference 1 of 1 (kit median 9.09% at ss_100C_1v60; the aged corners carry ``unlike_kit``), logic 9 of 9, arcs 1422 of 1422
   * - release_ff_n40C_1v95
     - ff_n40C_1v95 and ff_n40C_1v95_nbti_10y_sp50: clkinv_8
     - SIGNOFF PASS: lock 2 of 2, liberty 14 of 14, logic 2 of 2, reference 1 of 1 (8.44% at ff_n40C_1v95), arcs 18 of 18
   * - release
     - tt_025C_1v80 and its four aged corners, tt_100C_1v80 and its two, tt_125C_1v80, tt_n40C_1v80 and tt_150C_1v80 and their one each: all six cells; the five faults
     - SIGNOFF PASS: lock 2 of 2, liberty 308 of 308, reference 2 of 2 (6.57% at tt_025C_1v80 and 5.98% at tt_100C_1v80; the other twelve corners carry ``unlike_kit``), logic 98 of 98, arcs 10122 of 10122, faults 5 of 5 in 1600 s

The kit medians at the three kit corners that the release compares equal those of the release run of section "Aged corners over years, profile, temperature and voltage", as the libraries there are rebuilt the same. signoff's reference check has nothing to compare at tt_125C_1v80 and tt_n40C_1v80, where the kit ships no library; its arcs check simulated their tables as it does the others and passed every item. ``make map`` in the same clone after the release run mapped each design onto each of the nineteen libraries that holds its cells (64 mappings, 27 of them onto the eight new libraries) in 34 s, and every proof passed. ``ivage check derate`` at each of the six new aged corners, on the derate run's report, passed.

The release is still not cut (``cut:release``): every configuration passed a whole signoff run, but the open list holds other rows, and the release took longer than the plan's goal.

Ring oscillator and fit
-----------------------

The ring is 11 extracted clkinv_8 stages, each loaded by the next stage's input alone, with its odd nodes started high and its even nodes low (``.ic``, which holds them through the operating point and releases them at the start of the transient), so that only the first stage starts out of balance. Its frequency is the inverse of the mean period between the 3rd and 8th rising crossings of node ``n1`` at half the supply (``ivage/templates/ring.sp.j2``). An aged ring takes its corner's netlist from the Stress and Age stages under the sp50 profile, which for an inverter stresses each PMOS for the half of the time its input is low, the ring's 50% duty. A point of the sensitivity curve puts one shift on every PMOS through the Age stage's writer, with no stress model.

Ring deck rule
~~~~~~~~~~~~~~

The rule below was written before the rings that decide it had run, except the fresh tt_025C_1v80 ring of seven candidates (gear at reltol 1e-3, 1e-4 and 1e-5, gear at reltol 1e-4 and 1e-5 with trtol 1, and trapezoidal at reltol 1e-4 and 1e-5), which had run with no largest step of their own and so are not the candidates below.

- A transient runs from the start condition with a 1 ps print step and a 2 ps largest step, a twentieth of a node's 20 to 80% transition. A ring whose 8th rising crossing does not come by its stop time runs again with the stop time doubled, at most three times, and then fails with no value.
- The options are chosen from these candidates: ``method=gear`` at reltol 1e-3, 1e-4 and 1e-5; ``method=gear`` at reltol 1e-4 and 1e-5 with ``trtol=1``; trapezoidal at reltol 1e-4 and 1e-5. The reference is the timing decks' own set, ``method=gear reltol=1e-5 trtol=0.15``, which the options study chose for the arcs against a tighter reference.
- Each candidate runs four rings: fresh and with 300 mV on every PMOS (the curve's end and its slowest ring), at tt_025C_1v80 and tt_125C_1v80. At each ring its frequency must lie within 1% of the reference's, a tenth of the 10% by which the ring check compares the fresh ring with the Liberty stage delays, and at each temperature its frequency shift from fresh to 300 mV must lie within 2.5% of the reference's shift, a tenth of the 25% of the drift check.
- The ring deck runs the candidate with the least CPU time over its four rings that meets both, or the reference where none does.

Runs
~~~~

The runs of this section ran on the 8-core machine of the CI-time issue's runs (Intel Xeon at 2.00 GHz), on 2026-12-21 and 22.

- The options study renders ``ivage/templates/ring.sp.j2`` with each candidate's options and a fixed stop time per ring (10 ns fresh and 20 ns at 300 mV at tt_025C_1v80, 16 and 24 ns at tt_125C_1v80), and runs each deck with ``ngspice -b``. The frequencies come from runs with up to nine decks at once. The CPU times come from one batch in which the seven candidates ran at once, each on a core of its own (``taskset``) and its four rings in turn.
- The ring run is ``make -j 6 ring`` under ``taskset -c 2-7`` with the ring decks of commit 7224e8a, in a build folder that held clkinv_8 at tt_025C_1v80 and tt_025C_1v80_nbti_10y_sp50, followed by ``ivage ring`` and ``ivage fit --test`` at commit 7224e8a, which simulated nothing new.
- The drift checks are ``ivage check ring tt_025C_1v80_nbti_10y_sp50`` on the ring run's build, and ``ivage check ring tt_125C_1v80_nbti_10y_sp50`` after clkinv_8 was built at tt_125C_1v80 and its ten-year sp50 partner in the same folder, both at commit 7224e8a.
- The solver comparison runs the fresh tt_025C_1v80 deck of the ring run once with ``.option klu`` and once with ``.option sparse`` added, with ``rusage all`` at its end, each on a core of its own while four other ring decks ran on other cores.
- CI run 7224e8a is ``bash .ci/run`` on a clean clone of commit 7224e8a in an empty folder, with an empty HOME, under ``taskset -c 0,1``. During it the other cores built clkinv_8 at tt_125C_1v80 for the drift check, ran a whole pytest run for six minutes and took edits.

Options study
~~~~~~~~~~~~~

Every candidate meets the rule with a wide margin, because the 2 ps largest step sets every run's time points (4509 points, each at 2 ps, over the 9 ns of the fresh ring in the solver comparison) whatever the tolerances. The frequency is given against the reference's at each ring, the shift from fresh to 300 mV against the reference's shift at each temperature, and the CPU time is user plus system seconds of the four rings (options study).

.. list-table::
   :header-rows: 1

   * - Options
     - Frequency against the reference, 25 C fresh / 300 mV, 125 C fresh / 300 mV (%)
     - Shift against the reference's, 25 C / 125 C (%)
     - CPU of the four rings (s)
   * - ``method=gear`` (reltol 1e-3)
     - -0.028 / +0.003 / -0.021 / -0.012
     - -0.092 / -0.038
     - 794.0
   * - ``method=gear reltol=1e-4``
     - -0.028 / +0.003 / -0.021 / -0.012
     - -0.092 / -0.038
     - 782.2
   * - ``method=gear reltol=1e-5``
     - -0.027 / +0.003 / -0.020 / -0.012
     - -0.089 / -0.035
     - 859.2
   * - ``method=gear reltol=1e-4 trtol=1``
     - -0.027 / +0.003 / -0.021 / -0.012
     - -0.089 / -0.038
     - 802.4
   * - ``method=gear reltol=1e-5 trtol=1``
     - -0.022 / +0.003 / -0.015 / -0.007
     - -0.075 / -0.030
     - over 782.2 (595.8 for three rings)
   * - trapezoidal, ``reltol=1e-4``
     - +0.001 / +0.013 / +0.010 / +0.004
     - -0.037 / +0.023
     - 807.3
   * - trapezoidal, ``reltol=1e-5``
     - +0.002 / +0.013 / +0.012 / +0.004
     - -0.034 / +0.031
     - 866.3

The reference's periods are 1.08842, 1.44653, 1.09288 and 1.35541 ns, and its shifts -24.756% at 25 C and -19.369% at 125 C. The fourth ring of ``method=gear reltol=1e-5 trtol=1`` was stopped once the others had finished, with its first three rings at 595.8 s. Its fourth ring would have had to take under 186.4 s to come first, where the fourth rings of the other six took 299.8 to 337.6 s and its own accuracy run of that ring 356.5 s, so it is counted as dearer without that run. The ring deck runs ``method=gear reltol=1e-4``.

Ring deck
~~~~~~~~~

Two settings of the deck change the time of a ring and no value of it.

- The deck names ngspice's KLU solver (``.option klu``). ngspice 45 here starts on Sparse 1.3 otherwise, and the options study ran on it. On the fresh ring at tt_025C_1v80, KLU gave the same 3rd and 8th crossings to seven digits (2.744541 and 8.188118 ns) and the same 13556 iterations, with 48.1 s of analysis where Sparse 1.3 took 116.8 s (solver comparison).
- The first stop time is 9 ns plus 10 ns per volt of shift on the PMOS, from 9 ns for a fresh ring to 12 ns at 300 mV, where the slowest ring of the bench has its 8th rising crossing at 10.88 ns. A ring whose 8th crossing has not come by then runs again with the stop time doubled, at most three times. The stop time enters neither the print step, nor the first step, nor the largest step, so it moves no value: the fresh ring at tt_025C_1v80 gives a period of 1.08872 ns in the ring run with a stop at 9 ns, as in the options study with a stop at 10 ns.

Frequency against stress years
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring run (``build/ring/frequency.csv``; ``reports/ring.md`` holds the same table and the curve). The shift is the Stress stage's, the same on every PMOS of clkinv_8.

.. list-table::
   :header-rows: 1

   * - Years
     - tt_025C_1v80: dVth (mV)
     - frequency (MHz)
     - shift (%)
     - tt_125C_1v80: dVth (mV)
     - frequency (MHz)
     - shift (%)
   * - 0
     - 0
     - 918.510
     - 0
     - 0
     - 914.821
     - 0
   * - 0.1
     - 27.40
     - 900.820
     - -1.926
     - 54.31
     - 886.163
     - -3.133
   * - 0.3
     - 35.35
     - 895.592
     - -2.495
     - 70.08
     - 877.586
     - -4.070
   * - 1
     - 46.74
     - 888.005
     - -3.321
     - 92.66
     - 865.089
     - -5.436
   * - 3
     - 60.31
     - 878.843
     - -4.319
     - 119.56
     - 849.856
     - -7.101
   * - 10
     - 79.74
     - 865.479
     - -5.774
     - 158.08
     - 827.445
     - -9.551

The fresh ring runs at nearly the same frequency at 25 and 125 C (0.4% apart). A node's 20 to 80% rise grows from 41.30 to 44.13 ps over ten years at 25 C, and its fall stays at 37.6 to 37.7 ps, as only the pull-up ages.

Sensitivity curve
~~~~~~~~~~~~~~~~~

The same shift on every PMOS (ring run, ``build/ring/curve.csv``), in % of the fresh frequency:

.. list-table::
   :header-rows: 1

   * - Shift (mV)
     - 0
     - 37.5
     - 75
     - 112.5
     - 150
     - 187.5
     - 225
     - 262.5
     - 300
   * - tt_025C_1v80
     - 0
     - -2.650
     - -5.416
     - -8.300
     - -11.309
     - -14.451
     - -17.730
     - -21.156
     - -24.734
   * - tt_125C_1v80
     - 0
     - -2.147
     - -4.366
     - -6.659
     - -9.029
     - -11.480
     - -14.016
     - -16.642
     - -19.362

The same shift slows the ring less at 125 C, where the threshold is lower (``|Vth0|`` 0.6585 V against 0.8717 V at 25 C) and the shift takes a smaller share of the overdrive.

Drift check
~~~~~~~~~~~

``ivage check ring`` predicts the frequency as 1 / (2 x 11 x stage delay), the stage delay being the mean of cell_rise and cell_fall of clkinv_8 looked up (bilinear, as OpenSTA does) at the ring's own load and transitions: a stage's rising output is loaded by the next stage's ``rise_capacitance`` and driven by the ring's falling transition, and its falling output by ``fall_capacitance`` and the rising transition, each divided by the library's slew derate. The transitions are the ring's own, measured from 20 to 80% at node ``n1``. The fresh prediction must lie within 10% of the ring, and the predicted aged-to-fresh change within 25% of the ring's own change. Two ten-year rings, whose shifts lie between the curve's points, check the interpolated curve within 1%.

.. list-table::
   :header-rows: 1

   * - Aged corner
     - Fresh: ring / Liberty (MHz)
     - Ten years: ring / Liberty (MHz)
     - Drift: ring / Liberty (%)
     - Liberty against the ring
   * - tt_025C_1v80_nbti_10y_sp50
     - 918.51 / 942.83 (+2.65%)
     - 865.48 / 896.20
     - -5.774 / -4.946
     - 14.3% of the drift
   * - tt_125C_1v80_nbti_10y_sp50
     - 914.82 / 920.92 (+0.67%)
     - 827.44 / 850.21
     - -9.551 / -7.679
     - 19.6% of the drift

Both pass (drift checks). The stage delays behind them are 48.64 ps rising and 47.78 ps falling fresh at 25 C, and 52.91 and 48.53 ps after ten years. The tables predict about four fifths of the ring's drift at both temperatures, and at 125 C the gap takes most of the 25% bound. Its cause is not measured; the tables are taken with a straight input ramp, which a ring node is not. The curve at the ten-year shifts, 79.74 and 158.08 mV, gives 865.476 and 827.457 MHz against the direct rings' 865.479 and 827.445 MHz, 0.0003% and 0.0015% apart.

Fit test
~~~~~~~~

``ivage fit --test`` generates ten series points, 0.1, 0.3, 1, 3 and 10 years at 25 and 125 C, from the model's defaults (A 55.9 mV, n 0.232, EA 70 meV) through the ring run's curves, adds 1% relative Gaussian noise to each shift from numpy's ``default_rng`` with each seed of the fixed list 1 to 12, and fits. n must come back within 0.02. Every seed passes (ring run, ``build/ring/fit_test.csv``); the recovered values with lmfit's standard errors are:

.. list-table::
   :header-rows: 1

   * - Seed
     - A (mV)
     - n
     - EA (meV)
   * - 1
     - 56.006 +/- 0.187
     - 0.2318 +/- 0.0014
     - 70.02 +/- 0.47
   * - 2
     - 55.713 +/- 0.314
     - 0.2313 +/- 0.0024
     - 70.56 +/- 0.79
   * - 3
     - 55.845 +/- 0.466
     - 0.2344 +/- 0.0036
     - 70.24 +/- 1.18
   * - 4
     - 55.837 +/- 0.274
     - 0.2313 +/- 0.0021
     - 69.69 +/- 0.69
   * - 5
     - 55.978 +/- 0.152
     - 0.2362 +/- 0.0012
     - 70.38 +/- 0.38
   * - 6
     - 55.945 +/- 0.327
     - 0.2303 +/- 0.0025
     - 70.66 +/- 0.82
   * - 7
     - 55.726 +/- 0.184
     - 0.2312 +/- 0.0014
     - 70.12 +/- 0.47
   * - 8
     - 55.225 +/- 0.197
     - 0.2340 +/- 0.0015
     - 71.84 +/- 0.50
   * - 9
     - 55.887 +/- 0.230
     - 0.2330 +/- 0.0017
     - 69.88 +/- 0.58
   * - 10
     - 55.647 +/- 0.142
     - 0.2324 +/- 0.0011
     - 70.87 +/- 0.36
   * - 11
     - 55.997 +/- 0.230
     - 0.2298 +/- 0.0017
     - 69.42 +/- 0.58
   * - 12
     - 56.456 +/- 0.129
     - 0.2353 +/- 0.0010
     - 68.74 +/- 0.32

The largest error in n is 0.0042 (seed 5), in A 0.675 mV (seed 8) and in EA 1.84 meV (seed 8). Three more cases run without noise. A series generated at the upper ends of the bounds (A at its bound of 93.702 mV, n 0.25, EA 80 meV, which puts ten years at 125 C on the curve's end at 300 mV) and one at the lower ends (5 mV, 0.10, 60 meV) each come back exactly. The ring run's own aged rings, fitted as a series, give A 55.904 +/- 0.005 mV, n 0.2320 +/- 0.0000 and EA 70.005 +/- 0.013 meV, so the curve and the Stress stage's terms return the model that aged those netlists. ``tests/test_fit_seeds.py`` runs each seed as a case of its own, and a series whose ten-year shift at 125 C lies 20% past the curve's end fails with the message that names the point.

Bounds of A
~~~~~~~~~~~

For the fit test's series, which ends at ten years at 125 C, A is bounded by 5 to 93.702 mV, set by n at 0.25 and EA at 80 meV. The ring run's 25 C rings alone, fitted as a series, reach the model's own bound of 200 mV first (the curve would allow 204 mV, with EA at 60 meV since 25 C lies below Tref), and fit A and n with EA held at 70 meV: A 55.902 +/- 0.005 mV and n 0.2319.

Time on two cores
~~~~~~~~~~~~~~~~~

CI run 7224e8a ended SIGNOFF PASS in 2430 s (40.5 min): venv 44 s, the sample with the ring 1812 s, pytest 373 s (1096 passed, 2 xfailed, both listed misses), map 4 s, aging check 7 s, derate 6 s, derate check 0 s, ring check 16 s, fit test 14 s and signoff 152 s (faults 5 of 5 in 129 s). The ring's 28 runs (two fresh rings, ten aged rings and sixteen points of the curves, since the curve's 0 mV point is the fresh ring's deck) took 28.1 to 45.5 s each and 980.8 s together, under make's two jobs beside the arcs of the sample. The ring, the ring check and the fit test printed the figures of the ring run above to every digit, from a build of their own. The plan's 40 minutes are missed by half a minute (``ci:time``); the same sample without the ring took 1301 s in CI run 6f01d32 idle and 2000 s in CI run b65a080, so the ring's share, about 490 s on two cores, is smaller than the run-to-run spread of the sample.

Timed paths and derate Tcl
--------------------------

``make path`` times the mapped adder in OpenSTA and runs the same netlist of extracted cells in ngspice, at tt_025C_1v80 and tt_025C_1v80_nbti_10y_sp50. ``ivage derate`` writes ``build/sta/derate_CORNER.tcl`` for each aged corner, and ``make playback`` times the adder and one-instance designs with the fresh library plus that Tcl against the aged library.

Path deck rule
~~~~~~~~~~~~~~

The rule below, and the path constants in ``sta/adder4.sdc``, were written before any path deck had run.

- The path deck is a template of its own, ``ivage/templates/path.sp.j2``, apart from the arc deck. It instantiates each cell of the mapped netlist from the corner's netlist of that cell (``build/netlists/CORNER/CELL.spice``, extracted and at an aged corner aged), joins the nets as the mapped netlist joins them with no wire between them, so each internal net is loaded by the input pins on it alone, and puts the stated load of ``sta/adder4.sdc`` on each output that it names and nothing on the others.
- Each input that the case analysis sets is tied to its rail. The start pin is driven by a straight ramp whose 20 to 80% time equals the stated input transition times the library's slew derate, starting at 50 ps, as the arc decks' ramp does. Each edge of the start pin runs a transient of its own from the DC operating point with the pin at its level before the edge.
- The options are the timing decks' set, ``method=gear reltol=1e-5 trtol=0.15``, with the largest step left at ngspice's own bound of a fiftieth of the first stop time and no solver option, as in the arc decks, because the figure is of the same kind as theirs (a delay between 50% crossings through the same extracted cells) and the options study chose that set for it within a tenth of signoff's bound.
- The first stop time is the end of the ramp plus 1 ns. A transient in which an output of a compared path has not settled within 2% of its final rail by its stop time, or whose measure fails, runs again with the stop time doubled, at most three times, and the path then fails with no value. The largest step follows the first stop time, so a doubling moves no value.
- The sensitised edges are found from the cells' ``function`` strings in the corner's library, not from the simulation: every output of a compared path must toggle with the start pin under the case analysis, or the path fails before any deck runs.
- A path's delay is the time from the start pin's 50% crossing to the end pin's 50% crossing, for each edge of the start pin. OpenSTA's delay for the same edge must lie within 10% of ngspice's, the plan's bound for whole timed paths.

Runs
~~~~

The runs of this section ran on the 8-core machine of the ring's runs (Intel Xeon at 2.00 GHz), on 2026-12-22.

- The path run is ``ivage path tt_025C_1v80 tt_025C_1v80_nbti_10y_sp50`` and ``ivage path --report`` in CI run da3210c. The same commands on the development build folder, from the working tree that became commit da3210c, gave the same figures to every digit.
- The family run is ``make -j5 playback CORNERS="tt_025C_1v80 tt_025C_1v80_nbti_1y_sp50 tt_025C_1v80_nbti_3y_sp50 tt_025C_1v80_nbti_10y_sp50 tt_025C_1v80_nbti_10y_dc"`` from commit da3210c under ``taskset -c 3-7``, with all six cells, in the development build folder, which already held the CI sample's three cells at tt_025C_1v80 and its ten-year sp50 partner from a build of the same characterisation code. It built the rest, wrote the derate report and the four Tcl files, mapped the adder onto the fresh library and played every Tcl back.
- CI run da3210c is ``bash .ci/run`` on a clean clone of commit da3210c with an empty HOME under ``taskset -c 0,1``, while the family run held five other cores. Every step passed but signoff's lock check, which failed on two rows of the open list that the locked list does not hold (``derate:*`` and a row of nor3_4); the figures of the derate Tcl moved into the locked row ``derate:sta_tcl``.
- The OpenSTA probe is ``sta`` on one-instance clkinv_8 designs with the development build's tt_025C_1v80 library and one ``set_timing_derate`` line each (factors 2.0 on ``-rise``, then 2.0, 2.000001, 0.01, 0 and -1), on 2026-12-22.
- The hot run is ``make -j6 playback`` with ``CORNERS`` set to tt_100C_1v80 and its ten-year sp50 and dc partners, and then to tt_125C_1v80 and its ten-year sp50 partner, from commit 78a773f under ``taskset -c 2-7`` in the same build folder. The second stopped at the playback: OpenSTA warned on clkinv_8's late factor of 2.265529 at tt_125C_1v80_nbti_10y_sp50 (finding P2 of ``doc/design_review.rst``).
- The factor run is ``ivage derate`` and then ``ivage playback`` of the seven aged corners built (the four of tt_025C_1v80, the two of tt_100C_1v80 and tt_125C_1v80_nbti_10y_sp50), from the working tree that became the commit after 78a773f, which refuses a factor greater than 2.0 or not positive, on the libraries of the family and hot runs. The figures below of factors and playback at these corners are the factor run's; at the four corners of tt_025C_1v80 they equal the family run's.
- CI run 78a773f is ``bash .ci/run`` on a clean clone of commit 78a773f, under the same conditions as CI run da3210c while the hot run held cores 2 to 7. It ended SIGNOFF PASS.

The adder's paths
~~~~~~~~~~~~~~~~~

``make map`` maps ``designs/adder4.v`` onto four fa_1 of the fresh library, and both corners time that one netlist, as a team that maps once and times with the fresh and the aged library would. ``sta/adder4.sdc`` holds each bit's a and b at opposite levels, alternating from bit to bit (a high at bits 0 and 2, b high at bits 1 and 3), so the carry passes through CIN_COUT__A1_B0 and CIN_COUT__A0_B1 in turn and ends in sum[3] = !carry[3] (CIN_SUM__A0_B1), and sum[0] = !cin is the shortest path. The input transition at cin is 0.1 ns and the load on sum[3] and sum[0] 5 fF. Delays in ps from cin at 50% to the end pin at 50% (path run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - cin
     - End
     - OpenSTA
     - ngspice
     - Error
   * - tt_025C_1v80
     - late, to sum[3]
     - rise
     - fall
     - 1021.93
     - 1035.49
     - -1.31%
   * - tt_025C_1v80
     - late, to sum[3]
     - fall
     - rise
     - 1697.79
     - 1682.45
     - +0.91%
   * - tt_025C_1v80
     - early, to sum[0]
     - rise
     - fall
     - 400.79
     - 401.45
     - -0.16%
   * - tt_025C_1v80
     - early, to sum[0]
     - fall
     - rise
     - 501.67
     - 493.86
     - +1.58%
   * - tt_025C_1v80_nbti_10y_sp50
     - late, to sum[3]
     - rise
     - fall
     - 1094.71
     - 1108.46
     - -1.24%
   * - tt_025C_1v80_nbti_10y_sp50
     - late, to sum[3]
     - fall
     - rise
     - 1863.42
     - 1848.59
     - +0.80%
   * - tt_025C_1v80_nbti_10y_sp50
     - early, to sum[0]
     - rise
     - fall
     - 429.74
     - 430.71
     - -0.23%
   * - tt_025C_1v80_nbti_10y_sp50
     - early, to sum[0]
     - fall
     - rise
     - 546.37
     - 537.47
     - +1.65%

All eight lie within 1.7% of ngspice, against the plan's 10%. Ten years of sp50 stress add, in OpenSTA against ngspice: 72.78 against 72.97 ps on the late path with cin rising (-0.3% of ngspice's change), 165.64 against 166.14 ps with cin falling (-0.3%), 28.95 against 29.26 ps on the early path with cin rising (-1.1%) and 44.70 against 43.62 ps with cin falling (+2.5%). At each carry stage OpenSTA's arrival lies within 1.6% of ngspice's 50% crossing (``build/reports/path.md``, section "Stages"). Each of the eight transients ran twice: the first stop time of the rule, the ramp's end plus 1 ns (1.217 ns), comes before the late path's end has settled when cin falls (1.68 ns), and the deck holds one stop time for both ends; the doubled stop settled every end, and the values are the second run's. Nothing of the deck rule was changed after the results were seen.

Derate factors
~~~~~~~~~~~~~~

OpenSTA applies ``set_timing_derate -cell_delay -rise`` to the arcs whose related pin rises (its ``Search::timingDerate`` takes the arc's from edge for a cell delay), not to the output's rising edge that Liberty's ``cell_rise`` names: in the OpenSTA probe, a one-instance clkinv_8 on the development build's tt_025C_1v80 library with ``-late -rise 2.0``, OpenSTA doubled the delay of a rising A, whose output falls (finding P1 of ``doc/design_review.rst``). So each factor belongs to a cell and an edge of its related pin, and is taken from the table of the output edge that each arc's ``timing_sense`` gives: for fa_1 a rising related pin draws on ``cell_rise`` of its positive arcs and ``cell_fall`` of its negative ones. The late factor is the largest ratio of aged to fresh delay over those tables at the points of the fresh grid where the fresh delay is at least 20 ps, rounded up at the sixth decimal, and the early factor the smallest, rounded down. Each factor is then tested at every point of the aged tables, the points below 20 ps included; at the rows and columns that the aged refinement added, the fresh delay is the fresh table's bilinear value there, as OpenSTA reads it. Because the difference of two bilinear surfaces is bilinear on every cell of the finer grid, a factor that bounds every point of the aged grid bounds every slew and load inside the table's range. A margin that is negative by less than 1e-9 ps is the rounding of the sum and counts as zero. A factor that is not positive, or greater than 2.0, also refuses the cell: in the OpenSTA probe, OpenSTA read factors of 0 and -1 with no word and warned on 2.000001 but not on 2.0 (Warning 469), so such a Tcl would not read cleanly.

Factors at tt_025C_1v80_nbti_10y_sp50, with the point that sets each (slew in ns, load in pF) and the median ratio over the points from 20 ps up (family run; the rows of clkinv_8, nor3_4 and fa_1 are those of CI run da3210c to every digit):

.. list-table::
   :header-rows: 1

   * - Cell
     - Related edge
     - Late
     - Set by (slew, load)
     - Early
     - Set by (slew, load)
     - Median
   * - clkinv_8
     - rise
     - 1.000882
     - cell_fall (0.0381, 0.00187)
     - 0.412120
     - cell_fall (1.5, 0.0005)
     - 0.9985
   * - clkinv_8
     - fall
     - 1.360518
     - cell_rise (1.5, 0.0005)
     - 1.080261
     - cell_rise (0.0381, 0.00187)
     - 1.1149
   * - nor3_4
     - rise
     - 0.999449
     - C_Y__A0_B0 cell_fall (0.467, 0.154)
     - 0.731231, refused
     - C_Y__A0_B0 cell_fall (1.288, 0.0013)
     - 0.9926
   * - nor3_4
     - fall
     - 1.238636
     - A_Y__B0_C0 cell_rise (1.5, 0.0005)
     - 1.077762
     - C_Y__A0_B0 cell_rise (0.202, 0.00338)
     - 1.1168
   * - maj3_1
     - rise
     - 1.111437
     - C_X__A0_B1 cell_rise (0.01, 0.156)
     - 1.012603
     - C_X__A1_B0 cell_rise (1.5, 0.0005)
     - 1.0559
   * - maj3_1
     - fall
     - 1.159487
     - C_X__A1_B0 cell_fall (1.5, 0.0005)
     - 1.038026
     - C_X__A1_B0 cell_fall (0.0231, 0.156)
     - 1.0945
   * - mux2i_2
     - rise
     - 1.122264
     - S_Y__A01_A10 cell_rise (0.01, 0.108)
     - 0.821249
     - A1_Y__A01_S1 cell_fall (1.5, 0.0005)
     - 0.9942
   * - mux2i_2
     - fall
     - 1.223522
     - S_Y__A00_A11 cell_rise (1.5, 0.0005)
     - 1.012622
     - S_Y__A01_A10 cell_fall (0.01, 0.108)
     - 1.1186
   * - fa_1
     - rise
     - 1.108529
     - CIN_SUM__A0_B0 cell_rise (0.01, 0.156)
     - 1.008664
     - CIN_SUM__A1_B1 cell_rise (1.5, 0.0005)
     - 1.0544
   * - fa_1
     - fall
     - 1.165123
     - CIN_SUM__A1_B1 cell_fall (1.5, 0.0005)
     - 1.036764
     - CIN_SUM__A1_B1 cell_fall (0.01, 0.156)
     - 1.1031
   * - a222oi_1
     - rise
     - 0.999711, refused
     - C2_Y__A10_A20_B10_B20_C11 cell_fall (0.202, 0.0005)
     - 0.897385
     - C1_Y__A10_A20_B10_B20_C21 cell_fall (1.5, 0.0005)
     - 0.9941
   * - a222oi_1
     - fall
     - 1.212869
     - B1_Y__A10_A20_B21_C10_C20 cell_rise (1.5, 0.0005)
     - 1.088580
     - C1_Y__A10_A20_B10_B20_C21 cell_rise (0.202, 0.00113)
     - 1.1261

A single factor per cell and edge is a bound, not a model: clkinv_8's early factor for a rising A, 0.412, sits far below its median of 0.9985, because ten years speed its slowest-input fall from 41.64 to 17.16 ps. Two cells are refused, and the Tcl stops a design that uses either with an error that names the cell, its factor, the point where it fails and the aged library to time with instead:

- nor3_4, early, rising related pin: 0.731231 times the fresh 6.087 ps of C_Y__A0_B0 ``cell_fall`` at 1.5 ns and 0.5 fF is 4.451 ps, where the aged delay is -3.466 ps, 7.917 ps faster. This is the second review's case 2: a factor formed from 20 ps up does not reach the small delays that aging speeds up most.
- a222oi_1, late, rising related pin: its falling outputs barely age (largest ratio 0.999711 at the fresh grid's points from 20 ps up), while at a row that the aged refinement added the fresh table's bilinear value lies 1.1% below the aged simulation (438.542 ps against 443.408 ps at A1_Y__A21_B10_B20_C10_C20, 0.863 ns and 21.1 fF), so 0.999711 times the fresh delay there is 4.993 ps faster than aged. Since aging slows no falling output of a222oi_1 at a point of the fresh grid from 20 ps up, the gap at that row reads as the fresh table's interpolation error, which the refinement's bound allows; no direct fresh run at that point was made.

At the other aged corners of tt_025C_1v80 the same two cells are refused at every corner and the other four bound. nor3_4 misses its early factor by 4.809, 6.154 and 12.056 ps at 1y sp50, 3y sp50 and 10y dc, at the same point, and at 3y sp50 its late factor 0.999530 also misses by 2.215 ps at a row that the aged refinement added (0.374 ns, 106.5 fF); a222oi_1 misses its late factor by 4.547, 5.947 and 3.702 ps at 1y sp50, 3y sp50 and 10y dc. At the hotter corners clkinv_8 is refused too (factor run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Refused, with the factor that fails and its least margin in ps
     - Bound
   * - tt_100C_1v80_nbti_10y_sp50
     - clkinv_8 late rise 0.999432 (-0.252), nor3_4 early rise 0.217398 (-20.560), a222oi_1 late rise 0.998930 (-3.027)
     - maj3_1, mux2i_2, fa_1
   * - tt_100C_1v80_nbti_10y_dc
     - clkinv_8 late rise 0.999308 (-0.256) and late fall 2.068333 (above 2.0), nor3_4 early rise -0.197528 (not positive), a222oi_1 late rise 0.998593 (-3.158)
     - maj3_1, mux2i_2, fa_1
   * - tt_125C_1v80_nbti_10y_sp50
     - clkinv_8 late fall 2.265529 (above 2.0), nor3_4 late rise 0.998225 (-2.067) and early rise 0.087647 (-23.488), a222oi_1 late rise 0.998652 (-3.179)
     - maj3_1, mux2i_2, fa_1

clkinv_8's late factor for a rising A misses by 0.25 ps at a row that the aged refinement added (0.0531 ns, 11.5 fF), where the fresh table's bilinear value is 43.935 ps and the aged simulation 44.163 ps, by the same mechanism as a222oi_1's. Its late factor for a falling A grows with temperature, 1.360518 at 25 C, 1.901051 at 100 C sp50, 2.068333 at 100 C dc and 2.265529 at 125 C: at 1.5 ns and 0.5 fF the ten-year rise of the slowest input more than doubles (131.401 to 271.781 ps at 100 C dc). The early factor of a rising A falls as far, to 0.052917 at 100 C dc, where the same fall drops from 75.900 to 4.016 ps. The release's other five aged corners (ss_100C_1v60 and its two, ff_n40C_1v95_nbti_10y_sp50, tt_n40C_1v80_nbti_10y_sp50 and tt_150C_1v80_nbti_10y_dc) have not run the Tcl. All of it stands in ``derate:sta_tcl``.

``ivage check derate`` recomputes clkinv_8's four factors from the two Liberty tables, read with its own regular expressions, at the points that the factor table names, taking the table from the ``timing_sense`` of the arc in the fresh library: at tt_025C_1v80_nbti_10y_sp50, 29.6445 over 29.6184 ps gives 1.000881 (Tcl 1.000882, rounded up), 306.4430 over 225.2400 ps 1.360518, 17.1624 over 41.6441 ps 0.412121 (Tcl 0.412120, rounded down) and 35.0493 over 32.4452 ps 1.080261 (CI run da3210c). A doubled factor, factors swapped between the edges, and a factor 1.1e-6 from its ratio each fail it in ``tests/test_derate_tcl.py``.

Playback
~~~~~~~~

The adder's four paths and every arc of every cell that the Tcl does not refuse, in a one-instance design at the smallest, middle (the geometric middle of each axis's range, off the grid) and largest slew and load of its table, were timed in OpenSTA with the fresh library plus the Tcl and with the aged library, late (max) and early (min), for both edges of the related pin. No played-back path is on the unsafe side at any of the seven aged corners built (factor run), nor in CI at tt_025C_1v80_nbti_10y_sp50 (CI runs da3210c and 78a773f, 228 paths of clkinv_8 and fa_1). The adder at tt_025C_1v80_nbti_10y_sp50, in ps:

.. list-table::
   :header-rows: 1

   * - Path
     - cin
     - Fresh plus Tcl
     - Aged library
     - Difference
   * - late, to sum[3]
     - rise
     - 1132.837
     - 1094.712
     - +38.125
   * - late, to sum[3]
     - fall
     - 1978.130
     - 1863.423
     - +114.707
   * - early, to sum[0]
     - rise
     - 404.262
     - 429.739
     - -25.477
   * - early, to sum[0]
     - fall
     - 520.115
     - 546.368
     - -26.253

The derate makes the late path 3.5% and 6.2% slower than the aged library does, and the early path 5.9% and 4.8% faster: the price of one factor per cell and edge. The price grows with temperature: at tt_125C_1v80_nbti_10y_sp50 the late path is 77.113 and 261.474 ps slower with the derate than with the aged library (6.6% and 13.8%), and the early path 65.688 and 47.614 ps faster (factor run). The least margin of a one-instance path at tt_025C_1v80_nbti_10y_sp50 is 0.054 ps late and 0.175 ps early for clkinv_8, whose factors are set at its own grid points, and 5.321 and 3.466 ps for fa_1 (family run, ``build/reports/playback.md``). The designs of every refused cell stop with its name in OpenSTA at every corner, as the Tcl intends. OpenSTA read every Tcl file of the factor run and of CI runs da3210c and 78a773f with no error or warning on every other design, since the run of each design fails on any line that starts with either.

Time on two cores
~~~~~~~~~~~~~~~~~

In CI run da3210c, with five other cores busy with the family run, the path step took 37 s (two corners, two transients each run twice, under make's two jobs), the playback 7 s, of which 4 s wrote the derate report again (the test command now calls the playback directly), and the derate check 0 s; pytest took 332 s (1189 passed, 2 xfailed, both listed misses), its new path, OpenSTA and derate Tcl tests among them. The sample took 2075 s against 1812 s in CI run 7224e8a, which had the machine's other cores freer, and the whole run 2685 s. CI run 78a773f, with the hot run on six other cores, took 2688 s: sample 2048 s, pytest 352 s (1189 passed, 2 xfailed), path 42 s, playback 2 s and signoff 164 s.

CharLib as a peer
-----------------

``make peer`` runs CharLib, the open characteriser that a team would reach for instead, on the same fresh extracted netlists as ours at tt_025C_1v80, and compares the two libraries arc by arc at the points both hold (``reports/peer.md``).

Peer rule
~~~~~~~~~

The rule below was fixed before the comparison ran, with two exceptions named where they stand; the only values seen before it were those of a trial of clkinv_8 on the four corners of its grid, used to check that CharLib ran.

- CharLib is charlib 1.0.0 with PySpice 1.5 from PyPI, in ``.venv-peer``, because it pins numpy below 2. Its deck, options (``autostop nopage nomod post=1 ingold=2 trtol=1``), measures (``prop_in_out``, 50% to 50%, and ``trans_out``, the raw time between the slew thresholds), worst-case pick and Liberty writer are used as they are.
- It is given the corner's netlist itself, ``build/netlists/tt_025C_1v80/CELL.spice``, inside a wrapper subcircuit that ties VPB to VPWR and VNB to VGND, because CharLib wires only the pins that it names as its supplies and floats every other port it does not drive; our deck ties the bodies the same way. It includes the same model library and section (``libs.tech/combined/sky130.lib.spice``, ``tt``), runs at 25 C, and runs in a folder with our ``.spiceinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``, one thread).
- Thresholds come from the kit's header: 50% for delay, 20% and 80% for slew. CharLib takes its slew as the time of the whole input ramp, so each kit slew is given as the slew times the slew derate over the threshold span (1.0 / 0.6 here), and CharLib's index_1 is read back the same way. Its ``trans_out`` is divided by the kit's slew derate of 1.0. Loads are the kit's, in pF.
- The grid is the kit grid of each arc; at tt_025C_1v80 all pins of one output share one grid, as CharLib requires. CharLib takes one test vector per pin and edge in a run and needs one for every operand of the output's function, so each run takes the k-th side state of every pin of the output, pins' side states in arc-name order; every output of the six cells has equal counts per pin, so no arc is left out. Its pick of the worst side state then has one candidate and picks nothing. The function is the kit's, with each negated pin in brackets, because CharLib evaluates it as Python with ``!`` read as ``not`` (the brackets were added when the first run of nor3_4 stopped on ``not A& not B``).
- CharLib's ``simulation_timestep``, which sets its ``.tran`` step and so its largest step, is a fiftieth of our deck's first stop time at the smallest kit point, the least over the run's arcs (11.09 ps for clkinv_8): our deck's own largest step there, so that CharLib's step is nowhere coarser than ours at that point. Its default, a quarter of the smallest slew, makes a run of the largest slew take minutes (the plan, section "Proof").
- Two things are added to PySpice and nothing to CharLib (``ivage/peer_charlib.py``). PySpice 1.5's shared-library mode drops ngspice 45's ``.measure`` results, which CharLib reads, and CharLib's documentation asks for a modified PySpice that no registry serves; the lines that ngspice prints under "Measurements for" are read and handed to the analysis, and a measure that failed or is missing stops the run. And each deck runs in a child process forked before any circuit is loaded, because in one process the shared library takes longer to load each further deck (load timing below).
- A point disagrees where the two values differ by more than 5% of CharLib's and by more than 2 ps, the project's bound on a table value. At the worst such point of each cell and table both decks run again directly, and, added after the first three cells had run with no disagreeing point, at the largest gap beyond 5% where none disagrees: ours at its own options and at the options study's tight reference, and CharLib's deck, as written by CharLib, as it was, with a tenth of its step, and with a tenth of its step and ``reltol=1e-6 abstol=1e-15 vntol=1e-7``. The deck whose value changes under tight options is the one that moved, and which of CharLib's runs reaches its tight value names the cause.
- The cost is each job's CPU seconds, measured by the job's own process around CharLib (its Python and every ngspice child) and then around our deck on the same points, on the same core; a point is one slew and load of one arc, both edges.

Runs
~~~~

The runs of this section ran on the 8-core development machine, on 2026-12-22.

- The peer run is ``make peer JOBS=6`` of all six cells on the whole kit grid under ``taskset -c 2-7``, from the working tree that became commit d029b89, with the plan, run and driver code as committed there, in the development build folder, whose tt_025C_1v80 library of all six cells was built from commit 74a8b9c. Its last twelve jobs (a222oi_1 k7 slew rows 2 to 6 and k8) ran in a second ``make -f build/peer/jobs.mk -j 2`` under ``taskset -c 0,1``, after the first trial CI run had ended there. It ran 147 jobs and 8624 CharLib transients, for 4312 points of both libraries and 17248 compared values.
- The probe run is ``make -j 6 peer-probe`` under ``taskset -c 0-5`` on the peer run's build, from the same working tree. ``reports/peer.md`` is ``ivage peer report`` of both runs at commit d029b89.
- The load timing is CharLib on clkinv_8 at the smallest slew and two loads (one capacitance deck and four transients), once with each deck loaded in the one process and once with the fork, each on a core of its own (``taskset -c 2`` and ``-c 3``), from commit 876bc03 and a script outside the project that replaces the fork for the first. In the one process the five decks took 3.9, 8.1, 13.8, 22.5 and 28.9 s to load; with the fork the four transients took 14.3 s, 3.6 s each. A probe of the same kind on an earlier day gave 13, 33 and 55 s for the first three, under conditions that were not recorded.
- The trial CI run is ``bash .ci/run`` on a clean clone of a trial commit of this work (146d16d, the peer code before the probes' step-alone run) with an empty HOME under ``taskset -c 0,1``, beside the peer run on cores 2 to 7. It ended SIGNOFF PASS in 1363 s.

Gap per cell and table
~~~~~~~~~~~~~~~~~~~~~~

Every arc of the six cells is in both libraries and every point of CharLib's tables is on ours, so the two are compared at all 4312 points of each of the four tables, 17248 values (peer run). The gap is (ivage - CharLib) / CharLib.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Points
     - Median (%)
     - Worst (%)
     - Worst at (arc, slew ns, load pF)
   * - a222oi_1
     - cell_fall
     - 2646
     - +0.01
     - -2.39
     - C1_Y__A11_A20_B11_B20_C21, 0.01, 0.0005
   * - a222oi_1
     - cell_rise
     - 2646
     - +0.02
     - +1.12
     - C1_Y__A10_A21_B10_B20_C21, 0.0230506, 0.0005
   * - a222oi_1
     - fall_transition
     - 2646
     - -0.14
     - -4.79
     - C1_Y__A10_A20_B10_B21_C21, 0.0531329, 0.0005
   * - a222oi_1
     - rise_transition
     - 2646
     - +0.03
     - -0.44
     - C1_Y__A10_A20_B10_B20_C21, 0.122474, 0.0005
   * - clkinv_8
     - cell_fall
     - 49
     - +0.06
     - -0.64
     - A_Y, 0.01, 0.00187299
   * - clkinv_8
     - cell_rise
     - 49
     - +0.04
     - +2.20
     - A_Y, 0.01, 0.00187299
   * - clkinv_8
     - fall_transition
     - 49
     - -0.17
     - -11.53
     - A_Y, 0.0230506, 0.0005
   * - clkinv_8
     - rise_transition
     - 49
     - -0.17
     - -9.58
     - A_Y, 0.01, 0.00187299
   * - fa_1
     - cell_fall
     - 882
     - +0.01
     - +0.40
     - A_SUM__B1_CIN1, 0.01, 0.00130167
   * - fa_1
     - cell_rise
     - 882
     - -0.01
     - +0.35
     - CIN_SUM__A0_B0, 0.0230506, 0.0005
   * - fa_1
     - fall_transition
     - 882
     - -0.30
     - -1.92
     - CIN_SUM__A1_B1, 0.01, 0.0005
   * - fa_1
     - rise_transition
     - 882
     - -0.24
     - -5.59
     - B_COUT__A1_CIN0, 0.01, 0.0005
   * - maj3_1
     - cell_fall
     - 294
     - +0.02
     - +0.64
     - C_X__A0_B1, 0.01, 0.0005
   * - maj3_1
     - cell_rise
     - 294
     - -0.01
     - +0.59
     - C_X__A1_B0, 0.01, 0.0005
   * - maj3_1
     - fall_transition
     - 294
     - -0.30
     - -1.48
     - C_X__A0_B1, 0.282311, 0.0005
   * - maj3_1
     - rise_transition
     - 294
     - -0.21
     - -5.21
     - A_X__B0_C1, 0.122474, 0.0005
   * - mux2i_2
     - cell_fall
     - 294
     - +0.01
     - -2.46
     - A1_Y__A01_S1, 0.01, 0.0005
   * - mux2i_2
     - cell_rise
     - 294
     - +0.01
     - +0.71
     - A0_Y__A10_S0, 0.01, 0.0005
   * - mux2i_2
     - fall_transition
     - 294
     - -0.21
     - -2.95
     - S_Y__A00_A11, 0.0531329, 0.0005
   * - mux2i_2
     - rise_transition
     - 294
     - +0.01
     - -0.33
     - S_Y__A00_A11, 0.0230506, 0.0005
   * - nor3_4
     - cell_fall
     - 147
     - +0.17
     - +1.93
     - B_Y__A0_C0, 0.01, 0.0005
   * - nor3_4
     - cell_rise
     - 147
     - +0.01
     - +0.91
     - C_Y__A0_B0, 0.0230506, 0.0012991
   * - nor3_4
     - fall_transition
     - 147
     - -0.54
     - -12.70
     - C_Y__A0_B0, 0.0230506, 0.0005
   * - nor3_4
     - rise_transition
     - 147
     - +0.01
     - +0.25
     - C_Y__A0_B0, 0.0230506, 0.0012991

The median gap of every cell and table lies within 0.6%, and every delay within 2.5%. The largest gaps are transitions at the smallest loads, where the output edge is 11 to 39 ps long: 35 points lie beyond 5% (none of them a delay; 15 of nor3_4, 9 of clkinv_8, 8 of fa_1 and 3 of maj3_1), all at the three smallest loads of their grids, and all but one within 2 ps of CharLib. The histograms of each arc's four tables are in ``build/peer/histograms/CELL/ARC.png`` (not committed).

Disagreeing points and their cause
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One point disagrees by the rule: fa_1 ``B_COUT__A1_CIN0`` rise_transition at 0.01 ns and 0.0005 pF, 33.899 ps from ours against 35.908 ps from CharLib, 5.59% and 2.009 ps apart (peer run). At it and at the largest gap beyond 5% of every other cell and table that has one, the probe run ran both decks directly:

.. list-table::
   :header-rows: 1

   * - Cell, table, arc
     - Slew (ns), load (pF)
     - ivage, ivage tight (ps)
     - CharLib, direct, step / 10, tight (ps)
   * - clkinv_8 fall_transition A_Y
     - 0.0230506, 0.0005
     - 11.632, 11.611
     - 13.148, 13.148, 11.620, 11.622
   * - clkinv_8 rise_transition A_Y
     - 0.01, 0.00187299
     - 13.576, 13.576
     - 15.014, 15.014, 13.573, 13.578
   * - nor3_4 fall_transition C_Y__A0_B0
     - 0.0230506, 0.0005
     - 12.597, 12.579
     - 14.430, 14.430, 12.607, 12.588
   * - maj3_1 rise_transition A_X__B0_C1
     - 0.122474, 0.0005
     - 32.564, 32.498
     - 34.354, 34.354, 32.490, 32.488
   * - fa_1 rise_transition B_COUT__A1_CIN0
     - 0.01, 0.0005
     - 33.899, 33.810
     - 35.908, 35.908, 33.827, 33.829

At every one CharLib moved: its deck's own value is 5.7 to 14.6% from its tight run, ours 0.0 to 0.3% from its own. The cause is CharLib's step: a tenth of it alone, with CharLib's own options, brings CharLib within 0.2% of its tight run and within 0.3% of ours. The step is the rule's ``simulation_timestep`` (11.09 ps for clkinv_8, about as long as the output edge there), through which CharLib's ``.tran`` line sets the largest step; our deck has the same largest step at these points and stays within 0.3% of its tight run. Why it needs no finer step was not measured; the options in which the two decks differ are the method (gear in ours, ngspice's trapezoidal default in CharLib's), reltol (1e-5 against ngspice's 1e-3) and trtol (0.15 against 1). A direct run of CharLib's deck as CharLib wrote it gives CharLib's table value to its printed digits at all five points, and CharLib run again on one point alone gives the same value as in the whole run, so the deck files are the decks that CharLib ran and no value depends on the points run before it.

Cost
~~~~

In the peer run each job ran CharLib and then our deck on the same points on the same core, and measured each in the CPU seconds of its own process and of the processes it waited for:

.. list-table::
   :header-rows: 1

   * - 
     - CPU s
     - Points
     - CPU s per point
   * - CharLib
     - 38446.7
     - 4312
     - 8.916
   * - ivage
     - 2926.6
     - 4312
     - 0.679

CharLib takes 13.1 times our CPU per point. It runs one transient per point and edge, each in an ngspice that loads the models afresh: the transients took 35825.5 s, 4.15 s each, with the fork that the rule adds. Of our 2926.6 s, 2452.9 s loaded the models, once per arc of each job, that is once per slew row; without the loading our deck took 0.110 s per point, 81 times less than CharLib. The library build loads the models once per arc: clkinv_8's arc at tt_025C_1v80 took 50.3 s for its 332 points, 0.152 s per point, in the build of the development folder's library from commit 74a8b9c. Our values in the peer run equal the written library's to 4.4e-13 ps at every point, so the cost is that of the library's own values.

In CI
~~~~~

``make test`` runs ``make peer`` on clkinv_8 on the four corners of its kit grid, two jobs of two points each (16 compared values): in the trial CI run the step took 28 s on the two cores, with CharLib at 10.3 s and ours at 2.1 s of CPU per point (ours there is almost all model loading). Installing ``.venv-peer`` is part of ``make test``'s set-up and is not timed on its own.
