# ivage

ivage writes Liberty corners for the sky130_fd_sc_hd standard cells after years of NBTI stress. Each cell is re-extracted from the kit layout with Magic, every stressed PMOS gets a threshold shift from a stated model, and the aged netlist is characterised in ngspice exactly as the fresh one is. A shuttle team can then time an aged design in OpenSTA beside the fresh library that it signs off with.

The flow covers all six cells of the first release (clkinv_8, nor3_4, maj3_1, mux2i_2, fa_1 and a222oi_1) at the nineteen corners of its release set: seven fresh corners, the kit's tt_025C_1v80, tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95, and tt_125C_1v80, tt_n40C_1v80 and tt_150C_1v80, which the kit does not ship (tt_150C_1v80 lies outside -40 to 125 C, so its libraries are marked extrapolated); and twelve aged corners. At tt_025C_1v80 these are one, three and ten years with every input high half of the time (sp50) and ten years with every PMOS stressed all the time (dc); at tt_100C_1v80 and ss_100C_1v60 ten years sp50 and dc; at ff_n40C_1v95, tt_125C_1v80 and tt_n40C_1v80 ten years sp50; and at tt_150C_1v80 ten years dc. Each corner starts on the kit's own index grid at its operating point (a tt corner at 1.80 V that the kit does not ship on that of tt_025C_1v80), and an aged corner on its fresh partner's final grid. At tt_025C_1v80 and tt_100C_1v80 every cell lies within 10% of the kit's own tables and all six are written. At ss_100C_1v60 maj3_1, mux2i_2 and fa_1 miss the kit's tables (10.1 to 13.4%), and at ff_n40C_1v95 every cell but clkinv_8 misses (12.6 to 28.6%). Those cells are left out of those two libraries and listed with their figures in `signoff/pending` (characterised run of 2026-12-21 in `doc/results.rst`). The combined models' ss and ff sections are narrower than the kit's original corner models, with which every cell but a222oi_1 at ff_n40C_1v95 meets the bound (`make study-corners`, section "Cause of the ss and ff misses" of `doc/results.rst`); the libraries keep the combined models, which signoff simulates. An aged corner holds the cells of its fresh partner's library. `make` builds them all, and `make release` builds them and signs them off outside CI (71.9 minutes on eight cores from an empty cache, 68.4 of them the build and 78 s the five planted faults, release run c42b1a6 in `doc/results.rst`), with `signoff/release.toml` and one configuration for each operating point that writes fewer cells. `make derate` writes the per-arc derate report of the aged corners, with the worst profiles of each arc (late and early) and each cell's increments against temperature, and a derate Tcl per aged corner (`build/sta/derate_CORNER.tcl`) for teams that keep the fresh library in OpenSTA. `make path` times the Yosys-mapped 4-bit adder in OpenSTA, its carry chain from `cin` to `sum[3]` (late) and its shortest path from `cin` to `sum[0]` (early), at tt_025C_1v80 and its ten-year sp50 partner, runs the same netlist of extracted cells in ngspice, and fails where the two differ by more than 10%. It times the fourteen cases of `sta/fanout.toml`, paths whose nets drive real clkinv_8 and nor3_4 input pins, each with the start port rising and falling, in the same way. A path is held to 10% of ngspice, but one of two or more stages, whose later stages are driven by real edges, may time fast by up to 15%: the tables are taken with a straight ramp, as the kit states, and time such a stage fast, and the kit's own tt_025C_1v80 library times the two chains of clkinv_8 11.59 to 14.93% fast on the same netlists (kit library run, `doc/results.rst`, section "Bound of the timed paths"). `make path` and CI fail on any path beyond its bound. One-stage paths lie within 8.7%, fanouts of clkinv_8 slow and nor3_4 into a rising fanout net fast; the chains time fast, by 7.5 to 13.3%; the adder lies within 1.75% (sample run, section "Paths into fanouts"). `make playback` times the adder and a one-instance design per arc with the fresh library plus the derate Tcl, and fails where a late path comes out faster, or an early one slower, than with the aged library. `make ring` runs an 11-stage ring of the extracted clkinv_8 at tt_025C_1v80 and tt_125C_1v80 after 0 to 10 years of stress, and each temperature's sensitivity curve, and `ivage fit SERIES.csv` fits the stress model's A, n and EA to a measured frequency-shift series through those curves. `make release` also checks the ring's ten-year drift at both temperatures against the clkinv_8 tables of the two libraries (the tables time a ring stage fast, as they do the chains, and put the fresh ring's frequency 5.72% high at 25 C and 3.17% at 125 C; they predict 81.6% of the ring's ten-year drift at 25 C and 75.2% at 125 C, against the bound of 75%; sample run and 125 C run, `doc/results.rst`, section "Drift check"), and writes and plays back the derate Tcl of every aged corner of the release set. CI builds the sample of clkinv_8, nor3_4 and fa_1 at tt_025C_1v80 and its ten-year sp50 partner, writes and checks the derate report and the derate Tcl between the two, runs the adder's paths and the playback, runs the ring, checks its drift against the sample's clkinv_8 tables, and runs the fit test. `make peer` runs CharLib 1.0.0, the open characteriser a team would reach for instead, on the same fresh extracted netlists at tt_025C_1v80 on the kit grid of every arc of the six cells, and compares the two libraries arc by arc: at all 4312 points of each table the median gap per cell and table lies within 0.6% and every delay within 2.5%, one transition point differs by more than 5% and 2 ps (2.009 ps), and direct runs trace that point and the largest other gaps to CharLib's step; CharLib takes 13.1 times our CPU per point (peer run in `doc/results.rst`, report in `reports/peer.md`). CI runs it on clkinv_8 on the corners of its grid. `doc/extraction.rst` gives the extraction rules and the study of netlist variants, `doc/stress_model.rst` states the threshold-shift model and `doc/results.rst` gives the figures. `signoff/pending` lists every part of the plan that is not built yet, and every miss with its measured figure.

