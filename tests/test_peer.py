"""The CharLib peer comparison: arc matching, CharLib's output, gaps, the worst pick, and the driver's readers."""
import json
import shutil
from pathlib import Path

import pytest

from ivage import peer
from ivage.draw import read_library
from ivage.peer_charlib import PeerRunError, read_measures, vector

CASES = Path(__file__).parent / "cases" / "peer"
CELL = "peer_case_x"


def job(k):
    return json.loads((CASES / f"job_k{k}.json").read_text())


@pytest.fixture
def peer_build(tmp_path, monkeypatch):
    """A build folder holding the case's jobs and CharLib's libraries of them."""
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))

    def place(ks):
        for k in ks:
            name = job(k)["name"]
            peer.job_path(name).parent.mkdir(parents=True, exist_ok=True)
            peer.charlib_path(name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / f"job_k{k}.json", peer.job_path(name))
            shutil.copy(CASES / f"charlib_k{k}.lib", peer.charlib_path(name))
        return {"cells": [CELL], "subgrid": None, "jobs": [job(k)["name"] for k in ks], "left_out": []}

    return place


def ours():
    return read_library(CASES / "ours.lib")


# Arcs matched by pin, side state and edge

def test_arcs_match_by_pin_and_side_state(peer_build):
    rows, only_ours, only_charlib, not_held = peer.compare(peer_build([0, 1]), ours())
    matched = {(row["related"], row["side"]) for row in rows}
    assert matched == {("A", "B=0"), ("A", "B=1"), ("B", "A=1")}
    assert only_charlib == [(CELL, "Y", "B", "A=0")]
    assert only_ours == []
    assert not_held == 0
    # A with B high is taken from job k1 and our `when: "B"` group, never from B low
    row = next(r for r in rows if r["related"] == "A" and r["side"] == "B=1" and r["table"] == "cell_fall"
               and r["load_pf"] == 0.001)
    assert (row["ours_ns"], row["charlib_ns"]) == (0.041, 0.041)


def test_edges_are_not_swapped(peer_build):
    rows, *_ = peer.compare(peer_build([0]), ours())
    by_table = {row["table"]: row for row in rows if row["related"] == "A" and row["load_pf"] == 0.001}
    assert by_table["cell_rise"]["ours_ns"] == 0.020 and by_table["cell_rise"]["charlib_ns"] == 0.019
    assert by_table["cell_fall"]["ours_ns"] == 0.021 and by_table["cell_fall"]["charlib_ns"] == 0.0214
    assert by_table["fall_transition"]["charlib_ns"] == 0.011


def test_missing_and_extra_arcs_are_reported_and_not_compared(peer_build):
    rows, only_ours, only_charlib, _ = peer.compare(peer_build([0]), ours())
    assert sorted(only_ours) == [(CELL, "Y", "A", "B=1"), (CELL, "Y", "B", "A=1")]
    assert only_charlib == [(CELL, "Y", "B", "A=0")]
    assert {(row["related"], row["side"]) for row in rows} == {("A", "B=0")}


def test_a_cell_missing_from_our_library_lists_every_charlib_arc(peer_build):
    library = ours()
    library["cells"] = {}
    rows, only_ours, only_charlib, _ = peer.compare(peer_build([0, 1]), library)
    assert rows == [] and only_ours == []
    assert sorted(only_charlib) == [(CELL, "Y", "A", "B=0"), (CELL, "Y", "A", "B=1"), (CELL, "Y", "B", "A=0"),
                                    (CELL, "Y", "B", "A=1")]


# One gap against a hand calculation from the two tables

def test_one_gap_against_hand_calculation(peer_build):
    rows, *_ = peer.compare(peer_build([0]), ours())
    row = next(r for r in rows if r["related"] == "A" and r["table"] == "cell_rise" and r["load_pf"] == 0.001)
    # ours.lib A when !B, cell_rise at (0.01 ns, 0.001 pF): 0.020 ns; charlib_k0.lib A: 0.019 ns
    assert row["gap"] == pytest.approx((0.020 - 0.019) / 0.019, rel=1e-9)
    assert row["gap"] == pytest.approx(0.0526316, rel=1e-6)
    # 5.3% but only 1 ps apart: within the 2 ps floor
    assert not row["disagrees"]


