"""CharLib as a peer characteriser on the same fresh extracted netlists, at tt_025C_1v80.

`ivage peer plan CELL...` writes one CharLib job per output, side state and slew row of each
cell's kit grid, and a make fragment with one target per job. `ivage peer run JOB` runs CharLib
on the job in its own virtual environment (make peer-venv) and then our own deck on the same
points, in the same process on the same core, so the two CPU figures are measured side by side.
`ivage peer report CELL...` compares CharLib's tables with the written library at the points
both hold, arc by arc, and writes build/peer/peer.md, peer.csv and a histogram per arc.
`ivage peer probe` runs our deck and CharLib's deck directly, at their own options and at tight
ones, at the worst point of each cell and table where the two disagree.

CharLib's own deck, options, measures, worst-case pick and Liberty writer are used unchanged.
What it is given, and why, is written in doc/results.rst, section "CharLib as a peer".
"""
import csv
import io
import json
import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

from ivage import char
from ivage import corner as corners
from ivage import states as cell_states
from ivage.age import netlist_path
from ivage.draw import DrawError, numbers, pins, read_library, read_table, side_levels, text
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir, reference, write_atomic
from ivage.liberty import commit
from ivage.options import REFERENCE
from ivage.spice import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
DRIVER = Path(__file__).resolve().parent / "peer_charlib.py"
CORNER = "tt_025C_1v80"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")

# a point disagrees where the two differ by more than 5% of CharLib's value and by more than 2 ps
GAP_FRACTION = 0.05
GAP_NS = 0.002

# CharLib's largest step: a fiftieth of our deck's first stop time at the arc's smallest kit point,
# which is our deck's own largest step there, so CharLib's step is nowhere coarser than ours
STEP_DIVISOR = 50

# CharLib's measures, read from ngspice's log by the driver
CHARLIB_DELAY = "prop_in_out"
CHARLIB_SLEW = "trans_out"

# direct runs: at most this many points per cell and table, the worst first
PROBES_PER_TABLE = 1
# the tight options of a direct run of CharLib's deck, and its step as a fraction of the job's
CHARLIB_TIGHT_OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-7"
CHARLIB_TIGHT_STEP = 0.1

CSV_COLUMNS = ("cell", "arc", "output", "related", "side", "table", "slew_ns", "load_pf",
               "ours_ns", "charlib_ns", "gap", "disagrees")


class PeerError(IvageError):
    pass


# Paths

def peer_dir():
    return build_dir() / "peer"


def job_path(name):
    return peer_dir() / "jobs" / f"{name}.json"


def charlib_path(name):
    return peer_dir() / "charlib" / f"{name}.lib"


def run_path(name):
    return peer_dir() / "runs" / f"{name}.json"


def peer_python():
    """The peer environment's Python: IVAGE_PEER_PYTHON, else .venv-peer of the checkout."""
    path = Path(os.environ.get("IVAGE_PEER_PYTHON") or ROOT / ".venv-peer" / "bin" / "python")
    if not path.is_file():
        raise PeerError(f"no peer Python at {path}; build the peer environment with make peer-venv")
    return path


def read_json(path, what):
    if not path.is_file():
        raise PeerError(f"no {what} {path}")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PeerError(f"cannot read {what} {path}: {error}") from None


# Plan

def side_key(side):
    """A side state as text, pins in name order: 'B=0,C=1', or '-' for none."""
    return ",".join(f"{pin}={int(level)}" for pin, level in sorted(side.items())) or "-"


def output_edge(arc, edge):
    return edge if arc["sense"] == "positive_unate" else ("fall" if edge == "rise" else "rise")


def side_groups(states, output):
    """Groups of one arc per related pin of the output, the k-th side state of each pin in name order.

    A CharLib run takes one test vector per pin and edge, and needs one for every operand of the
    output's function, so each group is one run. Pins with unequal counts of side states cannot be
    grouped; the cell is then left out with that reason.
    """
    by_pin = {}
    for arc in states["arcs"]:
        if arc["output"] == output:
            by_pin.setdefault(arc["related"], []).append(arc)
    if not by_pin:
        raise PeerError(f"{states['cell']} has no arc to {output}")
    counts = {pin: len(arcs) for pin, arcs in by_pin.items()}
    if len(set(counts.values())) != 1:
        raise PeerError(f"{states['cell']} {output}: CharLib takes one side state per pin and run, and the pins "
                        f"have unequal counts of side states ({counts})")
    for arcs in by_pin.values():
        arcs.sort(key=lambda arc: arc["name"])
    count = next(iter(counts.values()))
    return [{pin: arcs[k] for pin, arcs in sorted(by_pin.items())} for k in range(count)]


def charlib_function(expression):
    """The kit's function in CharLib's syntax: the same operators, no spaces, each negated pin in brackets.

    CharLib evaluates a function as Python with ~ read as `not`, so `~A&~B` would be read as
    `not (A & not B)`, which Python refuses; `(~A)&(~B)` is read as meant.
    """
    return re.sub(r"!\s*([A-Za-z_]\w*)", r"(!\1)", expression.replace(" ", ""))


