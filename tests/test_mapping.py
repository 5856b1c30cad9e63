import copy
import itertools
import json
import re
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from ivage import mapping
from ivage.errors import IvageError
from ivage.mapping import FunctionError, MappingError, parse_function, read_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "nor3_inv.v"
GOOD = CASES / "map_nor3_inv.lib"
NOR3 = "sky130_fd_sc_hd__nor3_4"
INVERTER = "sky130_fd_sc_hd__clkinv_8"


@pytest.fixture
def build(monkeypatch, tmp_path):
    folder = tmp_path / "build"
    monkeypatch.setenv("IVAGE_BUILD", str(folder))
    return folder


def run_map(*libraries, design=DESIGN):
    mapping.main(Namespace(libs=[str(path) for path in libraries], design=str(design)))


def mapped_cells(build, library, design="nor3_inv"):
    work = build / "work" / "map" / library / design
    module = json.loads((work / "mapped.json").read_text())["modules"][design]
    return sorted(cell["type"] for cell in module["cells"].values())


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def truth_table(text, pins="ABC"):
    tree = parse_function(text)
    return [evaluate(tree, dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def library_variant(tmp_path, old, new, name="variant"):
    text = GOOD.read_text().replace("map_nor3_inv", name)
    assert old in text
    path = tmp_path / f"{name}.lib"
    path.write_text(text.replace(old, new))
    return path


# whole flow

def test_design_maps_onto_nor3_and_inverter(build, capsys):
    run_map(GOOD)

    assert mapped_cells(build, "map_nor3_inv") == [INVERTER] * 2 + [NOR3] * 3
    netlist = (build / "map" / "map_nor3_inv" / "nor3_inv.v").read_text()
    assert "$_" not in netlist
    assert netlist.count(f"{NOR3} ") == 3
    assert netlist.count(f"{INVERTER} ") == 2

    log = (build / "work" / "map" / "map_nor3_inv" / "nor3_inv" / "prove.log").read_text()
    assert mapping.PROOF_PASSED in log
    assert "proof passed" in capsys.readouterr().out


def test_inverter_only_library_cannot_map(build):
    with pytest.raises(MappingError, match=r"library map_inv_only cannot map nor3_inv\.v: \d+ gates left"):
        run_map(CASES / "map_inv_only.lib")
    assert not (build / "map" / "map_inv_only" / "nor3_inv.v").exists()


def test_garbled_function_fails(build):
    with pytest.raises(MappingError, match=rf"library map_garbled: cell {NOR3} pin Y: function"):
        run_map(CASES / "map_garbled.lib")


def test_missing_library_fails(build):
    with pytest.raises(MappingError, match="absent.lib: no such file"):
        run_map(CASES / "absent.lib")


def test_nor2_claim_for_nor3_fails(build):
    # the cell models come from the functions, so the proof alone would accept NOR2 cells
    with pytest.raises(MappingError, match=f"library map_nor2_claim: cell {NOR3}: input C in no output function"):
        run_map(CASES / "map_nor2_claim.lib")
    assert not (build / "map" / "map_nor2_claim" / "nor3_inv.v").exists()


def test_nor2_model_leaves_open_inputs(build):
    library = read_library(GOOD)
    library.name = "nor2_model"
    nor3 = next(cell for cell in library.cells if cell.name == NOR3)
    nor3.outputs["Y"] = parse_function("!(A|B)")

    with pytest.raises(MappingError, match=r"nor3_inv.v maps with open cell inputs \(\w+\.C"):
        mapping.map_library(library, DESIGN)
    assert not (build / "map" / "nor2_model" / "nor3_inv.v").exists()


def test_one_failing_library_fails_the_command(build):
    with pytest.raises(MappingError) as failure:
        run_map(GOOD, CASES / "map_inv_only.lib")
    assert "map_inv_only" in str(failure.value)
    assert "map_nor3_inv" not in str(failure.value)
    assert (build / "map" / "map_nor3_inv" / "nor3_inv.v").is_file()


def test_library_given_twice_fails(build):
    with pytest.raises(MappingError, match="library map_nor3_inv: given 2 times"):
        run_map(GOOD, GOOD)


def test_missing_design_fails(build, tmp_path):
    with pytest.raises(MappingError, match="no such file"):
        run_map(GOOD, design=tmp_path / "absent.v")


def test_design_without_cells_fails(build, tmp_path):
    design = tmp_path / "wire_only.v"
    design.write_text("module wire_only (input a, output y);\n    assign y = a;\nendmodule\n")
    with pytest.raises(MappingError, match="wire_only.v maps to no cell"):
        run_map(GOOD, design=design)


def test_sequential_design_cannot_map(build, tmp_path):
    design = tmp_path / "register.v"
    design.write_text("module register (input clk, d, output reg q);\n"
                      "    always @(posedge clk) q <= ~d;\nendmodule\n")
    with pytest.raises(MappingError, match=r"cannot map register\.v: .*\$_DFF_P_"):
        run_map(GOOD, design=design)


def test_design_syntax_error_fails(build, tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module broken (input a, output y);\n    assign y = ~(a | ;\nendmodule\n")
    with pytest.raises(MappingError, match="library map_nor3_inv: yosys prepare failed"):
        run_map(GOOD, design=design)


def test_command_exit_codes(build):
    command = [sys.executable, "-m", "ivage", "map", str(GOOD), "--design", str(DESIGN)]
    passed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr

    command[4] = str(CASES / "map_inv_only.lib")
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert "ivage map: library map_inv_only cannot map" in failed.stderr


# proof

@pytest.mark.parametrize("pattern, replacement", [
    (r"\.([ABC])\(g\)", r".\1(a)"),
    (r"\.A\(a\)(,\s*\.Y\(y3\))", r".A(b)\1"),
])
def test_proof_rejects_a_rewired_netlist(build, pattern, replacement):
    run_map(GOOD)
    work = build / "work" / "map" / "map_nor3_inv" / "nor3_inv"
    netlist, changes = re.subn(pattern, replacement, (work / "mapped.v").read_text())
    assert changes == 1
    (work / "mapped.v").write_text(netlist)

    with pytest.raises(MappingError, match="mapped.v is not equivalent to design.v"):
        mapping.prove(work, "nor3_inv", "map_nor3_inv")


def test_proof_rejects_a_false_cell_model(build):
    run_map(GOOD)
    work = build / "work" / "map" / "map_nor3_inv" / "nor3_inv"
    models = (work / "models.v").read_text()
    assert "((~A) & (~B)) & (~C)" in models
    (work / "models.v").write_text(models.replace("((~A) & (~B)) & (~C)", "(~A) & (~B)"))

    with pytest.raises(MappingError, match="not equivalent"):
        mapping.prove(work, "nor3_inv", "map_nor3_inv")


# Liberty function strings

@pytest.mark.parametrize("text", ["(!A&!B&!C)", "!(A|B|C)", "A' B' C'", "(A+B+C)'", "!A & !B & !C", "!(A+(B|C))"])
def test_nor3_forms(text):
    assert truth_table(text) == [1, 0, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("text, expected", [
    ("A|B&C", "A|(B&C)"),
    ("B&C|A", "(B&C)|A"),
    ("A^B&C", "(A^B)&C"),
    ("C&A^B", "C&(A^B)"),
    ("!A&B", "(!A)&B"),
    ("A B|C", "(A&B)|C"),
    ("A^B^C", "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)"),
    ("(A&B) | (A&C) | (B&C)", "(A&(B|C)) | (B&C)"),
    ("A&1", "A"),
    ("A|0", "A"),
    ("A&0", "0"),
])
def test_function_precedence_and_constants(text, expected):
    assert truth_table(text) == truth_table(expected)


@pytest.mark.parametrize("text", ["", "  ", "(A&B", "A&B)", "A&", "A&&B", "A#B", "!", "()", "A|", "|A", "A^"])
def test_garbled_functions_fail(text):
    with pytest.raises(FunctionError):
        parse_function(text)


def test_function_naming_an_unknown_pin_fails(tmp_path):
    path = library_variant(tmp_path, '"(!A&!B&!C)"', '"(!A&!B&!D)"')
    with pytest.raises(MappingError, match="names D, which are not input pins"):
        read_library(path)


def test_pin_without_direction_fails(tmp_path):
    path = library_variant(tmp_path, 'direction : "input";\n            capacitance : 0.0086;',
                           'capacitance : 0.0086;')
    with pytest.raises(MappingError, match=f"cell {NOR3} pin C: direction 'None'"):
        read_library(path)


def test_unparsable_liberty_fails(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text(GOOD.read_text()[:300])
    with pytest.raises(MappingError, match="Liberty does not parse"):
        read_library(path)


def test_cells_without_functions_get_no_model(tmp_path):
    path = library_variant(tmp_path, '            function : "(!A)";\n', "")
    library = read_library(path)
    assert [cell.name for cell in library.cells] == [NOR3]


def test_library_without_any_function_fails(tmp_path):
    path = library_variant(tmp_path, '"(!A&!B&!C)"', '"(!A&!B&!C)";\n            three_state : "A"')
    path.write_text(path.read_text().replace('            function : "(!A)";\n', ""))
    with pytest.raises(MappingError, match="no cell with a logic function on every output"):
        read_library(path)


def test_cell_models_follow_the_functions():
    models = mapping.cell_models(read_library(GOOD))
    assert f"module {NOR3} (input A, input B, input C, output Y);" in models
    assert "assign Y = (((~A) & (~B)) & (~C));" in models
    assert "assign Y = (~A);" in models


# netlist edits

def gate(kind, **connections):
    directions = {port: ("output" if port == "Y" else "input") for port in connections}
    return {"type": kind, "port_directions": directions,
            "connections": {port: [bit] for port, bit in connections.items()},
            "parameters": {}, "attributes": {}}


def test_shared_inverter_is_split_per_reader():
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}, "z": {"direction": "output", "bits": [5]},
                  "w": {"direction": "output", "bits": [6]}},
        "cells": {"not_a": gate("$_NOT_", A=2, Y=4),
                  "and_1": gate("$_AND_", A=4, B=3, Y=5),
                  "and_2": gate("$_AND_", A=3, B=4, Y=6)},
    }
    mapping.split_inverters(module)

    cells = module["cells"]
    inverters = [cell for cell in cells.values() if cell["type"] == "$_NOT_"]
    assert len(inverters) == 3
    assert all(cell["connections"]["A"] == [2] for cell in inverters)
    outputs = {cell["connections"]["Y"][0] for cell in inverters}
    assert len(outputs) == 3 and 4 in outputs
    assert cells["and_1"]["connections"]["A"][0] in outputs - {4}
    assert cells["and_2"]["connections"]["B"][0] in outputs - {4, cells["and_1"]["connections"]["A"][0]}


def test_inverter_with_one_reader_is_kept():
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "z": {"direction": "output", "bits": [5]}},
        "cells": {"not_a": gate("$_NOT_", A=2, Y=4), "and_1": gate("$_AND_", A=4, B=3, Y=5)},
    }
    before = json.dumps(module, sort_keys=True)
    mapping.split_inverters(module)
    assert json.dumps(module, sort_keys=True) == before


def test_inverter_pairs_go_before_undriven_and_inputs():
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [6]}},
        "cells": {"not_b": gate("$_NOT_", A=3, Y=4),
                  "and_1": gate("$_AND_", A=2, B=4, Y=5),
                  "and_2": gate("$_AND_", A=5, B="1", Y=6)},
    }
    mapping.add_inverter_pairs(module)

    cells = module["cells"]
    assert len(cells) == 5
    second = cells["and_1"]["connections"]["A"][0]
    inner = next(cell for cell in cells.values() if cell["connections"]["Y"] == [second])
    first = inner["connections"]["A"][0]
    outer = next(cell for cell in cells.values() if cell["connections"]["Y"] == [first])
    assert inner["type"] == outer["type"] == "$_NOT_"
    assert outer["connections"]["A"] == [2]
    assert cells["and_1"]["connections"]["B"] == [4]
    assert cells["and_2"]["connections"] == {"A": [5], "B": ["1"], "Y": [6]}


