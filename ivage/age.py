"""Corner netlists: the extracted netlist, with the stress applied at an aged corner."""
import csv
import math

from ivage import corner as corners
from ivage.errors import IvageError
from ivage.kit import PMOS_MODEL, Kit, build_dir, write_atomic
from ivage.stress import report_path

STRESS_COLUMNS = ("device", "gate", "dvth_v")


def netlist_path(cell, corner):
    return build_dir() / "netlists" / corner / f"{cell}.spice"


def read_shifts(path):
    """Threshold shift of each stressed device, in volts, from the Stress stage's report."""
    if not path.is_file():
        raise IvageError(f"no stress report {path}: run ivage stress first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in STRESS_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise IvageError(f"stress report {path} lacks the columns {', '.join(missing)}")
        shifts = {}
        for number, row in enumerate(reader, 2):
            try:
                shift = float(row["dvth_v"])
            except (TypeError, ValueError):
                raise IvageError(f"stress report {path} line {number}: dvth_v {row['dvth_v']!r} is not a number") from None
            if not math.isfinite(shift):
                raise IvageError(f"stress report {path} line {number}: dvth_v {row['dvth_v']!r} is not a finite number")
            if shift < 0:
                raise IvageError(f"stress report {path} line {number}: negative shift {shift} for {row['device']}")
            if row["device"] in shifts:
                raise IvageError(f"stress report {path} line {number}: {row['device']} appears twice")
            shifts[row["device"]] = (row["gate"], shift)
    return shifts


def apply_shifts(text, shifts):
    """Put a DC source in series with the gate of each stressed PMOS.

    The source raises the gate node by the shift, so the device conducts as if its threshold
    magnitude had grown by that much.
    """
    lines = text.splitlines(keepends=True)
    found = set()
    result = []
    for line in lines:
        fields = line.split()
        ending = line[len(line.rstrip("\r\n")):]
        if fields and fields[0] in shifts and len(fields) > 5 and fields[5] == PMOS_MODEL:
            device = fields[0]
            gate, shift = shifts[device]
            if fields[2] != gate:
                raise IvageError(f"device {device} has gate {fields[2]} in the netlist but {gate} in the stress report")
            found.add(device)
            if shift > 0:
                shifted = f"{gate}__nbti"
                fields[2] = shifted
                result.append(" ".join(fields) + (ending or "\n"))
                result.append(f"Vnbti_{device} {shifted} {gate} DC {shift:.4g}" + (ending or "\n"))
                continue
        result.append(line)
    missing = sorted(set(shifts) - found)
    if missing:
        raise IvageError(f"stressed devices not found as {PMOS_MODEL} in the netlist: {', '.join(missing)}")
    return "".join(result)


def age(cell, corner_name):
    kit = Kit()
    cell = kit.full_name(cell)
    corner = corners.parse(corner_name)
    source = build_dir() / "extracted" / f"{cell}.spice"
    if not source.is_file():
        raise IvageError(f"no extracted netlist {source}: run ivage extract {cell}")
    text = source.read_bytes()
    if not corner.fresh:
        shifts = read_shifts(report_path(cell, corner.name))
        text = apply_shifts(text.decode(), shifts)
    target = netlist_path(cell, corner.name)
    write_atomic(target, text)
    return target


def main(args):
    age(args.cell, args.corner)
