import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ivage import cli, logic, states
from ivage.corner import CornerError, parse
from ivage.errors import IvageError, SimulationError
from ivage.kit import CELLS, Kit, KitError
from ivage.logic import LogicError, covers, evaluate, minimal_cover, prime_implicants, sop
from ivage.states import StatesError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ARC_COUNTS = dict(zip(CELLS, (1, 3, 6, 6, 18, 54)))


# session runs: extraction and States of the six cells, in a build folder of the session's own

@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def session_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    environment = dict(os.environ, IVAGE_BUILD=str(folder))
    data = {}
    seconds = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IVAGE_BUILD", str(folder))
        for cell in CELLS:
            extraction = subprocess.run([sys.executable, "-m", "ivage", "extract", cell], cwd=ROOT,
                                        env=environment, capture_output=True, text=True)
            assert extraction.returncode == 0, f"ivage extract {cell} failed:\n{extraction.stderr}"
            start = time.monotonic()
            states.main(argparse.Namespace(cell=cell))
            seconds[cell] = time.monotonic() - start
            data[cell] = states.load(cell)
    return argparse.Namespace(folder=folder, data=data, seconds=seconds)


@pytest.fixture(scope="session")
def verilog_tables(kit, tmp_path_factory):
    """Truth tables of the kit's functional Verilog models, from one Icarus run."""
    folder = tmp_path_factory.mktemp("verilog")
    lines = ["module states_tb;", "  integer row;"]
    body = []
    for number, cell in enumerate(CELLS):
        inputs, outputs = states.pins(kit, cell)
        width = len(inputs)
        lines.append(f"  reg [{width - 1}:0] in{number};")
        lines += [f"  wire out{number}_{pin};" for pin in outputs]
        connections = [f".{pin}(in{number}[{width - 1 - i}])" for i, pin in enumerate(inputs)]
        connections += [f".{pin}(out{number}_{pin})" for pin in outputs]
        lines.append(f"  {cell} dut{number} ({', '.join(connections)});")
        values = ", ".join(f"out{number}_{pin}" for pin in outputs)
        formats = " ".join("%b" for _ in outputs)
        body += [f"    for (row = 0; row < {1 << width}; row = row + 1) begin",
                 f"      in{number} = row; #1;",
                 f"      $display(\"{cell} %0d {formats}\", row, {values});",
                 "    end"]
    lines += ["  initial begin"] + body + ["  end", "endmodule", ""]
    bench = folder / "states_tb.v"
    bench.write_text("\n".join(lines))

    program = folder / "states_tb.vvp"
    compiled = subprocess.run(["iverilog", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "states_tb", "-o", str(program),
                               str(kit.primitives), str(kit.verilog), str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stderr

    tables = {cell: {} for cell in CELLS}
    for line in simulated.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] not in tables:
            continue
        assert all(value in ("0", "1") for value in fields[2:]), f"unknown Verilog output: {line}"
        _, outputs = states.pins(kit, fields[0])
        tables[fields[0]][int(fields[1])] = dict(zip(outputs, (int(v) for v in fields[2:])))
    return tables


def specify_arcs(kit, cell):
    """Conditional paths of the kit's timing Verilog model: (related, output, sense, condition or None)."""
    text = kit.verilog.read_text()
    for match in re.finditer(rf"^module {cell} \((.*?)^endmodule", text, re.M | re.S):
        block = re.search(r"^specify$(.*?)^endspecify$", match.group(1), re.M | re.S)
        if not block:
            continue
        paths = []
        for line in block.group(1).splitlines():
            path = re.match(r"^\s*(?:if \(\((.*)\)\) )?\((\w+) ([+-])=> (\w+) ?\)", line)
            if path:
                condition, related, sign, output = path.groups()
                paths.append((related, output, "positive_unate" if sign == "+" else "negative_unate", condition))
        assert paths, f"no paths read from the specify block of {cell}"
        return paths
    raise AssertionError(f"no module of {cell} with a specify block in {kit.verilog}")


# function and truth table against the kit's Verilog model

@pytest.mark.parametrize("cell", CELLS)
def test_function_matches_verilog(kit, session_build, verilog_tables, cell):
    data = session_build.data[cell]
    inputs, outputs = states.pins(kit, cell)
    assert data["inputs"] == inputs
    assert data["outputs"] == outputs
    table = verilog_tables[cell]
    assert sorted(table) == list(range(1 << len(inputs)))
    assert len(data["vectors"]) == len(table)
    for vector in data["vectors"]:
        expected = table[vector["index"]]
        assert vector["outputs"] == expected, f"simulated truth table, {vector['inputs']}"
        for pin in outputs:
            assert evaluate(data["functions"][pin], vector["inputs"]) == expected[pin], \
                f"{pin} = {data['functions'][pin]} at {vector['inputs']}"


@pytest.mark.parametrize("cell", CELLS)
def test_arc_count(session_build, cell):
    arcs = session_build.data[cell]["arcs"]
    assert len(arcs) == ARC_COUNTS[cell]
    assert len({arc["name"] for arc in arcs}) == len(arcs)


@pytest.mark.parametrize("cell", CELLS)
def test_arcs_match_verilog_specify(kit, session_build, cell):
    arcs = session_build.data[cell]["arcs"]
    ours = {(arc["related"], arc["output"], arc["sense"], arc["when"]) for arc in arcs}
    for related, output, sense, condition in specify_arcs(kit, cell):
        if condition is None:
            # an unconditional path stands for the only side state of its pin pair
            matching = [arc for arc in arcs if arc["related"] == related and arc["output"] == output]
            assert len(matching) == 1 and matching[0]["sense"] == sense
        else:
            assert (related, output, sense, condition) in ours


def test_arc_names_and_conditions(session_build):
    clkinv = session_build.data["sky130_fd_sc_hd__clkinv_8"]["arcs"]
    assert clkinv == [{"name": "A_Y", "output": "Y", "related": "A", "side": {},
                       "sense": "negative_unate", "when": None, "sdf_cond": None}]
    nor3 = session_build.data["sky130_fd_sc_hd__nor3_4"]["arcs"]
    assert [arc["name"] for arc in nor3] == ["A_Y__B0_C0", "B_Y__A0_C0", "C_Y__A0_B0"]
    assert nor3[0]["when"] == "!B&!C"
    assert nor3[0]["sdf_cond"] == "B == 1'b0 && C == 1'b0"
    mux = {arc["name"]: arc for arc in session_build.data["sky130_fd_sc_hd__mux2i_2"]["arcs"]}
    assert mux["S_Y__A01_A10"]["sense"] == "positive_unate"
    assert mux["S_Y__A01_A10"]["when"] == "A0&!A1"
    assert mux["S_Y__A00_A11"]["sense"] == "negative_unate"


def test_functions(session_build):
    functions = {cell: session_build.data[cell]["functions"] for cell in CELLS}
    assert functions["sky130_fd_sc_hd__clkinv_8"] == {"Y": "!A"}
    assert functions["sky130_fd_sc_hd__nor3_4"] == {"Y": "!A&!B&!C"}
    assert functions["sky130_fd_sc_hd__maj3_1"] == {"X": "(A&B) | (A&C) | (B&C)"}


# PMOS bias

@pytest.mark.parametrize("cell", CELLS)
def test_pmos_bias(session_build, cell):
    data = session_build.data[cell]
    netlist = Path(session_build.folder) / "extracted" / f"{cell}.spice"
    pfets = [line.split()[0] for line in netlist.read_text().splitlines()
             if line.startswith("X") and "sky130_fd_pr__pfet_01v8_hvt" in line]
    assert [device["name"] for device in data["pmos"]] == pfets
    for device in data["pmos"]:
        assert device["model"] == "sky130_fd_pr__pfet_01v8_hvt"
        assert len(device["bias"]) == len(data["vectors"])
        for bias in device["bias"]:
            assert bias["vs"] == max(bias["vdiff"])
            assert bias["vgs"] == pytest.approx(bias["vg"] - bias["vs"])
            assert -data["vdd"] - 0.01 <= bias["vgs"] <= 0.01 + data["vdd"]


def test_clkinv_pmos_fully_on_and_off(session_build):
    data = session_build.data["sky130_fd_sc_hd__clkinv_8"]
    for device in data["pmos"]:
        low, high = device["bias"]
        assert low["vgs"] == pytest.approx(-1.8, abs=1e-3)
        assert high["vgs"] == pytest.approx(0.0, abs=1e-3)
        assert device["terminals"][1].startswith("A")


# files written

def test_json_and_load(session_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(session_build.folder))
    path = Path(session_build.folder) / "states" / "sky130_fd_sc_hd__fa_1.json"
    data = json.loads(path.read_text())
    assert data["cell"] == "sky130_fd_sc_hd__fa_1"
    assert data["corner"] == "tt_025C_1v80"
    assert data["vdd"] == 1.8
    assert states.load("fa_1") == data
    assert states.load("sky130_fd_sc_hd__fa_1") == data


def test_load_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    with pytest.raises(StatesError, match="ivage states"):
        states.load("nor3_4")


def test_load_garbled(monkeypatch, tmp_path):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    (tmp_path / "states").mkdir()
    (tmp_path / "states" / "sky130_fd_sc_hd__nor3_4.json").write_text('{"cell": ')
    with pytest.raises(StatesError, match="not valid JSON"):
        states.load("nor3_4")


def test_makefile_in_session_build(session_build):
    folder = Path(session_build.folder).as_posix()
    text = (Path(session_build.folder) / "states" / "sky130_fd_sc_hd__fa_1.mk").read_text()
    rules = [line for line in text.splitlines() if line.startswith(f"{folder}/arcs/%/")]
    assert len(rules) == 18 + 1
    recipes = [line for line in text.splitlines() if line.startswith("\t")]
    assert len(recipes) == 18 + 2


def test_makefile_form(session_build, monkeypatch):
    monkeypatch.delenv("IVAGE_BUILD", raising=False)
    cell = "sky130_fd_sc_hd__nor3_4"
    arcs = ["A_Y__B0_C0", "B_Y__A0_C0", "C_Y__A0_B0"]
    expected = [f"# generated by ivage states from build/states/{cell}.json",
                f"ARCS_{cell} := {' '.join(arcs)}"]
    for arc in arcs:
        expected += [f"build/arcs/%/{cell}/{arc}.json: build/netlists/%/{cell}.spice build/states/{cell}.json",
                     f"\t$(LAUNCH) $(IVAGE) char {cell} $* {arc}"]
    expected += [f"build/arcs/%/{cell}/capacitance.json: build/netlists/%/{cell}.spice build/states/{cell}.json",
                 f"\t$(LAUNCH) $(IVAGE) cap {cell} $*",
                 f"build/cells/%/{cell}.lib: "
                 + " ".join(f"build/arcs/%/{cell}/{arc}.json" for arc in arcs)
                 + f" build/arcs/%/{cell}/capacitance.json",
                 f"\t$(LAUNCH) $(IVAGE) liberty {cell} $*"]
    assert states.makefile(session_build.data[cell]) == "\n".join(expected) + "\n"


# failures of a run

def test_output_fight_fails():
    with pytest.raises(StatesError, match=r"Y = 0\.\d+ V at A=0") as caught:
        states.simulate("states_fight", CASES / "states_fight.spice", ["A"], ["Y"])
    assert "A=1" not in str(caught.value)


def test_garbled_result_line_fails(session_build, monkeypatch, tmp_path):
    # A probe of a node that does not exist prints "name=" with no value.
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    monkeypatch.setattr(states, "node_probe", lambda node, nets: "xdut.no_such_node")
    netlist = Path(session_build.folder) / "extracted" / "sky130_fd_sc_hd__clkinv_8.spice"
    with pytest.raises(SimulationError, match="garbled"):
        states.simulate("sky130_fd_sc_hd__clkinv_8", netlist, ["A"], ["Y"])


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    assert cli.main(["states", "nor3_4"]) == 1
    message = capsys.readouterr().err
    assert "sky130_fd_sc_hd__nor3_4.spice" in message
    assert "ivage extract" in message
    assert not (tmp_path / "states").exists()


def test_netlist_without_subckt_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(StatesError, match="no subcircuit"):
        states.read_netlist(netlist, "sky130_fd_sc_hd__nor3_4")


def test_port_mismatch_fails():
    with pytest.raises(StatesError, match="do not match"):
        states.simulate("states_fight", CASES / "states_fight.spice", ["A", "B"], ["Y"])


def test_too_many_inputs_fails():
    names = [f"I{i}" for i in range(7)]
    with pytest.raises(StatesError, match="at most 6"):
        states.simulate("states_fight", CASES / "states_fight.spice", names, ["Y"])


def test_unknown_cell_fails(kit):
    with pytest.raises(KitError):
        states.pins(kit, "no_such_cell_1")


def test_bad_corner_fails():
    with pytest.raises(CornerError):
        states.simulate("states_fight", CASES / "states_fight.spice", ["A"], ["Y"], corner="tt_025C")


def test_corner_sets_deck(kit):
    ports, devices = states.read_netlist(CASES / "states_fight.spice", "states_fight")
    deck = states.render_deck("states_fight", CASES / "states_fight.spice", ports, ["A"], ["Y"], devices,
                              parse("ss_100C_1v60"), kit)
    assert f".lib {kit.models} ss" in deck.splitlines()
    assert ".temp 100" in deck.splitlines()
    assert "Vvdd vdd 0 1.6" in deck.splitlines()
    assert "  let level = 1.6 * (floor(vector / 1) - 2 * floor(vector / 2))" in deck.splitlines()


# decoding of result lines

def records_for_inverter(vdd=1.8, output=(1.8, 0.0)):
    return [{"vector": row, "in0": row * vdd, "out0": output[row], "g0": row * vdd, "d0": output[row], "s0": vdd}
            for row in range(2)]


DEVICE = {"name": "X0", "model": "sky130_fd_pr__pfet_01v8_hvt", "terminals": ["Y.t0", "A.t0", "VPWR.t0", "VPB.t0"]}


def test_decode_inverter():
    vectors, pmos = states.decode(records_for_inverter(), "inv", ["A"], ["Y"], [DEVICE], 1.8)
    assert [v["outputs"] for v in vectors] == [{"Y": 1}, {"Y": 0}]
    assert [b["vgs"] for b in pmos[0]["bias"]] == [-1.8, 0.0]


def test_decode_missing_key_fails():
    records = records_for_inverter()
    del records[1]["g0"]
    with pytest.raises(StatesError, match="missing keys \\['g0'\\]"):
        states.decode(records, "inv", ["A"], ["Y"], [DEVICE], 1.8)


def test_decode_unknown_key_fails():
    records = records_for_inverter()
    records[0]["extra"] = 1.0
    with pytest.raises(StatesError, match="unknown keys \\['extra'\\]"):
        states.decode(records, "inv", ["A"], ["Y"], [DEVICE], 1.8)


def test_decode_vector_order_fails():
    records = records_for_inverter()[::-1]
    with pytest.raises(StatesError, match="is for vector 1"):
        states.decode(records, "inv", ["A"], ["Y"], [DEVICE], 1.8)


def test_decode_line_count_fails():
    with pytest.raises(StatesError, match="1 result lines for 2 vectors"):
        states.decode(records_for_inverter()[:1], "inv", ["A"], ["Y"], [DEVICE], 1.8)


def test_decode_input_off_rail_fails():
    records = records_for_inverter()
    records[1]["in0"] = 1.79
    with pytest.raises(StatesError, match="input A at 1.79 V for A=1"):
        states.decode(records, "inv", ["A"], ["Y"], [DEVICE], 1.8)


def test_decode_output_mid_rail_fails():
    with pytest.raises(StatesError, match="Y = 0.2 V at A=1"):
        states.decode(records_for_inverter(output=(1.8, 0.2)), "inv", ["A"], ["Y"], [DEVICE], 1.8)


# rail limits and source choice

@pytest.mark.parametrize("voltage, level", [
    (0.0, 0), (0.1799, 0), (0.1801, None), (-0.1799, 0), (-0.1801, None),
    (1.8, 1), (1.6201, 1), (1.6199, None), (1.9799, 1), (1.9801, None), (0.9, None),
])
def test_logic_level_limits(voltage, level):
    assert states.logic_level(voltage, 1.8) == level


def test_pmos_source_is_higher_diffusion_both_orders():
    terminals = ["D", "G", "S", "B"]
    first = states.pmos_bias(0.0, 1.8, 0.4, terminals)
    assert (first["source"], first["vs"], first["vgs"]) == ("D", 1.8, -1.8)
    second = states.pmos_bias(0.0, 0.4, 1.8, terminals)
    assert (second["source"], second["vs"], second["vgs"]) == ("S", 1.8, -1.8)
    tie = states.pmos_bias(1.8, 1.2, 1.2, terminals)
    assert (tie["source"], tie["vs"]) == ("S", 1.2)
    assert tie["vgs"] == pytest.approx(0.6)


# arcs from a truth table

def table(inputs, outputs, function):
    vectors = []
    for row in range(1 << len(inputs)):
        values = states.vector_values(row, inputs)
        vectors.append({"index": row, "inputs": values, "outputs": {outputs[0]: function(values)}})
    return vectors


def test_arcs_of_nand2():
    vectors = table(["A", "B"], ["Y"], lambda v: 1 - (v["A"] & v["B"]))
    arcs = states.find_arcs(vectors, ["A", "B"], ["Y"])
    assert [(a["name"], a["sense"], a["when"], a["sdf_cond"]) for a in arcs] == [
        ("A_Y__B1", "negative_unate", "B", "B == 1'b1"),
        ("B_Y__A1", "negative_unate", "A", "A == 1'b1"),
    ]


def test_arcs_of_xor2():
    vectors = table(["A", "B"], ["X"], lambda v: v["A"] ^ v["B"])
    arcs = states.find_arcs(vectors, ["A", "B"], ["X"])
    assert [(a["name"], a["sense"]) for a in arcs] == [
        ("A_X__B0", "positive_unate"), ("A_X__B1", "negative_unate"),
        ("B_X__A0", "positive_unate"), ("B_X__A1", "negative_unate"),
    ]


def test_constant_output_fails():
    vectors = table(["A"], ["Y"], lambda v: 1)
    with pytest.raises(StatesError, match="output Y: constant"):
        states.functions(vectors, ["A"], ["Y"], "tie")


def test_pins_from_cdl(kit):
    assert states.pins(kit, "fa_1") == (["A", "B", "CIN"], ["COUT", "SUM"])
    assert states.pins(kit, "sky130_fd_sc_hd__a222oi_1") == (["A1", "A2", "B1", "B2", "C1", "C2"], ["Y"])


# sum-of-products minimiser

def test_sop_small_cases():
    assert sop([0], ["A"]) == "!A"
    assert sop([1], ["A"]) == "A"
    assert sop([0], ["A", "B", "C"]) == "!A&!B&!C"
    assert sop([3, 5, 6, 7], ["A", "B", "C"]) == "(A&B) | (A&C) | (B&C)"
    assert sop([1, 2, 4, 7], ["A", "B", "C"]) == "(!A&!B&C) | (!A&B&!C) | (A&!B&!C) | (A&B&C)"
    assert sop([0, 2, 5, 7], ["A0", "A1", "S"]) == "(!A0&!S) | (A0&S)"


def test_sop_greedy_is_not_minimal():
    # !A&!B covers four minterms, more than any other prime, yet it is in no minimal cover:
    # taking it first leaves four minterms that need a product each.
    minterms = [0, 1, 2, 3, 4, 7, 9, 10]
    primes = prime_implicants(minterms, 4)
    largest = max(primes, key=lambda p: sum(covers(p, t) for t in minterms))
    assert largest == (0, 0b0011)
    assert sum(covers(largest, t) for t in minterms) == 4
    assert all(sum(covers(p, t) for t in minterms) == 2 for p in primes if p != largest)
    cover = minimal_cover(minterms, 4)
    assert len(cover) == 4
    assert largest not in cover
    assert sop(minterms, ["A", "B", "C", "D"]) == "(!A&!C&!D) | (!A&C&D) | (!B&!C&D) | (!B&C&!D)"


def reverse_bits(row, width):
    return int(format(row, f"0{width}b")[::-1], 2)


def test_sop_picks_fewer_literals_in_both_orders():
    # Minterm 0 is covered by !A&!D or by !B&!C&!D, with four products either way.
    minterms = [0, 2, 3, 4, 5, 6, 7, 8, 9]
    reversed_minterms = [reverse_bits(t, 4) for t in minterms]
    cheap_first = [p for p in prime_implicants(minterms, 4) if covers(p, 0)]
    cheap_second = [p for p in prime_implicants(reversed_minterms, 4) if covers(p, 0)]
    assert [logic.literal_count(p, 4) for p in cheap_first] == [2, 3]
    assert [logic.literal_count(p, 4) for p in cheap_second] == [3, 2]
    assert sop(minterms, ["A", "B", "C", "D"]) == "(!A&B) | (!A&C) | (!A&!D) | (A&!B&!C)"
    assert sop(reversed_minterms, ["D", "C", "B", "A"]) == "(!D&!A) | (!C&!B&A) | (C&!A) | (B&!A)"


def test_sop_constant_fails():
    with pytest.raises(LogicError, match="constant"):
        sop([], ["A", "B"])
    with pytest.raises(LogicError, match="constant"):
        sop([0, 1, 2, 3], ["A", "B"])


def test_sop_input_limit():
    names = [f"I{i}" for i in range(6)]
    assert sop([63], names) == "&".join(names)
    with pytest.raises(LogicError, match="at most 6"):
        sop([127], names + ["I6"])


def test_evaluate():
    assert evaluate("(A&B) | (!C)", {"A": 0, "B": 1, "C": 0}) == 1
    assert evaluate("(A&B) | (!C)", {"A": 0, "B": 1, "C": 1}) == 0
    with pytest.raises(LogicError, match="unknown input"):
        evaluate("A&D", {"A": 1, "B": 0})
    with pytest.raises(LogicError, match="unknown input"):
        evaluate("A&", {"A": 1})


def test_errors_are_ivage_errors():
    assert issubclass(StatesError, IvageError)
    assert issubclass(LogicError, IvageError)


def test_unreadable_device_size_fails(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt inv A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1q l=0.15\n.ends\n")
    with pytest.raises(StatesError, match="cannot read the size of X0"):
        states.read_netlist(netlist, "inv")


# PMOS bias at another operating point

def test_bias_at_corner(session_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(session_build.folder))
    states.main(argparse.Namespace(cell="clkinv_8", corner="ss_100C_1v60_nbti_10y_sp50"))
    path = Path(session_build.folder) / "states" / "bias" / "ss_100C_1v60" / "sky130_fd_sc_hd__clkinv_8.json"
    data = json.loads(path.read_text())
    assert states.load_bias("clkinv_8", "ss_100C_1v60") == data
    assert (data["corner"], data["process"], data["temp"], data["vdd"]) == ("ss_100C_1v60", "ss", 100.0, 1.6)
    reference = session_build.data["sky130_fd_sc_hd__clkinv_8"]
    assert [v["outputs"] for v in data["vectors"]] == [v["outputs"] for v in reference["vectors"]]
    assert [d["name"] for d in data["pmos"]] == [d["name"] for d in reference["pmos"]]
    for device in data["pmos"]:
        low, high = device["bias"]
        assert low["vgs"] == pytest.approx(-1.6, abs=1e-3)
        assert high["vgs"] == pytest.approx(0.0, abs=1e-3)
        assert set(low) == {"vg", "vdiff", "source", "vs", "vgs"}


def test_bias_of_nor3_at_1v95(session_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(session_build.folder))
    data = states.corner_bias("nor3_4", "ff_n40C_1v95")
    top = [d for d in data["pmos"] if any(node.startswith("VPWR") for node in d["terminals"])]
    assert top
    for device in top:
        assert [round(b["vgs"], 3) for b in device["bias"]] == [-1.95] * 4 + [0.0] * 4


def test_bias_truth_table_differs(session_build, monkeypatch, tmp_path):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    cell = "sky130_fd_sc_hd__clkinv_8"
    (tmp_path / "extracted").mkdir()
    shutil.copy(Path(session_build.folder) / "extracted" / f"{cell}.spice", tmp_path / "extracted")
    reference = json.loads(json.dumps(session_build.data[cell]))
    reference["vectors"][1]["outputs"] = {"Y": 1}
    (tmp_path / "states").mkdir()
    (tmp_path / "states" / f"{cell}.json").write_text(json.dumps(reference))
    with pytest.raises(StatesError, match=r"at tt_025C_1v80: truth table differs .* A=1 gives \{'Y': 0\} instead of \{'Y': 1\}"):
        states.corner_bias("clkinv_8", "tt_025C_1v80")
    assert not (tmp_path / "states" / "bias").exists()


def test_check_truth_table_both_ways():
    reference = {"vectors": [{"outputs": {"Y": 1}}, {"outputs": {"Y": 0}}]}
    good = [{"inputs": {"A": 0}, "outputs": {"Y": 1}}, {"inputs": {"A": 1}, "outputs": {"Y": 0}}]
    states.check_truth_table(reference, good, "inv", "ss_100C_1v60")
    flipped = [{"inputs": {"A": 0}, "outputs": {"Y": 0}}, {"inputs": {"A": 1}, "outputs": {"Y": 0}}]
    with pytest.raises(StatesError, match="A=0 gives"):
        states.check_truth_table(reference, flipped, "inv", "ss_100C_1v60")
    with pytest.raises(StatesError, match="1 vectors"):
        states.check_truth_table(reference, good[:1], "inv", "ss_100C_1v60")


def test_bias_needs_states(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    assert cli.main(["states", "clkinv_8", "--corner", "ss_100C_1v60"]) == 1
    assert "run `ivage states sky130_fd_sc_hd__clkinv_8` first" in capsys.readouterr().err
    (tmp_path / "states").mkdir()
    (tmp_path / "states" / "sky130_fd_sc_hd__clkinv_8.json").write_text('{"cell": "x"}')
    with pytest.raises(StatesError, match="lacks inputs, outputs, vectors, pmos"):
        states.corner_bias("clkinv_8", "ss_100C_1v60")


def test_bias_bad_corner_fails(session_build, monkeypatch):
    monkeypatch.setenv("IVAGE_BUILD", str(session_build.folder))
    with pytest.raises(CornerError, match="unknown process 'nokit'"):
        states.corner_bias("clkinv_8", "nokit_025C_1v80")


def test_load_bias_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    with pytest.raises(StatesError, match=r"run `ivage states sky130_fd_sc_hd__nor3_4 --corner tt_125C_1v80` first"):
        states.load_bias("nor3_4", "tt_125C_1v80")


def test_load_bias_garbled(monkeypatch, tmp_path):
    monkeypatch.setenv("IVAGE_BUILD", str(tmp_path))
    folder = tmp_path / "states" / "bias" / "tt_125C_1v80"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__nor3_4.json").write_text('{"pmos": ')
    with pytest.raises(StatesError, match="not valid JSON"):
        states.load_bias("nor3_4", "tt_125C_1v80")