def test_open_cell_inputs_are_found():
    library = read_library(GOOD)
    nor3 = {"type": NOR3, "port_directions": {"A": "input", "B": "input", "C": "input", "Y": "output"},
            "connections": {"A": [2], "B": [3], "C": [4], "Y": [5]}}
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [5]}},
        "cells": {"inverter": gate(INVERTER, A=3, Y=6), "driven": copy.deepcopy(nor3),
                  "undriven": copy.deepcopy(nor3), "absent": copy.deepcopy(nor3), "high_z": copy.deepcopy(nor3)},
    }
    module["cells"]["driven"]["connections"]["C"] = [6]
    del module["cells"]["absent"]["connections"]["B"]
    module["cells"]["high_z"]["connections"]["A"] = ["z"]

    assert mapping.open_inputs(module, library) == ["absent.B", "absent.C", "high_z.A", "high_z.C", "undriven.C"]


@pytest.mark.parametrize("names", [("small", "large"), ("large", "small")])
def test_larger_models_are_extracted_first(names):
    sizes = {"small": 1, "large": 5}
    modules = {name: {"attributes": {}, "cells": {f"c{index}": {} for index in range(sizes[name])}}
               for name in names}
    assert mapping.order_models(modules) == ["large", "small"]
    assert int(modules["large"]["attributes"]["extract_order"], 2) == 0
    assert int(modules["small"]["attributes"]["extract_order"], 2) == 1


