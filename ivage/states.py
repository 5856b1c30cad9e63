"""Truth table, output functions, timing arcs and PMOS bias of a cell from ngspice operating points."""
import json
import re
import time
from pathlib import Path

from ivage import spice
from ivage.corner import parse
from ivage.errors import IvageError
from ivage.kit import SUPPLY_PINS, Kit, KitError, build_dir, write_atomic
from ivage.logic import MAX_INPUTS, sop

DEFAULT_CORNER = "tt_025C_1v80"

# An output counts as a logic level only within this fraction of Vdd from a rail.
RAIL_MARGIN = 0.10

# Input sources are set exactly to a rail, so a larger error means the vector decoding is off.
INPUT_TOLERANCE = 1e-3

SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

_NODE_NAME = re.compile(r"^[A-Za-z0-9_.#]+$")


class StatesError(IvageError):
    pass


# Pins

def pins(kit, cell):
    """Input and output pins of a kit cell in port order, from the CDL port list and PININFO."""
    name = kit.full_name(cell)
    ports, _ = kit.cdl_subckt(name)
    directions = {}
    inside = False
    for line in kit.cdl.read_text().splitlines():
        fields = line.split()
        if not inside:
            inside = len(fields) > 1 and fields[0].upper() == ".SUBCKT" and fields[1] == name
            continue
        if not line.startswith("*") and not line.startswith("+"):
            break
        if fields and fields[0].upper() == "*.PININFO":
            for entry in fields[1:]:
                pin, _, direction = entry.rpartition(":")
                directions[pin] = direction.upper()
    if not directions:
        raise KitError(f"{name}: no *.PININFO line in {kit.cdl}")
    inputs = [p for p in ports if p not in SUPPLY_PINS and directions.get(p) == "I"]
    outputs = [p for p in ports if p not in SUPPLY_PINS and p not in inputs]
    if not inputs or not outputs:
        raise KitError(f"{name}: PININFO gives inputs {inputs} and outputs {outputs}; a combinational cell needs both")
    return inputs, outputs


# Extracted netlist

