import json

import pytest

from ivage import char, cli, study
from ivage.kit import Kit
from ivage.study import (TABLES, StudyError, arc_path, cause_figures, cell_medians, compare, corners_report,
                         device_currents, kit_tables, least, load_results, model_file, model_sd_resistance, near_zero,
                         nearby_compare, study_arc, unit_ps)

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


# the study of the ss and ff misses

CLKINV = "sky130_fd_sc_hd__clkinv_8"
INVERTER_ARC = {"name": "A_Y", "output": "Y", "related": "A", "side": {}, "sense": "negative_unate",
                "when": None, "sdf_cond": None}
INVERTER_STATES = {"cell": CLKINV, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
                   "arcs": [INVERTER_ARC]}

# the product's circuit of clkinv_8 A_Y at tt_025C_1v80, as rendered before the model library became an argument
DEFAULT_CIRCUIT = """* ivage arc A_Y of sky130_fd_sc_hd__clkinv_8 at tt_025C_1v80
.lib "{models}" tt
.include "{netlist}"
.temp 25.0
* noinit keeps the initial transient solution of every edge out of the session's log
.option method=gear reltol=1e-5 trtol=0.15 noinit

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vrel rel 0 pwl(0 0 50p 0 60p 1.8)
Xdut rel vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkinv_8
Cload out 0 1f
.end
"""


def write_states(build):
    path = build / "states" / f"{CLKINV}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(INVERTER_STATES))


def test_default_circuit_is_unchanged(kit_build):
    write_states(kit_build)
    kit = Kit()
    netlist = (kit_build / "netlists" / "tt_025C_1v80" / f"{CLKINV}.spice").resolve()
    expected = DEFAULT_CIRCUIT.format(models=kit.models, netlist=netlist)
    assert char.arc_bench(CLKINV, "tt_025C_1v80", "A_Y")[0].circuit() == expected
    assert char.arc_bench(CLKINV, "tt_025C_1v80", "A_Y", models=kit.models)[0].circuit() == expected


def test_original_models_change_the_library_line_alone(kit_build):
    write_states(kit_build)
    kit = Kit()
    original = model_file(kit, "original", "ss")
    combined = char.arc_bench(CLKINV, "ss_100C_1v60", "A_Y")[0].circuit().splitlines()
    ours = char.arc_bench(CLKINV, "ss_100C_1v60", "A_Y", models=original)[0].circuit().splitlines()
    assert ours[1] == f'.lib "{kit.tech / "ngspice" / "sky130.lib.spice"}" ss'
    assert combined[1] == f'.lib "{kit.models}" ss'
    assert ours[:1] + ours[2:] == combined[:1] + combined[2:]


