"""ivage check ring: its bounds, its reading of the library, and its stage delays against a hand calculation."""
import argparse

import pytest

from ivage import cli, fit, ring
from ivage.checks import ring as check
from ivage.checks.ring import CheckError
from ivage.errors import IvageError

SLEWS = [0.01, 0.04, 0.1]
LOADS = [0.005, 0.02, 0.05]
# corners all differ, and rise and fall differ at every point
RISE = [[0.020, 0.032, 0.061], [0.026, 0.041, 0.070], [0.039, 0.058, 0.091]]
FALL = [[0.016, 0.022, 0.038], [0.022, 0.029, 0.046], [0.031, 0.039, 0.057]]


def library(rise=RISE, fall=FALL, rise_cap="0.024", fall_cap="0.022", derate="1.0", cell="sky130_fd_sc_hd__clkinv_8"):
    def table(name, rows):
        values = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
        return (f'{name} ("delay_template_3x3") {{\n'
                f'index_1 ("{", ".join(map(str, SLEWS))}");\nindex_2 ("{", ".join(map(str, LOADS))}");\n'
                f'values ({values});\n}}\n')

    return f"""library ("sky130_fd_sc_hd__tt_025C_1v80") {{
time_unit : "1ns";
voltage_unit : "1V";
capacitive_load_unit (1.0, "pf");
nom_voltage : 1.8;
nom_temperature : 25.0;
input_threshold_pct_rise : 50.0;
input_threshold_pct_fall : 50.0;
output_threshold_pct_rise : 50.0;
output_threshold_pct_fall : 50.0;
slew_lower_threshold_pct_rise : 20.0;
slew_lower_threshold_pct_fall : 20.0;
slew_upper_threshold_pct_rise : 80.0;
slew_upper_threshold_pct_fall : 80.0;
slew_derate_from_library : {derate};
cell ("{cell}") {{
pin ("A") {{
direction : input;
rise_capacitance : {rise_cap};
fall_capacitance : {fall_cap};
}}
pin ("Y") {{
direction : output;
function : "!A";
timing () {{
related_pin : "A";
timing_sense : negative_unate;
{table("cell_rise", rise)}{table("cell_fall", fall)}}}
}}
}}
}}
"""


@pytest.fixture
def libs(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    (folder / "lib").mkdir(parents=True)
    return folder / "lib"


def bilinear(table, slew, load):
    """OpenSTA's lookup, written out for the test."""
    i = max(k for k in range(len(SLEWS) - 1) if SLEWS[k] <= slew) if slew > SLEWS[0] else 0
    j = max(k for k in range(len(LOADS) - 1) if LOADS[k] <= load) if load > LOADS[0] else 0
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j] + (1 - u) * v * table[i][j + 1]
            + u * v * table[i + 1][j + 1])


# Bounds

@pytest.mark.parametrize("predicted, passes", [(1.0999e9, True), (1.1001e9, False), (0.9001e9, True),
                                               (0.8999e9, False)])
def test_fresh_bound_both_ways(predicted, passes):
    assert check.fresh_agrees(predicted, 1.0e9) is passes


@pytest.mark.parametrize("predicted, passes", [(-0.1249, True), (-0.1251, False), (-0.0751, True), (-0.0749, False),
                                               (0.1, False)])
def test_drift_bound_both_ways_and_its_sign(predicted, passes):
    assert check.drift_agrees(predicted, -0.1) is passes


@pytest.mark.parametrize("curve_hz, passes", [(1.0099e9, True), (1.0101e9, False), (0.9901e9, True),
                                              (0.9899e9, False)])
def test_curve_bound_both_ways(curve_hz, passes):
    assert check.curve_agrees(curve_hz, 1.0e9) is passes


def test_drift_of_a_slower_ring_is_negative():
    assert check.drift(0.9e9, 1.0e9) == pytest.approx(-0.1)


# The library

def test_stage_model_reads_units_and_pins(libs):
    (libs / "fresh.lib").write_text(library())
    model = check.stage_model(libs / "fresh.lib")
    assert model["capacitance"] == {"rise": pytest.approx(0.024e-12), "fall": pytest.approx(0.022e-12)}
    assert model["tables"]["cell_rise"]["values"][2][1] == pytest.approx(0.058e-9)
    assert model["tables"]["cell_fall"]["index_2"] == pytest.approx([load * 1e-12 for load in LOADS])


