Design review findings
======================

The first plan was reviewed once before any code was written. Each finding below keeps its number, so a test or an open row can point at it. Where the part is not built yet, the last column names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A planted patch in the Age stage changes only the source, so an aging check that reads a library built before the patch still passes, and the hot and cold corners were never built in CI.
     - high
     - ``ivage check aging`` runs Stress, Age, Characterise and Write itself for clkinv_8 at 25, 125 and -40 C on a 2 x 2 sub-grid.
     - ``make check-aging`` (``ivage check aging``) and the five ``[[fault]]`` entries of ``signoff/ivage.toml``, which ``signoff run`` plants in a copy; ``tests/test_check_aging.py``
   * - R2
     - signoff reads ``build/netlists/CORNER/CELL.spice`` at a fresh corner, but extraction wrote elsewhere and Age skipped fresh corners.
     - high
     - Age runs for every corner and writes the extracted netlist unchanged for a fresh one.
     - ``tests/test_age.py`` (byte-identical fresh netlist); ``signoff run signoff/ivage.toml`` on the CI sample, whose logic and arcs checks simulate ``build/netlists/tt_025C_1v80/``
   * - R3
     - The kit's load grids differ per cell and between COUT and SUM of fa_1, so a merge that compares grids fails, and a union grid gives near-duplicate points.
     - high
     - Every table states its own index values, templates are named by shape, and the merge compares only the conventions.
     - ``tests/test_liberty.py`` (two cells with different grids; headers that disagree fail); signoff's liberty check on the CI sample
   * - R4
     - ``abc -liberty`` cannot map with these libraries.
     - high
     - Yosys maps by structure against functional models written from each library's ``function`` strings, and a SAT proof checks the result.
     - ``make map`` on every written library (``vote3.v`` onto four maj3_1 and ``adder4.v`` onto four fa_1 on the written tt libraries) and ``tests/test_mapping.py``, which also maps both on Liberty cases of our own; the CI sample holds neither cell (``map:every_library``)
   * - R5
     - One target per cell and corner ran fa_1's 18 arcs in series, and the CI sample was over budget.
     - high
     - One make target per arc, refinement runs only new points, and the CI sample drops maj3_1.
     - ``build/states/CELL.mk`` from ``ivage states``; the step times that ``.ci/run`` prints
   * - R6
     - At the smallest slew the clkinv_8 fall increment is a fraction of a picosecond, so a 10% bound on it fails at random.
     - high
     - Rise is compared at the grid point of largest increment within 10% or 0.5 ps, and fall must only stay below rise.
     - ``tests/test_check_aging.py`` (each bound just inside and just outside, in both regimes); ``make check-aging`` in CI
   * - R7
     - A 31-stage ring and a fit test of 28 direct runs take over 20 minutes on 2 cores.
     - high
     - An 11-stage ring measured over crossings 3 to 8, and a fit test drawn from cached sensitivity curves.
     - ``make ring`` (one ngspice run a target) and ``make fit-test`` in CI, the fit test reading its curves from the ring's cache; ``tests/test_fit_seeds.py`` (one case per seed); the ring's time on two cores in ``doc/results.rst``, section "CI time on two cores"
   * - R8
     - Fresh fall delays cross zero at large slew and small load, so an aged-over-fresh ratio misreads a speed-up.
     - medium
     - Increments in ps, ratios only where the fresh delay is at least 20 ps, worst profile by increment, and an early derate from the smallest ratio.
     - ``tests/test_derate.py`` (no ratio at a fresh delay of 19.999, 0.5, 0 and -3 ps, a ratio at 20 and 20.001 ps; worst profiles with unequal increments in both orders and a tie); ``make derate`` and ``ivage check derate`` in CI; ``tests/test_derate_tcl.py`` (each factor tested at every point, a point below 20 ps just inside and just past the late and the early bound, a cell with no qualifying point refused)
   * - R9
     - The release build is 12 to 33 CPU hours, not 8.
     - medium
     - Per-arc targets and a restated budget, to be replaced by the measured release run.
     - ``make release`` over all nineteen corners from an empty cache, with the CPU and points per arc of each corner, in ``doc/results.rst`` (sections "Corners built" and "Release run from an empty cache"): 1525 arcs, 483.7 CPU minutes in the arcs, the build 68.4 minutes and the whole run 71.9 minutes on 8 cores in release run c42b1a6; open: ``cut:release`` (other rows still open) and ``bench:corner``
   * - R10
     - The ring sensitivity curve stopped at 200 mV while the fit's bounds reach 205 mV.
     - medium
     - The curve spans 0 to 300 mV and a candidate outside it is an error.
     - ``tests/test_fit.py`` (a shift just below 0 and just past 300 mV refused); ``tests/test_fit_seeds.py`` (series at the upper and lower bounds of the fit, the longest and hottest point on the curve's end)

Second review
-------------

A second reading of the plan, without simulation, raised three more cases. We ran the shortest simulation that shows each where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - States ran at 1.80 V only, so the stress at a 1.60 V or 1.95 V corner used gate voltages from another supply. At ss_100C_1v60 a 10y sp50 shift then came out larger than the dc shift that should bound it.
     - States runs its operating points again at each corner's process, temperature and supply, and Stress reads the PMOS bias of that corner. The aging check adds ss_100C_1v60_nbti_10y_sp50 to its hand calculation of dVth.
     - ``tests/test_stress.py`` and ``tests/test_states.py`` (bias per corner); ``ivage check aging`` at 1.60 V
   * - 2
     - A derate factor formed only where the fresh delay is at least 20 ps is still applied by OpenSTA to every delay of the cell, so small or negative delays get an optimistic late or early factor and a hold violation can hide.
     - Each early and late factor is tested against the aged delay at every grid point, and the Tcl stops with an error for a cell that no factor bounds.
     - ``ivage derate`` tests each factor at every point of the aged tables and writes the refusal into the Tcl (``tests/test_derate_tcl.py``: a point below 20 ps just inside and just past each bound, OpenSTA stopped by the Tcl on a refused cell with its name); ``make playback`` in CI, where nor3_4 is refused at tt_025C_1v80_nbti_10y_sp50 and its one-instance designs stop with its name
   * - 3
     - The ring check compares one absolute frequency within 10%, which a drift wrong by a factor of 2 passes.
     - Compare the drift itself against the drift predicted from aged and fresh Liberty stage delays, within 25% of the drift.
     - ``ivage check ring`` in CI at tt_025C_1v80_nbti_10y_sp50 (``tests/test_check_ring.py``: each bound just inside and just past in both directions, a drift of the wrong sign, swapped transitions and capacitances); ``playback:ring`` keeps the corners where no ring runs

Findings of the timed paths
---------------------------

Building the derate Tcl and its playback raised two more cases, and the paths into fanouts a third.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - P1
     - OpenSTA's ``set_timing_derate -cell_delay -rise`` and ``-fall`` select an arc by its from edge, the related pin's, not by the output edge that Liberty's ``cell_rise`` and ``cell_fall`` name (``Search::timingDerate`` in OpenSTA takes ``arc->fromEdge()`` for a cell delay). A factor taken from ``cell_rise`` and written under ``-rise`` derates an inverting cell's falling outputs: in a one-instance clkinv_8 with ``-late -rise 2.0``, OpenSTA doubled the delay of a rising A, whose output falls.
     - Each factor belongs to an edge of the related pin and is taken from the table of the output edge that the arc's ``timing_sense`` gives, so an edge of a cell with arcs of both senses (fa_1's SUM) bounds rising and falling outputs together.
     - ``tests/test_derate_tcl.py`` (``test_playback_catches_factors_written_for_the_output_edge``, and the hand calculation, which reads the sense from the library, fails on swapped edges); ``make playback`` in CI
   * - P2
     - OpenSTA 3.1 warns on a derate factor greater than 2.0 (Warning 469), and reads a zero or negative one with no word (a probe on one clkinv_8 instance), so a negative factor would reach the timing unnoticed. clkinv_8's late factor for a falling A reaches 2.265529 at tt_125C_1v80_nbti_10y_sp50, and nor3_4's early factor for a rising A -0.197528 at tt_100C_1v80_nbti_10y_dc, so the Tcl would not read cleanly or would carry a negative factor.
     - A factor greater than 2.0 or not positive refuses its cell, and the Tcl stops a design that uses it.
     - ``tests/test_derate_tcl.py`` (a factor of 2.0 and one of 2.000001, each in OpenSTA as well; a negative factor refused)
   * - P3
     - Pin capacitance as the whole charge timed fanouts 25% slow; to 50%, chains 18% fast.
     - Each edge's charge to 70%, the best share measured; paths of two or more stages may time 15% fast.
     - ``make path``, ``sta/fanout.toml``; ``path:fanout``

