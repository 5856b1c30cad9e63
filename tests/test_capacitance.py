import json

import pytest

from ivage import capacitance
from ivage.kit import Kit, reference
from ivage.states import states_path

CLKINV = "sky130_fd_sc_hd__clkinv_8"
STATES = {"cell": CLKINV, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
          "arcs": [{"name": "A_Y", "output": "Y", "related": "A", "side": {}, "sense": "negative_unate",
                    "when": None, "sdf_cond": None}]}


@pytest.fixture
def fake_run(kit_build, monkeypatch):
    """Capacitance runs with a recorded answer: 30 fC each way at the corner's supply."""
    path = states_path(CLKINV)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(STATES))
    decks = []

    def run(deck, tag, expect):
        decks.append(deck)
        vdd = 1.6 if "ss_100C_1v60" in tag else 1.8
        return [{"high0": 0.0, "low0": vdd, "qrise0": -30e-15, "qfall0": 30e-15}]

    monkeypatch.setattr(capacitance, "run", run)
    return decks


@pytest.mark.parametrize("corner, kit_corner, vdd", [
    ("tt_025C_1v80", "tt_025C_1v80", 1.8),
    ("ss_100C_1v60", "ss_100C_1v60", 1.6),
    ("ss_100C_1v60_nbti_10y_sp50", "ss_100C_1v60", 1.6),
])
def test_capacitance_runs_at_the_middle_slew_of_the_corner_grid(fake_run, corner, kit_corner, vdd):
    grid = reference(Kit(), kit_corner)["grids"][CLKINV]["Y/A"]
    result = capacitance.characterise("clkinv_8", corner)
    assert result["slew"] == pytest.approx(grid["index_1"][3])
    assert f"{grid['index_2'][1]:.6e}".split("e")[0] in fake_run[-1]
    # 30 fC over the swing, in pF
    assert result["pins"]["A"]["rise"] == pytest.approx(30e-15 / vdd / 1e-12)


def test_each_edge_has_an_instance_of_its_own_from_its_dc_state(fake_run):
    capacitance.characterise("clkinv_8", "tt_025C_1v80")
    sources = [line.split() for line in fake_run[-1].splitlines() if line.startswith("Vin")]
    assert [(fields[0], fields[4], fields[-1].rstrip(")")) for fields in sources] == [
        ("Vinrise0", "0", "1.8"), ("Vinfall0", "1.8", "0")]
    instances = [line.split()[0] for line in fake_run[-1].splitlines() if line.startswith("Xdut")]
    assert instances == ["Xdutrise0", "Xdutfall0"]
