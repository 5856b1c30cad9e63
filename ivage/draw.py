"""Random off-grid score of a written library against ngspice."""
import csv
import io
import math
import platform
import random

from ivage import corner as corners
from ivage import states as cell_states
from ivage.char import arc_bench, unit
from ivage.errors import IvageError
from ivage.interp import bilinear
from ivage.kit import Kit, build_dir, write_atomic
from ivage.liberty import commit
from ivage.refine import TABLES
from ivage.spice import Session

# bound on the library's error
BOUND_FRACTION = 0.05
BOUND_SECONDS = 2e-12

GENERATOR = (f"Python {platform.python_version()} random.Random (Mersenne Twister), "
             "one per arc seeded with the string SEED/CORNER/CELL/ARC")

COLUMNS = ("seed", "corner", "cell", "arc", "table", "i", "j", "slew", "load",
           "simulated", "library", "error", "bound", "share")


class DrawError(IvageError):
    pass


def library_path(corner):
    return build_dir() / "lib" / f"{corner}.lib"


def csv_path(seed, corner):
    return build_dir() / "draw" / str(seed) / f"{corner}.csv"


# Drawing

def arc_generator(seed, corner, cell, arc):
    return random.Random(f"{seed}/{corner}/{cell}/{arc}")


def pick_cell(generator, index_1, index_2):
    return generator.randrange(len(index_1) - 1), generator.randrange(len(index_2) - 1)


def draw_point(generator, index_1, index_2):
    """A grid cell drawn uniformly, then a point uniform inside it: (i, j, slew, load)."""
    i, j = pick_cell(generator, index_1, index_2)
    return i, j, generator.uniform(index_1[i], index_1[i + 1]), generator.uniform(index_2[j], index_2[j + 1])


def draw_points(seed, corner, cell, arc, index_1, index_2, count):
    generator = arc_generator(seed, corner, cell, arc)
    return [draw_point(generator, index_1, index_2) for _ in range(count)]


# Scoring

def lookup(table, slew, load):
    return bilinear(table["index_1"], table["index_2"], table["values"], slew, load)


def share(library, simulated, floor):
    """Error, bound and their ratio; `floor` is 2 ps in the library's time unit."""
    error = abs(library - simulated)
    bound = max(BOUND_FRACTION * abs(simulated), floor)
    return error, bound, error / bound


def worst(rows):
    if not rows:
        raise DrawError("no points to score")
    return max(rows, key=lambda row: row["share"])


# Library reading

def text(value):
    return str(value).strip().strip('"')


def units(time_unit, cap_number, cap_name, where):
    """Seconds and farads of the library's units, from the table that the bench uses."""
    header = {"time_unit": time_unit, "capacitive_load_unit": [cap_number, cap_name]}
    try:
        return unit(header, "time_unit"), unit(header, "capacitive_load_unit")
    except KeyError:
        raise DrawError(f"{where}: cannot read the units {time_unit!r} and {cap_name!r}") from None


