import json

import pytest

from ivage import cli
from ivage.checks import aging
from ivage.checks.aging import CheckError, Report

SLEWS = [0.0230506, 0.282311]
LOADS = [0.00701619, 0.368806]
PMOS = {"X1": "A.t14", "X5": "A.t18"}

NETLIST = """* extracted clkinv_8, cut down
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y.t12 A.t7 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR.t11 A.t14 Y.t11 VPB.t5 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 VPWR.t6 A.t18 Y.t6 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.1375
+ w=1 l=0.15
C0 Y VGND 0.56763f
.ends sky130_fd_sc_hd__clkinv_8
"""


def library(rise, fall, time_unit="1ns", related="A"):
    """A written library of clkinv_8 with the given 2 x 2 cell_rise and cell_fall rows."""
    def table(name, rows):
        values = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
        return (f'cell_{name} ("delay_template_2x2") {{\n'
                f'index_1 ("{SLEWS[0]}, {SLEWS[1]}");\nindex_2 ("{LOADS[0]}, {LOADS[1]}");\n'
                f'values ({values});\n}}\n')

    return f"""library ("sky130_fd_sc_hd__tt_025C_1v80") {{
time_unit : "{time_unit}";
capacitive_load_unit (1.0, "pf");
input_threshold_pct_rise : 50.0;
input_threshold_pct_fall : 50.0;
output_threshold_pct_rise : 50.0;
output_threshold_pct_fall : 50.0;
slew_lower_threshold_pct_rise : 20.0;
slew_upper_threshold_pct_rise : 80.0;
slew_derate_from_library : 1.0;
cell ("sky130_fd_sc_hd__clkinv_8") {{
pin ("Y") {{
direction : output;
timing () {{
related_pin : "{related}";
{table("rise", rise)}{table("fall", fall)}}}
}}
}}
}}
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    return folder


# Bounds

@pytest.mark.parametrize("factor, agrees", [
    (1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False), (1.0, True)])
def test_dvth_bound_is_half_a_percent(factor, agrees):
    assert aging.dvth_agrees(0.0797 * factor, 0.0797) is agrees


@pytest.mark.parametrize("library_ps, agrees", [
    (21.99, True), (22.01, False), (18.01, True), (17.99, False)])
def test_rise_bound_in_the_percent_regime(library_ps, agrees):
    assert aging.rise_agrees(library_ps, 20.0) is agrees


@pytest.mark.parametrize("library_ps, agrees", [
    (2.49, True), (2.51, False), (1.51, True), (1.49, False), (-0.2, False)])
def test_rise_bound_in_the_half_picosecond_regime(library_ps, agrees):
    assert aging.rise_agrees(library_ps, 2.0) is agrees


def test_rise_bound_against_a_missing_number():
    assert not aging.rise_agrees(float("nan"), 20.0)


@pytest.mark.parametrize("values, ordered", [
    ((70.9, 42.1, 22.7), True),
    ((22.7, 42.1, 70.9), False),
    ((42.1, 70.9, 22.7), False),
    ((70.9, 22.7, 42.1), False),
    ((42.1, 42.1, 22.7), False),
    ((70.9, 42.1, 42.1), False),
    ((42.1, 42.1, 42.1), False),
])
def test_hot_over_room_over_cold(values, ordered):
    assert aging.hot_over_cold(*values) is ordered


@pytest.mark.parametrize("increments, best", [
    ({(0.02, 0.007): 2.7, (0.28, 0.37): 42.1}, (0.28, 0.37)),
    ({(0.02, 0.007): 42.1, (0.28, 0.37): 2.7}, (0.02, 0.007)),
    ({(0.02, 0.007): -3.0, (0.28, 0.37): -1.0}, (0.28, 0.37)),
    ({(0.02, 0.007): 5.0, (0.28, 0.37): 5.0}, (0.02, 0.007)),
])
def test_largest_increment_point(increments, best):
    assert aging.largest_point(increments) == best


def test_largest_point_of_nothing_fails():
    with pytest.raises(CheckError, match="no increments"):
        aging.largest_point({})


@pytest.mark.parametrize("fall, rise, below", [
    (-0.2, 42.1, True), (42.1, -0.2, False), (0.3, 0.2, False), (1.0, 1.0, False)])
def test_fall_increment_must_stay_below_rise(fall, rise, below):
    assert aging.fall_below_rise(fall, rise) is below


@pytest.mark.parametrize("rise, positive", [(0.01, True), (0.0, False), (-0.01, False), (float("nan"), False)])
def test_rise_increment_must_be_positive(rise, positive):
    assert aging.rise_positive(rise) is positive


# Liberty read-back

def test_library_values_are_read_in_ps(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library([[0.0301, 0.2932], [0.1037, 0.4125]], [[0.0296, 0.294], [0.0724, 0.3911]]))
    arc = aging.read_arc(path)
    values = aging.point_values(arc, SLEWS, LOADS, path)
    assert values[(SLEWS[1], LOADS[0])]["cell_rise"] == pytest.approx(103.7)
    assert values[(SLEWS[0], LOADS[1])]["cell_fall"] == pytest.approx(294.0)
    assert arc["header"]["slew_upper_threshold_pct_rise"] == 80.0


def test_library_in_ps_is_not_scaled(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library([[30.1, 293.2], [103.7, 412.5]], [[29.6, 294.0], [72.4, 391.1]], time_unit="1ps"))
    values = aging.point_values(aging.read_arc(path), SLEWS, LOADS, path)
    assert values[(SLEWS[1], LOADS[1])]["cell_rise"] == pytest.approx(412.5)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="no library"):
        aging.read_arc(tmp_path / "absent.lib")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "cell.lib"
    text = library([[0.03, 0.29], [0.10, 0.41]], [[0.03, 0.29], [0.07, 0.39]])
    path.write_text(text[:len(text) // 2])
    with pytest.raises(CheckError, match="cannot read"):
        aging.read_arc(path)


def test_library_without_the_arc_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library([[0.03, 0.29], [0.10, 0.41]], [[0.03, 0.29], [0.07, 0.39]], related="B"))
    with pytest.raises(CheckError, match="0 timing groups"):
        aging.read_arc(path)


def test_library_with_an_unknown_time_unit_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library([[0.03, 0.29], [0.10, 0.41]], [[0.03, 0.29], [0.07, 0.39]], time_unit="1us"))
    with pytest.raises(CheckError, match="cannot read"):
        aging.read_arc(path)


def test_library_on_another_grid_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library([[0.03, 0.29], [0.10, 0.41]], [[0.03, 0.29], [0.07, 0.39]]))
    with pytest.raises(CheckError, match="no value at slew 0.0531329"):
        aging.point_values(aging.read_arc(path), [0.0531329, SLEWS[1]], LOADS, path)


def test_library_with_a_missing_number_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library([[0.03, "nan"], [0.10, 0.41]], [[0.03, 0.29], [0.07, 0.39]]))
    with pytest.raises(CheckError, match="cell_rise .* is nan"):
        aging.point_values(aging.read_arc(path), SLEWS, LOADS, path)


def test_no_libraries_fail_every_comparison(build, capsys):
    report = Report()
    aging.compare_arcs(report, None, {}, NETLIST, SLEWS, LOADS)
    missing = [line for line in report.failures if line.startswith("aging check: arc value missing at")]
    assert len(missing) == 6
    assert report.failures[-1].startswith("aging check: hot and cold out of order at")
    assert not report.rows
    assert capsys.readouterr().out.splitlines() == report.failures


# Hand calculation

def test_model_is_read_with_its_units():
    model = aging.read_model()
    assert model == pytest.approx({"A": 0.0559, "n": 0.232, "EA": 0.070, "Tref": 300.15, "E0": 2e8})


@pytest.mark.parametrize("text, message", [
    ('A = 0.0559\nn = "0.232"\nEA = "0.070 eV"\nTref = "300.15 K"\nE0 = "2 MV/cm"\n', "A: 0.0559 carries no unit"),
    ('A = "55.9 meV"\nn = "0.232"\nEA = "0.070 eV"\nTref = "300.15 K"\nE0 = "2 MV/cm"\n', "not in a unit of V"),
    ('A = "55.9mV"\nn = "0.232"\nEA = "0.070 eV"\nTref = "300.15 K"\nE0 = "2 MV/cm"\n', "not in a unit of V"),
    ('A = "55.9 mV"\nn = "0.232"\nEA = "0.070 eV"\nTref = "300.15 K"\n', "lacks E0"),
    ('A = "55.9 mV"\nn = "0.232 V"\nEA = "0.070 eV"\nTref = "300.15 K"\nE0 = "2 MV/cm"\n', "plain number"),
    ('A = "55.9 mV\n', "cannot read"),
])
def test_bad_model_file_fails(tmp_path, text, message):
    path = tmp_path / "nbti.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        aging.read_model(path)


def test_sp50_holds_the_input_high_half_of_the_time():
    assert aging.input_probability("sp50") == 0.5


def test_dc_profile_is_outside_the_hand_calculation():
    with pytest.raises(CheckError, match="signal-probability profiles only"):
        aging.input_probability("dc")


def test_bias_term_at_and_below_the_reference():
    assert aging.bias_term(1.80, 0.87) == pytest.approx(1.0)
    assert 0.5 < aging.bias_term(1.60, 0.79) < 1.0
    assert aging.bias_term(0.79, 0.79) == 0.0
    assert aging.bias_term(0.0, 0.79) == 0.0


def test_shift_at_the_stated_corner_is_about_80_mv():
    model = aging.read_model()
    shift = aging.hand_dvth(model, 1.80, 0.87, 25.0, 0.5, 10)
    assert 0.079 < shift < 0.081
    hot = aging.hand_dvth(model, 1.80, 0.66, 125.0, 0.5, 10)
    cold = aging.hand_dvth(model, 1.80, 1.01, -40.0, 0.5, 10)
    assert hot > shift > cold
    assert aging.hand_dvth(model, 1.80, 0.87, 25.0, 1.0, 10) == pytest.approx(shift * 2 ** 0.232)


def write_bias(path, low=-1.8, high=0.0, devices=PMOS):
    data = {"vectors": [{"inputs": {"A": 0}}, {"inputs": {"A": 1}}],
            "pmos": [{"name": name, "bias": [{"vgs": low}, {"vgs": high}]} for name in devices]}
    path.write_text(json.dumps(data))
    return path


def test_bias_matches_the_stated_stress(tmp_path):
    path = write_bias(tmp_path / "bias.json")
    assert aging.stressed_vgs(path, 1.8, PMOS) == {"X1": 1.8, "X5": 1.8}


@pytest.mark.parametrize("low, high, devices, message", [
    (-1.2, 0.0, PMOS, "X1 Vgs -1.2000 V with A=0"),
    (-1.8, -0.5, PMOS, "X5 Vgs -0.5000 V with A=1"),
    (-1.8, 0.0, {"X1": "A.t14"}, "X5 missing"),
])
def test_bias_unlike_the_stated_stress_fails(tmp_path, low, high, devices, message):
    path = write_bias(tmp_path / "bias.json", low, high, devices)
    with pytest.raises(CheckError, match=message):
        aging.stressed_vgs(path, 1.8, PMOS)


def test_garbled_bias_fails(tmp_path):
    path = tmp_path / "bias.json"
    path.write_text('{"vectors": [')
    with pytest.raises(CheckError, match="cannot read the PMOS bias"):
        aging.stressed_vgs(path, 1.8, PMOS)


def test_missing_vth0_fails(build):
    with pytest.raises(CheckError, match=r"no \|Vth0\| measured"):
        aging.read_vth0("tt", 25.0)


# Netlist copy

def test_netlist_copy_has_one_source_per_pmos():
    assert aging.pmos_gates(NETLIST) == PMOS
    text = aging.shifted_copy(NETLIST, aging.CELL, "aged_copy", {"X1": 0.0797423, "X5": 0.0797423})
    lines = text.splitlines()
    assert lines[1].startswith(".subckt aged_copy A VGND")
    assert lines[-1] == ".ends aged_copy"
    assert [line for line in lines if line.startswith("V")] == [
        "Vage_X1 A.t14_aged_X1 A.t14 DC 0.0797423", "Vage_X5 A.t18_aged_X5 A.t18 DC 0.0797423"]
    assert "X0 Y.t12 A.t7 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert "X5 VPWR.t6 A.t18_aged_X5 Y.t6 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.1375 w=1 l=0.15" in lines


def test_netlist_copy_without_the_device_fails():
    with pytest.raises(CheckError, match="X9 not found"):
        aging.shifted_copy(NETLIST, aging.CELL, "aged_copy", {"X9": 0.08})


# Failure lines

def test_each_failure_is_one_line(capsys):
    report = Report()
    report.fail("order", "slew 0.28 ns load 0.37 pF", "rise increment 1 ps at 125 C")
    assert capsys.readouterr().out == ("aging check: hot and cold out of order at slew 0.28 ns load 0.37 pF: "
                                       "rise increment 1 ps at 125 C\n")


def test_a_stage_error_is_a_failure(capsys):
    report = Report()

    def broken():
        raise OSError("disk full")

    assert not aging.stage(report, "tt_025C_1v80", "Age", broken)
    assert report.failures == ["aging check: stage failed at tt_025C_1v80: Age: OSError: disk full"]
    assert aging.stage(report, "tt_025C_1v80", "Age", lambda: None)
    assert len(report.failures) == 1


def test_own_build_reads_the_cache_of_the_build_it_runs_in(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("IVAGE_BUILD", "outer")
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "user"))
    monkeypatch.delenv("IVAGE_CACHE", raising=False)
    with aging.own_build(tmp_path / "outer" / "check_aging"):
        assert aging.build_dir() == tmp_path / "outer" / "check_aging"
        assert aging.cache_dir() == tmp_path / "user" / "ivage"
    assert aging.build_dir().as_posix() == "outer"
    assert "IVAGE_CACHE" not in aging.os.environ

    monkeypatch.setenv("IVAGE_CACHE", str(tmp_path / "shared"))
    with aging.own_build(tmp_path / "check"):
        assert aging.cache_dir() == tmp_path / "shared"
    assert aging.os.environ["IVAGE_CACHE"] == str(tmp_path / "shared")


# Whole check

def test_whole_check_passes(capsys):
    assert cli.main(["check", "aging"]) == 0
    out = capsys.readouterr().out
    assert "aging check: 0 failures" in out
    assert "aging check: " not in out.replace("aging check: 0 failures", "")
    rows = {line.split()[0]: line.split() for line in out.splitlines() if "_nbti_10y_sp50" in line}
    assert set(rows) == {"tt_025C_1v80_nbti_10y_sp50", "tt_125C_1v80_nbti_10y_sp50",
                         "tt_n40C_1v80_nbti_10y_sp50", "ss_100C_1v60_nbti_10y_sp50"}

    # corner, slew, load, |Vth0|, then value and unit pairs: two shifts and four increments
    for corner in ("tt_025C_1v80", "tt_125C_1v80", "tt_n40C_1v80"):
        fields = rows[f"{corner}_nbti_10y_sp50"]
        assert fields[5::2] == ["mV", "mV", "ps", "ps", "ps", "ps"]
        assert float(fields[8]) > 0
    assert rows["ss_100C_1v60_nbti_10y_sp50"][3::2] == ["mV", "mV"]