Review of the extraction, refinement and budget changes
-------------------------------------------------------

Measurements on commit c25bff7 showed five of the six cells outside the kit median, and the extraction, refinement and budget parts of the plan were changed and reviewed again. Where the part is not built yet, the last column names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The kit's device subcircuits add ``rsh * nrd`` and ``rsh * nrs`` (259 ohm a side on a w = 1 um PMOS) on top of Magic's diffusion and licon resistance, so every cell but clkinv_8 came out slow, with rise transitions up to 28% slow at every load.
     - high
     - Every MOSFET of an RC netlist gets ``nrd=0 nrs=0``.
     - ``tests/test_extract.py::test_rc_netlist_matches_cdl`` (both on every device of the six cells); ``tests/test_study.py::test_zero_nrd_removes_the_model_resistance`` (one-device deck against ``2 * rsh * 0.14 / w`` from the model file); signoff's reference check on the written library
   * - E2
     - The netlists carry no ``sa``, ``sb`` or ``sd``, so the models' stress effect is off, and uniform values from the CDL move single and multi-finger devices the wrong way.
     - high
     - ``sa``, ``sb`` and ``sd`` of every gate measured from the kit's GDS with klayout and matched to Magic's devices by position.
     - ``tests/test_layout.py`` (a single finger, clkinv_8's fingers, a rotated twin); ``tests/test_extract.py`` (pairing and matching, each failure); the study in ``doc/extraction.rst``
   * - E3
     - Refinement that splits both axes at every missed centre gives 275 to 751 points per arc.
     - medium
     - Refinement by axis from edge midpoints.
     - ``tests/test_refine.py`` (``test_slew_curvature_adds_rows_only``, ``test_load_curvature_adds_columns_only``, ``test_pure_twist_adds_one_slew_and_one_load``); points per arc of every corner in ``doc/results.rst``, section "Corners built"
   * - E4
     - Stress at 1.60 V and 1.95 V took gate voltages from a States run at 1.80 V.
     - high
     - States runs per operating point and Stress reads that corner's bias.
     - ``tests/test_stress.py::test_sp50_below_dc_at_1v60``
   * - E5
     - The model library load takes 9 s of CPU on a slow machine and an arc pays it every round, so a corner misses its CPU goal.
     - high
     - One ngspice session per arc for all its rounds, and a corner goal of 50 CPU minutes.
     - ``tests/test_char.py::test_one_session_serves_every_round``; ``tests/test_spice.py`` (session, cache per point, against a batch run); ``make bench`` at tt_025C_1v80, with its model loads, in ``doc/results.rst``, section "Benchmark". The corner goal itself is still missed (``bench:corner``).
   * - E6
     - With refinement by axis, one level of splitting took two sessions, so three rounds confirmed only one level.
     - medium
     - One round is one level: new rows, their centres and their edge midpoints run together.
     - ``tests/test_refine.py::test_steep_surface_needs_two_levels`` and ``test_kink_ends_as_a_miss_after_three_rounds``
   * - E7
     - fa_1 and maj3_1 have L-shaped diffusions, so a gate's ``sb`` differs across its width (fa_1's output PMOS: 0.26 um over 58% and 2.465 um over 42%).
     - medium
     - The gate is sliced at every change of the outline and the slices combined as BSIM4 does.
     - ``tests/test_layout.py::test_fa_1_output_pmos_is_sliced`` (sb_eff = 0.452 um) and ``test_combination_by_hand``

