import argparse
import json

import pytest

from ivage import char
from ivage import corner as corners
from ivage.char import TABLES, Bench, arc_path
from ivage.errors import IvageError, SimulationError
from ivage.kit import Kit, reference
from ivage.states import states_path

CORNER = "tt_025C_1v80"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
NOR3 = "sky130_fd_sc_hd__nor3_4"
MAJ3 = "sky130_fd_sc_hd__maj3_1"

INVERTER_ARC = {"name": "A_Y", "output": "Y", "related": "A", "side": {}, "sense": "negative_unate",
                "when": None, "sdf_cond": None}
NOR3_ARC = {"name": "B_Y__A0_C0", "output": "Y", "related": "B", "side": {"A": 0, "C": 0},
            "sense": "negative_unate", "when": "!A&!C", "sdf_cond": "A == 1'b0 && C == 1'b0"}
MAJ3_ARC = {"name": "A_X__B0_C1", "output": "X", "related": "A", "side": {"B": 0, "C": 1},
            "sense": "positive_unate", "when": "!B&C", "sdf_cond": "B == 1'b0 && C == 1'b1"}
STATES = {
    CLKINV: {"cell": CLKINV, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"}, "arcs": [INVERTER_ARC]},
    NOR3: {"cell": NOR3, "inputs": ["A", "B", "C"], "outputs": ["Y"], "functions": {"Y": "!A&!B&!C"},
           "arcs": [NOR3_ARC]},
    MAJ3: {"cell": MAJ3, "inputs": ["A", "B", "C"], "outputs": ["X"], "functions": {"X": "(A&B) | (A&C) | (B&C)"},
           "arcs": [MAJ3_ARC]},
}

# unequal steps, so a swapped axis shows
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.02]

# per-table scale, so the four tables differ
SCALES = dict(zip(TABLES, (1.0, 1.3, 0.7, 0.9)))


@pytest.fixture(autouse=True)
def build(kit_build):
    return kit_build


def write_states(cell):
    path = states_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(STATES[cell]))


# Bench.values

def bench(cell, corner_name="ff_n40C_1v95", **header_changes):
    kit = Kit()
    header = dict(reference(kit)["header"], **header_changes)
    arc = STATES[cell]["arcs"][0]
    return Bench(kit, cell, corners.parse(corner_name), arc, STATES[cell], header, 1.0)


RECORD = {"delay1": 31e-12, "slew1": 47e-12, "delay2": 53e-12, "slew2": 67e-12}


@pytest.mark.parametrize("cell, expected", [
    (MAJ3, {"cell_rise": 0.031, "rise_transition": 0.047, "cell_fall": 0.053, "fall_transition": 0.067}),
    (NOR3, {"cell_fall": 0.031, "fall_transition": 0.047, "cell_rise": 0.053, "rise_transition": 0.067}),
])
def test_values_follow_the_sense(cell, expected):
    vdd = 1.95
    first, second = (vdd, 0.0) if cell == MAJ3 else (0.0, vdd)
    settled, values = bench(cell).values(dict(RECORD, settle1=first, settle2=second))
    assert settled
    assert values == pytest.approx(expected)


def test_transition_is_derated():
    settled, values = bench(NOR3, slew_derate_from_library=0.5).values(dict(RECORD, settle1=0.0, settle2=1.95))
    assert settled
    assert values == pytest.approx({"cell_fall": 0.031, "fall_transition": 0.094,
                                    "cell_rise": 0.053, "rise_transition": 0.134})


@pytest.mark.parametrize("cell", [MAJ3, NOR3])
@pytest.mark.parametrize("which", ["settle1", "settle2"])
@pytest.mark.parametrize("offset, settled", [(0.0385, True), (0.0395, False)])
def test_settling_within_two_percent_of_the_rail(cell, which, offset, settled):
    # 2% of 1.95 V is 39 mV
    vdd = 1.95
    rails = {"settle1": vdd, "settle2": 0.0} if cell == MAJ3 else {"settle1": 0.0, "settle2": vdd}
    record = dict(RECORD, **rails)
    record[which] += -offset if record[which] else offset
    assert bench(cell).values(record)[0] is settled


def test_unequal_delay_thresholds_fail():
    with pytest.raises(IvageError, match="thresholds differ"):
        bench(NOR3, output_threshold_pct_rise=40.0)


def test_result_without_a_measure_fails():
    with pytest.raises(SimulationError, match="lacks slew2"):
        bench(NOR3).values({key: value for key, value in RECORD.items() if key != "slew2"} | {"settle1": 0.0, "settle2": 1.95})


