import os
import subprocess
import sys
from pathlib import Path

import pytest

from ivage import extract as extraction
from ivage.errors import IvageError
from ivage.extract import (ExtractionError, add_parameters, conform, extract, match_gates, netlist_path,
                           pair_devices, read_netlist, read_sim, tech_without_diffusion_resistance,
                           uniform_lengths, work_dir)
from ivage.kit import CELLS, Kit, KitError
from ivage.layout import Gate

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__clkinv_8"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
DEVICES = [{"model": "nfet_01v8", "m": 1}, {"model": "pfet_01v8_hvt", "m": 2}]


@pytest.fixture
def build(monkeypatch, tmp_path):
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    return folder


def subckt_ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def device_models(text):
    return [line.split()[5] for line in text.splitlines() if line.startswith("X")]


def synthetic(ports=PORTS, nmos=1, pmos=2, resistors=1, extra=()):
    lines = ["* NGSPICE file created from test", "", f".subckt {CELL} {' '.join(ports)}"]
    for index in range(nmos):
        lines.append(f"X{index} Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15")
    for index in range(nmos, nmos + pmos):
        lines.append(f"X{index} Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15")
    lines.append("C0 Y VGND 0.56763f")
    lines.append("C1 A.t0 VNB 0.02115f $ **FLOATING")
    for index in range(resistors):
        lines.append(f"R{index} A A.t0 12.5")
    lines.extend(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# real extraction of the release cells

@pytest.mark.parametrize("cell", CELLS)
def test_rc_netlist_matches_cdl(build, cell):
    kit = Kit()
    ports, devices = kit.cdl_subckt(cell)
    path = extract(kit, cell)
    assert path == build / "extracted" / f"{cell}.spice"

    text = path.read_text()
    models = device_models(text)
    assert subckt_ports(text) == ports
    assert len(models) == sum(device["m"] for device in devices)
    assert models.count("sky130_fd_pr__pfet_01v8_hvt") == sum(
        device["m"] for device in devices if "pfet" in device["model"])
    assert any(line.startswith("R") for line in text.splitlines())

    # source and drain resistance once, lengths of diffusion on every device
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields if "=" in field)
            assert (params["nrd"], params["nrs"]) == ("0", "0"), line
            assert 0.2 < float(params["sa"]) < 6 and 0.2 < float(params["sb"]) < 6, line
            assert fields.count(f"sa={params['sa']}") == 1, line


@pytest.mark.parametrize("cell", CELLS)
def test_c_netlist_matches_cdl(build, cell):
    kit = Kit()
    ports, devices = kit.cdl_subckt(cell)
    path = extract(kit, cell, "c")
    assert path == build / "extracted" / "c" / f"{cell}.spice"

    text = path.read_text()
    assert subckt_ports(text) == ports
    assert len(device_models(text)) == sum(device["m"] for device in devices)
    assert not any(line.startswith("R") for line in text.splitlines())

    # no layout resistance, so the model's own stays; lengths of diffusion as in the RC netlist
    rc = extract(kit, cell).read_text()
    for line, rc_line in zip(*[[l for l in t.splitlines() if l.startswith("X")] for t in (text, rc)]):
        assert "nrd=" not in line and "nrs=" not in line
        assert line.split()[-3:] == rc_line.split()[-3:] or line.split()[-2:] == rc_line.split()[-2:]


def test_magic_runs_in_work_folder(monkeypatch, tmp_path):
    root = tmp_path / "root"
    root.mkdir()
    monkeypatch.chdir(root)
    monkeypatch.setenv("IVAGE_BUILD", "build")
    stale = work_dir(CELL)
    stale.mkdir(parents=True)
    (stale / "old.ext").write_text("stale\n")

    path = extract(Kit(), "clkinv_8")

    assert [p.name for p in root.iterdir()] == ["build"]
    assert not (stale / "old.ext").exists()
    assert {"extract.tcl", "magic.log", f"{CELL}.spice"} <= {p.name for p in stale.iterdir()}
    assert [p.name for p in path.parent.iterdir() if p.is_file()] == [f"{CELL}.spice"]


def test_extracts_without_pdk_root_in_the_environment(build, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert extract(Kit(), "clkinv_8").is_file()


def test_short_name_is_accepted(build):
    assert extract(Kit(), "nor3_4") == netlist_path("sky130_fd_sc_hd__nor3_4")


# kit and tool failures

def test_missing_layout_fails(build):
    with pytest.raises(KitError, match="no layout for sky130_fd_sc_hd__nocell_1"):
        extract(Kit(), "sky130_fd_sc_hd__nocell_1")
    assert not netlist_path("sky130_fd_sc_hd__nocell_1").exists()


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="kit 'nokit' not found"):
        Kit("nokit")