def test_model_sets_choose_file_and_section(tmp_path):
    kit = Kit()
    assert model_file(kit, "combined", "ff") == kit.tech / "combined" / "sky130.lib.spice"
    assert model_file(kit, "original", "ff") == kit.tech / "ngspice" / "sky130.lib.spice"
    with pytest.raises(StudyError, match="unknown model set 'nomodels'"):
        model_file(kit, "nomodels", "ff")

    # a section whose name only begins with the process is not the process's section
    kit.tech = tmp_path
    kit.models = tmp_path / "combined" / "sky130.lib.spice"
    (tmp_path / "ngspice").mkdir()
    (tmp_path / "ngspice" / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n.lib ff_mm\n.endl ff_mm\n")
    assert model_file(kit, "original", "tt") == tmp_path / "ngspice" / "sky130.lib.spice"
    with pytest.raises(StudyError, match="has no section ff"):
        model_file(kit, "original", "ff")
    with pytest.raises(StudyError, match="combined model library .* is missing"):
        model_file(kit, "combined", "tt")


def fake_characterise(calls):
    def characterise(cell, corner_name, arc_name, **options):
        calls.append(dict(options, corner=corner_name))
        return {"cell": cell, "corner": corner_name, "arc": INVERTER_ARC, "status": "pass"}
    return characterise


def test_study_arc_runs_the_chosen_models_into_their_own_path(kit_build, monkeypatch):
    calls = []
    monkeypatch.setattr(study.char, "characterise", fake_characterise(calls))
    netlist = kit_build / "extracted" / f"{CLKINV}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* netlist\n")
    kit = Kit()

    study_arc(CLKINV, "rc", "A_Y", "ff_n40C_1v95", "original")
    assert calls[-1]["models"] == kit.tech / "ngspice" / "sky130.lib.spice"
    assert calls[-1]["folder"] == "study/rc/original" and calls[-1]["corner"] == "ff_n40C_1v95"
    written = json.loads((kit_build / "study" / "rc" / "ff_n40C_1v95" / "original" / CLKINV / "A_Y.json").read_text())
    assert written["models"] == "original" and written["model_file"] == str(calls[-1]["models"])

    study_arc(CLKINV, "rc", "A_Y", "ff_n40C_1v95", "combined")
    assert calls[-1]["models"] == kit.models and calls[-1]["folder"] == "study/rc/combined"

    # the default is the study of netlist variants as it was
    study_arc(CLKINV, "rc", "A_Y")
    assert calls[-1]["models"] is None and calls[-1]["folder"] == "study/rc"
    assert calls[-1]["corner"] == "tt_025C_1v80"
    assert "models" not in json.loads((kit_build / "study" / "rc" / CLKINV / "A_Y.json").read_text())
    assert arc_path("rc", CLKINV, "A_Y") == kit_build / "study" / "rc" / CLKINV / "A_Y.json"

    with pytest.raises(StudyError, match="is aged"):
        study_arc(CLKINV, "rc", "A_Y", "ss_100C_1v60_nbti_10y_sp50", "original")


# made-up tables, one per table name

def kit_group(tables, grid=GRID):
    return {table: dict(grid, values=values) for table, values in tables.items()}


def result_of(tables, grid=GRID, status="pass"):
    return {"status": status, "arc": {"name": "A_Y", "output": "Y", "related": "A", "sense": "negative_unate"},
            "index_1": grid["index_1"], "index_2": grid["index_2"], "tables": tables, "cpu_s": 1.0}


def test_near_zero_share_and_the_median_of_the_rest():
    # cell_rise: 9.999 ps and -9.999 ps lie under the cut, 10 ps and -10 ps do not
    kit = {KEY: kit_group({"cell_rise": [[0.009999, 0.01], [-0.009999, -0.01]], "cell_fall": [[1.0, 2.0], [4.0, 8.0]],
                           "rise_transition": [[1.0, 1.0], [1.0, 1.0]], "fall_transition": [[1.0, 1.0], [1.0, 1.0]]})}
    ours = {"cell_rise": [[0.02, 0.012], [0.0, -0.013]], "cell_fall": [[1.1, 1.6], [5.2, 7.6]],
            "rise_transition": [[1.02, 1.04], [1.06, 1.08]], "fall_transition": [[1.12, 1.14], [1.16, 1.18]]}
    figures = near_zero([result_of(ours)], kit, unit_ps("1ns"))
    assert (figures["near_zero"], figures["delays"]) == (2, 8)
    assert figures["near_zero_pct"] == pytest.approx(25.0)
    # +20% and -30% at 10 ps, 10, 20, 30 and 5% on cell_fall, 2 to 18% on the slews
    assert figures["remaining"] == 14
    assert figures["remaining_median_pct"] == pytest.approx(13.0)


def test_near_zero_cut_in_the_library_unit():
    assert unit_ps("1ns") == 1000 and unit_ps("1ps") == 1
    kit = {KEY: kit_group({table: [[10.0, 9.999], [1.0, 1.0]] for table in TABLES})}
    figures = near_zero([result_of({table: [[10.0, 9.999], [1.0, 1.0]] for table in TABLES})], kit, unit_ps("1ps"))
    assert (figures["near_zero"], figures["delays"]) == (6, 8)


