"""Structural mapping of a design onto written libraries with Yosys, and its proof."""
import copy
import json
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ivage.errors import IvageError
from ivage.kit import build_dir, write_atomic
from ivage.render import render

EXTRACT_ROUNDS = 6
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
PIN_DIRECTIONS = ("input", "output", "inout", "internal")
VERILOG_KEYWORDS = {
    "and", "assign", "begin", "buf", "case", "default", "else", "end", "endmodule", "for",
    "function", "if", "inout", "input", "module", "nand", "nor", "not", "or", "output",
    "reg", "wire", "xnor", "xor",
}


class MappingError(IvageError):
    pass


class FunctionError(MappingError):
    pass


# Liberty function strings

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])(?![A-Za-z0-9_])|(?P<op>[!'&|+^()]))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function {text!r}: cannot read {text[position:]!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        position = match.end()
    return tokens


class _FunctionParser:
    """Inversion binds tightest, then XOR, then AND (& or a space), then OR (| or +)."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def fail(self, reason):
        raise FunctionError(f"function {self.text!r}: {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def starts_operand(self):
        kind, value = self.peek()
        return kind in ("name", "const") or value in ("!", "(")

    def conjunction(self):
        tree = self.exclusive()
        while True:
            if self.peek()[1] == "&":
                self.take()
            elif not self.starts_operand():
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek()[1] == "!":
            self.take()
            tree = ("not", self.inversion())
        else:
            tree = self.operand()
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", int(value))
        if value == "(":
            tree = self.disjunction()
            if self.take()[1] != ")":
                self.fail("unbalanced parentheses")
            return tree
        self.fail("ends early" if kind is None else f"unexpected {value!r}")


def parse_function(text):
    return _FunctionParser(text).parse()


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_pins(branch) for branch in tree[1:]))


def verilog_name(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) and name not in VERILOG_KEYWORDS:
        return name
    return f"\\{name} "


def verilog_expression(tree):
    kind = tree[0]
    if kind == "pin":
        return verilog_name(tree[1])
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"(~{verilog_expression(tree[1])})"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog_expression(tree[1])} {operator} {verilog_expression(tree[2])})"


# library reading

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict = field(default_factory=dict)


@dataclass
class Library:
    name: str
    path: Path
    cells: list


def _text(value):
    return str(getattr(value, "value", value))


def _cell(group, library_name):
    if not group.args:
        raise MappingError(f"library {library_name}: a cell has no name")
    name = _text(group.args[0])
    if any(group.get_groups(kind) for kind in STATE_GROUPS):
        return None

    directions = {}
    functions = {}
    for pin in group.get_groups("pin"):
        direction = _text(pin.get("direction"))
        if direction not in PIN_DIRECTIONS:
            raise MappingError(
                f"library {library_name}: cell {name} pin {', '.join(map(_text, pin.args))}: "
                f"direction {direction!r} is not one of {', '.join(PIN_DIRECTIONS)}")
        for argument in pin.args:
            directions[_text(argument)] = direction
            if pin.get("function") is not None and pin.get("three_state") is None:
                functions[_text(argument)] = _text(pin.get("function"))

    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    if not outputs or len(inputs) + len(outputs) != len(directions):
        return None
    if any(pin not in functions for pin in outputs):
        return None

    cell = Cell(name, inputs)
    for pin in outputs:
        try:
            tree = parse_function(functions[pin])
        except FunctionError as error:
            raise MappingError(f"library {library_name}: cell {name} pin {pin}: {error}") from None
        unknown = function_pins(tree) - set(inputs)
        if unknown:
            raise MappingError(
                f"library {library_name}: cell {name} pin {pin}: function {functions[pin]!r} "
                f"names {', '.join(sorted(unknown))}, which are not input pins")
        cell.outputs[pin] = tree

    # an ignored input is a floating pin in any netlist, and a sure sign of a wrong function
    used = set().union(*(function_pins(tree) for tree in cell.outputs.values()))
    ignored = [pin for pin in inputs if pin not in used]
    if ignored:
        raise MappingError(
            f"library {library_name}: cell {name}: input {', '.join(ignored)} "
            f"in no output function")
    return cell


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"library {path}: no such file")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"library {path}: Liberty does not parse ({type(error).__name__}: {error})") from None
    if group.group_name != "library" or not group.args:
        raise MappingError(f"library {path}: no library group")

    name = _text(group.args[0])
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name) or name in (".", ".."):
        raise MappingError(f"library {path}: name {name!r} cannot name a build folder")
    cells = [cell for cell in (_cell(cell, name) for cell in group.get_groups("cell")) if cell]
    if not cells:
        raise MappingError(f"library {name}: no cell with a logic function on every output")
    return Library(name, path, cells)


def cell_models(library):
    modules = []
    for cell in library.cells:
        ports = [f"input {verilog_name(pin)}" for pin in cell.inputs]
        ports += [f"output {verilog_name(pin)}" for pin in cell.outputs]
        lines = [f"module {verilog_name(cell.name)} ({', '.join(ports)});"]
        for pin, tree in cell.outputs.items():
            lines.append(f"  assign {verilog_name(pin)} = {verilog_expression(tree)};")
        lines.append("endmodule")
        modules.append("\n".join(lines))
    return f"// Cell models of {library.name}, from its function strings\n" + "\n\n".join(modules) + "\n"


# netlist edits between Yosys runs

def split_inverters(module):
    """Give every cell input its own inverter.

    Extract will not take a match whose inner net also feeds other cells, so one
    inverter shared by a NOR and an output blocks the NOR. The models and the design
    are split alike to keep the patterns equal.
    """
    cells = module["cells"]
    port_bits = {bit for port in module["ports"].values() for bit in port["bits"]}
    readers = defaultdict(list)
    last_bit = 1
    for name in sorted(cells):
        cell = cells[name]
        for port, bits in sorted(cell["connections"].items()):
            for index, bit in enumerate(bits):
                if isinstance(bit, int):
                    last_bit = max(last_bit, bit)
                    if cell.get("port_directions", {}).get(port) == "input":
                        readers[bit].append((name, port, index))
    for port in module["ports"].values():
        last_bit = max([last_bit] + [bit for bit in port["bits"] if isinstance(bit, int)])

    for name in sorted(cells):
        cell = cells[name]
        if cell["type"] != "$_NOT_":
            continue
        output = cell["connections"]["Y"][0]
        keep = 0 if output in port_bits else 1
        for reader, port, index in readers[output][keep:]:
            last_bit += 1
            twin = copy.deepcopy(cell)
            twin["connections"]["Y"] = [last_bit]
            cells[_free_name(cells, f"{name}$split")] = twin
            cells[reader]["connections"][port][index] = last_bit
    return module


def add_inverter_pairs(module):
    """Put two inverters in front of every AND input that neither an inverter nor an AND drives.

    A cell model can want an inverted input where the design has none, as in
    ~(~d | e | f). The first inverter of the pair is then left over for an inverter
    cell. Pairs that no cell takes are folded away again by opt_expr.
    """
    cells = module["cells"]
    drivers = {}
    last_bit = 1
    for cell in cells.values():
        for port, bits in cell["connections"].items():
            for bit in bits:
                if isinstance(bit, int):
                    last_bit = max(last_bit, bit)
                    if cell.get("port_directions", {}).get(port) == "output":
                        drivers[bit] = cell["type"]
    for port in module["ports"].values():
        last_bit = max([last_bit] + [bit for bit in port["bits"] if isinstance(bit, int)])

    for name in sorted(cells):
        cell = cells[name]
        if cell["type"] != "$_AND_":
            continue
        for port in ("A", "B"):
            bit = cell["connections"][port][0]
            if not isinstance(bit, int) or drivers.get(bit) in ("$_NOT_", "$_AND_"):
                continue
            first, second = last_bit + 1, last_bit + 2
            last_bit = second
            cells[_free_name(cells, f"{name}$pair")] = _inverter(bit, first)
            cells[_free_name(cells, f"{name}$pair")] = _inverter(first, second)
            cell["connections"][port] = [second]
    return module


def _free_name(cells, stem):
    number = 0
    while f"{stem}{number}" in cells:
        number += 1
    return f"{stem}{number}"


def _inverter(source, target):
    return {"hide_name": 1, "type": "$_NOT_", "parameters": {}, "attributes": {},
            "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [source], "Y": [target]}}


def order_models(modules):
    """Set extract_order so that larger models are tried first.

    Extract takes the matches greedily in this order, and a small model such as an
    inverter would otherwise eat the inputs of a larger one.
    """
    ranked = sorted(modules, key=lambda name: (-len(modules[name]["cells"]), name))
    for rank, name in enumerate(ranked):
        modules[name]["attributes"]["extract_order"] = format(rank, "032b")
    return ranked


def open_inputs(module, library):
    """Library cell inputs of a mapped module that nothing drives, as instance.pin."""
    driven = {bit for port in module["ports"].values() if port["direction"] == "input"
              for bit in port["bits"]}
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(port) == "output":
                driven.update(bits)

    inputs = {cell.name: cell.inputs for cell in library.cells}
    found = []
    for name in sorted(module["cells"]):
        cell = module["cells"][name]
        for pin in inputs.get(cell["type"], ()):
            bits = cell["connections"].get(pin, [])
            if not bits or any(bit not in ("0", "1") and bit not in driven for bit in bits):
                found.append(f"{name}.{pin}")
    return found


def cell_counts(module):
    return Counter(cell["type"] for cell in module["cells"].values())


def _counted(counts):
    return ", ".join(f"{kind} x{number}" for kind, number in sorted(counts.items()))


# Yosys

def _yosys(work, stage, script, library):
    script_path = work / f"{stage}.ys"
    log_path = work / f"{stage}.log"
    script_path.write_text(script)
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(
            ["yosys", "-q", "-l", log_path.name, "-s", script_path.name],
            cwd=work, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise MappingError("yosys not found on PATH") from None

    log = log_path.read_text() if log_path.exists() else ""
    if result.returncode != 0:
        errors = [line.strip() for line in (result.stdout + result.stderr + log).splitlines()
                  if line.strip().startswith("ERROR")]
        reason = errors[0] if errors else f"exit code {result.returncode}"
        raise MappingError(f"library {library}: yosys {stage} failed ({reason}), log in {log_path}")
    return log


def _top_module(netlist, library):
    tops = [name for name, module in netlist["modules"].items()
            if int(str(module["attributes"].get("top", "0")), 2) == 1]
    if len(tops) != 1:
        raise MappingError(f"library {library}: design has {len(tops)} top modules after synthesis")
    return tops[0]


def _extract(work, stem, module, top, patterns, library):
    (work / f"{stem}.json").write_text(json.dumps({"modules": {top: module}}, indent=1))
    script = render("map_extract.ys.j2", top=top, patterns=patterns, subject=f"{stem}.json",
                    result=f"{stem}_mapped", final=stem == "final")
    _yosys(work, stem, script, library)


def output_path(library, design):
    return build_dir() / "map" / library / f"{Path(design).stem}.v"


def work_dir(library, design):
    return build_dir() / "work" / "map" / library / Path(design).stem


def prove(work, top, library, models="models.v", mapped="mapped.v", design="design.v"):
    script = render("map_prove.ys.j2", top=top, design=design, models=models, mapped=mapped)
    try:
        log = _yosys(work, "prove", script, library)
    except MappingError as error:
        if "proof did fail" not in str(error):
            raise
        raise MappingError(
            f"library {library}: {mapped} is not equivalent to {design}, "
            f"counterexample in {work / 'prove.log'}") from None
    if PROOF_PASSED not in log:
        raise MappingError(f"library {library}: equivalence proof did not finish, log in {work / 'prove.log'}")


def map_library(library, design):
    design = Path(design)
    netlist_path = output_path(library.name, design)
    netlist_path.unlink(missing_ok=True)
    netlist_path.with_suffix(".json").unlink(missing_ok=True)
    work = work_dir(library.name, design)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    shutil.copyfile(design, work / "design.v")
    (work / "models.v").write_text(cell_models(library))
    _yosys(work, "prepare", render("map_prepare.ys.j2"), library.name)

    # cell models as extract patterns
    models = json.loads((work / "models.json").read_text())["modules"]
    patterns = {name: split_inverters(module) for name, module in models.items() if module["cells"]}
    if not patterns:
        raise MappingError(f"library {library.name}: no cell model has any logic")
    order_models(patterns)
    (work / "patterns.json").write_text(json.dumps({"modules": patterns}, indent=1))
    larger = {name: module for name, module in patterns.items() if len(module["cells"]) > 1}
    (work / "larger.json").write_text(json.dumps({"modules": larger}, indent=1))

    # design in the same gates
    subject = json.loads((work / "subject.json").read_text())
    top = _top_module(subject, library.name)
    module = split_inverters(subject["modules"][top])
    names = {cell.name for cell in library.cells}

    # Single-gate models wait for the last pass. An inverter cell taken early would
    # leave a NOR input that needs an inverter pair, and so two more inverters.
    stem = "subject"
    left = None
    for round_number in range(EXTRACT_ROUNDS if larger else 0):
        if round_number:
            module = split_inverters(add_inverter_pairs(module))
        stem = f"round{round_number}"
        _extract(work, stem, module, top, "larger.json", library.name)
        module = json.loads((work / f"{stem}_mapped.json").read_text())["modules"][top]
        previous = left
        left = Counter({kind: number for kind, number in cell_counts(module).items()
                        if kind not in names and kind != "$_NOT_"})
        if not left or left == previous:
            break

    _extract(work, "final", module, top, "patterns.json", library.name)
    shutil.copyfile(work / "final_mapped.v", work / "mapped.v")
    module = json.loads((work / "final_mapped.json").read_text())["modules"][top]
    (work / "mapped.json").write_text((work / "final_mapped.json").read_text())
    counts = cell_counts(module)
    left = Counter({kind: number for kind, number in counts.items() if kind not in names})
    if left:
        raise MappingError(
            f"library {library.name} cannot map {design.name}: {sum(left.values())} gates left "
            f"({_counted(left)})")
    if not counts:
        raise MappingError(f"library {library.name}: {design.name} maps to no cell")
    floating = open_inputs(module, library)
    if floating:
        raise MappingError(
            f"library {library.name}: {design.name} maps with open cell inputs ({', '.join(floating)})")

    prove(work, top, library.name)
    write_atomic(netlist_path, (work / "mapped.v").read_text())
    # the same netlist as Yosys's JSON, which the path deck reads
    write_atomic(netlist_path.with_suffix(".json"), (work / "mapped.json").read_text())
    return netlist_path, counts


def read_designs(path):
    """The design manifest: file, the cells that a library needs for it, and expected cell counts."""
    path = Path(path)
    try:
        manifest = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MappingError(f"design list {path}: {error}") from None
    designs = []
    for name, entry in manifest.items():
        if not isinstance(entry, dict) or not {"file", "cells"} <= set(entry) <= {"file", "cells", "count"} \
                or not entry["cells"]:
            raise MappingError(f"design list {path}: entry {name} needs a file and a list of cells")
        count = entry.get("count", {})
        if not isinstance(count, dict) or not all(isinstance(n, int) and n > 0 for n in count.values()):
            raise MappingError(f"design list {path}: entry {name} counts cells by name with whole numbers")
        designs.append(Design(Path(entry["file"]), set(entry["cells"]), count))
    if not designs:
        raise MappingError(f"design list {path}: no design")
    return designs


@dataclass
class Design:
    path: Path
    cells: set = None
    count: dict = field(default_factory=dict)


def check_count(counts, expected, library, design):
    wrong = {cell: counts.get(cell, 0) for cell, number in expected.items() if counts.get(cell, 0) != number}
    if wrong:
        raise MappingError(f"library {library}: {design} maps onto "
                           + ", ".join(f"{number} {cell}, not {expected[cell]}" for cell, number in wrong.items()))


def main(args):
    if args.design:
        designs = [Design(Path(args.design))]
    else:
        designs = read_designs(args.designs)
    for design in designs:
        design = design.path
        if not design.is_file():
            raise MappingError(f"design {design}: no such file")

    failures = []
    libraries = []
    for path in args.libs:
        try:
            libraries.append(read_library(path))
        except MappingError as error:
            failures.append(str(error))
    seen = Counter(library.name for library in libraries)
    for name in sorted(name for name, number in seen.items() if number > 1):
        failures.append(f"library {name}: given {seen[name]} times")
    libraries = [library for library in libraries if seen[library.name] == 1]

    for library in libraries:
        present = {cell.name for cell in library.cells}
        chosen = [design for design in designs if design.cells is None or design.cells <= present]
        if not chosen:
            failures.append(f"library {library.name}: no listed design can be built from its cells "
                            f"({', '.join(sorted(present))})")
        for design in chosen:
            try:
                path, counts = map_library(library, design.path)
                check_count(counts, design.count, library.name, design.path.name)
            except MappingError as error:
                failures.append(str(error))
                continue
            print(f"{library.name}: {design.path.name} mapped onto {_counted(counts)}, proof passed, {path}")

    if failures:
        raise MappingError("; ".join(failures))
