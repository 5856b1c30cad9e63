import argparse
import csv
import json
import random

import pytest

from ivage import cli, draw
from ivage.char import Bench
from ivage.draw import DrawError
from ivage.errors import IvageError
from ivage.kit import build_dir
from ivage.refine import TABLES
from ivage.states import states_path

CORNER = "tt_025C_1v80"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
NOR3 = "sky130_fd_sc_hd__nor3_4"


def arc(name, related, side):
    when = "&".join(pin if value else "!" + pin for pin, value in side.items()) or None
    sdf_cond = " && ".join(f"{pin} == 1'b{value}" for pin, value in side.items()) or None
    return {"name": name, "output": "Y", "related": related, "side": side, "sense": "negative_unate",
            "when": when, "sdf_cond": sdf_cond}


STATES = {
    CLKINV: {"cell": CLKINV, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
             "arcs": [arc("A_Y", "A", {})]},
    NOR3: {"cell": NOR3, "inputs": ["A", "B", "C"], "outputs": ["Y"], "functions": {"Y": "!A&!B&!C"},
           "arcs": [arc("A_Y__B0_C0", "A", {"B": 0, "C": 0}), arc("B_Y__A0_C0", "B", {"A": 0, "C": 0})]},
}

# geometric steps, so the last grid cell holds most of each range
SLEWS = [0.01, 0.03, 0.1, 0.4, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.05, 0.2]

# per-table and per-arc scales, so a table or timing group read in the wrong place shows
SCALES = dict(zip(TABLES, (1.0, 1.3, 0.7, 0.9)))
ARC_SCALES = {"A_Y": 1.0, "A_Y__B0_C0": 1.5, "B_Y__A0_C0": 2.0}


def surface(arc_name, table, slew, load):
    """Exactly bilinear inside every grid cell, so the library's lookup matches it."""
    return ARC_SCALES[arc_name] * SCALES[table] * (0.02 + 0.5 * slew + 4.0 * load + 7.0 * slew * load)


# Library case files

def table_text(name, arc_name, scale):
    rows = ", ".join('"' + ", ".join(f"{scale * surface(arc_name, name, slew, load):.9g}" for load in LOADS) + '"'
                     for slew in SLEWS)
    return (f'                {name} ("delay_template_5x5") {{\n'
            f'                    index_1 ("{", ".join(str(slew) for slew in SLEWS)}");\n'
            f'                    index_2 ("{", ".join(str(load) for load in LOADS)}");\n'
            f'                    values ({rows});\n'
            f'                }}\n')


def timing_text(arc_data, scale):
    when = f'                when : "{arc_data["when"]}";\n' if arc_data["when"] else ""
    tables = "".join(table_text(name, arc_data["name"], scale) for name in TABLES)
    return (f'            timing () {{\n'
            f'                related_pin : "{arc_data["related"]}";\n'
            f'                timing_sense : negative_unate;\n{when}{tables}'
            f'            }}\n')


def cell_text(cell, scale):
    inputs = "".join(f'        pin ("{pin}") {{\n            direction : input;\n        }}\n'
                     for pin in STATES[cell]["inputs"])
    timings = "".join(timing_text(arc_data, scale) for arc_data in STATES[cell]["arcs"])
    return (f'    cell ("{cell}") {{\n{inputs}'
            f'        pin ("Y") {{\n            direction : output;\n{timings}        }}\n'
            f'    }}\n')


def library_text(cells=(CLKINV, NOR3), time_unit="1ns", cap_unit='1.0, "pf"', scale=1.0):
    """A merged library in the writer's form; `scale` converts ns into the library's time unit."""
    body = "".join(cell_text(cell, scale) for cell in cells)
    return (f'library ("case_{CORNER}") {{\n'
            f'    delay_model : "table_lookup";\n'
            f'    time_unit : "{time_unit}";\n'
            f'    capacitive_load_unit ({cap_unit});\n{body}}}\n')


def write_library(text):
    path = build_dir() / "lib" / f"{CORNER}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture(autouse=True)
