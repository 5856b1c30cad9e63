"""The fanout cases: their list, constraints, netlists and the report's misses."""
import json
from pathlib import Path

import pytest

from ivage import fanout
from ivage.errors import IvageError

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "map_nor3_inv.lib"

CASE = """[[case]]
design = "inv_into_4"
start = "a"
end = "y"
edge = "rise"
transition = 0.02
"""


def write(tmp_path, text, name="cases.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# the case list

def test_the_project_cases_read():
    cases = fanout.read_cases()
    names = [fanout.case_name(case) for case in cases]
    assert "inv_into_4 rise 20 ps" in names and "nor_into_8 rise 50 ps" in names
    assert all(fanout.design_files(case["design"]) for case in cases)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('edge = "rise"', 'edge = "up"'), "neither rise nor fall"),
    (lambda text: text.replace("transition = 0.02", "transition = 0"), "not a positive number"),
    (lambda text: text.replace("transition = 0.02", "transition = -0.02"), "not a positive number"),
    (lambda text: text.replace("transition = 0.02", "transition = true"), "not a positive number"),
    (lambda text: text.replace('end = "y"\n', ""), "keys"),
    (lambda text: text + 'load = 0.01\n', "keys"),
    (lambda text: text + 'listed = "path:fanout"\n', "keys"),
    (lambda text: text + "\n" + text, "listed twice"),
    (lambda text: text.replace("[[case]]", "[[cases]]"), "not a list of"),
    (lambda text: text.replace('design = "inv_into_4"', 'design = "inv_into_4'), "not a list of"),
])
def test_a_garbled_case_list_fails(tmp_path, change, message):
    with pytest.raises(IvageError, match=message):
        fanout.read_cases(write(tmp_path, change(CASE)))


def test_a_missing_case_list_or_design_fails(tmp_path):
    with pytest.raises(IvageError, match="no fanout case list"):
        fanout.read_cases(tmp_path / "absent.toml")
    with pytest.raises(IvageError, match="no file"):
        fanout.design_files("absent_design")


def test_a_case_adds_its_transition_to_its_design_constraints(tmp_path):
    case = dict(fanout.read_cases(write(tmp_path, CASE))[0], design="nor_into_8", transition=0.05)
    sdc, constraints = fanout.case_constraints(case, tmp_path)
    assert constraints["transitions"] == {"a": 0.05}
    assert constraints["held"] == {"b": 0, "c": 0}
    assert sdc.read_text().splitlines()[-1] == "set_input_transition 0.05 [get_ports a]"


def test_yosys_reads_a_design_into_the_path_deck_form(tmp_path):
    netlist = fanout.read_design(LIBRARY, "inv_into_4", tmp_path)
    assert netlist["ports"] == {"a": "input", "y": "output", "o[0]": "output", "o[1]": "output",
                                "o[2]": "output", "o[3]": "output"}
    pins = {instance["name"]: instance["pins"] for instance in netlist["instances"]}
    assert pins["drive"] == {"A": "a", "Y": "y"}
    assert sorted(pins) == ["drive", "fan0", "fan1", "fan2", "fan3"]
    assert {pins[f"fan{index}"]["Y"] for index in range(4)} == {f"o[{index}]" for index in range(4)}


# the misses

def result(corner, *rows):
    return {"corner": corner, "rows": [{"case": case, "error": error, "stages": stages}
                                       for case, error, stages in rows]}


@pytest.mark.parametrize("error, stages, missed", [
    (0.0999, 1, False), (0.1001, 1, True), (-0.0999, 1, False), (-0.1001, 1, True),
    (0.0999, 4, False), (0.1001, 4, True), (-0.1499, 4, False), (-0.1501, 4, True)])
def test_a_case_just_past_its_bound_misses(error, stages, missed):
    found = fanout.misses([result("tt", ("a case", error, stages))])
    assert bool(found) is missed


def test_a_case_that_misses_at_one_corner_is_a_miss_in_either_order():
    results = [result("tt", ("chain rise 50 ps", -0.17, 4)), result("aged", ("chain rise 50 ps", -0.12, 4))]
    assert fanout.misses(results) == ["tt chain rise 50 ps: -17.00%, beyond 15%"]
    assert fanout.misses(results[::-1]) == ["tt chain rise 50 ps: -17.00%, beyond 15%"]


def test_a_missing_or_garbled_result_fails(kit_build):
    with pytest.raises(IvageError, match="no fanout result"):
        fanout.read_result("tt_025C_1v80")
    path = fanout.result_path("tt_025C_1v80")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"rows": [{"case": "inv_into_4 rise 20 ps", "edge": "rise", "end_edge": "fall",
                                          "sta_ps": 83.0, "spice_ps": 73.0, "error": 0.137}]}))
    with pytest.raises(IvageError, match="a row lacks stages"):
        fanout.read_result("tt_025C_1v80")
    path.write_text("{")
    with pytest.raises(IvageError, match="cannot read"):
        fanout.read_result("tt_025C_1v80")
    path.write_text(json.dumps({"rows": []}))
    with pytest.raises(IvageError, match="holds no case"):
        fanout.read_result("tt_025C_1v80")
