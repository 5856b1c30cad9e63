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
     - ``make map`` on every written library and ``tests/test_mapping.py``; adder4 and vote3 are not built yet (``map:every_library``)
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
     - not built yet: ``ring:bench``, ``ring:fit``
   * - R8
     - Fresh fall delays cross zero at large slew and small load, so an aged-over-fresh ratio misreads a speed-up.
     - medium
     - Increments in ps, ratios only where the fresh delay is at least 20 ps, worst profile by increment, and an early derate from the smallest ratio.
     - not built yet: ``derate:report``, ``derate:worst_profile``, ``derate:sta_tcl``
   * - R9
     - The release build is 12 to 33 CPU hours, not 8.
     - medium
     - Per-arc targets and a restated budget, to be replaced by the measured release run.
     - not built yet: ``release:signoff``
   * - R10
     - The ring sensitivity curve stopped at 200 mV while the fit's bounds reach 205 mV.
     - medium
     - The curve spans 0 to 300 mV and a candidate outside it is an error.
     - not built yet: ``ring:fit``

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
     - not built yet: ``derate:sta_tcl`` and ``playback:derate`` carry the rule
   * - 3
     - The ring check compares one absolute frequency within 10%, which a drift wrong by a factor of 2 passes.
     - Compare the drift itself against the drift predicted from aged and fresh Liberty stage delays, within 25% of the drift.
     - not built yet: ``playback:ring`` carries the rule
