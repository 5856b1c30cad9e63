import math

import pytest

from ivage.errors import IvageError
from ivage.refine import TABLES, grid_and_centres, refine

SLEWS = [0.01, 0.05, 0.2, 0.6]
LOADS = [0.001, 0.004, 0.02, 0.08]
# scale and offset per table, so that no two tables agree
SHAPES = {"cell_rise": (1.0, 0.0), "cell_fall": (1.3, 0.02),
          "rise_transition": (0.7, 0.01), "fall_transition": (0.9, 0.03)}


def spread(surface):
    def values(slew, load):
        return {table: offset + scale * surface(slew, load) for table, (scale, offset) in SHAPES.items()}
    return values


class Recorder:
    """Fake simulate that keeps every call and refuses repeated points."""

    def __init__(self, values):
        self.values = values
        self.calls = []
        self.seen = set()

    def __call__(self, points):
        assert len(points) == len(set(points)), "a call repeats a point"
        assert not self.seen & set(points), "a point is simulated again"
        self.calls.append(list(points))
        self.seen |= set(points)
        return {point: self.values(*point) for point in points}


def run(surface, slews=SLEWS, loads=LOADS, **options):
    recorder = Recorder(spread(surface))
    result = refine(slews, loads, recorder, **options)
    assert result["points"] == len(recorder.seen)
    assert len(recorder.calls) <= 2 * result["rounds"] + 1
    for table, (scale, offset) in SHAPES.items():
        for i, slew in enumerate(result["index_1"]):
            for j, load in enumerate(result["index_2"]):
                expected = offset + scale * surface(slew, load)
                assert result["tables"][table][i][j] == pytest.approx(expected)
    return result, recorder


def tent(axis, i):
    """Zero at every axis value, peaking at the middle of interval i."""
    middle, half = (axis[i] + axis[i + 1]) / 2, (axis[i + 1] - axis[i]) / 2
    return lambda x: max(0.0, 1.0 - abs(x - middle) / half)


def plane(slew, load):
    return 0.05 + 0.3 * slew + 4.0 * load + 5.0 * slew * load


# refinement by axis

def test_slew_curvature_adds_rows_only():
    result, _ = run(lambda slew, load: 0.05 + slew ** 2 + 2.0 * load)
    assert result["status"] == "pass"
    assert result["index_2"] == LOADS
    assert len(result["index_1"]) > len(SLEWS)


def test_load_curvature_adds_columns_only():
    result, _ = run(lambda slew, load: 0.05 + 0.3 * slew + 60.0 * load ** 2)
    assert result["status"] == "pass"
    assert result["index_1"] == SLEWS
    assert len(result["index_2"]) > len(LOADS)


def test_pure_twist_adds_one_slew_and_one_load():
    slew_tent, load_tent = tent(SLEWS, 0), tent(LOADS, 0)
    result, _ = run(lambda slew, load: plane(slew, load) + 0.05 * slew_tent(slew) * load_tent(load))
    assert result["status"] == "pass"
    assert result["rounds"] == 1
    assert result["index_1"] == sorted(SLEWS + [(SLEWS[0] + SLEWS[1]) / 2])
    assert result["index_2"] == sorted(LOADS + [(LOADS[0] + LOADS[1]) / 2])


def test_steep_surface_needs_two_levels():
    result, _ = run(lambda slew, load: 0.05 + slew ** 2 + 60.0 * load ** 2)
    assert result["status"] == "pass"
    assert 2 <= result["rounds"] <= 3


def test_kink_ends_as_a_miss_after_three_rounds():
    result, recorder = run(lambda slew, load: 0.1 + 0.3 * slew + 2.0 * load + abs(slew - 0.27))
    assert result["status"] == "miss"
    assert result["rounds"] == 3
    assert result["misses"] >= 1
    worst = result["worst_miss"]
    assert worst["error"] > max(0.02 * abs(worst["simulated"]), 0.001)

    # nothing runs after the last grid and centres
    final = set(grid_and_centres(result["index_1"], result["index_2"]))
    assert set(recorder.calls[-1]) <= final <= recorder.seen


def test_bilinear_surface_passes_at_once():
    result, recorder = run(plane)
    assert result["status"] == "pass"
    assert result["rounds"] == 0
    assert result["points"] == 16 + 9
    assert len(recorder.calls) == 1
    assert (result["misses"], result["worst_miss"]) == (0, None)


# miss bound

def bump(base, deltas):
    """Flat tables with a cell_fall bump at the given cell centres."""
    def values(slew, load):
        found = {table: base * scale for table, (scale, _) in SHAPES.items()}
        found["cell_fall"] += deltas.get((slew, load), 0.0)
        return found
    return values


@pytest.mark.parametrize("base, fraction, delta, status", [
    (0.5, 1.01, None, "miss"),
    (0.5, 0.99, None, "pass"),
    (0.02, None, 0.00101, "miss"),
    (0.02, None, 0.00099, "pass"),
])
def test_miss_bound_edges(base, fraction, delta, status):
    simulated_base = base * SHAPES["cell_fall"][0]
    if delta is None:
        # error just off 2 % of the simulated value
        share = fraction * 0.02
        delta = share * simulated_base / (1 - share)
    else:
        # error more than 2 % in every case, just off 1 ps
        assert delta > 0.02 * (simulated_base + delta)
    result = refine([0.1, 0.3], [0.01, 0.03], Recorder(bump(base, {(0.2, 0.02): delta})), rounds=0)
    assert result["status"] == status
    assert result["misses"] == (status == "miss")


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_worst_miss_is_the_larger_error(first, second):
    deltas = {(0.2, 0.02): first, (0.4, 0.02): second}
    result = refine([0.1, 0.3, 0.5], [0.01, 0.03], Recorder(bump(0.5, deltas)), rounds=0)
    assert result["misses"] == 2
    worst = result["worst_miss"]
    assert worst["cell"] == ([0, 0] if first > second else [1, 0])
    assert worst["error"] == pytest.approx(max(first, second))
    assert worst["error_pct"] == pytest.approx(100 * worst["error"] / worst["simulated"])


# bad input

def omit(values):
    values.pop((0.01, 0.001))


def garble(values):
    values[(0.01, 0.001)]["cell_fall"] = math.nan


def drop_table(values):
    del values[(0.01, 0.001)]["fall_transition"]


@pytest.mark.parametrize("spoil", [omit, garble, drop_table])
def test_bad_simulation_results_fail(spoil):
    def simulate(points):
        values = {point: spread(plane)(*point) for point in points}
        spoil(values)
        return values

    with pytest.raises(IvageError, match=r"\(0\.01, 0\.001\)"):
        refine(SLEWS, LOADS, simulate)


@pytest.mark.parametrize("slews, loads", [([0.01], LOADS), (SLEWS, [0.004]), ([0.05, 0.01], LOADS)])
def test_bad_axes_fail(slews, loads):
    with pytest.raises(IvageError):
        refine(slews, loads, Recorder(spread(plane)))
