"""Parasitic extraction of a kit cell with Magic, checked against the kit's CDL."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from ivage import layout
from ivage.errors import IvageError
from ivage.kit import PMOS_MODEL, Kit, build_dir, write_atomic
from ivage.render import render

DEVICE_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Variant:
    resistance: bool
    model_resistance: bool
    lengths: str = None
    diffusion_resistance: bool = True


# The product's netlists are "rc". The others are kept for the extraction study.
VARIANTS = {
    "rc": Variant(resistance=True, model_resistance=False, lengths="layout"),
    "c": Variant(resistance=False, model_resistance=True, lengths="layout"),
    "flow": Variant(resistance=True, model_resistance=True),
    "nrd0": Variant(resistance=True, model_resistance=False),
    "nodiffr": Variant(resistance=True, model_resistance=True, diffusion_resistance=False),
    "uniform": Variant(resistance=True, model_resistance=False, lengths="cdl"),
}
PARASITICS = tuple(VARIANTS)

_VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
_INLINE_COMMENT = re.compile(r"\s\$.*$")


class ExtractionError(IvageError):
    pass


@dataclass
class Netlist:
    name: str
    ports: list
    models: list = field(default_factory=list)
    resistors: int = 0
    capacitors: int = 0


def netlist_path(cell, parasitics="rc"):
    folder = build_dir() / "extracted"
    if parasitics != "rc":
        folder = folder / parasitics
    return folder / f"{cell}.spice"


def work_dir(cell, parasitics="rc"):
    folder = build_dir() / "work" / "extract"
    if parasitics != "rc":
        folder = folder / parasitics
    return folder / cell


def _statements(text):
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = _INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ExtractionError(f"netlist line {number} continues nothing: {raw!r}")
            previous_number, previous = statements[-1]
            statements[-1] = (previous_number, f"{previous} {line[1:].strip()}")
            continue
        statements.append((number, line))
    return statements


def read_netlist(text, cell):
    """Ports, device models and element counts of one flat Magic subcircuit."""
    netlist = None
    ended = False
    for number, line in _statements(text):
        fields = line.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"netlist line {number}: a second .subckt")
            if len(fields) < 2:
                raise ExtractionError(f"netlist line {number}: .subckt without a name")
            netlist = Netlist(name=fields[1], ports=fields[2:])
            continue
        if keyword == ".ends":
            if netlist is None or ended:
                raise ExtractionError(f"netlist line {number}: .ends without an open .subckt")
            ended = True
            continue
        if netlist is None or ended:
            raise ExtractionError(f"netlist line {number} is outside the subcircuit: {line!r}")

        # devices
        if keyword[0] in "xm":
            positional = [f for f in fields if "=" not in f]
            if len(positional) != 6 or not positional[5].startswith(DEVICE_PREFIX):
                raise ExtractionError(f"netlist line {number} is not a four-terminal "
                                      f"{DEVICE_PREFIX}* device: {line!r}")
            netlist.models.append(positional[5])
            continue

        # parasitic elements
        if keyword[0] in "rc":
            if len(fields) != 4 or not _VALUE.match(fields[3]):
                raise ExtractionError(f"netlist line {number} is not a two-terminal element: {line!r}")
            if keyword[0] == "r":
                netlist.resistors += 1
            else:
                netlist.capacitors += 1
            continue

        raise ExtractionError(f"netlist line {number} not understood: {line!r}")

    if netlist is None:
        raise ExtractionError("netlist has no .subckt")
    if not ended:
        raise ExtractionError(f"netlist subcircuit {netlist.name} has no .ends")
    if netlist.name != cell:
        raise ExtractionError(f"netlist holds {netlist.name}, expected {cell}")
    return netlist


def set_ports(text, cell, ports):
    """Replace the .subckt line (and its continuations) with the given port order."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().lower().startswith(".subckt"))
    end = start + 1
    while end < len(lines) and lines[end].strip().startswith("+"):
        end += 1
    lines[start:end] = [" ".join([".subckt", cell, *ports])]
    return "\n".join(lines) + "\n"


_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_CAPACITANCE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")


def femtofarads(text):
    """A capacitor value in fF; Magic writes them with an f suffix."""
    match = _CAPACITANCE.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise ExtractionError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()] / 1e-15


