import argparse
import json

import pytest

from ivage import char
from ivage import corner as corners
from ivage.char import TABLES, ArcFailure, Bench, arc_path, centres, misses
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


def sample(function, index_1, index_2):
    points = [(a, b) for a in index_1 for b in index_2] + [(x1, x2) for x1, x2, _, _ in centres(index_1, index_2)]
    return {point: {table: function(table, *point) for table in TABLES} for point in points}


def bilinear_surface(table, slew, load):
    return SCALES[table] * (0.02 + 0.5 * slew + 4.0 * load + 7.0 * slew * load)


def curved_in_slew(table, slew, load):
    return bilinear_surface(table, slew, load) + SCALES[table] * 4.0 * max(0.0, slew - 0.05) ** 2


def curved_in_load(table, slew, load):
    return bilinear_surface(table, slew, load) + SCALES[table] * 4000.0 * max(0.0, 0.004 - load) ** 2


# centres and misses

def test_centres_of_a_3x3_grid():
    found = centres(SLEWS, LOADS)
    expected = [(0.03, 0.0025, 0, 0), (0.03, 0.012, 0, 1), (0.125, 0.0025, 1, 0), (0.125, 0.012, 1, 1)]
    assert [(i, j) for _, _, i, j in found] == [(i, j) for _, _, i, j in expected]
    for (x1, x2, _, _), (slew, load, _, _) in zip(found, expected):
        assert (x1, x2) == (pytest.approx(slew), pytest.approx(load))


def test_bilinear_surface_has_no_misses():
    assert misses(SLEWS, LOADS, sample(bilinear_surface, SLEWS, LOADS)) == []


@pytest.mark.parametrize("function, cells", [
    (curved_in_slew, [[1, 0], [1, 1]]),
    (curved_in_load, [[0, 0], [1, 0]]),
])
def test_curved_surface_misses_at_its_curved_cells(function, cells):
    found = misses(SLEWS, LOADS, sample(function, SLEWS, LOADS))
    assert sorted({tuple(miss["cell"]) for miss in found}) == [tuple(cell) for cell in cells]
    assert sorted(miss["table"] for miss in found) == sorted(TABLES * len(cells))
    for miss in found:
        i, j = miss["cell"]
        assert miss["slew"] == pytest.approx((SLEWS[i] + SLEWS[i + 1]) / 2)
        assert miss["load"] == pytest.approx((LOADS[j] + LOADS[j + 1]) / 2)
        assert miss["simulated"] == pytest.approx(function(miss["table"], miss["slew"], miss["load"]))
        assert miss["error"] == pytest.approx(abs(miss["table_value"] - miss["simulated"]))


def one_cell(centre, error, table):
    """A single grid cell, flat at the corners, whose centre is off by `error` in one table."""
    index_1, index_2 = [0.1, 0.3], [0.01, 0.03]
    results = {}
    for a in index_1:
        for b in index_2:
            results[(a, b)] = {name: centre - error if name == table else centre for name in TABLES}
    results[(0.2, 0.02)] = {name: centre for name in TABLES}
    return index_1, index_2, results


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("centre, error, missed", [
    # 2% of 1 ns is 20 ps, above 1 ps
    (1.0, 0.0198, False),
    (1.0, 0.0202, True),
    # 2% of 20 ps is 0.4 ps, below 1 ps
    (0.02, 0.00099, False),
    (0.02, 0.00101, True),
])
def test_miss_bounds(table, sign, centre, error, missed):
    index_1, index_2, results = one_cell(centre, sign * error, table)
    found = misses(index_1, index_2, results)
    if missed:
        assert [(miss["cell"], miss["table"]) for miss in found] == [([0, 0], table)]
        assert found[0]["error"] == pytest.approx(error)
        assert found[0]["error_pct"] == pytest.approx(100 * error / centre)
    else:
        assert found == []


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


# refinement loop with a synthetic bench

class Recorder:
    """Stands in for Bench.simulate and misses; keeps the points and indices of each call."""

    def __init__(self, function, fail_on_call=None):
        self.function = function
        self.fail_on_call = fail_on_call
        self.calls = []
        self.rounds = []

    def simulate(self, bench, points, tag):
        if self.fail_on_call == len(self.calls):
            raise ArcFailure("2 points failed after 3 doublings of the stop time: output did not settle")
        self.calls.append(list(points))
        return {point: {table: self.function(table, *point) for table in TABLES} for point in points}

    def misses(self, index_1, index_2, results):
        found = misses(index_1, index_2, results)
        self.rounds.append((list(index_1), list(index_2), found))
        return found

    def install(self, monkeypatch):
        recorder = self
        monkeypatch.setattr(Bench, "simulate", lambda bench, points, tag: recorder.simulate(bench, points, tag))
        monkeypatch.setattr(char, "misses", self.misses)


def kink(scales):
    """Piecewise planar with a crease at 0.2 ns that refinement never reaches. The load term breaks ties."""
    def function(table, slew, load):
        return 0.02 + 0.3 * slew + 4.0 * load + scales[table] * (1.0 + 10.0 * load) * abs(slew - 0.2)
    return function