## Set-up and test

Two commands do all the set-up on a fresh machine:

    make          # builds the corners of the cells built so far (creates .venv on first use)
    make test     # the test command
    make release  # builds the release set built so far and runs signoff on it, outside CI

`make test` rebuilds the CI sample from extraction on, runs pytest, maps a small design onto every written library with Yosys (`make map`), runs the aging check (`make check-aging`), writes the derate report and the derate Tcl of the sample's aged corner (`make derate`) and checks one of its increments and clkinv_8's four factors against a hand subtraction and division of the two libraries (`ivage check derate`), plays the derate Tcl back (`make playback`), checks the ring against the Liberty stage delays and its sensitivity curve against direct rings (`make check-ring`), runs the fit test (`make fit-test`), runs CharLib as a peer on clkinv_8 on the corners of its kit grid (`make peer PEER_CELLS=sky130_fd_sc_hd__clkinv_8 PEER_SUBGRID=0,6:0,6`), runs `signoff run signoff/ivage.toml`, which also plants the five faults of `tests/faults/` in copies of the project and expects the aging check to catch each, and last times the adder's paths and the fanout cases in OpenSTA against ngspice (`make path`) and prints the open list, failing after both where either fails: a path beyond 10%, or an accuracy row on the open list.

Simulation results, and the kit's grids read from its Liberty, are cached in the folder that `IVAGE_CACHE` names, and otherwise in the user's cache folder (`$XDG_CACHE_HOME/ivage`, else `$HOME/.cache/ivage`). An empty or relative `HOME` or `XDG_CACHE_HOME` with no `IVAGE_CACHE` stops the command with a message, and so does a cache folder that cannot be written. The key is the hash of the deck (for an arc, of its circuit and the commands of one point) with each included path replaced by the hash of that file's content, the hashes of the files below it, the ngspice version, and the hash of the runner's code that reads result lines and of the `.spiceinit` that each run folder gets, so a record never outlives the code that read it. No path enters the key, so checkouts in other places and later commits share one cache, and a copy of the project only simulates the decks that its changes reach (`tests/test_shared_cache.py` counts them). signoff's fault copies therefore share the build's cache without copying it. `.ci/run` keeps a cache of its own inside the clean clone, which the sample build, pytest and the fault copies share, so every landing simulates its sample afresh; pytest run on its own uses a temporary cache. The kit's grids are keyed by the library's content, the code that reads it and the version of liberty-parser. A run's folder under `build/work/` is removed once its result is cached and kept, with its log, when the run fails. Magic writes the coupling capacitors of a cell in an order that changes from run to run, so the extracted netlist holds them in a canonical block (each capacitor's nodes sorted, capacitors between the same two nodes summed, the lines sorted and renumbered), and two extractions of one cell give the same bytes.

Each arc runs in one ngspice session, which loads the model library once and then takes point after point through a pipe, for all refinement rounds and retries. A point runs one transient for each edge of the related pin, each from the DC operating point with the pin at its level before the edge, and each stops once the output has settled within 2% of its rail, so no value depends on what ran before it. The ramp and the load are changed with `alter`, and the cache keys every edge by its own commands. An aged arc starts from the final grid of its fresh partner. After the grid, centres and edge midpoints of grid cells are run where an estimate from the grid's second differences says that interpolation can miss (`doc/results.rst`, section "Probe policy"). Characterisation is spread over cores by make, one target per arc:

    make -j 8
    make -j 64 LAUNCH="srun -n1 -c1"    # on a cluster, in front of every ivage command