def canonical_capacitors(text):
    """The netlist with its capacitors in one canonical block.

    Magic writes the coupling capacitors in an order that changes from run to run, and writes a
    pair of nodes either way round, which would change the netlist text and so miss the
    simulation cache. Each capacitor's two nodes are sorted, capacitors between the same two
    nodes are summed into one, and the lines are sorted by their nodes, renumbered and written
    where the first capacitor line stood.
    """
    lines = text.splitlines(keepends=True)
    pairs = {}
    notes = {}
    places = []
    for index, line in enumerate(lines):
        if not re.match(r"C\S*\s", line):
            continue
        places.append(index)
        body, _, note = line.rstrip("\r\n").partition("$")
        fields = body.split()
        if len(fields) != 4:
            raise ExtractionError(f"netlist line {index + 1} is not a two-terminal capacitor: {line.rstrip()!r}")
        value = femtofarads(fields[3])
        nodes = tuple(sorted(fields[1:3]))
        if nodes[0] == nodes[1]:
            raise ExtractionError(f"netlist line {index + 1} is a capacitor from {nodes[0]} to itself")
        if nodes in pairs:
            pairs[nodes].append((fields[3], value))
        else:
            pairs[nodes] = [(fields[3], value)]
        if note.strip():
            notes.setdefault(nodes, set()).add(note.strip())
    if not places:
        return text

    block = []
    for number, nodes in enumerate(sorted(pairs)):
        values = pairs[nodes]
        # a lone capacitor keeps Magic's own text of its value
        value = values[0][0] if len(values) == 1 else f"{sum(sorted(v for _, v in values)):.6g}f"
        note = "".join(f" $ {item}" for item in sorted(notes.get(nodes, ())))
        block.append(f"C{number} {nodes[0]} {nodes[1]} {value}{note}\n")
    first = places[0]
    taken = set(places)
    kept = [line for index, line in enumerate(lines) if index not in taken]
    return "".join(kept[:first] + block + kept[first:])


def conform(text, cell, ports, devices, parasitics):
    """The netlist in the kit's port order, after checking it against the kit's CDL."""
    netlist = read_netlist(text, cell)
    resistance = VARIANTS[parasitics].resistance

    # ports
    if sorted(netlist.ports) != sorted(ports):
        missing = sorted(set(ports) - set(netlist.ports))
        extra = sorted(set(netlist.ports) - set(ports))
        raise ExtractionError(
            f"{cell}: extracted ports {' '.join(netlist.ports)} do not match the CDL ports "
            f"{' '.join(ports)} (missing: {' '.join(missing) or '-'}, extra: {' '.join(extra) or '-'})")

    # device counts
    expected = sum(device["m"] for device in devices)
    if len(netlist.models) != expected:
        raise ExtractionError(f"{cell}: {len(netlist.models)} devices extracted, the CDL has {expected}")
    expected_pmos = sum(device["m"] for device in devices if "pfet" in device["model"])
    pmos = netlist.models.count(PMOS_MODEL)
    if pmos != expected_pmos:
        raise ExtractionError(f"{cell}: {pmos} {PMOS_MODEL} devices extracted, "
                              f"the CDL has {expected_pmos} PMOS")

    # parasitic kind
    if resistance and netlist.resistors == 0:
        raise ExtractionError(f"{cell}: RC netlist has no resistors, so extresist produced no network")
    if not resistance and netlist.resistors:
        raise ExtractionError(f"{cell}: C-only netlist has {netlist.resistors} resistors")

    if netlist.ports != ports:
        text = set_ports(text, cell, ports)
    return canonical_capacitors(text)


# Magic's devices

_SIM_AREA = re.compile(r"^([sd])=(\d+),(\d+)$")


def base_net(name):
    """A net's name without the terminal suffix of the RC network or Magic's '#'."""
    return re.sub(r"\.t\d+$", "", name).rstrip("#")


