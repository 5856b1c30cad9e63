"""Cost of one corner built from an empty cache, and points per arc of two builds."""
import csv
import io
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from ivage.errors import IvageError
from ivage.kit import write_atomic

ROOT = Path(__file__).resolve().parent.parent

CPU_GOAL_MINUTES = 50
POINTS_GOAL = 150

# newer builds only, so older arc files can lack them
OPTIONAL = ("load_cpu_s", "retried", "blocks")


class BenchError(IvageError):
    pass


# Arc files

def arc_files(build, corner):
    """Arc files of a build at one corner by (cell, arc), capacitance left out."""
    folder = Path(build) / "arcs" / corner
    if not folder.is_dir():
        raise BenchError(f"no arcs at {corner} in {build}: {folder} is missing")
    return {(path.parent.name, path.stem): path
            for path in sorted(folder.glob("*/*.json")) if path.name != "capacitance.json"}


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise BenchError(f"{path} does not hold a JSON object")
    return data


def shape(data, name):
    try:
        return len(data["index_1"]), len(data["index_2"])
    except (KeyError, TypeError):
        raise BenchError(f"{name} has no index_1 and index_2 (status {data.get('status')})") from None


def shape_text(rows_columns):
    return "{}x{}".format(*rows_columns)


def expected_arcs(build, corner):
    """Arc file of every arc that States found, for every cell States ran on."""
    states = sorted((Path(build) / "states").glob("*.json"))
    if not states:
        raise BenchError(f"no cells in {build}: {Path(build) / 'states'} holds no States file")
    expected = {}
    for path in states:
        data = read_json(path)
        cell = data.get("cell", path.stem)
        try:
            names = [arc["name"] for arc in data["arcs"]]
        except (KeyError, TypeError):
            raise BenchError(f"{path} cannot be read as a States file: it lists no arcs by name") from None
        for name in names:
            expected[(cell, name)] = Path(build) / "arcs" / corner / cell / f"{name}.json"
    return expected


def passed_arcs(build, corner):
    """Every arc of the build by (cell, arc), or an error that names each arc that did not pass."""
    arcs = {}
    problems = []
    expected = expected_arcs(build, corner)
    for key, path in expected.items():
        if not path.is_file():
            problems.append(f"{path} is missing")
            continue
        try:
            data = read_json(path)
        except BenchError as error:
            problems.append(str(error))
            continue
        status = data.get("status")
        if status != "pass":
            reason = data.get("reason") or data.get("worst_miss")
            problems.append(f"{path} has status {status}" + (f" ({reason})" if reason else ""))
            continue
        missing = [field for field in ("index_1", "index_2", "points", "cpu_s") if field not in data]
        if missing:
            problems.append(f"{path} lacks {', '.join(missing)}")
            continue
        arcs[key] = data
    if problems:
        raise BenchError(f"{len(problems)} of {len(expected)} arcs at {corner} did not pass:\n  " + "\n  ".join(problems))
    return arcs


# Figures

def optional_sum(arcs, field):
    """Sum of a field over arcs, or None when any arc lacks it, so that a partial sum is never shown."""
    values = [arc.get(field) for arc in arcs]
    if any(value is None for value in values):
        return None
    return sum(values)


def cell_figures(cell, arcs):
    points = [arc["points"] for arc in arcs]
    shapes = sorted({shape(arc, cell) for arc in arcs}, key=lambda size: (size[0] * size[1], size))
    retried = optional_sum(arcs, "retried")
    return {
        "cell": cell,
        "arcs": len(arcs),
        "points": sum(points),
        "points_least": min(points),
        "points_mean": sum(points) / len(points),
        "points_most": max(points),
        "shape_smallest": shape_text(shapes[0]),
        "shape_largest": shape_text(shapes[-1]),
        "cpu_s": sum(arc["cpu_s"] for arc in arcs),
        "load_cpu_s": optional_sum(arcs, "load_cpu_s"),
        "blocks": optional_sum(arcs, "blocks"),
        "retried": retried,
        "retried_share": None if retried is None else retried / sum(points),
    }


