Results
=======

Every figure below names the run that made it. "CI run f73c173" and "CI run cf03da3" are ``bash .ci/run`` on a clean clone of that commit, with an empty HOME, on an 8-core machine of the first measurements, on 2026-12-19.

Runs
----

Three newer runs give most figures below. They ran on the 8-core development machine, where a load of the model library takes 7.2 s of CPU (see Cost).

- The full build of 2026-12-20 is ``make -j6`` of the per-cell libraries of all six cells at tt_025C_1v80 and tt_025C_1v80_nbti_10y_sp50, from commit d993286 (six fa_1 arcs at tt were run again under commit a5ca762, which only gives each worker its own run folder). The extraction study ran on the same machine at the same time, so nine or more jobs shared eight cores, and the CPU times carry that load.
- CI run d36cbf6 is ``bash .ci/run`` on a clean clone of commit d36cbf6 under ``taskset -c 0,1``, so on two cores, with an empty HOME but for pip's cache of an attempt a minute earlier. The study held the other six cores.
- The sign-off run of 2026-12-20 is ``signoff run signoff/written.toml`` on the libraries merged from that build, all six cells at both corners. It ended SIGNOFF PASS: liberty 44 of 44, logic 14 of 14, arcs 1446 of 1446 and reference 1 of 1.

Fresh corner tt_025C_1v80 and its aged partner
----------------------------------------------

Each arc starts on the kit's grid for its pin pair and is refined at cell centres until bilinear interpolation agrees with ngspice within 2% or 1 ps, in at most three rounds. Every arc of the six cells passed at both corners (full build of 2026-12-20). The CPU time is the sum of ``cpu_s`` over the cell's arc files, the ngspice runs included.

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
     - 615
     - 17 x 17
     - 364 s
     - 751
     - 483 s
   * - nor3_4
     - 3
     - 275, 415, 628
     - 11 x 13 to 13 x 22
     - 935 s
     - 275, 477, 628
     - 1099 s
   * - maj3_1
     - 6
     - 199, 199, 199
     - 9 x 11
     - 777 s
     - 180, 193, 199
     - 766 s
   * - mux2i_2
     - 6
     - 85, 237, 275
     - 7 x 7 to 11 x 13
     - 689 s
     - 123, 243, 275
     - 859 s
   * - fa_1
     - 18
     - 85, 165, 299
     - 7 x 7 to 9 x 15
     - 4459 s
     - 85, 178, 330
     - 6604 s
   * - a222oi_1
     - 54
     - 237, 259, 275
     - 9 x 13 to 11 x 13
     - 6256 s
     - 237, 260, 315
     - 8132 s

The fresh corner took 3.7 CPU hours and the aged one 5.0, 8.7 in all. Counting the library loads and retries, a fa_1 point cost 1.5 s of CPU at the fresh corner and 2.1 s at the aged one, against 0.45 to 0.75 s for the other cells at the fresh corner.

Agreement with the kit
----------------------

signoff's reference check takes the median of the relative error of every delay and slew entry against the kit's own tt_025C_1v80 tables, at our table points. The bound is 10%. ``ivage study --reference`` takes the same medians per cell from signoff's listing (``models/reference.tt_025C_1v80.csv``). Over all rows it gives 7.01%, signoff's own figure, and every cell is within the bound, so all six are written at both corners (sign-off run of 2026-12-20).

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
     - 1156
     - 5.73%
     - +2.4%
     - +2.0%
     - +2.1%
     - +3.6%
   * - nor3_4
     - 2388
     - 8.54%
     - +2.1%
     - +14.0%
     - +11.4%
     - +9.9%
   * - maj3_1
     - 2376
     - 4.63%
     - -1.7%
     - -2.7%
     - +7.2%
     - +4.2%
   * - mux2i_2
     - 2952
     - 9.11%
     - +2.1%
     - +7.7%
     - +9.9%
     - +13.1%
   * - fa_1
     - 5976
     - 5.62%
     - +2.5%
     - -1.3%
     - +9.5%
     - +4.5%
   * - a222oi_1
     - 28496
     - 7.32%
     - -10.0%
     - +4.3%
     - -4.1%
     - +4.8%
   * - all six
     - 43344
     - 7.01%
     -
     -
     -
     -

The table columns are signed medians of (ours - kit) / kit. Before the extraction was changed (commit c25bff7), nor3_4 missed at 11.99% and was left out, and the other four cells were not built. ``doc/extraction.rst`` compares the netlist variants cell by cell.

Aged corner tt_025C_1v80_nbti_10y_sp50
--------------------------------------

Ten years of NBTI stress at 25 C and 1.80 V, every input high half of the time. ``doc/stress_model.rst`` states the model. Every PMOS of clkinv_8 sees Vgs = -1.80 V when A is low and 0 V when it is high, so each of the 12 gets the same shift (full build of 2026-12-20, ``build/stress/tt_025C_1v80_nbti_10y_sp50/sky130_fd_sc_hd__clkinv_8.csv``):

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

The aged minus fresh delay over the kit's 7 x 7 grid points, in ps, from the arc tables of the full build of 2026-12-20.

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
