Results
=======

Every figure below names the run that made it. "CI run f73c173" and "CI run cf03da3" are ``bash .ci/run`` on a clean clone of that commit, with an empty HOME, on the 8-core development machine, on 2026-12-19.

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

Aged corner tt_025C_1v80_nbti_10y_sp50
--------------------------------------

Ten years of NBTI stress at 25 C and 1.80 V, every input high half of the time. ``doc/stress_model.rst`` states the model. Every PMOS of clkinv_8 sees Vgs = -1.80 V when A is low and 0 V when it is high, so each of the 12 gets the same shift (CI run cf03da3, ``build/stress/tt_025C_1v80_nbti_10y_sp50/sky130_fd_sc_hd__clkinv_8.csv``):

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

The aged minus fresh delay over the kit's 7 x 7 grid points, in ps (CI run cf03da3). nor3_4 is characterised at both corners but left out of the written libraries.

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
     - 1.69
     - 20.88
     - 168.30
   * - clkinv_8
     - A_Y
     - fall
     - -25.22
     - -0.31
     - 0.02
   * - nor3_4
     - A_Y__B0_C0
     - rise
     - 13.19
     - 45.68
     - 217.50
   * - nor3_4
     - A_Y__B0_C0
     - fall
     - -11.79
     - -0.76
     - -0.28
   * - nor3_4
     - C_Y__A0_B0
     - rise
     - 9.31
     - 32.35
     - 162.39
   * - nor3_4
     - C_Y__A0_B0
     - fall
     - -9.76
     - -0.19
     - -0.11

The rise grows with slew and load because the weakened pull-up sets it. The fall gets faster at large slews and small loads, where the weaker PMOS fights the pull-down for less of the input ramp. In nor3_4 the lower PMOS of the stack are stressed less: the A devices get 79.74 mV (duty 0.5), B 74.53 mV (duty 0.375) and C 57.81 mV (duty 0.125).

The aging check (``make check-aging``) runs Stress, Age, Characterise and Write itself for clkinv_8 on the sub-grid of slew indices 1 and 4 and load indices 2 and 5, and compares at the point of largest rise increment (CI run cf03da3):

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
     - 42.11 ps
     - 42.14 ps
     - -0.18 ps
   * - tt_125C_1v80_nbti_10y_sp50
     - 0.6585 V
     - 158.08 mV
     - 158.08 mV
     - 70.96 ps
     - 71.06 ps
     - -0.85 ps
   * - tt_n40C_1v80_nbti_10y_sp50
     - 1.0135 V
     - 37.31 mV
     - 37.31 mV
     - 22.69 ps
     - 22.69 ps
     - -0.05 ps
   * - ss_100C_1v60_nbti_10y_sp50
     - 0.7913 V
     - 87.27 mV
     - 87.27 mV
     -
     -
     -

signoff plants the five faults of ``tests/faults/`` in copies of the project, and the aging check caught each one (CI run cf03da3, faults 5 of 5).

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

On 2 cores (the same script under ``taskset -c 0,1``, so ``make -j`` ran two jobs) commit 1dcb0e2 took 584 s in all: pytest 97 s, the CI sample 307 s, map 1 s, the aging check 1 s and signoff with its five faults 160 s. That is well inside the 60 minute limit.
