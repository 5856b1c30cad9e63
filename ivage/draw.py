"""Random off-grid score of a written library against ngspice."""
import csv
import io
import itertools
import math
import platform
import random
import re

from ivage import corner as corners
from ivage import states as cell_states
from ivage.age import netlist_path
from ivage.errors import IvageError, SimulationError
from ivage.interp import bilinear
from ivage.kit import Kit, build_dir, write_atomic
from ivage.liberty import commit
from ivage.refine import TABLES
from ivage.spice import render_deck, run

# bound on the library's error
BOUND_FRACTION = 0.05
BOUND_SECONDS = 2e-12

# deck timing, the largest step a fifth of the fastest edge
SETTLE_FRACTION = 0.02
RAMP_START = 20e-12
WINDOW_MARGIN = 2.0
STEPS_PER_EDGE = 5

# gear at reltol 1e-8 keeps nor3_4 within 0.01% of a run at 1e-9, where reltol 1e-6 was 0.1% off
OPTIONS = "method=gear reltol=1e-8"

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
HEADER_KEYS = THRESHOLDS + ("slew_derate_from_library", "nom_voltage", "nom_temperature")

# units of the library, apart from the table that the product's bench reads
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15}
VOLT_UNITS = {"1v": 1.0, "1mv": 1e-3}

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")
RESULT_KEYS = ("point", "rise_delay", "rise_transition", "rise_final", "fall_delay", "fall_transition", "fall_final")

# a literal of a `when` conjunction: a pin, or a pin with ! before it
LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")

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
    """Seconds and farads of the library's units, read with the draw's own table."""
    if time_unit.lower() not in TIME_UNITS or cap_name.lower() not in CAP_UNITS:
        raise DrawError(f"{where}: cannot read the units {time_unit!r} and {cap_name!r}")
    return TIME_UNITS[time_unit.lower()], cap_number * CAP_UNITS[cap_name.lower()]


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


def attribute(library, key, path):
    value = library.get(key)
    if value is None:
        raise DrawError(f"{path} has no {key}")
    try:
        number = float(text(value))
    except ValueError:
        raise DrawError(f"{path}: {key} {text(value)!r} is not a number") from None
    if not math.isfinite(number):
        raise DrawError(f"{path}: {key} {text(value)!r} is not finite")
    return number