@pytest.mark.parametrize("result, kit, message", [
    (result_of({t: [[1, 1], [1, 1]] for t in TABLES}, status="fail"), kit_table([[1, 1], [1, 1]]), "did not pass"),
    (result_of({t: [[1, 1], [1, 1]] for t in TABLES}), kit_table([[1, 0], [1, 1]]), "kit entry is zero"),
    (result_of({t: [[1, 1], [1, 1]] for t in TABLES}, grid={"index_1": [0.01, 0.5], "index_2": [0.001, 0.06]}),
     kit_table([[1, 1], [1, 1]]), "not the kit's grid"),
])
def test_near_zero_bad_inputs_fail(result, kit, message):
    with pytest.raises(StudyError, match=message):
        near_zero([result], {KEY: kit}, 1000)


def test_near_zero_without_the_kit_table_fails():
    with pytest.raises(StudyError, match="no table for Y A negative_unate"):
        near_zero([result_of({table: [[1, 1], [1, 1]] for table in TABLES})], {}, 1000)


# our table on a 3 x 3 grid, whose four corners and those of every grid cell all differ
OURS_GRID = {"index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05]}
OURS_VALUES = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.5], [7.0, 9.0, 13.0]]


def test_nearby_on_the_same_grid_is_entry_by_entry():
    kit = {KEY: kit_group({table: [[value / 1.1 for value in row] for row in OURS_VALUES] for table in TABLES},
                          OURS_GRID)}
    figures = nearby_compare([result_of({table: OURS_VALUES for table in TABLES}, OURS_GRID)], kit)
    assert figures["kit_median_pct"] == pytest.approx(10.0)
    assert (figures["entries"], figures["same_grid"], figures["other_grid"], figures["outside"]) == (36, 4, 0, 0)


def test_nearby_on_another_grid_interpolates_ours():
    # (0.2, 0.04) lies off both axes, in the last interval of each (u = 0.25, v = 0.75):
    # 0.1875 * 5 + 0.0625 * 9 + 0.5625 * 6.5 + 0.1875 * 13 = 7.59375, and with the axes swapped 8.84375
    grid = {"index_1": [0.2, 0.9], "index_2": [0.04, 0.08]}
    kit = {KEY: kit_group({table: [[7.59375 / 1.25, 1.0], [1.0, 1.0]] for table in TABLES}, grid)}
    figures = nearby_compare([result_of({table: OURS_VALUES for table in TABLES}, OURS_GRID)], kit)
    assert figures["kit_median_pct"] == pytest.approx(25.0)
    assert (figures["entries"], figures["interpolated"], figures["outside"]) == (4, 4, 12)
    assert (figures["same_grid"], figures["other_grid"], figures["other_slews"], figures["other_loads"]) == (0, 4, 4, 4)


def test_nearby_reads_a_kit_point_on_the_edge_of_ours_and_counts_one_axis():
    # only the load axis differs, and the kit's load of 0.05 is our last load
    grid = {"index_1": OURS_GRID["index_1"], "index_2": [0.03, 0.05, 0.08]}
    values = [[1.0, 3.0, 1.0], [1.0, 6.5, 1.0], [1.0, 13.0 / 1.3, 1.0]]
    kit = {KEY: kit_group({table: values for table in TABLES}, grid)}
    figures = nearby_compare([result_of({table: OURS_VALUES for table in TABLES}, OURS_GRID)], kit)
    assert (figures["interpolated"], figures["outside"]) == (24, 12)
    assert (figures["other_slews"], figures["other_loads"]) == (0, 4)
    # 0.03 lies halfway between 0.01 and 0.05: 2.5, 5.75 and 11 against 1 in every row
    errors = sorted([0.0, 0.0, 0.3] * 4 + [1.5, 4.75, 10.0] * 4)
    assert figures["kit_median_pct"] == pytest.approx(100 * (errors[11] + errors[12]) / 2)


