import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ivage import cli, spice, states, stress
from ivage.corner import CornerError
from ivage.kit import Kit
from ivage.states import StatesError
from ivage.stress import StressError

ROOT = Path(__file__).resolve().parent.parent
CLKINV = "sky130_fd_sc_hd__clkinv_8"
NOR3 = "sky130_fd_sc_hd__nor3_4"
DEFAULT_MODEL = {"A": "55.9 mV", "n": "0.232", "EA": "0.070 eV", "Tref": "300.15 K", "E0": "2 MV/cm"}
K = 8.617333262e-5


def write_toml(path, values, tables=None):
    lines = [f"{key} = {json.dumps(value) if isinstance(value, str) else value}" for key, value in values.items()]
    for name, table in (tables or {}).items():
        lines.append(f"[{name}]")
        lines += [f"{key} = {json.dumps(value) if isinstance(value, str) else value}" for key, value in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def model_file(tmp_path, **changes):
    values = dict(DEFAULT_MODEL)
    for key, value in changes.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    return write_toml(tmp_path / "nbti.toml", values)


def hand_arrhenius(celsius):
    return math.exp(0.070 / K * (1 / 300.15 - 1 / (celsius + 273.15)))


# session build: clkinv_8 and nor3_4 extracted, States and tt_025C_1v80 bias

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress_build")
    environment = dict(os.environ, IVAGE_BUILD=str(folder))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        for cell in (CLKINV, NOR3):
            extraction = subprocess.run([sys.executable, "-m", "ivage", "extract", cell], cwd=ROOT,
                                        env=environment, capture_output=True, text=True)
            assert extraction.returncode == 0, f"ivage extract {cell} failed:\n{extraction.stderr}"
            states.main(argparse.Namespace(cell=cell, corner=None))
            states.main(argparse.Namespace(cell=cell, corner="tt_025C_1v80"))
        stress.vth0("tt", 25.0)
    return folder


@pytest.fixture
def in_build(built, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(built))
    return built


def read_report(path):
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader)
        return header, [dict(zip(header, row)) for row in reader]


def netlist_pmos(folder, cell):
    netlist = Path(folder) / "extracted" / f"{cell}.spice"
    return [line.split() for line in netlist.read_text().splitlines()
            if line.startswith("X") and "sky130_fd_pr__pfet_01v8_hvt" in line]


# units

