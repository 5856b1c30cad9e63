import os
import subprocess
import sys
from pathlib import Path

import pytest

from ivage import extract as extraction
from ivage.errors import IvageError
from ivage.extract import ExtractionError, conform, extract, netlist_path, read_netlist, work_dir
from ivage.kit import CELLS, Kit, KitError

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
    fake.write_text(f"#!/bin/sh\nprintf '.subckt {CELL} A Y\\nQ1 a b c\\n.ends\\n' > {CELL}.spice\n")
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


def test_capacitors_are_sorted_and_renumbered():
    first = "X0 a b c d m\nC0 b a 1f\nC1 a c 2f\nR0 a b 3\nC2 a b 1f\n.ends\n"
    second = "X0 a b c d m\nC0 a c 2f\nC1 a b 1f\nR0 a b 3\nC2 b a 1f\n.ends\n"
    assert extraction.canonical_capacitors(first) == extraction.canonical_capacitors(second)
    assert extraction.canonical_capacitors(first) == "X0 a b c d m\nC0 a b 1f\nC1 a c 2f\nR0 a b 3\nC2 b a 1f\n.ends\n"
