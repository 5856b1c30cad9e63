"""The fit of A, n and EA: series reading, the curve, the bounds of A, and the fit on curves made up here."""
import argparse
import math
import re
from dataclasses import replace

import pytest

from ivage import cli, fit, stress
from ivage.fit import Curve, FitError, Point, Stress

SHIFTS = [0.0375 * step for step in range(9)]
HEADER = "years,temp_c,freq_shift_pct\n"


def frequencies(scale=1.0):
    """A curve that falls faster than linearly, unlike at every step."""
    return [1e9 / (1 + scale * (1.6 * shift + 2.5 * shift * shift)) for shift in SHIFTS]


def made_up():
    """Curves at 25 C and 125 C and the ring's stress terms there (D = 0.5, S = 1)."""
    curves = {25.0: Curve("tt_025C_1v80", SHIFTS, frequencies()), 125.0: Curve("tt_125C_1v80", SHIFTS, frequencies(1.2))}
    terms = {25.0: Stress(298.15, 0.5, 1.0), 125.0: Stress(398.15, 0.5, 1.0)}
    return curves, terms, stress.read_model()


def write(tmp_path, text, name="series.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Series

def test_series_reads_points(tmp_path):
    path = write(tmp_path, HEADER + "1,25,-3.5\n10,125,-12.25\n")
    assert fit.read_series(path) == [Point(1.0, 25.0, -3.5), Point(10.0, 125.0, -12.25)]


def test_series_columns_in_any_order_with_spaces(tmp_path):
    path = write(tmp_path, "temp_c, freq_shift_pct ,years\n25, -3.5, 1\n")
    assert fit.read_series(path) == [Point(1.0, 25.0, -3.5)]


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("   \n", "is empty"),
    (HEADER, "holds no data rows"),
    ("years,temp_c\n1,25\n", "lacks the column freq_shift_pct"),
    ("years,freq\n1,25\n", "lacks the columns temp_c, freq_shift_pct"),
    (HEADER + "1,25,fast\n", "line 2: freq_shift_pct 'fast' is not a number"),
    (HEADER + "1,,-3\n", "line 2: temp_c '' is not a number"),
    (HEADER + "1,25,nan\n", "is not a finite number"),
    (HEADER + "1,25,-3\n-1,25,-3\n", "line 3: negative stress time -1 years"),
    (HEADER + "-1e-9,25,-3\n", "negative stress time"),
    (HEADER + "0,25,-3\n", "a point at 0 years carries no shift"),
    (HEADER + "1,25,-3\n1,25,-3\n", "line 3 repeats the point of line 2"),
    (HEADER + "1,25,-3\n1.0,25.0,-3.1\n", "line 3 repeats the point of line 2"),
    (HEADER + "1,25,0\n", "is not negative"),
    (HEADER + "1,25,1e-9\n", "is not negative"),
    (HEADER + "1,25.5,-3\n", "25.5 C is not a whole number of degrees"),
])
def test_series_refuses(tmp_path, text, message):
    with pytest.raises(FitError, match=message):
        fit.read_series(write(tmp_path, text))


def test_series_just_inside_the_limits(tmp_path):
    path = write(tmp_path, HEADER + "1e-9,25,-1e-9\n")
    assert fit.read_series(path) == [Point(1e-9, 25.0, -1e-9)]


def test_missing_series_file(tmp_path):
    with pytest.raises(FitError, match="no series file"):
        fit.read_series(tmp_path / "absent.csv")


@pytest.mark.parametrize("temp, name", [(25, "tt_025C_1v80"), (125, "tt_125C_1v80"), (-40, "tt_n40C_1v80"),
                                        (0, "tt_000C_1v80")])
def test_operating_point_of_a_temperature(temp, name):
    assert fit.operating_point(temp) == name


# Curve

def test_curve_holds_its_grid_points():
    curve = Curve("tt_025C_1v80", SHIFTS, frequencies())
    for shift, frequency in zip(SHIFTS, frequencies()):
        assert curve.shift_pct(shift) == pytest.approx(100 * (frequency / 1e9 - 1), abs=1e-12)