Review of the cost, draw and corner changes
-------------------------------------------

Measurements on commit b75b4a5 showed CI at 58 to 70 minutes on two cores, a corner at 72 to 187 CPU minutes and 38% of the ss_100C_1v60 points run twice. The simulation runner, characterisation, proof, sign-off and budget parts of the plan were changed and reviewed once more. The figures of the failing cases below are the reviewers', from the design review of the plan, section "Review of the cost, draw and corner changes"; the CI runs that cover F1 are named in ``doc/results.rst``. Where the part is not built yet, the last column names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The cache key held the deck text, and the deck names the netlist by its absolute path, so in signoff's copy of the project every deck missed the cache and the five faults took 786 s. Even with a key free of paths, a copy still simulates the aged half of the aging check, because every planted patch changes the aged netlists.
     - high
     - The key is taken over the deck text with each included path replaced by the digest of that file's content. ``IVAGE_CACHE`` names one cache for the checkout, pytest, the sample build and signoff's fault copies, and CI is timed again.
     - ``tests/test_spice.py`` (two checkouts at different paths give one key, one changed byte gives another, a missing file fails); ``tests/test_faults.py`` (no planted patch touches the code whose result a cache entry keeps); ``tests/test_shared_cache.py`` (copies of the project in other folders sharing one cache simulate only what a planted patch changes, counted); each fault's time and simulated runs in ``doc/results.rst``, section "Release run from an empty cache"
   * - F2
     - A saddle passes the centre probe: along slew and along load the interpolation errors have opposite signs, so they cancel at the centre of a grid cell while an edge midpoint is off by 5%. On the kit's ss tables 112 of 2600 interior cells have this shape.
     - medium
     - Each axis runs its edge midpoints where its own curvature estimate exceeds a fraction of the bound, whatever the centre shows, and every probe that was run is compared.
     - ``tests/test_refine.py::test_saddle_is_caught_by_its_edge_midpoints`` (the cell of F2, -6.9 ps along slew and +8.1 ps along load); the draws of ``doc/results.rst``, section "Random draws". A bump that no grid line shows is not caught (``refine:bump_between_probes``)
   * - F3
     - A draw uniform over each table's range lands in the last grid cell 42 to 49% of the time and in the curved cells at the smallest slew and load under 1% of the time, so it measures the flat part of the table.
     - medium
     - ``ivage draw`` picks a grid cell uniformly and then a point uniform inside it.
     - ``tests/test_draw.py`` (cell-uniform sampling on a table with unequal cells); the draws of ``doc/results.rst``, section "Random draws"
   * - F4
     - The account of the ss and ff misses leaves nor3_4 at ff_n40C_1v95 unexplained: it has one side state per pin, so the kit's best_edges tables cannot be the cause, and its cell_fall is 51% slower than the kit's while a weaker pull-up would make it faster.
     - medium
     - The cause is stated as open, with the near-zero fall delays at large slews as the share still to be measured.
     - open: ``study:ss_ff_cause``
   * - F5
     - A probe policy from the centre estimate alone skips about 10 of 36 centres per table, which leaves about 191 points per arc and 68 to 99 CPU minutes a corner, over both goals.
     - medium
     - The policy is chosen by a written rule from a tt_025C_1v80 build in which every centre was simulated, so its cost and its misses are known before it is adopted.
     - the replay of the tt_025C_1v80 build and the policy it chose, and the benchmark at tt_025C_1v80 in ``doc/results.rst`` (sections "Probe policy" and "Benchmark")