def test_errors_are_ivage_errors():
    assert issubclass(MappingError, IvageError)
    assert issubclass(FunctionError, MappingError)


def test_missing_inverters_are_added(build, tmp_path):
    # the inner NOR output and the AND inputs have no inverter that the NOR model could take
    design = tmp_path / "phases.v"
    design.write_text(
        "module phases (input a, b, c, e, f, p, q, r, output y0, y, z);\n"
        "    assign y0 = ~(a | b | c);\n    assign y = ~(~y0 | e | f);\n    assign z = p & q & r;\nendmodule\n")
    run_map(GOOD, design=design)
    assert mapped_cells(build, "map_nor3_inv", "phases") == [INVERTER] * 4 + [NOR3] * 3


def test_hierarchical_design_is_flattened(build, tmp_path):
    design = tmp_path / "nested.v"
    design.write_text(
        "module inner (input a, b, c, output y);\n    assign y = ~(a | b | c);\nendmodule\n\n"
        "module nested (input a, b, c, d, output y, z);\n"
        "    inner u (.a(a), .b(b), .c(c), .y(y));\n    assign z = ~d;\nendmodule\n")
    run_map(GOOD, design=design)
    assert mapped_cells(build, "map_nor3_inv", "nested") == [INVERTER, NOR3]


