import json

import pytest

from ivage import probes
from ivage.errors import IvageError
from ivage.kit import build_dir
from ivage.probes import CachedSession, NotCached, choose, evaluate, read_replays, replay, report
from ivage.refine import Policy, cell_edges, centre, grid_points

SLEWS = [0.01, 0.05, 0.2, 0.6]
LOADS = [0.001, 0.004, 0.02, 0.08]


@pytest.fixture(autouse=True)
def build(kit_build):
    return kit_build


def flat(slew, load):
    return 0.05 + 0.3 * slew + 4.0 * load


def curved_in_slew(slew, load):
    return flat(slew, load) + 2.0 * slew ** 2


def step(surface, missed, edge_misses=(), slews=SLEWS, loads=LOADS):
    return {"index_1": slews, "index_2": loads,
            "tables": {"cell_rise": [[surface(slew, load) for load in loads] for slew in slews]},
            "missed": [list(cell) for cell in missed], "edge_misses": [list(point) for point in edge_misses]}


# the saddle of finding F2, whose centre estimate is 1.2 ps and load estimate 8.1 ps
F2_SLEWS = [0.08, 0.224, 0.63, 1.8]
F2_LOADS = [0.002, 0.0089, 0.0376, 0.16]


def saddle(slew, load):
    return (0.147 - 4 * 0.0069 / 0.406 ** 2 * (slew - 0.427) ** 2
            + 4 * 0.0081 / 0.0287 ** 2 * (load - 0.02325) ** 2)


# scoring a candidate

def test_missed_cell_at_the_smallest_slew_is_caught_by_its_centre():
    points, uncaught = evaluate([step(flat, [(0, 2)])], Policy(0.8, False))
    assert uncaught == []
    always = sum(1 for i in range(3) for j in range(3) if i == 0 or j == 0)
    edges = set(cell_edges(SLEWS, LOADS, 0, 2)) - {centre(SLEWS, LOADS, i, j) for i in range(3) for j in range(3)}
    assert points == 16 + always + len(edges)


def test_interior_miss_on_a_flat_grid_is_not_caught():
    _, uncaught = evaluate([step(flat, [(1, 1)])], Policy(0.05, True))
    assert uncaught == [(0, (1, 1))]


@pytest.mark.parametrize("edge_missed, centres, caught", [
    (True, False, True),
    (False, False, False),
    (False, True, True),
])
def test_interior_miss_is_caught_by_a_missing_edge_or_a_centre(edge_missed, centres, caught):
    edge = cell_edges(F2_SLEWS, F2_LOADS, 1, 1)[2]
    _, uncaught = evaluate([step(saddle, [(1, 1)], [edge] if edge_missed else [], F2_SLEWS, F2_LOADS)],
                           Policy(0.8, centres))
    assert (uncaught == []) is caught


# the rule

@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_full_catch_wins_in_either_order(order):
    scores = {Policy(0.5, True): (200, []), Policy(0.6, False): (180, []), Policy(0.9, False): (150, [("x",)])}
    assert choose(dict(list(scores.items())[::order])) == Policy(0.6, False)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_larger_fraction_then_to_centres(order):
    scores = {Policy(0.5, False): (180, []), Policy(0.6, False): (180, []), Policy(0.6, True): (180, [])}
    assert choose(dict(list(scores.items())[::order])) == Policy(0.6, True)


def test_without_a_full_catch_the_fewest_misses_win():
    scores = {Policy(0.5, True): (200, [1, 2]), Policy(0.6, True): (190, [1]), Policy(0.7, True): (150, [1, 2])}
    assert choose(scores) == Policy(0.6, True)


def test_no_candidate_fails():
    with pytest.raises(IvageError, match="no candidate"):
        choose({})


# replay of the refinement that ran every centre

class Recorder:
    def __init__(self, surface):
        self.surface = surface
        self.seen = []

    def __call__(self, points):
        self.seen += points
        return {point: {"cell_rise": self.surface(*point)} for point in points}


def test_replay_of_a_flat_table_runs_every_centre_and_stops():
    recorder = Recorder(flat)
    steps = replay(SLEWS, LOADS, recorder, tables=("cell_rise",))
    assert len(steps) == 1 and steps[0]["missed"] == []
    assert len(recorder.seen) == 16 + 9


def test_replay_splits_the_slew_axis_of_a_slew_curve():
    steps = replay(SLEWS, LOADS, Recorder(lambda slew, load: flat(slew, load) + 4.0 * slew ** 2),
                   tables=("cell_rise",))
    assert len(steps) >= 2
    assert steps[0]["missed"]
    assert steps[1]["index_2"] == LOADS and len(steps[1]["index_1"]) > len(SLEWS)


def test_replay_runs_no_edges_after_the_last_round():
    recorder = Recorder(lambda slew, load: flat(slew, load) + abs(slew - 0.27))
    steps = replay(SLEWS, LOADS, recorder, rounds=1, tables=("cell_rise",))
    assert len(steps) == 2 and steps[-1]["missed"]
    last = steps[-1]
    expected = set(grid_points(last["index_1"], last["index_2"])) | {
        centre(last["index_1"], last["index_2"], i, j)
        for i in range(len(last["index_1"]) - 1) for j in range(len(last["index_2"]) - 1)}
    assert set(recorder.seen) - expected <= set(point for point in recorder.seen[:len(recorder.seen) - 1])
    assert last["edge_misses"] == []


def test_cached_session_never_starts_ngspice():
    session = CachedSession("* circuit\n.end\n", "probes-test")
    with pytest.raises(NotCached, match="not in the cache"):
        session.run("tran 1p 1n\n")


# the report

def write_replay(cell, arc, data):
    path = build_dir() / "probes" / "tt_025C_1v80" / cell / f"{arc}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


def write_states(cell, arcs):
    path = build_dir() / "states" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "arcs": [{"name": arc} for arc in arcs]}))


def test_report_without_replays_fails():
    with pytest.raises(IvageError, match="no replayed arcs"):
        read_replays("tt_025C_1v80")


def test_garbled_replay_fails():
    write_replay("cell_a", "A_Y", "{not json")
    with pytest.raises(IvageError, match="cannot be read"):
        read_replays("tt_025C_1v80")


def test_arc_of_states_without_replay_fails():
    write_states("cell_a", ["A_Y", "B_Y"])
    write_replay("cell_a", "A_Y", {"cell": "cell_a", "arc": "A_Y", "rounds": [step(flat, [])]})
    with pytest.raises(IvageError, match="cell_a B_Y"):
        report("tt_025C_1v80")


def test_report_names_the_chosen_policy():
    write_states("cell_a", ["A_Y"])
    edge = cell_edges(SLEWS, LOADS, 1, 1)[0]
    write_replay("cell_a", "A_Y", {"cell": "cell_a", "arc": "A_Y",
                                   "rounds": [step(curved_in_slew, [(0, 0), (1, 1)], [edge])]})
    text, chosen, (points, uncaught) = report("tt_025C_1v80")
    assert uncaught == []
    rows = [line.split(",") for line in text.splitlines()[2:]]
    assert len(rows) == len(probes.CANDIDATES)
    assert [row[:2] for row in rows if row[-1] == "yes"] == [[f"{chosen.fraction:.2f}",
                                                            "yes" if chosen.centres_with_edges else "no"]]