def test_failed_measure_is_not_settled():
    record = dict(RECORD, settle1=0.0, settle2=1.95, slew2=None)
    assert bench(NOR3).values(record) == (False, None)


# first window

NEIGHBOUR = {"cell_rise": 0.05, "rise_transition": 0.04, "cell_fall": 0.03, "fall_transition": 0.06}


def test_first_point_takes_the_fixed_window():
    # 20 to 80% at a derate of 0.5: the full ramp is 0.5 / 0.6 of the slew
    first = bench(NOR3, slew_derate_from_library=0.5)
    assert first.window(0.2, 0.4) == pytest.approx(3 * 0.2 * 0.5 / 0.6 + 0.2 + 6.0 * 0.4 / 1.0)


def test_window_predicted_from_the_neighbour():
    predicted = bench(NOR3, slew_derate_from_library=0.5)
    predicted.measured[(0.1, 0.2)] = NEIGHBOUR
    # ramp 0.16667, growth (0.2 + 0.16667 + 2.4) / (0.2 + 0.08333 + 1.2) = 1.8652,
    # neighbour output max(0.05 + 1.5 * 0.04, 0.03 + 1.5 * 0.06) = 0.12, so 0.22382 here,
    # and 1.5 * (0.5 * 0.16667 + 0.22382)
    assert predicted.window(0.2, 0.4) == pytest.approx(0.46074, rel=1e-4)


def test_window_never_shrinks_below_the_neighbour_output():
    predicted = bench(NOR3, slew_derate_from_library=0.5)
    predicted.measured[(0.1, 0.2)] = NEIGHBOUR
    # a smaller point keeps the neighbour's 0.12 of output time
    assert predicted.window(0.05, 0.1) == pytest.approx(1.5 * (0.5 * 0.05 * 0.5 / 0.6 + 0.12))


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_nearest_neighbour(order):
    far = {"cell_rise": 0.5, "rise_transition": 0.4, "cell_fall": 0.3, "fall_transition": 0.6}
    predicted = bench(NOR3, slew_derate_from_library=0.5)
    for point, values in [((0.1, 0.2), NEIGHBOUR), ((0.01, 0.01), far)][::order]:
        predicted.measured[point] = values
    assert predicted.window(0.2, 0.4) == pytest.approx(0.46074, rel=1e-4)


def test_predicted_window_needs_a_positive_point():
    predicted = bench(NOR3)
    predicted.measured[(0.1, 0.2)] = NEIGHBOUR
    with pytest.raises(IvageError, match="positive"):
        predicted.window(0.1, 0.0)


# one session per arc, with a synthetic circuit

def bilinear_surface(table, slew, load):
    return SCALES[table] * (0.02 + 0.5 * slew + 4.0 * load + 7.0 * slew * load)


def curved_in_slew(table, slew, load):
    return bilinear_surface(table, slew, load) + SCALES[table] * 4.0 * max(0.0, slew - 0.05) ** 2


class FakeSession:
    """Stands in for spice.Session: reads each block's ramp, load and stop time and answers from a surface.

    `failures` maps a point to the number of attempts that fail, and `how` says whether the output
    stays off the rail or a measure fails.
    """

    made = []

    def __init__(self, function, failures=None, how="settle"):
        self.function = function
        self.failures = dict(failures or {})
        self.how = how
        self.seen = []
        self.closed = False
        self.load_cpu = 1.5
        FakeSession.made.append(self)

    @property
    def blocks(self):
        return len(self.seen)

    def __call__(self, circuit, tag, cached=True):
        self.circuit = circuit
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.closed = True

    def close(self):
        self.closed = True
        return 4.0

    def run(self, block):
        fields = dict(line.split()[1].split("=") for line in block.splitlines() if line.startswith("alterparam"))
        stop = float(next(line.split()[2] for line in block.splitlines() if line.startswith("tran ")))
        bench = self.bench
        slew = float(fields["ramp"]) / bench.time / bench.ramp_per_slew
        load = float(fields["cload"]) / bench.cap
        point = min(self.points, key=lambda known: abs(known[0] - slew) + abs(known[1] - load))
        self.seen.append((point, stop))
        first = {table: self.function(table, *point) for table in TABLES}
        record = {"delay1": first["cell_fall"] * bench.time, "slew1": first["fall_transition"] * bench.time * bench.derate,
                  "delay2": first["cell_rise"] * bench.time, "slew2": first["rise_transition"] * bench.time * bench.derate,
                  "settle1": 0.0, "settle2": bench.corner.vdd}
        if self.failures.get(point, 0) > 0:
            self.failures[point] -= 1
            if self.how == "settle":
                record["settle2"] = 0.5 * bench.corner.vdd
            else:
                record["slew1"] = None
        return [record]


