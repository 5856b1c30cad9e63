import pytest

from ivage.interp import bilinear, interval, linear

SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.004, 0.02]
# every corner differs, and the surface is not bilinear, so each cell interpolates its own plane
VALUES = [[0.010, 0.020, 0.060],
          [0.015, 0.027, 0.071],
          [0.031, 0.046, 0.093],
          [0.090, 0.118, 0.180]]


def by_hand(i, j, x1, x2):
    u = (x1 - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (x2 - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low = VALUES[i][j] + u * (VALUES[i + 1][j] - VALUES[i][j])
    high = VALUES[i][j + 1] + u * (VALUES[i + 1][j + 1] - VALUES[i][j + 1])
    return low + v * (high - low)


def test_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    assert bilinear(SLEWS, LOADS, VALUES, 0.1, 0.01) == pytest.approx(by_hand(1, 1, 0.1, 0.01))
    assert bilinear(SLEWS, LOADS, VALUES, 0.03, 0.002) == pytest.approx(by_hand(0, 0, 0.03, 0.002))


def test_last_interval_in_both_axes():
    value = bilinear(SLEWS, LOADS, VALUES, 0.7, 0.015)
    assert value == pytest.approx(by_hand(2, 1, 0.7, 0.015))
    assert 0.046 < value < 0.180


def test_extrapolation_uses_end_intervals():
    assert bilinear(SLEWS, LOADS, VALUES, 1.5, 0.03) == pytest.approx(by_hand(2, 1, 1.5, 0.03))
    assert bilinear(SLEWS, LOADS, VALUES, 0.005, 0.0005) == pytest.approx(by_hand(0, 0, 0.005, 0.0005))


def test_axes_are_not_swapped():
    # a swapped lookup reads the load as a slew and lands far from the right value
    assert bilinear(SLEWS, LOADS, VALUES, 0.2, 0.004) == pytest.approx(0.046)
    assert bilinear(SLEWS, LOADS, VALUES, 0.05, 0.02) == pytest.approx(0.071)


def test_interval_and_linear():
    assert interval(SLEWS, 0.01) == 0
    assert interval(SLEWS, 0.05) == 1
    assert interval(SLEWS, 0.99) == 2
    assert interval(SLEWS, 1.0) == 2
    assert linear([0.0, 1.0, 3.0], [0.0, 2.0, 3.0], 2.0) == pytest.approx(2.5)


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, VALUES[:-1], 0.1, 0.01)
    with pytest.raises(ValueError):
        bilinear([0.1], LOADS, [VALUES[0]], 0.1, 0.01)
