"""Derate factors for OpenSTA: the choice of each factor, its test at every point, the Tcl that OpenSTA
reads, the hand calculation of the factors from the two Liberty tables, and the playback."""
import re

import pytest

from ivage import derate, playback, sta
from ivage.checks import derate as check
from ivage.corner import parse
from ivage.errors import IvageError
from ivage.kit import build_dir
from test_derate import CLKINV, FRESH, NOR3, SHIFTS, write_library, write_stress
# the derate tests' autouse fixture, which writes the States files of clkinv_8 and nor3_4
from test_derate import build  # noqa: F401

# aged corners of these tests: rise delays 4 ps slower and fall delays unchanged at one year; no change
# at three years
ONE_YEAR = "tt_025C_1v80_nbti_1y_sp50"
THREE_YEARS = "tt_025C_1v80_nbti_3y_sp50"
SHIFTS[ONE_YEAR] = {"rise": 0.004, "fall": 0.0}


def libraries(aged, overrides=None):
    write_library(FRESH)
    write_library(aged, overrides=overrides)
    for cell in (CLKINV, NOR3):
        write_stress(aged, cell)
    data = derate.derate([aged])
    derate.write_reports(data, [aged], plots=False)
    return data


def point(arc, fresh_ps, aged_ps, slew=0.1, load=0.01, grid=True):
    return {"arc": arc, "table": "cell_rise", "slew": slew, "load": load, "fresh_ps": fresh_ps, "aged_ps": aged_ps,
            "fresh_grid": grid}


# choosing and testing a factor

@pytest.mark.parametrize("sense, rise, fall", [("positive_unate", "rise", "fall"), ("negative_unate", "fall", "rise")])
def test_a_related_edge_drives_the_output_edge_of_its_sense(sense, rise, fall):
    assert derate.output_edge("rise", sense) == rise and derate.output_edge("fall", sense) == fall


def test_a_sense_that_is_not_unate_fails():
    with pytest.raises(IvageError, match="non_unate"):
        derate.output_edge("rise", "non_unate")


def test_written_factors_round_away_from_the_unsafe_side():
    assert derate.written(1.1234561, "late") == pytest.approx(1.123457)
    assert derate.written(1.1234569, "early") == pytest.approx(1.123456)
    assert derate.written(1.25, "late") == 1.25 and derate.written(1.25, "early") == 1.25


@pytest.mark.parametrize("aged_ps, status", [(10.999, "bounds"), (11.001, "refused")])
def test_late_factor_just_inside_and_just_past_its_bound_below_twenty_picoseconds(aged_ps, status):
    points = [point("A_Y", 40.0, 44.0), point("A_Y", 50.0, 50.0), point("A_Y", 10.0, aged_ps, slew=1.5)]
    row = derate.edge_factor(FRESH, CLKINV, "rise", "late", points)
    assert row["factor"] == pytest.approx(1.1) and row["slew"] == 0.1
    assert row["status"] == status and row["below_floor_points"] == 1
    assert row["below_floor_margin_ps"] == pytest.approx(11.0 - aged_ps)
    if status == "refused":
        assert row["worst_slew"] == 1.5 and "faster than the aged 11.001 ps" in row["reason"]


@pytest.mark.parametrize("aged_ps, status", [(9.001, "bounds"), (8.999, "refused")])
def test_early_factor_just_inside_and_just_past_its_bound_below_twenty_picoseconds(aged_ps, status):
    points = [point("A_Y", 40.0, 36.0), point("A_Y", 50.0, 50.0), point("A_Y", 10.0, aged_ps, slew=1.5)]
    row = derate.edge_factor(FRESH, CLKINV, "rise", "early", points)
    assert row["factor"] == pytest.approx(0.9)
    assert row["status"] == status and row["below_floor_margin_ps"] == pytest.approx(aged_ps - 9.0)
    if status == "refused":
        assert "slower than the aged 8.999 ps" in row["reason"]