def read_netlist(path, cell):
    """Ports and PMOS devices of subcircuit `cell` in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise StatesError(f"no extracted netlist {path}: run `ivage extract {cell}` first")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports = None
    devices = []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
                ports = fields[2:]
            continue
        if keyword.startswith(".ends"):
            break
        if keyword[0] not in "xm":
            continue
        positional = [f for f in fields if "=" not in f]
        if len(positional) < 6:
            raise StatesError(f"{path}: cannot read device line {line!r}")
        name, drain, gate, source, bulk, model = positional[:6]
        if "pfet" not in model:
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        try:
            size = {key: float(params[key]) if key in params else None for key in ("w", "l")}
        except ValueError:
            raise StatesError(f"{path}: cannot read the size of {name}: {line!r}") from None
        devices.append({"name": name, "model": model, "terminals": [drain, gate, source, bulk], **size})
    if ports is None:
        raise StatesError(f"{path} has no subcircuit {cell}")
    for device in devices:
        for node in device["terminals"]:
            if not _NODE_NAME.match(node):
                raise StatesError(f"{path}: node {node!r} of {device['name']} cannot be probed in ngspice")
    return ports, devices


def extracted_netlist(cell):
    return build_dir() / "extracted" / f"{cell}.spice"


# Simulation

def port_nets(ports, inputs, outputs, cell):
    expected = set(inputs) | set(outputs) | set(SUPPLY_PINS)
    if set(ports) != expected or len(ports) != len(expected):
        raise StatesError(f"{cell}: netlist ports {ports} do not match the pins {sorted(expected)}")
    nets = {}
    for pin in inputs:
        nets[pin] = f"in_{pin.lower()}"
    for pin in outputs:
        nets[pin] = f"out_{pin.lower()}"
    nets.update(SUPPLY_NETS)
    return nets


def node_probe(node, nets):
    """ngspice name of a subcircuit node: its top-level net for a port, else xdut.NODE."""
    by_port = {port.lower(): net for port, net in nets.items()}
    key = node.lower()
    if key in by_port:
        return by_port[key]
    if key in ("0", "gnd"):
        return "vss"
    return f"xdut.{key}"


def render_deck(cell, netlist, ports, inputs, outputs, devices, corner, kit):
    nets = port_nets(ports, inputs, outputs, cell)
    width = len(inputs)
    probes = [{"key": f"in{i}", "node": nets[pin]} for i, pin in enumerate(inputs)]
    probes += [{"key": f"out{i}", "node": nets[pin]} for i, pin in enumerate(outputs)]
    for i, device in enumerate(devices):
        drain, gate, source, _ = device["terminals"]
        probes += [{"key": f"g{i}", "node": node_probe(gate, nets)},
                   {"key": f"d{i}", "node": node_probe(drain, nets)},
                   {"key": f"s{i}", "node": node_probe(source, nets)}]
    return spice.render_deck(
        "states.sp.j2",
        cell=cell,
        corner=corner.name,
        models=kit.models,
        process=corner.process,
        netlist=Path(netlist).resolve(),
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        inputs=[{"net": nets[pin], "weight": 1 << (width - 1 - i)} for i, pin in enumerate(inputs)],
        nets=[nets[port] for port in ports],
        vectors=1 << width,
        probes=probes,
    )


def vector_values(row, inputs):
    width = len(inputs)
    return {pin: (row >> (width - 1 - i)) & 1 for i, pin in enumerate(inputs)}


def describe(values):
    return " ".join(f"{pin}={value}" for pin, value in values.items())


def logic_level(voltage, vdd, margin=RAIL_MARGIN):
    """0 or 1 when `voltage` lies within margin*vdd of a rail, else None."""
    if abs(voltage) <= margin * vdd:
        return 0
    if abs(voltage - vdd) <= margin * vdd:
        return 1
    return None


def pmos_bias(gate, drain, source, terminals):
    """Bias of one PMOS: the source is the diffusion at the higher voltage (the netlist's source on a tie)."""
    if drain > source:
        source_node, source_voltage = terminals[0], drain
    else:
        source_node, source_voltage = terminals[2], source
    return {"vg": gate, "vdiff": [drain, source], "source": source_node,
            "vs": source_voltage, "vgs": gate - source_voltage}


def decode(records, cell, inputs, outputs, devices, vdd):
    """Vectors and PMOS bias from the result lines, one per vector in counting order."""
    keys = {"vector"} | {f"in{i}" for i in range(len(inputs))} | {f"out{i}" for i in range(len(outputs))}
    for i in range(len(devices)):
        keys |= {f"g{i}", f"d{i}", f"s{i}"}
    if len(records) != 1 << len(inputs):
        raise StatesError(f"{cell}: {len(records)} result lines for {1 << len(inputs)} vectors")

    vectors = []
    stuck = []
    biases = [[] for _ in devices]
    for row, record in enumerate(records):
        if set(record) != keys:
            missing = sorted(keys - set(record))
            extra = sorted(set(record) - keys)
            raise StatesError(f"{cell}: result line {row} has missing keys {missing} and unknown keys {extra}")
        if record["vector"] != row:
            raise StatesError(f"{cell}: result line {row} is for vector {record['vector']:g}")
        values = vector_values(row, inputs)
        for i, pin in enumerate(inputs):
            if abs(record[f"in{i}"] - values[pin] * vdd) > INPUT_TOLERANCE:
                raise StatesError(f"{cell}: input {pin} at {record[f'in{i}']:g} V for {describe(values)}")
        voltages = {pin: record[f"out{i}"] for i, pin in enumerate(outputs)}
        levels = {}
        for pin, voltage in voltages.items():
            levels[pin] = logic_level(voltage, vdd)
            if levels[pin] is None:
                stuck.append(f"{pin} = {voltage:.4g} V at {describe(values)}")
        vectors.append({"index": row, "inputs": values, "voltages": voltages, "outputs": levels})
        for i, device in enumerate(devices):
            biases[i].append(pmos_bias(record[f"g{i}"], record[f"d{i}"], record[f"s{i}"], device["terminals"]))
    if stuck:
        raise StatesError(f"{cell}: output not within {RAIL_MARGIN:.0%} of a rail: " + "; ".join(stuck))

    pmos = [dict(device, bias=bias) for device, bias in zip(devices, biases)]
    return vectors, pmos


def simulate(cell, netlist, inputs, outputs, corner=DEFAULT_CORNER, kit=None):
    """Operating point of every input vector in one ngspice session."""
    kit = kit or Kit()
    corner = parse(corner)
    if len(inputs) > MAX_INPUTS:
        raise StatesError(f"{cell}: {len(inputs)} inputs, at most {MAX_INPUTS} are supported")
    ports, devices = read_netlist(netlist, cell)
    deck = render_deck(cell, netlist, ports, inputs, outputs, devices, corner, kit)
    records = spice.run(deck, f"states/{corner.name}/{cell}", expect=1 << len(inputs))
    return decode(records, cell, inputs, outputs, devices, corner.vdd)


# Functions and arcs

def functions(vectors, inputs, outputs, cell=""):
    result = {}
    for pin in outputs:
        minterms = [v["index"] for v in vectors if v["outputs"][pin] == 1]
        try:
            result[pin] = sop(minterms, inputs)
        except IvageError as error:
            raise StatesError(f"{cell} output {pin}: {error}") from None
    return result


def find_arcs(vectors, inputs, outputs):
    """One arc per output, related pin and side state where the related pin toggles the output."""
    width = len(inputs)
    arcs = []
    for output in outputs:
        for position, related in enumerate(inputs):
            weight = 1 << (width - 1 - position)
            for row in range(1 << width):
                if row & weight:
                    continue
                low = vectors[row]["outputs"][output]
                high = vectors[row | weight]["outputs"][output]
                if low == high:
                    continue
                side = {pin: value for pin, value in vectors[row]["inputs"].items() if pin != related}
                name = f"{related}_{output}"
                if side:
                    name += "__" + "_".join(f"{pin}{value}" for pin, value in side.items())
                arcs.append({
                    "name": name,
                    "output": output,
                    "related": related,
                    "side": side,
                    "sense": "positive_unate" if high else "negative_unate",
                    "when": "&".join(pin if value else "!" + pin for pin, value in side.items()) or None,
                    "sdf_cond": " && ".join(f"{pin} == 1'b{value}" for pin, value in side.items()) or None,
                })
    return arcs


# Whole stage

def record(cell, point, netlist, inputs, outputs, vectors, pmos):
    return {
        "cell": cell,
        "corner": point.name,
        "process": point.process,
        "temp": point.temp,
        "vdd": point.vdd,
        "netlist": str(netlist),
        "inputs": inputs,
        "outputs": outputs,
        "vectors": vectors,
        "pmos": pmos,
    }


def states(cell, corner=DEFAULT_CORNER, kit=None, netlist=None):
    kit = kit or Kit()
    cell = kit.full_name(cell)
    inputs, outputs = pins(kit, cell)
    netlist = Path(netlist) if netlist else extracted_netlist(cell)
    vectors, pmos = simulate(cell, netlist, inputs, outputs, corner, kit)
    point = parse(corner)
    return dict(record(cell, point, netlist, inputs, outputs, vectors, pmos),
                functions=functions(vectors, inputs, outputs, cell),
                arcs=find_arcs(vectors, inputs, outputs))


def makefile(data):
    cell = data["cell"]
    build = build_dir().as_posix()
    netlist = f"{build}/netlists/%/{cell}.spice"
    json_path = f"{build}/states/{cell}.json"
    targets = [f"{build}/arcs/%/{cell}/{arc['name']}.json" for arc in data["arcs"]]
    capacitance = f"{build}/arcs/%/{cell}/capacitance.json"
    lines = [f"# generated by ivage states from {json_path}",
             f"ARCS_{cell} := " + " ".join(arc["name"] for arc in data["arcs"])]
    for arc, target in zip(data["arcs"], targets):
        lines += [f"{target}: {netlist} {json_path}",
                  f"\t$(LAUNCH) $(IVAGE) char {cell} $* {arc['name']}"]
    lines += [f"{capacitance}: {netlist} {json_path}",
              f"\t$(LAUNCH) $(IVAGE) cap {cell} $*",
              f"{build}/cells/%/{cell}.lib: " + " ".join(targets + [capacitance]),
              f"\t$(LAUNCH) $(IVAGE) liberty {cell} $*"]
    return "\n".join(lines) + "\n"


def states_path(cell):
    return build_dir() / "states" / f"{cell}.json"


def write(data):
    cell = data["cell"]
    write_atomic(states_path(cell), json.dumps(data, indent=1) + "\n")
    write_atomic(build_dir() / "states" / f"{cell}.mk", makefile(data))


def load(cell, kit=None):
    cell = (kit or Kit()).full_name(cell)
    path = states_path(cell)
    if not path.is_file():
        raise StatesError(f"no states for {cell}: {path} is missing, run `ivage states {cell}` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StatesError(f"{path} is not valid JSON: {error}") from None


# Bias at another operating point

def bias_path(cell, operating_point):
    return build_dir() / "states" / "bias" / operating_point / f"{cell}.json"


def check_truth_table(reference, vectors, cell, operating_point):
    """The vectors simulated at an operating point must give the truth table of CELL.json."""
    expected = [vector["outputs"] for vector in reference["vectors"]]
    if len(expected) != len(vectors):
        raise StatesError(f"{cell} at {operating_point}: {len(vectors)} vectors, "
                          f"{states_path(cell)} has {len(expected)}")
    differing = [f"{describe(vector['inputs'])} gives {vector['outputs']} instead of {outputs}"
                 for vector, outputs in zip(vectors, expected) if vector["outputs"] != outputs]
    if differing:
        raise StatesError(f"{cell} at {operating_point}: truth table differs from {states_path(cell)}: "
                          + "; ".join(differing))


def corner_bias(cell, corner, kit=None, netlist=None):
    """Vectors and PMOS bias at the operating point of `corner`, checked against the truth table."""
    kit = kit or Kit()
    cell = kit.full_name(cell)
    point = parse(parse(corner).operating_point)
    reference = load(cell, kit)
    missing = [key for key in ("inputs", "outputs", "vectors", "pmos") if key not in reference]
    if missing:
        raise StatesError(f"{states_path(cell)} lacks {', '.join(missing)}: run `ivage states {cell}` again")
    inputs, outputs = pins(kit, cell)
    if reference["inputs"] != inputs or reference["outputs"] != outputs:
        raise StatesError(f"{states_path(cell)} has pins {reference['inputs']} and {reference['outputs']}, "
                          f"the kit gives {inputs} and {outputs}: run `ivage states {cell}` again")
    netlist = Path(netlist) if netlist else extracted_netlist(cell)
    vectors, pmos = simulate(cell, netlist, inputs, outputs, point.name, kit)
    check_truth_table(reference, vectors, cell, point.name)
    names = [device["name"] for device in pmos]
    if names != [device["name"] for device in reference["pmos"]]:
        raise StatesError(f"{cell} at {point.name}: PMOS {names} differ from those of {states_path(cell)}")
    return record(cell, point, netlist, inputs, outputs, vectors, pmos)


def write_bias(data):
    path = bias_path(data["cell"], data["corner"])
    write_atomic(path, json.dumps(data, indent=1) + "\n")
    return path


def load_bias(cell, operating_point, kit=None):
    cell = (kit or Kit()).full_name(cell)
    path = bias_path(cell, operating_point)
    if not path.is_file():
        raise StatesError(f"no PMOS bias for {cell} at {operating_point}: {path} is missing, "
                          f"run `ivage states {cell} --corner {operating_point}` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StatesError(f"{path} is not valid JSON: {error}") from None


def main(args):
    kit = Kit()
    start = time.monotonic()
    corner = getattr(args, "corner", None)
    if corner:
        data = corner_bias(args.cell, corner, kit=kit)
        path = write_bias(data)
        print(f"{data['cell']}: PMOS bias at {data['corner']}, {len(data['vectors'])} vectors, "
              f"{time.monotonic() - start:.1f} s, written to {path}")
        return
    data = states(args.cell, kit=kit)
    write(data)
    functions_text = ", ".join(f"{pin} = {text}" for pin, text in data["functions"].items())
    print(f"{data['cell']}: {functions_text}")
    print(f"{data['cell']}: arcs {len(data['arcs'])}, PMOS {len(data['pmos'])}, vectors {len(data['vectors'])}, "
          f"{time.monotonic() - start:.1f} s, written to {states_path(data['cell'])}")