def run_cli(build, *arguments):
    environment = dict(os.environ, IVAGE_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "ivage", "extract", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_cli_unknown_kit_exits_1(build):
    result = run_cli(build, "clkinv_8", "--kit", "nokit")
    assert result.returncode == 1
    assert "kit 'nokit' not found" in result.stderr


def test_cli_missing_layout_exits_1(build):
    result = run_cli(build, "nocell_1")
    assert result.returncode == 1
    assert "no layout for sky130_fd_sc_hd__nocell_1" in result.stderr


@pytest.mark.parametrize("variant", ["flow", "nrd0", "nodiffr", "uniform"])
def test_study_variants(build, variant):
    kit = Kit()
    path = extract(kit, "maj3_1", variant)
    assert path == build / "extracted" / variant / "sky130_fd_sc_hd__maj3_1.spice"
    lines = [line for line in path.read_text().splitlines() if line.startswith("X")]
    assert all(("nrd=0 nrs=0" in line) == (variant in ("nrd0", "uniform")) for line in lines)
    assert all(("sa=0.265 sb=0.265 sd=0.28" in line) == (variant == "uniform") for line in lines)
    assert all("sa=" not in line for line in lines if variant != "uniform")


def test_diffusion_resistance_is_left_out_of_the_network(build):
    kit = Kit()

    def total(variant):
        text = extract(kit, "maj3_1", variant).read_text()
        return sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("R"))

    # the output pull-up alone has one 585 ohm cut in the flow's network
    assert total("flow") - total("nodiffr") > 585


def test_cli_writes_c_netlist(build):
    result = run_cli(build, "maj3_1", "--parasitics", "c")
    assert result.returncode == 0, result.stderr
    assert (build / "extracted" / "c" / "sky130_fd_sc_hd__maj3_1.spice").is_file()


def test_unknown_parasitics_fails(build):
    with pytest.raises(ExtractionError, match="unknown parasitics 'rlc'"):
        extract(Kit(), CELL, "rlc")


def test_missing_magic_fails(build, monkeypatch, tmp_path):
    monkeypatch.setenv("MAGIC", str(tmp_path / "nomagic"))
    with pytest.raises(ExtractionError, match="Magic not found"):
        extract(Kit(), CELL)


def test_missing_magicrc_fails(build):
    kit = Kit()
    kit.magicrc = kit.magicrc.with_name("nokit.magicrc")
    with pytest.raises(ExtractionError, match="startup file .* is missing"):
        extract(kit, CELL)


def test_magic_failure_status_fails(build, monkeypatch):
    monkeypatch.setenv("MAGIC", "false")
    with pytest.raises(ExtractionError, match="Magic exited with status 1"):
        extract(Kit(), CELL)
    assert not netlist_path(CELL).exists()


def test_magic_without_netlist_fails(build, monkeypatch):
    monkeypatch.setenv("MAGIC", "true")
    with pytest.raises(ExtractionError, match="Magic wrote no netlist"):
        extract(Kit(), CELL)


def test_garbled_magic_netlist_fails(build, monkeypatch, tmp_path):
    fake = tmp_path / "fakemagic"
    fake.write_text(f"#!/bin/sh\nprintf '.subckt {CELL} A Y\\nQ1 a b c\\n.ends\\n' > {CELL}.spice\ntouch {CELL}.sim\n")
    fake.chmod(0o755)
    monkeypatch.setenv("MAGIC", str(fake))
    with pytest.raises(ExtractionError, match="line 2 not understood"):
        extract(Kit(), CELL)
    assert not netlist_path(CELL).exists()


# netlist checks

def test_matching_netlist_is_kept_with_capacitors_in_order():
    text = synthetic()
    assert conform(text, CELL, PORTS, DEVICES, "rc") == extraction.canonical_capacitors(text)


def test_port_order_is_fixed():
    text = synthetic(ports=["Y", "VPWR", "A", "VGND", "VNB", "VPB"])
    fixed = conform(text, CELL, PORTS, DEVICES, "rc")
    assert subckt_ports(fixed) == PORTS
    assert fixed.splitlines()[3:] == extraction.canonical_capacitors(text).splitlines()[3:]