@pytest.mark.parametrize("order", ["first", "last"])
def test_unequal_arcs_give_the_largest_and_the_smallest_ratio_in_either_order(order):
    points = [point("A_Y__B0_C0", 40.0, 44.0), point("B_Y__A0_C0", 40.0, 48.0)]
    if order == "last":
        points.reverse()
    late = derate.edge_factor(FRESH, NOR3, "rise", "late", points)
    early = derate.edge_factor(FRESH, NOR3, "rise", "early", points)
    assert late["arc"] == "B_Y__A0_C0" and late["factor"] == pytest.approx(1.2)
    assert early["arc"] == "A_Y__B0_C0" and early["factor"] == pytest.approx(1.1)
    assert late["median_ratio"] == pytest.approx(1.15) and early["status"] == "bounds"


def test_a_factor_that_is_not_positive_is_refused():
    # the aged delay turns negative where the fresh one is 25 ps, and every other point lies above it
    points = [point("A_Y", 25.0, -1.0), point("A_Y", 5.0, 100.0, slew=1.5)]
    row = derate.edge_factor(FRESH, CLKINV, "rise", "early", points)
    assert row["status"] == "refused" and row["factor"] == pytest.approx(-0.04)
    assert "-0.040000 at A_Y cell_rise, slew 0.1, load 0.01, is not positive" in row["reason"]


@pytest.mark.parametrize("aged_ps, status", [(80.0, "bounds"), (80.00004, "refused")])
def test_a_factor_just_past_where_opensta_warns_is_refused(aged_ps, status):
    points = [point("A_Y", 40.0, aged_ps), point("A_Y", 50.0, 60.0)]
    row = derate.edge_factor(FRESH, CLKINV, "fall", "late", points)
    assert row["status"] == status
    if status == "refused":
        assert row["factor"] == pytest.approx(2.000001) and "greater than 2, where OpenSTA warns" in row["reason"]


def test_a_factor_of_two_reads_in_opensta_with_no_warning_and_one_just_past_does_not(tmp_path):
    libraries(THREE_YEARS)
    verilog, sdc = one_instance(tmp_path, CLKINV, ["A", "Y"])
    fresh = build_dir() / "lib" / f"{FRESH}.lib"
    for factor, fails in (("2.000000", False), ("2.000001", True)):
        tcl = tmp_path / f"derate_{factor}.tcl"
        tcl.write_text(f"set_timing_derate -late -cell_delay -rise {factor} "
                       f"[get_lib_cells sky130_fd_sc_hd__{FRESH}/{CLKINV}]\n")
        if fails:
            with pytest.raises(sta.StaError, match="derating factor greater than 2.0"):
                sta.run("case/two", fresh, verilog, "top", sdc, [("max", "rise", "A", "Y")], derate=tcl)
        else:
            sta.run("case/two", fresh, verilog, "top", sdc, [("max", "rise", "A", "Y")], derate=tcl)


def test_a_cell_with_no_qualifying_point_is_refused():
    points = [point("A_Y", 19.999, 21.0), point("A_Y", 5.0, 6.0, slew=1.5)]
    row = derate.edge_factor(FRESH, CLKINV, "fall", "late", points)
    assert row["status"] == "refused" and row["factor"] is None
    assert row["reason"] == "no point with a fresh delay of at least 20 ps"


