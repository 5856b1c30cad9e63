import json

import pytest

from ivage import options
from ivage.options import CANDIDATES, TABLES, OptionsError, choose, compare, load_results, result_path


def tables(value, changes=None):
    found = {table: [[value, value], [value, value]] for table in TABLES}
    for (table, i, j), new in (changes or {}).items():
        found[table][i][j] = new
    return {"tables": found}


@pytest.mark.parametrize("value, error, inside", [
    # 0.5% of 1 ns is 5 ps, above 0.2 ps
    (1.0, 0.00499, True),
    (1.0, 0.00501, False),
    # 0.5% of 20 ps is 0.1 ps, below 0.2 ps
    (0.02, 0.000199, True),
    (0.02, 0.000201, False),
])
def test_margin_is_a_tenth_of_the_bound(value, error, inside):
    worst = compare(tables(value, {("cell_fall", 1, 0): value + error}), tables(value))
    assert (worst["share"] <= 1.0) is inside
    assert worst["table"] == "cell_fall"
    assert worst["error_ns"] == pytest.approx(error)


@pytest.mark.parametrize("first, second, table", [(0.004, 0.002, "cell_rise"), (0.002, 0.004, "fall_transition")])
def test_worst_error_in_both_orders(first, second, table):
    candidate = tables(1.0, {("cell_rise", 0, 1): 1.0 + first, ("fall_transition", 1, 1): 1.0 - second})
    worst = compare(candidate, tables(1.0))
    assert worst["table"] == table
    assert worst["error_ns"] == pytest.approx(max(first, second))


def test_shape_mismatch_fails():
    candidate = tables(1.0)
    candidate["tables"]["cell_rise"] = [[1.0, 1.0]]
    with pytest.raises(ValueError):
        compare(candidate, tables(1.0))


def outcome(share, cost, status="pass"):
    if status != "pass":
        return {"status": status, "reason": "a measure failed"}
    return {"status": "pass", "worst": {"share": share}, "cpu_per_point_s": cost}


def results(entries):
    """Two cells; every candidate misses unless `entries` says otherwise."""
    found = {}
    for cell in ("one", "two"):
        candidates = {name: outcome(5.0, 0.1) for name in CANDIDATES}
        candidates.update(entries.get(cell, {}))
        found[cell] = {"candidates": candidates}
    return found


NAMES = list(CANDIDATES)


@pytest.mark.parametrize("cheap, dear", [(NAMES[3], NAMES[10]), (NAMES[10], NAMES[3])])
def test_cheapest_within_the_margin_on_every_cell(cheap, dear):
    entries = {cell: {cheap: outcome(0.9, 0.3), dear: outcome(0.5, 0.6)} for cell in ("one", "two")}
    assert choose(results(entries)) == cheap


def test_a_candidate_that_misses_on_one_cell_is_not_chosen():
    entries = {"one": {NAMES[3]: outcome(0.9, 0.3), NAMES[10]: outcome(0.5, 0.6)},
               "two": {NAMES[3]: outcome(1.01, 0.3), NAMES[10]: outcome(0.5, 0.6)}}
    assert choose(results(entries)) == NAMES[10]


def test_a_failed_candidate_is_not_chosen():
    entries = {"one": {NAMES[3]: outcome(0.9, 0.3, "fail"), NAMES[10]: outcome(0.5, 0.6)},
               "two": {NAMES[3]: outcome(0.9, 0.3), NAMES[10]: outcome(0.5, 0.6)}}
    assert choose(results(entries)) == NAMES[10]


def test_no_candidate_within_the_margin():
    assert choose(results({})) is None


def test_missing_or_garbled_study_fails(kit_build):
    cell = "sky130_fd_sc_hd__clkinv_8"
    with pytest.raises(OptionsError, match="no options study"):
        load_results([cell])
    result_path(cell).parent.mkdir(parents=True)
    result_path(cell).write_text("{")
    with pytest.raises(OptionsError, match="garbled"):
        load_results([cell])
    result_path(cell).write_text(json.dumps({"candidates": {NAMES[0]: outcome(0.5, 0.1)}}))
    with pytest.raises(OptionsError, match="lacks"):
        load_results([cell])


def test_the_decks_take_the_chosen_set():
    assert options.char.TRANSIENT in CANDIDATES.values()
