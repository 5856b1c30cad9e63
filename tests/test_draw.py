import argparse
import csv
import json
import random
import re

import pytest

from ivage import age, char, cli, draw, states
from ivage import corner as corners
from ivage.draw import DrawError
from ivage.errors import SimulationError
from ivage.kit import Kit, build_dir
from ivage.refine import TABLES
from ivage.spice import Session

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

def surface_table(arc_name, name, scale):
    return {"index_1": SLEWS, "index_2": LOADS,
            "values": [[scale * surface(arc_name, name, slew, load) for load in LOADS] for slew in SLEWS]}


def table_text(name, table):
    rows = ", ".join('"' + ", ".join(f"{value:.9g}" for value in row) + '"' for row in table["values"])
    return (f'                {name} ("delay_template_5x5") {{\n'
            f'                    index_1 ("{", ".join(str(slew) for slew in table["index_1"])}");\n'
            f'                    index_2 ("{", ".join(str(load) for load in table["index_2"])}");\n'
            f'                    values ({rows});\n'
            f'                }}\n')


def timing_text(arc_data, scale, tables):
    when = f'                when : "{arc_data["when"]}";\n' if arc_data["when"] else ""
    found = tables(arc_data) if tables else {name: surface_table(arc_data["name"], name, scale) for name in TABLES}
    body = "".join(table_text(name, found[name]) for name in TABLES)
    return (f'            timing () {{\n'
            f'                related_pin : "{arc_data["related"]}";\n'
            f'                timing_sense : negative_unate;\n{when}{body}'
            f'            }}\n')


def cell_text(cell, scale, tables):
    inputs = "".join(f'        pin ("{pin}") {{\n            direction : input;\n        }}\n'
                     for pin in STATES[cell]["inputs"])
    timings = "".join(timing_text(arc_data, scale, tables) for arc_data in STATES[cell]["arcs"])
    return (f'    cell ("{cell}") {{\n{inputs}'
            f'        pin ("Y") {{\n            direction : output;\n{timings}        }}\n'
            f'    }}\n')


HEADER = {
    "voltage_unit": '"1V"',
    "input_threshold_pct_rise": "50.0", "input_threshold_pct_fall": "50.0",
    "output_threshold_pct_rise": "50.0", "output_threshold_pct_fall": "50.0",
    "slew_lower_threshold_pct_rise": "20.0", "slew_lower_threshold_pct_fall": "20.0",
    "slew_upper_threshold_pct_rise": "80.0", "slew_upper_threshold_pct_fall": "80.0",
    "slew_derate_from_library": "1.0", "nom_voltage": "1.8", "nom_temperature": "25.0",
}


def library_text(cells=(CLKINV, NOR3), time_unit="1ns", cap_unit='1.0, "pf"', scale=1.0, tables=None, **header):
    """A merged library in the writer's form; `scale` converts ns into the library's time unit, and
    `tables` gives an arc's tables in place of the surface. A header value of None leaves it out."""
    attributes = "".join(f"    {key} : {value};\n" for key, value in dict(HEADER, **header).items() if value is not None)
    body = "".join(cell_text(cell, scale, tables) for cell in cells)
    return (f'library ("case_{CORNER}") {{\n'
            f'    delay_model : "table_lookup";\n'
            f'    time_unit : "{time_unit}";\n'
            f'    capacitive_load_unit ({cap_unit});\n{attributes}{body}}}\n')


def picosecond_library(cells=(CLKINV, NOR3)):
    """The surface library in ps and fF."""
    return library_text(cells=cells, time_unit="1ps", cap_unit='1.0, "ff"', scale=1000.0).replace(
        'index_1 ("0.01, 0.03, 0.1, 0.4, 1.5")', 'index_1 ("10, 30, 100, 400, 1500")').replace(
        'index_2 ("0.0005, 0.002, 0.01, 0.05, 0.2")', 'index_2 ("0.5, 2, 10, 50, 200")')


def write_library(text):
    path = build_dir() / "lib" / f"{CORNER}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# port lines of the extracted netlists