@pytest.mark.parametrize("kit, status, message", [
    ({table: [[1.0, 0.0], [1.0, 1.0]] for table in TABLES}, "pass", "kit entry is zero"),
    ({table: [[1.0, 1.0], [1.0, 1.0]] for table in TABLES}, "fail", "did not pass"),
])
def test_nearby_bad_inputs_fail(kit, status, message):
    grid = {"index_1": [0.02, 0.3], "index_2": [0.002, 0.03]}
    with pytest.raises(StudyError, match=message):
        nearby_compare([result_of({table: OURS_VALUES for table in TABLES}, OURS_GRID, status)],
                       {KEY: kit_group(kit, grid)})


def test_nearby_with_no_kit_point_inside_fails():
    grid = {"index_1": [0.6, 0.9], "index_2": [0.001, 0.01]}
    kit = {KEY: kit_group({table: [[1.0, 1.0], [1.0, 1.0]] for table in TABLES}, grid)}
    with pytest.raises(StudyError, match="no kit point lies inside"):
        nearby_compare([result_of({table: OURS_VALUES for table in TABLES}, OURS_GRID)], kit)
    with pytest.raises(StudyError, match="no table for"):
        nearby_compare([result_of({table: OURS_VALUES for table in TABLES}, OURS_GRID)], {})


def test_least_in_both_orders():
    assert least({"ff_n40C_1v95": 12.6, "ff_n40C_1v76": 4.1}) == ["ff_n40C_1v76"]
    assert least({"ff_n40C_1v76": 4.1, "ff_n40C_1v95": 12.6}) == ["ff_n40C_1v76"]
    assert least({"ff_n40C_1v76": 12.6, "ff_n40C_1v95": 4.1}) == ["ff_n40C_1v95"]
    assert least({"a": 3.0, "b": 3.0, "c": 5.0}) == ["a", "b"]
    with pytest.raises(StudyError, match="no medians"):
        least({})


# made-up kit libraries

def liberty_text(tables, time_unit="1ns", cell=CLKINV):
    groups = []
    for table, (grid, values) in tables.items():
        rows = ", ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in values)
        groups.append(f'        {table} ("t") {{\n'
                      f'          index_1 ("{", ".join(f"{x:g}" for x in grid["index_1"])}");\n'
                      f'          index_2 ("{", ".join(f"{x:g}" for x in grid["index_2"])}");\n'
                      f'          values ({rows});\n        }}\n')
    return (f'library (nolib) {{\n  time_unit : "{time_unit}";\n  capacitive_load_unit (1.0, "pf");\n'
            f'  cell ("{cell}") {{\n    pin ("Y") {{\n      timing () {{\n        related_pin : "A";\n'
            f'        timing_sense : "negative_unate";\n{"".join(groups)}      }}\n    }}\n  }}\n}}\n')


def made_up_kit(tmp_path, libraries):
    kit = Kit()
    kit.lib_dir = tmp_path / "lib"
    kit.lib_dir.mkdir(exist_ok=True)
    for corner, text in libraries.items():
        kit.liberty(corner).write_text(text)
    return kit


@pytest.mark.parametrize("text, message", [
    ("library (nolib) { cell (", "is garbled"),
    (liberty_text({table: (GRID, [[1.0, 1.0], [1.0, 1.0]]) for table in TABLES}).replace("1, 1\"", "1, x\"", 1),
     "cell_rise is garbled"),
    (liberty_text({table: (GRID, [[1.0, 1.0, 1.0], [1.0, 1.0, 1.0]]) for table in TABLES}),
     "2 rows for 2 slews and 2 loads"),
    (liberty_text({table: (GRID, [[1.0, 1.0], [1.0, 1.0]]) for table in TABLES if table != "cell_fall"}),
     "has 0 cell_fall tables"),
    (liberty_text({table: (GRID, [[1.0, 1.0], [1.0, 1.0]]) for table in TABLES}, cell="sky130_fd_sc_hd__noinv_1"),
     "is not in"),
])
def test_bad_kit_library_fails(tmp_path, text, message):
    kit = made_up_kit(tmp_path, {"ff_n40C_1v76": text})
    with pytest.raises(StudyError, match=message):
        kit_tables(kit, CLKINV, "ff_n40C_1v76")