def read_sim(text):
    """Devices of an ext2sim file in order, with positions and sizes in Magic's units."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        # node resistance lines of "ext2sim labels on"
        if not fields or fields[0] == "|" or (fields[0] == "R" and len(fields) == 3):
            continue
        if fields[0] != "x" or len(fields) < 11:
            raise ExtractionError(f"sim line {number} is not a subcircuit device: {line!r}")
        device = {"gate": fields[1], "source": fields[2], "drain": fields[3], "bulk": fields[4],
                  "model": fields[-1]}
        for entry in fields[5:-1]:
            area = _SIM_AREA.match(entry)
            key, _, value = entry.partition("=")
            try:
                if area:
                    device[f"{area.group(1)}_area"] = int(area.group(2))
                    device[f"{area.group(1)}_perimeter"] = int(area.group(3))
                elif key in ("l", "w", "x", "y"):
                    device[key] = int(value)
                else:
                    raise ValueError
            except ValueError:
                raise ExtractionError(f"sim line {number}: cannot read {entry!r}") from None
        missing = [key for key in ("l", "w", "x", "y", "s_area", "d_area") if key not in device]
        if missing:
            raise ExtractionError(f"sim line {number} lacks {', '.join(missing)}: {line!r}")
        devices.append(device)
    if not devices:
        raise ExtractionError("sim file holds no devices")
    return devices


def device_lines(text):
    """Index, fields and parameters of every device line of a netlist, in order."""
    found = []
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            positional = [field for field in fields if "=" not in field]
            found.append((index, positional, params))
    return found


def pair_devices(text, sim):
    """Magic's position of each device line, checked by nets, model, size and diffusion areas.

    ext2spice and ext2sim write the devices in the same order; a line whose nets or sizes
    differ from its partner's means they do not, and is an error.
    """
    lines = device_lines(text)
    if len(lines) != len(sim):
        raise ExtractionError(f"netlist has {len(lines)} devices, the sim file {len(sim)}")
    units = {float(params["w"]) / device["w"] for (_, _, params), device in zip(lines, sim)}
    unit = min(units)
    if max(units) - unit > 1e-9 * unit:
        raise ExtractionError(f"device widths of the netlist and the sim file do not scale alike: {sorted(units)}")

    positions = []
    for (_, positional, params), device in zip(lines, sim):
        name, drain, gate, source, bulk, model = positional
        expected = (base_net(drain), base_net(gate), base_net(source), base_net(bulk), model)
        found = (device["drain"].rstrip("#"), device["gate"].rstrip("#"), device["source"].rstrip("#"),
                 device["bulk"].rstrip("#"), device["model"])
        sizes = [(float(params["l"]), device["l"] * unit), (float(params["w"]), device["w"] * unit),
                 (float(params["ad"]), device["d_area"] * unit ** 2), (float(params["as"]), device["s_area"] * unit ** 2),
                 (float(params["pd"]), device["d_perimeter"] * unit), (float(params["ps"]), device["s_perimeter"] * unit)]
        # ext2spice rounds areas and perimeters to four digits
        if expected != found or any(abs(a - b) > 1e-3 * max(abs(a), abs(b)) for a, b in sizes):
            raise ExtractionError(f"device {name} ({' '.join(expected)}) does not match Magic's device "
                                  f"at ({device['x']}, {device['y']}) ({' '.join(found)})")
        positions.append((name, (device["x"] + 0.5) * unit, (device["y"] + 0.5) * unit))
    return positions


def match_gates(positions, gates, dbu):
    """The layout gate of each device: the one gate that holds its position, in um."""
    matched = {}
    owners = {}
    for name, x, y in positions:
        holding = [gate for gate in gates
                   if gate.box.left * dbu < x < gate.box.right * dbu and gate.box.bottom * dbu < y < gate.box.top * dbu]
        if len(holding) != 1:
            raise ExtractionError(f"device {name} at ({x:.4f}, {y:.4f}) um lies in {len(holding)} layout gates")
        gate = holding[0]
        key = (gate.box.left, gate.box.bottom)
        if key in owners:
            raise ExtractionError(f"layout gate at {gate.box} matches devices {owners[key]} and {name}")
        owners[key] = name
        matched[name] = gate
    unmatched = [gate.box for gate in gates if (gate.box.left, gate.box.bottom) not in owners]
    if unmatched:
        raise ExtractionError(f"layout gates match no device: {', '.join(str(box) for box in unmatched)}")
    return matched


def _um(value):
    return f"{value:.5g}"


def add_parameters(text, extra):
    """Append parameters to device lines; a parameter that a line already carries is an error."""
    lines = text.splitlines(keepends=True)
    for index, positional, params in device_lines(text):
        name = positional[0]
        if name not in extra:
            raise ExtractionError(f"device {name} has no parameters to add")
        repeated = sorted(set(params) & set(extra[name]))
        if repeated:
            raise ExtractionError(f"device {name} already carries {', '.join(repeated)}")
        body = lines[index].rstrip("\r\n")
        ending = lines[index][len(body):] or "\n"
        lines[index] = body + "".join(f" {key}={value}" for key, value in extra[name].items()) + ending
    return "".join(lines)


def layout_lengths(gate):
    values = {"sa": _um(gate.sa), "sb": _um(gate.sb)}
    if gate.sd is not None:
        values["sd"] = _um(gate.sd)
    return values


def uniform_lengths(devices):
    values = {(device["sa"], device["sb"], device["sd"]) for device in devices}
    if len(values) != 1 or None in next(iter(values)):
        raise ExtractionError(f"the CDL's sa, sb and sd are not one set for every device: {sorted(map(str, values))}")
    sa, sb, sd = values.pop()
    return {"sa": sa, "sb": sb, "sd": sd}


def device_parameters(kit, cell, text, sim_text, devices, variant):
    names = [positional[0] for _, positional, _ in device_lines(text)]
    extra = {name: {} for name in names}
    if not variant.model_resistance:
        for name in names:
            extra[name].update(nrd="0", nrs="0")
    if variant.lengths == "layout":
        gates, dbu = layout.gates_of(kit.gds, cell)
        matched = match_gates(pair_devices(text, read_sim(sim_text)), gates, dbu)
        for name in names:
            extra[name].update(layout_lengths(matched[name]))
    elif variant.lengths == "cdl":
        values = uniform_lengths(devices)
        for name in names:
            extra[name].update(values)
    return extra


# Magic

def tech_without_diffusion_resistance(text):
    """The tech file with diffusion and diffusion contact resistance near zero in the default style.

    Only the first block of each kind, the default variant's, is changed. Zero itself is avoided
    because extresist divides by it.
    """
    patterns = [r"^(\s*resist \(\*ndiff,nsd\)/active\s+)\d+", r"^(\s*resist \(\*pdiff,\*psd\)/active\s+)\d+",
                r"^(\s*contact ndc,nsc\s+)\d+", r"^(\s*contact pdc,psc\s+)\d+"]
    for pattern in patterns:
        text, count = re.subn(pattern, r"\g<1>1", text, count=1, flags=re.M)
        if count != 1:
            raise ExtractionError(f"the tech file has no line matching {pattern!r}")
    return text


def run_magic(kit, cell, parasitics):
    """Run Magic on the kit layout in the cell's own work folder; return the netlist and sim text."""
    variant = VARIANTS[parasitics]
    mag = kit.mag(cell)
    if not kit.magicrc.is_file():
        raise ExtractionError(f"Magic startup file {kit.magicrc} is missing")

    work = work_dir(cell, parasitics)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    rcfile = kit.magicrc
    if not variant.diffusion_resistance:
        tech = kit.magicrc.with_suffix(".tech")
        (work / tech.name).write_text(tech_without_diffusion_resistance(tech.read_text()))
        startup = kit.magicrc.read_text()
        load = re.compile(r"^tech load .*$", re.M)
        if len(load.findall(startup)) != 1:
            raise ExtractionError(f"{kit.magicrc} does not load its tech file in one line")
        rcfile = work / kit.magicrc.name
        rcfile.write_text(load.sub(lambda _: f"tech load {(work / tech.name).resolve()}", startup))

    output = f"{cell}.spice"
    script = render("extract.tcl.j2", cell=cell, parasitics=parasitics,
                    mag_dir=kit.mag_dir.resolve(), mag_path=mag.resolve(),
                    resistance=variant.resistance, output=output)
    (work / "extract.tcl").write_text(script)

    # the kit's startup file finds its tech file through PDK_ROOT alone
    magic = os.environ.get("MAGIC", "magic")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile.resolve())]
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root))
    log = work / "magic.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, cwd=work, input=script, text=True, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ExtractionError(f"Magic not found: cannot run {magic!r}") from None
    if result.returncode != 0:
        raise ExtractionError(f"{cell}: Magic exited with status {result.returncode} (log {log})")

    raw = work / output
    sim = work / f"{cell}.sim"
    for kind, path in (("netlist", raw), ("device list", sim)):
        if not path.is_file():
            raise ExtractionError(f"{cell}: Magic wrote no {kind} {path} (log {log})")
    return raw.read_text(), sim.read_text()


def extract(kit, cell, parasitics="rc"):
    if parasitics not in PARASITICS:
        raise ExtractionError(f"unknown parasitics {parasitics!r} (known: {', '.join(PARASITICS)})")
    cell = kit.full_name(cell)
    kit.mag(cell)
    ports, devices = kit.cdl_subckt(cell)

    text, sim = run_magic(kit, cell, parasitics)
    text = conform(text, cell, ports, devices, parasitics)
    text = add_parameters(text, device_parameters(kit, cell, text, sim, devices, VARIANTS[parasitics]))

    path = netlist_path(cell, parasitics)
    write_atomic(path, text)
    return path


def main(args):
    kit = Kit(args.kit)
    path = extract(kit, args.cell, args.parasitics)
    print(path)