def build(kit_build):
    for cell, data in STATES.items():
        path = states_path(cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
    return kit_build


class FakeSession:
    """Stands in for spice.Session; the fake simulate step below answers for it."""

    def __init__(self, circuit, tag, cached=True):
        self.tag = tag
        FakeSession.tags.append(tag)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


@pytest.fixture
def simulation(monkeypatch):
    """Fake ngspice: each point answers with the surface in the bench's units, times `error`."""
    seen = []
    settings = {"error": lambda arc_name, table, slew, load: 1.0}

    def simulate(bench, session, points):
        seen.append((bench.arc["name"], list(points)))
        return {(slew, load): {table: settings["error"](bench.arc["name"], table, slew, load)
                               * surface(bench.arc["name"], table, slew, load) for table in TABLES}
                for slew, load in points}

    FakeSession.tags = []
    monkeypatch.setattr(draw, "Session", FakeSession)
    monkeypatch.setattr(Bench, "simulate", simulate)
    settings["seen"] = seen
    return settings


# Bound and share

@pytest.mark.parametrize("library, simulated, beyond", [
    (1.0499, 1.0, False),
    (1.0501, 1.0, True),
    (0.9501, 1.0, False),
    (0.9499, 1.0, True),
])
def test_five_percent_part_of_the_bound(library, simulated, beyond):
    error, bound, ratio = draw.share(library, simulated, 0.002)
    assert bound == pytest.approx(0.05)
    assert (ratio > 1) is beyond


@pytest.mark.parametrize("floor, simulated, offset, beyond", [
    (0.002, 0.01, 0.00199, False),
    (0.002, 0.01, 0.00201, True),
    (2.0, 10.0, 1.99, False),
    (2.0, 10.0, 2.01, True),
])
def test_two_picosecond_part_of_the_bound(floor, simulated, offset, beyond):
    # 5% of 10 ps is under 2 ps, so the floor bounds it
    error, bound, ratio = draw.share(simulated + offset, simulated, floor)
    assert bound == floor
    assert (ratio > 1) is beyond


def test_worst_is_the_greatest_share_in_either_order():
    small = {"share": 0.4, "arc": "A_Y"}
    large = {"share": 1.7, "arc": "B_Y"}
    assert draw.worst([small, large]) is large
    assert draw.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(DrawError, match="no points"):
        draw.worst([])


# Lookup and drawing

def test_lookup_in_the_last_interval_matches_a_hand_calculation():
    table = {"index_1": [0.1, 0.2, 0.5], "index_2": [1.0, 2.0, 4.0],
             "values": [[1.0, 1.5, 2.5], [2.0, 3.0, 4.0], [2.5, 5.0, 10.0]]}
    # corners 3.0, 4.0, 5.0 and 10.0 around (0.26, 2.5): u = 0.06 / 0.3 = 0.2, v = 0.5 / 2 = 0.25
    hand = 0.8 * 0.75 * 3.0 + 0.8 * 0.25 * 4.0 + 0.2 * 0.75 * 5.0 + 0.2 * 0.25 * 10.0
    assert hand == pytest.approx(3.85)
    assert draw.lookup(table, 0.26, 2.5) == pytest.approx(hand)


def test_every_grid_cell_gets_an_equal_share_of_draws():
    index_1 = [0.01, 0.02, 0.1, 1.5]
    index_2 = [0.001, 0.1, 0.2]
    generator = random.Random("cells")
    counts = {}
    for _ in range(6000):
        i, j, slew, load = draw.draw_point(generator, index_1, index_2)
        assert index_1[i] <= slew <= index_1[i + 1]
        assert index_2[j] <= load <= index_2[j + 1]
        counts[(i, j)] = counts.get((i, j), 0) + 1
    assert set(counts) == {(i, j) for i in range(3) for j in range(2)}
    assert all(800 < count < 1200 for count in counts.values()), counts


def test_same_seed_same_points_and_another_seed_other_points():
    first = draw.draw_points(7, CORNER, CLKINV, "A_Y", SLEWS, LOADS, 20)
    again = draw.draw_points(7, CORNER, CLKINV, "A_Y", SLEWS, LOADS, 20)
    other = draw.draw_points(8, CORNER, CLKINV, "A_Y", SLEWS, LOADS, 20)
    assert first == again
    assert not set(first) & set(other)


def test_arcs_draw_apart():
    points = draw.draw_points(7, CORNER, NOR3, "A_Y__B0_C0", SLEWS, LOADS, 20)
    assert not set(points) & set(draw.draw_points(7, CORNER, NOR3, "B_Y__A0_C0", SLEWS, LOADS, 20))


# Library reading

def test_missing_library_fails():
    with pytest.raises(DrawError, match=f"no library .*{CORNER}.lib"):
        draw.score(1, 1, CORNER)


def test_unparsable_library_fails():
    write_library(library_text()[:-40])
    with pytest.raises(DrawError, match=f"cannot read .*{CORNER}.lib"):
        draw.score(1, 1, CORNER)


def garble(text, how):
    row = ", ".join(f"{surface('A_Y', 'cell_fall', 0.01, load):.9g}" for load in LOADS)
    if how == "shape":
        return text.replace(f'"{row}"', f'"{row.rsplit(", ", 1)[0]}"', 1)
    if how == "number":
        return text.replace(f'"{row}"', f'"{row.replace(", ", ", x", 1)}"', 1)
    if how == "order":
        return text.replace('index_2 ("0.0005, 0.002,', 'index_2 ("0.002, 0.0005,', 1)
    if how == "missing":
        return text.replace("values (", "nothing (", 1)
    raise ValueError(how)


@pytest.mark.parametrize("how, message", [
    ("shape", "cell_fall values are 5 rows of \\[4, 5\\], expected 5 rows of 5"),
    ("number", "cell_fall values holds a value that is not a number"),
    ("order", "cell_rise index_2 needs at least two values in ascending order"),
    ("missing", "cell_rise has no values"),
])
def test_garbled_table_fails_before_any_simulation(simulation, how, message):
    write_library(garble(library_text(), how))
    with pytest.raises(DrawError, match=f"{CORNER}.lib: {CLKINV} arc A_Y {message}"):
        draw.score(1, 1, CORNER)
    assert not simulation["seen"]


def test_cell_the_library_lacks_fails(simulation):
    write_library(library_text(cells=(CLKINV,)))
    with pytest.raises(DrawError, match=f"{CORNER}.lib has no cell {NOR3}"):
        draw.score(1, 1, CORNER, ["nor3_4"])
    assert not simulation["seen"]


def test_arc_without_a_timing_group_fails(simulation):
    text = library_text(cells=(NOR3,)).replace('when : "!A&!C"', 'when : "A&!C"')
    write_library(text)
    with pytest.raises(DrawError, match=f"{NOR3} has no timing group for arc B_Y__A0_C0 \\(Y from B when !A&!C\\)"):
        draw.score(1, 1, CORNER, [NOR3])


@pytest.mark.parametrize("count", [0, -1])
def test_fewer_than_one_point_fails(count):
    write_library(library_text())
    with pytest.raises(DrawError, match=f"at least 1 point per arc, got {count}"):
        draw.score(1, count, CORNER)


@pytest.mark.parametrize("time_unit, cap_number, cap_name, scales", [
    ("1ns", 1.0, "pf", (1e-9, 1e-12)), ("1ps", 1.0, "ff", (1e-12, 1e-15)), ("1NS", 2.0, "pF", (1e-9, 2e-12)),
])
def test_units(time_unit, cap_number, cap_name, scales):
    assert draw.units(time_unit, cap_number, cap_name, "case") == pytest.approx(scales)


def test_unknown_unit_fails():
    with pytest.raises(DrawError, match="cannot read the units 'ns2'"):
        draw.units("ns2", 1.0, "pf", "case")
    with pytest.raises(DrawError, match="cannot read the units '1ns' and 'nf'"):
        draw.units("1ns", 1.0, "nf", "case")


# Whole draw with a fake simulation

def test_matching_library_scores_near_zero_on_every_arc(simulation):
    write_library(library_text())
    library, names, rows = draw.score(3, 4, CORNER)
    assert names == [CLKINV, NOR3]
    assert len(rows) == 3 * 4 * len(TABLES)
    assert max(row["share"] for row in rows) < 1e-5
    assert FakeSession.tags == [f"draw/3/{CORNER}/{CLKINV}/A_Y", f"draw/3/{CORNER}/{NOR3}/A_Y__B0_C0",
                                f"draw/3/{CORNER}/{NOR3}/B_Y__A0_C0"]
    assert all(SLEWS[row["i"]] <= row["slew"] <= SLEWS[row["i"] + 1]
               and LOADS[row["j"]] <= row["load"] <= LOADS[row["j"] + 1] for row in rows)


def test_an_arc_draws_the_same_points_whatever_the_cell_list(simulation):
    write_library(library_text())
    both = draw.score(5, 3, CORNER)[2]
    alone = draw.score(5, 3, CORNER, ["nor3_4"])[2]
    assert [row for row in both if row["cell"] == NOR3] == alone


def test_library_in_picoseconds_is_read_in_its_own_units(simulation):
    # the bench answers in ns and pF, the library holds ps and fF, and its floor is 2 of its units
    write_library(library_text(time_unit="1ps", cap_unit='1.0, "ff"', scale=1000.0).replace(
        'index_1 ("0.01, 0.03, 0.1, 0.4, 1.5")', 'index_1 ("10, 30, 100, 400, 1500")').replace(
        'index_2 ("0.0005, 0.002, 0.01, 0.05, 0.2")', 'index_2 ("0.5, 2, 10, 50, 200")'))
    library, _, rows = draw.score(1, 2, CORNER, [CLKINV])
    assert (library["time_unit"], library["cap_unit"]) == ("1ps", "1ff")
    for _, points in simulation["seen"]:
        assert all(0.01 <= slew <= 1.5 and 0.0005 <= load <= 0.2 for slew, load in points)
    for row in rows:
        assert row["bound"] == max(0.05 * abs(row["simulated"]), 2.0)
        assert row["simulated"] > 10.0
        assert row["share"] < 1e-4
        assert row["library"] == pytest.approx(1000 * surface("A_Y", row["table"], row["slew"] / 1000,
                                                              row["load"] / 1000), rel=1e-6)


def test_main_writes_the_csv_and_lists_every_point_beyond_the_bound(simulation, capsys):
    write_library(library_text())

    # cell_fall of B_Y__A0_C0 simulates 10% low, so the library is beyond the bound wherever 5% rules
    def error(arc_name, table, slew, load):
        return 0.9 if (arc_name, table) == ("B_Y__A0_C0", "cell_fall") else 1.0

    simulation["error"] = error
    assert cli.main(["draw", "11", "6", CORNER, "clkinv_8", NOR3]) == 0
    output = capsys.readouterr().out
    lines = output.splitlines()
    assert lines[0].startswith(f"{CLKINV}: worst share 0.000 at A_Y")
    assert lines[1].startswith(f"{NOR3}: worst share ") and " at B_Y__A0_C0 cell_fall (slew " in lines[1]

    path = build_dir() / "draw" / "11" / f"{CORNER}.csv"
    text = path.read_text()
    assert text.startswith("# Generated by ivage draw 11 6 tt_025C_1v80 clkinv_8 sky130_fd_sc_hd__nor3_4 ")
    assert "random.Random" in text.splitlines()[0]
    rows = list(csv.DictReader(text.splitlines()[1:]))
    assert len(rows) == 3 * 6 * len(TABLES)
    assert list(rows[0]) == list(draw.COLUMNS)
    beyond = [row for row in rows if float(row["share"]) > 1]
    assert beyond and all((row["arc"], row["table"]) == ("B_Y__A0_C0", "cell_fall") for row in beyond)
    assert f"{len(beyond)} of {len(rows)} values beyond the bound" in output
    for row in beyond:
        assert (f"seed 11 {NOR3} B_Y__A0_C0 cell_fall slew {float(row['slew']):.5g} "
                f"load {float(row['load']):.5g}: library {float(row['library']):.5g}, "
                f"simulated {float(row['simulated']):.5g}") in output
    for row in rows:
        error_value = abs(float(row["library"]) - float(row["simulated"]))
        assert float(row["error"]) == pytest.approx(error_value)
        assert float(row["share"]) == pytest.approx(error_value / float(row["bound"]))


def test_failed_simulation_fails_the_draw(simulation, monkeypatch):
    def broken(bench, session, points):
        raise IvageError("point (0.1, 0.01) failed after 3 doublings of the stop time: a measure failed")

    write_library(library_text())
    monkeypatch.setattr(Bench, "simulate", broken)
    with pytest.raises(IvageError, match=f"draw/1/{CORNER}/{CLKINV}/A_Y: point .* failed"):
        draw.main(argparse.Namespace(seed=1, points=1, corner=CORNER, cells=["clkinv_8"]))
    assert not (build_dir() / "draw").exists()
