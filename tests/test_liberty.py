import json
import shutil
import subprocess

import numpy
import pytest
from liberty.parser import parse_liberty

from ivage import corner as corners
from ivage import liberty
from ivage.char import TABLES, arc_path
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir, reference
from ivage.states import states_path

CORNER = "ss_100C_1v60"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
NOR3 = "sky130_fd_sc_hd__nor3_4"
MAJ3 = "sky130_fd_sc_hd__maj3_1"


def arc(name, output, related, side, sense):
    when = "&".join(pin if value else "!" + pin for pin, value in side.items()) or None
    sdf_cond = " && ".join(f"{pin} == 1'b{value}" for pin, value in side.items()) or None
    return {"name": name, "output": output, "related": related, "side": side, "sense": sense,
            "when": when, "sdf_cond": sdf_cond}


STATES = {
    CLKINV: {"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
             "arcs": [arc("A_Y", "Y", "A", {}, "negative_unate")]},
    NOR3: {"inputs": ["A", "B", "C"], "outputs": ["Y"], "functions": {"Y": "!A&!B&!C"},
           "arcs": [arc("A_Y__B0_C0", "Y", "A", {"B": 0, "C": 0}, "negative_unate"),
                    arc("B_Y__A0_C0", "Y", "B", {"A": 0, "C": 0}, "negative_unate"),
                    arc("C_Y__A0_B0", "Y", "C", {"A": 0, "B": 0}, "negative_unate")]},
    MAJ3: {"inputs": ["A", "B", "C"], "outputs": ["X"], "functions": {"X": "(A&B) | (A&C) | (B&C)"},
           "arcs": [arc("A_X__B0_C1", "X", "A", {"B": 0, "C": 1}, "positive_unate"),
                    arc("B_X__A0_C1", "X", "B", {"A": 0, "C": 1}, "positive_unate"),
                    arc("C_X__A0_B1", "X", "C", {"A": 0, "B": 1}, "positive_unate")]},
}

# 7x7 grid for the inverter and 7x9 for the others, with interior points that move with the arc
SLEWS_7 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS_7 = [0.0005, 0.0019, 0.007, 0.026, 0.098, 0.369, 1.38154]
SLEWS_9 = [0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5]
LOADS_9 = [0.0005, 0.0009, 0.0013, 0.0034, 0.0088, 0.0228, 0.0592, 0.1, 0.153819]

CAPACITANCE = {CLKINV: {"A": (0.02423, 0.02421)},
               NOR3: {"A": (0.00451, 0.00437), "B": (0.00462, 0.00449), "C": (0.00473, 0.00455)},
               MAJ3: {"A": (0.00171, 0.00168), "B": (0.00182, 0.00177), "C": (0.00193, 0.00186)}}


def grid(cell, number):
    if cell == CLKINV:
        return list(SLEWS_7), list(LOADS_7)
    slews = [s + 0.001 * number if 0 < i < len(SLEWS_9) - 1 else s for i, s in enumerate(SLEWS_9)]
    loads = [c + 0.00001 * number if 0 < j < len(LOADS_9) - 1 else c for j, c in enumerate(LOADS_9)]
    return slews, loads


def values(number, table, rows, columns):
    """Every entry of every table and arc differs, and a transposed table does not match."""
    return [[round(0.001 * (1 + j + 10 * i + 100 * table + 400 * number), 6) for j in range(columns)]
            for i in range(rows)]


# synthetic stage outputs under the test's own build folder

@pytest.fixture(autouse=True)
def build(kit_build):
    return kit_build


def write_states(cell):
    data = dict(STATES[cell], cell=cell)
    path = states_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def write_arc(cell, number, arc_data, corner=CORNER, status="pass", index=None, **extra):
    index_1, index_2 = index or grid(cell, number)
    result = {"cell": cell, "corner": corner, "arc": arc_data, "index_1": index_1, "index_2": index_2,
              "tables": {name: values(number, table, len(index_1), len(index_2))
                         for table, name in enumerate(TABLES)},
              "status": status, **extra}
    path = arc_path(corner, cell, arc_data["name"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return result


def write_capacitance(cell, corner=CORNER):
    pins = {pin: {"rise": rise, "fall": fall} for pin, (rise, fall) in CAPACITANCE[cell].items()}
    path = arc_path(corner, cell, "capacitance")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "pins": pins}))