def corner_libraries(time_unit="1ns", other_unit="1ns", zero_at=None):
    """Kit libraries at the two corners of the misses on GRID, and at the nearby conditions on a grid of
    their own, with a 2 x 2 table whose values are 1, 2, 4 and 8."""
    nearby_grid = {"index_1": [0.2, 0.9], "index_2": [0.01, 0.08]}
    values = [[1.0, 2.0], [4.0, 8.0]]
    libraries = {}
    for corner in study.CAUSE_CORNERS:
        libraries[corner] = liberty_text({table: (GRID, values) for table in TABLES}, time_unit)
        for other in study.NEARBY[corner]:
            nearby = [[0.0, 1.0], [1.0, 1.0]] if other == zero_at else values
            libraries[other] = liberty_text({table: (nearby_grid, nearby) for table in TABLES}, other_unit)
    return libraries


def write_results(build, scale=1.1, skip=None, status="pass"):
    for corner in study.CAUSE_CORNERS:
        for models in study.MODEL_SETS:
            if (corner, models) == skip:
                continue
            factor = scale if models == "combined" else 1.0
            result = dict(result_of({table: [[factor, 2 * factor], [4 * factor, 8 * factor]] for table in TABLES},
                                    status=status), corner=corner, models=models)
            path = build / "study" / "rc" / corner / models / CLKINV / "A_Y.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result))


def test_corners_report_on_made_up_libraries(tmp_path, kit_build):
    write_states(kit_build)
    write_results(kit_build)
    kit = made_up_kit(tmp_path, corner_libraries())
    own, nearby = cause_figures([CLKINV], kit)
    assert own[("ss_100C_1v60", "combined", CLKINV)]["kit_median_pct"] == pytest.approx(10.0)
    assert own[("ff_n40C_1v95", "original", CLKINV)]["kit_median_pct"] == pytest.approx(0.0)
    # kit delays of 1 ns lie far above 10 ps
    assert own[("ff_n40C_1v95", "combined", CLKINV)]["near_zero"]["near_zero_pct"] == 0.0
    # the one kit point inside ours, (0.2, 0.01), against 1, with ours 1.1 * (1 + 3u + v + 3uv) there
    u, v = 0.19 / 0.49, 0.009 / 0.049
    point = nearby[("ff_n40C_1v95", "ff_100C_1v95", CLKINV)]
    assert point["kit_median_pct"] == pytest.approx(100 * (1.1 * (1 + 3 * u + v + 3 * u * v) - 1))
    assert (point["interpolated"], point["outside"], point["other_grid"]) == (4, 12, 4)

    lines, failed = corners_report([CLKINV], kit)
    assert failed == []
    assert "   * - clkinv_8" in lines and "     - 10.0%" in lines and "     - +10.0%" in lines
    assert any(line.startswith("- ff_100C_1v95: 0 tables on the grid of ours") and "4 kit points inside" in line
               for line in lines)
    assert lines[-1] == "4 arcs, 0.0 CPU hours"


@pytest.mark.parametrize("changes, message", [
    ({"skip": ("ff_n40C_1v95", "original")}, "no study result"),
    ({"status": "miss"}, "did not pass"),
])
def test_corners_report_stops_on_a_bad_result(tmp_path, kit_build, changes, message):
    write_states(kit_build)
    write_results(kit_build, **changes)
    with pytest.raises(StudyError, match=message):
        cause_figures([CLKINV], made_up_kit(tmp_path, corner_libraries()))


@pytest.mark.parametrize("libraries, message", [
    (corner_libraries(other_unit="1ps"), "has units"),
    (corner_libraries(time_unit="1us", other_unit="1us"), "unknown time_unit 1us"),
    (corner_libraries(zero_at="ss_n40C_1v60"), "kit entry is zero"),
    ({corner: text for corner, text in corner_libraries().items() if corner != "ff_n40C_1v65"}, "ships no library"),
])
def test_corners_report_stops_on_a_bad_kit_library(tmp_path, kit_build, libraries, message):
    write_states(kit_build)
    write_results(kit_build)
    with pytest.raises(StudyError, match=message):
        cause_figures([CLKINV], made_up_kit(tmp_path, libraries))