# design list

def write_designs(tmp_path, text):
    path = tmp_path / "designs.toml"
    path.write_text(text)
    return path


def test_design_list_maps_each_design_whose_cells_are_present(build, tmp_path, capsys):
    designs = write_designs(tmp_path, f'[nor3_inv]\nfile = "{DESIGN}"\ncells = ["{NOR3}", "{INVERTER}"]\n'
                                      f'[inv_chain]\nfile = "{ROOT / "designs" / "inv_chain.v"}"\ncells = ["{INVERTER}"]\n')
    mapping.main(Namespace(libs=[str(CASES / "map_inv_only.lib")], design=None, designs=str(designs)))
    printed = capsys.readouterr().out
    assert "inv_chain.v mapped" in printed
    assert "nor3_inv.v" not in printed

    mapping.main(Namespace(libs=[str(GOOD)], design=None, designs=str(designs)))
    printed = capsys.readouterr().out
    assert "inv_chain.v mapped" in printed and "nor3_inv.v mapped" in printed


def test_library_with_no_listed_design_fails(build, tmp_path):
    designs = write_designs(tmp_path, f'[nor3_inv]\nfile = "{DESIGN}"\ncells = ["{NOR3}", "{INVERTER}"]\n')
    with pytest.raises(MappingError, match="no listed design can be built from its cells"):
        mapping.main(Namespace(libs=[str(CASES / "map_inv_only.lib")], design=None, designs=str(designs)))