def test_a_disagreeing_point_is_found(peer_build):
    rows, *_ = peer.compare(peer_build([0, 1]), ours())
    found = [(r["related"], r["side"], r["table"], r["load_pf"]) for r in rows if r["disagrees"]]
    # job k1 A cell_rise at 0.01 pF: ours 0.080 ns, CharLib 0.070 ns
    assert found == [("A", "B=1", "cell_rise", 0.01)]


# Limits of a disagreement: 5% and 2 ps, each just past

def test_disagreement_needs_both_bounds():
    assert peer.disagrees(0.1051, 0.1)          # 5.1% and 5.1 ps
    assert not peer.disagrees(0.1049, 0.1)      # 4.9%
    assert not peer.disagrees(0.0211, 0.0200)   # 5.5% but 1.1 ps
    assert peer.disagrees(0.0421, 0.0400)       # 5.25% and 2.1 ps
    assert peer.disagrees(0.0379, 0.0400)       # 5.25% and 2.1 ps below


def test_gap_refuses_a_charlib_value_that_is_not_positive():
    with pytest.raises(peer.PeerError):
        peer.gap(0.01, 0.0)
    with pytest.raises(peer.PeerError):
        peer.gap(0.01, -0.01)


# The worst gap, unequal values in both orders

def test_worst_gap_in_both_orders():
    small, large = {"gap": 0.01}, {"gap": -0.03}
    assert peer.worst([small, large]) is large
    assert peer.worst([large, small]) is large
    up, down = {"gap": 0.02}, {"gap": -0.019}
    assert peer.worst([up, down]) is up
    assert peer.worst([down, up]) is up
    with pytest.raises(peer.PeerError):
        peer.worst([])


def test_summaries_take_median_and_worst_per_cell_and_table(peer_build):
    rows, *_ = peer.compare(peer_build([0, 1]), ours())
    found = {summary["table"]: summary for summary in peer.summaries(rows)}
    assert found["cell_rise"]["worst"]["gap"] == pytest.approx((0.080 - 0.070) / 0.070)
    assert found["cell_rise"]["disagree"] == 1
    assert found["cell_rise"]["points"] == 6


def test_probe_points_take_the_worst_of_each_table():
    rows = [{"cell": "c", "table": "cell_rise", "gap": 0.06, "disagrees": True},
            {"cell": "c", "table": "cell_rise", "gap": -0.2, "disagrees": True},
            {"cell": "c", "table": "cell_rise", "gap": 0.9, "disagrees": False},
            {"cell": "c", "table": "cell_fall", "gap": 0.049, "disagrees": False}]
    # a disagreeing point goes first, even where a point within 2 ps has a larger gap
    assert peer.probe_points(rows) == [rows[1]]
    assert peer.probe_points(list(reversed(rows))) == [rows[1]]


def test_probe_points_take_the_largest_gap_past_five_percent_where_none_disagrees():
    rows = [{"cell": "c", "table": "fall_transition", "gap": -0.11, "disagrees": False},
            {"cell": "c", "table": "fall_transition", "gap": 0.051, "disagrees": False},
            {"cell": "c", "table": "cell_fall", "gap": 0.049, "disagrees": False}]
    assert peer.probe_points(rows) == [rows[0]]
    assert peer.probe_points(list(reversed(rows))) == [rows[0]]
    assert peer.probe_points([rows[1]]) == [rows[1]]
    assert peer.probe_points([rows[2]]) == []


def test_moved_names_the_deck_that_changes_in_both_orders():
    assert peer.moved(0.0114, 0.0114, 0.0121, 0.0114).startswith("CharLib")
    assert peer.moved(0.0121, 0.0114, 0.0114, 0.0114).startswith("ivage")
    assert peer.moved(0.0114, 0.01141, 0.0121, 0.01211).startswith("neither")


# CharLib's output: missing or garbled fails

def test_charlib_library_reads_in_ns():
    tables = peer.read_charlib(CASES / "charlib_k0.lib", job(0))
    assert tables["A"]["cell_rise"] == [[0.019, 0.061]]
    assert set(tables) == {"A", "B"}


def test_missing_charlib_library_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="wrote no library"):
        peer.read_charlib(tmp_path / "none.lib", job(0))