@pytest.mark.parametrize("kind, text, value", [
    ("voltage", "55.9 mV", 0.0559), ("voltage", "0.0559 V", 0.0559), ("voltage", "55.9mV", 0.0559),
    ("energy", "70 meV", 0.070), ("energy", "0.070 eV", 0.070),
    ("temperature", "300.15 K", 300.15),
    ("field", "2 MV/cm", 2e8), ("field", "2e6 V/cm", 2e8), ("field", "2e8 V/m", 2e8),
    ("number", "0.232", 0.232), ("number", " .232 ", 0.232),
])
def test_quantity_units(kind, text, value):
    assert stress.quantity(text, kind, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("key, value", [("A", 0.0559), ("n", 0.232), ("EA", 0.07), ("Tref", 300), ("E0", 2)])
def test_bare_number_refused(tmp_path, key, value):
    with pytest.raises(StressError, match=f"{key}: .*bare number"):
        stress.read_model(model_file(tmp_path, **{key: value}))


@pytest.mark.parametrize("key, text, message", [
    ("A", "70 meV", "unit 'meV' in '70 meV' is not a unit of voltage"),
    ("A", "55.9 mv", "unit 'mv' .* is not a unit of voltage"),
    ("A", "55.9", "unit 'none' .* is not a unit of voltage"),
    ("EA", "0.070 V", "unit 'V' .* is not a unit of energy"),
    ("n", "0.232 V", "must be a plain number"),
    ("Tref", "27 C", "unit 'C' .* is not a unit of temperature"),
    ("E0", "2 MV", "unit 'MV' .* is not a unit of field"),
    ("E0", "2 eV", "unit 'eV' .* is not a unit of field"),
    ("A", "55.9 mV mV", "cannot read"),
    ("A", "about 56 mV", "cannot read"),
    ("A", ["55.9 mV"], "is not a string"),
])
def test_wrong_unit_refused(tmp_path, key, text, message):
    with pytest.raises(StressError, match=f"{key}: .*{message}"):
        stress.read_model(model_file(tmp_path, **{key: text}))


@pytest.mark.parametrize("key, inside, outside", [
    ("A", "5.01 mV", "4.99 mV"), ("A", "199.9 mV", "200.1 mV"), ("A", "0.005 V", "0.0049 V"),
    ("n", "0.1001", "0.0999"), ("n", "0.2499", "0.2501"), ("n", "0.25", "0.26"),
    ("EA", "60.1 meV", "59.9 meV"), ("EA", "79.9 meV", "80.1 meV"), ("EA", "0.080 eV", "0.0801 eV"),
])
def test_bounds(tmp_path, key, inside, outside):
    model = stress.read_model(model_file(tmp_path, **{key: inside}))
    assert getattr(model, key) == pytest.approx(stress.quantity(inside, stress.PARAMETERS[key][0], "test"))
    with pytest.raises(StressError, match=f"{key} = .* is outside"):
        stress.read_model(model_file(tmp_path, **{key: outside}))


@pytest.mark.parametrize("key, text", [("Tref", "0 K"), ("E0", "-2 MV/cm"), ("A", "-55.9 mV")])
def test_non_positive_refused(tmp_path, key, text):
    with pytest.raises(StressError, match=key):
        stress.read_model(model_file(tmp_path, **{key: text}))


@pytest.mark.parametrize("key", list(DEFAULT_MODEL))
def test_missing_key_refused(tmp_path, key):
    with pytest.raises(StressError, match=f"missing keys {key}"):
        stress.read_model(model_file(tmp_path, **{key: None}))


def test_unknown_key_refused(tmp_path):
    with pytest.raises(StressError, match="unknown keys B"):
        stress.read_model(model_file(tmp_path, B="1 V"))


def test_model_file_missing_or_garbled(tmp_path):
    with pytest.raises(StressError, match="no NBTI model file"):
        stress.read_model(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('A = "55.9 mV\n')
    with pytest.raises(StressError, match="not valid TOML"):
        stress.read_model(garbled)


def test_default_model():
    model = stress.read_model()
    assert (model.A, model.n, model.EA, model.Tref, model.E0) == pytest.approx((0.0559, 0.232, 0.070, 300.15, 2e8))


# oxide thickness from the kit

def test_tox_from_kit():
    assert stress.read_tox() == pytest.approx(4.23e-9, rel=1e-12)


def fet_file(tmp_path, body, name="sky130_fd_pr__pfet_01v8_hvt"):
    path = tmp_path / "models_fet.spice"
    path.write_text(f".subckt sky130_fd_pr__pfet_01v8 d g s b\n+ toxe = 9E-9\n.ends sky130_fd_pr__pfet_01v8\n"
                    f".subckt {name} d g s b\n{body}.ends {name}\n"
                    f".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\n+ toxe = 8E-9\n.ends\n")
    return path


def test_tox_one_value(tmp_path):
    body = "* + toxe = 5E-9\n.model p.1 pmos\n+ epsrox = 3.9 toxe = 4.1E-9\n.model p.2 pmos\n+ toxe=4.1E-9 toxm = 5E-9\n"
    assert stress.read_tox(fet_file(tmp_path, body)) == pytest.approx(4.1e-9)


@pytest.mark.parametrize("body, message", [
    ("+ toxe = 4.1E-9\n+ toxe = 4.2E-9\n", "different toxe values"),
    ("+ toxe = 4.2E-9\n+ toxe = 4.1E-9\n", "different toxe values"),
    ("+ toxm = 4.1E-9\n", "sets no toxe"),
    ("+ toxe = {tox_nom}\n", "cannot read toxe"),
])
def test_tox_refused(tmp_path, body, message):
    with pytest.raises(StressError, match=message):
        stress.read_tox(fet_file(tmp_path, body))


def test_tox_missing_subckt_or_file(tmp_path):
    with pytest.raises(StressError, match="no subcircuit sky130_fd_pr__pfet_01v8_hvt"):
        stress.read_tox(fet_file(tmp_path, "+ toxe = 4.1E-9\n", name="other"))
    with pytest.raises(StressError, match="no kit model file"):
        stress.read_tox(tmp_path / "none.spice")


# bias factor, temperature and duty

@pytest.mark.parametrize("vth0", [0.5, 0.8717, 1.0])
def test_bias_factor_reference_is_one(vth0):
    assert stress.bias_factor(1.80, vth0, 4.23e-9, 2e8) == pytest.approx(1.0, rel=1e-12)


def test_bias_factor_zero_up_to_vth0():
    assert stress.bias_factor(0.87, 0.87, 4.23e-9, 2e8) == 0
    assert stress.bias_factor(0.5, 0.87, 4.23e-9, 2e8) == 0
    assert stress.bias_factor(0.0, 0.87, 4.23e-9, 2e8) == 0
    assert stress.bias_factor(0.871, 0.87, 4.23e-9, 2e8) > 0


def test_bias_factor_at_1v60():
    # overdrive 1.60 - 0.87 = 0.73 V against 0.93 V at the reference; the field drops by 0.2 V / 4.23 nm
    expected = (0.73 / 0.93) * math.exp(-0.2 / 4.23e-9 / 2e8)
    assert expected == pytest.approx(0.619683, rel=1e-6)
    assert stress.bias_factor(1.60, 0.87, 4.23e-9, 2e8) == pytest.approx(expected, rel=1e-12)
    assert stress.bias_factor(1.95, 0.87, 4.23e-9, 2e8) > 1


def test_arrhenius():
    model = stress.read_model()
    assert stress.arrhenius(300.15, model) == pytest.approx(1.0, rel=1e-12)
    assert stress.arrhenius(298.15, model) == pytest.approx(0.982009, rel=1e-6)
    assert stress.arrhenius(298.15, model) == pytest.approx(hand_arrhenius(25), rel=1e-12)
    cold, room, hot = (stress.arrhenius(t + 273.15, model) for t in (-40, 25, 125))
    assert cold < room < hot


def test_combine_reduces_to_duty_power():
    duty, factor = stress.combine([(0.25, 1.0), (0.25, 0.0), (0.5, 1.0)], 0.232)
    assert duty == pytest.approx(0.75)
    assert factor == pytest.approx(1.0, rel=1e-12)
    model = stress.read_model()
    assert stress.shift(model, factor, 300.15, duty, 10) == pytest.approx(0.0559 * 7.5 ** 0.232, rel=1e-12)


def test_combine_weak_vector():
    duty, factor = stress.combine([(0.5, 1.0), (0.5, 0.5)], 0.25)
    assert duty == pytest.approx(1.0)
    assert factor == pytest.approx((0.5 + 0.5 * 0.5 ** 4) ** 0.25, rel=1e-12)


def test_combine_unstressed():
    assert stress.combine([(0.5, 0.0), (0.5, 0.0)], 0.232) == (0.0, 0.0)
    assert stress.shift(stress.read_model(), 0.0, 300.15, 0.0, 10) == 0.0


# profiles

def test_sp50_and_dc_profiles():
    sp50 = stress.read_profile("sp50")
    assert (sp50.kind, sp50.probability, sp50.pins) == ("probability", 0.5, {})
    assert stress.pin_probabilities(sp50, ["A", "B"], "cell") == {"A": 0.5, "B": 0.5}
    assert stress.read_profile("dc").kind == "dc"


def test_pin_overrides(tmp_path):
    write_toml(tmp_path / "skew.toml", {"kind": "probability", "probability": "0.5"}, {"pins": {"A": "0.9"}})
    profile = stress.read_profile("skew", tmp_path)
    probabilities = stress.pin_probabilities(profile, ["A", "B"], "cell")
    assert probabilities == {"A": 0.9, "B": 0.5}
    assert stress.vector_probability({"A": 1, "B": 0}, probabilities) == pytest.approx(0.45)
    assert stress.vector_probability({"A": 0, "B": 0}, probabilities) == pytest.approx(0.05)
    total = sum(stress.vector_probability({"A": a, "B": b}, probabilities) for a in (0, 1) for b in (0, 1))
    assert total == pytest.approx(1.0)
    with pytest.raises(StressError, match="names pins A, which cell lacks"):
        stress.pin_probabilities(profile, ["B", "C"], "cell")


@pytest.mark.parametrize("text, good", [("0", True), ("1", True), ("1.01", False), ("-0.01", False), ("1.0001", False)])
def test_probability_limits(tmp_path, text, good):
    write_toml(tmp_path / "edge.toml", {"kind": "probability", "probability": text})
    write_toml(tmp_path / "pin.toml", {"kind": "probability", "probability": "0.5"}, {"pins": {"A": text}})
    if good:
        assert stress.read_profile("edge", tmp_path).probability == float(text)
        assert stress.read_profile("pin", tmp_path).pins == {"A": float(text)}
    else:
        with pytest.raises(StressError, match="outside 0 to 1"):
            stress.read_profile("edge", tmp_path)
        with pytest.raises(StressError, match="pin A: probability .* outside 0 to 1"):
            stress.read_profile("pin", tmp_path)


@pytest.mark.parametrize("values, tables, message", [
    ({"kind": "probability", "probability": 0.5}, None, "bare number"),
    ({"kind": "probability", "probability": "0.5", "duty": "0.5"}, None, "unknown keys duty"),
    ({"kind": "probability"}, None, "missing key probability"),
    ({"kind": "dc", "probability": "0.5"}, None, "unknown keys probability for kind 'dc'"),
    ({"kind": "ac"}, None, "kind 'ac' is not one of"),
    ({"probability": "0.5"}, None, "kind None"),
    ({"kind": "probability", "probability": "0.5"}, {"pins": {"A": 0.9}}, "bare number"),
    ({"kind": "probability", "probability": "half"}, None, "cannot read"),
])
def test_bad_profile(tmp_path, values, tables, message):
    write_toml(tmp_path / "bad.toml", values, tables)
    with pytest.raises(StressError, match=message):
        stress.read_profile("bad", tmp_path)


def test_profile_missing_or_garbled(tmp_path):
    with pytest.raises(StressError, match="no profile 'sp75' file"):
        stress.read_profile("sp75", tmp_path)
    (tmp_path / "broken.toml").write_text("kind = probability\n")
    with pytest.raises(StressError, match="not valid TOML"):
        stress.read_profile("broken", tmp_path)


# |Vth0| of the unit device

def test_vth0_below_the_stress_supplies(in_build):
    # S divides by 1.80 V - |Vth0|, and a 1.60 V corner must still stress its PMOS
    assert 0.0 < stress.vth0("tt", 25.0) < 1.60
    assert 0.0 < stress.vth0("ss", 100.0) < 1.60


def test_vth0_hotter_is_smaller(in_build):
    assert stress.vth0("tt", 125.0) < stress.vth0("tt", 25.0)


def test_vth0_agrees_with_model_vth(in_build):
    # BSIM4's own threshold at the measured bias, from an operating point of the same device
    measured = stress.vth0("tt", 25.0)
    deck = stress.vth0_deck("tt", 25.0).split(".control")[0].replace("Vgate gate 0 0", f"Vgate gate 0 {-measured}")
    deck += (".control\nop\necho \"ivage: vth=$&@m.xunit.msky130_fd_pr__pfet_01v8_hvt[vth]\"\n.endc\n.end\n")
    model = spice.run(deck, "vth0/check", expect=1)[0]["vth"]
    assert abs(measured - abs(model)) < 0.03


def test_vth0_cached(in_build, monkeypatch):
    value = stress.vth0("tt", 25.0)
    data = json.loads((in_build / "vth0" / "tt_025C.json").read_text())
    assert data["vth0"] == value
    assert data["current"] == pytest.approx(100e-9 / 0.15)
    assert data["vds"] == -0.1
    monkeypatch.setattr(stress, "run_vth0", lambda *args, **kwargs: pytest.fail("ngspice run despite the cache"))
    assert stress.vth0("tt", 25.0) == value


def test_vth0_cache_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    (tmp_path / "vth0").mkdir()
    (tmp_path / "vth0" / "tt_025C.json").write_text('{"vth0": ')
    with pytest.raises(StressError, match="tt_025C.json is not valid JSON"):
        stress.vth0("tt", 25.0)


def test_vth0_failed_measure(tmp_path, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    deck = stress.vth0_deck("tt", 25.0, current_per_square=1.0)
    with pytest.raises(StressError, match="Vth0. run at tt 25 C failed: measure failed"):
        stress.run_vth0(deck, "tt", 25.0)


def test_vth0_deck():
    lines = stress.vth0_deck("ss", -40.0).splitlines()
    assert f".lib {Kit().models} ss" in lines
    assert ".temp -40" in lines
    assert "Vdrain drain 0 -0.1" in lines
    assert "Xunit drain gate source source sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    assert any(line.startswith("meas dc vgate find v(gate) when drain_current=6.66667e-07") for line in lines)


# whole stage

def test_clkinv_sp50_hand_figure(in_build):
    path = stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_sp50")
    assert path == in_build / "stress" / "tt_025C_1v80_nbti_10y_sp50" / f"{CLKINV}.csv"
    header, rows = read_report(path)
    assert header == ["device", "gate", "duty", "stress_bias_v", "bias_factor", "dvth_v"]
    devices = netlist_pmos(in_build, CLKINV)
    assert [(row["device"], row["gate"]) for row in rows] == [(fields[0], fields[2]) for fields in devices]
    hand = 0.0559 * 0.982 * 5 ** 0.232
    for row in rows:
        assert float(row["duty"]) == pytest.approx(0.5)
        assert float(row["stress_bias_v"]) == pytest.approx(1.8, abs=1e-3)
        assert float(row["dvth_v"]) == pytest.approx(hand, rel=0.005)
        assert re.fullmatch(r"0\.0\d{6}", row["dvth_v"])


def test_nor3_stack_ages_less_than_top(in_build):
    header, rows = read_report(stress.stress("nor3_4", "tt_025C_1v80_nbti_10y_sp50"))
    devices = {fields[0]: fields for fields in netlist_pmos(in_build, NOR3)}
    assert sorted(row["device"] for row in rows) == sorted(devices)
    top = [row for row in rows if any(node.startswith("VPWR") for node in devices[row["device"]][1:4])]
    stacked = [row for row in rows if row not in top]
    assert top and stacked
    for row in top:
        assert float(row["duty"]) == pytest.approx(0.5)
    for row in stacked:
        assert 0 < float(row["duty"]) < 0.5
        assert 0 < float(row["dvth_v"]) < min(float(other["dvth_v"]) for other in top)


def test_dc_profile(in_build):
    model = stress.read_model()
    header, rows = read_report(stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_dc"))
    for row in rows:
        assert (row["duty"], row["stress_bias_v"], row["bias_factor"]) == ("1", "1.8", "1")
        assert float(row["dvth_v"]) == pytest.approx(0.0559 * hand_arrhenius(25) * 10 ** 0.232, rel=1e-5)

    # at 1.60 V the bias factor follows the measured |Vth0|
    vth0 = stress.vth0("tt", 25.0)
    factor = (1.6 - vth0) / (1.8 - vth0) * math.exp(-0.2 / 4.23e-9 / 2e8)
    header, rows = read_report(stress.stress("clkinv_8", "tt_025C_1v60_nbti_10y_dc"))
    for row in rows:
        assert float(row["bias_factor"]) == pytest.approx(factor, rel=1e-5)
        assert float(row["dvth_v"]) == pytest.approx(model.A * factor * hand_arrhenius(25) * 10 ** 0.232, rel=1e-5)


def test_fresh_corner_refused(in_build, capsys):
    with pytest.raises(StressError, match="no stress at a fresh corner"):
        stress.stress("clkinv_8", "tt_025C_1v80")
    assert cli.main(["stress", "clkinv_8", "tt_025C_1v80"]) == 1
    assert "no stress at a fresh corner" in capsys.readouterr().err


def test_unknown_profile_refused(in_build):
    with pytest.raises(CornerError, match="unknown profile 'sp75'"):
        stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_sp75")


def test_missing_model_file(in_build, tmp_path):
    with pytest.raises(StressError, match="no NBTI model file"):
        stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_sp50", model_path=tmp_path / "none.toml")


def test_missing_bias_states(in_build):
    with pytest.raises(StatesError, match=r"ivage states sky130_fd_sc_hd__clkinv_8 --corner ss_100C_1v60"):
        stress.stress("clkinv_8", "ss_100C_1v60_nbti_10y_sp50")


def copy_build(built, tmp_path, monkeypatch):
    shutil.copytree(Path(built) / "states", tmp_path / "states")
    shutil.copytree(Path(built) / "vth0", tmp_path / "vth0")
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    return tmp_path / "states" / "bias" / "tt_025C_1v80" / f"{CLKINV}.json"


def test_garbled_bias_states(built, tmp_path, monkeypatch):
    path = copy_build(built, tmp_path, monkeypatch)
    path.write_text('{"pmos": [')
    with pytest.raises(StatesError, match="not valid JSON"):
        stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_sp50")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["pmos"][3]["bias"].pop(), "cannot read the PMOS entry"),
    (lambda data: data["pmos"][0]["bias"][0].pop("vgs"), "cannot read the PMOS entry"),
    (lambda data: data["pmos"].clear(), "lists no PMOS"),
    (lambda data: data.update(vdd=1.6), "vdd is 1.6, the corner tt_025C_1v80_nbti_10y_sp50 needs 1.8"),
    (lambda data: data.update(temp=100.0), "temp is 100.0"),
    (lambda data: data["vectors"].pop(), "do not cover the inputs"),
    (lambda data: data["vectors"][1]["inputs"].clear(), "lacks an input value"),
])
def test_bad_bias_states(built, tmp_path, monkeypatch, change, message):
    path = copy_build(built, tmp_path, monkeypatch)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(StressError, match=message):
        stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_sp50")
    assert not (tmp_path / "stress").exists()


def test_missing_states_for_dc(tmp_path, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    with pytest.raises(StatesError, match="run `ivage states sky130_fd_sc_hd__clkinv_8` first"):
        stress.stress("clkinv_8", "tt_025C_1v80_nbti_10y_dc")


def test_sp50_below_dc_at_1v60(in_build):
    # the gate voltages come from operating points at 1.60 V, so S < 1 and sp50 stays below dc
    states.main(argparse.Namespace(cell=CLKINV, corner="ss_100C_1v60"))
    _, sp50 = read_report(stress.stress("clkinv_8", "ss_100C_1v60_nbti_10y_sp50"))
    _, dc = read_report(stress.stress("clkinv_8", "ss_100C_1v60_nbti_10y_dc"))
    vth0 = stress.vth0("ss", 100.0)
    factor = (1.6 - vth0) / (1.8 - vth0) * math.exp(-0.2 / 4.23e-9 / 2e8)
    for low, high in zip(sp50, dc):
        assert float(low["stress_bias_v"]) == pytest.approx(1.6, abs=1e-3)
        assert float(low["bias_factor"]) == pytest.approx(factor, rel=1e-4)
        assert float(low["dvth_v"]) == pytest.approx(0.0559 * factor * hand_arrhenius(100) * 5 ** 0.232, rel=1e-4)
        assert float(low["dvth_v"]) < float(high["dvth_v"])