def read_header(library, path):
    """Thresholds, slew derate and operating point of the library."""
    header = {key: attribute(library, key, path) for key in HEADER_KEYS}
    for key in THRESHOLDS:
        if not 0 < header[key] < 100:
            raise DrawError(f"{path}: {key} {header[key]:g} lies outside 0 to 100")
    for edge in EDGES:
        if header[f"slew_lower_threshold_pct_{edge}"] >= header[f"slew_upper_threshold_pct_{edge}"]:
            raise DrawError(f"{path}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    for key in ("slew_derate_from_library", "nom_voltage"):
        if header[key] <= 0:
            raise DrawError(f"{path}: {key} {header[key]:g} is not positive")
    voltage_unit = text(library.get("voltage_unit") or "")
    if voltage_unit.lower() not in VOLT_UNITS:
        raise DrawError(f"{path}: cannot read the voltage_unit {voltage_unit!r}")
    return header, header["nom_voltage"] * VOLT_UNITS[voltage_unit.lower()]


def read_library(path):
    """Units, header and cell groups of a written library."""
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
    header, vdd = read_header(library, path)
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
        "header": header,
        "vdd": vdd,
        "temp": header["nom_temperature"],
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


# Stimulus from the library and the netlist

def pins(group, direction):
    return [text(pin.args[0]) for pin in group.get_groups("pin")
            if pin.get("direction") is not None and text(pin.get("direction")) == direction]


def side_levels(when, inputs, related, where):
    """Level of every input but the related pin, from a `when` conjunction such as !B&CIN."""
    levels = {}
    if when:
        for literal in when.replace(" ", "").split("&"):
            match = LITERAL.fullmatch(literal)
            if match is None:
                raise DrawError(f"{where}: cannot read when {when!r}, whose term {literal!r} is not a pin or !pin")
            pin = match[2]
            if pin not in inputs:
                raise DrawError(f"{where}: when {when!r} names {pin}, which is not an input of the cell")
            if pin == related:
                raise DrawError(f"{where}: when {when!r} sets the related pin {pin}")
            if pin in levels:
                raise DrawError(f"{where}: when {when!r} sets {pin} twice")
            levels[pin] = 0 if match[1] else 1
    unset = [pin for pin in inputs if pin != related and pin not in levels]
    if unset:
        raise DrawError(f"{where}: when {when!r} leaves {', '.join(unset)} unset")
    return levels


def arc_drive(library, cell, arc, timing):
    """Related pin, output, unateness and side levels of a timing group, from the library alone."""
    where = f"{library['path']}: {cell} arc {arc['name']}"
    group = library["cells"][cell]
    inputs = pins(group, "input")
    related = text(timing["related_pin"])
    if related not in inputs:
        raise DrawError(f"{where}: related pin {related} is not an input of the cell")
    sense = text(timing.get("timing_sense")) if timing.get("timing_sense") is not None else None
    if sense not in SENSES:
        raise DrawError(f"{where}: timing_sense {sense!r} is neither positive_unate nor negative_unate")
    when = timing.get("when")
    return {
        "related": related,
        "output": arc["output"],
        "outputs": pins(group, "output"),
        "positive": sense == "positive_unate",
        "levels": side_levels(text(when) if when is not None else "", inputs, related, where),
    }


def subckt_ports(path, cell):
    """Ports on the cell's .subckt line of a netlist, continuation lines joined."""
    if not path.is_file():
        raise DrawError(f"no netlist {path}; build it with ivage age")
    joined = re.sub(r"\r?\n[ \t]*\+", " ", path.read_text(errors="replace"))
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return list(itertools.takewhile(lambda field: "=" not in field, fields[2:]))
    raise DrawError(f"{path} has no .subckt {cell}")


def port_nodes(ports, drive, where):
    """Node of each port in netlist order, with {tag} for the instance's own nodes."""
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port == drive["related"]:
            nodes.append("in_{tag}")
        elif port in drive["levels"]:
            nodes.append("vpwr" if drive["levels"][port] else "vgnd")
        elif port == drive["output"]:
            nodes.append("out_{tag}")
        elif port in drive["outputs"]:
            nodes.append(f"open_{port.lower()}_{{tag}}")
        else:
            raise DrawError(f"{where}: port {port} is not a pin of the cell in the library")
    missing = [pin for pin in (*SUPPLIES, drive["related"], *drive["levels"], drive["output"]) if pin not in ports]
    if missing:
        raise DrawError(f"{where}: the .subckt line has no port {', '.join(missing)}")
    return nodes


def arc_setup(library, corner, cell, arc):
    """Tables, stimulus and netlist ports of one arc."""
    path = library["path"]
    timing = timing_group(path, cell, library["cells"][cell], arc)
    tables = {name: read_table(timing, name, f"{path}: {cell} arc {arc['name']}") for name in TABLES}
    drive = arc_drive(library, cell, arc, timing)
    netlist = netlist_path(cell, corner.name)
    nodes = port_nodes(subckt_ports(netlist, cell), drive, f"{netlist}: {cell} arc {arc['name']}")
    return {"cell": cell, "arc": arc, "tables": tables, "drive": drive, "netlist": netlist, "nodes": nodes}


# Draw deck

def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def instance(library, setup, index, slew, load, output):
    """One instance of the cell at a point, driven so that its output makes the edge `output`."""
    header = library["header"]
    vdd = library["vdd"]
    time = library["time"]
    derate = header["slew_derate_from_library"]
    edge = output if setup["drive"]["positive"] else opposite(output)

    # straight ramp that crosses its slew thresholds the derated table slew apart
    input_span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    ramp = slew * time * derate / input_span

    # expected output edge, from the library at the point
    delay = lookup(setup["tables"][f"cell_{output}"], slew, load) * time
    transition = lookup(setup["tables"][f"{output}_transition"], slew, load) * time * derate
    output_span = (header[f"slew_upper_threshold_pct_{output}"] - header[f"slew_lower_threshold_pct_{output}"]) / 100

    low = vdd * header[f"slew_lower_threshold_pct_{output}"] / 100
    high = vdd * header[f"slew_upper_threshold_pct_{output}"] / 100
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    tag = f"{output}{index}"
    return {
        "tag": tag,
        "nodes": [node.format(tag=tag) for node in setup["nodes"]],
        "start": f"{start:.6g}",
        "end": f"{end:.6g}",
        "ramp_end": f"{RAMP_START + ramp:.6e}",
        "load": f"{load * library['cap']:.6e}",
        "input": edge,
        "output": output,
        "input_threshold": f"{vdd * header[f'input_threshold_pct_{edge}'] / 100:.6g}",
        "output_threshold": f"{vdd * header[f'output_threshold_pct_{output}'] / 100:.6g}",
        "slew_from": f"{low if output == 'rise' else high:.6g}",
        "slew_to": f"{high if output == 'rise' else low:.6g}",
        "window": ramp + WINDOW_MARGIN * (abs(delay) + 3 * abs(transition)),
        "edge_times": [ramp] + ([transition / output_span] if transition > 0 else []),
    }


def deck(library, corner, setup, points):
    """One batch deck of an arc: per point, an instance whose output rises and one whose output falls.

    Every instance starts from the DC operating point with its input at the level before its
    edge. The run lasts until the slowest output the library expects has settled, with margin.
    """
    if not points:
        raise DrawError(f"{setup['cell']} arc {setup['arc']['name']}: no points to simulate")
    instances = []
    for index, (slew, load) in enumerate(points):
        if slew <= 0 or load < 0:
            raise DrawError(f"{setup['cell']} arc {setup['arc']['name']}: point ({slew}, {load}) "
                            "needs a positive slew and a load of at least zero")
        instances += [instance(library, setup, index, slew, load, output) for output in EDGES]
    stop = RAMP_START + max(item["window"] for item in instances)
    largest = min(time for item in instances for time in item["edge_times"]) / STEPS_PER_EDGE
    return render_deck(
        "draw.sp.j2",
        arc=setup["arc"]["name"],
        cell=setup["cell"],
        corner=corner.name,
        models=Kit().models,
        process=corner.process,
        netlist=setup["netlist"].resolve(),
        temp=f"{library['temp']:g}",
        options=OPTIONS,
        vdd=f"{library['vdd']:.6g}",
        ramp_start=f"{RAMP_START:.6e}",
        instances=instances,
        count=len(points),
        step=f"{largest:.6e}",
        stop=f"{stop:.6e}",
        max_step=f"{largest:.6e}",
    )


def point_values(library, records, points, tag):
    """The four table values of each point in library units; an output off its rail at the end fails its point."""
    vdd = library["vdd"]
    time = library["time"]
    derate = library["header"]["slew_derate_from_library"]
    if len(records) != len(points):
        raise DrawError(f"{tag}: {len(records)} result lines for {len(points)} points")
    results = []
    for index, ((slew, load), record) in enumerate(zip(points, records)):
        where = f"{tag}: point {index} (slew {slew:.5g}, load {load:.5g})"
        missing = [key for key in RESULT_KEYS if key not in record]
        if missing:
            raise DrawError(f"{where}: the result line lacks {', '.join(missing)}")
        if record["point"] != index:
            raise DrawError(f"{where}: the result line is of point {record['point']:g}")
        for output in EDGES:
            rail = vdd if output == "rise" else 0.0
            final = record[f"{output}_final"]
            if abs(final - rail) > SETTLE_FRACTION * vdd:
                raise DrawError(f"{where}: the output of the {output} edge ended at {final:.4g} V, "
                                f"not within {SETTLE_FRACTION:.0%} of its {rail:g} V rail")
        results.append({
            "cell_rise": record["rise_delay"] / time,
            "cell_fall": record["fall_delay"] / time,
            "rise_transition": record["rise_transition"] / time / derate,
            "fall_transition": record["fall_transition"] / time / derate,
        })
    return results


def failed_point(error, points):
    """The point whose measure a failed run names, as a prefix of its message."""
    match = re.search(r"\b(?:delay|transition|final)_(?:rise|fall)(\d+)\b", str(error), re.I)
    if match is None or int(match[1]) >= len(points):
        return ""
    slew, load = points[int(match[1])]
    return f"point {match[1]} (slew {slew:.5g}, load {load:.5g}): "


def simulate(corner, setup, library, points, tag):
    """Simulated tables at (slew, load) points in library units, on the draw's own deck."""
    text = deck(library, corner, setup, points)
    try:
        records = run(text, tag, expect=len(points))
    except SimulationError as error:
        raise DrawError(f"{tag}: {failed_point(error, points)}{error}") from error
    return point_values(library, records, points, tag)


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

    # tables, side levels and ports of every arc, read before the first simulation
    setups = []
    for cell in names:
        states = cell_states.load(cell)
        if not states["arcs"]:
            raise DrawError(f"{cell} has no arcs in its states")
        for arc in states["arcs"]:
            setups.append(arc_setup(library, corner, cell, arc))

    rows = []
    for setup in setups:
        cell, arc, tables = setup["cell"], setup["arc"], setup["tables"]
        grid = tables["cell_rise"]
        points = draw_points(seed, corner.name, cell, arc["name"], grid["index_1"], grid["index_2"], count)
        tag = f"draw/{seed}/{corner.name}/{cell}/{arc['name']}"
        simulated = simulate(corner, setup, library, [(slew, load) for _, _, slew, load in points], tag)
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
