"""Parasitic extraction of a kit cell with Magic, checked against the kit's CDL."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from ivage.errors import IvageError
from ivage.kit import PMOS_MODEL, Kit, build_dir, write_atomic
from ivage.render import render

PARASITICS = ("rc", "c")
DEVICE_PREFIX = "sky130_fd_pr__"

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
    if parasitics == "c":
        folder = folder / "c"
    return folder / f"{cell}.spice"


def work_dir(cell, parasitics="rc"):
    folder = build_dir() / "work" / "extract"
    if parasitics == "c":
        folder = folder / "c"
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


def canonical_capacitors(text):
    """Capacitor lines sorted by their nodes and renumbered.

    Magic writes the coupling capacitors in an order that changes from run to run, which would
    change the netlist text and so miss the simulation cache.
    """
    lines = text.splitlines(keepends=True)
    places = [index for index, line in enumerate(lines) if re.match(r"C\S*\s", line)]
    bodies = sorted(lines[index].split(None, 1)[1] for index in places)
    for number, (index, body) in enumerate(zip(places, bodies)):
        lines[index] = f"C{number} {body}"
    return "".join(lines)


def conform(text, cell, ports, devices, parasitics):
    """The netlist in the kit's port order, after checking it against the kit's CDL."""
    netlist = read_netlist(text, cell)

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
    if parasitics == "rc" and netlist.resistors == 0:
        raise ExtractionError(f"{cell}: RC netlist has no resistors, so extresist produced no network")
    if parasitics == "c" and netlist.resistors:
        raise ExtractionError(f"{cell}: C-only netlist has {netlist.resistors} resistors")

    if netlist.ports != ports:
        text = set_ports(text, cell, ports)
    return canonical_capacitors(text)


def run_magic(kit, cell, parasitics):
    """Run Magic on the kit layout in the cell's own work folder; return the raw netlist text."""
    mag = kit.mag(cell)
    if not kit.magicrc.is_file():
        raise ExtractionError(f"Magic startup file {kit.magicrc} is missing")

    work = work_dir(cell, parasitics)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    output = f"{cell}.spice"
    script = render("extract.tcl.j2", cell=cell, parasitics=parasitics,
                    mag_dir=kit.mag_dir.resolve(), mag_path=mag.resolve(),
                    resistance=parasitics == "rc", output=output)
    (work / "extract.tcl").write_text(script)

    magic = os.environ.get("MAGIC", "magic")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc)]
    log = work / "magic.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, cwd=work, input=script, text=True,
                                    stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ExtractionError(f"Magic not found: cannot run {magic!r}") from None
    if result.returncode != 0:
        raise ExtractionError(f"{cell}: Magic exited with status {result.returncode} (log {log})")

    raw = work / output
    if not raw.is_file():
        raise ExtractionError(f"{cell}: Magic wrote no netlist {raw} (log {log})")
    return raw.read_text()


def extract(kit, cell, parasitics="rc"):
    if parasitics not in PARASITICS:
        raise ExtractionError(f"unknown parasitics {parasitics!r} (known: {', '.join(PARASITICS)})")
    cell = kit.full_name(cell)
    kit.mag(cell)
    ports, devices = kit.cdl_subckt(cell)

    text = run_magic(kit, cell, parasitics)
    text = conform(text, cell, ports, devices, parasitics)

    path = netlist_path(cell, parasitics)
    write_atomic(path, text)
    return path


def main(args):
    kit = Kit(args.kit)
    path = extract(kit, args.cell, args.parasitics)
    print(path)