def check_rounds(recorder):
    seen = set()
    for number, points in enumerate(recorder.calls):
        assert len(points) == len(set(points)), f"call {number} repeats a point"
        assert not seen & set(points), f"call {number} simulates a point again"
        index_1, index_2, _ = recorder.rounds[number]
        wanted = set(sample(lambda *_: 0.0, index_1, index_2))
        assert set(points) == wanted - seen, f"call {number} is not exactly the new points"
        seen |= set(points)
        if number:
            before_1, before_2, found = recorder.rounds[number - 1]
            cells = {tuple(miss["cell"]) for miss in found}
            assert set(index_1) == set(before_1) | {(before_1[i] + before_1[i + 1]) / 2 for i, _ in cells}
            assert set(index_2) == set(before_2) | {(before_2[j] + before_2[j + 1]) / 2 for _, j in cells}
            assert index_1 == sorted(index_1) and index_2 == sorted(index_2)


@pytest.mark.parametrize("worst_table, scales", [
    ("cell_rise", {"cell_rise": 2.0, "cell_fall": 1.0, "rise_transition": 0.5, "fall_transition": 0.25}),
    ("fall_transition", {"cell_rise": 0.25, "cell_fall": 0.5, "rise_transition": 1.0, "fall_transition": 2.0}),
])
def test_refinement_stops_after_three_rounds_with_the_worst_miss(monkeypatch, worst_table, scales):
    write_states(CLKINV)
    recorder = Recorder(kink(scales))
    recorder.install(monkeypatch)
    result = char.characterise("clkinv_8", CORNER, "A_Y")

    grid = reference()["grids"][CLKINV]["Y/A"]
    assert len(recorder.calls[0]) == 7 * 7 + 6 * 6
    assert recorder.rounds[0][:2] == (grid["index_1"], grid["index_2"])
    assert len(recorder.calls) == 4
    assert result["rounds"] == 3
    check_rounds(recorder)

    index_1, index_2, found = recorder.rounds[-1]
    assert found
    assert result["status"] == "miss"
    assert result["misses"] == len(found)
    assert (result["index_1"], result["index_2"]) == (index_1, index_2)
    worst = max(found, key=lambda miss: miss["error"])
    assert result["worst_miss"] == worst
    assert result["worst_miss"]["table"] == worst_table
    assert result["points"] == sum(len(points) for points in recorder.calls)


def test_refinement_ends_once_the_table_fits(monkeypatch):
    def bend(table, slew, load):
        return 0.05 + 0.3 * slew + 4.0 * load + 0.08 * max(0.0, slew - 0.122474) ** 2

    write_states(CLKINV)
    recorder = Recorder(bend)
    recorder.install(monkeypatch)
    result = char.characterise("clkinv_8", CORNER, "A_Y")
    assert result["status"] == "pass"
    assert result["rounds"] == 1
    assert result["worst_miss"] is None
    assert len(recorder.calls) == 2
    check_rounds(recorder)
    assert recorder.rounds[0][2] and not recorder.rounds[1][2]


def test_pass_without_refinement_keeps_table_orientation(monkeypatch):
    write_states(CLKINV)
    recorder = Recorder(bilinear_surface)
    recorder.install(monkeypatch)
    char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))

    result = json.loads(arc_path(CORNER, CLKINV, "A_Y").read_text())
    assert result["status"] == "pass"
    assert result["rounds"] == 0
    assert len(recorder.calls) == 1
    for table in TABLES:
        for i, slew in enumerate(result["index_1"]):
            for j, load in enumerate(result["index_2"]):
                assert result["tables"][table][i][j] == pytest.approx(bilinear_surface(table, slew, load))


@pytest.mark.parametrize("fail_on_call", [0, 1])
def test_main_writes_a_failed_arc(monkeypatch, capsys, fail_on_call):
    write_states(CLKINV)
    recorder = Recorder(kink({table: 1.0 for table in TABLES}), fail_on_call=fail_on_call)
    recorder.install(monkeypatch)
    char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))

    result = json.loads(arc_path(CORNER, CLKINV, "A_Y").read_text())
    assert result["status"] == "fail"
    assert result["cell"] == CLKINV
    assert result["arc"]["name"] == "A_Y"
    assert "3 doublings" in result["reason"]
    assert "fail" in capsys.readouterr().out


def test_main_passes_on_other_simulation_errors(monkeypatch):
    def broken(bench, points, tag):
        raise SimulationError("ngspice exited with status 1")

    write_states(CLKINV)
    monkeypatch.setattr(Bench, "simulate", broken)
    with pytest.raises(SimulationError, match="status 1"):
        char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))
    assert not arc_path(CORNER, CLKINV, "A_Y").exists()


def test_unknown_arc_fails():
    write_states(CLKINV)
    with pytest.raises(IvageError, match="no arc B_Y"):
        char.characterise("clkinv_8", CORNER, "B_Y")