@pytest.mark.parametrize("old, new, message", [
    ('"0.019000, 0.061000"', '"0.019000, abc"', "not a number"),
    ('"0.019000, 0.061000"', '"0.019000"', "values are not"),
    ('index_2 ("0.001, 0.01")', 'index_2 ("0.001, 0.02")', "index_2"),
    ('index_1 ("0.0166667")', 'index_1 ("0.01")', "index_1"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ('capacitive_load_unit : "1pF"', 'capacitive_load_unit : "1fF"', "capacitive_load_unit"),
    ('related_pin : "B"', 'related_pin : "C"', "did not drive"),
    ("cell (PEER_CASE_X)", "cell (OTHER)", "cells named"),
    ("library (ivage_peer) {", "library (ivage_peer) {{", "cannot read"),
])
def test_garbled_charlib_library_fails(tmp_path, old, new, message):
    text = (CASES / "charlib_k0.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(peer.PeerError, match=message):
        peer.read_charlib(path, job(0))


def test_a_pin_charlib_did_not_time_fails(tmp_path):
    text = (CASES / "charlib_k0.lib").read_text()
    start = text.index('      timing () {\n        related_pin : "B"')
    end = text.index("    }\n  }\n}")
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(peer.PeerError, match="no timing of Y from B"):
        peer.read_charlib(path, job(0))


def test_missing_run_record_fails(peer_build):
    with pytest.raises(peer.PeerError, match="no peer run"):
        peer.cost(peer_build([0]))


# What CharLib is given

def test_function_in_charlib_syntax():
    assert peer.charlib_function("!A&!B&!C") == "(!A)&(!B)&(!C)"
    assert peer.charlib_function("(!A0&!S) | (!A1&S)") == "((!A0)&(!S))|((!A1)&S)"
    assert peer.charlib_function("(A&B) | (A&CIN)") == "(A&B)|(A&CIN)"


def test_thresholds_and_ramp_from_the_header():
    header = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}
    assert peer.thresholds(header) == {"low": 0.2, "high": 0.8, "low_to_high": 0.5, "high_to_low": 0.5}
    assert peer.ramp_per_slew(header) == pytest.approx(1 / 0.6)
    assert peer.ramp_per_slew(dict(header, slew_derate_from_library=0.5)) == pytest.approx(0.5 / 0.6)
    with pytest.raises(peer.PeerError, match="delay thresholds differ"):
        peer.thresholds(dict(header, output_threshold_pct_rise=40.0))
    with pytest.raises(peer.PeerError, match="slew thresholds differ"):
        peer.thresholds(dict(header, slew_lower_threshold_pct_fall=30.0))


def arc(name, related, side, output="Y"):
    return {"name": name, "related": related, "output": output, "side": side, "sense": "negative_unate"}


def test_side_groups_take_the_kth_state_of_each_pin():
    states = {"cell": "c", "arcs": [arc("A_Y__B1", "A", {"B": 1}), arc("A_Y__B0", "A", {"B": 0}),
                                    arc("B_Y__A0", "B", {"A": 0}), arc("B_Y__A1", "B", {"A": 1})]}
    groups = peer.side_groups(states, "Y")
    assert [{pin: a["name"] for pin, a in group.items()} for group in groups] == [
        {"A": "A_Y__B0", "B": "B_Y__A0"}, {"A": "A_Y__B1", "B": "B_Y__A1"}]


def test_side_groups_refuse_unequal_counts():
    states = {"cell": "c", "arcs": [arc("A_Y__B1", "A", {"B": 1}), arc("A_Y__B0", "A", {"B": 0}),
                                    arc("B_Y__A0", "B", {"A": 0})]}
    with pytest.raises(peer.PeerError, match="unequal counts"):
        peer.side_groups(states, "Y")
    with pytest.raises(peer.PeerError, match="no arc"):
        peer.side_groups(states, "Z")


@pytest.mark.parametrize("when", ["B|A", "!!B", "A", "C", ""])
def test_a_when_our_reader_cannot_take_fails(tmp_path, when):
    text = (CASES / "ours.lib").read_text()
    path = tmp_path / "ours.lib"
    path.write_text(text.replace('when : "!B";', f'when : "{when}";', 1))
    with pytest.raises(peer.PeerError, match="when"):
        peer.our_arcs(read_library(path), CELL)


def test_subgrid_reads_and_refuses_garble():
    assert peer.parse_subgrid("0,6:0,6") == ([0, 6], [0, 6])
    for garbled in ("0,6", "a:0", "0:-1", ":0"):
        with pytest.raises(peer.PeerError):
            peer.parse_subgrid(garbled)


def test_wrapper_ties_the_bodies(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* x\n.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y\n.ends\n")
    text = peer.wrapper_text("sky130_fd_sc_hd__clkinv_8", netlist)
    assert ".subckt SKY130_FD_SC_HD__CLKINV_8_PEER A Y VPWR VGND" in text
    assert "X0 A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__clkinv_8" in text
    # CharLib takes the first line naming the cell and SUBCKT as the cell's definition
    first = next(line for line in text.splitlines()
                 if "SKY130_FD_SC_HD__CLKINV_8" in line.upper() and "SUBCKT" in line.upper())
    assert first.startswith(".subckt SKY130_FD_SC_HD__CLKINV_8_PEER")
    netlist.write_text("* x\n.subckt sky130_fd_sc_hd__clkinv_8 A VGND VPWR Y\n.ends\n")
    with pytest.raises(peer.PeerError, match="no port VPB, VNB"):
        peer.wrapper_text("sky130_fd_sc_hd__clkinv_8", netlist)


# The driver's readers, which run without CharLib

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 25.000000

 Measurements for Transient Analysis

prop_in_out         =  1.895483e-11 targ=  3.562213e-11 trig=  1.666670e-11
trans_out           =  1.214246e-11 targ=  3.985398e-11 trig=  2.771152e-11
"""


def test_read_measures_from_the_log():
    assert read_measures(LOG, ["prop_in_out", "trans_out"]) == {"prop_in_out": 1.895483e-11, "trans_out": 1.214246e-11}


def test_read_measures_fails_on_a_missing_header_value_or_a_failed_measure():
    with pytest.raises(PeerRunError, match="no measurements"):
        read_measures("nothing here\n", ["prop_in_out"])
    with pytest.raises(PeerRunError, match="no value for measure trans_out"):
        read_measures(LOG.replace("trans_out", "other_out"), ["prop_in_out", "trans_out"])
    with pytest.raises(PeerRunError, match="did not give a number"):
        read_measures(LOG.replace("1.214246e-11 targ", "failed targ"), ["prop_in_out", "trans_out"])


def test_vector_in_charlib_order():
    assert vector(["C", "A", "B"], "A", "rise", {"B": 1, "C": 0}, "fall", "Y") == ["0", "01", "1", "10"]
    assert vector(["A"], "A", "fall", {}, "rise", "Y") == ["10", "01"]
    with pytest.raises(PeerRunError, match="neither"):
        vector(["A", "B"], "A", "rise", {}, "fall", "Y")


def test_cause_names_the_run_that_reaches_the_tight_value():
    assert peer.cause(0.0136, 0.0136, 0.0150, 0.01358, 0.01358).startswith("CharLib's step")
    assert peer.cause(0.0136, 0.0136, 0.0150, 0.0149, 0.01358).startswith("CharLib's tolerances")
    assert peer.cause(0.0150, 0.0136, 0.0136, 0.0136, 0.0136).startswith("our deck's options")
    assert peer.cause(0.0136, 0.01361, 0.0150, 0.0150, 0.01501).startswith("both decks")


def test_subgrid_must_lie_on_the_kit_grid():
    grid = {"index_1": [0.01, 0.1, 1.5], "index_2": [0.001, 0.01]}
    peer.check_subgrid(([0, 2], [0, 1]), grid, "c Y")
    peer.check_subgrid(None, grid, "c Y")
    with pytest.raises(peer.PeerError, match="reaches past"):
        peer.check_subgrid(([0, 3], [0, 1]), grid, "c Y")
    with pytest.raises(peer.PeerError, match="reaches past"):
        peer.check_subgrid(([0, 2], [0, 2]), grid, "c Y")


def test_two_timing_groups_for_one_side_state_fail(tmp_path):
    text = (CASES / "ours.lib").read_text()
    path = tmp_path / "ours.lib"
    path.write_text(text.replace('when : "B";', 'when : "!B";', 1))
    with pytest.raises(peer.PeerError, match="two timing groups"):
        peer.our_arcs(read_library(path), CELL)
