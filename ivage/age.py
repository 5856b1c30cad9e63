"""Corner netlists: the extracted netlist, with the stress applied at an aged corner."""
import shutil

from ivage import corner as corners
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir


def netlist_path(cell, corner):
    return build_dir() / "netlists" / corner / f"{cell}.spice"


def age(cell, corner_name):
    kit = Kit()
    cell = kit.full_name(cell)
    corner = corners.parse(corner_name)
    source = build_dir() / "extracted" / f"{cell}.spice"
    if not source.is_file():
        raise IvageError(f"no extracted netlist {source}: run ivage extract {cell}")
    target = netlist_path(cell, corner.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    if not corner.fresh:
        raise IvageError(f"aged corner {corner.name}: the stress model is not built yet")
    temporary = target.with_name(f".{target.name}.tmp")
    shutil.copyfile(source, temporary)
    temporary.replace(target)
    return target


def main(args):
    age(args.cell, args.corner)
