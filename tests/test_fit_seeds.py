"""The fit test on the ring's own sensitivity curves: series from a known parameter set with 1% noise
from each seed of a fixed list, series at the bounds of the fit, and a series past the curve."""
from dataclasses import replace

import pytest

from ivage import fit
from ivage.fit import FitError, Point

# seeds whose fit misses n by more than the bound, each a row fit:seed_N in signoff/pending
MISSES = {}


def seed_case(seed):
    if seed in MISSES:
        return pytest.param(seed, marks=pytest.mark.xfail(strict=True, reason=f"listed miss fit:seed_{seed}"))
    return seed


@pytest.mark.parametrize("seed", [seed_case(seed) for seed in fit.TEST_SEEDS])
def test_seed_recovers_n(ring_inputs, seed):
    curves, terms, base = ring_inputs
    result = fit.fit(fit.synthetic_series(curves, terms, base, seed), curves, terms, base)
    assert abs(result.values["n"] - base.n) <= fit.N_TOLERANCE
    assert result.fitted == ("A", "n", "EA")


@pytest.mark.parametrize("high", [True, False], ids=["upper", "lower"])
def test_series_at_the_bounds_of_the_fit(ring_inputs, high):
    curves, terms, base = ring_inputs
    truth = fit.bound_truth(curves, terms, base, high)
    result = fit.fit(fit.synthetic_series(curves, terms, truth), curves, terms, base)
    assert abs(result.values["n"] - truth.n) <= fit.N_TOLERANCE
    if high:
        # the longest, hottest point sits on the curve's end
        assert fit.model_dvth(truth, terms[125.0], 10.0) == pytest.approx(curves[125.0].end, rel=1e-9)


def test_series_past_the_curve_at_125_c_fails_naming_the_point(ring_inputs):
    curves, terms, base = ring_inputs
    points = fit.synthetic_series(curves, terms, base)
    past = curves[125.0].end_pct * 1.2
    points[-1] = Point(points[-1].years, 125.0, past)
    with pytest.raises(FitError, match=rf"the point at 10 years at 125 C \({past:g}%\) lies past the sensitivity "
                                       r"curve at tt_125C_1v80"):
        fit.fit(points, curves, terms, base)


def test_a_above_its_bound_leaves_the_curve(ring_inputs):
    # A = 0.2 V, n = 0.25 and EA = 80 meV put ten years at 125 C far past 300 mV
    curves, terms, base = ring_inputs
    with pytest.raises(FitError, match="lies off the sensitivity curve at tt_125C_1v80"):
        fit.synthetic_series(curves, terms, replace(base, A=0.2, n=0.25, EA=0.08))


def test_ring_terms_are_half_duty_at_the_reference_bias(ring_inputs):
    _, terms, _ = ring_inputs
    for temp, term in terms.items():
        assert term.duty == pytest.approx(0.5)
        assert term.factor == pytest.approx(1.0, abs=1e-3)
        assert term.temp_k == pytest.approx(temp + 273.15)
