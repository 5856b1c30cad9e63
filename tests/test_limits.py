import argparse
from types import SimpleNamespace

import pytest

from ivage import limits
from ivage.errors import IvageError

VALUES = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.3, "fall_transition": 0.4}
BENCH = SimpleNamespace(cell="sky130_fd_sc_hd__nor3_4", time=1e-9, limit=lambda slew, load: 0.5)


@pytest.mark.parametrize("order", [(0.1, 0.1003), (0.1003, 0.1)])
def test_spread_is_the_largest_less_the_least_in_either_order(order):
    rows = [(1.0, dict(VALUES, cell_rise=order[0])), (2.0, VALUES), (4.0, dict(VALUES, cell_rise=order[1]))]
    spread = limits.report(BENCH, "A_Y__B0_C0", 0.01, 0.0005, rows).splitlines()[-1].split()
    assert spread[0] == "spread"
    assert [float(value) for value in spread[1:]] == pytest.approx([0.3, 0.0, 0.0, 0.0])


@pytest.mark.parametrize("values", [[], [1.0, 0.0], [-1.0]])
def test_limits_must_be_positive(values):
    args = argparse.Namespace(cell="nor3_4", corner="tt_025C_1v80", arc="A_Y__B0_C0", slew=0.01, load=0.0005,
                              limits=values)
    with pytest.raises(IvageError, match="positive"):
        limits.main(args)


class Unsettled:
    def __init__(self, circuit, tag):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def run(self, block):
        return [{"delay": 2e-11, "slew": 1e-11, "settle": 0.9}]


def test_a_limit_too_short_to_settle_fails(kit_build, monkeypatch):
    from tests.test_char import NOR3, write_states

    write_states(NOR3)
    monkeypatch.setattr(limits, "Session", Unsettled)
    with pytest.raises(IvageError, match="did not settle within the limit of 0.2"):
        limits.sweep(NOR3, "tt_025C_1v80", "B_Y__A0_C0", 0.01, 0.0005, [0.2])