## Sign-off

The project needs the `signoff` command, which judges the written libraries against fresh ngspice runs, OpenSTA, Yosys and the kit's own tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL` or `ERROR` are not. signoff compares each pin's capacitance with the whole charge over the swing, within a factor of 1.35; ours is the charge until the pin's ramp has covered 70% of the swing, over that share of the swing, which lies within it (`doc/results.rst`, section "Pin capacitance").

`signoff/ivage.toml` is the CI sample. `signoff/release.toml` lists every built corner that writes all six cells, and the five planted faults. signoff judges every listed cell at every listed corner, so `release_ss_100C_1v60.toml` (with its aged partner) and `release_ff_n40C_1v95.toml` list those corners with the cells written there, and `make release` runs all three. A corner that the kit does not ship, and every aged corner, sets `unlike_kit` with its reason, so signoff's reference check does not compare it with the kit. `signoff/characterised.toml` reads every cell's own library at the four kit corners, left-out cells included, and `signoff run signoff/characterised.toml --only liberty,logic,arcs,reference` lists the kit median of each (it fails at ff_n40C_1v95, where five cells miss).

signoff reads a pending key as NAME:CHECK, where NAME is a configuration's file name, so no row of ours begins with the name of a configuration (`release:` would be read as a check of `release.toml`).