@pytest.mark.parametrize("text, message", [
    (None, "no library"),
    ("library (x) { cell (y) { ", "cannot read"),
    (library(cell="sky130_fd_sc_hd__clkinv_4"), "holds no sky130_fd_sc_hd__clkinv_8"),
    (library(rise_cap="fast"), "rise_capacitance 'fast' is not a number"),
    (library(fall_cap="0"), "fall_capacitance 0 is not positive"),
    (library(fall_cap="-0.02"), "fall_capacitance -0.02 is not positive"),
    (library().replace('related_pin : "A"', 'related_pin : "B"'), "has no timing group"),
    (library().replace("cell_fall", "fall_transition"), "0 cell_fall tables"),
    (library(rise=RISE[:2]), "values are 2 rows"),
    (library().replace("0.058", "0.0x58"), "not a number"),
])
def test_stage_model_refuses_a_missing_or_garbled_library(libs, text, message):
    if text is not None:
        (libs / "fresh.lib").write_text(text)
    with pytest.raises(IvageError, match=message):
        check.stage_model(libs / "fresh.lib")


def test_stage_delays_against_a_hand_calculation_at_a_grid_point(libs):
    # fall time 0.04 ns drives the rising output at the rise capacitance 0.02 pF; rise time 0.1 ns drives
    # the falling output at the fall capacitance 0.05 pF
    (libs / "fresh.lib").write_text(library(rise_cap="0.02", fall_cap="0.05"))
    model = check.stage_model(libs / "fresh.lib")
    rise, fall = check.stage_delays(model, rise_time=0.1e-9, fall_time=0.04e-9)
    assert rise == pytest.approx(0.041e-9) and fall == pytest.approx(0.057e-9)
    assert check.predicted_frequency(model, 0.1e-9, 0.04e-9) == pytest.approx(1 / (2 * 11 * (0.041 + 0.057) / 2 * 1e-9))


def test_stage_delays_catch_swapped_transitions_and_capacitances(libs):
    (libs / "fresh.lib").write_text(library(rise_cap="0.02", fall_cap="0.05"))
    model = check.stage_model(libs / "fresh.lib")
    right = check.predicted_frequency(model, 0.1e-9, 0.04e-9)
    assert check.predicted_frequency(model, 0.04e-9, 0.1e-9) != pytest.approx(right, rel=0.01)
    (libs / "swapped.lib").write_text(library(rise_cap="0.05", fall_cap="0.02"))
    assert check.predicted_frequency(check.stage_model(libs / "swapped.lib"), 0.1e-9, 0.04e-9) != \
        pytest.approx(right, rel=0.01)


@pytest.mark.parametrize("rise_time, fall_time, rise_cap, fall_cap", [
    (0.07e-9, 0.023e-9, "0.011", "0.037"),  # off the grid in both axes
    (0.09e-9, 0.07e-9, "0.043", "0.031"),   # in the last interval of both axes
])
def test_stage_delays_off_the_grid(libs, rise_time, fall_time, rise_cap, fall_cap):
    (libs / "fresh.lib").write_text(library(rise_cap=rise_cap, fall_cap=fall_cap))
    model = check.stage_model(libs / "fresh.lib")
    rise, fall = check.stage_delays(model, rise_time, fall_time)
    assert rise == pytest.approx(bilinear(RISE, fall_time * 1e9, float(rise_cap)) * 1e-9, rel=1e-12)
    assert fall == pytest.approx(bilinear(FALL, rise_time * 1e9, float(fall_cap)) * 1e-9, rel=1e-12)


def test_slew_derate_scales_the_measured_transition(libs):
    (libs / "half.lib").write_text(library(derate="0.5"))
    (libs / "whole.lib").write_text(library())
    half = check.stage_delays(check.stage_model(libs / "half.lib"), 0.02e-9, 0.02e-9)
    whole = check.stage_delays(check.stage_model(libs / "whole.lib"), 0.04e-9, 0.04e-9)
    assert half == pytest.approx(whole)


# Whole check on made-up rings