def wrapper_text(cell, netlist):
    """A subcircuit around the extracted cell with its bodies tied to its supplies.

    CharLib wires only the pins named as its supplies and floats every other port it does not
    drive, so the wrapper ties VPB to VPWR and VNB to VGND, as our deck and the kit's netlists do.
    """
    ports = subckt_line(netlist, cell)
    pins = [port for port in ports if port not in ("VPWR", "VGND", "VPB", "VNB")]
    nodes = ["VPWR" if port == "VPB" else "VGND" if port == "VNB" else port for port in ports]
    return "\n".join([
        f"* Generated by ivage peer plan: {cell} of {netlist.name} with VPB tied to VPWR and VNB to VGND",
        f".subckt {cell.upper()}_PEER {' '.join(pins)} VPWR VGND",
        f"X0 {' '.join(nodes)} {cell}",
        ".ends",
        f".include {netlist.resolve()}",
        ""])


def subckt_line(netlist, cell):
    if not netlist.is_file():
        raise PeerError(f"no netlist {netlist}")
    for line in netlist.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            missing = [pin for pin in ("VPWR", "VGND", "VPB", "VNB") if pin not in ports]
            if missing:
                raise PeerError(f"{netlist}: .subckt {cell} has no port {', '.join(missing)}")
            return ports
    raise PeerError(f"{netlist} has no .subckt {cell} on one line")


def thresholds(header):
    """CharLib's logic thresholds, as fractions of the supply, from the kit's header."""
    for edge in EDGES:
        if header[f"input_threshold_pct_{edge}"] != header[f"output_threshold_pct_{edge}"]:
            raise PeerError(f"the kit's input and output delay thresholds differ at the {edge} edge, and CharLib "
                            "takes one threshold for both")
    if header["slew_lower_threshold_pct_rise"] != header["slew_lower_threshold_pct_fall"] or \
            header["slew_upper_threshold_pct_rise"] != header["slew_upper_threshold_pct_fall"]:
        raise PeerError("the kit's slew thresholds differ between edges, and CharLib takes one pair")
    return {"low": header["slew_lower_threshold_pct_rise"] / 100,
            "high": header["slew_upper_threshold_pct_rise"] / 100,
            "low_to_high": header["input_threshold_pct_rise"] / 100,
            "high_to_low": header["input_threshold_pct_fall"] / 100}


def ramp_per_slew(header):
    """Time of the whole input ramp, which CharLib takes as its slew, per unit of Liberty slew."""
    span = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    return header["slew_derate_from_library"] / span


def check_subgrid(subgrid, grid, where):
    """A sub-grid's indices must lie on the kit grid."""
    if subgrid and (max(subgrid[0]) >= len(grid["index_1"]) or max(subgrid[1]) >= len(grid["index_2"])):
        raise PeerError(f"the sub-grid {subgrid} reaches past the {len(grid['index_1'])} x "
                        f"{len(grid['index_2'])} kit grid of {where}")


def plan(cells, subgrid=None, kit=None):
    """Jobs of the cells: one per output, side-state group and slew row of the kit grid."""
    kit = kit or Kit()
    corner = corners.parse(CORNER)
    kit_reference = reference(kit, CORNER)
    header = kit_reference["header"]
    levels = thresholds(header)
    ramp = ramp_per_slew(header)
    jobs, left_out = [], []
    for cell in (kit.full_name(name) for name in cells):
        states = cell_states.load(cell, kit)
        netlist = netlist_path(cell, CORNER)
        wrapper = peer_dir() / "netlists" / f"{cell}.spice"
        write_atomic(wrapper, wrapper_text(cell, netlist))
        for output in states["outputs"]:
            try:
                groups = side_groups(states, output)
            except PeerError as error:
                left_out.append({"cell": cell, "output": output, "reason": str(error)})
                continue
            grids = {pin: kit_reference["grids"][cell].get(f"{output}/{pin}") for pin in groups[0]}
            if any(grid is None for grid in grids.values()):
                raise PeerError(f"the kit has no grid for {cell} {output} from every pin")
            first = next(iter(grids.values()))
            if any(grid != first for grid in grids.values()):
                left_out.append({"cell": cell, "output": output,
                                 "reason": "CharLib takes one grid for all pins of a cell, and the kit's differ"})
                continue
            check_subgrid(subgrid, first, f"{cell} {output}")
            rows = subgrid[0] if subgrid else range(len(first["index_1"]))
            columns = subgrid[1] if subgrid else range(len(first["index_2"]))
            loads = [first["index_2"][j] for j in columns]
            for k, group in enumerate(groups):
                step = min(char.arc_bench(cell, CORNER, arc["name"])[0].limit(first["index_1"][0], first["index_2"][0])
                           for arc in group.values()) / STEP_DIVISOR
                for i in rows:
                    name = f"{kit.short_name(cell)}_{output}_k{k}_s{i}"
                    slew = first["index_1"][i]
                    jobs.append(job(name, cell, output, k, group, states, [slew], loads, [i], list(columns),
                                    levels, ramp, header["slew_derate_from_library"], step, corner, kit, wrapper))
    return jobs, left_out