Review of the deck, draw and derate changes
-------------------------------------------

Review runs on commit 4c5ade5 found that the second edge of every point started from the state that the first edge had left, so the tables of the stacked cells were up to 11.2% fast at the smallest slew and load (nor3_4 A to Y cell_rise 127.7 ps against 143.8 ps from the DC state), where neither signoff's sampled arcs check nor our own draw looked. The characterisation, simulation runner, derate, ring, proof and budget parts of the plan were changed and reviewed once more. The figures of the failing cases below are the reviewers', from the design review of the plan, section "Review of the deck, draw and derate changes". Where the part is not built yet, the last column names the open row or the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Aging speeds some falling edges up, and the dc profile more than sp50 (clkinv_8 cell_fall at 1.5 ns and 0.5 fF: 41.6 ps fresh, 17.2 ps at sp50, 13.7 ps at dc). A worst profile taken by the largest increment then picks sp50 for a hold check, and a derate check on one late path passes even with a doubled factor or with rise and fall swapped.
     - high
     - Two worst profiles per arc and edge, the largest increment for late paths and the smallest for early ones. Each derate factor is given with the point that sets it and its median ratio, and is recomputed from the two Liberty tables in a test. The path playback also times an early path.
     - ``ivage derate`` names both worst profiles of every arc and edge (``tests/test_derate.py``: both orders and a tie, late and early; ``ivage check derate`` recomputes one rise and one fall increment and their ratios from the two Liberty tables in CI); ``ivage check derate`` recomputes clkinv_8's late and early factors of both related edges from the two Liberty tables at the points that set them (``tests/test_derate_tcl.py``: a doubled factor, swapped edges, a factor just inside and just past its tolerance); ``make playback`` times the adder's early path and every arc's early paths with the derate (``tests/test_derate_tcl.py``: a played-back path on either side of the aged one, late and early)
   * - G2
     - The fresh and aged arcs refined their grids each on its own, so 48 of the 88 arcs at tt_025C_1v80 had other grids than their aged partners, and an increment at an aged-only point subtracted an interpolated fresh value (clkinv_8 cell_fall at 1.2877 ns and 0.622 pF: +2.88 ps, where two direct runs give -0.64 ps).
     - medium
     - An aged arc starts from its fresh partner's final grid and refines from there, so every fresh grid point is an aged one, and the Makefile makes the fresh arc first. Increments are taken only at points that both tables hold.
     - ``tests/test_char.py::test_every_fresh_grid_point_is_an_aged_grid_point``, and the tests of an aged arc whose fresh partner is missing, failed or garbled. The increments themselves belong to the derate report (``derate:report``)
   * - G3
     - The ring's sensitivity curve ends at 300 mV, but parameters inside the fit's bounds give 640 mV after ten years at 125 C, so a fit step or a test at the bounds leaves the curve.
     - medium
     - The upper bound of A follows the curve at the series' longest time and hottest temperature, and a series past the curve fails with a message that names the point.
     - ``tests/test_fit.py`` (the bound against the review's 640 mV, the low end of n below two years, a point past the curve and one beyond the reach of the bounds); ``tests/test_fit_seeds.py`` (a series at 125 C past the ring's own curve fails naming its point; A = 0.2 V leaves the curve)
   * - G4
     - One transient per edge with a ``reset`` before each cost 1.41 times the two-edge blocks on 120 a222oi_1 points, which would put a corner near 72 CPU minutes and a slow CI host past its limit.
     - medium
     - The ramp and the load are changed with ``alter`` on the source and the capacitor, which needs no ``reset``, and each transient stops once its output has settled.
     - ``tests/test_char.py`` (an edge block holds no ``reset``, and a doubled limit leaves its step bounds alone); ``make bench`` at tt_025C_1v80 and CI on two cores, in ``doc/results.rst``, sections "Benchmark" and "CI time on two cores"
   * - G5
     - In a piped ngspice session a transient ended by ``stop when`` prints "simulation interrupted", which the runner's list of fatal messages matched, so every point would have failed.
     - low
     - The runner reads an interrupted run as its normal end only after that run's "condition met" line. A run that meets its condition at its final point leaves ngspice's stop request pending, and the runner takes it up before the next block.
     - ``tests/test_spice.py`` (a run stopped by its condition passes, an interruption without its condition line fails, a condition met at the final point does not stop the next run)

