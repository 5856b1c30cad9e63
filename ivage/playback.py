"""Playback of the derate Tcl: the fresh library plus the Tcl against the aged library, in OpenSTA.

A late path timed with the fresh library and the derate must not be faster than with the aged library,
and an early path not slower. The adder's paths of `make path` are played back, and each arc of each
cell of the aged library in a one-instance design at its smallest, middle and largest slew and load.
"""
import csv
import json
import math
from pathlib import Path

from ivage import corner as corners
from ivage import derate
from ivage import path as paths
from ivage import sta
from ivage import states as cell_states
from ivage.draw import library_path, read_library, read_table, side_levels, timing_group
from ivage.errors import IvageError
from ivage.kit import build_dir, write_atomic
from ivage.liberty import commit
from ivage.mapping import read_designs

KIND_BOUND = {"max": "late", "min": "early"}
EDGES = ("rise", "fall")


class PlaybackError(IvageError):
    pass


def result_path(corner):
    return build_dir() / "playback" / f"{corner}.json"


def safe(corner, derated, aged, kind):
    """True where the derated fresh arrival lies on the safe side of the aged one: not faster on a
    late (max) path, not slower on an early (min) one."""
    if kind == "max":
        return derated >= aged
    if kind == "min":
        return derated <= aged
    raise PlaybackError(f"{corner}: path type {kind!r} is neither max nor min")


def compare(corner, name, derated_reports, aged_reports, time_scale):
    rows = []
    for derated, aged in zip(derated_reports, aged_reports, strict=True):
        key = (derated["kind"], derated["edge"], derated["start"], derated["end"])
        if key != (aged["kind"], aged["edge"], aged["start"], aged["end"]):
            raise PlaybackError(f"{corner} {name}: the two runs report different paths")
        rows.append({"design": name, "kind": derated["kind"], "bound": KIND_BOUND[derated["kind"]],
                     "edge": derated["edge"], "start": derated["start"], "end": derated["end"],
                     "derated_ps": derated["arrival"] * time_scale * 1e12,
                     "aged_ps": aged["arrival"] * time_scale * 1e12,
                     "safe": safe(corner, derated["arrival"], aged["arrival"], derated["kind"])})
    return rows


# One-instance designs

def grid_points(table):
    """Smallest, middle (geometric middle of each axis's range) and largest slew and load of a table."""
    slews, loads = table["index_1"], table["index_2"]
    return [("smallest", slews[0], loads[0]),
            ("middle", math.sqrt(slews[0] * slews[-1]), math.sqrt(loads[0] * loads[-1])),
            ("largest", slews[-1], loads[-1])]


def cell_design(library, cell):
    """Verilog, SDC and paths of one design with an instance per arc and point of the cell."""
    states = cell_states.load(cell)
    group = library["cells"][cell]
    inputs = sorted(states["inputs"])
    outputs = sorted(states["outputs"])
    ports, body, sdc, requests, cases = [], [], [], [], []
    for number, arc in enumerate(states["arcs"]):
        timing = timing_group(library["path"], cell, group, arc)
        table = read_table(timing, "cell_rise", f"{library['path']}: {cell} arc {arc['name']}")
        levels = side_levels(arc.get("when") or "", inputs, arc["related"], f"{cell} arc {arc['name']}")
        for label, slew, load in grid_points(table):
            tag = f"u{number}_{label}"
            pins = {pin: f"{tag}_{pin}" for pin in inputs + outputs}
            ports += [f"input {pins[pin]}" for pin in inputs] + [f"output {pins[pin]}" for pin in outputs]
            connections = ", ".join(f".{pin}({pins[pin]})" for pin in inputs + outputs)
            body.append(f"  {cell} {tag} ({connections});")
            for pin, level in sorted(levels.items()):
                sdc.append(f"set_case_analysis {level} [get_ports {pins[pin]}]")
            sdc.append(f"set_input_transition {slew:.9g} [get_ports {pins[arc['related']]}]")
            sdc.append(f"set_load {load:.9g} [get_ports {pins[arc['output']]}]")
            for kind in ("max", "min"):
                for edge in EDGES:
                    requests.append((kind, edge, pins[arc["related"]], pins[arc["output"]]))
                    cases.append({"arc": arc["name"], "point": label, "slew": slew, "load": load})
    top = f"playback_{cell}"
    verilog = f"module {top} (\n  " + ",\n  ".join(ports) + "\n);\n" + "\n".join(body) + "\nendmodule\n"
    return top, verilog, "\n".join(sdc) + "\n", requests, cases