def numbers(table, key, where):
    """Rows of one array attribute of a table, as floats."""
    strings = table[key]
    if strings is None:
        raise DrawError(f"{where} has no {key}")
    if not isinstance(strings, list):
        strings = [strings]
    rows = []
    for string in strings:
        raw = getattr(string, "value", string)
        try:
            row = [float(field) for field in str(raw).replace("\\\n", "").split(",")]
        except ValueError:
            raise DrawError(f"{where} {key} holds a value that is not a number: {str(raw)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DrawError(f"{where} {key} holds a value that is not finite: {str(raw)!r}")
        rows.append(row)
    return rows


def axis(table, key, where):
    rows = numbers(table, key, where)
    if len(rows) != 1:
        raise DrawError(f"{where} {key} has {len(rows)} rows, expected 1")
    values = rows[0]
    if len(values) < 2 or any(low >= high for low, high in zip(values, values[1:])):
        raise DrawError(f"{where} {key} needs at least two values in ascending order, got {values}")
    return values


def read_table(group, name, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise DrawError(f"{where} has {len(tables)} {name} tables, expected 1")
    where = f"{where} {name}"
    table = tables[0]
    index_1 = axis(table, "index_1", where)
    index_2 = axis(table, "index_2", where)
    values = numbers(table, "values", where)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise DrawError(f"{where} values are {len(values)} rows of {sorted({len(row) for row in values})}, "
                        f"expected {len(index_1)} rows of {len(index_2)}")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def read_library(path):
    """Units and cell groups of a written library."""
    from liberty.parser import parse_liberty

    if not path.is_file():
        raise DrawError(f"no library {path}; write it with ivage merge first")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DrawError(f"cannot read {path}: {error}") from None
    time_unit = library.get("time_unit")
    cap_unit = library.get("capacitive_load_unit")
    if time_unit is None or not isinstance(cap_unit, list) or len(cap_unit) != 2:
        raise DrawError(f"{path} lacks a time_unit or a capacitive_load_unit of two values")
    try:
        cap_number = float(cap_unit[0])
    except ValueError:
        raise DrawError(f"{path}: capacitive_load_unit {cap_unit} has no number") from None
    time_scale, cap_scale = units(text(time_unit), cap_number, text(cap_unit[1]), path)
    cells = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        if name in cells:
            raise DrawError(f"{path} holds cell {name} twice")
        cells[name] = group
    return {
        "path": path,
        "time_unit": text(time_unit),
        "cap_unit": f"{cap_number:g}{text(cap_unit[1])}",
        "time": time_scale,
        "cap": cap_scale,
        "cells": cells,
    }


def timing_group(path, cell, group, arc):
    """The one timing group of the arc's output pin with the arc's related pin and `when`."""
    when = (arc.get("when") or "").replace(" ", "")
    found = []
    for pin in group.get_groups("pin"):
        if text(pin.args[0]) != arc["output"]:
            continue
        for timing in pin.get_groups("timing"):
            condition = timing.get("when")
            condition = text(condition).replace(" ", "") if condition is not None else ""
            if timing.get("related_pin") is not None and text(timing["related_pin"]) == arc["related"] \
                    and condition == when:
                found.append(timing)
    described = f"{arc['output']} from {arc['related']}" + (f" when {arc['when']}" if arc.get("when") else "")
    if not found:
        raise DrawError(f"{path}: {cell} has no timing group for arc {arc['name']} ({described})")
    if len(found) > 1:
        raise DrawError(f"{path}: {cell} has {len(found)} timing groups for arc {arc['name']} ({described})")
    return found[0]


def arc_tables(library, cell, arc):
    path = library["path"]
    timing = timing_group(path, cell, library["cells"][cell], arc)
    return {name: read_table(timing, name, f"{path}: {cell} arc {arc['name']}") for name in TABLES}


# Simulation

def simulate(cell, corner, arc, library, points, tag):
    """Simulated tables at (slew, load) points in library units, on the product's bench."""
    bench, _ = arc_bench(cell, corner.name, arc["name"])

    # The bench works in the kit header's units, which need not be the library's.
    time_scale = library["time"] / bench.time
    cap_scale = library["cap"] / bench.cap
    bench_points = [(slew * time_scale, load * cap_scale) for slew, load in points]
    with Session(bench.circuit(), tag) as session:
        try:
            results = bench.simulate(session, bench_points)
        except IvageError as error:
            raise DrawError(f"{tag}: {error}") from error
    return [{name: results[point][name] / time_scale for name in TABLES} for point in bench_points]


# Whole draw

def score(seed, count, corner_name, cells=None):
    """One row per point and table of every arc of the cells."""
    if count < 1:
        raise DrawError(f"K must be at least 1 point per arc, got {count}")
    kit = Kit()
    corner = corners.parse(corner_name)
    library = read_library(library_path(corner.name))
    path = library["path"]
    names = list(dict.fromkeys(kit.full_name(cell) for cell in cells)) if cells else list(library["cells"])
    missing = [name for name in names if name not in library["cells"]]
    if missing:
        raise DrawError(f"{path} has no cell {', '.join(missing)}")
    if not names:
        raise DrawError(f"{path} holds no cell")
    floor = BOUND_SECONDS / library["time"]

    # every table is read before the first simulation
    plan = []
    for cell in names:
        states = cell_states.load(cell)
        if not states["arcs"]:
            raise DrawError(f"{cell} has no arcs in its states")
        for arc in states["arcs"]:
            plan.append((cell, arc, arc_tables(library, cell, arc)))

    rows = []
    for cell, arc, tables in plan:
        grid = tables["cell_rise"]
        points = draw_points(seed, corner.name, cell, arc["name"], grid["index_1"], grid["index_2"], count)
        tag = f"draw/{seed}/{corner.name}/{cell}/{arc['name']}"
        simulated = simulate(cell, corner, arc, library, [(slew, load) for _, _, slew, load in points], tag)
        for (i, j, slew, load), values in zip(points, simulated):
            for name in TABLES:
                value = lookup(tables[name], slew, load)
                error, bound, ratio = share(value, values[name], floor)
                rows.append({"seed": seed, "corner": corner.name, "cell": cell, "arc": arc["name"],
                             "table": name, "i": i, "j": j, "slew": slew, "load": load,
                             "simulated": values[name], "library": value, "error": error,
                             "bound": bound, "share": ratio})
    return library, names, rows


def csv_text(rows, banner):
    buffer = io.StringIO()
    buffer.write(f"# {banner}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


def report(library, names, rows):
    units = f"slew in {library['time_unit']}, load in {library['cap_unit']}"
    lines = []
    for cell in names:
        found = worst([row for row in rows if row["cell"] == cell])
        lines.append(f"{cell}: worst share {found['share']:.3f} at {found['arc']} {found['table']} "
                     f"(slew {found['slew']:.5g}, load {found['load']:.5g})")
    beyond = [row for row in rows if row["share"] > 1]
    lines.append(f"{len(beyond)} of {len(rows)} values beyond the bound ({units})")
    for row in beyond:
        lines.append(f"seed {row['seed']} {row['cell']} {row['arc']} {row['table']} slew {row['slew']:.5g} "
                     f"load {row['load']:.5g}: library {row['library']:.5g}, simulated {row['simulated']:.5g}, "
                     f"share {row['share']:.3f}")
    return "\n".join(lines)


def main(args):
    library, names, rows = score(args.seed, args.points, args.corner, args.cells)
    command = " ".join(["ivage draw", str(args.seed), str(args.points), args.corner, *args.cells])
    banner = f"Generated by {command} at commit {commit()} from {library['path']}; generator {GENERATOR}"
    target = csv_path(args.seed, args.corner)
    write_atomic(target, csv_text(rows, banner))
    print(report(library, names, rows))
    print(f"written to {target}")