def test_points_the_aged_refinement_adds_are_tested_against_the_interpolated_fresh_delay():
    # a fresh table whose corners all differ, and an aged one with a row inside the first slew interval,
    # a row in the last one and a column in the last (only) load interval
    fresh = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.001, 0.1], "values": [[0.01, 0.02], [0.03, 0.06], [0.2, 0.5]]}
    aged = {"index_1": [0.01, 0.05, 0.1, 0.8, 1.5], "index_2": [0.001, 0.05, 0.1],
            "values": [[0.011, 0.015, 0.022], [0.03, 0.04, 0.05], [0.033, 0.05, 0.066], [0.1, 0.2, 0.3],
                       [0.22, 0.4, 0.55]]}
    tables = [{"arc": "A_Y", "sense": "negative_unate", "fresh": {"fall": fresh}, "aged": {"fall": aged},
               "scale_ps": 1000.0}]
    points = derate.edge_points(tables, "rise")
    assert len(points) == 15 and all(item["table"] == "cell_fall" for item in points)
    at = {(item["slew"], item["load"]): item for item in points}
    assert at[(0.1, 0.1)]["fresh_grid"] and at[(0.1, 0.1)]["fresh_ps"] == pytest.approx(60.0)
    # off the grid in slew only: 0.05 lies 4/9 of the way from 0.01 to 0.1
    assert not at[(0.05, 0.001)]["fresh_grid"]
    assert at[(0.05, 0.001)]["fresh_ps"] == pytest.approx(10.0 + 20.0 * 4 / 9)
    # off the grid in both axes, in the last slew interval and the last load interval
    u, v = (0.8 - 0.1) / 1.4, (0.05 - 0.001) / 0.099
    expected = (1 - u) * (1 - v) * 30.0 + u * (1 - v) * 200.0 + (1 - u) * v * 60.0 + u * v * 500.0
    assert at[(0.8, 0.05)]["fresh_ps"] == pytest.approx(expected)
    assert at[(0.8, 0.05)]["aged_ps"] == pytest.approx(200.0)


# the Tcl in OpenSTA

def one_instance(folder, cell, pins):
    inputs = [pin for pin in pins if pin != "Y"]
    ports = ", ".join([f"input {pin}" for pin in inputs] + ["output Y"])
    connections = ", ".join(f".{pin}({pin})" for pin in pins)
    (folder / "design.v").write_text(f"module top ({ports});\n  {cell} u0 ({connections});\nendmodule\n")
    sdc = [f"set_case_analysis 0 [get_ports {pin}]" for pin in inputs[1:]]
    (folder / "design.sdc").write_text("\n".join(sdc + ["set_input_transition 0.1 [get_ports A]",
                                                          "set_load 0.01 [get_ports Y]"]) + "\n")
    return folder / "design.v", folder / "design.sdc"


def refusing_override():
    # nor3_4 A to Y: an aged fall delay of 10 ps where the fresh one is 16.26 ps, which no early factor
    # taken from 20 ps up bounds
    return {"A_Y__B0_C0": {("cell_fall", 0, 0): 0.010}}


def test_opensta_reads_the_tcl_and_stops_on_a_cell_that_no_factor_bounds(tmp_path):
    data = libraries(THREE_YEARS, overrides=refusing_override())
    refused = derate.refused_cells(data["factors"])
    assert list(refused) == [NOR3]
    tcl = derate.tcl_path(THREE_YEARS)
    fresh = build_dir() / "lib" / f"{FRESH}.lib"
    verilog, sdc = one_instance(tmp_path, CLKINV, ["A", "Y"])
    # with the fresh library and no change, the derate is 1 and the delay is the fresh table's
    found, = sta.run("case/clkinv", fresh, verilog, "top", sdc, [("max", "rise", "A", "Y")], derate=tcl)
    assert found["arrival"] == pytest.approx(0.8 * (0.02 + 0.03 + 0.03 + 0.005) - 0.01, abs=2e-6)
    verilog, sdc = one_instance(tmp_path, NOR3, ["A", "B", "C", "Y"])
    with pytest.raises(sta.StaError, match=f"no factor bounds {NOR3}, which the design uses: early factor for a "
                                           f"rise edge"):
        sta.run("case/nor3", fresh, verilog, "top", sdc, [("max", "rise", "A", "Y")], derate=tcl)


def test_opensta_warning_on_a_missing_port_fails(tmp_path):
    libraries(THREE_YEARS)
    verilog, sdc = one_instance(tmp_path, CLKINV, ["A", "Y"])
    with pytest.raises(sta.StaError, match="errors or warnings"):
        sta.run("case/port", build_dir() / "lib" / f"{FRESH}.lib", verilog, "top", sdc, [("max", "rise", "A", "Z")])