def prepare(cell, corner=CORNER):
    write_states(cell)
    results = {data["name"]: write_arc(cell, number, data, corner)
               for number, data in enumerate(STATES[cell]["arcs"])}
    write_capacitance(cell, corner)
    return results


def text(value):
    return str(value).strip('"')


def table_of(timing, name):
    group = timing.get_group(name)
    return ([float(x) for x in group.get_array("index_1").ravel()],
            [float(x) for x in group.get_array("index_2").ravel()],
            numpy.array(group.get_array("values"), dtype=float))


def matches(timing, name, index_1, index_2, table):
    found_1, found_2, found = table_of(timing, name)
    expected = numpy.array(table, dtype=float)
    return (numpy.allclose(found_1, index_1, rtol=1e-6, atol=0) and numpy.allclose(found_2, index_2, rtol=1e-6, atol=0)
            and found.shape == expected.shape and numpy.allclose(found, expected, rtol=1e-6, atol=0))


def timings_by_related(pin):
    return {text(timing["related_pin"]): timing for timing in pin.get_groups("timing")}


def sta_cells(path, folder):
    """Cells that OpenSTA reads from a library; any warning or error fails."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = folder / f"{path.stem}.read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_full_name $cell]\" }\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    lines = (result.stdout + result.stderr).splitlines()
    problems = [line for line in lines if "Warning" in line or "Error" in line]
    assert result.returncode == 0 and not problems, "\n".join(lines)
    return [line.split("/", 1)[1] for line in lines if line.startswith("cell ")]


# per-cell library

@pytest.mark.parametrize("corner_name", [CORNER, "ff_n40C_1v95"])
def test_library_header_follows_the_corner(corner_name):
    prepare(CLKINV, corner_name)
    path = liberty.write_cell("clkinv_8", corner_name)
    corner = corners.parse(corner_name)

    assert path == build_dir() / "cells" / corner_name / f"{CLKINV}.lib"
    library = parse_liberty(path.read_text())
    assert text(library.args[0]) == f"sky130_fd_sc_hd__{corner_name}"
    conditions = library.get_groups("operating_conditions")
    assert [text(group.args[0]) for group in conditions] == [corner_name]
    assert float(conditions[0]["voltage"]) == pytest.approx(corner.vdd)
    assert float(conditions[0]["temperature"]) == pytest.approx(corner.temp)
    assert text(library["default_operating_conditions"]) == corner_name
    assert float(library["nom_voltage"]) == pytest.approx(corner.vdd)
    assert float(library["nom_temperature"]) == pytest.approx(corner.temp)
    maps = {text(name): float(value) for name, value in library.get_attributes("voltage_map")}
    assert maps == pytest.approx({"VPWR": corner.vdd, "VGND": 0.0, "VPB": corner.vdd, "VNB": 0.0})
    assert text(library["time_unit"]) == "1ns"


@pytest.mark.parametrize("cell", [CLKINV, NOR3])
def test_cell_pins_area_and_tables(cell):
    results = prepare(cell)
    library = parse_liberty(liberty.write_cell(cell, CORNER).read_text())
    group = library.get_group("cell", cell)
    width, height = Kit().lef_size(cell)
    states = STATES[cell]

    # area and supplies
    assert float(group["area"]) == pytest.approx(width * height, rel=1e-6)
    pg_pins = {text(pin.args[0]): text(pin["pg_type"]) for pin in group.get_groups("pg_pin")}
    assert pg_pins == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

    # pins
    pins = {text(pin.args[0]): pin for pin in group.get_groups("pin")}
    assert sorted(pins) == sorted(states["inputs"] + states["outputs"])
    for name, pin in pins.items():
        assert text(pin["related_power_pin"]) == "VPWR"
        assert text(pin["related_ground_pin"]) == "VGND"
    for name, (rise, fall) in CAPACITANCE[cell].items():
        assert text(pins[name]["direction"]) == "input"
        assert float(pins[name]["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-6)
        assert float(pins[name]["rise_capacitance"]) == pytest.approx(rise, rel=1e-6)
        assert float(pins[name]["fall_capacitance"]) == pytest.approx(fall, rel=1e-6)
    output = pins["Y"]
    assert text(output["direction"]) == "output"
    assert text(output["function"]) == states["functions"]["Y"]
    slews, loads = grid(cell, 0)
    assert float(output["max_capacitance"]) == pytest.approx(loads[-1], rel=1e-6)
    assert float(output["max_transition"]) == pytest.approx(slews[-1], rel=1e-6)

    # timing groups, one per arc
    timings = timings_by_related(output)
    assert sorted(timings) == sorted(data["related"] for data in states["arcs"])
    for data in states["arcs"]:
        timing = timings[data["related"]]
        result = results[data["name"]]
        assert text(timing["timing_type"]) == "combinational"
        assert text(timing["timing_sense"]) == data["sense"]
        for name in TABLES:
            assert matches(timing, name, result["index_1"], result["index_2"], result["tables"][name]), \
                f"{data['name']} {name} does not read back"


def test_table_check_catches_a_transposed_table():
    results = {CLKINV: prepare(CLKINV), NOR3: prepare(NOR3)}
    for cell, arc_name in ((CLKINV, "A_Y"), (NOR3, "A_Y__B0_C0")):
        library = parse_liberty(liberty.write_cell(cell, CORNER).read_text())
        timing = timings_by_related(library.get_group("cell", cell).get_group("pin", "Y"))["A"]
        result = results[cell][arc_name]
        table = result["tables"]["cell_rise"]
        transposed = [list(column) for column in zip(*table)]
        assert matches(timing, "cell_rise", result["index_1"], result["index_2"], table)
        assert not matches(timing, "cell_rise", result["index_1"], result["index_2"], transposed)


def test_when_and_sdf_cond_only_on_conditional_arcs():
    prepare(CLKINV)
    prepare(NOR3)
    inverter = parse_liberty(liberty.write_cell(CLKINV, CORNER).read_text())
    nor = parse_liberty(liberty.write_cell(NOR3, CORNER).read_text())

    timing = timings_by_related(inverter.get_group("cell", CLKINV).get_group("pin", "Y"))["A"]
    assert timing.get("when") is None
    assert timing.get("sdf_cond") is None
    timings = timings_by_related(nor.get_group("cell", NOR3).get_group("pin", "Y"))
    for data in STATES[NOR3]["arcs"]:
        assert text(timings[data["related"]]["when"]) == data["when"]
        assert text(timings[data["related"]]["sdf_cond"]) == data["sdf_cond"]


def test_positive_unate_sense():
    prepare(MAJ3)
    library = parse_liberty(liberty.write_cell(MAJ3, CORNER).read_text())
    timings = timings_by_related(library.get_group("cell", MAJ3).get_group("pin", "X"))
    assert {related: text(timing["timing_sense"]) for related, timing in timings.items()} == \
        {"A": "positive_unate", "B": "positive_unate", "C": "positive_unate"}


@pytest.mark.parametrize("short_arc", [0, 2])
def test_limits_are_the_range_every_arc_covers(short_arc):
    write_states(NOR3)
    write_capacitance(NOR3)
    for number, data in enumerate(STATES[NOR3]["arcs"]):
        slews, loads = grid(NOR3, number)
        if number == short_arc:
            slews[-1], loads[-1] = 1.2, 0.12
        write_arc(NOR3, number, data, index=(slews, loads))
    library = parse_liberty(liberty.write_cell(NOR3, CORNER).read_text())
    output = library.get_group("cell", NOR3).get_group("pin", "Y")
    assert float(output["max_transition"]) == pytest.approx(1.2)
    assert float(output["max_capacitance"]) == pytest.approx(0.12)


def test_opensta_reads_each_cell_library(tmp_path):
    paths = []
    for cell in (CLKINV, NOR3):
        prepare(cell)
        paths.append(liberty.write_cell(cell, CORNER))
    for cell, path in zip((CLKINV, NOR3), paths):
        assert sta_cells(path, tmp_path) == [cell]


# arcs that miss or fail, and missing inputs

@pytest.mark.parametrize("status", ["miss", "fail"])
def test_cell_with_a_bad_arc_is_not_written(status):
    prepare(NOR3)
    assert liberty.write_cell(NOR3, CORNER).is_file()
    worst = {"cell": [3, 4], "table": "cell_fall", "slew": 0.2, "load": 0.006, "table_value": 0.1021,
             "simulated": 0.0987, "error": 0.0034, "error_pct": 3.44}
    bad = STATES[NOR3]["arcs"][1]
    if status == "miss":
        write_arc(NOR3, 1, bad, status="miss", worst_miss=worst, misses=2)
    else:
        write_arc(NOR3, 1, bad, status="fail", reason="2 points failed after 3 doublings of the stop time")

    assert liberty.write_cell(NOR3, CORNER) is None
    assert not liberty.cell_lib_path(CORNER, NOR3).exists()
    report = json.loads(liberty.miss_path(CORNER, NOR3).read_text())
    assert report["cell"] == NOR3
    assert [entry["arc"] for entry in report["arcs"]] == [bad["name"]]
    assert report["arcs"][0]["status"] == status
    if status == "miss":
        assert report["arcs"][0]["worst_miss"] == worst
    else:
        assert "doublings" in report["arcs"][0]["reason"]


def test_miss_report_is_removed_once_the_cell_passes():
    prepare(NOR3)
    write_arc(NOR3, 1, STATES[NOR3]["arcs"][1], status="miss", worst_miss={"error": 0.004})
    assert liberty.write_cell(NOR3, CORNER) is None
    prepare(NOR3)
    assert liberty.write_cell(NOR3, CORNER).is_file()
    assert not liberty.miss_path(CORNER, NOR3).exists()


def test_missing_arc_result_fails():
    prepare(NOR3)
    arc_path(CORNER, NOR3, "B_Y__A0_C0").unlink()
    with pytest.raises(IvageError, match="B_Y__A0_C0"):
        liberty.write_cell(NOR3, CORNER)
    assert not liberty.cell_lib_path(CORNER, NOR3).exists()


def test_missing_capacitance_fails():
    prepare(CLKINV)
    arc_path(CORNER, CLKINV, "capacitance").unlink()
    with pytest.raises(IvageError, match="capacitance"):
        liberty.write_cell(CLKINV, CORNER)
    assert not liberty.cell_lib_path(CORNER, CLKINV).exists()


def test_missing_states_fails():
    prepare(CLKINV)
    states_path(CLKINV).unlink()
    with pytest.raises(IvageError, match="no states"):
        liberty.write_cell(CLKINV, CORNER)


@pytest.mark.parametrize("name", ["A_Y", "capacitance"])
def test_garbled_result_fails_clearly(name):
    prepare(CLKINV)
    arc_path(CORNER, CLKINV, name).write_text('{"cell": "sky130_fd_sc_hd__clkinv_8", "status": ')
    with pytest.raises(IvageError, match=name):
        liberty.write_cell(CLKINV, CORNER)


# merge

def write_both():
    results = {CLKINV: prepare(CLKINV), NOR3: prepare(NOR3)}
    paths = {cell: liberty.write_cell(cell, CORNER) for cell in results}
    return results, paths


def test_merge_keeps_each_grid(tmp_path):
    results, _ = write_both()
    target, left_out = liberty.merge(CORNER)

    assert target == build_dir() / "lib" / f"{CORNER}.lib"
    assert left_out == []
    assert json.loads(target.with_suffix(".left_out.json").read_text()) == []
    library = parse_liberty(target.read_text())
    assert text(library.args[0]) == f"sky130_fd_sc_hd__{CORNER}"
    templates = {text(group.args[0]): (len(group.get_array("index_1").ravel()), len(group.get_array("index_2").ravel()))
                 for group in library.get_groups("lu_table_template")}
    assert templates == {"delay_template_7x7": (7, 7), "delay_template_7x9": (7, 9)}
    assert sorted(text(group.args[0]) for group in library.get_groups("cell")) == [CLKINV, NOR3]
    for cell in (CLKINV, NOR3):
        timings = timings_by_related(library.get_group("cell", cell).get_group("pin", "Y"))
        for data in STATES[cell]["arcs"]:
            timing = timings[data["related"]]
            result = results[cell][data["name"]]
            assert text(timing.get_group("cell_rise").args[0]) == liberty.template_name(result["index_1"],
                                                                                         result["index_2"])
            if data["when"]:
                assert text(timing["when"]) == data["when"]
            else:
                assert timing.get("when") is None
            for name in TABLES:
                assert matches(timing, name, result["index_1"], result["index_2"], result["tables"][name])
    assert sorted(sta_cells(target, tmp_path)) == [CLKINV, NOR3]


def test_merge_of_named_cells():
    write_both()
    _, left_out = liberty.merge(CORNER, ["nor3_4"])
    library = parse_liberty((build_dir() / "lib" / f"{CORNER}.lib").read_text())
    assert [text(group.args[0]) for group in library.get_groups("cell")] == [NOR3]
    assert left_out == []


EDITS = {
    "slew_derate_from_library": ("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.5;"),
    "time_unit": ('time_unit : "1ns";', 'time_unit : "1ps";'),
    "operating_conditions": ("        voltage : 1.6;", "        voltage : 1.65;"),
    "voltage_map": ('voltage_map ("VPB", 1.6);', 'voltage_map ("VPB", 1.65);'),
}


@pytest.mark.parametrize("edited", [CLKINV, NOR3])
@pytest.mark.parametrize("key", sorted(EDITS))
def test_merge_fails_on_headers_that_disagree(key, edited):
    _, paths = write_both()
    old, new = EDITS[key]
    original = paths[edited].read_text()
    assert original.count(old) == 1
    paths[edited].write_text(original.replace(old, new))
    with pytest.raises(IvageError, match=key):
        liberty.merge(CORNER)
    assert not (build_dir() / "lib" / f"{CORNER}.lib").exists()


@pytest.mark.parametrize("key", ["time_unit", "operating_conditions"])
def test_merge_fails_on_a_header_that_disagrees_with_the_corner(key):
    prepare(NOR3)
    path = liberty.write_cell(NOR3, CORNER)
    old, new = EDITS[key]
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(IvageError, match=key):
        liberty.merge(CORNER)


def test_merge_fails_on_a_template_with_two_shapes():
    _, paths = write_both()
    original = paths[NOR3].read_text()
    paths[NOR3].write_text(original.replace("delay_template_7x9", "delay_template_7x7"))
    with pytest.raises(IvageError, match="delay_template_7x7"):
        liberty.merge(CORNER)


def test_merge_leaves_out_a_cell_with_a_miss_report():
    prepare(CLKINV)
    prepare(NOR3)
    write_arc(CLKINV, 0, STATES[CLKINV]["arcs"][0], status="miss", worst_miss={"error": 0.003})
    assert liberty.write_cell(CLKINV, CORNER) is None
    liberty.write_cell(NOR3, CORNER)

    target, left_out = liberty.merge(CORNER)
    assert left_out == [CLKINV]
    assert json.loads(target.with_suffix(".left_out.json").read_text()) == [CLKINV]
    library = parse_liberty(target.read_text())
    assert [text(group.args[0]) for group in library.get_groups("cell")] == [NOR3]


def test_merge_fails_when_every_cell_is_left_out():
    prepare(CLKINV)
    write_arc(CLKINV, 0, STATES[CLKINV]["arcs"][0], status="fail", reason="no settle")
    liberty.write_cell(CLKINV, CORNER)
    with pytest.raises(IvageError, match="left out"):
        liberty.merge(CORNER)


def test_merge_fails_without_cell_libraries():
    (build_dir() / "cells" / CORNER).mkdir(parents=True)
    with pytest.raises(IvageError, match="no per-cell libraries"):
        liberty.merge(CORNER)


def test_merge_fails_on_a_named_cell_without_a_library():
    write_both()
    with pytest.raises(IvageError, match="maj3_1"):
        liberty.merge(CORNER, ["nor3_4", "maj3_1"])


@pytest.mark.parametrize("damage", ["truncated", "junk"])
def test_merge_fails_on_a_garbled_cell_library(damage):
    _, paths = write_both()
    original = paths[NOR3].read_text()
    if damage == "truncated":
        paths[NOR3].write_text(original[:len(original) // 2])
    else:
        paths[NOR3].write_text(original.replace("timing () {", "timing () { ) ;; {", 1))
    with pytest.raises(IvageError, match="nor3_4"):
        liberty.merge(CORNER)