def test_port_order_is_fixed_across_continuation_lines():
    text = synthetic().replace(" VPB VPWR Y\n", "\n+ VPWR VPB\n+ Y\n")
    fixed = conform(text, CELL, PORTS, DEVICES, "rc")
    assert subckt_ports(fixed) == PORTS
    assert not any(line.startswith("+") for line in fixed.splitlines())
    assert read_netlist(fixed, CELL).models == read_netlist(text, CELL).models


def test_missing_port_fails():
    with pytest.raises(ExtractionError, match="missing: Y, extra: -"):
        conform(synthetic(ports=PORTS[:-1]), CELL, PORTS, DEVICES, "rc")


def test_extra_port_fails():
    with pytest.raises(ExtractionError, match="missing: -, extra: Z"):
        conform(synthetic(ports=PORTS + ["Z"]), CELL, PORTS, DEVICES, "rc")


def test_duplicate_port_fails():
    with pytest.raises(ExtractionError, match="do not match the CDL ports"):
        conform(synthetic(ports=PORTS + ["Y"]), CELL, PORTS, DEVICES, "rc")


@pytest.mark.parametrize("nmos", [0, 2])
def test_device_count_off_by_one_fails(nmos):
    with pytest.raises(ExtractionError, match=f"{nmos + 2} devices extracted, the CDL has 3"):
        conform(synthetic(nmos=nmos), CELL, PORTS, DEVICES, "rc")


@pytest.mark.parametrize("nmos, pmos", [(2, 1), (0, 3)])
def test_pmos_count_off_by_one_fails(nmos, pmos):
    with pytest.raises(ExtractionError, match=f"{pmos} sky130_fd_pr__pfet_01v8_hvt devices extracted, "
                                              "the CDL has 2 PMOS"):
        conform(synthetic(nmos=nmos, pmos=pmos), CELL, PORTS, DEVICES, "rc")


def test_rc_netlist_without_resistors_fails():
    with pytest.raises(ExtractionError, match="no resistors"):
        conform(synthetic(resistors=0), CELL, PORTS, DEVICES, "rc")


def test_c_netlist_with_resistor_fails():
    assert conform(synthetic(resistors=0), CELL, PORTS, DEVICES, "c")
    with pytest.raises(ExtractionError, match="C-only netlist has 1 resistors"):
        conform(synthetic(resistors=1), CELL, PORTS, DEVICES, "c")


def test_element_counts_are_read():
    netlist = read_netlist(synthetic(resistors=3), CELL)
    assert (netlist.name, netlist.ports) == (CELL, PORTS)
    assert (len(netlist.models), netlist.resistors, netlist.capacitors) == (3, 3, 2)