@pytest.mark.parametrize("dvth", [0.01, 0.2, 0.29])
def test_curve_off_its_grid_and_in_the_last_interval(dvth):
    # between the grid points, PCHIP lies between its neighbours and close to the smooth function
    curve = Curve("tt_025C_1v80", SHIFTS, frequencies())
    exact = 100 * (1 / (1 + 1.6 * dvth + 2.5 * dvth * dvth) - 1)
    below = max(shift for shift in SHIFTS if shift <= dvth)
    above = min(shift for shift in SHIFTS if shift > dvth)
    value = curve.shift_pct(dvth)
    assert curve.shift_pct(above) < value < curve.shift_pct(below)
    assert value == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("dvth", [-1e-6, 0.3 * (1 + 1e-6), 0.31, float("nan")])
def test_curve_refuses_a_shift_off_its_span(dvth):
    curve = Curve("tt_125C_1v80", SHIFTS, frequencies())
    with pytest.raises(FitError, match="off the sensitivity curve at tt_125C_1v80, which spans 0 to 300 mV"):
        curve.shift_pct(dvth)


def test_curve_frequency_from_its_zero():
    curve = Curve("tt_025C_1v80", SHIFTS, frequencies())
    assert curve.frequency(0.0) == pytest.approx(1e9)
    assert curve.frequency(SHIFTS[3]) == pytest.approx(frequencies()[3])
    assert curve.frequency(0.3) == pytest.approx(frequencies()[-1])


def test_curve_takes_its_end():
    curve = Curve("tt_025C_1v80", SHIFTS, frequencies())
    assert curve.shift_pct(0.3) == pytest.approx(curve.end_pct)


@pytest.mark.parametrize("dvth", [0.0, 0.02, 0.15, 0.29, 0.3])
def test_curve_inverse(dvth):
    curve = Curve("tt_025C_1v80", SHIFTS, frequencies())
    assert curve.dvth_for(curve.shift_pct(dvth)) == pytest.approx(dvth, abs=1e-9)


def test_curve_inverse_past_the_end():
    curve = Curve("tt_025C_1v80", SHIFTS, frequencies())
    assert curve.dvth_for(curve.end_pct * 1.001) is None


@pytest.mark.parametrize("shifts, values, message", [
    (SHIFTS, frequencies()[:-1], "9 shifts and 8 frequencies"),
    ([0.01] + SHIFTS[1:], frequencies(), "do not rise from 0"),
    (SHIFTS[:4] + [SHIFTS[3]] + SHIFTS[5:], frequencies(), "do not rise from 0"),
    (SHIFTS, frequencies()[:4] + [frequencies()[3]] + frequencies()[5:], "does not fall with every step"),
    (SHIFTS, frequencies()[:4] + [frequencies()[3] * 1.001] + frequencies()[5:], "does not fall with every step"),
    (SHIFTS, [0.0] + frequencies()[1:], "not all positive"),
])
def test_curve_refuses_a_garbled_curve(shifts, values, message):
    with pytest.raises(FitError, match=message):
        Curve("tt_025C_1v80", shifts, values)


# Bounds of A

def test_upper_bound_puts_the_hottest_longest_point_on_the_curve_end():
    curves, terms, base = made_up()
    points = [Point(10.0, 125.0, -5.0), Point(1.0, 25.0, -1.0)]
    upper = fit.upper_bound(points, curves, terms, base)
    worst = max(fit.model_dvth(replace(base, A=upper, n=n, EA=ea), terms[125.0], 10.0) for n, ea in fit.ends())
    assert worst == pytest.approx(0.3, rel=1e-12)


def test_upper_bound_by_the_design_review_figure():
    # A = 0.2 V, n = 0.25, EA = 80 meV: ten years at 125 C and D = 0.5 give 640 mV
    _, terms, base = made_up()
    assert fit.model_dvth(replace(base, A=0.2, n=0.25, EA=0.08), terms[125.0], 10.0) == pytest.approx(0.640, abs=0.002)
    curves, terms, base = made_up()
    upper = fit.upper_bound([Point(10.0, 125.0, -5.0)], curves, terms, base)
    assert upper == pytest.approx(0.2 * 0.3 / fit.model_dvth(replace(base, A=0.2, n=0.25, EA=0.08), terms[125.0], 10.0))