def play_cell(corner, cell, fresh, aged_path, tcl, refused):
    """One cell's one-instance designs; `fresh` is the fresh library as draw.read_library reads it."""
    fresh_path = fresh["path"]
    top, verilog, sdc, requests, cases = cell_design(fresh, cell)
    folder = build_dir() / "playback" / corner / cell
    write_atomic(folder / "design.v", verilog)
    write_atomic(folder / "design.sdc", sdc)
    tag = f"playback/{corner}/{cell}"
    if cell in refused:
        try:
            sta.run(f"{tag}/derated", fresh_path, folder / "design.v", top, folder / "design.sdc", requests[:1],
                    derate=tcl)
        except sta.StaError as error:
            if f"no factor bounds {cell}" not in str(error):
                raise PlaybackError(f"{corner} {cell}: the derate Tcl failed without naming the cell: {error}") \
                    from None
            return {"cell": cell, "refused": True, "message": str(error), "rows": []}
        raise PlaybackError(f"{corner}: the derate Tcl did not stop a design that uses {cell}, which no factor "
                            f"bounds")
    derated = sta.run(f"{tag}/derated", fresh_path, folder / "design.v", top, folder / "design.sdc", requests,
                      derate=tcl)
    aged = sta.run(f"{tag}/aged", aged_path, folder / "design.v", top, folder / "design.sdc", requests)
    rows = compare(corner, cell, derated, aged, fresh["time"])
    for row, case in zip(rows, cases, strict=True):
        row.update(case)
    return {"cell": cell, "refused": False, "rows": rows}


def play(corner):
    parsed = corners.parse(corner)
    if parsed.fresh:
        raise PlaybackError(f"{corner} is a fresh corner; the playback takes an aged one")
    tcl = derate.tcl_path(corner)
    if not tcl.is_file():
        raise PlaybackError(f"no derate Tcl {tcl}; run ivage derate {corner} first")
    factors = read_factors(corner)
    refused = derate.refused_cells(factors)
    fresh_path, aged_path = library_path(parsed.operating_point), library_path(corner)
    fresh = read_library(fresh_path)

    # the adder's paths, as make path times them, where the fresh library holds the adder's cells
    verilog = paths.design_netlist(corner)
    requests = [(kind, edge, start, end) for _, kind, start, end in paths.PATHS for edge in paths.EDGES]
    adder = {"refused": False, "rows": [], "message": ""}
    needed = design_cells(paths.DESIGN)
    lacking = sorted(set(needed) - set(fresh["cells"]))
    if lacking:
        adder = {"refused": False, "rows": [], "message": f"the fresh library lacks {', '.join(lacking)}"}
    elif any(cell in refused for cell in needed):
        adder = {"refused": True, "rows": [],
                 "message": "uses " + ", ".join(cell for cell in needed if cell in refused)}
    else:
        used = sorted({instance["cell"] for instance in paths.read_netlist(verilog.with_suffix(".json"))["instances"]})
        if used != sorted(needed):
            raise PlaybackError(f"{verilog} uses {', '.join(used)}, not the cells {', '.join(needed)} that the "
                                f"design list names")
        derated = sta.run(f"playback/{corner}/adder/derated", fresh_path, verilog, paths.TOP, paths.CONSTRAINTS,
                          requests, derate=tcl)
        aged = sta.run(f"playback/{corner}/adder/aged", aged_path, verilog, paths.TOP, paths.CONSTRAINTS, requests)
        adder["rows"] = compare(corner, paths.TOP, derated, aged, fresh["time"])
    cells = [play_cell(corner, cell, fresh, aged_path, tcl, refused) for cell in read_library(aged_path)["cells"]]
    result = {"corner": corner, "tcl": str(tcl), "adder": adder, "cells": cells, "generated": commit()}
    write_atomic(result_path(corner), json.dumps(result, indent=1) + "\n")
    return result


def design_cells(design):
    """The cells that the design list names for a design."""
    for entry in read_designs(paths.ROOT / "designs" / "designs.toml"):
        if (paths.ROOT / entry.path).resolve() == Path(design).resolve():
            return sorted(entry.cells)
    raise PlaybackError(f"the design list names no design {design}")