PORTS = {CLKINV: "A VGND VNB VPB VPWR Y", NOR3: "A B C VGND VNB VPB VPWR Y"}


def write_netlist(cell, text, corner_name=CORNER):
    path = age.netlist_path(cell, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_states(cell, data):
    path = states.states_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


@pytest.fixture(autouse=True)
def build(kit_build):
    for cell, data in STATES.items():
        write_states(cell, data)
        write_netlist(cell, f"* {cell}, ports only\n.subckt {cell} {PORTS[cell]}\n.ends\n")
    return kit_build


@pytest.fixture
def simulation(monkeypatch):
    """Fake ngspice: each point answers with the surface in ns and pF, times `error`, in the library's units."""
    seen = []
    tags = []
    settings = {"error": lambda arc_name, table, slew, load: 1.0}

    def simulate(corner, setup, library, points, tag):
        arc_name = setup["arc"]["name"]
        seen.append((arc_name, list(points)))
        tags.append(tag)
        time_scale = library["time"] / 1e-9
        cap_scale = library["cap"] / 1e-12
        return [{table: settings["error"](arc_name, table, slew, load)
                 * surface(arc_name, table, slew * time_scale, load * cap_scale) / time_scale for table in TABLES}
                for slew, load in points]

    monkeypatch.setattr(draw, "simulate", simulate)
    settings["seen"] = seen
    settings["tags"] = tags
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


# Library header

@pytest.mark.parametrize("change, message", [
    ({"slew_derate_from_library": None}, "has no slew_derate_from_library"),
    ({"nom_temperature": None}, "has no nom_temperature"),
    ({"nom_voltage": '"1v8"'}, "nom_voltage '1v8' is not a number"),
    ({"input_threshold_pct_fall": "0.0"}, "input_threshold_pct_fall 0 lies outside 0 to 100"),
    ({"slew_lower_threshold_pct_fall": "80.0"}, "slew_lower_threshold_pct_fall is not below"),
    ({"voltage_unit": '"1kV"'}, "cannot read the voltage_unit '1kV'"),
])
def test_garbled_header_fails_before_any_simulation(simulation, change, message):
    write_library(library_text(**change))
    with pytest.raises(DrawError, match=f"{CORNER}.lib:? {message}"):
        draw.score(1, 1, CORNER)
    assert not simulation["seen"]


# Side levels and ports

def test_side_levels_follow_the_when_literals():
    assert draw.side_levels("!B & CIN", ["A", "B", "CIN"], "A", "case") == {"B": 0, "CIN": 1}
    assert draw.side_levels("", ["A"], "A", "case") == {}


@pytest.mark.parametrize("when, message", [
    ("!B", "when '!B' leaves C unset"),
    ("", "when '' leaves B, C unset"),
    ("B|C", "cannot read when 'B|C'"),
    ("!B&&!C", "cannot read when '!B&&!C'"),
    ("!B&!D", "when '!B&!D' names D, which is not an input of the cell"),
    ("!A&!B&!C", "when '!A&!B&!C' sets the related pin A"),
    ("!B&B&!C", "when '!B&B&!C' sets B twice"),
])
def test_when_that_does_not_set_every_side_input_fails(when, message):
    with pytest.raises(DrawError, match=f"case: {re.escape(message)}"):
        draw.side_levels(when, ["A", "B", "C"], "A", "case")


@pytest.mark.parametrize("when, message", [
    ("!B", "when '!B' leaves C unset"),
    ("B|C", "cannot read when 'B|C'"),
    ("!B&!D", "when '!B&!D' names D, which is not an input of the cell"),
])
def test_library_when_that_does_not_fit_fails_before_any_simulation(simulation, when, message):
    arcs = [dict(STATES[NOR3]["arcs"][0], when=when)] + STATES[NOR3]["arcs"][1:]
    write_states(NOR3, dict(STATES[NOR3], arcs=arcs))
    write_library(library_text(cells=(NOR3,)).replace('when : "!B&!C"', f'when : "{when}"'))
    with pytest.raises(DrawError, match=f"{NOR3} arc A_Y__B0_C0: {re.escape(message)}"):
        draw.score(1, 1, CORNER)
    assert not simulation["seen"]


def test_timing_sense_that_is_not_unate_fails(simulation):
    write_library(library_text(cells=(CLKINV,)).replace("timing_sense : negative_unate", "timing_sense : non_unate"))
    with pytest.raises(DrawError, match="timing_sense 'non_unate' is neither positive_unate nor negative_unate"):
        draw.score(1, 1, CORNER)
    assert not simulation["seen"]


@pytest.mark.parametrize("text, message", [
    (None, "no netlist .*sky130_fd_sc_hd__nor3_4.spice"),
    (f".subckt sky130_fd_sc_hd__nor3_2 {PORTS[NOR3]}\n.ends\n", f"nor3_4.spice has no .subckt {NOR3}"),
    (f"* .subckt {NOR3} {PORTS[NOR3]}\n", f"nor3_4.spice has no .subckt {NOR3}"),
    (f".subckt {NOR3} A B C VGND VNB VPB VPWR\n.ends\n", "the .subckt line has no port Y"),
    (f".subckt {NOR3} A B C D VGND VNB VPB VPWR Y\n.ends\n", "port D is not a pin of the cell in the library"),
])
def test_netlist_that_does_not_fit_fails_before_any_simulation(simulation, text, message):
    write_library(library_text())
    path = age.netlist_path(NOR3, CORNER)
    if text is None:
        path.unlink()
    else:
        write_netlist(NOR3, text)
    with pytest.raises(DrawError, match=message):
        draw.score(1, 1, CORNER)
    assert not simulation["seen"]


def test_ports_span_continuation_lines_and_stop_at_parameters():
    path = write_netlist(NOR3, f"* nor3_4\n.SUBCKT {NOR3} A B C\n+ VGND VNB\n  + VPB VPWR Y w=1\n.ends\n")
    assert draw.subckt_ports(path, NOR3) == PORTS[NOR3].split()


def test_side_levels_go_to_their_rails_in_port_order():
    drive = {"related": "A", "output": "X", "outputs": ["X", "COUT"], "positive": True, "levels": {"B": 0, "C": 1}}
    nodes = draw.port_nodes(["A", "B", "C", "COUT", "VGND", "VNB", "VPB", "VPWR", "X"], drive, "case")
    assert [node.format(tag="rise0") for node in nodes] == [
        "in_rise0", "vgnd", "vpwr", "open_cout_rise0", "vgnd", "vgnd", "vpwr", "vpwr", "out_rise0"]


# Draw deck

def nor3_deck(points, arc_index=1, corner_name=CORNER, text=None):
    write_library(text or library_text())
    library = draw.read_library(draw.library_path(CORNER))
    corner = corners.parse(corner_name)
    return draw.deck(library, corner, draw.arc_setup(library, corner, NOR3, STATES[NOR3]["arcs"][arc_index]), points)


def sources(text):
    """PWL fields of each instance's input source."""
    return {match[1]: match[2].split() for match in re.finditer(r"^Vin_(\w+) in_\1 0 pwl\((.*)\)$", text, re.M)}


def test_nor3_deck_ties_the_when_pins_low_and_starts_each_instance_before_its_edge():
    text = nor3_deck([(0.05, 0.01), (0.2, 0.004)])
    lines = text.splitlines()
    assert lines[0] == f"* ivage draw B_Y__A0_C0 of {NOR3} at {CORNER}"
    assert f'.lib "{Kit().models}" tt' in lines
    assert f'.include "{age.netlist_path(NOR3, CORNER).resolve()}"' in lines
    assert "Vpwr vpwr 0 1.8" in lines and ".temp 25" in lines

    # !A&!C on ports A B C VGND VNB VPB VPWR Y, one instance per output edge and point
    for tag in ("rise0", "fall0", "rise1", "fall1"):
        assert f"X{tag} vgnd in_{tag} vgnd vgnd vgnd vpwr vpwr out_{tag} {NOR3}" in lines
    assert "Cload_rise0 out_rise0 0 1.000000e-14" in lines and "Cload_fall1 out_fall1 0 4.000000e-15" in lines

    # negative unate: the rising output's input falls, and every input holds its level from the DC point
    found = sources(text)
    assert found["rise0"] == ["0", "1.8", "2.000000e-11", "1.8", "1.033333e-10", "0"]
    assert found["fall0"] == ["0", "0", "2.000000e-11", "0", "1.033333e-10", "1.8"]
    assert found["rise1"][1] == found["rise1"][3] == "1.8" and found["fall1"][1] == found["fall1"][3] == "0"
    assert " uic" not in text and ".ic" not in text
    assert "meas tran delay_rise0 trig v(in_rise0) val=0.9 fall=1 targ v(out_rise0) val=0.9 rise=1" in lines
    assert "meas tran transition_fall1 trig v(out_fall1) val=1.44 fall=1 targ v(out_fall1) val=0.36 fall=1" in lines
    assert len([line for line in lines if line.startswith('echo "ivage: point=')]) == 2


def test_positive_unate_arc_drives_the_rising_output_with_a_rising_input():
    text = nor3_deck([(0.05, 0.01)], text=library_text().replace("negative_unate", "positive_unate"))
    found = sources(text)
    assert found["rise0"][1::2] == ["0", "0", "1.8"]
    assert found["fall0"][1::2] == ["1.8", "1.8", "0"]


def test_operating_point_comes_from_the_library_and_process_from_the_corner():
    write_netlist(NOR3, f".subckt {NOR3} {PORTS[NOR3]}\n.ends\n", "ss_100C_1v60")
    text = nor3_deck([(0.05, 0.01)], corner_name="ss_100C_1v60",
                     text=library_text(voltage_unit='"1mV"', nom_voltage="1600", nom_temperature="100.0",
                                       slew_lower_threshold_pct_rise="10.0", slew_upper_threshold_pct_rise="90.0"))
    lines = text.splitlines()
    assert "Vpwr vpwr 0 1.6" in lines and ".temp 100" in lines
    assert any(line.startswith(".lib ") and line.endswith(" ss") for line in lines)

    # output thresholds at 10% and 90% of 1.6 V, and the input falls over 0.05 ns / 0.6
    assert "meas tran transition_rise0 trig v(out_rise0) val=0.16 rise=1 targ v(out_rise0) val=1.44 rise=1" in lines
    assert sources(text)["rise0"][4] == "1.033333e-10"


def test_run_ends_after_the_slowest_expected_output_with_steps_under_the_fastest_edge():
    text = nor3_deck([(0.01, 0.0005), (1.5, 0.2)])
    step, stop, _, largest = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()
    slowest = max(surface("B_Y__A0_C0", name, 1.5, 0.2) for name in TABLES) * 1e-9
    assert float(stop) > 2.5e-9 + slowest
    assert float(largest) == float(step) <= 0.01e-9 / 0.6 / 5


def test_library_in_picoseconds_gives_the_same_deck():
    in_ns = nor3_deck([(0.1, 0.01), (0.7, 0.03)])
    in_ps = nor3_deck([(100.0, 10.0), (700.0, 30.0)], text=picosecond_library())
    assert in_ps == in_ns


# Results

def result(index=0, rise_final=1.8, fall_final=0.0):
    return {"point": index, "rise_delay": 31e-12, "rise_transition": 47e-12, "rise_final": rise_final,
            "fall_delay": 53e-12, "fall_transition": 67e-12, "fall_final": fall_final}


def results_library(**header):
    write_library(library_text(**header))
    return draw.read_library(draw.library_path(CORNER))


def test_results_are_read_in_library_units_with_the_derate():
    values = draw.point_values(results_library(slew_derate_from_library="0.5"), [result()], [(0.1, 0.01)], "case")
    assert values == [pytest.approx({"cell_rise": 0.031, "rise_transition": 0.094,
                                     "cell_fall": 0.053, "fall_transition": 0.134})]
    write_library(picosecond_library())
    values = draw.point_values(draw.read_library(draw.library_path(CORNER)), [result()], [(100, 10)], "case")
    assert values[0]["cell_rise"] == pytest.approx(31.0)


@pytest.mark.parametrize("rise_final, fall_final, settled", [
    (1.8 * 0.981, 0.0, True),
    (1.8 * 0.979, 0.0, False),
    (1.8, 1.8 * 0.019, True),
    (1.8, 1.8 * 0.021, False),
])
def test_output_must_end_within_two_percent_of_its_rail(rise_final, fall_final, settled):
    library = results_library()
    records = [result(), result(1, rise_final, fall_final)]
    points = [(0.1, 0.01), (0.25, 0.04)]
    if settled:
        assert len(draw.point_values(library, records, points, "case")) == 2
    else:
        edge = "rise" if rise_final < 1.8 else "fall"
        with pytest.raises(DrawError, match=f"case: point 1 \\(slew 0.25, load 0.04\\): the output of the {edge} edge"):
            draw.point_values(library, records, points, "case")


@pytest.mark.parametrize("records, message", [
    ([result(1), result(0)], "point 0 .*: the result line is of point 1"),
    ([result()], "1 result lines for 2 points"),
    ([result(), {key: value for key, value in result(1).items() if key != "fall_transition"}],
     "point 1 .*: the result line lacks fall_transition"),
])
def test_result_lines_out_of_order_or_short_fail(records, message):
    with pytest.raises(DrawError, match=message):
        draw.point_values(results_library(), records, [(0.1, 0.01), (0.25, 0.04)], "case")


def test_unsettled_output_fails_the_draw_with_no_value(monkeypatch):
    def unsettled(deck, tag, expect=None):
        return [result(index, rise_final=1.7 if index == 1 else 1.8) for index in range(expect)]

    write_library(library_text())
    monkeypatch.setattr(draw, "run", unsettled)
    with pytest.raises(DrawError, match=f"draw/1/{CORNER}/{CLKINV}/A_Y: point 1 \\(slew [0-9.]+, load [0-9.]+\\): "
                                        "the output of the rise edge ended at 1.7 V"):
        draw.main(argparse.Namespace(seed=1, points=2, corner=CORNER, cells=["clkinv_8"]))
    assert not (build_dir() / "draw").exists()


def test_failed_measure_names_its_point(monkeypatch):
    def failed(deck, tag, expect=None):
        raise SimulationError("measure failed, log line 40: Error: measure  delay_fall1  trig(TARG) : out of interval")

    write_library(library_text())
    monkeypatch.setattr(draw, "run", failed)
    with pytest.raises(DrawError, match=f"A_Y: point 1 \\(slew [0-9.]+, load [0-9.]+\\): measure failed"):
        draw.score(1, 2, CORNER, ["clkinv_8"])


# Whole draw with a fake simulation

def test_matching_library_scores_near_zero_on_every_arc(simulation):
    write_library(library_text())
    library, names, rows = draw.score(3, 4, CORNER)
    assert names == [CLKINV, NOR3]
    assert len(rows) == 3 * 4 * len(TABLES)
    assert max(row["share"] for row in rows) < 1e-5
    assert simulation["tags"] == [f"draw/3/{CORNER}/{CLKINV}/A_Y", f"draw/3/{CORNER}/{NOR3}/A_Y__B0_C0",
                                  f"draw/3/{CORNER}/{NOR3}/B_Y__A0_C0"]
    assert all(SLEWS[row["i"]] <= row["slew"] <= SLEWS[row["i"] + 1]
               and LOADS[row["j"]] <= row["load"] <= LOADS[row["j"] + 1] for row in rows)


def test_an_arc_draws_the_same_points_whatever_the_cell_list(simulation):
    write_library(library_text())
    both = draw.score(5, 3, CORNER)[2]
    alone = draw.score(5, 3, CORNER, ["nor3_4"])[2]
    assert [row for row in both if row["cell"] == NOR3] == alone


def test_library_in_picoseconds_is_read_in_its_own_units(simulation):
    # the simulation answers in the library's ps and fF, and the floor is 2 of its units
    write_library(picosecond_library())
    library, _, rows = draw.score(1, 2, CORNER, [CLKINV])
    assert (library["time_unit"], library["cap_unit"]) == ("1ps", "1ff")
    for _, points in simulation["seen"]:
        assert all(10 <= slew <= 1500 and 0.5 <= load <= 200 for slew, load in points)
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


def test_failed_simulation_fails_the_draw(monkeypatch):
    def broken(deck, tag, expect=None):
        raise SimulationError("ngspice exited 1 in build/work/case")

    write_library(library_text())
    monkeypatch.setattr(draw, "run", broken)
    with pytest.raises(DrawError, match=f"draw/1/{CORNER}/{CLKINV}/A_Y: ngspice exited 1"):
        draw.main(argparse.Namespace(seed=1, points=1, corner=CORNER, cells=["clkinv_8"]))
    assert not (build_dir() / "draw").exists()


# Against the product's deck

# the kit grid's smallest slew and load, and two points inside grid cells, in ns and pF
AGREEMENT_POINTS = [(0.01, 0.0005), (0.0377, 0.00612), (0.41, 0.0413)]


def kit_tables(cell, related):
    """The four tables of the kit's own library for the cell's arc from `related`."""
    from liberty.parser import parse_liberty

    text = Kit().liberty(CORNER).read_text()
    start = text.index(f'cell ("{cell}")')
    following = re.compile(r"^\s*cell\s*\(", re.M).search(text, start + 1)
    group = parse_liberty('library ("kit") {\n' + text[start:following.start() if following else None] + "\n}\n")
    for pin in group.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if draw.text(timing["related_pin"]) != related:
                continue
            tables = {}
            for name in TABLES:
                table = timing.get_group(name)
                tables[name] = {"index_1": table.get_array("index_1").ravel().tolist(),
                                "index_2": table.get_array("index_2").ravel().tolist(),
                                "values": table.get_array("values").tolist()}
            return tables
    raise AssertionError(f"the kit library has no {cell} arc from {related}")


@pytest.fixture(scope="module")
def both_decks(nor3_build, tmp_path_factory):
    """nor3_4 A to Y at the agreement points, from the draw's deck and from the product's.

    nor3_4 is as the Extract, States and Age stages write it, with a library of the kit's tables.
    """
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(nor3_build))
        tables = kit_tables(NOR3, "A")
        path = tmp_path_factory.mktemp("agreement") / f"{CORNER}.lib"
        path.write_text(library_text(cells=(NOR3,), tables=lambda arc_data: tables))
        library = draw.read_library(path)
        corner = corners.parse(CORNER)
        arc = {arc["name"]: arc for arc in states.load(NOR3)["arcs"]}["A_Y__B0_C0"]
        ours = draw.simulate(corner, draw.arc_setup(library, corner, NOR3, arc), library, AGREEMENT_POINTS,
                             "test/draw")

        bench, _ = char.arc_bench("nor3_4", CORNER, arc["name"])
        with Session(bench.circuit(), "test/product") as session:
            theirs = bench.simulate(session, AGREEMENT_POINTS)
    return dict(zip(AGREEMENT_POINTS, ours)), theirs


AGREEMENT_CASES = [
    pytest.param(point, name, marks=pytest.mark.xfail(
        strict=True, reason="listed miss draw:deck_agreement, 0.102% apart with the product deck's own options"))
    if (point, name) == ((0.41, 0.0413), "fall_transition") else (point, name)
    for point in AGREEMENT_POINTS for name in TABLES]


@pytest.mark.parametrize("point, name", AGREEMENT_CASES)
def test_draw_deck_agrees_with_the_product_deck_on_nor3_4(both_decks, point, name):
    ours, theirs = both_decks
    assert ours[point][name] == pytest.approx(theirs[point][name], rel=1e-3)