Review of the noise margins, the canonical extraction and the cache placement
-----------------------------------------------------------------------------

Review runs on commit dcfa88a found that Magic writes the coupling capacitors of a222oi_1 in an order that changes from one extraction to the next, so two builds of one commit were not equal byte for byte, and that the release spent 26.7 of its 150.4 minutes copying a cache that lay inside the build folder into each of signoff's five fault copies. The extraction and simulation runner parts of the plan were changed, and a noise margins part was added for the next release. The figures of the failing case below are the reviewers', from the design review of the plan, section "Review of the noise margins, the canonical extraction and the cache placement". Rows H2 to H4 of that review belong to the noise margins, which are not built yet (``next:noise_margins``), and are added with them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A cache in the user's folder outlives commits, but its key covered the deck, its included files and the ngspice version, not the code that read the result lines nor the ``.spiceinit`` of the run folder, so a later commit with a changed reader would read records that an older one wrote. Python also turns an empty HOME into ``/.cache`` and an empty XDG_CACHE_HOME into a folder inside the checkout, and a CI that used the default would read its whole sample from an earlier landing's cache.
     - high
     - The key also takes a digest of the runner's result-reading code and of the ``.spiceinit`` text. An empty or relative HOME or XDG_CACHE_HOME with no ``IVAGE_CACHE`` stops the command with a message naming ``IVAGE_CACHE``, a cache folder that cannot be written is an error, and ``.ci/run`` keeps a cache of its own inside the clean clone.
     - ``tests/test_spice.py`` (a changed reader, a changed result pattern and a changed ``.spiceinit`` each give a new key; run folders go once cached and stay after a failure); ``tests/test_faults.py::test_every_reader_of_result_lines_enters_the_key``; ``tests/test_kit.py`` (the default folders, each refusal, an unwritable folder, the command's message); ``tests/test_shared_cache.py`` (copies of the project in other folders sharing one cache simulate only the decks that a planted patch changes, counted); CI on a clean clone simulating its sample in its own cache