@pytest.fixture
def session(monkeypatch):
    """Install a FakeSession; the test sets its surface and failures."""
    def install(function, failures=None, how="settle"):
        fake = FakeSession(function, failures, how)
        original = Bench.simulate

        def simulate(bench, session, points):
            fake.bench = bench
            fake.points = set(getattr(fake, "points", set())) | set(points)
            return original(bench, session, points)

        monkeypatch.setattr(char, "Session", fake)
        monkeypatch.setattr(Bench, "simulate", simulate)
        return fake
    return install


def test_one_session_serves_every_round(session):
    write_states(CLKINV)
    fake = session(curved_in_slew)
    result = char.characterise("clkinv_8", CORNER, "A_Y")
    assert len([made for made in FakeSession.made if made is fake]) == 1
    assert fake.closed
    assert result["status"] == "pass"
    assert result["rounds"] >= 1
    assert len(result["index_1"]) > 7 and len(result["index_2"]) == 7
    assert result["blocks"] == len(fake.seen) == result["points"]
    assert (result["load_cpu_s"], result["session_cpu_s"], result["retried"]) == (1.5, 4.0, 0)
    assert "reset" not in fake.circuit and ".end" in fake.circuit


@pytest.mark.parametrize("how", ["settle", "measure"])
def test_only_the_failed_point_runs_again_with_a_doubled_window(session, how):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    point = (grid["index_1"][2], grid["index_2"][3])
    fake = session(bilinear_surface, {point: 2}, how)
    result = char.characterise("clkinv_8", CORNER, "A_Y")
    assert result["status"] == "pass"
    assert result["retried"] == 1
    stops = [stop for seen, stop in fake.seen if seen == point]
    assert len(stops) == 3
    assert stops[1] - 0.05e-9 == pytest.approx(2 * (stops[0] - 0.05e-9), rel=1e-4)
    assert stops[2] - 0.05e-9 == pytest.approx(4 * (stops[0] - 0.05e-9), rel=1e-4)
    assert len(fake.seen) == result["points"] + 2


def test_second_point_runs_in_the_window_predicted_from_the_first(session):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    first, second = (grid["index_1"][0], grid["index_2"][0]), (grid["index_1"][0], grid["index_2"][1])
    fake = session(bilinear_surface)
    char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0], [0, 1]), refine=False)
    bench = fake.bench
    assert [point for point, _ in fake.seen] == [first, second]
    fixed = bench.fixed_window(*first)
    assert fake.seen[0][1] == pytest.approx((0.05 + 2 * fixed) * bench.time, rel=1e-5)
    values = {table: bilinear_surface(table, *first) for table in TABLES}
    ramp = second[0] * bench.ramp_per_slew
    growth = ((0.2 + ramp + 6.0 * second[1] / bench.max_load)
              / (0.2 + first[0] * bench.ramp_per_slew + 6.0 * first[1] / bench.max_load))
    output = max(values["cell_rise"] + 3 * bench.derate * values["rise_transition"],
                 values["cell_fall"] + 3 * bench.derate * values["fall_transition"]) * max(1.0, growth)
    width = 1.5 * max(ramp, bench.threshold * ramp + output)
    assert fake.seen[1][1] == pytest.approx((0.05 + 2 * width) * bench.time, rel=1e-5)


def test_too_short_a_prediction_runs_again_doubled(session):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    second = (grid["index_1"][0], grid["index_2"][1])
    fake = session(bilinear_surface, {second: 1})
    result = char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0], [0, 1]), refine=False)
    stops = [stop for point, stop in fake.seen if point == second]
    assert len(stops) == 2
    assert stops[1] - 0.05e-9 == pytest.approx(2 * (stops[0] - 0.05e-9), rel=1e-4)
    assert result["retried"] == 1
    assert result["tables"]["cell_rise"][0][1] == pytest.approx(bilinear_surface("cell_rise", *second))


def test_main_prints_progress_over_the_arcs_of_states(session, capsys):
    write_states(CLKINV)
    write_states(NOR3)
    session(bilinear_surface)
    char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))
    line = capsys.readouterr().out.strip()
    assert line.startswith(f"ivage char: {CORNER} clkinv_8 A_Y: 60 points, 0 retried, ")
    assert line.endswith("s CPU [1/2]")