def job(name, cell, output, k, group, states, slews, loads, rows, columns, levels, ramp, derate, step, corner, kit,
        wrapper):
    vectors = []
    for pin, arc in group.items():
        for edge in EDGES:
            vectors.append({"pin": pin, "edge": edge, "side": arc["side"], "output_edge": output_edge(arc, edge)})
    return {
        "name": name,
        "corner": CORNER,
        "kit_cell": cell,
        "k": k,
        "arcs": {pin: {"name": arc["name"], "side": arc["side"], "when": arc.get("when") or "",
                       "sense": arc["sense"]} for pin, arc in group.items()},
        "kit_slews": slews,
        "slew_indices": rows,
        "load_indices": columns,
        "ramp_per_slew": ramp,
        "slew_derate": derate,
        # what the driver hands to CharLib
        "library": "ivage_peer",
        "cell": cell.upper(),
        "vdd_pin": "VPWR",
        "vss_pin": "VGND",
        "vdd": corner.vdd,
        "thresholds": levels,
        "temperature": corner.temp,
        "inputs": list(group),
        "output": output,
        "function": charlib_function(states["functions"][output]),
        "netlist": str(wrapper.resolve()),
        "models": f"{kit.models} {corner.process}",
        "slews": [float(f"{slew * ramp:.6g}") for slew in slews],
        "loads": loads,
        "timestep": float(f"{step:.4g}"),
        "vectors": vectors,
    }


def make_fragment(jobs):
    """A makefile with one target per job, each a run record under build/peer/runs."""
    runs = " ".join(str(run_path(job["name"])) for job in jobs)
    return "\n".join([
        "# Generated by ivage peer plan: one target per CharLib job",
        "IVAGE ?= .venv/bin/python -m ivage",
        f"all: {runs}",
        f"{run_path('%')}: {job_path('%')}",
        "\t$(LAUNCH) $(IVAGE) peer run $*",
        ""])


# Run