## Tools

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | operating points, transients, capacitance |
| Magic | 8.3 | RC extraction of the kit layouts |
| KLayout (Python module) | 0.30 | sa, sb and sd of every gate from the kit's GDS |
| OpenSTA | 3.1 | the timed paths, the derate Tcl and its playback (`sta/path.tcl`); signoff reads the libraries with it too |
| Yosys | 0.69 | structural mapping and its SAT proof |
| Icarus Verilog | 13 | the kit's Verilog models in the States tests |
| signoff | 1.6 | sign-off of the written libraries |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`), with the combined ngspice models of `libs.tech/combined`.

## Python packages

`requirements.txt` pins them, and `make` installs them into `.venv` with the system's `python3` (3.11). CharLib, the peer characteriser of `make peer`, pins numpy below 2, which `.venv` does not hold, so it has a virtual environment of its own, `.venv-peer`, that `make peer-venv` (and `make peer` and `make test`) installs from `peer-requirements.txt`: charlib 1.0.0, PySpice 1.5 and numpy 1.26.4, with every package they bring pinned there. ivage never imports them; `ivage peer run` starts `ivage/peer_charlib.py` with that environment's Python.

| Package | Version |
|---|---|
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| lmfit | 1.3.4 |
| Jinja2 | 3.1.6 |
| klayout | 0.30.12 |
| liberty-parser | 0.0.29 |
| matplotlib | 3.11.2 |
| pytest | 9.2.0 |

Every named package is served under its own name.

## Layout

| Folder | Contents |
|---|---|
| `ivage/` | the package: one module per stage, `spice` (runner and cache), `interp`, `liberty` |
| `ivage/templates/` | the Magic script, the ngspice decks (`*.sp.j2`), the Liberty, Yosys and derate Tcl templates |
| `sta/` | OpenSTA Tcl: `path.tcl`, which times the paths that `ivage/sta.py` asks for, `adder4.sdc`, the constraints of the adder's paths, and `fanout.toml` with `fanout/*.sdc`, the fanout cases and their constraints |
| `ivage/checks/` | the project's own checks |
| `corners/` | usage profiles (`sp50.toml`, `dc.toml`) and the stress model's parameters (`nbti.toml`) |
| `designs/` | designs for `make map`: `vote3.v` (four maj3_1), `adder4.v` (four fa_1) and two small ones; `fanout/`, the netlists of the fanout cases |
| `signoff/` | `ivage.toml` (the CI sample), `release.toml` and `release_*.toml` (every built corner with its written cells, outside CI), `characterised.toml` (every characterised cell at the kit corners), the locked limits and the open list `pending` |
| `libs/` | small committed Liberty samples |
| `doc/` | results and the design-review table |
| `reports/` | short generated reports, each naming its generator and commit on its first line: `derate.md`, `ring.md`, `peer.md` |
| `tests/` | pytest files, `cases/` (our own inputs), `fixtures/` (files from elsewhere), `faults/` (planted patches) |

## Stages

| Command | Writes |
|---|---|
| `ivage extract CELL` | `build/extracted/CELL.spice`, with `nrd=0 nrs=0` and the layout's `sa`, `sb` and `sd` on every device |
| `ivage extract CELL --parasitics VARIANT` | `build/extracted/VARIANT/CELL.spice`, the extraction study's other netlists (`doc/extraction.rst`) |
| `ivage states CELL` | `build/states/CELL.json` and `build/states/CELL.mk` (one make target per arc) |
| `ivage states CELL --corner OP` | `build/states/bias/OP/CELL.json` (PMOS bias at an operating point) |
| `ivage stress CELL CORNER` | `build/stress/CORNER/CELL.csv` (duty, stress bias and shift of every PMOS) |
| `ivage age CELL CORNER` | `build/netlists/CORNER/CELL.spice`, with a gate source on each stressed PMOS at an aged corner |
| `ivage char CELL CORNER ARC` | `build/arcs/CORNER/CELL/ARC.json`, and one line with its points, retries, CPU and the corner's arcs done so far; an aged corner reads its fresh partner's arc file for the grid to start from |
| `ivage cap CELL CORNER` | `build/arcs/CORNER/CELL/capacitance.json`: each input's rise and fall capacitance, the charge that the pin draws from the start of its ramp until the ramp has covered 70% of the swing, over that share of the swing, at the grid's middle slew and second load |
| `ivage liberty CELL CORNER` | `build/cells/CORNER/CELL.lib`, or `CELL.miss.json` when an arc misses |
| `ivage merge CORNER` | `build/lib/CORNER.lib` |
| `ivage study CELL VARIANT [ARC]` | `build/study/VARIANT/CELL/ARC.json`, an arc of a netlist variant on the kit's grid; `make study` runs them all and prints the medians |
| `ivage study CELL rc [ARC] --corner OP --models combined\|original` | `build/study/rc/OP/MODELS/CELL/ARC.json`, an arc on the kit's grid at a fresh operating point with the combined models or the kit's original corner models (`libs.tech/ngspice`); `make study-corners` runs every arc at ss_100C_1v60 and ff_n40C_1v95 with both, and `ivage study --corners-report` writes `build/study/corners.rst`: kit medians and signed medians of both model sets, the share of kit delays under 10 ps with the median of the rest, and the combined tables against the kit's nearby ss and ff libraries (`doc/extraction.rst`, section "Cause of the ss and ff misses: method") |
| `ivage options [CELL...]` | `build/options/CELL.json`, the transient options study; `--report` prints its table and the cheapest set within the margin |
| `ivage bench CORNER` | a whole fresh corner built from an empty cache in `build/bench`, with CPU time per cell and points per arc; `make bench` runs it at ss_100C_1v60, `--compare BEFORE AFTER` lists points and table shapes of two builds, and `--changes BEFORE AFTER` the largest change of each table at the points both hold |
| `ivage draw SEED K CORNER [CELL...]` | `build/draw/SEED/CORNER.csv`, the random off-grid score: K points per arc, each in a grid cell of the written table drawn uniformly, simulated with the draw's own deck (`ivage/templates/draw.sp.j2`, apart from the product's) and compared with bilinear lookup of `build/lib/CORNER.lib`; it prints each cell's worst share of the 5% or 2 ps bound and every point beyond it |
| `ivage limits CELL CORNER ARC SLEW LOAD` | one point's four values at stop-time limits of 1, 2, 4 and 8 ns (`--limits`), which must not move them |
| `ivage probes CORNER CELL...` | `build/probes/CORNER/CELL/ARC.json`, a build's refinement replayed from its cache; `--report` scores the probe policies and writes `build/probes/CORNER.csv` |
| `ivage check aging` | the aging check: dVth against a hand calculation, increments against a second deck, hot over cold |
| `ivage derate CORNER...` | the derate report of aged corners against their fresh partners' libraries, in `build/reports/`: `derate.csv` (one row per corner, arc and edge: smallest, median and largest increment in ps, ratios where the fresh delay is at least 20 ps, the late and early worst profiles, the extrapolated mark), `derate_points.csv` (every point of the fresh table), `derate_devices.csv` (each PMOS's duty and dVth), `derate_temperature.csv` (each cell's largest rise and smallest fall increment at every temperature of aged corners that differ only in temperature), `derate_reversals.csv` (each arc whose largest rise increment does not grow from one such temperature to the next hotter one, a finding), `derate.md` and plots of the 10-year increments against load; `make derate` runs it on the aged corners of `CORNERS` |
| `ivage derate CORNER...` (Tcl) | also `build/reports/derate_factors.csv` and `build/sta/derate_CORNER.tcl`: per cell and edge of the related pin (OpenSTA's `set_timing_derate -rise` and `-fall` select an arc by its related pin's edge), `-late -cell_delay` with the largest ratio of aged to fresh delay over the arcs that the edge drives and `-early` with the smallest, taken where the fresh delay is at least 20 ps, each with the point that sets it and the median ratio. Each factor is tested at every point of the aged tables, those below 20 ps included, with the fresh delay read as OpenSTA reads it; a cell whose factor does not bound every point, or whose factor is not positive or is greater than 2.0 (where OpenSTA warns), is refused, and the Tcl then stops with an error naming it when the design uses it. Source the Tcl after `link_design` |
| `ivage check derate CORNER` | one increment and ratio of the derate report, and the late and early factors of both edges of clkinv_8 in the Tcl, against a subtraction and division of the two Liberty tables, read with a reader of its own |
| `ivage path CORNER...` | `build/path/CORNER.json`: the adder mapped onto the fresh library of the corner's operating point, timed in OpenSTA with `sta/adder4.sdc` and the corner's library, and the same netlist of the corner's cell netlists run in ngspice (`ivage/templates/path.sp.j2`), for each edge of `cin`; `--report` writes `build/reports/path.md` with the aged-minus-fresh change of both and the fanout cases; fails where a path lies beyond its bound, as `--fanout` does |
| `ivage path --fanout CORNER...` | `build/path/fanout/CORNER.json`: each case of `sta/fanout.toml` (a design of `designs/fanout/`, its constraints in `sta/fanout/DESIGN.sdc`, the case's port edge and input transition) timed in OpenSTA from its start port to its end net and run in ngspice by the same deck; fails where a case lies beyond its bound (10%, or 15% fast for a path of two or more stages), and `--report` fails where any case or path does |
| `ivage playback CORNER...` | `build/playback/CORNER.json` and `build/reports/playback.md`: the adder's paths and a one-instance design per arc at the smallest, middle and largest slew and load, timed with the fresh library plus the corner's derate Tcl and with the aged library; fails where a late path is faster or an early one slower with the derate |
| `ivage ring` | the ring bench of clkinv_8: `build/ring/frequency.csv` (frequency against 0, 0.1, 0.3, 1, 3 and 10 years of sp50 stress at tt_025C_1v80 and tt_125C_1v80), `build/ring/curve.csv` (the sensitivity curve, 0 to 300 mV on every PMOS in nine points), `build/ring/frequency.png` and `build/ring/ring.md`; `--corner CORNER` runs one ring on a corner's netlist and `--curve OP [--shift MV]` the curve or one of its points; `make ring` runs each ring as a target of its own |
| `ivage fit SERIES.csv` | A, n and EA with their standard errors, fitted through the sensitivity curves to a series with columns `years`, `temp_c` and `freq_shift_pct`; a series at one temperature fits A and n and holds EA; `--test` runs the fit test and writes `build/ring/fit_test.csv` |
| `ivage check ring CORNER` | the drift check: the ring's frequency and its aged-to-fresh change against those predicted from the Liberty stage delays of clkinv_8 at the ring's own load and transitions, and the sensitivity curve against the direct ten-year rings |
| `ivage peer plan CELL... [--subgrid I,..:J,..]` | `build/peer/jobs/JOB.json`, one CharLib job per output, side state of each of its pins and slew row of the kit grid at tt_025C_1v80, `build/peer/jobs.mk` (one make target per job) and `build/peer/netlists/CELL.spice`, the extracted netlist wrapped with its bodies tied to its supplies |
| `ivage peer run JOB` | `build/peer/charlib/JOB.lib` from CharLib in `.venv-peer` (`ivage/peer_charlib.py`), then our deck on the same points in the same process, and `build/peer/runs/JOB.json` with the CPU seconds of each |
| `ivage peer probe` | `build/peer/probes.json`: at the worst disagreeing point of each cell and table, our deck at its own and at tight options, and CharLib's deck as it wrote it and at tight options |
| `ivage peer report` | `build/peer/peer.md`, `peer.csv` (every point both libraries hold) and `histograms/CELL/ARC.png` (the gap of each table, arc by arc): the gap (ours - CharLib) / CharLib per cell and table, the arcs only one library holds, the disagreeing points and the cost of each per point; `make peer` runs plan, the jobs and the report, and `make peer-probe` the probe and the report again |
| `ivage map LIB...` | `build/map/LIB/DESIGN.v` for each design of `designs/designs.toml` whose cells the library holds, proved equal to the design |