def test_a_path_opensta_does_not_find_fails(tmp_path):
    libraries(THREE_YEARS)
    verilog, sdc = one_instance(tmp_path, NOR3, ["A", "B", "C", "Y"])
    # B is held at 0 by the case analysis, so no path starts there
    with pytest.raises(sta.PathNotFound):
        sta.run("case/held", build_dir() / "lib" / f"{FRESH}.lib", verilog, "top", sdc, [("max", "rise", "B", "Y")])


def test_a_cell_missing_from_the_aged_library_is_refused():
    rows = derate.corner_factors(ONE_YEAR, [CLKINV], [])
    assert {row["status"] for row in rows} == {"refused"} and len(rows) == 4
    assert "does not hold it" in rows[0]["reason"]


# the hand calculation of the factors from the two Liberty tables

def test_factors_match_the_two_tables_at_the_points_that_set_them():
    libraries(ONE_YEAR)
    lines, failures = check.factor_lines(parse(ONE_YEAR))
    assert failures == []
    # clkinv_8 is inverting: a rising A drives cell_fall, unchanged at one year, and a falling A drives
    # cell_rise, 4 ps slower; the late factor of a falling A is set where the fresh rise delay is least
    late_fall = next(line for line in lines if "late factor for a fall related edge" in line)
    assert "in cell_rise of A_Y at slew 0.01, load 0.001" in late_fall
    smallest = (0.02 + 0.003 + 0.003 + 0.00005) * 1000
    assert f"{(smallest + 4) / smallest:.6f}" in late_fall
    late_rise = next(line for line in lines if "late factor for a rise related edge" in line)
    assert "1.000000 in the Tcl" in late_rise and "cell_fall" in late_rise


def edit_tcl(change):
    path = derate.tcl_path(ONE_YEAR)
    path.write_text(change(path.read_text()))


def factor_line(text, bound, edge):
    return re.search(rf"^set_timing_derate -{bound} -cell_delay -{edge} (\S+) \[get_lib_cells \S+/{CLKINV}\]$",
                     text, re.M)


def test_a_doubled_factor_fails_the_hand_calculation():
    libraries(ONE_YEAR)

    def double(text):
        found = factor_line(text, "late", "fall")
        return text.replace(found.group(0), found.group(0).replace(found.group(1), f"{2 * float(found.group(1)):.6f}"))
    edit_tcl(double)
    _, failures = check.factor_lines(parse(ONE_YEAR))
    assert any("late fall factor" in failure and "from the two tables" in failure for failure in failures)


def test_swapped_rise_and_fall_fail_the_hand_calculation():
    libraries(ONE_YEAR)
    edit_tcl(lambda text: text.replace(" -rise ", " -swap ").replace(" -fall ", " -rise ").replace(" -swap ", " -fall "))
    _, failures = check.factor_lines(parse(ONE_YEAR))
    assert any("late rise factor" in failure for failure in failures)
    assert any("late fall factor" in failure for failure in failures)


@pytest.mark.parametrize("offset, message", [(0.9e-6, None), (1.1e-6, "from the two tables"),
                                             (-0.5e-6, "unsafe side")])
def test_a_late_factor_just_inside_and_just_past_its_tolerance(offset, message):
    libraries(ONE_YEAR)
    smallest = (0.02 + 0.003 + 0.003 + 0.00005) * 1000
    ratio = (smallest + 4) / smallest

    def shift(text):
        found = factor_line(text, "late", "fall")
        return text.replace(found.group(0), found.group(0).replace(found.group(1), f"{ratio + offset:.9f}"))
    edit_tcl(shift)
    _, failures = check.factor_lines(parse(ONE_YEAR))
    if message is None:
        assert failures == []
    else:
        assert any(message in failure for failure in failures)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "no derate Tcl"),
    (lambda path: path.write_text(path.read_text().replace("-cell_delay -rise", "-cell_delay -rise -clock")),
     "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("__tt_025C_1v80/", "__tt_100C_1v80/")), "not the fresh"),
    (lambda path: path.write_text("# nothing\n"), "sets no derate"),
    (lambda path: path.write_text(path.read_text() + path.read_text().splitlines()[-1] + "\n"), "a second")])