def run_job(name):
    """CharLib on the job, then our deck on the same points; CPU seconds of each, measured here."""
    job_file = job_path(name)
    job = read_json(job_file, "peer job")
    folder = build_dir() / "work" / "peer" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    liberty = charlib_path(name)
    stats = liberty.with_suffix(".stats.json")
    for path in (liberty, stats):
        path.unlink(missing_ok=True)
    liberty.parent.mkdir(parents=True, exist_ok=True)
    job = dict(job, results=str(folder.resolve() / "results"), liberty=str(liberty.resolve()),
               stats=str(stats.resolve()))
    (folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    start = char.cpu_seconds()
    with open(folder / "charlib.log", "w") as log:
        result = subprocess.run([str(peer_python()), str(DRIVER), "job.json"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    charlib_cpu = char.cpu_seconds() - start
    if result.returncode != 0:
        tail = "\n".join((folder / "charlib.log").read_text(errors="replace").splitlines()[-6:])
        raise PeerError(f"CharLib job {name} exited {result.returncode}:\n{tail}")
    tables = read_charlib(liberty, job)
    driver = read_json(stats, "CharLib statistics")

    points = len(job["kit_slews"]) * len(job["loads"])
    ours, load_cpu = {}, 0.0
    start = char.cpu_seconds()
    for pin, arc in job["arcs"].items():
        result = char.characterise(job["kit_cell"], job["corner"], arc["name"], start=(job["kit_slews"], job["loads"]),
                                   refine=False, cached=False, folder="peer")
        ours[pin] = result["tables"]
        load_cpu += result["load_cpu_s"]
    ours_cpu = char.cpu_seconds() - start
    record = {
        "name": name,
        "points": points * len(job["arcs"]),
        "charlib": {"cpu_s": round(charlib_cpu, 2), "transients": driver.get("transients"),
                    "transient_cpu_s": round(driver.get("transient_cpu_s", 0.0), 2), "tables": tables},
        "ours": {"cpu_s": round(ours_cpu, 2), "load_cpu_s": round(load_cpu, 2), "tables": ours},
    }
    write_atomic(run_path(name), json.dumps(record, indent=1) + "\n")
    return record


# CharLib's Liberty

def read_charlib(path, job):
    """CharLib's four tables per related pin of the job, in ns, on the job's kit slews and loads.

    The index_1 that CharLib writes is the whole input ramp; it must equal the job's ramps, and
    index_2 the job's loads, in CharLib's units of ns and pF. A transition is converted by the
    library's slew derate, which CharLib cannot be given.
    """
    from liberty.parser import parse_liberty

    if not path.is_file():
        raise PeerError(f"CharLib wrote no library {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PeerError(f"cannot read CharLib's library {path}: {error}") from None
    time_unit = library.get("time_unit")
    cap_unit = library.get("capacitive_load_unit")
    if time_unit is None or text(time_unit).lower() != "1ns":
        raise PeerError(f"{path}: time_unit {time_unit} is not 1ns")
    # CharLib writes the load unit as one string ("1pF"), Liberty's own form is two values (1, pf)
    if isinstance(cap_unit, list) and len(cap_unit) == 2:
        cap_text = f"{text(cap_unit[0])}{text(cap_unit[1])}"
    else:
        cap_text = text(cap_unit) if cap_unit is not None else ""
    if cap_text.replace(" ", "").lower() not in ("1pf", "1.0pf"):
        raise PeerError(f"{path}: capacitive_load_unit {cap_text!r} is not 1 pF")
    cells = [group for group in library.get_groups("cell") if text(group.args[0]).upper() == job["cell"]]
    if len(cells) != 1:
        raise PeerError(f"{path} holds {len(cells)} cells named {job['cell']}, expected 1")
    pins = [pin for pin in cells[0].get_groups("pin") if text(pin.args[0]).upper() == job["output"].upper()]
    if len(pins) != 1:
        raise PeerError(f"{path} holds {len(pins)} pins {job['output']}, expected 1")
    tables = {}
    for timing in pins[0].get_groups("timing"):
        related = timing.get("related_pin")
        if related is None:
            raise PeerError(f"{path}: a timing group of {job['output']} has no related_pin")
        related = text(related)
        if related not in job["arcs"]:
            raise PeerError(f"{path}: timing from {related}, which the job did not drive")
        if related in tables:
            raise PeerError(f"{path}: two timing groups from {related}")
        where = f"{path} {job['output']} from {related}"
        tables[related] = {}
        for name in TABLES:
            table = charlib_table(timing, name, where)
            check_axis(table["index_1"], job["slews"], f"{where} {name} index_1")
            check_axis(table["index_2"], job["loads"], f"{where} {name} index_2")
            scale = 1.0 if name.startswith("cell_") else 1.0 / job["slew_derate"]
            tables[related][name] = [[value * scale for value in row] for row in table["values"]]
    missing = [pin for pin in job["arcs"] if pin not in tables]
    if missing:
        raise PeerError(f"{path} has no timing of {job['output']} from {', '.join(missing)}")
    return tables


def charlib_table(timing, name, where):
    found = timing.get_groups(name)
    if len(found) != 1:
        raise PeerError(f"{where} has {len(found)} {name} tables, expected 1")
    table = found[0]
    try:
        index_1 = numbers(table, "index_1", f"{where} {name}")
        index_2 = numbers(table, "index_2", f"{where} {name}")
        values = numbers(table, "values", f"{where} {name}")
    except DrawError as error:
        raise PeerError(str(error)) from None
    if len(index_1) != 1 or len(index_2) != 1:
        raise PeerError(f"{where} {name}: an index of more than one row")
    index_1, index_2 = index_1[0], index_2[0]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise PeerError(f"{where} {name} values are not {len(index_1)} rows of {len(index_2)}")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def check_axis(found, expected, where):
    if len(found) != len(expected) or any(not math.isclose(a, b, rel_tol=1e-5) for a, b in zip(found, expected)):
        raise PeerError(f"{where} is {found}, the job asked for {expected}")


# Our library

def our_arcs(library, cell):
    """Arcs of one cell of our library: (output, related, side key) to its four tables."""
    arcs = {}
    group = library["cells"].get(cell)
    if group is None:
        return arcs
    inputs = pins(group, "input")
    for pin in group.get_groups("pin"):
        if pin.get("direction") is None or text(pin.get("direction")) != "output":
            continue
        output = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None:
                raise PeerError(f"{library['path']}: {cell} {output} has a timing group with no related_pin")
            related = text(related)
            when = text(timing.get("when")) if timing.get("when") is not None else ""
            where = f"{library['path']} {cell} {output} from {related}"
            try:
                key = (output, related, side_key(side_levels(when, inputs, related, where)))
                tables = {name: read_table(timing, name, where) for name in TABLES}
            except DrawError as error:
                raise PeerError(str(error)) from None
            if key in arcs:
                raise PeerError(f"{where}: two timing groups for side state {key[2]}")
            arcs[key] = tables
    return arcs


def value_at(table, slew, load):
    """A table's value at a point of both of its indices, or None where the table lacks the point."""
    rows = [i for i, value in enumerate(table["index_1"]) if math.isclose(value, slew, rel_tol=1e-6)]
    columns = [j for j, value in enumerate(table["index_2"]) if math.isclose(value, load, rel_tol=1e-6)]
    if not rows or not columns:
        return None
    return table["values"][rows[0]][columns[0]]


# Gaps

def gap(ours, charlib):
    """(ours - CharLib) / CharLib; a CharLib value that is not positive is an error."""
    if not charlib > 0:
        raise PeerError(f"CharLib value {charlib} is not positive")
    return (ours - charlib) / charlib


def disagrees(ours, charlib):
    difference = abs(ours - charlib)
    return difference > GAP_FRACTION * abs(charlib) and difference > GAP_NS


def worst(rows):
    """The row of largest gap in size; of two equal sizes the first."""
    if not rows:
        raise PeerError("no gap to pick the worst of")
    best = rows[0]
    for row in rows[1:]:
        if abs(row["gap"]) > abs(best["gap"]):
            best = row
    return best


def charlib_points(plan_data):
    """CharLib's values of every job of the plan: (cell, output, related, side key) to table to point."""
    points, jobs = {}, {}
    for name in plan_data["jobs"]:
        job = read_json(job_path(name), "peer job")
        tables = read_charlib(charlib_path(name), job)
        for pin, arc in job["arcs"].items():
            key = (job["kit_cell"], job["output"], pin, side_key(arc["side"]))
            jobs[key] = arc["name"]
            for table, rows in tables[pin].items():
                for i, slew in enumerate(job["kit_slews"]):
                    for j, load in enumerate(job["loads"]):
                        points.setdefault(key, {}).setdefault(table, {})[(slew, load)] = rows[i][j]
    return points, jobs


def compare(plan_data, library):
    """Rows of every point that both hold, and the arcs that only one library holds."""
    points, names = charlib_points(plan_data)
    rows, only_ours, only_charlib, not_held = [], [], [], 0
    for cell in plan_data["cells"]:
        ours = our_arcs(library, cell)
        theirs = {key[1:]: value for key, value in points.items() if key[0] == cell}
        for key in sorted(set(ours) - set(theirs)):
            only_ours.append((cell, *key))
        for key in sorted(set(theirs) - set(ours)):
            only_charlib.append((cell, *key))
        for key in sorted(set(ours) & set(theirs)):
            output, related, side = key
            for table in TABLES:
                for (slew, load), charlib in sorted(theirs[key][table].items()):
                    value = value_at(ours[key][table], slew, load)
                    if value is None:
                        not_held += 1
                        continue
                    rows.append({"cell": cell, "arc": names[(cell, *key)], "output": output, "related": related,
                                 "side": side, "table": table, "slew_ns": slew, "load_pf": load,
                                 "ours_ns": value, "charlib_ns": charlib, "gap": gap(value, charlib),
                                 "disagrees": disagrees(value, charlib)})
    return rows, only_ours, only_charlib, not_held


def summaries(rows):
    """Median and worst gap per cell and table, with the count of points and of disagreeing points."""
    found = {}
    for row in rows:
        found.setdefault((row["cell"], row["table"]), []).append(row)
    result = []
    for (cell, table), group in sorted(found.items()):
        result.append({"cell": cell, "table": table, "points": len(group),
                       "median": statistics.median(row["gap"] for row in group), "worst": worst(group),
                       "disagree": sum(row["disagrees"] for row in group)})
    return result


def cost(plan_data):
    """CPU seconds per point of CharLib and of ours, over every job's run."""
    charlib = ours = points = transients = load = 0
    for name in plan_data["jobs"]:
        record = read_json(run_path(name), "peer run")
        try:
            charlib += record["charlib"]["cpu_s"]
            ours += record["ours"]["cpu_s"]
            points += record["points"]
            transients += record["charlib"]["transients"]
            load += record["ours"]["load_cpu_s"]
        except (KeyError, TypeError) as error:
            raise PeerError(f"{run_path(name)} lacks {error}") from None
    if not points or not charlib > 0 or not ours > 0:
        raise PeerError(f"the runs hold {points} points, {charlib} s of CharLib and {ours} s of ours")
    return {"points": points, "charlib_cpu_s": charlib, "ours_cpu_s": ours, "transients": transients,
            "ours_load_cpu_s": load,
            "charlib_per_point": charlib / points, "ours_per_point": ours / points, "ratio": charlib / ours}


def timed_run_difference(plan_data, library):
    """Largest difference, in ns, between our timed run's values and the library's at the same points."""
    largest = 0.0
    for name in plan_data["jobs"]:
        job = read_json(job_path(name), "peer job")
        record = read_json(run_path(name), "peer run")
        ours = our_arcs(library, job["kit_cell"])
        for pin, arc in job["arcs"].items():
            tables = ours.get((job["output"], pin, side_key(arc["side"])))
            if tables is None:
                continue
            for table in TABLES:
                for i, slew in enumerate(job["kit_slews"]):
                    for j, load in enumerate(job["loads"]):
                        value = value_at(tables[table], slew, load)
                        if value is not None:
                            largest = max(largest, abs(record["ours"]["tables"][pin][table][i][j] - value))
    return largest


# Report

def percent(value):
    return f"{100 * value:+.2f}"


def histogram(rows, path):
    """Four histograms of one arc's gaps in %, one per table."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 6))
    for axis, table in zip(axes.flat, TABLES):
        values = [100 * row["gap"] for row in rows if row["table"] == table]
        axis.hist(values, bins=20)
        axis.axvline(-100 * GAP_FRACTION, color="grey", linestyle="--")
        axis.axvline(100 * GAP_FRACTION, color="grey", linestyle="--")
        axis.set_title(f"{table} ({len(values)} points)", fontsize=9)
        axis.set_xlabel("(ivage - CharLib) / CharLib (%)", fontsize=8)
    first = rows[0]
    figure.suptitle(f"{first['cell']} {first['arc']}", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)


def csv_text(rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for row in rows:
        writer.writerow([f"{row[key]:.6g}" if isinstance(row[key], float) else row[key] for key in CSV_COLUMNS])
    return buffer.getvalue()


def markdown(command, plan_data, rows, only_ours, only_charlib, not_held, costs, difference, probes):
    grid = "the kit grid" if not plan_data["subgrid"] else \
        f"a sub-grid of the kit grid (slew indices {plan_data['subgrid'][0]}, load indices {plan_data['subgrid'][1]})"
    lines = [f"Generated by `{command}` at commit {commit()}; the figures below are that run's.", "",
             "# CharLib as a peer", "",
             f"CharLib 1.0.0 with PySpice 1.5 and ours on the same extracted netlists at {CORNER}, on {grid}, "
             "for every arc of each cell, with the kit's thresholds, slews, loads and side states. The gap is "
             "(ivage - CharLib) / CharLib at the points that both libraries hold; a point disagrees where the two "
             f"differ by more than {GAP_FRACTION:.0%} and by more than {GAP_NS * 1000:g} ps.", "",
             "## Gap per cell and table", "",
             "| cell | table | points | median (%) | worst (%) | worst at (arc, slew ns, load pF) | disagree |",
             "|---|---|---:|---:|---:|---|---:|"]
    for summary in summaries(rows):
        point = summary["worst"]
        lines.append(f"| {Kit().short_name(summary['cell'])} | {summary['table']} | {summary['points']} | "
                     f"{percent(summary['median'])} | {percent(point['gap'])} | {point['arc']}, "
                     f"{point['slew_ns']:g}, {point['load_pf']:g} | {summary['disagree']} |")
    lines += ["", "## Arcs held by one library only", ""]
    if not only_ours and not only_charlib and not plan_data["left_out"]:
        lines.append("None: every arc of the cells is in both libraries.")
    for entry in plan_data["left_out"]:
        lines.append(f"- not given to CharLib: {Kit().short_name(entry['cell'])} {entry['output']}: {entry['reason']}")
    for cell, output, related, side in only_ours:
        lines.append(f"- only in ours: {Kit().short_name(cell)} {output} from {related}, side {side}")
    for cell, output, related, side in only_charlib:
        lines.append(f"- only in CharLib's: {Kit().short_name(cell)} {output} from {related}, side {side}")
    lines += ["", f"Points of CharLib's tables that our table lacks: {not_held}.", "",
              "## Cost on the same points", "",
              f"One run, each job on one core: CharLib, then our deck on the same points. A point is one (slew, "
              "load) of one arc, both edges.", "",
              "| | CPU s | points | CPU s per point |", "|---|---:|---:|---:|",
              f"| CharLib | {costs['charlib_cpu_s']:.1f} | {costs['points']} | {costs['charlib_per_point']:.3f} |",
              f"| ivage | {costs['ours_cpu_s']:.1f} | {costs['points']} | {costs['ours_per_point']:.3f} |", "",
              f"CharLib takes {costs['ratio']:.1f} times our CPU per point ({costs['transients']} transients, each in "
              f"an ngspice that loads the models afresh). Of our {costs['ours_cpu_s']:.1f} s, "
              f"{costs['ours_load_cpu_s']:.1f} s loaded the models, once per arc of each job (a job is one slew "
              "row); the library build loads them once per arc. "
              f"Our timed run's values differ from the written library's by {difference * 1000:.3g} ps at most.", ""]
    lines += ["## Disagreeing points", ""]
    disagreeing = [row for row in rows if row["disagrees"]]
    lines.append(f"{len(disagreeing)} of {len(rows)} points disagree.")
    if probes:
        lines += ["", "Direct runs at the worst disagreeing point of each cell and table: our deck at its own "
                  "options and at the options study's tight reference, and CharLib's deck as CharLib wrote it and "
                  f"with a tenth of its step, alone and with {CHARLIB_TIGHT_OPTIONS}. The value that changes "
                  "under the tight options is the one that moved.", "",
                  "| cell | table | arc | slew ns | load pF | ivage ns | ivage tight | CharLib ns | CharLib direct | "
                  "CharLib step / 10 | CharLib tight | moved | cause |",
                  "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|"]
        for probe in probes:
            lines.append(f"| {Kit().short_name(probe['cell'])} | {probe['table']} | {probe['arc']} | "
                         f"{probe['slew_ns']:g} | {probe['load_pf']:g} | {probe['ours_ns']:.6g} | "
                         f"{probe['ours_tight_ns']:.6g} | {probe['charlib_ns']:.6g} | {probe['charlib_direct_ns']:.6g} | "
                         f"{probe['charlib_step_ns']:.6g} | {probe['charlib_tight_ns']:.6g} | {probe['moved']} | "
                         f"{probe['cause']} |")
    return "\n".join(lines) + "\n"


def report(command="ivage peer report"):
    plan_data = read_json(peer_dir() / "plan.json", "peer plan")
    library = read_library(build_dir() / "lib" / f"{CORNER}.lib")
    rows, only_ours, only_charlib, not_held = compare(plan_data, library)
    if not rows:
        raise PeerError("no point is held by both libraries")
    costs = cost(plan_data)
    difference = timed_run_difference(plan_data, library)
    probes = []
    for cell in plan_data["cells"]:
        path = peer_dir() / "probes" / f"{cell}.json"
        if path.is_file():
            probes += read_json(path, "probe results")["probes"]
    write_atomic(peer_dir() / "peer.csv", csv_text(rows))
    arcs = {}
    for row in rows:
        arcs.setdefault((row["cell"], row["arc"]), []).append(row)
    for (cell, arc), group in arcs.items():
        histogram(group, peer_dir() / "histograms" / Kit().short_name(cell) / f"{arc}.png")
    text_md = markdown(command, plan_data, rows, only_ours, only_charlib, not_held, costs, difference, probes)
    write_atomic(peer_dir() / "peer.md", text_md)
    return rows, costs


# Direct runs

def direct_charlib(deck_text, step_ns, end_ns, folder, step_fraction=1.0, options=""):
    """CharLib's deck run in batch, with its step times `step_fraction` and `options` added; (delay, slew) in ns.

    The deck is the text CharLib loaded, with its .tran line written again from the job's step and
    end, so that a run changes the step or the options alone.
    """
    from ivage.peer_charlib import PeerRunError, read_measures

    lines = []
    for line in deck_text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".tran"):
            line = f".tran {step_ns * step_fraction:.6g}n {end_ns:.6g}n"
        if lowered == ".end" and options:
            lines.append(f".options {options}")
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text_log = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise PeerError(f"ngspice exited {result.returncode} on CharLib's deck in {folder}")
    try:
        values = read_measures(text_log, [CHARLIB_DELAY, CHARLIB_SLEW])
    except PeerRunError as error:
        raise PeerError(f"{folder}: {error}") from None
    return values[CHARLIB_DELAY] * 1e9, values[CHARLIB_SLEW] * 1e9


def probe_points(rows):
    """The points of each cell and table that get direct runs, at most PROBES_PER_TABLE each.

    Where points disagree, the worst of them; where none does, the largest gap if it lies beyond
    5% (a point within 2 ps only), so that the cause of the largest gaps is found too.
    """
    chosen = []
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["table"]), []).append(row)
    for key in sorted(groups):
        remaining = [row for row in groups[key] if row["disagrees"]] or \
            [row for row in groups[key] if abs(row["gap"]) > GAP_FRACTION]
        for _ in range(min(PROBES_PER_TABLE, len(remaining))):
            pick = worst(remaining)
            chosen.append(pick)
            remaining.remove(pick)
    return chosen


def probe(cells):
    """Direct runs of both decks at the chosen points of the cells, one file per cell in build/peer/probes."""
    plan_data = read_json(peer_dir() / "plan.json", "peer plan")
    library = read_library(build_dir() / "lib" / f"{CORNER}.lib")
    rows, *_ = compare(plan_data, library)
    results = []
    for cell in cells:
        picked = [probe_one(row) for row in probe_points([row for row in rows if row["cell"] == cell])]
        write_atomic(peer_dir() / "probes" / f"{cell}.json", json.dumps({"probes": picked}, indent=1) + "\n")
        results += picked
    return results


def probe_one(row):
    cell, table = row["cell"], row["table"]
    tight = char.characterise(cell, CORNER, row["arc"], start=([row["slew_ns"]], [row["load_pf"]]), refine=False,
                              folder="peer-probe", transient=REFERENCE)["tables"][table][0][0]
    base = char.characterise(cell, CORNER, row["arc"], start=([row["slew_ns"]], [row["load_pf"]]), refine=False,
                             folder="peer-probe")["tables"][table][0][0]
    # CharLib on one point of the arc's side-state group, keeping the text of every transient deck
    plan_data = read_json(peer_dir() / "plan.json", "peer plan")
    source = None
    for name in plan_data["jobs"]:
        job = read_json(job_path(name), "peer job")
        arc = job["arcs"].get(row["related"])
        if job["kit_cell"] == cell and job["output"] == row["output"] and arc and arc["name"] == row["arc"]:
            source = job
            break
    if source is None:
        raise PeerError(f"no peer job holds {cell} {row['arc']}")
    name = f"probe_{Kit().short_name(cell)}_{row['arc']}_{table}"
    folder = build_dir() / "work" / "peer-probe" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    job = dict(source, name=name, kit_slews=[row["slew_ns"]], loads=[row["load_pf"]],
               slews=[float(f"{row['slew_ns'] * source['ramp_per_slew']:.6g}")],
               results=str(folder.resolve() / "results"), liberty=str(folder.resolve() / "charlib.lib"),
               stats=str(folder.resolve() / "stats.json"), decks=str(folder.resolve() / "decks"))
    (folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
    with open(folder / "charlib.log", "w") as log:
        result = subprocess.run([str(peer_python()), str(DRIVER), "job.json"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise PeerError(f"CharLib probe {name} exited {result.returncode}; see {folder / 'charlib.log'}")
    charlib_value = read_charlib(Path(job["liberty"]), job)[row["related"]][table][0][0]
    input_edge = edge_of_table(table, job["arcs"][row["related"]]["sense"])
    index = [(vector["pin"], vector["edge"]) for vector in job["vectors"]].index((row["related"], input_edge))
    deck = (Path(job["decks"]) / f"{index}.sp").read_text()
    end = 10000 * job["slews"][0]
    measure = 0 if table.startswith("cell_") else 1
    derate = 1.0 if measure == 0 else job["slew_derate"]
    direct = direct_charlib(deck, job["timestep"], end, folder / "direct")[measure] / derate
    step_only = direct_charlib(deck, job["timestep"], end, folder / "step", CHARLIB_TIGHT_STEP)[measure] / derate
    tight_charlib = direct_charlib(deck, job["timestep"], end, folder / "tight", CHARLIB_TIGHT_STEP,
                                   CHARLIB_TIGHT_OPTIONS)[measure] / derate
    return {"cell": cell, "table": table, "arc": row["arc"], "slew_ns": row["slew_ns"], "load_pf": row["load_pf"],
            "ours_ns": row["ours_ns"], "ours_base_ns": base, "ours_tight_ns": tight, "charlib_ns": row["charlib_ns"],
            "charlib_probe_ns": charlib_value, "charlib_direct_ns": direct, "charlib_step_ns": step_only,
            "charlib_tight_ns": tight_charlib, "moved": moved(row["ours_ns"], tight, direct, tight_charlib),
            "cause": cause(row["ours_ns"], tight, direct, step_only, tight_charlib)}


def edge_of_table(table, sense):
    """The related pin's edge that makes the output edge of a table."""
    out = "rise" if table in ("cell_rise", "rise_transition") else "fall"
    if sense == "positive_unate":
        return out
    return "fall" if out == "rise" else "rise"


def moved(ours, ours_tight, charlib, charlib_tight):
    """Which deck's value changes more under tight options, as a share of its own value."""
    ours_shift = abs(ours_tight - ours) / abs(ours_tight)
    charlib_shift = abs(charlib_tight - charlib) / abs(charlib_tight)
    if max(ours_shift, charlib_shift) < 0.01:
        return "neither (both within 1% of their tight runs)"
    which = "CharLib" if charlib_shift > ours_shift else "ivage"
    return f"{which} ({100 * max(ours_shift, charlib_shift):.1f}% against {100 * min(ours_shift, charlib_shift):.1f}%)"


def cause(ours, ours_tight, charlib, charlib_step, charlib_tight):
    """The cause of a gap, from which run of the two decks reaches the tight values."""
    near = lambda a, b: abs(a - b) <= 0.01 * abs(b)
    if near(charlib, charlib_tight) and near(ours, ours_tight):
        return "both decks within 1% of their tight runs: the two decks measure the point differently"
    if not near(charlib, charlib_tight) and near(charlib_step, charlib_tight):
        return "CharLib's step: a tenth of it alone brings CharLib within 1% of its tight run"
    if not near(charlib, charlib_tight):
        return "CharLib's tolerances: a tenth of its step alone leaves it more than 1% from its tight run"
    return "our deck's options: ours is more than 1% from its tight run"


# Command

def parse_subgrid(text_value):
    """'0,6:0,6' to ([0, 6], [0, 6]): slew indices, then load indices."""
    try:
        rows, columns = text_value.split(":")
        result = ([int(i) for i in rows.split(",")], [int(j) for j in columns.split(",")])
    except ValueError:
        raise PeerError(f"cannot read the sub-grid {text_value!r}; write slew indices:load indices, "
                        "such as 0,6:0,6") from None
    if not result[0] or not result[1] or any(i < 0 for axis in result for i in axis):
        raise PeerError(f"the sub-grid {text_value!r} needs indices of 0 or more on both axes")
    return result


def write_plan(cells, subgrid):
    kit = Kit()
    jobs, left_out = plan(cells, subgrid, kit)
    folder = peer_dir() / "jobs"
    folder.mkdir(parents=True, exist_ok=True)
    names = {job["name"] for job in jobs}
    for stale in folder.glob("*.json"):
        if stale.stem not in names:
            stale.unlink()
    for entry in jobs:
        text_json = json.dumps(entry, indent=1) + "\n"
        path = job_path(entry["name"])
        # an unchanged job keeps its time stamp, so make does not run it again
        if not path.is_file() or path.read_text() != text_json:
            write_atomic(path, text_json)
    data = {"cells": [kit.full_name(cell) for cell in cells], "subgrid": subgrid,
            "jobs": [job["name"] for job in jobs], "left_out": left_out}
    write_atomic(peer_dir() / "plan.json", json.dumps(data, indent=1) + "\n")
    write_atomic(peer_dir() / "jobs.mk", make_fragment(jobs))
    return jobs, left_out


def main(args):
    if args.action == "plan":
        if not args.names:
            raise PeerError("name the cells to plan")
        subgrid = parse_subgrid(args.subgrid) if args.subgrid else None
        jobs, left_out = write_plan(args.names, subgrid)
        print(f"peer plan: {len(jobs)} CharLib jobs, {len(left_out)} outputs left out")
        for entry in left_out:
            print(f"peer plan: left out {entry['cell']} {entry['output']}: {entry['reason']}")
    elif args.action == "run":
        if len(args.names) != 1:
            raise PeerError("name one job to run")
        record = run_job(args.names[0])
        print(f"peer run {record['name']}: {record['points']} points, CharLib {record['charlib']['cpu_s']:.1f} s CPU, "
              f"ivage {record['ours']['cpu_s']:.1f} s CPU")
    elif args.action == "probe":
        if not args.names:
            raise PeerError("name the cells to probe")
        for result in probe([Kit().full_name(name) for name in args.names]):
            print(f"peer probe {result['cell']} {result['table']} {result['arc']}: moved {result['moved']}")
    elif args.action == "report":
        rows, costs = report()
        print(f"peer report: {len(rows)} points, {sum(row['disagrees'] for row in rows)} disagree; CharLib "
              f"{costs['charlib_per_point']:.3f} s and ivage {costs['ours_per_point']:.3f} s CPU per point "
              f"(ratio {costs['ratio']:.1f}); written to {peer_dir() / 'peer.md'}")