def test_result_of_another_run_fails(kit_build):
    write_states(kit_build)
    write_results(kit_build)
    path = kit_build / "study" / "rc" / "ss_100C_1v60" / "original" / CLKINV / "A_Y.json"
    path.write_text(path.read_text().replace('"models": "original"', '"models": "combined"'))
    with pytest.raises(StudyError, match="not a run at ss_100C_1v60 with the original models"):
        load_results("rc", CLKINV, "ss_100C_1v60", "original")
    path.write_text("{")
    with pytest.raises(StudyError, match="cannot be read"):
        load_results("rc", CLKINV, "ss_100C_1v60", "original")


def test_command_line_passes_corner_and_models(kit_build, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "study_arc", lambda *arguments: calls.append(arguments))
    assert cli.main(["study", "clkinv_8", "rc", "A_Y", "--corner", "ss_100C_1v60", "--models", "original"]) == 0
    assert cli.main(["study", "clkinv_8", "rc", "A_Y"]) == 0
    assert calls == [(CLKINV, "rc", "A_Y", "ss_100C_1v60", "original"),
                     (CLKINV, "rc", "A_Y", "tt_025C_1v80", "combined")]


def test_corners_report_is_written(kit_build, monkeypatch):
    monkeypatch.setattr(study, "corners_report", lambda: (["- a line"], []))
    assert cli.main(["study", "--corners-report"]) == 0
    lines = (kit_build / "study" / "corners.rst").read_text().splitlines()
    assert lines[0].startswith(".. Generated by ivage study --corners-report at commit ")
    assert lines[1:] == ["", "- a line"]


def test_a_failed_run_is_named_and_has_no_figure(tmp_path, kit_build, capsys):
    write_states(kit_build)
    write_results(kit_build)
    path = kit_build / "study" / "rc" / "ff_n40C_1v95" / "original" / CLKINV / "A_Y.json"
    path.write_text(json.dumps({"cell": CLKINV, "corner": "ff_n40C_1v95", "arc": {"name": "A_Y"}, "status": "fail",
                                "reason": "a measure failed", "models": "original", "cpu_s": 1.0}))
    kit = made_up_kit(tmp_path, corner_libraries())
    lines, failed = corners_report([CLKINV], kit)
    assert failed == [f"{CLKINV} at ff_n40C_1v95 with the original models: 1 of 1 arcs failed (A_Y), "
                      "first: a measure failed"]
    assert "     - fails (1 arcs)" in lines
    # the other runs keep their figures
    assert "     - 10.0%" in lines


def test_a_failed_report_is_written_and_then_fails(kit_build, monkeypatch, capsys):
    monkeypatch.setattr(study, "corners_report", lambda: (["- a line"], ["nor3_4 at ff: 3 of 3 arcs failed"]))
    assert cli.main(["study", "--corners-report"]) == 1
    assert "3 of 3 arcs failed" in capsys.readouterr().err
    assert (kit_build / "study" / "corners.rst").read_text().splitlines()[2:] == ["- a line"]


def test_a_failed_arc_is_kept_as_a_failed_result(kit_build, monkeypatch):
    def failing(cell, corner_name, arc_name, **options):
        raise study.char.ArcFailure("point (1.5, 0.0005) rise edge failed after 3 doublings of the stop time")

    monkeypatch.setattr(study.char, "characterise", failing)
    netlist = kit_build / "extracted" / f"{CLKINV}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* netlist\n")
    study_arc(CLKINV, "rc", "A_Y", "ff_n40C_1v95", "original")
    written = json.loads((kit_build / "study" / "rc" / "ff_n40C_1v95" / "original" / CLKINV / "A_Y.json").read_text())
    assert written["status"] == "fail" and "doublings" in written["reason"]
    assert written["models"] == "original" and written["corner"] == "ff_n40C_1v95"
