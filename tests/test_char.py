import argparse
import json
from pathlib import Path

import jinja2
import pytest

from ivage import age, char, spice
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


RECORD = {"delay": 31e-12, "slew": 47e-12}


@pytest.mark.parametrize("cell, edge, expected", [
    (MAJ3, "rise", {"cell_rise": 0.031, "rise_transition": 0.047}),
    (MAJ3, "fall", {"cell_fall": 0.031, "fall_transition": 0.047}),
    (NOR3, "rise", {"cell_fall": 0.031, "fall_transition": 0.047}),
    (NOR3, "fall", {"cell_rise": 0.031, "rise_transition": 0.047}),
])
def test_values_follow_the_sense(cell, edge, expected):
    vdd = 1.95
    rises = (edge == "rise") == (cell == MAJ3)
    settled, values = bench(cell).values(edge, dict(RECORD, settle=vdd if rises else 0.0))
    assert settled
    assert values == pytest.approx(expected)


def test_transition_is_derated():
    settled, values = bench(NOR3, slew_derate_from_library=0.5).values("fall", dict(RECORD, settle=1.95))
    assert settled
    assert values == pytest.approx({"cell_rise": 0.031, "rise_transition": 0.094})


@pytest.mark.parametrize("cell", [MAJ3, NOR3])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset, settled", [(0.0385, True), (0.039, True), (0.0395, False)])
def test_settling_within_two_percent_of_the_rail(cell, edge, offset, settled):
    # 2% of 1.95 V is 39 mV
    vdd = 1.95
    rises = (edge == "rise") == (cell == MAJ3)
    record = dict(RECORD, settle=vdd - offset if rises else offset)
    assert bench(cell).values(edge, record)[0] is settled


def test_unequal_delay_thresholds_fail():
    with pytest.raises(IvageError, match="thresholds differ"):
        bench(NOR3, output_threshold_pct_rise=40.0)


@pytest.mark.parametrize("missing", ["delay", "slew", "settle"])
def test_result_without_a_measure_fails(missing):
    record = {key: value for key, value in dict(RECORD, settle=1.95).items() if key != missing}
    with pytest.raises(SimulationError, match=f"fall edge lacks {missing}"):
        bench(NOR3).values("fall", record)


def test_failed_measure_is_not_settled():
    record = dict(RECORD, settle=1.95, slew=None)
    assert bench(NOR3).values("fall", record) == (False, None)


# edge blocks

@pytest.mark.parametrize("cell, edge, start, end, condition, output", [
    (NOR3, "rise", "0", "1.95", "< 0.039", "fall"),
    (NOR3, "fall", "1.95", "0", "> 1.911", "rise"),
    (MAJ3, "rise", "0", "1.95", "> 1.911", "rise"),
    (MAJ3, "fall", "1.95", "0", "< 0.039", "fall"),
])
def test_each_edge_starts_from_the_level_before_it_and_stops_once_settled(cell, edge, start, end, condition,
                                                                         output):
    bench_ = bench(cell)
    block = bench_.block(edge, 0.1, 0.01, bench_.limit(0.1, 0.01))
    pwl = next(line for line in block.splitlines() if line.startswith("alter @vrel[pwl]"))
    values = pwl.split("[")[2].split("]")[0].split()
    assert (values[0], values[1], values[3], values[5]) == ("0", start, start, end)
    assert f"stop when v(out) {condition}" in block
    assert f"targ v(out) val=0.975 {output}=1" in block
    assert block.index("stop when") < block.index("tran ") < block.index("delete all")
    assert "reset" not in block and "alterparam" not in block


def test_a_doubled_limit_leaves_the_step_bounds_alone():
    bench_ = bench(NOR3)
    first = bench_.limit(0.1, 0.01)
    tran = [next(line for line in bench_.block("rise", 0.1, 0.01, stop).splitlines() if line.startswith("tran "))
            for stop in (first, 2 * first, 8 * first)]
    fields = [line.split() for line in tran]
    assert [float(field[2]) for field in fields] == pytest.approx([first * 1e-9, 2 * first * 1e-9, 8 * first * 1e-9])
    assert len({(field[1], field[3], field[4]) for field in fields}) == 1
    assert float(fields[0][4]) == pytest.approx(first / 50 * 1e-9, rel=1e-5)