def test_upper_bound_takes_the_lower_n_below_two_years():
    # (D t)^n falls with n where D t < 1, so n = 0.1 sets the bound of a series that ends at one year
    curves, terms, base = made_up()
    upper = fit.upper_bound([Point(1.0, 125.0, -2.0)], curves, terms, base)
    low_n = fit.model_dvth(replace(base, A=upper, n=0.1, EA=0.08), terms[125.0], 1.0)
    high_n = fit.model_dvth(replace(base, A=upper, n=0.25, EA=0.08), terms[125.0], 1.0)
    assert low_n == pytest.approx(0.3, rel=1e-12) and high_n < low_n


def test_upper_bound_never_above_the_model_bound():
    curves, terms, base = made_up()
    assert fit.upper_bound([Point(0.001, 25.0, -0.1)], curves, terms, base) == pytest.approx(0.2)


def test_point_past_the_curve_fails_naming_it():
    curves, terms, base = made_up()
    past = curves[125.0].end_pct * 1.05
    points = [Point(1.0, 25.0, curves[25.0].shift_pct(0.05)), Point(10.0, 125.0, past)]
    with pytest.raises(FitError, match=rf"the point at 10 years at 125 C \({past:g}%\) lies past the sensitivity "
                                       r"curve at tt_125C_1v80, which ends at"):
        fit.fit(points, curves, terms, base)


def test_point_beyond_the_reach_of_the_bounds_fails_naming_it():
    # on the curve, but more than A at its bound reaches at 0.1 years
    curves, terms, base = made_up()
    points = [Point(10.0, 125.0, curves[125.0].shift_pct(0.1)), Point(0.1, 125.0, curves[125.0].shift_pct(0.25))]
    with pytest.raises(FitError, match=r"the point at 0.1 years at 125 C .* needs a shift of 250.00 mV, more than "
                                       r"the bounds reach there"):
        fit.fit(points, curves, terms, base)


# Fit on the made-up curves

def test_fit_recovers_a_noise_free_series():
    curves, terms, base = made_up()
    truth = replace(base, A=0.045, n=0.18, EA=0.075)
    result = fit.fit(fit.synthetic_series(curves, terms, truth), curves, terms, base)
    assert result.values["A"] == pytest.approx(truth.A, rel=1e-4)
    assert result.values["n"] == pytest.approx(truth.n, abs=1e-5)
    assert result.values["EA"] == pytest.approx(truth.EA, abs=1e-5)
    assert result.fitted == ("A", "n", "EA")


def test_fit_gives_standard_errors_that_grow_with_the_noise():
    curves, terms, base = made_up()
    quiet = fit.fit(fit.synthetic_series(curves, terms, base, seed=3, noise=0.001), curves, terms, base)
    loud = fit.fit(fit.synthetic_series(curves, terms, base, seed=3, noise=0.01), curves, terms, base)
    for name in ("A", "n", "EA"):
        assert 0 < quiet.errors[name] < loud.errors[name]


