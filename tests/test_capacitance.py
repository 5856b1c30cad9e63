import json
from pathlib import Path

import jinja2
import pytest

from ivage import age, capacitance, spice
from ivage.errors import IvageError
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
    # 30 fC over the 70% of the swing that the charge is counted over, in pF
    assert result["pins"]["A"]["rise"] == pytest.approx(30e-15 / (0.7 * vdd) / 1e-12)
    assert result["pins"]["A"]["fall"] == pytest.approx(30e-15 / (0.7 * vdd) / 1e-12)


def test_each_edge_has_an_instance_of_its_own_from_its_dc_state(fake_run):
    capacitance.characterise("clkinv_8", "tt_025C_1v80")
    sources = [line.split() for line in fake_run[-1].splitlines() if line.startswith("Vin")]
    assert [(fields[0], fields[4], fields[-1].rstrip(")")) for fields in sources] == [
        ("Vinrise0", "0", "1.8"), ("Vinfall0", "1.8", "0")]


def test_each_edge_counts_its_charge_until_its_ramp_has_covered_seventy_percent_of_the_swing(fake_run):
    result = capacitance.characterise("clkinv_8", "tt_025C_1v80")
    deck = fake_run[-1]
    # the grid's middle slew of 0.1225 ns from 20 to 80%, so a full ramp of 0.2041 ns from 50 ps on,
    # which a rising pin crosses at 70% of the supply and a falling one at 30%, both 70% of the way
    assert result["slew"] == pytest.approx(0.1224745, rel=1e-5)
    far = 50e-12 + 0.7 * 0.1224745e-9 / 0.6
    for edge in ("rise", "fall"):
        measure = next(line for line in deck.splitlines() if line.startswith(f"meas tran q{edge}0 "))
        assert float(measure.split("from=")[1].split()[0]) == pytest.approx(50e-12)
        assert float(measure.split("to=")[1]) == pytest.approx(far, rel=1e-5)


@pytest.mark.parametrize("charges, larger", [((-30e-15, 20e-15), "rise"), ((-20e-15, 30e-15), "fall")])
def test_rise_and_fall_keep_their_own_charge(kit_build, monkeypatch, charges, larger):
    path = states_path(CLKINV)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(STATES))
    monkeypatch.setattr(capacitance, "run", lambda deck, tag, expect: [
        {"high0": 0.0, "low0": 1.8, "qrise0": charges[0], "qfall0": charges[1]}])
    pins = capacitance.characterise("clkinv_8", "tt_025C_1v80")["pins"]["A"]
    smaller = "fall" if larger == "rise" else "rise"
    assert pins[larger] == pytest.approx(30e-15 / 1.26 / 1e-12) and pins[smaller] == pytest.approx(20e-15 / 1.26 / 1e-12)


# the product's deck against a second deck of its own, on the extracted nor3_4

PIN_CHARGE = Path(__file__).parent / "cases" / "pin_charge.sp.j2"


def test_pin_c_of_nor3_agrees_with_a_second_deck_on_each_edge(nor3_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(nor3_build))
    nor3 = "sky130_fd_sc_hd__nor3_4"
    product = capacitance.characterise(nor3, "tt_025C_1v80")["pins"]["C"]
    grid = reference(Kit(), "tt_025C_1v80")["grids"][nor3]["Y/C"]
    slew, load = grid["index_1"][3], grid["index_2"][1]
    start, ramp = 50e-12, slew * 1e-9 / 0.6
    deck = jinja2.Template(PIN_CHARGE.read_text()).render(
        models=Kit().models, netlist=age.netlist_path(nor3, "tt_025C_1v80").resolve(), start=start,
        end=start + ramp, far=start + 0.7 * ramp, stop=start + 3 * ramp + 2e-9, load=load * 1e-12)
    record = spice.run(deck, "pin_charge", expect=1)[0]
    # the charge over the first 70% of the swing, in pF
    assert product["rise"] == pytest.approx(abs(record["up"]) / 1.26 / 1e-12, rel=0.01)
    assert product["fall"] == pytest.approx(abs(record["down"]) / 1.26 / 1e-12, rel=0.01)
    # the two edges lie more than 5% apart, so the bound sees them swapped
    assert abs(product["rise"] - product["fall"]) > 0.05 * product["fall"]


NOR3 = "sky130_fd_sc_hd__nor3_4"
TWO_STATES = {"cell": NOR3, "inputs": ["A", "B", "C"], "outputs": ["Y"], "functions": {"Y": "!A&!B&!C"},
              "arcs": [{"name": f"A_Y__B0_C{level}", "output": "Y", "related": "A", "side": {"B": 0, "C": level},
                        "sense": "negative_unate", "when": None, "sdf_cond": None} for level in (0, 1)]
              + [{"name": "B_Y__A0_C0", "output": "Y", "related": "B", "side": {"A": 0, "C": 0},
                  "sense": "negative_unate", "when": None, "sdf_cond": None},
                 {"name": "C_Y__A0_B0", "output": "Y", "related": "C", "side": {"A": 0, "B": 0},
                  "sense": "negative_unate", "when": None, "sdf_cond": None}]}


@pytest.mark.parametrize("first, second", [(30e-15, 20e-15), (20e-15, 30e-15)])
def test_each_edge_takes_the_largest_of_the_pin_side_states(kit_build, monkeypatch, first, second):
    path = states_path(NOR3)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(TWO_STATES))
    record = {"qrise0": first, "qfall0": -second, "qrise1": second, "qfall1": -first,
              "qrise2": 10e-15, "qfall2": -10e-15, "qrise3": 10e-15, "qfall3": -10e-15}
    record.update({f"high{index}": 0.0 for index in range(4)})
    record.update({f"low{index}": 1.8 for index in range(4)})
    monkeypatch.setattr(capacitance, "run", lambda deck, tag, expect: [record])
    pin = capacitance.characterise("nor3_4", "tt_025C_1v80")["pins"]["A"]
    assert pin["rise"] == pytest.approx(30e-15 / 1.26 / 1e-12) and pin["fall"] == pytest.approx(30e-15 / 1.26 / 1e-12)
    assert pin["rise_state"] == ("A_Y__B0_C0" if first > second else "A_Y__B0_C1")
    assert pin["fall_state"] == ("A_Y__B0_C1" if first > second else "A_Y__B0_C0")


@pytest.mark.parametrize("record", [
    {"high0": 0.0, "low0": 1.8, "qrise0": None, "qfall0": 30e-15},
    {"high0": 0.0, "low0": 1.8, "qfall0": 30e-15},
])
def test_a_charge_that_was_not_measured_fails(kit_build, monkeypatch, record):
    path = states_path(CLKINV)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(STATES))
    monkeypatch.setattr(capacitance, "run", lambda deck, tag, expect: [record])
    with pytest.raises(IvageError, match="measured no charge"):
        capacitance.characterise("clkinv_8", "tt_025C_1v80")