def test_progress_with_a_garbled_states_file_fails(session):
    write_states(CLKINV)
    states_path(NOR3).write_text("{")
    session(bilinear_surface)
    with pytest.raises(IvageError, match="cannot be read"):
        char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))


@pytest.mark.parametrize("how, reason", [("settle", "did not settle"), ("measure", "a measure failed")])
def test_main_writes_a_failed_arc(session, capsys, how, reason):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    fake = session(bilinear_surface, {(grid["index_1"][0], grid["index_2"][0]): 4}, how)
    char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))

    result = json.loads(arc_path(CORNER, CLKINV, "A_Y").read_text())
    assert result["status"] == "fail"
    assert result["arc"]["name"] == "A_Y"
    assert "3 doublings" in result["reason"] and reason in result["reason"]
    line = capsys.readouterr().out.strip()
    assert line.startswith(f"ivage char: {CORNER} clkinv_8 A_Y: failed: ") and line.endswith("[1/1]")
    assert fake.closed


def test_three_failed_attempts_still_pass(session):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    session(bilinear_surface, {(grid["index_1"][0], grid["index_2"][0]): 3})
    assert char.characterise("clkinv_8", CORNER, "A_Y")["retried"] == 1


def test_pass_without_refinement_keeps_table_orientation(session):
    write_states(CLKINV)
    fake = session(bilinear_surface)
    char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))

    result = json.loads(arc_path(CORNER, CLKINV, "A_Y").read_text())
    assert result["status"] == "pass"
    assert result["rounds"] == 0
    # the grid and the centres of the cells at the smallest slew or load
    assert result["points"] == 7 * 7 + 6 + 5 == len(fake.seen)
    for table in TABLES:
        for i, slew in enumerate(result["index_1"]):
            for j, load in enumerate(result["index_2"]):
                assert result["tables"][table][i][j] == pytest.approx(bilinear_surface(table, slew, load))


def test_grid_only_run_has_no_centres(session):
    write_states(CLKINV)
    fake = session(curved_in_slew)
    result = char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0, 3, 6], [0, 6]), refine=False)
    assert result["points"] == 6 == len(fake.seen)
    assert (len(result["index_1"]), len(result["index_2"])) == (3, 2)


def test_each_corner_starts_on_the_kit_grid_of_its_operating_point(session):
    write_states(CLKINV)
    tt = reference()["grids"][CLKINV]["Y/A"]
    ss = reference(Kit(), "ss_100C_1v60")["grids"][CLKINV]["Y/A"]
    assert ss["index_1"][-1] > 3 * tt["index_1"][-1] and ss["index_2"][-1] > 2 * tt["index_2"][-1]
    session(bilinear_surface)
    for corner, grid in (("ss_100C_1v60", ss), ("ss_100C_1v60_nbti_10y_sp50", ss), (CORNER, tt)):
        result = char.characterise("clkinv_8", corner, "A_Y", refine=False)
        assert (result["index_1"], result["index_2"]) == (grid["index_1"], grid["index_2"])


def test_main_passes_on_other_simulation_errors(monkeypatch):
    def broken(bench, session, points):
        raise SimulationError("ngspice exited with status 1")

    write_states(CLKINV)
    monkeypatch.setattr(char, "Session", FakeSession(bilinear_surface))
    monkeypatch.setattr(Bench, "simulate", broken)
    with pytest.raises(SimulationError, match="status 1"):
        char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))
    assert not arc_path(CORNER, CLKINV, "A_Y").exists()


def test_unknown_arc_fails():
    write_states(CLKINV)
    with pytest.raises(IvageError, match="no arc B_Y"):
        char.characterise("clkinv_8", CORNER, "B_Y")


@pytest.mark.parametrize("transient, ramp, stop, step", [
    ({"max_step_ns": None, "ramp_steps": None}, 0.1, 5.0, 0.1),
    ({"max_step_ns": 0.02, "ramp_steps": None}, 0.1, 5.0, 0.02),
    ({"max_step_ns": 0.02, "ramp_steps": 10}, 0.1, 5.0, 0.01),
    ({"max_step_ns": 0.02, "ramp_steps": 10}, 0.3, 5.0, 0.02),
    ({"max_step_ns": 0.02, "ramp_steps": 10}, 0.3, 0.5, 0.01),
    ({"max_step_ns": None, "ramp_steps": 10}, 0.3, 2.0, 0.03),
])
def test_largest_step_is_the_least_bound(transient, ramp, stop, step):
    assert char.largest_step(transient, ramp, stop) == pytest.approx(step)