def test_first_limit_is_twice_the_window_after_the_ramp_starts():
    # 20 to 80% at a derate of 0.5: the full ramp is 0.5 / 0.6 of the slew
    first = bench(NOR3, slew_derate_from_library=0.5)
    window = 3 * 0.2 * 0.5 / 0.6 + 0.2 + 6.0 * 0.4 / 1.0
    assert first.window(0.2, 0.4) == pytest.approx(window)
    assert first.limit(0.2, 0.4) == pytest.approx(0.05 + 2 * window)


# one session per arc, with a synthetic circuit

def bilinear_surface(table, slew, load):
    return SCALES[table] * (0.02 + 0.5 * slew + 4.0 * load + 7.0 * slew * load)


def curved_in_slew(table, slew, load):
    return bilinear_surface(table, slew, load) + SCALES[table] * 4.0 * max(0.0, slew - 0.05) ** 2


class FakeSession:
    """Stands in for spice.Session: reads each block's edge, ramp, load and stop time and answers from a surface.

    `failures` maps a point to the number of attempts of its falling edge that fail, and `how`
    says whether the output stays off the rail or a measure fails.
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
        lines = block.splitlines()
        pwl = next(line for line in lines if line.startswith("alter @vrel[pwl]")).split("[")[2].split("]")[0].split()
        load = float(next(line for line in lines if line.startswith("alter cload")).split()[2])
        stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
        bench = self.bench
        edge = "rise" if float(pwl[5]) > float(pwl[1]) else "fall"
        slew = (float(pwl[4]) - float(pwl[2])) / bench.time / bench.ramp_per_slew
        load /= bench.cap
        point = min(self.points, key=lambda known: abs(known[0] - slew) + abs(known[1] - load))
        self.seen.append((point, edge, stop))
        rises = bench.output_rises(edge)
        delay, transition = ("cell_rise", "rise_transition") if rises else ("cell_fall", "fall_transition")
        record = {"delay": self.function(delay, *point) * bench.time,
                  "slew": self.function(transition, *point) * bench.time * bench.derate,
                  "settle": bench.corner.vdd if rises else 0.0}
        if edge == "fall" and self.failures.get(point, 0) > 0:
            self.failures[point] -= 1
            if self.how == "settle":
                record["settle"] = 0.5 * bench.corner.vdd
            else:
                record["slew"] = None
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
    assert result["blocks"] == len(fake.seen) == 2 * result["points"]
    assert (result["load_cpu_s"], result["session_cpu_s"], result["retried"]) == (1.5, 4.0, 0)
    assert "reset" not in fake.circuit and ".end" in fake.circuit


def test_each_point_runs_a_rising_then_a_falling_edge(session):
    write_states(CLKINV)
    fake = session(bilinear_surface)
    char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0, 6], [0, 6]), refine=False)
    assert [edge for _, edge, _ in fake.seen] == ["rise", "fall"] * 4
    assert [point for point, _, _ in fake.seen[::2]] == [point for point, _, _ in fake.seen[1::2]]


@pytest.mark.parametrize("how", ["settle", "measure"])
def test_only_the_failed_edge_runs_again_with_a_doubled_limit(session, how):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    point = (grid["index_1"][2], grid["index_2"][3])
    fake = session(bilinear_surface, {point: 2}, how)
    result = char.characterise("clkinv_8", CORNER, "A_Y")
    assert result["status"] == "pass"
    assert result["retried"] == 1
    stops = [stop for seen, edge, stop in fake.seen if seen == point and edge == "fall"]
    assert len(stops) == 3
    assert stops == pytest.approx([stops[0], 2 * stops[0], 4 * stops[0]], rel=1e-5)
    assert len([seen for seen, edge, _ in fake.seen if seen == point and edge == "rise"]) == 1
    assert len(fake.seen) == 2 * result["points"] + 2
    assert result["tables"]["cell_rise"][2][3] == pytest.approx(bilinear_surface("cell_rise", *point))


def test_every_point_starts_at_its_own_limit_whatever_ran_before(session):
    write_states(CLKINV)
    grid = reference()["grids"][CLKINV]["Y/A"]
    first, second = (grid["index_1"][0], grid["index_2"][0]), (grid["index_1"][0], grid["index_2"][1])
    fake = session(bilinear_surface)
    char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0], [0, 1]), refine=False)
    bench = fake.bench
    assert [point for point, _, _ in fake.seen] == [first, first, second, second]
    for point, _, stop in fake.seen:
        assert stop == pytest.approx(bench.limit(*point) * bench.time, rel=1e-5)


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
    assert result["points"] == 7 * 7 + 6 + 5 == len(fake.seen) / 2
    for table in TABLES:
        for i, slew in enumerate(result["index_1"]):
            for j, load in enumerate(result["index_2"]):
                assert result["tables"][table][i][j] == pytest.approx(bilinear_surface(table, slew, load))


def test_grid_only_run_has_no_centres(session):
    write_states(CLKINV)
    fake = session(curved_in_slew)
    result = char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0, 3, 6], [0, 6]), refine=False)
    assert result["points"] == 6 == len(fake.seen) / 2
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


# aged grids

AGED = "tt_025C_1v80_nbti_10y_sp50"


def test_every_fresh_grid_point_is_an_aged_grid_point(session):
    write_states(CLKINV)
    session(curved_in_slew)
    char.main(argparse.Namespace(cell="clkinv_8", corner=CORNER, arc="A_Y"))
    fresh = json.loads(arc_path(CORNER, CLKINV, "A_Y").read_text())
    assert len(fresh["index_1"]) > 7

    # the aged surface curves along load as well, so the aged grid grows past the fresh one
    session(lambda table, slew, load: curved_in_slew(table, slew, load) + 3.0 * max(0.0, load - 0.01) ** 2)
    char.main(argparse.Namespace(cell="clkinv_8", corner=AGED, arc="A_Y"))
    aged = json.loads(arc_path(AGED, CLKINV, "A_Y").read_text())
    assert aged["status"] == "pass"
    assert set(fresh["index_1"]) <= set(aged["index_1"]) and set(fresh["index_2"]) <= set(aged["index_2"])
    assert len(aged["index_2"]) > len(fresh["index_2"])


def test_aged_arc_without_its_fresh_partner_fails(session):
    write_states(CLKINV)
    session(bilinear_surface)
    with pytest.raises(IvageError, match="fresh partner's grid.*missing"):
        char.main(argparse.Namespace(cell="clkinv_8", corner=AGED, arc="A_Y"))
    assert not arc_path(AGED, CLKINV, "A_Y").exists()


@pytest.mark.parametrize("text, message", [
    ('{"status": "fail", "reason": "point failed"}', "status fail"),
    ('{"status": "pass", "index_1": [0.01, 0.1]}', "no index_2"),
    ('{"status": "pass", "index_1": [0.1, 0.01], "index_2": [0.001, 0.01]}', "ascending order"),
    ('{"status": "pa', "cannot be read"),
])
def test_aged_arc_on_a_failed_or_garbled_fresh_partner_fails(session, text, message):
    write_states(CLKINV)
    session(bilinear_surface)
    path = arc_path(CORNER, CLKINV, "A_Y")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(IvageError, match=message):
        char.main(argparse.Namespace(cell="clkinv_8", corner=AGED, arc="A_Y"))


# each edge from its DC state, on the extracted nor3_4

HOLD_DECK = Path(__file__).parent / "cases" / "nor3_hold.sp.j2"


def nor3_point(nor3_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(nor3_build))
    bench_, grid = char.arc_bench("nor3_4", CORNER, "A_Y__B0_C0")
    return bench_, (grid["index_1"][0], grid["index_2"][0])


def test_a_point_is_the_same_first_in_a_session_after_others_and_with_a_doubled_limit(nor3_build, monkeypatch):
    bench_, _ = nor3_point(nor3_build, monkeypatch)
    point, others = (0.0531329, 0.00337533), [(1.5, 0.0005), (0.01, 0.153819)]
    with spice.Session(bench_.circuit(), "first", cached=False) as session:
        first = bench_.simulate(session, [point])[point]
    with spice.Session(bench_.circuit(), "after", cached=False) as session:
        bench_.simulate(session, others)
        after = bench_.simulate(session, [point])[point]
        doubled = {}
        for edge in char.EDGES:
            record = session.run(bench_.block(edge, *point, 2 * bench_.limit(*point)))[0]
            settled, values = bench_.values(edge, record)
            assert settled
            doubled.update(values)
    for table in TABLES:
        assert after[table] == pytest.approx(first[table], rel=1e-6)
        assert doubled[table] == pytest.approx(first[table], rel=1e-6)


def test_nor3_cell_rise_agrees_with_a_deck_that_holds_a_high_for_64_us(nor3_build, monkeypatch):
    bench_, point = nor3_point(nor3_build, monkeypatch)
    with spice.Session(bench_.circuit(), "hold") as session:
        product = bench_.simulate(session, [point])[point]["cell_rise"]

    # a straight ramp whose 20 to 80% time is the slew
    ramp = point[0] * 1e-9 / 0.6
    fall = 64e-6
    deck = jinja2.Template(HOLD_DECK.read_text()).render(
        models=Kit().models, netlist=age.netlist_path("sky130_fd_sc_hd__nor3_4", CORNER).resolve(),
        ramp=ramp, fall=fall, load=point[1] * 1e-12, stop=fall + 2e-9, max_step=1e-7)
    record = spice.run(deck, "hold_64us", expect=1)[0]
    assert record["high"] == pytest.approx(1.8, abs=0.036)
    assert product == pytest.approx(record["rise"] / 1e-9, rel=0.005)


@pytest.mark.parametrize("records", [[], [{"delay": 2e-11, "slew": 1e-11, "settle": 1.8}] * 2])
def test_an_edge_without_exactly_one_result_line_fails(session, monkeypatch, records):
    write_states(CLKINV)
    fake = session(bilinear_surface)
    answer = fake.run

    def run(block):
        if "@vrel[pwl] = [ 0 1.8" in block:
            answer(block)
            return records
        return answer(block)

    monkeypatch.setattr(fake, "run", run)
    with pytest.raises(SimulationError, match=f"fall edge printed {len(records)} result lines, expected 1"):
        char.characterise("clkinv_8", CORNER, "A_Y", subgrid=([0], [0]), refine=False)


# An edge whose output settles before the related pin crosses its delay threshold: the transient stops
# once the output is within 2% of its rail, before the delay's trigger, so the measure fails.
@pytest.mark.xfail(strict=True, raises=char.ArcFailure,
                   reason="listed miss study:ss_ff_cause: the stop condition ends the edge before the "
                          "related pin reaches its delay threshold")
def test_an_edge_that_settles_before_its_trigger_is_measured(nor3_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(nor3_build))
    original = Kit().tech / "ngspice" / "sky130.lib.spice"
    netlist = nor3_build / "extracted" / "sky130_fd_sc_hd__nor3_4.spice"
    bench_, _ = char.arc_bench("nor3_4", "ff_n40C_1v95", "A_Y__B0_C0", netlist=netlist, models=original)
    point = (1.5, 0.0005)
    with spice.Session(bench_.circuit(), "settled_before_trigger", cached=False) as session:
        values = bench_.simulate(session, [point])[point]
    # the output falls ahead of the input's midpoint
    assert values["cell_fall"] < 0