@pytest.mark.parametrize("text", ["[nor3_inv]\nfile = 'x.v'\n", "[a]\nfile = 'x.v'\ncells = []\n", "nor3_inv = 3\n", "[a\n", ""])
def test_garbled_design_list_fails(tmp_path, text):
    with pytest.raises(MappingError, match="design list"):
        mapping.read_designs(write_designs(tmp_path, text))


def test_project_design_list_reads():
    designs = mapping.read_designs(ROOT / "designs" / "designs.toml")
    assert all(design.path.is_file() for design in designs)
    counts = {design.path.stem: design.count for design in designs}
    assert counts["vote3"] == {"sky130_fd_sc_hd__maj3_1": 4}
    assert counts["adder4"] == {"sky130_fd_sc_hd__fa_1": 4}


# the voter and the adder, on Liberty cases of our own while the cells are left out

MAJ3 = "sky130_fd_sc_hd__maj3_1"
FA = "sky130_fd_sc_hd__fa_1"


@pytest.mark.parametrize("library", ["map_maj3", "map_fa_maj3"])
def test_voter_maps_onto_four_maj3(build, library):
    run_map(CASES / f"{library}.lib", design=ROOT / "designs" / "vote3.v")
    assert mapped_cells(build, library, "vote3") == [MAJ3] * 4


@pytest.mark.parametrize("library", ["map_fa", "map_fa_maj3"])
def test_adder_maps_onto_four_full_adders(build, library):
    run_map(CASES / f"{library}.lib", design=ROOT / "designs" / "adder4.v")
    assert mapped_cells(build, library, "adder4") == [FA] * 4


def test_adder_needs_the_full_adder(build):
    with pytest.raises(MappingError, match=r"cannot map adder4.v: 4 gates left \(\$fa x4\)"):
        run_map(CASES / "map_maj3.lib", design=ROOT / "designs" / "adder4.v")


@pytest.mark.parametrize("expected, message", [(3, "4 sky130_fd_sc_hd__fa_1, not 3"), (5, "not 5")])
def test_count_other_than_listed_fails(build, tmp_path, expected, message):
    designs = write_designs(tmp_path, f'[adder4]\nfile = "{ROOT / "designs" / "adder4.v"}"\n'
                                      f'cells = ["{FA}"]\ncount = {{ "{FA}" = {expected} }}\n')
    with pytest.raises(MappingError, match=message):
        mapping.main(Namespace(libs=[str(CASES / "map_fa.lib")], design=None, designs=str(designs)))


@pytest.mark.parametrize("count", ["count = 4", "count = { x = 0 }", "count = { x = 1.5 }"])
def test_garbled_count_fails(tmp_path, count):
    with pytest.raises(MappingError, match="counts cells by name"):
        mapping.read_designs(write_designs(tmp_path, f'[a]\nfile = "x.v"\ncells = ["x"]\n{count}\n'))