def test_a_missing_or_garbled_tcl_fails_the_check(damage, message):
    libraries(ONE_YEAR)
    damage(derate.tcl_path(ONE_YEAR))
    with pytest.raises(IvageError, match=message):
        check.factor_lines(parse(ONE_YEAR))


def test_a_margin_of_rounding_noise_refuses_no_cell():
    # with no change the aged value at a row that the aged refinement added equals the fresh table's
    # bilinear value up to the rounding of the sum
    data = libraries(THREE_YEARS)
    assert derate.refused_cells(data["factors"]) == {}
    rows = [row for row in data["factors"] if row["cell"] == NOR3]
    assert all(abs(row["worst_margin_ps"]) < derate.ROUNDING_PS for row in rows)


def test_the_check_fails_on_a_refused_cell():
    libraries(THREE_YEARS, overrides={"A_Y": {("cell_fall", 0, 0): 0.005}})
    with pytest.raises(IvageError, match="has no factor to recompute"):
        check.factor_lines(parse(THREE_YEARS))


# the playback

@pytest.mark.parametrize("kind, derated, aged, expected", [
    ("max", 100.0, 100.0, True), ("max", 99.999, 100.0, False), ("max", 100.001, 100.0, True),
    ("min", 100.0, 100.0, True), ("min", 100.001, 100.0, False), ("min", 99.999, 100.0, True)])
def test_a_played_back_path_on_either_side_of_the_aged_one(kind, derated, aged, expected):
    assert playback.safe(ONE_YEAR, derated, aged, kind) is expected


def test_a_path_type_that_is_neither_max_nor_min_fails():
    with pytest.raises(IvageError, match="neither max nor min"):
        playback.safe(ONE_YEAR, 1.0, 1.0, "typ")


def test_playback_points_are_the_corners_and_the_geometric_middle():
    table = {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.004, 0.1]}
    assert playback.grid_points(table) == [("smallest", 0.01, 0.001), ("middle", pytest.approx(0.1),
                                                                        pytest.approx(0.01)), ("largest", 1.0, 0.1)]


def test_playback_plays_every_arc_and_names_the_refused_cell():
    libraries(THREE_YEARS, overrides=refusing_override())
    result = playback.play(THREE_YEARS)
    assert result["adder"]["rows"] == [] and "lacks sky130_fd_sc_hd__fa_1" in result["adder"]["message"]
    clkinv, nor3 = result["cells"]
    assert nor3["refused"] and f"no factor bounds {NOR3}" in nor3["message"]
    # one arc, three points, max and min, two edges; no change, so derated equals aged
    assert len(clkinv["rows"]) == 12 and all(row["safe"] for row in clkinv["rows"])
    assert all(row["derated_ps"] == pytest.approx(row["aged_ps"]) for row in clkinv["rows"])
    assert playback.failures(result) == []


def test_playback_catches_factors_written_for_the_output_edge():
    libraries(ONE_YEAR)
    edit_tcl(lambda text: text.replace(" -rise ", " -swap ").replace(" -fall ", " -rise ").replace(" -swap ", " -fall "))
    result = playback.play(ONE_YEAR)
    unsafe = playback.failures(result)
    assert unsafe and {row["bound"] for row in unsafe} == {"late", "early"}
    assert all(row["edge"] == "fall" if row["bound"] == "late" else True for row in unsafe)


def test_playback_without_a_tcl_fails():
    libraries(ONE_YEAR)
    derate.tcl_path(ONE_YEAR).unlink()
    with pytest.raises(IvageError, match="no derate Tcl"):
        playback.play(ONE_YEAR)
