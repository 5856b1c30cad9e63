Results
=======

Every figure below names the run that made it. "CI run f73c173" is ``bash .ci/run`` on a clean clone of commit f73c173, with an empty HOME, on the 8-core development machine, on 2026-12-19.

Fresh corner tt_025C_1v80
-------------------------

Each arc starts on the kit's grid for its pin pair and is refined at cell centres until bilinear interpolation agrees with ngspice within 2% or 1 ps. The table gives the state after refinement (CI run f73c173).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Rounds
     - Points simulated
     - Table
   * - clkinv_8
     - A_Y
     - 2
     - 615
     - 17 x 17
   * - nor3_4
     - A_Y__B0_C0
     - 1
     - 275
     - 11 x 13
   * - nor3_4
     - B_Y__A0_C0
     - 1
     - 275
     - 11 x 13
   * - nor3_4
     - C_Y__A0_B0
     - 2
     - 665
     - 14 x 22

Agreement with the kit
----------------------

signoff's reference check takes the median of the relative error of every delay and slew entry against the kit's own tt_025C_1v80 tables. The bound is 10%.

.. list-table::
   :header-rows: 1

   * - Library
     - Entries
     - Kit median
     - Run
   * - clkinv_8 (the written library)
     - 1156
     - 4.94%
     - CI run f73c173, ``kit_median_error_tt_025C_1v80_extracted_pct``
   * - clkinv_8 and nor3_4
     - 3532
     - 10.08%
     - signoff run on the same tables with both cells listed, 2026-12-19
   * - nor3_4 alone
     - 2376
     - 11.99%
     - the same run, median over nor3_4's rows of ``reference.tt_025C_1v80.csv``

nor3_4 is therefore left out of the written library and listed in ``signoff/pending``. Its tables agree with ngspice (signoff's arcs check, 27 of 27 items in the run with both cells), so the gap is between our extracted netlist and the kit's characterisation. Our RC netlist is slower than the kit's tables and the C-only netlist is faster. An extraction study of 2026-12-19 on a 3 x 3 sub-grid (slew index 0, 2 and 4, load index 1, 3 and 5) gave these median signed errors against the kit:

.. list-table::
   :header-rows: 1

   * - Netlist
     - nor3_4 C to Y
     - clkinv_8 A to Y
   * - RC (``extresist all``, the flow's)
     - +11.4%
     - +3.1%
   * - C only
     - -9.4%
     - -11.3%

Most of nor3_4's excess comes from the diffusion contact resistance that Magic's sky130A technology assigns to each licon cut (585 ohm on p diffusion). The layout has single cuts on both Y drain strips of the C-input PMOS and on the stack nodes. None of Magic's documented ``extresist`` options changes that resistance, so we keep the extraction as it is.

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

CI time
-------

Step times as ``.ci/run`` printed them in CI run f73c173 (8 cores; the sample build runs ``make -j`` with one job per core).

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - install check
     - 1 s
   * - virtual environment
     - 17 s
   * - pytest
     - 28 s
   * - CI sample (extraction to merged library)
     - 99 s
   * - map
     - 0 s
   * - open list
     - 0 s
   * - signoff run
     - 1 s
   * - total
     - 146 s

The whole run used 5.5 minutes of CPU, so it stays within a few minutes on 2 cores.
