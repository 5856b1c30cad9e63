import math

import pytest

from ivage.errors import IvageError
from ivage.refine import MISS_NS, POLICY, TABLES, Policy, estimates, grid_points, interval_estimates, plan_probes, refine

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
    assert len(recorder.calls) <= 3 * (result["rounds"] + 1)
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

    # nothing runs after the last grid and its probes
    last_grid = set(grid_points(result["index_1"], result["index_2"]))
    assert last_grid <= recorder.seen
    assert not set(recorder.calls[-1]) & last_grid


def test_bilinear_surface_passes_at_once():
    result, recorder = run(plane)
    assert result["status"] == "pass"
    assert result["rounds"] == 0
    # the grid and the five cells at the smallest slew or load
    assert result["points"] == 16 + 5
    assert len(recorder.calls) == 2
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


# error estimate

@pytest.mark.parametrize("values, expected", [
    # f'' of 2 at node 1 and -2/3 at node 2, so the middle interval takes node 1's
    ([0.0, 0.0, 2.0, 4.0], [2 / 8, 2 / 8, 4 * (-2 / 3) / 8]),
    # f'' of -1 at node 1 and 7/3 at node 2, so the middle interval takes node 2's
    ([0.0, 0.0, -1.0, 4.0], [-1 / 8, (7 / 3) / 8, 4 * (7 / 3) / 8]),
])
def test_interval_estimate_takes_the_larger_neighbour(values, expected):
    axis = [0.0, 1.0, 2.0, 4.0]
    assert interval_estimates(axis, values) == pytest.approx(expected)


def test_interval_estimate_of_a_parabola_is_its_midpoint_error():
    axis = [0.01, 0.05, 0.2, 0.6]
    values = [3.0 * x ** 2 for x in axis]
    for i, estimate in enumerate(interval_estimates(axis, values)):
        middle = (axis[i] + axis[i + 1]) / 2
        assert estimate == pytest.approx((values[i] + values[i + 1]) / 2 - 3.0 * middle ** 2)


def test_two_point_axis_has_no_estimate():
    assert interval_estimates([0.1, 0.3], [1.0, 2.0]) == [None]


# probe policy

def probes(surface, policy=POLICY, slews=SLEWS, loads=LOADS):
    grids = {"cell_rise": [[surface(slew, load) for load in loads] for slew in slews]}
    return set(plan_probes(slews, loads, grids, policy))


def always_probed(slews=SLEWS, loads=LOADS):
    return {((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1) if i == 0 or j == 0}


def test_flat_surface_probes_only_the_smallest_slew_and_load():
    assert probes(plane) == always_probed()
    result, _ = run(plane)
    assert result["points"] == len(SLEWS) * len(LOADS) + len(always_probed())


def test_curved_in_slew_runs_no_load_edge():
    surface = lambda slew, load: 0.05 + 2.0 * slew ** 2 + 2.0 * load
    planned = probes(surface)
    assert not {point for point in planned if point[0] in SLEWS}
    assert {point for point in planned if point[1] in LOADS}
    result, _ = run(surface)
    assert result["index_2"] == LOADS


# Finding F2: clkinv_8's ss_100C_1v60 fall_transition cell at 0.224 to 0.630 ns and 8.9 to 37.6 fF
# is estimated -6.9 ps along slew and +8.1 ps along load, 1.2 ps at its centre.
F2_SLEWS = [0.08, 0.224, 0.63, 1.8]
F2_LOADS = [0.002, 0.0089, 0.0376, 0.16]
F2_SLEW_CURVE = -4 * 0.0069 / (0.63 - 0.224) ** 2
F2_LOAD_CURVE = 4 * 0.0081 / (0.0376 - 0.0089) ** 2


def saddle(slew, load):
    return 0.147 + F2_SLEW_CURVE * (slew - 0.427) ** 2 + F2_LOAD_CURVE * (load - 0.02325) ** 2


def test_saddle_is_caught_by_its_edge_midpoints():
    grid = [[saddle(slew, load) for load in F2_LOADS] for slew in F2_SLEWS]
    along_slew, along_load = estimates(F2_SLEWS, F2_LOADS, grid)
    assert along_slew[1][1] == pytest.approx(-0.0069)
    assert along_load[1][1] == pytest.approx(0.0081)

    # the centre alone passes
    centre = (0.427, 0.02325)
    from ivage.interp import bilinear
    assert abs(bilinear(F2_SLEWS, F2_LOADS, grid, *centre) - saddle(*centre)) == pytest.approx(0.0012)
    assert 0.0012 < 0.02 * saddle(*centre)

    # its load edge midpoints run, miss and split the load interval in the first round
    planned = probes(saddle, slews=F2_SLEWS, loads=F2_LOADS)
    assert {(0.224, 0.02325), (0.63, 0.02325)} <= planned
    result, _ = run(saddle, slews=F2_SLEWS, loads=F2_LOADS, rounds=1)
    assert 0.02325 in result["index_2"]


@pytest.mark.parametrize("past, planned", [(1.01, True), (0.99, False)])
def test_edge_probe_just_either_side_of_the_fraction(past, planned):
    # On a parabola in slew the estimate of interval 1 is h^2 f''/8 exactly; set it to
    # `past` times the fraction of the 1 ps bound (the values stay under 50 ps, so 2% is less).
    fraction = POLICY.fraction
    h = SLEWS[2] - SLEWS[1]
    curve = past * fraction * MISS_NS * 8 / h ** 2 / 2
    surface = lambda slew, load: 0.01 + curve * slew ** 2 + 0.1 * load
    edge = ((SLEWS[1] + SLEWS[2]) / 2, LOADS[2])
    assert (edge in probes(surface)) is planned


@pytest.mark.parametrize("centres", [True, False])
def test_centres_with_edges(centres):
    # the saddle cell's centre estimate, 1.2 ps, is under half its 2.9 ps bound
    planned = probes(saddle, Policy(0.5, centres), F2_SLEWS, F2_LOADS)
    assert (0.224, 0.02325) in planned
    assert ((0.427, 0.02325) in planned) is centres


@pytest.mark.parametrize("fraction", [0, -0.5, 1.5, True, "half"])
def test_bad_fraction_fails(fraction):
    with pytest.raises(IvageError, match="fraction"):
        refine(SLEWS, LOADS, Recorder(spread(plane)), policy=Policy(fraction, True))


@pytest.mark.xfail(reason="listed miss refine:bump_between_probes: a bump that the grid does not show is never probed",
                   strict=True)
def test_bump_between_probes():
    # a 10% cell_rise bump at a quarter point of an interior cell; every grid point and every
    # planned probe lies on the plane
    bump_at = ((SLEWS[1] * 3 + SLEWS[2]) / 4, (LOADS[1] * 3 + LOADS[2]) / 4)

    def surface(slew, load):
        base = plane(slew, load)
        if (slew, load) == bump_at:
            return base * 1.1
        return base

    result, _ = run(surface)
    value = bilinear_lookup(result, bump_at)
    assert abs(value - SHAPES["cell_rise"][0] * surface(*bump_at)) <= 0.02 * surface(*bump_at)


def bilinear_lookup(result, point):
    from ivage.interp import bilinear
    return bilinear(result["index_1"], result["index_2"], result["tables"]["cell_rise"], *point)