def figures(arcs, corner, run_cpu_s, wall_s, jobs):
    """Per-cell and corner figures from passed arcs keyed by (cell, arc)."""
    if not arcs:
        raise BenchError(f"no arcs at {corner}")
    by_cell = {}
    for (cell, _), data in sorted(arcs.items()):
        by_cell.setdefault(cell, []).append(data)
    cells = [cell_figures(cell, data) for cell, data in by_cell.items()]
    points = sum(cell["points"] for cell in cells)
    mean = points / len(arcs)
    return {
        "corner": corner,
        "jobs": jobs,
        "cells": cells,
        "arcs": len(arcs),
        "arc_cpu_s": sum(cell["cpu_s"] for cell in cells),
        "run_cpu_s": run_cpu_s,
        "wall_s": wall_s,
        "points_mean": mean,
        "goals": {
            "cpu_minutes": {"measured": run_cpu_s / 60, "goal": CPU_GOAL_MINUTES,
                            "met": run_cpu_s <= CPU_GOAL_MINUTES * 60},
            "points_per_arc": {"measured": mean, "goal": POINTS_GOAL, "met": mean <= POINTS_GOAL},
        },
    }


# Report

def blank(value, text):
    return "-" if value is None else text.format(value)


def short_name(cell):
    return cell.split("__", 1)[-1]