@pytest.mark.parametrize("line, message", [
    ("Q1 a b c", "not understood"),
    ("X9 a b c d nfet_01v8 w=1 l=0.15", "not a four-terminal"),
    ("X9 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15", "not a four-terminal"),
    ("X9 a b c d e sky130_fd_pr__nfet_01v8 w=1 l=0.15", "not a four-terminal"),
    ("C9 a b", "not a two-terminal element"),
    ("C9 a b ten", "not a two-terminal element"),
    ("R9 a b 1.0 2.0", "not a two-terminal element"),
    (".subckt other a b", "a second .subckt"),
    (".include models.spice", "not understood"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(ExtractionError, match=message):
        read_netlist(synthetic(extra=[line]), CELL)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* header only\n", "no .subckt"),
    ("+ A Y\n", "continues nothing"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8\n", "outside the subcircuit"),
    (".ends\n", ".ends without an open .subckt"),
    (synthetic().replace(".ends\n", ""), "has no .ends"),
    (synthetic() + "C9 a b 1f\n", "outside the subcircuit"),
    (synthetic() + ".ends\n", ".ends without an open .subckt"),
    (synthetic().replace(CELL, "sky130_fd_sc_hd__clkinv_4"), "holds sky130_fd_sc_hd__clkinv_4"),
])
def test_garbled_structure_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        read_netlist(text, CELL)


def test_errors_are_ivage_errors():
    assert issubclass(ExtractionError, IvageError)


CANONICAL = """* NGSPICE file created from test
.subckt cell A Y VGND VPWR
X0 Y.t0 A.t0 VGND.t0 VGND.t1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A A.t0 0.0312f
C1 A VGND 0.12258f
C2 A Y 0.07882f
C3 A.t0 VGND 0.04606f $ **FLOATING
C4 VGND Y 0.56763f
C5 VPWR Y 0.1f
R0 A A.t0 12.5
R1 Y Y.t0 3.1
.ends
"""


def test_shuffled_netlist_comes_back_canonical():
    import random

    lines = CANONICAL.splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    rest = [line for line in lines if not line.startswith("C")]
    generator = random.Random(5)
    for _ in range(20):
        shuffled = []
        for number, line in enumerate(generator.sample(capacitors, len(capacitors))):
            name, first, second, *tail = line.split()
            if generator.random() < 0.5:
                first, second = second, first
            shuffled.append(" ".join([f"C{number}", first, second, *tail]))
        # Magic writes capacitors on both sides of the resistor block
        text = "\n".join(rest[:3] + shuffled[:2] + rest[3:5] + shuffled[2:] + rest[5:]) + "\n"
        assert extraction.canonical_capacitors(text) == CANONICAL


def test_canonical_netlist_is_a_fixed_point():
    assert extraction.canonical_capacitors(CANONICAL) == CANONICAL


def test_node_pair_written_both_ways_gives_one_line():
    text = "X0 a b c d m\nC0 b a 1f\nC1 a c 2f\nR0 a b 3\nC2 a b 0.5f\n.ends\n"
    assert extraction.canonical_capacitors(text) == "X0 a b c d m\nC0 a b 1.5f\nC1 a c 2f\nR0 a b 3\n.ends\n"


def test_a_pair_summed_in_either_order_gives_one_value():
    first = "C0 a b 0.1f\nC1 b a 0.2f\nC2 a b 0.3f\n"
    second = "C0 b a 0.3f\nC1 a b 0.1f\nC2 b a 0.2f\n"
    assert extraction.canonical_capacitors(first) == extraction.canonical_capacitors(second) == "C0 a b 0.6f\n"


def test_capacitor_units_are_read():
    assert extraction.femtofarads("0.5f") == pytest.approx(0.5)
    assert extraction.femtofarads("2e-3p") == pytest.approx(2.0)
    assert extraction.femtofarads("3a") == pytest.approx(0.003)
    assert extraction.canonical_capacitors("C0 a b 1f\nC1 b a 0.001p\n") == "C0 a b 2f\n"


@pytest.mark.parametrize("line, message", [
    ("C0 a b 1x", "cannot read the capacitance"),
    ("C0 a b f", "cannot read the capacitance"),
    ("C0 a b", "not a two-terminal capacitor"),
    ("C0 a b c 1f", "not a two-terminal capacitor"),
    ("C0 a a 1f", "from a to itself"),
])
def test_garbled_capacitor_fails(line, message):
    with pytest.raises(ExtractionError, match=message):
        extraction.canonical_capacitors(f"X0 a b c d m\n{line}\n.ends\n")


def test_stacked_cell_extracts_to_one_byte_string(monkeypatch, tmp_path):
    # Magic writes a222oi_1's coupling capacitors in more than one order from run to run
    texts = set()
    for run in range(10):
        monkeypatch.setenv("IVAGE_BUILD", str(tmp_path / f"build{run}"))
        texts.add(extract(Kit(), "sky130_fd_sc_hd__a222oi_1").read_bytes())
    assert len(texts) == 1


# devices matched to Magic's positions and the layout's gates

SIM = """| units: 500000 tech: sky130A format: MIT
x A VGND Y VNB s=4452,274 d=2352,140 l=30 w=84 x=268 y=47 sky130_fd_pr__nfet_01v8
R A 1200
x A Y VPWR VPB s=5400,254 d=5400,254 l=30 w=200 x=500 y=297 sky130_fd_pr__pfet_01v8_hvt
"""
NETLIST = """.subckt cell A VGND VNB VPB VPWR Y
X0 Y.t12 A.t7 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
R0 A A.t7 12.5
X1 VPWR.t11 A.t14 Y.t11 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
.ends
"""


def gate(left, bottom, right, top):
    import klayout.db as db
    return Gate(box=db.Box(left, bottom, right, top), axis="x", length=0.15, width=0.42, sa=0.3, sb=0.4)


def test_devices_pair_with_magic_positions():
    positions = pair_devices(NETLIST, read_sim(SIM))
    assert [name for name, _, _ in positions] == ["X0", "X1"]
    assert positions[0][1:] == pytest.approx((268.5 * 0.005, 47.5 * 0.005))
    assert positions[1][1:] == pytest.approx((500.5 * 0.005, 297.5 * 0.005))


@pytest.mark.parametrize("old, new", [
    ("x A VGND Y VNB", "x A Y VGND VNB"),
    ("s=4452,274", "s=4000,274"),
    ("w=200", "w=180"),
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"),
])
def test_device_unlike_its_magic_partner_fails(old, new):
    with pytest.raises(ExtractionError, match="does not match Magic's device|do not scale alike"):
        pair_devices(NETLIST, read_sim(SIM.replace(old, new, 1)))


def test_device_count_unlike_sim_fails():
    with pytest.raises(ExtractionError, match="netlist has 2 devices, the sim file 1"):
        pair_devices(NETLIST, read_sim(SIM.splitlines()[0] + "\n" + SIM.splitlines()[1] + "\n"))


@pytest.mark.parametrize("text, message", [
    ("| units: 500000\n", "holds no devices"),
    ("x A B C D s=1,2 d=1,2 l=30 w=84 x=1 model\n", "lacks y"),
    ("x A B C D s=1,2 d=1,2 l=30 w=8.4 x=1 y=2 model\n", "cannot read 'w=8.4'"),
    ("e A B C s=1,2 d=1,2 l=30 w=84 x=1 y=2\n", "not a subcircuit device"),
    ("R A 12 extra\n", "not a subcircuit device"),
])
def test_garbled_sim_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        read_sim(text)


def test_each_device_finds_its_gate():
    gates = [gate(1340, 235, 1490, 655), gate(2500, 1485, 2650, 2485)]
    matched = match_gates([("X0", 1.3425, 0.2375), ("X1", 2.5025, 1.4875)], gates, 0.001)
    assert matched == {"X0": gates[0], "X1": gates[1]}


def test_device_in_no_gate_fails():
    with pytest.raises(ExtractionError, match="X0 at .* lies in 0 layout gates"):
        match_gates([("X0", 1.3375, 0.2375)], [gate(1340, 235, 1490, 655)], 0.001)


def test_device_in_two_gates_fails():
    with pytest.raises(ExtractionError, match="lies in 2 layout gates"):
        match_gates([("X0", 1.3425, 0.2375)], [gate(1340, 235, 1490, 655), gate(1300, 200, 1400, 300)], 0.001)


def test_gate_with_two_devices_fails():
    with pytest.raises(ExtractionError, match="matches devices X0 and X1"):
        match_gates([("X0", 1.3425, 0.2375), ("X1", 1.3525, 0.2475)], [gate(1340, 235, 1490, 655)], 0.001)


def test_gate_with_no_device_fails():
    with pytest.raises(ExtractionError, match="layout gates match no device"):
        match_gates([("X0", 1.3425, 0.2375)], [gate(1340, 235, 1490, 655), gate(2500, 1485, 2650, 2485)], 0.001)


def test_parameters_are_appended_once():
    text = add_parameters(NETLIST, {"X0": {"nrd": "0", "nrs": "0"}, "X1": {"sa": "0.26"}})
    assert "w=0.42 l=0.15 nrd=0 nrs=0\n" in text
    assert "w=1 l=0.15 sa=0.26\n" in text
    with pytest.raises(ExtractionError, match="X1 already carries sa"):
        add_parameters(text, {"X0": {}, "X1": {"sa": "0.3"}})
    with pytest.raises(ExtractionError, match="X1 has no parameters to add"):
        add_parameters(NETLIST, {"X0": {}})


def test_uniform_lengths_come_from_one_cdl_set():
    devices = [{"sa": "0.265", "sb": "0.265", "sd": "0.28"}] * 2
    assert uniform_lengths(devices) == {"sa": "0.265", "sb": "0.265", "sd": "0.28"}
    with pytest.raises(ExtractionError, match="not one set"):
        uniform_lengths(devices + [{"sa": "0.3", "sb": "0.265", "sd": "0.28"}])
    with pytest.raises(ExtractionError, match="not one set"):
        uniform_lengths([{"sa": None, "sb": "0.265", "sd": "0.28"}])


def test_tech_without_diffusion_resistance():
    text = Kit().magicrc.with_suffix(".tech").read_text()
    changed = tech_without_diffusion_resistance(text)
    assert "resist (*pdiff,*psd)/active\t 1\n" in changed
    assert "contact pdc,psc\t\t1\n" in changed
    # only the default style's block changes; the corner styles keep theirs
    assert changed.count("228000") == text.count("228000")
    with pytest.raises(ExtractionError, match="no line matching"):
        tech_without_diffusion_resistance(text.replace("contact pdc,psc", "contact pdc"))