def read_factors(corner):
    """The factor rows of the derate report at one corner."""
    path = derate.reports_dir() / "derate_factors.csv"
    if not path.is_file():
        raise PlaybackError(f"no factor table {path}; run ivage derate first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by ivage derate"):
        raise PlaybackError(f"{path} does not open with the derate report's generator line")
    rows = [row for row in csv.DictReader(lines[1:]) if row.get("corner") == corner]
    if not rows:
        raise PlaybackError(f"{path} holds no factor at {corner}")
    for row in rows:
        if row.get("status") not in ("bounds", "refused"):
            raise PlaybackError(f"{path}: status {row.get('status')!r} of {row.get('cell')} is neither bounds nor "
                                f"refused")
    return rows


def failures(result):
    found = [row for row in result["adder"]["rows"] if not row["safe"]]
    for cell in result["cells"]:
        found += [row for row in cell["rows"] if not row["safe"]]
    return found


def markdown(results, generated):
    lines = [f"Generated by `ivage playback` at commit {generated}; the figures below are that run's.", "",
             "# Playback of the derate Tcl", "",
             "Arrival in ps with the fresh library plus the derate Tcl against the aged library, in OpenSTA. "
             "A late (max) path must not be faster with the derate, an early (min) one not slower.", ""]
    for result in results:
        lines += [f"## {result['corner']}", "", f"Tcl: `{result['tcl']}`.", ""]
        adder = result["adder"]
        if adder["refused"]:
            lines += [f"The adder is not played back: it {adder['message']}, which the Tcl refuses.", ""]
        elif not adder["rows"]:
            lines += [f"The adder is not played back: {adder['message']}.", ""]
        else:
            lines += ["| Design | Path | Start edge | Derated | Aged | Derated minus aged | Safe |",
                      "|---|---|---|---:|---:|---:|---|"]
            for row in adder["rows"]:
                lines.append(f"| {row['design']} | {row['bound']} {row['start']} to {row['end']} | {row['edge']} | "
                             f"{row['derated_ps']:.3f} | {row['aged_ps']:.3f} | "
                             f"{row['derated_ps'] - row['aged_ps']:+.3f} | {'yes' if row['safe'] else 'no'} |")
            lines.append("")
        lines += ["| Cell | Paths | Late paths, least derated minus aged | Early paths, least aged minus derated "
                  "| Unsafe |", "|---|---:|---:|---:|---:|"]
        for cell in result["cells"]:
            if cell["refused"]:
                lines.append(f"| {derate.short(cell['cell'])} | refused by the Tcl | | | |")
                continue
            late = [row["derated_ps"] - row["aged_ps"] for row in cell["rows"] if row["kind"] == "max"]
            early = [row["aged_ps"] - row["derated_ps"] for row in cell["rows"] if row["kind"] == "min"]
            unsafe = sum(not row["safe"] for row in cell["rows"])
            lines.append(f"| {derate.short(cell['cell'])} | {len(cell['rows'])} | {min(late):.3f} | "
                         f"{min(early):.3f} | {unsafe} |")
        lines.append("")
    return "\n".join(lines)


def main(args):
    results = []
    for corner in args.corners:
        result = play(corner)
        results.append(result)
        for row in result["adder"]["rows"]:
            print(f"{corner} adder {row['bound']} {row['start']} {row['edge']} to {row['end']}: derated "
                  f"{row['derated_ps']:.3f} ps, aged {row['aged_ps']:.3f} ps" + ("" if row["safe"] else ", unsafe"))
        for cell in result["cells"]:
            if cell["refused"]:
                print(f"{corner} {cell['cell']}: the Tcl stops a design that uses it, as it should")
            else:
                print(f"{corner} {cell['cell']}: {len(cell['rows'])} paths, "
                      f"{sum(not row['safe'] for row in cell['rows'])} unsafe")
    target = build_dir() / "reports" / "playback.md"
    write_atomic(target, markdown(results, commit()))
    print(f"written to {target}")
    found = [(result["corner"], row) for result in results for row in failures(result)]
    if found:
        raise PlaybackError(f"{len(found)} played-back paths are on the unsafe side: " + "; ".join(
            f"{corner} {row['design']} {row.get('arc', '')} {row.get('point', '')} {row['bound']} {row['edge']}: "
            f"derated {row['derated_ps']:.3f} ps, aged {row['aged_ps']:.3f} ps" for corner, row in found[:6]))