def test_fit_at_one_temperature_holds_ea():
    curves, terms, base = made_up()
    truth = replace(base, A=0.05, n=0.2, EA=0.065)
    points = fit.synthetic_series(curves, terms, truth, temps=(125.0,))
    result = fit.fit(points, curves, terms, base)
    assert result.fitted == ("A", "n")
    assert result.values["EA"] == base.EA
    assert "EA" not in result.errors
    assert result.values["n"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("high", [True, False])
def test_fit_at_the_bounds(high):
    curves, terms, base = made_up()
    truth = fit.bound_truth(curves, terms, base, high)
    result = fit.fit(fit.synthetic_series(curves, terms, truth), curves, terms, base)
    assert abs(result.values["n"] - truth.n) <= fit.N_TOLERANCE


def test_noise_is_fixed_by_the_seed_and_differs_between_seeds():
    curves, terms, base = made_up()
    first = fit.synthetic_series(curves, terms, base, seed=5)
    assert first == fit.synthetic_series(curves, terms, base, seed=5)
    assert first != fit.synthetic_series(curves, terms, base, seed=6)
    exact = fit.synthetic_series(curves, terms, base)
    ratios = [point.shift_pct / clean.shift_pct - 1 for point, clean in zip(first, exact)]
    assert 0.001 < max(abs(ratio) for ratio in ratios) < 0.05


def test_test_row_marks_a_miss_just_past_the_bound():
    result = fit.Result(values={"A": 0.05, "n": 0.232 + 0.0201, "EA": 0.07}, errors={}, fitted=("A", "n", "EA"),
                        a_upper=0.09, temperatures=(25.0, 125.0), evaluations=10, residual=0.0)
    truth = stress.Model(0.0559, 0.232, 0.07, 300.15, 2e8)
    assert fit.test_row("defaults", 1, result, truth)["result"] == "miss"
    result.values["n"] = 0.232 - 0.0199
    assert fit.test_row("defaults", 1, result, truth)["result"] == "pass"


def test_model_shift_matches_a_hand_calculation():
    # 55.9 mV x exp(0.070 / k x (1/300.15 - 1/298.15)) x (0.5 x 10)^0.232 at S = 1
    _, terms, base = made_up()
    hand = 0.0559 * math.exp(0.070 / 8.617333262e-5 * (1 / 300.15 - 1 / 298.15)) * 5 ** 0.232
    assert fit.model_dvth(base, terms[25.0], 10.0) == pytest.approx(hand, rel=1e-12)
    assert hand * 1e3 == pytest.approx(79.74, abs=0.01)


def test_fit_command_needs_a_series():
    with pytest.raises(FitError, match="needs a series file"):
        fit.main(argparse.Namespace(series=None, test=False))
    assert cli.main(["fit", "/nonexistent/series.csv"]) == 1


# The ring bench's own series

TABLE = ("operating_point,temp_c,years,corner,dvth_mv,frequency_mhz,period_ps,shift_pct,rise_time_ps,fall_time_ps\n"
         "tt_025C_1v80,25,0,tt_025C_1v80,0.000,900.000,1111.1,0.0000,41,38\n"
         "tt_025C_1v80,25,10,tt_025C_1v80_nbti_10y_sp50,79.740,850.000,1176.5,-5.5556,44,38\n")


def test_ring_series_takes_the_aged_rings(tmp_path):
    assert fit.ring_series(write(tmp_path, TABLE)) == [Point(10.0, 25.0, -5.5556)]


@pytest.mark.parametrize("text, message", [
    (None, "no frequency table"),
    (TABLE.replace("-5.5556", "slow"), "line 3 is garbled"),
    (TABLE.replace("shift_pct", "shift"), "line 2 is garbled"),
    (TABLE.splitlines(keepends=True)[0] + TABLE.splitlines(keepends=True)[1], "holds no aged ring"),
])
def test_ring_series_refuses(tmp_path, text, message):
    path = tmp_path / "frequency.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError, match=message):
        fit.ring_series(path)


# The command on made-up curves

def test_fit_command_prints_values_errors_and_the_bound(tmp_path, monkeypatch, capsys):
    curves, terms, base = made_up()
    monkeypatch.setattr(fit, "inputs", lambda points, kit=None: (curves, terms, base))
    truth = replace(base, A=0.05, n=0.2, EA=0.075)
    rows = "".join(f"{point.years:g},{point.temp_c:g},{point.shift_pct!r}\n"
                   for point in fit.synthetic_series(curves, terms, truth, seed=4))
    fit.main(argparse.Namespace(series=str(write(tmp_path, HEADER + rows)), test=False))
    out = capsys.readouterr().out
    assert "A bounded by 5 to" in out and "the curve's end at 125 C and 10 years" in out
    assert re.search(r"^  n +0\.(19|20)\d+ +\+/- ", out, re.M)
    assert re.search(r"^  EA +7\d\.\d+ meV +\+/- ", out, re.M)
    assert "held" not in out


def test_fit_command_says_when_it_holds_ea(tmp_path, monkeypatch, capsys):
    curves, terms, base = made_up()
    monkeypatch.setattr(fit, "inputs", lambda points, kit=None: (curves, terms, base))
    rows = "".join(f"{point.years:g},{point.temp_c:g},{point.shift_pct!r}\n"
                   for point in fit.synthetic_series(curves, terms, base, temps=(25.0,)))
    fit.main(argparse.Namespace(series=str(write(tmp_path, HEADER + rows)), test=False))
    out = capsys.readouterr().out
    assert "one temperature in the series (25 C), so EA is held at 70 meV and only A and n are fitted" in out
    assert re.search(r"^  EA +70\.0000 meV +held at the model's value", out, re.M)
    assert "(the model's own bound)" in out