def report(data):
    header = ("cell", "arcs", "points (least, mean, most)", "tables", "arc CPU",
              "load CPU", "simulated", "retried")
    rows = [header]
    for cell in data["cells"]:
        tables = cell["shape_smallest"]
        if cell["shape_largest"] != tables:
            tables += ".." + cell["shape_largest"]
        rows.append((
            short_name(cell["cell"]),
            str(cell["arcs"]),
            f"{cell['points_least']}, {cell['points_mean']:.1f}, {cell['points_most']}",
            tables,
            f"{cell['cpu_s']:.1f} s",
            blank(cell["load_cpu_s"], "{:.1f} s"),
            blank(cell["blocks"], "{}"),
            blank(cell["retried_share"], "{:.1%}"),
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = ["  ".join(text.ljust(width) if column in (0, 3) else text.rjust(width)
                       for column, (text, width) in enumerate(zip(row, widths))).rstrip()
             for row in rows]

    goals = data["goals"]
    cpu = goals["cpu_minutes"]
    points = goals["points_per_arc"]
    lines += [
        "",
        f"{data['corner']}: {data['arcs']} arcs of {len(data['cells'])} cells, make -j {data['jobs']}",
        f"arc CPU        {data['arc_cpu_s']:.1f} s ({data['arc_cpu_s'] / 60:.2f} min)",
        f"whole-run CPU  {data['run_cpu_s']:.1f} s ({cpu['measured']:.2f} min), "
        f"goal at most {cpu['goal']} min: {'met' if cpu['met'] else 'miss'}",
        f"wall           {data['wall_s']:.1f} s",
        f"points per arc {points['measured']:.2f} mean, "
        f"goal at most {points['goal']}: {'met' if points['met'] else 'miss'}",
    ]
    return "\n".join(lines) + "\n"


# Run

def scratch(folder):
    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise BenchError(f"{folder} is not empty, and the benchmark must start from an empty build folder")
    return folder


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_corner(build, corner, jobs):
    """CPU and wall seconds of make building the corner's library in `build`."""
    command = ["make", "--no-print-directory", "-j", str(jobs), f"BUILD={build}", f"{build}/lib/{corner}.lib"]

    # Drop the calling make's flags so that this run gets its own job slots, not the
    # caller's jobserver. Variables set on the caller's command line stay in the environment.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # a cache of its own, so that a shared IVAGE_CACHE serves none of the corner's points
    environment["IVAGE_CACHE"] = str(Path(build) / "cache")

    before = children_cpu()
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment)
    wall = time.monotonic() - start
    cpu = children_cpu() - before
    if result.returncode != 0:
        raise BenchError(f"`{' '.join(command)}` failed with exit code {result.returncode}")
    return cpu, wall


def run(corner, build, jobs):
    # Make matches targets by their text, so the folder goes in absolute and without a trailing slash.
    build = scratch(Path(build).resolve())
    cpu, wall = build_corner(build, corner, jobs)
    data = figures(passed_arcs(build, corner), corner, cpu, wall, jobs)
    write_atomic(build / "bench.json", json.dumps(data, indent=1) + "\n")
    return data


# Comparison

def compare(corner, before, after):
    """CSV text with points and table shape of every arc in both builds."""
    files = {build: arc_files(build, corner) for build in (before, after)}
    alone = [f"{cell} {arc} is only in {build}"
             for build, other in ((before, after), (after, before))
             for cell, arc in sorted(files[build].keys() - files[other].keys())]
    if alone:
        raise BenchError(f"the builds hold different arcs at {corner}:\n  " + "\n  ".join(alone))

    text = io.StringIO()
    text.write(f"# generated by ivage bench {corner} --compare {before} {after}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(("cell", "arc", "points_before", "shape_before", "points_after", "shape_after"))
    for key in sorted(files[before]):
        row = list(key)
        for build in (before, after):
            path = files[build][key]
            data = read_json(path)
            if "points" not in data:
                raise BenchError(f"{path} has no points (status {data.get('status')})")
            row += [data["points"], shape_text(shape(data, path))]
        writer.writerow(row)
    return text.getvalue()


# Table values of two builds

# signoff's bound on a table value, 5% or 2 ps
BOUND_FRACTION = 0.05
BOUND_NS = 0.002

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def largest_change(before, after, name):
    """The point that both grids hold where a table moved most, as a share of signoff's bound on the after value."""
    columns = {load: j for j, load in enumerate(after["index_2"])}
    rows = {slew: i for i, slew in enumerate(after["index_1"])}
    worst = None
    for i, slew in enumerate(before["index_1"]):
        for j, load in enumerate(before["index_2"]):
            if slew not in rows or load not in columns:
                continue
            try:
                old = before["tables"][name][i][j]
                new = after["tables"][name][rows[slew]][columns[load]]
            except (KeyError, IndexError, TypeError):
                raise BenchError(f"{name} does not hold a value at ({slew}, {load}) in both builds") from None
            share = abs(old - new) / max(BOUND_FRACTION * abs(new), BOUND_NS)
            if worst is None or share > worst["share"]:
                worst = {"share": share, "slew": slew, "load": load, "before": old, "after": new}
    if worst is None:
        raise BenchError(f"{name}: the two grids share no point")
    return worst


def changes(corner, before, after):
    """CSV text with the largest change of every table of every arc between two builds, at the points both hold."""
    files = {build: arc_files(build, corner) for build in (before, after)}
    if files[before].keys() != files[after].keys():
        raise BenchError(f"the builds hold different arcs at {corner}")
    text = io.StringIO()
    text.write(f"# generated by ivage bench {corner} --changes {before} {after}; "
               "change is before less after, share is of 5% or 2 ps of the after value\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(("cell", "arc", "table", "slew", "load", "before", "after", "change_pct", "share"))
    for key in sorted(files[before]):
        data = [read_json(files[build][key]) for build in (before, after)]
        for path, arc in zip((files[before][key], files[after][key]), data):
            if arc.get("status") != "pass" or "tables" not in arc:
                raise BenchError(f"{path} has no tables (status {arc.get('status')})")
        for name in TABLES:
            worst = largest_change(*data, name)
            change = 100 * (worst["before"] - worst["after"]) / abs(worst["after"]) if worst["after"] else None
            writer.writerow((*key, name, worst["slew"], worst["load"], f"{worst['before']:.6g}",
                             f"{worst['after']:.6g}", "-" if change is None else f"{change:+.3f}",
                             f"{worst['share']:.4f}"))
    return text.getvalue()


def main(args):
    if args.changes:
        text = changes(args.corner, *args.changes)
        if args.output:
            write_atomic(args.output, text)
        else:
            sys.stdout.write(text)
        return
    if args.compare:
        before, after = args.compare
        text = compare(args.corner, before, after)
        if args.output:
            write_atomic(args.output, text)
        else:
            sys.stdout.write(text)
        return
    jobs = args.jobs or len(os.sched_getaffinity(0))
    data = run(args.corner, args.build, jobs)
    sys.stdout.write(report(data))
    print(f"figures written to {Path(args.build) / 'bench.json'}")