def made_up_rings(monkeypatch, fresh_hz, aged_hz, curve_error=0.0, dvth=0.08):
    """Rings and curves in place of ngspice: the curve falls 1% per 10 mV."""
    def corner_ring(name):
        corner = ring.parse(name)
        frequency = fresh_hz if corner.fresh else aged_hz
        return {"corner": name, "frequency_hz": frequency, "rise_time_s": 0.04e-9, "fall_time_s": 0.04e-9,
                "dvth_v": 0.0 if corner.fresh else dvth}

    shifts = list(ring.CURVE_SHIFTS)

    def ring_curve(point, kit=None):
        return fit.Curve(point, shifts, [fresh_hz * (1 - shift) * (1 + curve_error) if shift else fresh_hz
                                         for shift in shifts])

    monkeypatch.setattr(ring, "corner_ring", corner_ring)
    monkeypatch.setattr(fit, "ring_curve", ring_curve)


def write_pair(libs, aged_scale):
    (libs / "tt_025C_1v80.lib").write_text(library())
    scaled = [[value * aged_scale for value in row] for row in RISE]
    (libs / "tt_025C_1v80_nbti_10y_sp50.lib").write_text(library(rise=scaled))


def liberty_frequencies(libs):
    return [check.predicted_frequency(check.stage_model(libs / name), 0.04e-9, 0.04e-9)
            for name in ("tt_025C_1v80.lib", "tt_025C_1v80_nbti_10y_sp50.lib")]


def test_check_passes_where_the_ring_follows_the_library(libs, monkeypatch):
    write_pair(libs, 1.2)
    fresh, aged = liberty_frequencies(libs)
    # the aged ring lies on the made-up curve at its shift
    made_up_rings(monkeypatch, fresh * 1.05, aged * 1.05, dvth=1 - aged / fresh)
    lines, failures = check.run("tt_025C_1v80_nbti_10y_sp50")
    assert failures == []
    assert any(line.startswith("drift at tt_025C_1v80_nbti_10y_sp50") for line in lines)


def test_check_fails_a_drift_that_the_library_does_not_show(libs, monkeypatch):
    write_pair(libs, 1.0)
    fresh, _ = liberty_frequencies(libs)
    made_up_rings(monkeypatch, fresh, fresh * 0.9)
    _, failures = check.run("tt_025C_1v80_nbti_10y_sp50")
    assert [failure for failure in failures if failure.startswith("drift at")]


def test_check_fails_a_fresh_ring_off_the_library(libs, monkeypatch):
    write_pair(libs, 1.2)
    fresh, aged = liberty_frequencies(libs)
    made_up_rings(monkeypatch, fresh * 1.2, aged * 1.2)
    _, failures = check.run("tt_025C_1v80_nbti_10y_sp50")
    assert [failure for failure in failures if failure.startswith("fresh frequency")]


def test_check_fails_a_curve_off_the_direct_ring(libs, monkeypatch):
    write_pair(libs, 1.2)
    fresh, aged = liberty_frequencies(libs)
    # the direct ring sits on the curve's own line at 80 mV; the curve is 2% high there
    made_up_rings(monkeypatch, fresh, fresh * (1 - 0.08), curve_error=0.02)
    _, failures = check.run("tt_025C_1v80_nbti_10y_sp50")
    assert [failure for failure in failures if failure.startswith("curve at")]


def test_check_fails_a_direct_ring_on_a_grid_point_of_the_curve(libs, monkeypatch):
    write_pair(libs, 1.2)
    fresh, aged = liberty_frequencies(libs)
    made_up_rings(monkeypatch, fresh, aged, dvth=0.075)
    _, failures = check.run("tt_025C_1v80_nbti_10y_sp50")
    assert [failure for failure in failures if "falls on a grid point" in failure]


@pytest.mark.parametrize("corner, message", [("tt_025C_1v80", "is a fresh corner"),
                                             ("tt_025C_1v80_nbti_10y_dc", "stressed under sp50, not dc")])
def test_check_refuses_other_corners(corner, message):
    with pytest.raises(CheckError, match=message):
        check.run(corner)


def test_check_fails_on_a_missing_library(libs, monkeypatch):
    (libs / "tt_025C_1v80.lib").write_text(library())
    made_up_rings(monkeypatch, 1e9, 0.9e9)
    assert cli.main(["check", "ring", "tt_025C_1v80_nbti_10y_sp50"]) == 1


def test_check_command_fails_on_a_failed_comparison(libs, monkeypatch):
    write_pair(libs, 1.0)
    fresh, _ = liberty_frequencies(libs)
    made_up_rings(monkeypatch, fresh, fresh * 0.9)
    with pytest.raises(CheckError, match="ring check failed"):
        check.main(argparse.Namespace(corner="tt_025C_1v80_nbti_10y_sp50"))
