import pytest

from ivage.kit import Kit
from ivage.study import StudyError, cell_medians, compare, device_currents, kit_tables, model_sd_resistance

GRID = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.05]}
KEY = ("Y", "A", "negative_unate")


def kit_table(values):
    return {table: dict(GRID, values=values) for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def arc_result(values, status="pass", sense="negative_unate"):
    return {"status": status, "arc": {"name": "A_Y", "output": "Y", "related": "A", "sense": sense},
            "index_1": GRID["index_1"], "index_2": GRID["index_2"],
            "tables": {table: values for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}


def test_medians_of_unequal_errors():
    kit = {KEY: kit_table([[1.0, 2.0], [4.0, 8.0]])}
    # errors +10%, -20%, +30% and -5% on every table
    figures = compare([arc_result([[1.1, 1.6], [5.2, 7.6]])], kit)
    assert figures["entries"] == 16
    assert figures["kit_median_pct"] == pytest.approx(15.0)
    assert figures["signed_median_pct"]["cell_rise"] == pytest.approx(2.5)


def test_signed_median_follows_the_sign():
    kit = {KEY: kit_table([[1.0, 1.0], [1.0, 1.0]])}
    slow = compare([arc_result([[1.2, 1.2], [1.2, 0.9]])], kit)
    fast = compare([arc_result([[0.8, 0.8], [0.8, 1.1]])], kit)
    assert slow["signed_median_pct"]["cell_fall"] == pytest.approx(20.0)
    assert fast["signed_median_pct"]["cell_fall"] == pytest.approx(-20.0)
    assert slow["kit_median_pct"] == pytest.approx(fast["kit_median_pct"]) == pytest.approx(20.0)


def test_negative_kit_entry_keeps_the_sign_of_ours_minus_kit():
    kit = {KEY: kit_table([[-0.05, 1.0], [1.0, 1.0]])}
    figures = compare([arc_result([[-0.04, 1.0], [1.0, 1.0]])], kit)
    assert figures["kit_median_pct"] == pytest.approx(0.0)
    assert max(figures["signed_median_pct"].values()) == pytest.approx(0.0)


@pytest.mark.parametrize("result, kit, message", [
    (arc_result([[1, 1], [1, 1]], status="fail"), {KEY: kit_table([[1, 1], [1, 1]])}, "did not pass"),
    (arc_result([[1, 1], [1, 1]], sense="positive_unate"), {KEY: kit_table([[1, 1], [1, 1]])}, "no table for Y A positive_unate"),
    (arc_result([[1, 1], [1, 1]]), {KEY: kit_table([[1, 0], [1, 1]])}, "kit entry is zero"),
    (dict(arc_result([[1, 1], [1, 1]]), index_2=[0.001, 0.06]), {KEY: kit_table([[1, 1], [1, 1]])}, "not the kit's grid"),
])
def test_bad_inputs_fail(result, kit, message):
    with pytest.raises(StudyError, match=message):
        compare([result], kit)


def test_no_results_fail():
    with pytest.raises(StudyError, match="no arc results"):
        compare([], {})


def test_kit_tables_keep_both_senses_of_a_select_pin():
    tables = kit_tables(Kit(), "mux2i_2")
    assert ("Y", "S", "negative_unate") in tables and ("Y", "S", "positive_unate") in tables
    assert len(tables[("Y", "A0", "negative_unate")]["cell_rise"]["values"]) == 7


def test_kit_without_the_corner_fails():
    with pytest.raises(StudyError, match="ships no library"):
        kit_tables(Kit(), "clkinv_8", corner="tt_025C_1v99")


def test_model_resistance_from_the_model_file():
    # rsh = 361 * nf / w + 1489 ohm per square and nrd = 0.14 / w squares for the PMOS
    assert model_sd_resistance(Kit()) == pytest.approx((361 + 1489) * 0.14)
    assert model_sd_resistance(Kit(), "sky130_fd_pr__nfet_01v8") == pytest.approx((89.1 + 443.5) * 0.14)
    with pytest.raises(StudyError, match="no subcircuit"):
        model_sd_resistance(Kit(), "sky130_fd_pr__nofet")


def test_zero_nrd_removes_the_model_resistance(kit_build):
    """At |Vds| = 50 mV the on-resistance drops by the drain and source resistance, 2 rsh nrd."""
    currents = device_currents({"model": "", "zero": "nrd=0 nrs=0"})
    for device, model in (("pmos", "sky130_fd_pr__pfet_01v8_hvt"), ("nmos", "sky130_fd_pr__nfet_01v8")):
        drop = 0.05 / currents["model"][f"{device}_linear_a"] - 0.05 / currents["zero"][f"{device}_linear_a"]
        assert drop == pytest.approx(2 * model_sd_resistance(Kit(), model), rel=0.05), device


# kit median per cell from signoff's reference listing

LISTING = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def listing(tmp_path, rows, header=LISTING):
    path = tmp_path / "reference.csv"
    path.write_text(header + "".join(f"{cell},A-Y,combinational,{table},0 0,{own},{kit}\n" for cell, table, own, kit in rows))
    return path


def test_medians_per_cell_in_both_orders(tmp_path):
    # inv: +10% and -30%; nor: +5%, +6% and -50%
    rows = [("inv", "cell_rise", 11, 10), ("nor", "cell_fall", 21, 20), ("inv", "cell_fall", 7, 10),
            ("nor", "cell_fall", 10.6, 10), ("nor", "cell_rise", 5, 10)]
    for ordered in (rows, list(reversed(rows))):
        figures = cell_medians(listing(tmp_path, ordered))
        assert figures["inv"]["kit_median_pct"] == pytest.approx(20.0)
        assert figures["nor"]["kit_median_pct"] == pytest.approx(6.0)
        assert figures["nor"]["signed_median_pct"]["cell_fall"] == pytest.approx(5.5)
        assert figures["nor"]["entries"] == 3


def test_cell_just_past_the_bound(tmp_path):
    figures = cell_medians(listing(tmp_path, [("a", "cell_rise", 110.01, 100), ("b", "cell_rise", 110, 100)]))
    assert figures["a"]["kit_median_pct"] > 10 >= figures["b"]["kit_median_pct"] - 1e-9


@pytest.mark.parametrize("rows, header, message", [
    ([("a", "cell_rise", "x", 10)], LISTING, "garbled"),
    ([("a", "cell_rise", 1, 0)], LISTING, "kit entry is zero"),
    ([], LISTING, "holds no entries"),
    ([("a", "cell_rise", 1, 1)], "cell,arc,timing_type,table,index,own_ps\n", "lacks the columns kit_ps"),
])
def test_bad_listing_fails(tmp_path, rows, header, message):
    with pytest.raises(StudyError, match=message):
        cell_medians(listing(tmp_path, rows, header))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(StudyError, match="no reference listing"):
        cell_medians(tmp_path / "none.csv")
