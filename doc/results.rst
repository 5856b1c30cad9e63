Results
=======

This page gives the measured figures of ivage as the flow stands today. Every figure names the run that made it, and section "Runs" says what each run was, on which commit and machine, and what ran beside it. When a later run replaces a figure, the figure is taken out of this page, and git keeps the earlier text.

Runs
----

Three 8-core machines ran them: the development machine, the Xeon machine (Intel Xeon at 2.00 GHz, 24 GB) and the EPYC machine (AMD EPYC, 23 GB). The same work takes longest on the Xeon machine and least on the EPYC machine (tt_025C_1v80's arcs took 57.8 CPU minutes in release run f19cda7 and 29.2 in release run c42b1a6, for the same points). Where runs shared a machine, each set of jobs was held to its own cores with ``taskset``, so the CPU times of each carry the load of the others. A CI run is ``bash .ci/run`` on a clean clone of its commit with an empty HOME, under ``taskset -c 0,1``.

.. csv-table::
   :header-rows: 1
   :widths: 45 20 15 20

   "Run", "Commit and date", "Machine and cores", "Beside it"
   "sample run: ``make -j3 sample ring``, ``make map``, ``make -k -j3 path`` and ``make check-ring`` with the CI sample's cells and corners, in a copy of the working tree that became ac58c03, with the user cache folder, and ``signoff run signoff/ivage.toml --only arcs -v`` on its build", "the working tree that became ac58c03, 2026-12-24", "EPYC machine, cores 0 to 2", "the release run of the same tree on cores 3 to 7"
   "125 C run: ``make -j2`` of clkinv_8 at tt_125C_1v80 and its ten-year sp50 partner in the sample run's folder, then ``ivage check ring tt_125C_1v80_nbti_10y_sp50``", "the working tree that became ac58c03, 2026-12-24", "EPYC machine, cores 1 and 2", "the release run on cores 3 to 7 and a pytest run"
   "CI run ac58c03, in an empty folder with an empty HOME of its own. Its sample build, timed paths, drift check at 25 C and signoff report gave the sample run's figures to every digit, and ``libs/`` holds its two libraries.", "ac58c03, 2026-12-24", "EPYC machine, cores 0 and 1", "the release run on cores 2 to 7"
   "release run ac58c03: ``make -j5 release`` under GNU time in a copy of the working tree that became ac58c03, from an empty user cache folder. Two helper builds of the same tree in folders of their own, ``make -j1`` of tt_150C_1v80_nbti_10y_dc, tt_n40C_1v80_nbti_10y_sp50 and tt_125C_1v80_nbti_10y_sp50 on core 2 and ``make -j2`` of the two ss_100C_1v60 aged corners and tt_100C_1v80_nbti_10y_sp50 on cores 0 and 1 after CI run ac58c03 had ended, shared its cache.", "the working tree that became ac58c03, 2026-12-24", "EPYC machine, cores 3 to 7, and cores 2 to 7 from its 44th minute on", "the sample run, the 125 C run, a pytest run, CI run ac58c03 and the helper builds"
   "release run 5ada483: ``make -j 6 release`` on a clean clone, with the user cache folder that the day's sample builds had filled", "5ada483, 2026-12-23", "EPYC machine, cores 2 to 7", "a CI run of 5ada483 on cores 0 and 1"
   "drift scan: the drift check's prediction at both temperatures, on the libraries of a release build of the working tree of 2026-12-23 that did not land, which took the charge to 80%, with clkinv_8 A's capacitance measured by the product's deck to 50%, 60%, 70% or 80% of the ramp or as the whole charge (a script outside the project)", "b61e470 with the working changes of 2026-12-23, which did not land", "EPYC machine, core 2", "signoff on that release build"
   "capacitance scan: the fanout cases timed in OpenSTA with copies of the sample's two libraries in which the pin capacitance of clkinv_8, nor3_4 and fa_1 is the charge to 50%, 70%, 80% or 100% of the ramp or the whole charge, measured by the product's deck with only its window changed, against the product's ngspice runs of the cases read from the cache (a script outside the project)", "b61e470 with the working changes of 2026-12-23, which did not land", "EPYC machine, one core each", "the day's sample builds"
   "kit library run: the fourteen cases of ``sta/fanout.toml`` timed in OpenSTA with the kit's own tt_025C_1v80 library, against the ngspice delays of the same cases in the sample run's fanout result (a script outside the project)", "the working tree that became ac58c03, 2026-12-24", "EPYC machine, core 0", "the release run on cores 3 to 7"
   "chain probe: the chain's second stage in ngspice, once driven by node n1 of the chain as recorded in a run of the fanout deck and once by a straight ramp of the same 20 to 80% time and 50% crossing, its output carrying the chain's fanout with 100 fF in place of the third stage's own fanout (the recorded edge gave the chain's own stage delay, 150.82 against 150.81 ps) (a script outside the project)", "code of 5ada483, 2026-12-23", "EPYC machine, one core", "the day's sample builds"
   "release run c42b1a6: ``make -j 8 release`` on a clean clone with its own virtual environment and an empty user cache folder (``~/.cache/ivage``, the default), under GNU time. It builds all nineteen corners from extraction on, the ring, the playback and the drift checks, and runs signoff on the three release configurations.", "c42b1a6, 2026-12-22", "EPYC machine (AMD EPYC, 8 cores, 23 GB), eight jobs on eight cores", "editing alone"
   "CI run 436a60e, in an empty folder with an empty HOME of its own", "436a60e, 2026-12-22", "EPYC machine, cores 0 and 1", "the other six cores idle"
   "benchmark c42b1a6: ``make bench JOBS=8`` (ss_100C_1v60) from the clone of release run c42b1a6, in ``build/bench`` with a cache of its own", "c42b1a6, 2026-12-22", "EPYC machine, eight jobs", "editing alone"
   "study run: ``make -j 8 study-corners`` in the working tree that became the commit after c42b1a6, with the user cache folder that release run c42b1a6 had filled, run twice because the first run stopped at nor3_4's failed arcs, and then ``ivage study --corners-report``", "c42b1a6 with the failed-arc handling of the study, 2026-12-22", "EPYC machine, eight jobs", "editing alone"
   "order run: ``ivage extract sky130_fd_sc_hd__a222oi_1`` six times at once, each into a build folder of its own, then one a222oi_1 arc at three points on two of the netlists with the product's bench and session and the cache off (a script outside the project)", "code of 44fc8cf, 2026-12-22", "EPYC machine, six processes, then one core", "nothing"
   "release run f19cda7: ``make -j 8 release`` on a clean clone with an empty cache, its own virtual environment, an empty HOME and ``../shared/lock`` reachable from its parent folder, under GNU time. It builds all nineteen corners from extraction on and runs signoff on the three release configurations. ``make map`` ran in the same clone afterwards.", "f19cda7, 2026-12-21 evening", "Xeon, eight jobs on eight cores", "editing and three runs of the derate tests during the build (under three minutes in all), and during its faults step the derate run on two cores and, on one, ``ivage check derate`` at six aged corners and the dVth comparison"
   "derate run: ``ivage derate`` on the twelve aged corners, on a copy of release run f19cda7's libraries, states and stress files, so that nothing it wrote reached the build that the faults step was copying.", "988a3d5 (f19cda7 with the report's temperature table and reversal list, their tests and the open list, and nothing that builds a library), 2026-12-21 evening", "Xeon, two cores", "the release run's faults step"
   "dVth comparison: the stress model's formula evaluated apart from the product, in a few lines of Python, at tt_100C_1v80's two aged corners and at ss_100C_1v60_nbti_10y_dc, ff_n40C_1v95_nbti_10y_sp50, tt_125C_1v80_nbti_10y_sp50 and tt_n40C_1v80_nbti_10y_sp50", "no commit, 2026-12-21 evening", "Xeon, one core", "the release run's faults step"
   "derate run 5d697ab: ``make derate`` on the six aged corners of the release build of 2026-12-21 (``make -j 8 all`` of eleven corners from a clean clone of commit ebae255 with an empty cache, which gave the same points per arc as release run f19cda7), then ``ivage check derate`` at each", "5d697ab, 2026-12-21", "Xeon, cores not recorded", "not recorded"
   "characterised run: ``signoff run signoff/characterised.toml --only liberty,logic,arcs,reference`` on the release build of commit 9288242, ``make -k -j6`` of tt_025C_1v80, its ten-year sp50 partner, tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95 from a clean clone, which gave the same points per arc as release run f19cda7", "9288242, 2026-12-21", "Xeon, cores 2 to 7", "not recorded"
   "characterised run of 2026-12-20: the same on the release build of 2026-12-20, ``make -k -j7`` of the same five corners from the working tree that became commit b31793e, whose deck ran both edges of a point in one transient", "b31793e, 2026-12-20", "development machine, cores not recorded", "not recorded (its build ran beside a pytest run, a benchmark and two signoff runs)"
   "build before: ``make -k -j7`` of all six cells at tt_025C_1v80 from an empty cache, one ngspice batch per round and retry, both axes split at every centre that missed", "d890685, 2026-12-20", "development machine, seven jobs", "not recorded"
   "build after: ``make -k -j3`` of all six cells at tt_025C_1v80 and its ten-year sp50 partner from an empty cache, refined by axis, whose deck ran both edges of a point in one transient, and its sign-off run, ``signoff run signoff/written.toml`` on the merged libraries (SIGNOFF PASS)", "555cef8, 2026-12-20", "development machine, cores 0 to 5", "a benchmark of ss_100C_1v60 on the same cores, and a trial CI run on cores 6 and 7"
   "options study: ``ivage options CELL`` for the six cells at once, with the study's code and candidates as committed", "working tree of 555cef8, date not recorded", "development machine, six processes at once", "not recorded"
   "replay run: ``ivage probes tt_025C_1v80`` on the six cells and then ``ivage probes tt_025C_1v80 --report``, with ``IVAGE_BUILD`` and ``IVAGE_CACHE`` naming a ``make -k -j6`` build of tt_025C_1v80 from the working tree that became commit d852da9, whose refinement ran every centre", "working tree that became 2b90caa, 2026-12-21", "Xeon, cores not recorded", "not recorded"
   "benchmark: ``make bench BENCH_CORNER=tt_025C_1v80 JOBS=6`` from a clean clone", "cffce46, 2026-12-21", "Xeon, cores 2 to 7", "not recorded"
   "limit sweep: ``ivage limits CELL tt_025C_1v80 ARC SLEW LOAD`` at stop-time limits of 1, 2, 4 and 8 ns, with ``IVAGE_BUILD`` naming the benchmark's build folder", "9288242, 2026-12-21", "Xeon, core 0", "not recorded"
   "draw of seed 22: ``ivage draw 22 4 tt_025C_1v80`` on the benchmark's library and netlists, with a cache of its own", "9288242, 2026-12-21", "Xeon, core 0 or 1", "a draw of another build on the other core"
   "draw deck test: a run of ``tests/test_draw.py``", "9288242, 2026-12-21", "not recorded", "not recorded"
   "draws of seed 16: ``ivage draw 16 4 CORNER`` on each of six corners of the release build of 2026-12-21 (derate run 5d697ab), in its clone", "5d697ab, 2026-12-21", "Xeon, six draws at once on cores 2 to 7", "CI run c1d3435 on cores 0 and 1"
   "extraction timing: ``ivage extract sky130_fd_sc_hd__clkinv_8`` three times, each into an empty build folder", "code of f008d5c, 2026-12-21", "Xeon, core 5", "not recorded"
   "ring options study: the ring deck rendered with each candidate's options and a fixed stop time per ring (10 ns fresh and 20 ns at 300 mV at tt_025C_1v80, 16 and 24 ns at tt_125C_1v80), run with ``ngspice -b``", "commit not recorded, 2026-12-21 or 22", "Xeon, each deck on a core of its own", "for the frequencies, up to nine decks ran at once, and for the CPU times the seven candidates ran as one batch, each with its four rings in turn"
   "ring run: ``make -j 6 ring`` with the ring decks of commit 7224e8a, in a build folder that held clkinv_8 at tt_025C_1v80 and its ten-year sp50 partner, then ``ivage ring`` and ``ivage fit --test``, which simulated nothing new", "7224e8a, 2026-12-21 or 22", "Xeon, cores 2 to 7", "not recorded"
   "drift checks: ``ivage check ring tt_025C_1v80_nbti_10y_sp50`` on the ring run's build, and ``ivage check ring tt_125C_1v80_nbti_10y_sp50`` after clkinv_8 was built at tt_125C_1v80 and its ten-year sp50 partner in the same folder", "7224e8a, 2026-12-21 or 22", "Xeon, cores not recorded", "not recorded"
   "solver comparison: the ring run's fresh tt_025C_1v80 deck once with ``.option klu`` and once with ``.option sparse``, with ``rusage all`` at its end", "decks of 7224e8a, 2026-12-21 or 22", "Xeon, one core each", "four other ring decks on other cores"
   "CI run 7224e8a, in an empty folder", "7224e8a, 2026-12-21 or 22", "Xeon, cores 0 and 1", "the tt_125C_1v80 build of the drift checks, a whole pytest run for six minutes, and edits"
   "CI run da3210c, and the path run, its ``ivage path tt_025C_1v80 tt_025C_1v80_nbti_10y_sp50`` and ``ivage path --report``. The same commands on the development build folder, from the working tree that became commit da3210c, gave the same figures to every digit.", "da3210c, 2026-12-22", "Xeon, cores 0 and 1", "the family run on cores 3 to 7"
   "family run: ``make -j5 playback`` with ``CORNERS`` set to tt_025C_1v80 and its four aged corners, all six cells, in the development build folder, which held the CI sample's three cells at tt_025C_1v80 and its ten-year sp50 partner from a build of the same characterisation code. It built the rest, wrote the derate report and the four Tcl files, mapped the adder onto the fresh library and played every Tcl back.", "da3210c, 2026-12-22", "Xeon, cores 3 to 7", "CI run da3210c on cores 0 and 1"
   "OpenSTA probe: ``sta`` on one-instance clkinv_8 designs with the development build's tt_025C_1v80 library and one ``set_timing_derate`` line each (factor 2.0 on ``-rise``, then 2.0, 2.000001, 0.01, 0 and -1)", "commit not recorded, 2026-12-22", "Xeon, cores not recorded", "not recorded"
   "hot run: ``make -j6 playback`` with ``CORNERS`` set to tt_100C_1v80 and its two aged partners, and then to tt_125C_1v80 and its partner, in the same build folder. The second stopped at the playback, where OpenSTA warned on clkinv_8's late factor of 2.265529 at tt_125C_1v80_nbti_10y_sp50 (finding P2 of ``doc/design_review.rst``).", "78a773f, 2026-12-22", "Xeon, cores 2 to 7", "CI run 78a773f on cores 0 and 1"
   "factor run: ``ivage derate`` and then ``ivage playback`` of the seven aged corners built (the four of tt_025C_1v80, the two of tt_100C_1v80 and tt_125C_1v80_nbti_10y_sp50), on the libraries of the family and hot runs", "the working tree that became the commit after 78a773f, which refuses a factor greater than 2.0 or not positive, 2026-12-22", "Xeon, cores not recorded", "not recorded"
   "CI run 78a773f", "78a773f, 2026-12-22", "Xeon, cores 0 and 1", "the hot run on cores 2 to 7"
   "peer run: ``make peer JOBS=6`` of all six cells on the whole kit grid, in the development build folder, whose tt_025C_1v80 library was built from commit 74a8b9c. Its last twelve jobs (a222oi_1 k7 slew rows 2 to 6 and k8) ran in a second ``make -f build/peer/jobs.mk -j 2`` on cores 0 and 1 after the trial CI run had ended there. It ran 147 jobs and 8624 CharLib transients.", "the working tree that became d029b89, 2026-12-22", "development machine, cores 2 to 7", "the trial CI run on cores 0 and 1"
   "probe run: ``make -j 6 peer-probe`` on the peer run's build. ``reports/peer.md`` is ``ivage peer report`` of the peer and probe runs at commit d029b89.", "the same working tree, 2026-12-22", "development machine, cores 0 to 5", "not recorded"
   "load timing: CharLib on clkinv_8 at the smallest slew and two loads (one capacitance deck and four transients), once with each deck loaded in the one process (a script outside the project replaces the fork) and once with the fork", "876bc03, 2026-12-22", "development machine, one core each (2 and 3)", "each other"
   "trial CI run, of a trial commit of the peer work, the peer code before the probes' step-alone run", "146d16d, 2026-12-22", "development machine, cores 0 and 1", "the peer run on cores 2 to 7"
   "CI run 6f01d32 idle, in an empty folder", "6f01d32, 2026-12-21", "Xeon, cores 0 and 1", "the other six cores idle"
   "CI run b65a080", "b65a080, 2026-12-21", "Xeon, cores 0 and 1", "the other cores idle during its CI sample"
   "CI run c67f3a5 idle", "c67f3a5, 2026-12-20", "Xeon, cores 0 and 1", "the other six cores idle"
   "CI run d36cbf6, with an empty HOME but for pip's cache of an attempt a minute earlier", "d36cbf6, date not recorded", "development machine, cores 0 and 1", "the extraction study on the other six cores"

Corners and cells written
-------------------------

The release set holds nineteen corners. The seven fresh ones are the kit's tt_025C_1v80, tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95, and tt_125C_1v80, tt_n40C_1v80 and tt_150C_1v80, which the kit does not ship. The twelve aged ones are one, three and ten years of sp50 and ten years of dc at tt_025C_1v80, ten years of sp50 and of dc at tt_100C_1v80 and ss_100C_1v60, ten years of sp50 at ff_n40C_1v95, tt_125C_1v80 and tt_n40C_1v80, and ten years of dc at tt_150C_1v80.

Every fresh corner characterises all six cells, and a cell that misses the kit median there is only left out of the written library (``LEFT_OUT_CORNER`` in the Makefile, section "Agreement with the kit"). An aged corner characterises and writes the cells of its fresh partner's library and no more (``corner_cells``). So ss_100C_1v60 and its two aged partners write clkinv_8, nor3_4 and a222oi_1, ff_n40C_1v95 and its aged partner write clkinv_8 alone, and every other corner writes all six cells. Both 150 C libraries carry the header comment "Extrapolated: the operating and stress temperature, 150 C, lies outside -40 to 125 C." Neither 125 C nor -40 C lies outside that range, so neither is marked.

Grids
~~~~~

Each arc starts on the kit's grid for its pin pair in the kit library of its corner's operating point, so that its tables span the slews and loads that the kit itself finds at that corner. An aged corner takes the final grid of its fresh partner, so that the two libraries of a pair start from the same points. This rule was fixed before any corner was built on it. The same kit library gives the units, the delay and slew thresholds and the slew derate (the four kit libraries agree on them), and pin capacitance is measured at the middle slew of the grid. Refinement, its bound and the transient options are the same at every corner.

For clkinv_8 from A, the kit's tt_025C_1v80 slews run from 0.01 to 1.5 ns and its loads to 1.38 pF. At ss_100C_1v60 the slews run to 5 ns and the loads to 2.83 pF, and at tt_100C_1v80 and ff_n40C_1v95 the slews are those of tt_025C_1v80 and the loads end at 1.29 and 1.77 pF. Over the six cells' pin pairs the ss_100C_1v60 grid runs the slews 3.3 times as far as tt_025C_1v80's, and its largest loads are 2.0 to 2.3 times those of tt_025C_1v80. A tt corner at 1.80 V that the kit does not ship takes the grid of tt_025C_1v80, because the kit's two tt libraries at 1.80 V share their slew axes and their loads differ by at most 7.0% over the six cells' pin pairs. Any other corner that the kit does not ship stops with an error naming the missing file. The figures of this paragraph are read from the kit's Liberty files.

Corners built
~~~~~~~~~~~~~

Every arc passed refinement at every corner (release run c42b1a6, which ran the same number of points at every corner as release run f19cda7 did on the Xeon machine). Arc CPU is the sum of the arcs' own CPU times, with eight jobs on eight cores.

.. csv-table::
   :header-rows: 1

   "Corner (arcs)", "Points per arc (mean, most), points run again", "Arcs after 0, 1, 2, 3 rounds", "Arc CPU"
   "tt_025C_1v80 (88)", "149.0, 332, 0.1%", "7, 40, 41, 0", "29.2 min"
   "tt_025C_1v80_nbti_1y_sp50 (88)", "123.4, 290, 0.3%", "77, 11, 0, 0", "24.3 min"
   "tt_025C_1v80_nbti_3y_sp50 (88)", "123.9, 292, 0.3%", "73, 15, 0, 0", "25.6 min"
   "tt_025C_1v80_nbti_10y_sp50 (88)", "124.3, 295, 0.4%", "72, 16, 0, 0", "27.7 min"
   "tt_025C_1v80_nbti_10y_dc (88)", "124.5, 297, 0.5%", "70, 18, 0, 0", "25.6 min"
   "tt_100C_1v80 (88)", "146.9, 292, 0.1%", "7, 40, 40, 1", "28.3 min"
   "tt_100C_1v80_nbti_10y_sp50 (88)", "124.7, 278, 0.6%", "76, 12, 0, 0", "25.2 min"
   "tt_100C_1v80_nbti_10y_dc (88)", "126.8, 297, 0.8%", "69, 19, 0, 0", "25.7 min"
   "ss_100C_1v60 (88)", "213.3, 418, 11.4%", "0, 19, 69, 0", "39.2 min"
   "ss_100C_1v60_nbti_10y_sp50 (58)", "211.5, 373, 19.4%", "57, 1, 0, 0", "19.0 min"
   "ss_100C_1v60_nbti_10y_dc (58)", "212.7, 419, 20.7%", "57, 0, 1, 0", "18.3 min"
   "ff_n40C_1v95 (88)", "203.0, 394, 0.0%", "2, 22, 64, 0", "40.6 min"
   "ff_n40C_1v95_nbti_10y_sp50 (1)", "383.0, 383, 0.0%", "0, 1, 0, 0", "1.1 min"
   "tt_125C_1v80 (88)", "142.9, 290, 0.1%", "7, 45, 36, 0", "27.7 min"
   "tt_125C_1v80_nbti_10y_sp50 (88)", "126.2, 256, 0.6%", "61, 27, 0, 0", "23.8 min"
   "tt_n40C_1v80 (88)", "152.0, 347, 0.1%", "7, 33, 48, 0", "27.2 min"
   "tt_n40C_1v80_nbti_10y_sp50 (88)", "124.1, 299, 0.3%", "86, 2, 0, 0", "22.9 min"
   "tt_150C_1v80 (88)", "136.7, 289, 0.1%", "7, 57, 24, 0", "27.7 min"
   "tt_150C_1v80_nbti_10y_dc (88)", "130.9, 280, 1.0%", "49, 39, 0, 0", "24.7 min"

In all, 1525 arcs, 224,958 points (147.5 per arc), 7687 of them run again, and 483.7 CPU minutes in the arcs. An aged arc starts from its fresh partner's final grid, so many aged arcs need no refinement round (72 of 88 at tt_025C_1v80_nbti_10y_sp50). The plan's goal is at most 150 points per arc (ivage architecture, section "Budgets"). tt_n40C_1v80 takes 152.0, above it, as ss_100C_1v60 (213.3) and ff_n40C_1v95 (203.0) do (``bench:corner``).

At ss_100C_1v60, 11.4% of the points needed a doubled limit, because the slow corner's outputs take longer than twice the fixed window at its widest slews and loads. A doubled limit runs the transient again from the start, and this is most of the corner's cost beyond tt. At ss_100C_1v60_nbti_10y_sp50 19.4% of the points needed it, and its rise increments there reach 1.25 ns (section "Increments").

Deck rule
~~~~~~~~~

The rule below was written before any corner was built on it and before any kit median or draw was taken with it.

- One circuit per arc, its related pin driven by a piecewise-linear source and its side inputs tied to their rails as the arc's ``when`` says. Each point runs two transients, one for each edge of the related pin, rising first. Each starts from the DC operating point with the pin at the level it holds before its edge, so its state is the one that ``when`` names and nothing that the session ran before reaches it.
- The ramp and the load are set with ``alter`` on the source and the capacitor, which needs no ``reset``. The ramp starts at 50 ps and is straight, with its 20 to 80% time equal to the slew index times the slew derate of the kit library of the corner's operating point.
- A transient stops once the output is within 2% of its final rail (``stop when``, cleared with ``delete all`` after the run).
- Its first stop time is a limit: 50 ps plus twice the fixed window of the deck that ran both edges in one transient (three ramps, 0.2 ns and 6 ns times the load over the grid's largest load), which is that deck's transient length, so no edge gets less time than both edges got there. A transient that reaches its limit before the output settles, or whose measure fails, runs again with the limit doubled, at most three times, and the arc then fails with no value.
- The options are those of the options study (section "Transient options"), ``method=gear reltol=1e-5 trtol=0.15`` with ngspice's own largest step of a fiftieth of the run. The largest step is taken at the first limit and kept when the limit doubles, and the print step is a hundredth of the first limit, so that ngspice's first step (a tenth of the lesser of the print step and a hundredth of the stop time) stays put as well. A doubled limit then leaves a point's values unchanged. ``noinit`` is added, which only keeps each run's initial solution out of the session's log.
- The runner reads "simulation interrupted" as the normal end of a run only after that run's "condition met" line, and as a failure otherwise.
- Pin capacitance runs one instance of the cell for each arc and each edge of its related pin, each from its own DC state, in one transient whose largest step is again a fiftieth of the run (section "Pin capacitance" gives its measure).
- An aged arc starts from its fresh partner's final grid, refined rows and columns included, and refines from there.

A second edge that starts where the first one left the cell, instead of from its DC state, makes the tables of the stacked cells fast. From the DC state, nor3_4 A_Y__B0_C0 cell_rise at 0.01 ns and 0.5 fF is 143.79 ps (benchmark), the value that the design review's own second deck gave (143.75 ps), and ``tests/test_char.py`` holds it within 0.5% of a deck that keeps A high for 64 us before its falling edge (passed in CI run 6f01d32 idle).

The limit sweep ran five points again at stop-time limits of 1, 2, 4 and 8 ns (values in ps). No value moves, except at nor3_4's second point, whose own first limit is 2.36 ns. There the limits of 1 and 2 ns are shorter than the first limit and so change ngspice's first step, and the values moved by at most 0.009 ps (fall_transition, 0.018%). At 4 and 8 ns, as at every doubling that the product runs, the values are equal to the last printed digit.

.. csv-table::
   :header-rows: 1

   "Arc at tt_025C_1v80, point", "Values at 1, 2, 4 and 8 ns"
   "a222oi_1 A2_Y__A11_B10_B21_C10_C21, 0.01 ns and 0.5 fF", "cell_rise 223.301, cell_fall 51.407 ps at all four"
   "nor3_4 A_Y__B0_C0, 0.01 ns and 0.5 fF", "cell_rise 143.790, cell_fall 19.522 ps at all four"
   "nor3_4 A_Y__B0_C0, 0.122 ns and 8.8 fF", "cell_rise 242.698, 242.698, 242.697, 242.697 ps; cell_fall 69.259, 69.259, 69.257, 69.257 ps"
   "fa_1 B_COUT__A1_CIN0, 0.01 ns and 0.5 fF", "cell_rise 116.965, cell_fall 308.406 ps at all four"
   "clkinv_8 A_Y, 0.01 ns and 0.5 fF", "cell_rise 18.418, cell_fall 19.040 ps at all four"

Pin capacitance
~~~~~~~~~~~~~~~

Each input's ``rise_capacitance`` and ``fall_capacitance`` is the load that the pin puts on its driver while the library measures the driver's edge. For each arc and each edge of its related pin, the pin is driven by the deck's straight ramp at the grid's middle slew, from its own DC state with the side inputs of the arc's ``when`` and every output loaded with the grid's second load. Its charge is integrated from the start of the ramp until the ramp has covered 70% of the swing (70% of the supply rising, 30% falling) and divided by that share of the swing. A pin takes the largest of its side states for each edge, and ``capacitance`` is the mean of the two edges. A falling clkinv_8 A or nor3_4 C draws more of its charge late, while the cell's own output settles and couples back through the gate-drain capacitance, so its falling value lies below its rising one, as the kit's own values do.

No threshold of the kit's libraries names the share. It is the one of the shares measured whose figures are best over the timed paths of ``make path``, the drift check and signoff's capacitance items (capacitance scan and drift scan, each measured by the product's deck with only its window changed): with the charge to the 50% crossing five fanout cases miss at each corner, all fast, by up to 18.0%, and clkinv_8 A's ``fall_capacitance`` lies past signoff's factor of 1.35 at eleven corners of the release set, by factors of 1.350 to 1.383 (release run 5ada483); to 70% one case misses the bound of 10%, the chain with fanouts of four, 11.64% fast fresh and 13.34% aged, a path that section "Bound of the timed paths" bounds at 15% fast; to 80% one case, inv_into_4 with the port rising in 20 ps, a one-stage path, 14.64% slow fresh and 12.46% aged, and the drift check at 125 C misses (27.3% of the drift against 25%); to the ramp's end four cases and with the whole charge five, all slow, by up to 25.4%. The arc tables do not read the pin capacitance, so the kit medians and signoff's delay and slew items are the same for every share.

At tt_025C_1v80, in fF, against the kit's tt_025C_1v80 library (sample run):

.. csv-table::
   :header-rows: 1

   "Pin", "Rise / fall", "Kit: rise / fall", "Ten years sp50: rise / fall"
   "clkinv_8 A", "24.65 / 19.92", "21.58 / 18.84", "24.11 / 19.09"
   "nor3_4 A", "9.43 / 8.32", "9.13 / 8.22", "9.25 / 8.17"
   "nor3_4 B", "10.55 / 9.01", "9.63 / 8.38", "10.39 / 8.91"
   "nor3_4 C", "9.68 / 8.01", "9.01 / 7.76", "9.56 / 7.93"
   "fa_1 A", "8.74 / 8.54", "6.90 / 6.56", "8.66 / 8.47"
   "fa_1 B", "8.46 / 8.33", "6.18 / 5.87", "8.40 / 8.28"
   "fa_1 CIN", "6.28 / 6.23", "4.58 / 4.46", "6.23 / 6.21"

signoff compares each pin's capacitance with the whole charge over the swing, within a factor of 1.35, and passes every item of the sample at both corners: clkinv_8 A, for one, at 22.28 fF against 24.19 to 24.21 fF at tt_025C_1v80 and 21.60 fF against 23.81 to 23.83 fF after ten years (sample run). Every capacitance item of the release set passes too (release run ac58c03, section "Sign-off"). ``tests/test_capacitance.py`` runs a second deck of its own on nor3_4 C (tighter options and a largest step of 1 ps) and holds both of the product's edges within 1% of it. The two edges lie 21% apart, so the test also sees them swapped.

Transient options
~~~~~~~~~~~~~~~~~

The decks take their transient options from one place, ``TRANSIENT`` in ``ivage/char.py``, which the capacitance decks share. The options study runs, for each cell, the first arc of its States file on the smallest, middle and largest slew and load of the kit's grid (3 x 3 points), once with a tight reference (``method=gear reltol=1e-6 abstol=1e-15 vntol=1e-7 trtol=1``, largest step 1 ps and a hundredth of the ramp) and once with each candidate, each without the cache. The margin is a tenth of signoff's bound, 0.5% or 0.2 ps whichever is larger, and the study keeps the cheapest candidate, by the sum of CPU per point over the six cells, whose delays and slews all stay within it. "ngspice's step" leaves the largest step at ngspice's own bound, a fiftieth of the run, and "our step" holds it to 20 ps and a tenth of the input ramp.

Each entry lists the six cells in the order clkinv_8, nor3_4, maj3_1, mux2i_2, fa_1 and a222oi_1 (options study, six processes at once, so the CPU figures carry that load).

.. csv-table::
   :header-rows: 1

   "Candidate", "Worst error as a share of the margin", "Worst error in ps and in percent", "CPU per point (s)"
   "defaults (``no options``, ngspice's step)", "246.19 / 231.08 / 567.64 / 159.21 / 541.61 / 83.20", "191.97 ps 123.10% / 207.18 ps 115.54% / 148.97 ps 283.82% / 163.69 ps 79.60% / 151.94 ps 270.80% / 119.87 ps 41.60%", "0.10 / 0.09 / 0.05 / 0.06 / 0.16 / 0.04"
   "gear (``method=gear``, ngspice's step)", "365.84 / 218.98 / 550.64 / 179.24 / 655.90 / 111.17", "76.15 ps 182.92% / 196.33 ps 109.49% / 144.51 ps 275.32% / 184.28 ps 89.62% / 221.15 ps 327.95% / 160.16 ps 55.59%", "0.12 / 0.09 / 0.05 / 0.06 / 0.10 / 0.04"
   "gear, reltol 1e-4 (``method=gear reltol=1e-4``, ngspice's step)", "42.65 / 46.86 / 153.92 / 37.09 / 83.73 / 52.09", "8.88 ps 21.32% / 23.29 ps 23.43% / 49.78 ps 76.96% / 38.13 ps 18.55% / 23.49 ps 41.86% / 75.04 ps 26.04%", "0.09 / 0.18 / 0.08 / 0.09 / 0.12 / 0.05"
   "gear, reltol 1e-4, trtol 1 (``method=gear reltol=1e-4 trtol=1``, ngspice's step)", "5.00 / 8.06 / 11.84 / 7.40 / 13.92 / 8.68", "3.90 ps 2.50% / 4.00 ps 4.03% / 3.11 ps 5.92% / 1.86 ps 3.70% / 3.87 ps 6.96% / 10.48 ps 4.34%", "0.14 / 0.14 / 0.07 / 0.09 / 0.22 / 0.06"
   "trap, reltol 1e-4, trtol 1 (``reltol=1e-4 trtol=1``, ngspice's step)", "6.06 / 14.31 / 13.24 / 9.82 / 17.94 / 16.07", "4.54 ps 3.03% / 2.87 ps 7.16% / 3.29 ps 6.62% / 10.10 ps 4.91% / 4.98 ps 8.97% / 19.39 ps 8.03%", "0.15 / 0.12 / 0.06 / 0.08 / 0.19 / 0.05"
   "gear, reltol 1e-4, trtol 0.15 (``method=gear reltol=1e-4 trtol=0.15``, ngspice's step)", "1.29 / 2.59 / 2.82 / 1.68 / 3.38 / 1.90", "1.01 ps 0.64% / 2.33 ps 1.30% / 0.74 ps 1.41% / 1.73 ps 0.84% / 0.95 ps 1.69% / 2.30 ps 0.95%", "0.16 / 0.24 / 0.12 / 0.11 / 0.29 / 0.07"
   "gear, reltol 1e-5 (``method=gear reltol=1e-5``, ngspice's step)", "5.49 / 6.29 / 10.91 / 4.55 / 9.77 / 6.18", "1.10 ps 3.47% / 1.26 ps 3.15% / 2.86 ps 5.46% / 1.14 ps 2.28% / 2.74 ps 4.88% / 7.45 ps 3.09%", "0.13 / 0.19 / 0.08 / 0.13 / 0.30 / 0.08"
   "gear, reltol 1e-5, trtol 1 (``method=gear reltol=1e-5 trtol=1``, ngspice's step)", "1.44 / 1.70 / 2.61 / 1.32 / 2.78 / 1.48", "0.29 ps 0.91% / 0.84 ps 0.85% / 0.68 ps 1.30% / 0.33 ps 0.66% / 0.78 ps 1.39% / 2.13 ps 0.74%", "0.26 / 0.25 / 0.10 / 0.14 / 0.27 / 0.08"
   "gear, reltol 1e-5, trtol 0.15 (``method=gear reltol=1e-5 trtol=0.15``, ngspice's step)", "0.39 / 0.54 / 0.64 / 0.46 / 0.73 / 0.58", "0.31 ps 0.20% / 0.48 ps 0.27% / 0.21 ps 0.32% / 0.47 ps 0.23% / 0.20 ps 0.36% / 0.70 ps 0.29%", "0.27 / 0.36 / 0.15 / 0.19 / 0.46 / 0.11"
   "gear, reltol 1e-5, trtol 0.05 (``method=gear reltol=1e-5 trtol=0.05``, ngspice's step)", "0.18 / 0.26 / 0.43 / 0.18 / 0.38 / 0.28", "0.14 ps 0.09% / 0.23 ps 0.13% / 0.11 ps 0.21% / 0.18 ps 0.09% / 0.11 ps 0.19% / 0.33 ps 0.14%", "0.36 / 0.38 / 0.26 / 0.35 / 0.56 / 0.14"
   "gear, reltol 1e-6, trtol 1 (``method=gear reltol=1e-6 trtol=1``, ngspice's step)", "0.30 / 0.40 / 0.74 / 0.39 / 0.60 / 0.46", "0.24 ps 0.15% / 0.36 ps 0.20% / 0.19 ps 0.37% / 0.40 ps 0.19% / 0.17 ps 0.30% / 0.56 ps 0.23%", "0.41 / 0.44 / 0.17 / 0.22 / 0.62 / 0.13"
   "gear, reltol 1e-4, trtol 0.15, step 20 ps and ramp / 10 (``method=gear reltol=1e-4 trtol=0.15``, our step)", "1.49 / 0.94 / 3.16 / 1.19 / 3.49 / 1.34", "1.16 ps 0.75% / 0.19 ps 0.47% / 0.83 ps 1.58% / 0.30 ps 0.59% / 0.98 ps 1.74% / 0.45 ps 0.67%", "0.64 / 0.64 / 0.40 / 0.52 / 0.96 / 0.25"
   "gear, reltol 1e-5, trtol 0.15, step 20 ps and ramp / 10 (``method=gear reltol=1e-5 trtol=0.15``, our step)", "0.32 / 0.50 / 0.87 / 0.42 / 0.63 / 0.41", "0.25 ps 0.16% / 0.45 ps 0.25% / 0.23 ps 0.44% / 0.43 ps 0.21% / 0.18 ps 0.32% / 0.50 ps 0.21%", "0.72 / 0.73 / 0.37 / 0.54 / 0.97 / 0.35"
   "gear, reltol 1e-5, trtol 0.05, step 20 ps and ramp / 10 (``method=gear reltol=1e-5 trtol=0.05``, our step)", "0.19 / 0.24 / 0.47 / 0.17 / 0.40 / 0.21", "0.15 ps 0.10% / 0.22 ps 0.12% / 0.12 ps 0.23% / 0.18 ps 0.09% / 0.11 ps 0.20% / 0.26 ps 0.11%", "0.79 / 0.99 / 0.38 / 0.50 / 1.21 / 0.35"

The chosen set is ``method=gear reltol=1e-5 trtol=0.15`` with ngspice's own step bound. Its worst error is 0.73 of the margin (fa_1). Holding the largest step to a tenth of the input ramp ("our step") costs the most, because it holds the smallest slews to steps of about a picosecond over the whole transient.

Refinement
~~~~~~~~~~

After the grid, probes are run inside its cells (section "Probe policy"). A slew row is added where a midpoint along the slew axis misses, a load column where one along the load axis misses, and both where only the centre misses. One round adds one level and runs its new rows, columns and probes together in the arc's session. A grid cell is split until its probes agree with bilinear interpolation within 2% or 1 ps, half of signoff's bound, in at most three rounds.

``doc/points_tt_025C_1v80.csv``, written by ``ivage bench tt_025C_1v80 --compare``, lists the points and table shape of every arc at tt_025C_1v80 in the build before, which split both axes at every centre that missed, and in the build after, which split by axis. Both builds ran every centre. In the build after, 7 of the 88 arcs passed on the kit's grid, 21 grew slew rows only and 60 grew both rows and columns.

.. csv-table:: Points and table shape of every arc at tt_025C_1v80, build before and build after
   :file: points_tt_025C_1v80.csv
   :header-rows: 2

Probe policy
~~~~~~~~~~~~

The probes are picked from an estimate of the interpolation error. Linear interpolation at the middle of an interval of width h errs by about h^2 f''/8, where f'' is the larger, in magnitude, of the second differences at the interval's two nodes along that grid line. An edge midpoint runs where its own axis's estimate exceeds a fraction of the miss bound (2% or 1 ps), and a centre runs where the sum of the two axes' estimates does. The cells at the smallest slew or load always run their centre. The policy is the fraction and whether a cell whose edge midpoints run also runs its centre. It was chosen by the rule below, which was written and committed before the replay that applies it was run.

- The build is a tt_025C_1v80 build whose refinement ran every centre of every round and the four edge midpoints of every cell whose centre missed (replay run). ``ivage probes tt_025C_1v80 CELL...`` replays its refinement of every arc from its cache, with the fixed first window of that code and no simulation, and records each round's grid, its tables, the cells whose centre missed and which of their edge midpoints missed. A point that is not in the cache stops the replay.
- The candidates are the fractions 0.05 to 1.00 in steps of 0.05, each with and without centres in the cells whose edge midpoints run, 40 in all.
- A candidate catches a missed cell of a round when, on that round's grid, it runs that cell's centre, or one of that cell's edge midpoints that missed.
- Its cost is the number of points it would run over every round of the 88 arcs: the grid points, its probes, and the four edge midpoints of each missed cell that it catches.
- The policy is the cheapest candidate that catches every missed cell. A tie goes to the larger fraction, and then to running centres. If no candidate catches every missed cell, the rule takes the cheapest of those that miss the fewest, and those cells are listed here.

Every point of the 88 arcs came from the cache (replay run). Over their rounds 1191 grid cells had a centre that missed. Every candidate up to a fraction of 0.80 caught all of them, and from 0.85 on one to five were left. The rule therefore chose a fraction of 0.80 without centres in the cells whose edge midpoints run, at 149.0 points per arc against 149.9 with those centres. The build itself, with every centre, ran 201.6. The table below is the report (``doc/probe_policy_tt_025C_1v80.csv``, written by the same command).

.. csv-table:: Candidate probe policies over the replayed tt_025C_1v80 build
   :file: probe_policy_tt_025C_1v80.csv
   :header-rows: 2

These points per arc assume the splits of the build that was replayed. The refinement also splits where an edge midpoint misses while its centre does not, which that build never ran, so a build with the policy can need more. The benchmark ran 149.05 points per arc at tt_025C_1v80 with it. The replay cannot show a saddle, where the two axes' errors cancel at the centre, because the replayed build ran edge midpoints only where a centre missed. A saddle surface built from finding F2 of ``doc/design_review.rst`` is a test instead (``tests/test_refine.py``).

Sign-off
~~~~~~~~

signoff judges every listed cell at every listed corner, so ``make release`` runs three configurations: ``release_ss_100C_1v60.toml`` and ``release_ff_n40C_1v95.toml`` list those operating points with the cells written there, and ``release.toml`` lists the rest. A corner that the kit does not ship, and every aged corner, carries ``unlike_kit``, so the reference check compares only the kit's own corners. In release run ac58c03 ``make release`` passed its drift checks and ran the three configurations, and every check of every configuration passed:

.. csv-table::
   :header-rows: 1

   "Configuration", "Corners and cells", "Verdict and checks"
   "release_ss_100C_1v60", "ss_100C_1v60, ss_100C_1v60_nbti_10y_sp50 and ss_100C_1v60_nbti_10y_dc: clkinv_8, nor3_4, a222oi_1", "SIGNOFF PASS: lock 2 of 2, liberty 39 of 39, reference 1 of 1 (kit median 9.09% at ss_100C_1v60; the aged corners carry ``unlike_kit``), logic 9 of 9, arcs 1422 of 1422"
   "release_ff_n40C_1v95", "ff_n40C_1v95 and ff_n40C_1v95_nbti_10y_sp50: clkinv_8", "SIGNOFF PASS: lock 2 of 2, liberty 14 of 14, logic 2 of 2, reference 1 of 1 (8.44% at ff_n40C_1v95), arcs 18 of 18"
   "release", "tt_025C_1v80 and its four aged corners, tt_100C_1v80 and its two, tt_125C_1v80, tt_n40C_1v80 and tt_150C_1v80 and their one each: all six cells; the five faults", "SIGNOFF PASS: lock 2 of 2, liberty 308 of 308, reference 2 of 2 (6.57% at tt_025C_1v80 and 5.98% at tt_100C_1v80; the other twelve corners carry ``unlike_kit``), logic 98 of 98, arcs 10122 of 10122, faults 5 of 5 in 88 s"

signoff's reference check has nothing to compare at tt_125C_1v80, tt_n40C_1v80 and tt_150C_1v80, where the kit ships no library, and its arcs check simulated their tables as it does the others. ``make map`` in the clone of release run f19cda7 mapped each design onto each of the nineteen libraries that holds its cells (64 mappings) in 34 s, and every proof passed. Every capacitance item of the three configurations passes; by the figures that signoff prints, clkinv_8 A lies furthest from the whole charge, its capacitance a factor of 1.131 below it at ss_100C_1v60_nbti_10y_dc against the bound of 1.35. The release is not cut (``cut:release``): the open list holds other rows.

Extraction
----------

``doc/extraction.rst`` gives the extraction rules with their reasons and the study of netlist variants. Every MOSFET of the extracted netlist gets ``nrd=0 nrs=0``, so that the layout's diffusion and contact resistance is counted once, and its ``sa``, ``sb`` and ``sd`` from the kit's GDS. The flow characterises that netlist, the ``rc`` variant of the study. Magic and klayout extract clkinv_8 in 1.0 to 1.8 s (extraction timing).

Agreement with the kit
----------------------

signoff's reference check takes the median of the relative error of every delay and slew entry against the kit's own tables of the same operating point, at our table points, and its bound is 10%. ``ivage study --reference`` gives each cell's median from signoff's listings (``models/reference.CORNER.csv``). A cell above the bound at a corner is left out of that corner's library (``LEFT_OUT_CORNER`` in the Makefile) and has a ``cells:CELL/CORNER`` row in ``signoff/pending``. ``signoff/characterised.toml`` reads every cell's own library at the four kit corners, so it judges the cells that are left out as well.

Kit medians
~~~~~~~~~~~

The characterised run passed liberty 88 of 88, logic 28 of 28 and arcs 2892 of 2892, and its reference check failed only at ff_n40C_1v95 (SIGNOFF FAIL, as expected with the five left-out cells in it). The kit median of each cell:

.. csv-table::
   :header-rows: 1

   "Cell", "tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
   "clkinv_8", "5.41%", "5.41%", "9.34%", "8.44%"
   "nor3_4", "6.98%", "5.88%", "9.05%", "13.49%, left out"
   "maj3_1", "4.38%", "4.70%", "13.35%, left out", "12.58%, left out"
   "mux2i_2", "8.03%", "7.36%", "10.10%, left out", "15.55%, left out"
   "fa_1", "5.04%", "4.70%", "12.78%, left out", "19.45%, left out"
   "a222oi_1", "6.89%", "6.20%", "9.08%", "28.64%, left out"
   "all six, as signoff gives it", "6.57%", "5.98%", "9.64%", "22.40%"

At tt_025C_1v80 and tt_100C_1v80 every cell is within the bound, and all six are written. At ss_100C_1v60 signoff's median over all entries, 9.64%, is within the bound, but maj3_1, mux2i_2 and fa_1 each miss, so the written library holds clkinv_8, nor3_4 and a222oi_1. At ff_n40C_1v95 only clkinv_8 is within the bound, and it is the only cell written there. Over the cells that are written, signoff gives 9.09% at ss_100C_1v60 and 8.44% at ff_n40C_1v95 (release run, section "Sign-off").

Signed medians
~~~~~~~~~~~~~~

The signed median of (ours - kit) / kit of each table, given as cell_rise / cell_fall / rise_transition / fall_transition. nor3_4's and a222oi_1's cell_rise at tt_025C_1v80 (+4.0% and -7.6%) are the characterised run's. The rest are the latest figures, from runs of the deck that ran both edges of a point in one transient (section "Deck rule"), the sign-off run of the build after at tt_025C_1v80 and the characterised run of 2026-12-20 at the other three corners.

.. csv-table::
   :header-rows: 1

   "Cell", "tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
   "clkinv_8", "+1.3% / +1.2% / +0.9% / +1.6%", "-0.2% / -1.0% / -1.2% / -0.6%", "-4.8% / -8.8% / -9.0% / -2.4%", "+7.6% / +7.1% / +10.9% / +0.1%"
   "nor3_4", "+4.0% / +13.5% / +7.3% / +7.4%", "+0.4% / +11.6% / +5.6% / +6.5%", "-9.6% / -11.0% / -7.8% / -1.6%", "+10.0% / +51.2% / +18.3% / +6.2%"
   "maj3_1", "-1.5% / -2.2% / +7.0% / +4.0%", "-2.0% / -3.2% / +6.4% / +4.7%", "-13.2% / -18.7% / -8.7% / -15.2%", "+22.6% / +7.1% / +24.3% / +5.4%"
   "mux2i_2", "+2.0% / +7.9% / +7.9% / +12.1%", "+0.8% / +6.5% / +6.2% / +11.6%", "-8.7% / -16.0% / -5.7% / -6.0%", "+12.9% / +38.1% / +14.0% / +10.6%"
   "fa_1", "+2.7% / -1.3% / +9.5% / +4.5%", "+2.3% / -1.9% / +8.8% / +3.7%", "-10.4% / -18.6% / -5.3% / -15.9%", "+21.6% / +12.6% / +27.5% / +8.7%"
   "a222oi_1", "-7.6% / +4.6% / -4.4% / +3.8%", "-10.0% / +3.6% / -4.7% / +3.1%", "-15.1% / -8.1% / -12.1% / -4.3%", "+36.8% / +19.3% / +50.3% / +9.7%"

At tt_100C_1v80 the signs and sizes follow those of tt_025C_1v80. At ss_100C_1v60 every table of every cell is faster than the kit's, and at ff_n40C_1v95 every table is slower than the kit's, so the kit's tables lie further apart between its slow and fast corners than our netlists do under the kit's ss and ff model sections.

The ss and ff misses
~~~~~~~~~~~~~~~~~~~~

At ss_100C_1v60 maj3_1 (13.35%), mux2i_2 (10.10%) and fa_1 (12.78%) miss the bound, and at ff_n40C_1v95 nor3_4 (13.49%), maj3_1 (12.58%), mux2i_2 (15.55%), fa_1 (19.45%) and a222oi_1 (28.64%) miss it (characterised run). Each has its row in ``signoff/pending``. The arcs check of the same run simulated every written and every left-out table at a grid point, a point between grid points and any sharp bend, and agreed with each within 5% or 2 ps. The misses therefore lie between the kit's tables and the kit's models as run on our extracted netlists, not between our tables and ngspice.

Cause of the ss and ff misses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study-corners`` characterised every arc of the six cells on the kit's grid at ss_100C_1v60 and ff_n40C_1v95, once with the combined models that the product loads and once with the kit's original corner models (``libs.tech/ngspice/sky130.lib.spice``), by the method of ``doc/extraction.rst``, section "Cause of the ss and ff misses: method", which was written before any of its runs (study run). The combined runs are the release build's own points, read from the cache. Its kit medians are taken at the kit's grid points, not at the points of our refined tables as signoff's are, so they differ a little from those of section "Kit medians" (clkinv_8 at ss_100C_1v60 is 10.1% here and 9.34% there).

.. csv-table:: Kit median, combined / original models
   :header-rows: 1

   "Cell", "ss_100C_1v60", "ff_n40C_1v95"
   "clkinv_8", "10.1% / 5.8%", "9.6% / 6.8%"
   "nor3_4", "8.5% / 4.0%", "14.1% / not measured"
   "maj3_1", "14.2% / 3.5%", "12.1% / 2.7%"
   "mux2i_2", "10.3% / 4.1%", "17.2% / 5.8%"
   "fa_1", "13.7% / 4.9%", "19.9% / 6.3%"
   "a222oi_1", "9.9% / 5.7%", "30.1% / 21.4%"

.. csv-table:: Signed median of (ours - kit) / abs(kit), cell_rise / cell_fall / rise_transition / fall_transition
   :header-rows: 1

   "Cell", "ss_100C_1v60 combined", "ss_100C_1v60 original", "ff_n40C_1v95 combined", "ff_n40C_1v95 original"
   "clkinv_8", "-6.6 / -10.1 / -5.7 / -0.6%", "+0.1 / -0.0 / +0.9 / +2.1%", "+9.2 / +1.9 / +12.2 / +0.3%", "-0.1 / -1.8 / +0.0 / +2.1%"
   "nor3_4", "-6.7 / -11.3 / -3.9 / -3.2%", "+4.8 / +2.8 / +7.0 / +4.6%", "+12.9 / +22.4 / +22.4 / +6.7%", "not measured"
   "maj3_1", "-13.5 / -19.6 / -8.7 / -15.4%", "+0.2 / -3.7 / +3.4 / -3.8%", "+20.4 / +7.4 / +25.3 / +6.4%", "+2.4 / -0.8 / +3.0 / -1.0%"
   "mux2i_2", "-9.9 / -16.3 / -3.3 / -6.2%", "+1.4 / +0.7 / +6.9 / +5.0%", "+15.4 / +22.4 / +15.5 / +16.4%", "+6.1 / +4.6 / +4.4 / +4.8%"
   "fa_1", "-10.8 / -19.1 / -5.3 / -16.0%", "+3.3 / -2.4 / +6.9 / -2.8%", "+21.1 / +13.4 / +27.6 / +8.9%", "+6.3 / +3.6 / +8.3 / +2.4%"
   "a222oi_1", "-15.6 / -8.7 / -12.9 / -4.3%", "-6.8 / +0.3 / -3.6 / +1.2%", "+43.5 / +14.9 / +55.3 / +11.8%", "+30.4 / +10.1 / +38.1 / +10.0%"

The combined models make every cell fast at ss_100C_1v60 and slow at ff_n40C_1v95, and the original models take every measured cell within the 10% bound but a222oi_1 at ff_n40C_1v95, with signed medians mostly within a few percent. The first cause is therefore measured: the combined models' ss and ff sections are narrower than the corners that the kit's tables were made with, and they alone put maj3_1, mux2i_2 and fa_1 out at ss_100C_1v60 and maj3_1, mux2i_2 and fa_1 out at ff_n40C_1v95.

Delays near zero explain none of it. Few kit delays lie under 10 ps (none at ss_100C_1v60, and at ff_n40C_1v95 3 of 98 for clkinv_8, 6 of 294 for nor3_4, 6 of 588 for mux2i_2, 2 of 1764 for fa_1, 18 of 5292 for a222oi_1 and none for maj3_1), and the median of the other entries moves by at most 0.2 points from the whole median (nor3_4 at ff_n40C_1v95 13.9% against 14.1% with the combined models).

.. csv-table:: Our combined tables against the kit's libraries at nearby conditions, kit median
   :header-rows: 1

   "Cell", "ss_100C_1v60", "ss_100C_1v40", "ss_n40C_1v60", "ff_n40C_1v95", "ff_n40C_1v76", "ff_n40C_1v65", "ff_100C_1v95"
   "clkinv_8", "10.1%", "27.9%", "23.6%", "9.6%", "9.2%", "16.3%", "18.1%"
   "nor3_4", "8.5%", "29.0%", "28.2%", "14.1%", "7.3%", "9.6%", "24.1%"
   "maj3_1", "14.2%", "36.9%", "21.1%", "12.1%", "6.6%", "12.9%", "12.5%"
   "mux2i_2", "10.3%", "32.6%", "27.0%", "17.2%", "7.2%", "9.5%", "18.7%"
   "fa_1", "13.7%", "37.7%", "21.5%", "19.9%", "6.9%", "9.3%", "16.5%"
   "a222oi_1", "9.9%", "32.9%", "32.8%", "30.1%", "12.5%", "12.5%", "26.3%"

No kit library shares the grid of ours at these corners, so our tables are interpolated bilinearly at the kit's points inside them: all of them at ss_n40C_1v60, ff_n40C_1v76 and ff_n40C_1v65, 14,812 of 17,248 at ff_100C_1v95 and 12,672 of 17,248 at ss_100C_1v40 (whose slews run to 10 ns), the rest left out. At ss every cell matches the kit's own ss_100C_1v60 best. At ff every cell matches ff_n40C_1v76 best (a222oi_1 only just, 12.45% against 12.55% at ff_n40C_1v65), so our combined ff tables behave like the kit's at a supply 0.19 V lower.

Two things stay unexplained. a222oi_1 misses at ff_n40C_1v95 with the original models too (21.4%, with its rises 30 to 38% slow), where the kit's ff library states ``best_edges``: its one table per pin pair stands for the fastest of that pin's nine side states, while ours are each side state's own. That share was not measured. nor3_4 at ff_n40C_1v95 with the original models was not measured: its three arcs fail at 1.5 ns and 0.5 fF, where the output falls within 2% of ground before the input crosses 50%, so the deck's stop condition ends the transient before the delay's trigger (``study:ss_ff_cause``, and a listed miss in ``tests/test_char.py``). The 352 arcs took 1.0 CPU hour, and the two ``make -j 8`` runs 285 and 233 s.

Aged corners and the derate report
----------------------------------

An aged corner puts a gate source of dVth on every stressed PMOS of its fresh partner's netlist (``doc/stress_model.rst`` states the model) and is characterised from the partner's final grid. ``ivage derate`` subtracts the fresh cell delay from the aged one at every point of the fresh table, which the aged table holds too (it fails where it does not), and forms a ratio only where the fresh delay is at least 20 ps. ``reports/derate.md``, which release run 5ada483 wrote with the derate run's figures to every digit, holds the tables, with each cell's smallest, median and largest increment per edge, its ratios and point counts, the dVth of its PMOS, the worst profiles and the table against temperature, and ``build/reports/derate.csv`` gives each arc.

tt_150C_1v80_nbti_10y_dc is marked extrapolated in every row of ``derate.csv``, ``derate_points.csv`` and ``derate_devices.csv``, in its heading and each row of its summary in ``reports/derate.md``, and, as is tt_150C_1v80, in the header comment of its merged library. ``tests/test_derate.py`` and ``tests/test_corner.py`` test the mark at 125 C and -40 C (not marked) and at 126 C and -41 C (marked).

Threshold shifts
~~~~~~~~~~~~~~~~

The shifts are the Stress stage's (derate run, ``build/reports/derate_devices.csv``). The largest at each aged corner, given in the table of section "Increments", is that of a device with S = 1, or with the bias term at the corner's supply where that is not 1.80 V, and it matches the stress model evaluated apart from the product. At the four aged corners of tt_025C_1v80 and at tt_150C_1v80_nbti_10y_dc it is the hand calculation of ``doc/stress_model.rst`` (D = 0.5 under sp50), and at ss_100C_1v60_nbti_10y_sp50 the aging check's hand value at 1.60 V. At the other six the dVth comparison matches it to 0.01 mV, with A = 55.9 mV, n = 0.232 and EA = 70 meV, an Arrhenius term of 1.6980 at 100 C, 1.9467 at 125 C and 0.45946 at -40 C, and (0.5 x 10)^0.232 = 1.45265 for ten years of sp50. At ss_100C_1v60_nbti_10y_dc and ff_n40C_1v95_nbti_10y_sp50 it takes the bias term S(Vdd) from the ``|Vth0|`` that the Stress stage measured at that process and temperature (0.791266 V at ss 100 C, 0.94425 V at ff -40 C).

Every PMOS of clkinv_8 sees ``Vgs`` = -1.80 V when A is low and 0 V when it is high, so each of its devices gets the largest shift, and under dc every PMOS sees ``|Vgs|`` = Vdd all the time, so every device of every cell gets it. Under sp50 the least shift of a cell is that of its PMOS with the lowest duty, and that duty is the same at every sp50 corner: 0.125 for nor3_4, whose lower PMOS of the stack are stressed least, 0.25 for fa_1, 0.281 for a222oi_1 and 0.375 for maj3_1 and mux2i_2. At tt_025C_1v80_nbti_10y_sp50, for instance, nor3_4's devices get 57.81 to 79.74 mV. ``reports/derate.md`` gives each cell's range at every corner.

Increments
~~~~~~~~~~

The largest dVth of each aged corner, and each cell's largest rise increment and smallest fall increment over all its arcs and points, in ps (derate run):

.. csv-table::
   :header-rows: 1

   "Aged corner", "Largest dVth (mV)", "clkinv_8", "nor3_4", "maj3_1", "mux2i_2", "fa_1", "a222oi_1"
   "tt_n40C_1v80_nbti_10y_sp50", "37.31", "87.77 / -3.47", "115.40 / -3.23", "74.86 / 13.51", "112.08 / -3.83", "133.78 / 11.57", "164.11 / -4.87"
   "tt_025C_1v80_nbti_1y_sp50", "46.74", "93.45 / -15.40", "122.81 / -7.32", "76.45 / 13.67", "119.70 / -9.30", "148.03 / 9.63", "174.65 / -8.21"
   "tt_025C_1v80_nbti_3y_sp50", "60.31", "122.24 / -19.32", "160.39 / -9.25", "100.68 / 18.10", "156.46 / -11.79", "193.53 / 12.94", "228.72 / -10.54"
   "tt_025C_1v80_nbti_10y_sp50", "79.74", "164.89 / -24.48", "215.82 / -11.85", "137.39 / 24.83", "210.81 / -15.21", "260.85 / 18.10", "309.10 / -13.71"
   "tt_025C_1v80_nbti_10y_dc", "93.65", "196.69 / -27.93", "292.06 / -15.89", "164.91 / 31.60", "259.40 / -18.55", "312.80 / 24.01", "395.65 / -17.43"
   "tt_100C_1v80_nbti_10y_sp50", "137.88", "242.85 / -62.61", "337.52 / -28.77", "219.76 / 34.48", "329.07 / -37.32", "412.78 / 16.40", "483.99 / -32.25"
   "tt_100C_1v80_nbti_10y_dc", "161.94", "291.72 / -71.88", "463.39 / -36.84", "267.28 / 45.28", "408.84 / -45.38", "499.28 / 24.79", "627.32 / -41.41"
   "tt_125C_1v80_nbti_10y_sp50", "158.08", "282.22 / -76.11", "358.54 / -34.86", "229.88 / 36.57", "353.77 / -45.76", "443.65 / 13.52", "525.40 / -39.76"
   "tt_150C_1v80_nbti_10y_dc", "209.44", "373.12 / -103.43", "531.76 / -51.72", "307.11 / 51.34", "479.21 / -66.28", "585.60 / 18.98", "744.04 / -61.19"
   "ss_100C_1v60_nbti_10y_sp50", "87.27", "678.92 / -97.49", "874.26 / -58.21", "not written", "not written", "not written", "1251.30 / -62.97"
   "ss_100C_1v60_nbti_10y_dc", "102.50", "814.64 / -110.76", "1192.96 / -75.93", "not written", "not written", "not written", "1610.82 / -79.92"
   "ff_n40C_1v95_nbti_10y_sp50", "52.35", "91.99 / -22.24", "not written", "not written", "not written", "not written", "not written"

At tt_025C_1v80 no smallest or largest figure of a cell shrinks in size from one year to three, from three to ten, or from sp50 to dc. The rise grows with slew and load, because the weakened pull-up sets it. The inverting cells' falls get faster, most at the largest slew and smallest load, where the weaker pull-up fights the pull-down for less of the input ramp. The falls of maj3_1 and fa_1, and the fall of mux2i_2 from S where Y follows S (S_Y__A01_A10), get slower, because there the output falls after an internal node rises through an aged PMOS, so the smallest fall increment of maj3_1 and fa_1 is positive.

The report was compared with the design review's own runs at two points of clkinv_8 cell_fall (derate run 5d697ab). At 1.5 ns and 0.5 fF it gives 41.64 ps fresh, 17.16 ps at ten years sp50 and 13.72 ps at ten years dc, where the review gives 41.6, 17.2 and 13.7 ps. At 0.65 ns and 1.87 fF it gives 65.43 ps fresh and 59.47 ps at ten years sp50, where the review gives 65.4 and 59.5 ps at 1.9 fF.

Findings for the derate factors, from ``build/reports/derate.csv`` and ``derate_points.csv``:

- nor3_4's C to Y fall (A = B = 0) turns negative in its aged tables at four corners. At ss_100C_1v60_nbti_10y_sp50, 5 ns and 0.5 fF, the fresh delay of 42.4 ps becomes -7.8 ps (ratio -0.18), and at tt_150C_1v80_nbti_10y_dc it is negative at three points, down to -0.55 at 1.29 ns and 1.30 fF (25.5 ps fresh, -14.1 ps aged), in derate run 5d697ab. At tt_100C_1v80_nbti_10y_dc, 23.1 ps fresh becomes -4.6 ps at 1.29 ns and 1.31 fF (ratio -0.20), and at ss_100C_1v60_nbti_10y_dc, 42.4 ps becomes -33.6 ps at 5 ns and 0.5 fF (ratio -0.79), in the derate run. An early factor taken as the smallest ratio would be negative there.
- Rise arcs of maj3_1, fa_1 and mux2i_2 get faster at 1.5 ns and 0.5 fF at the hotter corners. At tt_150C_1v80_nbti_10y_dc ten such arcs get faster, by up to 21.79 ps (fa_1 CIN to SUM), so the smallest rise ratio there is below 1 (0.929 for fa_1, derate run 5d697ab). Three arcs do at each 100 C corner and seven at 125 C (mux2i_2 among them only at 125 C), most for fa_1 CIN to SUM with A = B = 1, by 7.49 ps at 100 C sp50, 8.60 ps at 100 C dc and 12.93 ps at 125 C sp50 (smallest rise ratio 0.957 at 125 C, derate run). No rise arc gets faster at -40 C, 25 C, ss or ff.
- clkinv_8's fall ratio at 150 C reaches 0.046 at 1.5 ns and 0.5 fF (108.4 ps fresh, 5.0 ps aged, derate run 5d697ab). At ff_n40C_1v95_nbti_10y_sp50 its fall gets up to 22.24 ps faster (ratio 0.544 at its least, derate run), the speed-up of an aged fall at the hold corner that ivage architecture names in its section "Corners".

Worst profiles
~~~~~~~~~~~~~~

At ten years, tt_025C_1v80, tt_100C_1v80 and ss_100C_1v60 each have two profiles. The late worst profile of an arc and edge is the one with the largest increment, and the early worst the one with the smallest (derate run, ``reports/derate.md`` gives the counts per cell). At tt_025C_1v80:

- Rise: dc is the late worst and sp50 the early worst for all 88 arcs.
- Fall of the inverting arcs (nor3_4, a222oi_1 and five of mux2i_2's six arcs): sp50 is the late worst and dc the early worst, since dc speeds these falls up more. clkinv_8's fall is the exception, because its largest fall increment is +0.04 ps at dc and +0.03 ps at sp50, so dc is both its late and its early worst.
- Fall of maj3_1, fa_1 and mux2i_2's S_Y__A01_A10: dc is the late worst and sp50 the early worst, as for a rise.

The same pattern holds at tt_100C_1v80 and ss_100C_1v60, with three kinds of exception, and no arc tied at any of the three:

- At tt_100C_1v80, dc is the early worst of three rise arcs, two of maj3_1 and one of fa_1. These are rise arcs that get faster at large slew and small load (section "Increments"), and they get faster under dc than under sp50.
- clkinv_8's fall: dc is both late and early worst at ss_100C_1v60 as well, where its largest fall increment is a small positive one (+0.24 ps at ss dc), and at tt_100C_1v80 it follows the inverting cells.
- At ss_100C_1v60, dc is the late worst of nine a222oi_1 falls, whose largest fall increment is positive (up to +0.13 ps under dc).

Against temperature
~~~~~~~~~~~~~~~~~~~

The ten-year tt rows of the table in section "Increments" differ only in temperature, -40, 25, 100 and 125 C under sp50 and 25, 100 and 150 C under dc (derate run, ``build/reports/derate_temperature.csv``). The 100 C corners start on the grid of the kit's tt_100C_1v80 library and the others on that of tt_025C_1v80, whose loads differ by at most 7.0%, so each row's points are its own corner's.

No reversal was found. For every arc of every cell, the largest rise increment grows from each temperature to the next hotter one, under sp50 and under dc (``build/reports/derate_reversals.csv`` holds no row). The rise increments grow less from 100 to 125 C (by 4.6 to 16.2%) than from 25 to 100 C (by 47.3 to 60.0%), over a step of 25 C against one of 75 C, and the shift itself grows by 14.6% from 100 to 125 C and by 72.9% from 25 to 100 C. The smallest fall increment of the inverting cells falls further with temperature at every step. fa_1's smallest fall increment, a slow-down of its non-inverting fall, is the one figure that does not grow in size with temperature: 18.10 ps at 25 C, 16.40 ps at 100 C and 13.52 ps at 125 C under sp50. The report tests only the largest rise increment for a reversal, not the falls.

Path deck rule
~~~~~~~~~~~~~~

``make path`` times the mapped adder in OpenSTA and runs the same netlist of extracted cells in ngspice, at tt_025C_1v80 and tt_025C_1v80_nbti_10y_sp50. The rule below, and the path constants in ``sta/adder4.sdc``, were written before any path deck had run.

- The path deck is a template of its own, ``ivage/templates/path.sp.j2``, apart from the arc deck. It instantiates each cell of the mapped netlist from the corner's netlist of that cell (``build/netlists/CORNER/CELL.spice``, extracted and at an aged corner aged), joins the nets as the mapped netlist joins them with no wire between them, so each internal net is loaded by the input pins on it alone, and puts the stated load of ``sta/adder4.sdc`` on each output that it names and nothing on the others.
- Each input that the case analysis sets is tied to its rail. The start pin is driven by a straight ramp whose 20 to 80% time equals the stated input transition times the library's slew derate, starting at 50 ps, as the arc decks' ramp does. Each edge of the start pin runs a transient of its own from the DC operating point with the pin at its level before the edge.
- The options are the timing decks' set, ``method=gear reltol=1e-5 trtol=0.15``, with the largest step left at ngspice's own bound of a fiftieth of the first stop time and no solver option, as in the arc decks, because the figure is of the same kind as theirs (a delay between 50% crossings through the same extracted cells) and the options study chose that set for it within a tenth of signoff's bound.
- The first stop time is the end of the ramp plus 1 ns. A transient in which an output of a compared path has not settled within 2% of its final rail by its stop time, or whose measure fails, runs again with the stop time doubled, at most three times, and the path then fails with no value. The largest step follows the first stop time, so a doubling moves no value.
- The sensitised edges are found from the cells' ``function`` strings in the corner's library, not from the simulation. Every output of a compared path must toggle with the start pin under the case analysis, or the path fails before any deck runs.
- A path's delay is the time from the start pin's 50% crossing to the end pin's 50% crossing, for each edge of the start pin. OpenSTA's delay for the same edge must lie within 10% of ngspice's, the plan's bound for whole timed paths (ivage architecture, section "Proof").

The one wider bound, for paths of two or more stages timed fast, was set after the path decks had run, with the measured reason of section "Bound of the timed paths".

Timed paths
~~~~~~~~~~~

``make map`` maps ``designs/adder4.v`` onto four fa_1 of the fresh library, and both corners time that one netlist, as a team that maps once and times with the fresh and the aged library would. ``sta/adder4.sdc`` holds each bit's a and b at opposite levels, alternating from bit to bit (a high at bits 0 and 2, b high at bits 1 and 3), so the carry passes through CIN_COUT__A1_B0 and CIN_COUT__A0_B1 in turn and ends in sum[3] = !carry[3] (CIN_SUM__A0_B1), and sum[0] = !cin is the shortest path. The input transition at cin is 0.1 ns and the load on sum[3] and sum[0] 5 fF. The late path passes through four fa_1, the early one through one.

Delays in ps from cin at 50% to the end pin at 50% (sample run):

.. csv-table::
   :header-rows: 1

   "Path", "cin", "End", "tt_025C_1v80: OpenSTA / ngspice (error)", "tt_025C_1v80_nbti_10y_sp50: OpenSTA / ngspice (error)"
   "late, to sum[3]", "rise", "fall", "1017.35 / 1035.49 (-1.75%)", "1089.23 / 1108.46 (-1.74%)"
   "late, to sum[3]", "fall", "rise", "1691.31 / 1682.45 (+0.53%)", "1857.29 / 1848.59 (+0.47%)"
   "early, to sum[0]", "rise", "fall", "400.79 / 401.45 (-0.16%)", "429.74 / 430.71 (-0.23%)"
   "early, to sum[0]", "fall", "rise", "501.67 / 493.86 (+1.58%)", "546.37 / 537.47 (+1.65%)"

All eight lie within 1.75% of ngspice. Ten years of sp50 stress add, in OpenSTA against ngspice, 71.88 against 72.97 ps on the late path with cin rising (-1.5% of ngspice's change), 165.98 against 166.14 ps with cin falling (-0.1%), 28.95 against 29.26 ps on the early path with cin rising (-1.1%) and 44.70 against 43.62 ps with cin falling (+2.5%). At each carry stage OpenSTA's arrival lies within 1.78% of ngspice's 50% crossing, fast at the third carry (584.61 against 594.93 ps fresh, 619.24 against 630.49 ps aged; ``build/reports/path.md``, section "Stages", of the sample run). Each of the eight transients ran twice. The first stop time of the rule, the ramp's end plus 1 ns (1.217 ns), comes before the late path's end has settled when cin falls (1.68 ns), and the deck holds one stop time for both ends. The doubled stop settled every end, and the values are the second run's. Nothing of the deck rule was changed after the results were seen.

Paths into fanouts
~~~~~~~~~~~~~~~~~~

``make path`` also times the cases of ``sta/fanout.toml``, paths whose nets drive real input pins, at the same two corners and by the same path deck rule, each with its start port rising and falling. Each case runs from an input port with its stated transition and no input delay to the end net, an output port with no load of its own, and the fanout cells' outputs carry the loads of ``sta/fanout/DESIGN.sdc``. Side inputs are held low. The designs are:

.. csv-table::
   :header-rows: 1

   "Design", "Netlist"
   "inv_into_4", "clkinv_8 driving the A pins of four clkinv_8, 10 fF on each of their outputs"
   "inv_inv_into_8", "two clkinv_8 in series, the second driving the A pins of eight clkinv_8, 10 fF on each of their outputs"
   "nor_into_8", "nor3_4 driven at A, driving the C pins of eight nor3_4, no load on their outputs"
   "inv_chain_fanout4", "four clkinv_8 in series, every node carrying the next stage and three more clkinv_8 (the last node four), 10 fF on each side output"
   "inv_chain_8", "eight clkinv_8 in series, every node carrying the next A pin alone, as a ring's node does; the last node drives one more clkinv_8 with its output open"

Delays in ps from the port at 50% to the end net at 50%, with the number of stages on the path and the bound that holds the error (sample run):

.. csv-table::
   :header-rows: 1

   "Case, port edge and transition", "End edge", "Stages", "tt_025C_1v80: OpenSTA / ngspice (error)", "tt_025C_1v80_nbti_10y_sp50: OpenSTA / ngspice (error)", "Bound"
   "inv_into_4, rise, 0.02 ns", "fall", "1", "79.28 / 72.94 (+8.69%)", "76.73 / 71.62 (+7.13%)", "10%"
   "inv_into_4, fall, 0.02 ns", "rise", "1", "92.86 / 88.46 (+4.98%)", "101.47 / 97.23 (+4.35%)", "10%"
   "inv_into_4, rise, 0.3 ns", "fall", "1", "171.40 / 164.26 (+4.34%)", "167.89 / 162.39 (+3.39%)", "10%"
   "inv_into_4, fall, 0.3 ns", "rise", "1", "219.37 / 215.43 (+1.83%)", "239.59 / 236.20 (+1.44%)", "10%"
   "inv_inv_into_8, rise, 0.05 ns", "rise", "2", "214.48 / 215.75 (-0.59%)", "228.96 / 232.80 (-1.65%)", "15% fast, 10% slow"
   "inv_inv_into_8, fall, 0.05 ns", "fall", "2", "195.83 / 188.92 (+3.65%)", "196.57 / 192.25 (+2.25%)", "15% fast, 10% slow"
   "inv_inv_into_8, rise, 0.3 ns", "rise", "2", "284.75 / 281.62 (+1.11%)", "299.43 / 299.04 (+0.13%)", "15% fast, 10% slow"
   "inv_inv_into_8, fall, 0.3 ns", "fall", "2", "297.64 / 284.66 (+4.56%)", "313.72 / 302.90 (+3.57%)", "15% fast, 10% slow"
   "nor_into_8, rise, 0.05 ns", "fall", "1", "99.85 / 98.81 (+1.05%)", "98.69 / 97.61 (+1.11%)", "10%"
   "nor_into_8, fall, 0.05 ns", "rise", "1", "668.59 / 706.85 (-5.41%)", "739.47 / 793.06 (-6.76%)", "10%"
   "inv_chain_fanout4, rise, 0.05 ns", "rise", "4", "453.49 / 513.23 (-11.64%)", "471.47 / 544.05 (-13.34%)", "15% fast, 10% slow"
   "inv_chain_fanout4, fall, 0.05 ns", "fall", "4", "459.99 / 501.35 (-8.25%)", "481.75 / 529.49 (-9.02%)", "15% fast, 10% slow"
   "inv_chain_8, rise, 0.05 ns", "rise", "8", "360.79 / 392.66 (-8.12%)", "376.99 / 415.66 (-9.30%)", "15% fast, 10% slow"
   "inv_chain_8, fall, 0.05 ns", "fall", "8", "364.80 / 394.34 (-7.49%)", "382.83 / 417.71 (-8.35%)", "15% fast, 10% slow"

Every case lies within its bound at both corners, and ``make path`` and CI fail on any case or adder path beyond its bound (sample run). Which way OpenSTA errs follows the kind of path:

- A one-stage path, driven by the port's straight ramp as the tables are taken, lies within 10%: a fanout of clkinv_8 pins times slow, by 1.4 to 8.7%, most where a 20 ps ramp makes the fanout net fall fast (inv_into_4 with the port rising, +8.69% fresh, +7.13% aged); nor3_4 into eight nor3_4 C pins times fast where its slow fanout net rises (-5.41% fresh, -6.76% aged) and within 1.2% where it falls.
- Two clkinv_8 in series into eight lie between 1.65% fast and 4.56% slow.
- A chain, whose stages after the first are driven by real edges, times fast: the chain with fanouts of four by 8.25 to 11.64% fresh and 9.02 to 13.34% aged, past 10% with the port rising at both corners, and the eight-stage chain by 7.49 to 9.30%.

Bound of the timed paths
~~~~~~~~~~~~~~~~~~~~~~~~

A timed path is held to 10% of ngspice both ways, the plan's bound (ivage architecture, section "Proof"), with one wider bound for one class, as the plan allows where a measured reason is given: a path of two or more stages, any of whose stages is driven by a cell's edge rather than by the start port's straight ramp, may time fast by up to 15%; it is still held to 10% slow. The class holds the two chains, inv_inv_into_8 and the adder's late path. The number of stages is the count of cells that OpenSTA's path passes through.

The measured reason: the library's tables are taken with a straight ramp, the driver waveform that the kit's libraries state, and a stage driven by a real edge of the same 20 to 80% time is slower than its table says. The chain's second stage takes 150.8 ps from its real input edge and 125.0 ps from a ramp of the same 20 to 80% time (99.1 ps) into the same fanout (chain probe). No share of the pin charge holds every case within 10% (section "Pin capacitance", capacitance scan), and the kit's own tt_025C_1v80 library, with its own straight-ramp tables and pin capacitances, times both chains fast by 11.59 to 14.93% on the same netlists against the same ngspice runs (kit library run). 15% is that worst figure of the kit's own library, rounded up. Tables taken with a clkinv_8 edge as their input would time the chains closer but take the kit medians of nor3_4 and mux2i_2 past 10% (driver waveform attempt, commit message of 5ada483), and the kit states a straight ramp, so the product keeps it.

The kit's own library misses six of the fourteen cases at tt_025C_1v80: the four of the two chains, nor_into_8 with the port falling (11.23% fast) and inv_into_4 with the port rising in 0.02 ns (10.52% slow), the last two one-stage paths. It lies within 6.3% on the other eight (kit library run).

Derate factors and Tcl
~~~~~~~~~~~~~~~~~~~~~~

``ivage derate`` writes ``build/sta/derate_CORNER.tcl`` for each aged corner. OpenSTA applies ``set_timing_derate -cell_delay -rise`` to the arcs whose related pin rises (its ``Search::timingDerate`` takes the arc's from edge for a cell delay), not to the output's rising edge that Liberty's ``cell_rise`` names. In the OpenSTA probe, with ``-late -rise 2.0`` on a one-instance clkinv_8, OpenSTA doubled the delay of a rising A, whose output falls (finding P1 of ``doc/design_review.rst``). So each factor belongs to a cell and an edge of its related pin, and is taken from the table of the output edge that each arc's ``timing_sense`` gives. For fa_1 a rising related pin draws on ``cell_rise`` of its positive arcs and ``cell_fall`` of its negative ones.

The late factor is the largest ratio of aged to fresh delay over those tables at the points of the fresh grid where the fresh delay is at least 20 ps, rounded up at the sixth decimal, and the early factor the smallest, rounded down. Each factor is then tested at every point of the aged tables, the points below 20 ps included. At the rows and columns that the aged refinement added, the fresh delay is the fresh table's bilinear value there, as OpenSTA reads it. The difference of two bilinear surfaces is bilinear on every cell of the finer grid, so a factor that bounds every point of the aged grid bounds every slew and load inside the table's range. A margin that is negative by less than 1e-9 ps is the rounding of the sum and counts as zero. A factor that is not positive, or greater than 2.0, also refuses the cell, because in the OpenSTA probe OpenSTA read factors of 0 and -1 with no word and warned on 2.000001 but not on 2.0 (Warning 469), so such a Tcl would not read cleanly. The Tcl stops a design that uses a refused cell with an error that names the cell, its factor, the point where it fails and the aged library to time with instead.

Factors at tt_025C_1v80_nbti_10y_sp50, with the point that sets each (slew in ns, load in pF) and the median ratio over the points from 20 ps up (family run, and the rows of clkinv_8, nor3_4 and fa_1 are those of CI run da3210c to every digit):

.. csv-table::
   :header-rows: 1

   "Cell, related edge", "Late, set by (slew, load)", "Early, set by (slew, load)", "Median"
   "clkinv_8, rise", "1.000882, cell_fall (0.0381, 0.00187)", "0.412120, cell_fall (1.5, 0.0005)", "0.9985"
   "clkinv_8, fall", "1.360518, cell_rise (1.5, 0.0005)", "1.080261, cell_rise (0.0381, 0.00187)", "1.1149"
   "nor3_4, rise", "0.999449, C_Y__A0_B0 cell_fall (0.467, 0.154)", "0.731231 (refused), C_Y__A0_B0 cell_fall (1.288, 0.0013)", "0.9926"
   "nor3_4, fall", "1.238636, A_Y__B0_C0 cell_rise (1.5, 0.0005)", "1.077762, C_Y__A0_B0 cell_rise (0.202, 0.00338)", "1.1168"
   "maj3_1, rise", "1.111437, C_X__A0_B1 cell_rise (0.01, 0.156)", "1.012603, C_X__A1_B0 cell_rise (1.5, 0.0005)", "1.0559"
   "maj3_1, fall", "1.159487, C_X__A1_B0 cell_fall (1.5, 0.0005)", "1.038026, C_X__A1_B0 cell_fall (0.0231, 0.156)", "1.0945"
   "mux2i_2, rise", "1.122264, S_Y__A01_A10 cell_rise (0.01, 0.108)", "0.821249, A1_Y__A01_S1 cell_fall (1.5, 0.0005)", "0.9942"
   "mux2i_2, fall", "1.223522, S_Y__A00_A11 cell_rise (1.5, 0.0005)", "1.012622, S_Y__A01_A10 cell_fall (0.01, 0.108)", "1.1186"
   "fa_1, rise", "1.108529, CIN_SUM__A0_B0 cell_rise (0.01, 0.156)", "1.008664, CIN_SUM__A1_B1 cell_rise (1.5, 0.0005)", "1.0544"
   "fa_1, fall", "1.165123, CIN_SUM__A1_B1 cell_fall (1.5, 0.0005)", "1.036764, CIN_SUM__A1_B1 cell_fall (0.01, 0.156)", "1.1031"
   "a222oi_1, rise", "0.999711 (refused), C2_Y__A10_A20_B10_B20_C11 cell_fall (0.202, 0.0005)", "0.897385, C1_Y__A10_A20_B10_B20_C21 cell_fall (1.5, 0.0005)", "0.9941"
   "a222oi_1, fall", "1.212869, B1_Y__A10_A20_B21_C10_C20 cell_rise (1.5, 0.0005)", "1.088580, C1_Y__A10_A20_B10_B20_C21 cell_rise (0.202, 0.00113)", "1.1261"

A single factor per cell and edge is a bound, not a model. clkinv_8's early factor for a rising A, 0.412, sits far below its median of 0.9985, because ten years speed its slowest-input fall from 41.64 to 17.16 ps. Two cells are refused at this corner:

- nor3_4, early, rising related pin. 0.731231 times the fresh 6.087 ps of C_Y__A0_B0 ``cell_fall`` at 1.5 ns and 0.5 fF is 4.451 ps, where the aged delay is -3.466 ps, 7.917 ps faster. A factor formed from 20 ps up does not reach the small delays that aging speeds up most.
- a222oi_1, late, rising related pin. Its falling outputs barely age (largest ratio 0.999711 at the fresh grid's points from 20 ps up), while at a row that the aged refinement added the fresh table's bilinear value lies 1.1% below the aged simulation (438.542 ps against 443.408 ps at A1_Y__A21_B10_B20_C10_C20, 0.863 ns and 21.1 fF), so 0.999711 times the fresh delay there is 4.993 ps faster than aged. Aging slows no falling output of a222oi_1 at a point of the fresh grid from 20 ps up, so the gap at that row reads as the fresh table's interpolation error, which the refinement's bound allows. No direct fresh run at that point was made.

At the other aged corners of tt_025C_1v80 the same two cells are refused and the other four bound (family run). nor3_4 misses its early factor by 4.809, 6.154 and 12.056 ps at 1y sp50, 3y sp50 and 10y dc, at the same point, and at 3y sp50 its late factor 0.999530 also misses by 2.215 ps at a row that the aged refinement added (0.374 ns, 106.5 fF). a222oi_1 misses its late factor by 4.547, 5.947 and 3.702 ps at 1y sp50, 3y sp50 and 10y dc. At the hotter corners clkinv_8 is refused too (factor run):

.. csv-table::
   :header-rows: 1

   "Corner", "Refused, with the factor that fails and its least margin in ps", "Bound"
   "tt_100C_1v80_nbti_10y_sp50", "clkinv_8 late rise 0.999432 (-0.252), nor3_4 early rise 0.217398 (-20.560), a222oi_1 late rise 0.998930 (-3.027)", "maj3_1, mux2i_2, fa_1"
   "tt_100C_1v80_nbti_10y_dc", "clkinv_8 late rise 0.999308 (-0.256) and late fall 2.068333 (above 2.0), nor3_4 early rise -0.197528 (not positive), a222oi_1 late rise 0.998593 (-3.158)", "maj3_1, mux2i_2, fa_1"
   "tt_125C_1v80_nbti_10y_sp50", "clkinv_8 late fall 2.265529 (above 2.0), nor3_4 late rise 0.998225 (-2.067) and early rise 0.087647 (-23.488), a222oi_1 late rise 0.998652 (-3.179)", "maj3_1, mux2i_2, fa_1"

clkinv_8's late factor for a rising A misses by 0.25 ps at a row that the aged refinement added (0.0531 ns, 11.5 fF), where the fresh table's bilinear value is 43.935 ps and the aged simulation 44.163 ps, as a222oi_1's does. Its late factor for a falling A grows with temperature, 1.360518 at 25 C, 1.901051 at 100 C sp50, 2.068333 at 100 C dc and 2.265529 at 125 C, because at 1.5 ns and 0.5 fF the ten-year rise of the slowest input more than doubles (131.401 to 271.781 ps at 100 C dc). The early factor of a rising A falls as far, to 0.052917 at 100 C dc, where the same fall drops from 75.900 to 4.016 ps. The release's other five aged corners (ss_100C_1v60 and its two, ff_n40C_1v95_nbti_10y_sp50, tt_n40C_1v80_nbti_10y_sp50 and tt_150C_1v80_nbti_10y_dc) have not run the Tcl. All of it stands in ``derate:sta_tcl``.

Playback
~~~~~~~~

``make playback`` times the adder's four paths and every arc of every cell that the Tcl does not refuse, in a one-instance design at the smallest, middle (the geometric middle of each axis's range, off the grid) and largest slew and load of its table, in OpenSTA with the fresh library plus the Tcl and with the aged library, late (max) and early (min), for both edges of the related pin. No played-back path is on the unsafe side at any of the seven aged corners built (factor run), nor in CI at tt_025C_1v80_nbti_10y_sp50 (CI runs da3210c and 78a773f, 228 paths of clkinv_8 and fa_1). The adder at tt_025C_1v80_nbti_10y_sp50, in ps (CI run ac58c03):

.. csv-table::
   :header-rows: 1

   "Path, cin", "Fresh plus Tcl / aged library (difference)"
   "late, to sum[3], rise", "1127.756 / 1089.228 (+38.528)"
   "late, to sum[3], fall", "1970.584 / 1857.293 (+113.291)"
   "early, to sum[0], rise", "404.262 / 429.739 (-25.477)"
   "early, to sum[0], fall", "520.115 / 546.368 (-26.253)"

The derate makes the late path 3.5% and 6.1% slower than the aged library does, and the early path 5.9% and 4.8% faster, which is the price of one factor per cell and edge. The price grows with temperature. At tt_125C_1v80_nbti_10y_sp50 the late path is 76.840 and 257.886 ps slower with the derate than with the aged library (6.7% and 13.7%), and the early path 65.688 and 47.614 ps faster (release run ac58c03). The least margin of a one-instance path at tt_025C_1v80_nbti_10y_sp50 is 0.054 ps late and 0.175 ps early for clkinv_8, whose factors are set at its own grid points, and 5.321 and 3.466 ps for fa_1 (CI run ac58c03, ``build/reports/playback.md``). The designs of every refused cell stop with its name in OpenSTA at every corner, as the Tcl intends. OpenSTA read every Tcl file of the factor run and of CI runs da3210c and 78a773f with no error or warning on every other design, since the run of each design fails on any line that starts with either.

Hand calculations
~~~~~~~~~~~~~~~~~

``make check-aging`` runs Stress, Age, Characterise and Write itself for clkinv_8 on the sub-grid of slew indices 1 and 4 and load indices 2 and 5. It compares dVth with a hand calculation and, at the point of the largest rise increment, the Liberty's rise increment with that of a second deck (CI run d36cbf6):

.. list-table::
   :header-rows: 1

   * - Corner
     - abs(Vth0)
     - dVth, hand / ivage
     - Rise increment, Liberty / second deck
     - Fall increment, Liberty
   * - tt_025C_1v80_nbti_10y_sp50
     - 0.8717 V
     - 79.74 mV / 79.74 mV
     - 41.15 ps / 41.17 ps
     - -0.19 ps
   * - tt_125C_1v80_nbti_10y_sp50
     - 0.6585 V
     - 158.08 mV / 158.08 mV
     - 69.51 ps / 69.61 ps
     - -0.79 ps
   * - tt_n40C_1v80_nbti_10y_sp50
     - 1.0135 V
     - 37.31 mV / 37.31 mV
     - 22.17 ps / 22.15 ps
     - -0.07 ps
   * - ss_100C_1v60_nbti_10y_sp50
     - 0.7913 V
     - 87.27 mV / 87.27 mV
     -
     -

signoff plants the five faults of ``tests/faults/`` in copies of the project, and the aging check caught each one (faults 5 of 5 in CI run 7224e8a and in release run c42b1a6).

``make test`` runs ``make derate`` on the CI sample's aged corner and then ``ivage check derate tt_025C_1v80_nbti_10y_sp50``. The check reads the two merged libraries with a reader of its own (regular expressions and brace counting, not liberty-parser, which the report uses). At the point of clkinv_8's largest rise increment it subtracts the fresh table from the aged one for both edges. The report's rise and fall increments must each match within 0.001 ps and its ratios within 1e-5, and the two edges' increments must lie at least 0.1 ps apart, so that a swap of rise and fall shows. The check passed at each aged corner of derate run 5d697ab, where the point at tt_025C_1v80_nbti_10y_sp50 is 1.5 ns and 1.38 pF, with a rise increment of 164.89 ps and a fall increment of -0.55 ps, and at ss_100C_1v60_nbti_10y_sp50 5 ns and 2.83 pF, with 678.92 and -1.28 ps. It passed at the six other aged corners on the derate run's report, beside the release run.

The check also recomputes clkinv_8's four factors from the two Liberty tables, read with its own regular expressions, at the points that the factor table names, taking the table from the ``timing_sense`` of the arc in the fresh library. At tt_025C_1v80_nbti_10y_sp50, 29.6445 over 29.6184 ps gives 1.000881 (Tcl 1.000882, rounded up), 306.4430 over 225.2400 ps 1.360518, 17.1624 over 41.6441 ps 0.412121 (Tcl 0.412120, rounded down) and 35.0493 over 32.4452 ps 1.080261 (CI run da3210c). A doubled factor, factors swapped between the edges, and a factor 1.1e-6 from its ratio each fail it in ``tests/test_derate_tcl.py``.

Random draws
------------

``ivage draw SEED K CORNER`` picks K points per arc, each in a grid cell of the written table drawn uniformly and then uniform inside that cell, and compares them with bilinear lookup of the merged library. It simulates them with a deck of its own (``ivage/templates/draw.sp.j2``), which shares no code with the product's bench. The deck takes the thresholds, slew derate, supply and temperature from the library's header, the side inputs from each timing group's ``when``, the edge directions from its ``timing_sense`` and the port order from the netlist's ``.subckt`` line. It runs one batch deck per arc in which every drawn point has one instance whose output rises and one whose output falls, each from its own DC state, at ``method=gear reltol=1e-8``. The bound is signoff's, 5% or 2 ps, and a share of 1 is on it.

The draw's deck and the product's agree within 0.1% at eleven of twelve values of nor3_4 A to Y. The twelfth, fall_transition at 0.41 ns and 41.3 fF, is 0.102% apart, because of the product deck's own transient options (``draw:deck_agreement``, draw deck test, and the miss still stood in CI run 6f01d32 idle).

At tt_025C_1v80 the draw of seed 22 put none of its 1408 values beyond the bound. The worst share per cell:

.. csv-table::
   :header-rows: 1

   "Cell", "Worst share"
   "clkinv_8", "0.201"
   "nor3_4", "0.187"
   "maj3_1", "0.261"
   "mux2i_2", "0.265"
   "fa_1", "0.262"
   "a222oi_1", "0.397"
   "values beyond the bound", "0 of 1408"

The worst share there is a222oi_1 C2_Y__A11_A20_B11_B20_C11 cell_fall at 1.36 ns and 45.1 fF, 0.397. The draws of seed 16, with four points per arc, put no value beyond the bound at six more corners:

.. csv-table::
   :header-rows: 1

   "Corner", "Values, beyond the bound", "Largest share, at"
   "tt_025C_1v80_nbti_1y_sp50", "1408, 0", "0.367, a222oi_1 B2_Y__A11_A20_B11_C10_C21 cell_fall"
   "tt_025C_1v80_nbti_3y_sp50", "1408, 0", "0.369, a222oi_1 B2_Y__A10_A21_B11_C10_C21 fall_transition"
   "tt_025C_1v80_nbti_10y_dc", "1408, 0", "0.358, fa_1 A_COUT__B1_CIN0 cell_rise"
   "ss_100C_1v60_nbti_10y_sp50", "928, 0", "0.312, a222oi_1 A2_Y__A11_B10_B21_C10_C21 fall_transition"
   "tt_150C_1v80", "1408, 0", "0.350, a222oi_1 A2_Y__A11_B10_B21_C11_C20 fall_transition"
   "tt_150C_1v80_nbti_10y_dc", "1408, 0", "0.382, a222oi_1 A1_Y__A21_B10_B20_C10_C20 fall_transition"

Ring oscillator and fit
-----------------------

The ring is 11 extracted clkinv_8 stages, each loaded by the next stage's input alone, with its odd nodes started high and its even nodes low (``.ic``, which holds them through the operating point and releases them at the start of the transient), so that only the first stage starts out of balance. Its frequency is the inverse of the mean period between the 3rd and 8th rising crossings of node ``n1`` at half the supply (``ivage/templates/ring.sp.j2``). An aged ring takes its corner's netlist from the Stress and Age stages under the sp50 profile, which for an inverter stresses each PMOS for the half of the time its input is low, the ring's 50% duty. A point of the sensitivity curve puts one shift on every PMOS through the Age stage's writer, with no stress model. ``reports/ring.md`` holds the ring run's tables.

Ring deck rule
~~~~~~~~~~~~~~

The rule below was written before the rings that decide it had run, except the fresh tt_025C_1v80 ring of seven candidates (gear at reltol 1e-3, 1e-4 and 1e-5, gear at reltol 1e-4 and 1e-5 with trtol 1, and trapezoidal at reltol 1e-4 and 1e-5), which had run with no largest step of their own and so are not the candidates below.

- A transient runs from the start condition with a 1 ps print step and a 2 ps largest step, a twentieth of a node's 20 to 80% transition. A ring whose 8th rising crossing does not come by its stop time runs again with the stop time doubled, at most three times, and then fails with no value.
- The options are chosen from these candidates: ``method=gear`` at reltol 1e-3, 1e-4 and 1e-5, ``method=gear`` at reltol 1e-4 and 1e-5 with ``trtol=1``, and trapezoidal at reltol 1e-4 and 1e-5. The reference is the timing decks' own set, ``method=gear reltol=1e-5 trtol=0.15``, which the options study chose for the arcs against a tighter reference.
- Each candidate runs four rings: fresh and with 300 mV on every PMOS (the curve's end and its slowest ring), at tt_025C_1v80 and tt_125C_1v80. At each ring its frequency must lie within 1% of the reference's, a tenth of the 10% by which the ring check compares the fresh ring with the Liberty stage delays, and at each temperature its frequency shift from fresh to 300 mV must lie within 2.5% of the reference's shift, a tenth of the 25% of the drift check.
- The ring deck runs the candidate with the least CPU time over its four rings that meets both, or the reference where none does.

Every candidate meets the rule with a wide margin, because the 2 ps largest step sets every run's time points (4509 points, each at 2 ps, over the 9 ns of the fresh ring in the solver comparison) whatever the tolerances. The table gives the frequency against the reference's at each ring, the shift from fresh to 300 mV against the reference's shift at each temperature, and the user plus system CPU seconds of the four rings (ring options study).

.. csv-table::
   :header-rows: 1

   "Options", "Frequency against the reference, 25 C fresh / 300 mV, 125 C fresh / 300 mV (%)", "Shift against the reference's, 25 C / 125 C (%)", "CPU of the four rings (s)"
   "``method=gear`` (reltol 1e-3)", "-0.028 / +0.003 / -0.021 / -0.012", "-0.092 / -0.038", "794.0"
   "``method=gear reltol=1e-4``", "-0.028 / +0.003 / -0.021 / -0.012", "-0.092 / -0.038", "782.2"
   "``method=gear reltol=1e-5``", "-0.027 / +0.003 / -0.020 / -0.012", "-0.089 / -0.035", "859.2"
   "``method=gear reltol=1e-4 trtol=1``", "-0.027 / +0.003 / -0.021 / -0.012", "-0.089 / -0.038", "802.4"
   "``method=gear reltol=1e-5 trtol=1``", "-0.022 / +0.003 / -0.015 / -0.007", "-0.075 / -0.030", "over 782.2 (595.8 for three rings)"
   "trapezoidal, ``reltol=1e-4``", "+0.001 / +0.013 / +0.010 / +0.004", "-0.037 / +0.023", "807.3"
   "trapezoidal, ``reltol=1e-5``", "+0.002 / +0.013 / +0.012 / +0.004", "-0.034 / +0.031", "866.3"

The reference's periods are 1.08842, 1.44653, 1.09288 and 1.35541 ns, and its shifts -24.756% at 25 C and -19.369% at 125 C. The fourth ring of ``method=gear reltol=1e-5 trtol=1`` was stopped once the others had finished, with its first three rings at 595.8 s. Its fourth ring would have had to take under 186.4 s to come first, where the fourth rings of the other six took 299.8 to 337.6 s and its own accuracy run of that ring 356.5 s, so it is counted as dearer without that run. The ring deck runs ``method=gear reltol=1e-4``.

Two more settings of the deck change the time of a ring and no value of it:

- The deck names ngspice's KLU solver (``.option klu``). ngspice 45 here starts on Sparse 1.3 otherwise, and the ring options study ran on it. On the fresh ring at tt_025C_1v80, KLU gave the same 3rd and 8th crossings to seven digits (2.744541 and 8.188118 ns) and the same 13556 iterations, with 48.1 s of analysis where Sparse 1.3 took 116.8 s (solver comparison).
- The first stop time is 9 ns plus 10 ns per volt of shift on the PMOS, from 9 ns for a fresh ring to 12 ns at 300 mV, where the slowest ring of the bench has its 8th rising crossing at 10.88 ns. A ring whose 8th crossing has not come by then runs again with the stop time doubled, at most three times. The stop time enters neither the print step, nor the first step, nor the largest step, so it moves no value. The fresh ring at tt_025C_1v80 gives a period of 1.08872 ns in the ring run with a stop at 9 ns, as in the ring options study with a stop at 10 ns.

Frequency against stress years
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring runs at 0, 0.1, 0.3, 1, 3 and 10 years of sp50 stress, with the Stress stage's shift, the same on every PMOS of clkinv_8 (ring run, ``build/ring/frequency.csv``, and ``reports/ring.md`` gives every point). After ten years the shift of the frequency is -5.774% at tt_025C_1v80 (dVth 79.74 mV, 918.510 to 865.479 MHz) and -9.551% at tt_125C_1v80 (158.08 mV, 914.821 to 827.445 MHz). The fresh ring runs at nearly the same frequency at 25 and 125 C (0.4% apart). A node's 20 to 80% rise grows from 41.30 to 44.13 ps over ten years at 25 C, and its fall stays at 37.6 to 37.7 ps, as only the pull-up ages.

Sensitivity curve
~~~~~~~~~~~~~~~~~

The curve puts the same shift on every PMOS, at nine points from 0 to 300 mV (ring run, ``build/ring/curve.csv``, and ``reports/ring.md`` gives every point). At 300 mV the shift of the frequency is -24.734% at tt_025C_1v80 and -19.362% at tt_125C_1v80. The same shift slows the ring less at 125 C, where the threshold is lower (``|Vth0|`` 0.6585 V against 0.8717 V at 25 C) and the shift takes a smaller share of the overdrive.

Drift check
~~~~~~~~~~~

``ivage check ring`` predicts the frequency as 1 / (2 x 11 x stage delay), the stage delay being the mean of cell_rise and cell_fall of clkinv_8 looked up (bilinear, as OpenSTA does) at the ring's own load and transitions. A stage's rising output is loaded by the next stage's ``rise_capacitance`` and driven by the ring's falling transition, and its falling output by ``fall_capacitance`` and the rising transition, each divided by the library's slew derate. The transitions are the ring's own, measured from 20 to 80% at node ``n1``. The fresh prediction must lie within 10% of the ring, and the predicted aged-to-fresh change within 25% of the ring's own change. Two ten-year rings, whose shifts lie between the curve's points, check the interpolated curve within 1%. The check runs at tt_025C_1v80_nbti_10y_sp50 in CI and at tt_125C_1v80_nbti_10y_sp50 in ``make release``.

.. csv-table::
   :header-rows: 1

   "Aged corner", "Fresh: ring / Liberty (MHz)", "Ten years: ring / Liberty (MHz)", "Drift: ring / Liberty (%)", "Liberty against the ring"
   "tt_025C_1v80_nbti_10y_sp50", "918.51 / 971.06 (+5.72%)", "865.48 / 925.30", "-5.774 / -4.712", "18.4% of the drift short"
   "tt_125C_1v80_nbti_10y_sp50", "914.82 / 943.84 (+3.17%)", "827.44 / 876.00", "-9.551 / -7.187", "24.8% of the drift short"

Both pass, at 25 C in the sample run and at 125 C in the 125 C run, and with the same figures in release run ac58c03, the latter narrowly: the tables predict 75.2% of the ring's ten-year drift there against the bound of 75%. The stage delays behind them are 48.96 ps rising and 44.66 ps falling fresh at 25 C and 53.15 and 45.10 ps after ten years; at 125 C 46.69 and 49.63 ps fresh and 54.31 and 49.46 ps after ten years. The falling stage gets slightly faster with age at 125 C, because it is looked up at clkinv_8 A's ``fall_capacitance``, the charge to 70% of a falling edge (section "Pin capacitance"), which ten years take from 21.97 to 20.13 fF (8.4%) there, and from 19.92 to 19.09 fF (4.2%) at 25 C, while the whole charge falls by 3.1% at 125 C (25.18 to 24.40 fF, drift scan): most of the drop is charge that the aged stage draws later, after the window. The fresh predictions lie 3.2 to 5.7% above the ring's frequency, since a ring node, driven by a real edge and carrying one A pin, is a stage of the inv_chain_8 case of section "Paths into fanouts", which times fast. The curve at the ten-year shifts, 79.74 and 158.08 mV, gives 865.476 and 827.457 MHz against the direct rings' 865.479 and 827.445 MHz, 0.0003% and 0.0015% apart.

Fit test
~~~~~~~~

``ivage fit --test`` generates ten series points, 0.1, 0.3, 1, 3 and 10 years at 25 and 125 C, from the model's defaults (A 55.9 mV, n 0.232, EA 70 meV) through the ring run's curves, adds 1% relative Gaussian noise to each shift from numpy's ``default_rng`` with each seed of the fixed list 1 to 12, and fits. n must come back within 0.02. Every seed passes (ring run, ``build/ring/fit_test.csv``), and the recovered values with lmfit's standard errors are:

.. csv-table::
   :header-rows: 1

   "Seed", "A (mV), n, EA (meV)"
   "1", "56.006 +/- 0.187, 0.2318 +/- 0.0014, 70.02 +/- 0.47"
   "2", "55.713 +/- 0.314, 0.2313 +/- 0.0024, 70.56 +/- 0.79"
   "3", "55.845 +/- 0.466, 0.2344 +/- 0.0036, 70.24 +/- 1.18"
   "4", "55.837 +/- 0.274, 0.2313 +/- 0.0021, 69.69 +/- 0.69"
   "5", "55.978 +/- 0.152, 0.2362 +/- 0.0012, 70.38 +/- 0.38"
   "6", "55.945 +/- 0.327, 0.2303 +/- 0.0025, 70.66 +/- 0.82"
   "7", "55.726 +/- 0.184, 0.2312 +/- 0.0014, 70.12 +/- 0.47"
   "8", "55.225 +/- 0.197, 0.2340 +/- 0.0015, 71.84 +/- 0.50"
   "9", "55.887 +/- 0.230, 0.2330 +/- 0.0017, 69.88 +/- 0.58"
   "10", "55.647 +/- 0.142, 0.2324 +/- 0.0011, 70.87 +/- 0.36"
   "11", "55.997 +/- 0.230, 0.2298 +/- 0.0017, 69.42 +/- 0.58"
   "12", "56.456 +/- 0.129, 0.2353 +/- 0.0010, 68.74 +/- 0.32"

The largest error in n is 0.0042 (seed 5), in A 0.675 mV (seed 8) and in EA 1.84 meV (seed 8). Three more cases run without noise. A series generated at the upper ends of the bounds (A at its bound of 93.702 mV, n 0.25, EA 80 meV, which puts ten years at 125 C on the curve's end at 300 mV) and one at the lower ends (5 mV, 0.10, 60 meV) each come back exactly. The ring run's own aged rings, fitted as a series, give A 55.904 +/- 0.005 mV, n 0.2320 +/- 0.0000 and EA 70.005 +/- 0.013 meV, so the curve and the Stress stage's terms return the model that aged those netlists. ``tests/test_fit_seeds.py`` runs each seed as a case of its own, and a series whose ten-year shift at 125 C lies 20% past the curve's end fails with the message that names the point.

For the fit test's series, which ends at ten years at 125 C, A is bounded by 5 to 93.702 mV, set by n at 0.25 and EA at 80 meV. The ring run's 25 C rings alone, fitted as a series, reach the model's own bound of 200 mV first (the curve would allow 204 mV, with EA at 60 meV since 25 C lies below Tref), and fit A and n with EA held at 70 meV: A 55.902 +/- 0.005 mV and n 0.2319.

CharLib as a peer
-----------------

``make peer`` runs CharLib, the open characteriser that a team would reach for instead, on the same fresh extracted netlists as ours at tt_025C_1v80, and compares the two libraries arc by arc at the points both hold. ``reports/peer.md`` gives the gap of every cell and table, the disagreeing points with the direct runs of both decks, and the cost.

Peer rule
~~~~~~~~~

The rule below was fixed before the comparison ran, with two exceptions named where they stand. The only values seen before it were those of a trial of clkinv_8 on the four corners of its grid, used to check that CharLib ran.

- CharLib is charlib 1.0.0 with PySpice 1.5 from PyPI, in ``.venv-peer``, because it pins numpy below 2. Its deck, options (``autostop nopage nomod post=1 ingold=2 trtol=1``), measures (``prop_in_out``, 50% to 50%, and ``trans_out``, the raw time between the slew thresholds), worst-case pick and Liberty writer are used as they are.
- It is given the corner's netlist itself, ``build/netlists/tt_025C_1v80/CELL.spice``, inside a wrapper subcircuit that ties VPB to VPWR and VNB to VGND, because CharLib wires only the pins that it names as its supplies and floats every other port it does not drive. Our deck ties the bodies the same way. It includes the same model library and section (``libs.tech/combined/sky130.lib.spice``, ``tt``), runs at 25 C, and runs in a folder with our ``.spiceinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``, one thread).
- Thresholds come from the kit's header, 50% for delay and 20% and 80% for slew. CharLib takes its slew as the time of the whole input ramp, so each kit slew is given as the slew times the slew derate over the threshold span (1.0 / 0.6 here), and CharLib's index_1 is read back the same way. Its ``trans_out`` is divided by the kit's slew derate of 1.0. Loads are the kit's, in pF.
- The grid is the kit grid of each arc. At tt_025C_1v80 all pins of one output share one grid, as CharLib requires. CharLib takes one test vector per pin and edge in a run and needs one for every operand of the output's function, so each run takes the k-th side state of every pin of the output, pins' side states in arc-name order. Every output of the six cells has equal counts per pin, so no arc is left out, and CharLib's pick of the worst side state has one candidate and picks nothing. The function is the kit's, with each negated pin in brackets, because CharLib evaluates it as Python with ``!`` read as ``not`` (the brackets were added when the first run of nor3_4 stopped on ``not A& not B``).
- CharLib's ``simulation_timestep``, which sets its ``.tran`` step and so its largest step, is a fiftieth of our deck's first stop time at the smallest kit point, the least over the run's arcs (11.09 ps for clkinv_8), which is our deck's own largest step there, so that CharLib's step is nowhere coarser than ours at that point. Its default, a quarter of the smallest slew, makes a run of the largest slew take minutes (ivage architecture, section "Proof").
- Two things are added to PySpice and nothing to CharLib (``ivage/peer_charlib.py``). PySpice 1.5's shared-library mode drops ngspice 45's ``.measure`` results, which CharLib reads, and CharLib's documentation asks for a modified PySpice that no registry serves, so the lines that ngspice prints under "Measurements for" are read and handed to the analysis, and a measure that failed or is missing stops the run. And each deck runs in a child process forked before any circuit is loaded, because in one process the shared library takes longer to load each further deck (load timing, below).
- A point disagrees where the two values differ by more than 5% of CharLib's and by more than 2 ps, the project's bound on a table value. At the worst such point of each cell and table both decks run again directly, and, added after the first three cells had run with no disagreeing point, at the largest gap beyond 5% where none disagrees: ours at its own options and at the options study's tight reference, and CharLib's deck, as written by CharLib, as it was, with a tenth of its step, and with a tenth of its step and ``reltol=1e-6 abstol=1e-15 vntol=1e-7``. The deck whose value changes under tight options is the one that moved, and which of CharLib's runs reaches its tight value names the cause.
- The cost is each job's CPU seconds, measured by the job's own process around CharLib (its Python and every ngspice child) and then around our deck on the same points, on the same core. A point is one slew and load of one arc, both edges.

Gap, cause and cost
~~~~~~~~~~~~~~~~~~~

Every arc of the six cells is in both libraries, and every point of CharLib's tables is on ours, so the two are compared at all 4312 points of each of the four tables, 17248 values (peer run). The gap is (ivage - CharLib) / CharLib. The median gap of every cell and table lies within 0.6%, and every delay within 2.5%. The largest gaps are transitions at the smallest loads, where the output edge is 11 to 39 ps long. 35 points lie beyond 5% (none of them a delay, 15 of nor3_4, 9 of clkinv_8, 8 of fa_1 and 3 of maj3_1), all at the three smallest loads of their grids, and all but one within 2 ps of CharLib. That one disagrees by the rule: fa_1 ``B_COUT__A1_CIN0`` rise_transition at 0.01 ns and 0.0005 pF, 33.899 ps from ours against 35.908 ps from CharLib, 5.59% and 2.009 ps apart.

At it, and at the largest gap beyond 5% of every other cell and table that has one, the probe run ran both decks directly, and at every one CharLib moved. Its deck's own value is 5.7 to 14.6% from its tight run, and ours 0.0 to 0.3% from its own. A tenth of CharLib's step alone, with CharLib's own options, brings CharLib within 0.2% of its tight run and within 0.3% of ours, so the cause is CharLib's step, the rule's ``simulation_timestep``, which at 11.09 ps for clkinv_8 is about as long as the output edge there. Our deck has the same largest step at these points and stays within 0.3% of its tight run. Why it needs no finer step was not measured. The options in which the two decks differ are the method (gear in ours, ngspice's trapezoidal default in CharLib's), reltol (1e-5 against ngspice's 1e-3) and trtol (0.15 against 1). A direct run of CharLib's deck as CharLib wrote it gives CharLib's table value to its printed digits at all five points, and CharLib run again on one point alone gives the same value as in the whole run, so the deck files are the decks that CharLib ran and no value depends on the points run before it.

CharLib took 38446.7 CPU s for the 4312 points, 8.916 s per point, and our deck 2926.6 s, 0.679 s per point, so CharLib takes 13.1 times our CPU per point (peer run). It runs one transient per point and edge, each in an ngspice that loads the models afresh, and its transients took 35825.5 s, 4.15 s each, with the fork that the rule adds. Of our 2926.6 s, 2452.9 s loaded the models, once per arc of each job, that is once per slew row. Without the loading our deck took 0.110 s per point, 81 times less than CharLib. The library build loads the models once per arc, and clkinv_8's arc at tt_025C_1v80 took 50.3 s for its 332 points, 0.152 s per point, in the build of the peer run's library from commit 74a8b9c. Our values in the peer run equal the written library's to 4.4e-13 ps at every point, so the cost is that of the library's own values. In the load timing, the five decks of clkinv_8 took 3.9, 8.1, 13.8, 22.5 and 28.9 s to load in one process, and with the fork the four transients took 14.3 s, 3.6 s each.

``make test`` runs ``make peer`` on clkinv_8 on the four corners of its kit grid, two jobs of two points each (16 compared values). In the trial CI run the step took 28 s on the two cores, with CharLib at 10.3 s and ours at 2.1 s of CPU per point (ours there is almost all model loading). Installing ``.venv-peer`` is part of ``make test``'s set-up and is not timed on its own.

Cost and CI
-----------

Benchmark
~~~~~~~~~

``make bench`` builds one fresh corner of all six cells, 88 arcs with their capacitance and the merged library, from an empty cache in ``build/bench``, and prints the CPU time per cell and for the whole run, and the points per arc. It is a benchmark, not a timed test. At tt_025C_1v80 the whole run took 57.8 CPU minutes (arcs 50.9, model loads 10.8) and 633 s of wall time with six jobs, at 149.05 points per arc, and 18 of 13,116 points ran again (benchmark). "Simulated" counts ngspice runs, one per edge.

.. csv-table::
   :header-rows: 1

   "Cell", "Points per arc (least, mean, most)", "Arc CPU", "Simulated", "Points run again"
   "clkinv_8", "332", "83.8 s", "664", "0.0%"
   "nor3_4", "224, 239.3, 268", "285.3 s", "1436", "0.0%"
   "maj3_1", "102, 119.8, 133", "204.0 s", "1438", "0.0%"
   "mux2i_2", "83, 176.3, 214", "236.9 s", "2116", "0.0%"
   "fa_1", "70, 102.4, 143", "1096.3 s", "3689", "0.2%"
   "a222oi_1", "117, 156.4, 206", "1149.0 s", "16907", "0.2%"

At tt_025C_1v80 the mean of points per arc meets the plan's goal of at most 150, and the CPU misses its goal of at most 50 minutes for one fresh corner (ivage architecture, section "Budgets", and ``bench:corner``).

At ss_100C_1v60, the costliest fresh corner, ``make bench JOBS=8`` took 36.28 CPU minutes in all (arcs 33.58, model loads 5.39) and 290 s of wall time on the EPYC machine (benchmark c42b1a6), which meets the CPU goal there, at 213.26 points per arc, which misses the points goal:

.. csv-table::
   :header-rows: 1

   "Cell", "Points per arc (least, mean, most)", "Tables", "Arc CPU", "Simulated", "Points run again"
   "clkinv_8", "418", "18x18", "58.3 s", "836", "0.0%"
   "nor3_4", "306, 341.3, 383", "16x14 to 17x17", "152.3 s", "2053", "0.5%"
   "maj3_1", "134, 157.2, 181", "9x7 to 11x9", "85.6 s", "1903", "1.8%"
   "mux2i_2", "123, 244.3, 304", "10x7 to 15x16", "177.8 s", "2935", "0.2%"
   "fa_1", "102, 135.8, 173", "8x7 to 11x10", "627.5 s", "5158", "9.0%"
   "a222oi_1", "174, 230.9, 281", "12x9 to 13x16", "913.5 s", "26840", "15.2%"

Release run from an empty cache
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make -j 8 release`` from an empty cache (release run c42b1a6) took 4313 s (71.9 min) of wall time and 552.1 CPU minutes (user 31,492 s and system 1636 s, GNU time), 7.68 cores on average. The build, from the virtual environment through extraction, States, stress, the arcs, pin capacitance, Liberty, the ring's runs and the merge of the last library, took 4103 s (68.4 min), of which the arcs took 483.7 CPU minutes. The derate report and the playback of the twelve aged corners took 51 s, the two drift checks 8 s, and signoff of the three configurations 149 s (``release_ss_100C_1v60`` 13 s, ``release_ff_n40C_1v95`` 2 s and ``release`` 134 s, of which its faults check took 78 s). The plan's goal of at most 2 hours on 8 cores is met on this machine. Release run f19cda7 took 9025 s on the Xeon machine, of which the build took 7295 s with 850.5 CPU minutes in the same arcs and signoff 1730 s, so most of the build's gain is the machine's.

Release run ac58c03 ran 6021 s (100.4 min) of wall time on five jobs beside CI run ac58c03 and two helper builds of aged corners that filled the shared cache ahead of it, so it gives no new figure of the cost; its pin capacitance deck changes only the window of its measure.

The cache lies in the user's cache folder, outside the project, and a run's folder goes once its result is cached, so the build folder held 212 MB after the build and the cache 1.8 GB beside it. signoff copies the project with its build folder for each fault, which cost 1600 s with the cache inside it in release run f19cda7. It ran the clean copy first and then the five faults at once. The aging check in a fault copy runs its product stages again, and a run is a batch deck or one edge of a point in a session:

.. csv-table::
   :header-rows: 1

   "Copy", "Time", "Runs simulated", "Runs read from the cache", "The check printed"
   "clean", "32.7 s", "3", "63", "0 failures"
   "nmos_shift", "31.5 s", "27", "39", "fall increment above the rise increment"
   "sign_flip", "30.9 s", "27", "39", "rise increment not positive"
   "mv_as_v", "3.6 s", "0", "32", "dVth off the hand calculation"
   "arrhenius_inverted", "33.5 s", "27", "39", "hot and cold out of order"
   "duty_ignored", "31.1 s", "27", "39", "rise increment off the second deck"

The times run from the command's start to the last line of its log, and the counts are the aging check's own last line. The clean copy's three simulated runs are decks of the aging check that no corner of the release holds. Every planted patch changes the aged netlists, so each of four faults simulates the aged arcs and capacitance at the check's three temperatures (27 runs) and reads the fresh ones, the States and bias runs, the ``|Vth0|`` runs and the second decks from the cache. mv_as_v stops at its first aged point, since a 55.9 V amplitude leaves nothing to simulate.

The sum is 1525 arcs, not 88 x 19 = 1672, since the ss and ff aged corners hold only the cells of their fresh partners' libraries, while the fresh ss and ff corners characterise all six cells. Each arc's line in the make log gives its corner, cell and arc, its points, its points run again, its CPU and its count within its corner ("[52/88]").

CI time on two cores
~~~~~~~~~~~~~~~~~~~~

The plan's goal for CI on two cores is at most 40 minutes, and its limit 60 (ivage architecture, section "Budgets"). CI run ac58c03, with the release run of the same code on the other six cores, passed in 1865 s (31.1 min), SIGNOFF PASS with every timed path within its bound and no accuracy row on the open list: venv 36 s, the sample with the ring 1168 s, pytest 294 s (1360 passed, 3 xfailed, each a listed miss), map 3 s, aging check 4 s, derate 3 s, derate check 0 s, playback 1 s, ring check 4 s, fit test 3 s, peer 37 s, signoff 113 s (faults 5 of 5 in 99 s), the timed paths 157 s and the open list 0 s, and 42 s of ``make test`` outside its steps. It meets the plan's goal of 40 minutes on this machine. CI run 436a60e, before the fanout cases, ended SIGNOFF PASS in 1618 s (27.0 min) on the EPYC machine with the other cores idle: venv 31 s, the sample with the ring 1106 s, pytest 272 s (1301 passed, 3 xfailed, each a listed miss), map 2 s, aging check 4 s, derate 2 s, derate check 0 s, path 27 s, playback 2 s, ring check 2 s, fit test 3 s, peer 33 s and signoff 99 s (faults 5 of 5 in 84 s), and 35 s of ``make test`` outside its steps, most of it installing ``.venv-peer``. Its shell's ``python3`` was the machine's Python 3.11, for which numpy 1.26.4 has a wheel, so the peer's environment did not build numpy from source. 436a60e meets the goal too, and the Xeon machine's runs below, the latest on that machine, do not. The trial CI run ended SIGNOFF PASS in 1363 s on the development machine. On the Xeon machine CI run 78a773f ended SIGNOFF PASS in 2688 s, of which the sample took 2048 s, pytest 352 s (1189 passed, 2 xfailed), the path step 42 s, the playback 2 s and signoff 164 s.

CI run 7224e8a ended SIGNOFF PASS in 2430 s (40.5 min): venv 44 s, the sample with the ring 1812 s, pytest 373 s (1096 passed, 2 xfailed, both listed misses), map 4 s, aging check 7 s, derate 6 s, derate check 0 s, ring check 16 s, fit test 14 s and signoff 152 s (faults 5 of 5 in 129 s). The ring's 28 runs (two fresh rings, ten aged rings and sixteen points of the curves, since the curve's 0 mV point is the fresh ring's deck) took 28.1 to 45.5 s each and 980.8 s together, under make's two jobs beside the arcs of the sample. The ring, the ring check and the fit test printed the figures of the ring run to every digit, from a build of their own. CI runs 7224e8a and 78a773f miss the plan's 40 minutes (``ci:time``).

The speed of the Xeon machine varies from run to run by more than the ring costs. Without the ring the CI sample runs 5423 points over its 44 arcs (2893 at tt_025C_1v80 and 2530 at the aged corner), 11 of them run again. It took 1301 s, with 2095 CPU seconds in its arcs, in CI run 6f01d32 idle, and 2000 s, with 3223 CPU seconds, in CI run b65a080, with the same sample code and the other cores idle both times, so the machine ran each point about 1.5 times slower in the second. The ring's share, about 490 s on two cores, is smaller than that spread.

The cache
~~~~~~~~~

The cache key is taken over the deck text with each included path replaced by the SHA-256 of that file's content, then the digests of every file below it in the include tree (the kit's model files), the ngspice version, and one digest of the runner's code that turns a run's output into records (``spice.READER_NAMES``: the result prefix, the patterns of fatal and stop messages, the batch run, the parsers and the session's reading) and of the ``.spiceinit`` text that every run folder gets (``tests/test_spice.py``). No path enters it, so a deck rendered in two checkouts gives one key, and a record never outlives the code that read it. The folder is ``IVAGE_CACHE`` where it is set, and otherwise the user's cache folder (``$XDG_CACHE_HOME/ivage``, else ``$HOME/.cache/ivage``). An empty or relative ``HOME`` or ``XDG_CACHE_HOME`` with no ``IVAGE_CACHE`` stops the command with a message naming ``IVAGE_CACHE``, because Python reads an empty ``HOME`` as the root folder and an empty ``XDG_CACHE_HOME`` as the working folder, and a folder that cannot be written stops it too (``tests/test_kit.py``). A run's folder under ``build/work/`` is removed once its result is cached and kept with its log when the run fails.

Because the cache lies outside the project, signoff's fault copies share it without copying it. ``.ci/run`` sets ``IVAGE_CACHE`` to ``build/cache`` of its clean clone, so every landing simulates its sample afresh, and signoff runs the command of a ``[[fault]]`` with the environment that it was started with, so the sample build, pytest, the aging check and the fault copies all read and write that one folder. CI builds the sample first and runs pytest after it in ``build/pytest``, so that pytest's runs of the sample's cells read the sample's points. pytest run on its own takes a temporary cache of its own. ``ivage bench`` gives its make a cache of its own, so a benchmark starts from nothing. ``tests/test_shared_cache.py`` runs clkinv_8 fresh and ten years aged on a 2 x 2 sub-grid in a copy of the project, then in a second copy in another folder, which simulates nothing, and then in a third with the planted sign_flip patch, which simulates exactly the aged characterisation's runs of the first copy and reads the rest from the cache.

The kit's grids and conventions are cached in the same folder under the digest of the library, of the functions that read it (``kit.GRID_READERS``, the one list of that code) and of liberty-parser's version (``tests/test_kit.py``). None of the five faults touches the code that reads result lines or the kit's library: ``tests/test_faults.py`` applies every patch of ``tests/faults/`` to a copy of the files that it names and compares the syntax tree of each function and constant before and after, and it also checks that every function of the runner that reads result lines enters the key.

A fault copy's aging check runs extraction again, so that a patch in extraction reaches the check, and simulates the aged arcs and capacitance at its three temperatures, whose decks name the aged netlists that every patch changes. It reads everything else from the cache: the kit grids, the States and bias runs, the ``|Vth0|`` runs, the fresh arcs and capacitance and the second decks. In CI run 436a60e the clean copy simulated nothing and read 66 runs from the cache in 4 s, nmos_shift, sign_flip, arrhenius_inverted and duty_ignored each simulated 27 runs and read 39 in 28 to 32 s, and mv_as_v read 32 and simulated none in 4 s, since a 55.9 V amplitude stops the aged characterisation at its first point. signoff's faults check took 84 s in all.

Canonical extraction
~~~~~~~~~~~~~~~~~~~~

Magic writes the coupling capacitors of a cell in an order that changes from one extraction to the next. Six extractions of a222oi_1 with the code of commit 44fc8cf, which sorted the capacitor lines but not the two nodes of each, gave two netlists, three of each (order run). In one of them 62 of the 109 capacitor lines stood elsewhere and the pair ``A1 A2`` was written ``A2 A1``, while the set of capacitors was the same and no device or resistor line moved. Simulated on both netlists with the product's bench and session (a222oi_1 A1_Y__A21_B10_B20_C10_C20 at tt_025C_1v80, at the kit grid's first, middle and last points, 0.01 ns and 0.5 fF, 0.1225 ns and 5.74 fF, and 1.5 ns and 65.9 fF, with the cache off), all twelve values agreed to the six significant digits that the deck prints, so the largest difference was 0 ps and 0%. The order changed the decks' cache keys, and so the cache hits and the bytes of a build, not the values.

The extracted netlist holds its capacitors in one canonical block where the first capacitor stood: each capacitor's two nodes are sorted, capacitors between the same two nodes are summed into one, and the lines are sorted by their nodes and renumbered (``extract.canonical_capacitors``). ``tests/test_extract.py`` feeds it shuffled netlists with nodes swapped at random and gets the canonical one back, sums a pair written both ways into one line, and extracts a222oi_1 ten times into ten build folders and counts one byte string. The six extracted netlists of the study run's build and those of release run c42b1a6, two builds of one commit, are equal byte for byte.
