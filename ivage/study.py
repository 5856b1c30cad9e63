"""Extraction study: each netlist variant on the kit's grid, against the kit's own tables."""
import csv
import functools
import json
import math
import re
import statistics
from pathlib import Path

from ivage import char
from ivage import corner as corners
from ivage import interp
from ivage import states as cell_states
from ivage.errors import IvageError
from ivage.extract import PARASITICS, netlist_path
from ivage.kit import CELLS, REFERENCE_LIB, Kit, build_dir, write_atomic
from ivage.liberty import commit
from ivage.spice import render_deck, run

TABLES = char.TABLES
DELAY_TABLES = ("cell_rise", "cell_fall")

MODEL_SETS = ("combined", "original")

# the ss and ff misses: each corner, and the kit's libraries at nearby conditions it is held against
CAUSE_CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")
NEARBY = {
    "ss_100C_1v60": ("ss_100C_1v40", "ss_n40C_1v60"),
    "ff_n40C_1v95": ("ff_n40C_1v76", "ff_n40C_1v65", "ff_100C_1v95"),
}

# a reading of the delays near zero, not a bound
NEAR_ZERO_PS = 10.0


class StudyError(IvageError):
    pass


def default_run(corner, models):
    return corner == REFERENCE_LIB and models == "combined"


def arc_path(variant, cell, arc, corner=REFERENCE_LIB, models="combined"):
    if default_run(corner, models):
        return build_dir() / "study" / variant / cell / f"{arc}.json"
    return build_dir() / "study" / variant / corner / models / cell / f"{arc}.json"


def model_file(kit, models, process):
    """The model library of a model set, checked to hold the section of the process."""
    files = {"combined": kit.models, "original": kit.tech / "ngspice" / "sky130.lib.spice"}
    if models not in files:
        raise StudyError(f"unknown model set {models!r} (known: {', '.join(MODEL_SETS)})")
    path = files[models]
    if not path.is_file():
        raise StudyError(f"the {models} model library {path} is missing")
    if not re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(process)}[ \t]*$", path.read_text(errors="replace"), re.M | re.I):
        raise StudyError(f"the {models} model library {path} has no section {process}")
    return path


def study_arc(cell, variant, arc_name, corner=REFERENCE_LIB, models="combined"):
    """One arc of one netlist variant at a fresh operating point, on the kit's grid with no refinement."""
    if variant not in PARASITICS:
        raise StudyError(f"unknown netlist variant {variant!r} (known: {', '.join(PARASITICS)})")
    point = corners.parse(corner)
    if not point.fresh:
        raise StudyError(f"the study runs at a fresh operating point, and {corner} is aged")
    models_path = model_file(Kit(), models, point.process)
    netlist = netlist_path(cell, variant)
    if not netlist.is_file():
        raise StudyError(f"no netlist {netlist}: run ivage extract {cell} --parasitics {variant}")

    # the default keeps the run folders and the result of the study of netlist variants
    default = default_run(point.name, models)
    start = char.cpu_seconds()
    try:
        result = char.characterise(cell, point.name, arc_name, refine=False, netlist=netlist,
                                   folder=f"study/{variant}" if default else f"study/{variant}/{models}",
                                   models=None if default else models_path)
    except char.ArcFailure as error:
        # kept as a failed result, which the report names, as the Liberty writer names a failed arc
        result = {"cell": cell, "corner": point.name, "arc": {"name": arc_name}, "status": "fail",
                  "reason": str(error)}
        print(f"ivage study: {Kit().short_name(cell)} {arc_name} at {point.name} with the {models} models failed: {error}",
              flush=True)
    result["variant"] = variant
    if not default:
        result["models"] = models
        result["model_file"] = str(models_path)
    result["cpu_s"] = round(char.cpu_seconds() - start, 2)
    write_atomic(arc_path(variant, cell, arc_name, point.name, models), json.dumps(result, indent=1))
    return result


# Kit tables

@functools.lru_cache(maxsize=8)
def _parsed(path, stamp):
    from liberty.parser import LibertyParserError, parse_liberty

    try:
        return parse_liberty(Path(path).read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise StudyError(f"the kit library {path} is garbled: {error}") from None


def kit_library(kit, corner):
    """The kit's parsed library at an operating point, read once per process."""
    path = kit.liberty(corner)
    if not path.is_file():
        raise StudyError(f"the kit ships no library {path}")
    status = path.stat()
    return _parsed(str(path), (status.st_mtime_ns, status.st_size))


def kit_units(kit, corner):
    """Time and load units of a kit library, as the library writes them."""
    library = kit_library(kit, corner)
    try:
        time_unit = str(library["time_unit"]).strip('"')
        scale, name = library["capacitive_load_unit"]
        load_unit = (float(scale), str(name).strip('"').lower())
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"the kit library {kit.liberty(corner)} has no readable time_unit and "
                         "capacitive_load_unit") from None
    if time_unit.lower() not in char.UNITS:
        raise StudyError(f"the kit library {kit.liberty(corner)} has an unknown time_unit {time_unit}")
    return time_unit, load_unit


def unit_ps(time_unit):
    """Picoseconds in one unit of library time."""
    return round(char.UNITS[time_unit.lower()] / 1e-12, 6)


def read_table(timing, table, where):
    """One table of a timing group, with its shape and values checked."""
    groups = timing.get_groups(table)
    if len(groups) != 1:
        raise StudyError(f"{where} has {len(groups)} {table} tables, expected 1")
    try:
        index_1 = [float(x) for x in groups[0].get_array("index_1").ravel()]
        index_2 = [float(x) for x in groups[0].get_array("index_2").ravel()]
        values = groups[0].get_array("values").tolist()
    except (AssertionError, AttributeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{where} {table} is garbled: {error}") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise StudyError(f"{where} {table} is garbled: {len(values)} rows for {len(index_1)} slews "
                         f"and {len(index_2)} loads")
    if not all(math.isfinite(value) for row in values for value in row):
        raise StudyError(f"{where} {table} is garbled: a value is not a number")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def kit_tables(kit, cell, corner=REFERENCE_LIB):
    """The kit's delay and slew tables of a cell, keyed by output, related pin and sense."""
    path = kit.liberty(corner)
    library = kit_library(kit, corner)
    groups = library.get_groups("cell", kit.full_name(cell))
    if not groups:
        raise StudyError(f"{kit.full_name(cell)} is not in {path}")
    if len(groups) > 1:
        raise StudyError(f"{path} holds {len(groups)} cells named {kit.full_name(cell)}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            try:
                key = (output, str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"'))
            except KeyError as error:
                raise StudyError(f"{path}: a timing group of {cell} pin {output} is garbled: no {error}") from None
            if key in found:
                raise StudyError(f"{cell}: the kit has two timing groups for {' '.join(key)}")
            where = f"{path} {kit.short_name(cell)} {' '.join(key)}"
            found[key] = {table: read_table(timing, table, where) for table in TABLES}
    return found


# Comparison

def same_axis(axis, other):
    return [round(x, 9) for x in axis] == [round(x, 9) for x in other]


def same_grid(index_1, index_2, kit_table):
    return same_axis(index_1, kit_table["index_1"]) and same_axis(index_2, kit_table["index_2"])


def relative_error(value, kit_value):
    if kit_value == 0:
        raise StudyError("a kit entry is zero, so its relative error is undefined")
    return (value - kit_value) / abs(kit_value)


def relative_errors(ours, theirs, index_1, index_2, kit_table):
    """Signed relative error of every entry, where both tables are on the kit's grid."""
    if not same_grid(index_1, index_2, kit_table):
        raise StudyError("the arc's grid is not the kit's grid")
    return [relative_error(value, kit_value) for row, kit_row in zip(ours, theirs)
            for value, kit_value in zip(row, kit_row)]


def matched(results, kit):
    """Each passed arc result with the kit's timing group of its output, related pin and sense."""
    if not results:
        raise StudyError("no arc results to compare")
    pairs = []
    for result in results:
        if result.get("status") != "pass":
            raise StudyError(f"arc {result.get('arc', {}).get('name')} did not pass: {result.get('status')}")
        arc = result["arc"]
        key = (arc["output"], arc["related"], arc["sense"])
        if key not in kit:
            raise StudyError(f"the kit has no table for {' '.join(key)}")
        pairs.append((result, kit[key]))
    return pairs


def entries(results, kit):
    """(table, ours, kit) for every entry of the arcs, each on the kit's grid."""
    found = []
    for result, group in matched(results, kit):
        for table in TABLES:
            if not same_grid(result["index_1"], result["index_2"], group[table]):
                raise StudyError("the arc's grid is not the kit's grid")
            found += [(table, value, kit_value)
                      for row, kit_row in zip(result["tables"][table], group[table]["values"])
                      for value, kit_value in zip(row, kit_row)]
    return found


def compare(results, kit):
    """Kit median (of absolute errors) and signed median per table over a set of arc results."""
    signed = {table: [] for table in TABLES}
    for table, value, kit_value in entries(results, kit):
        signed[table].append(relative_error(value, kit_value))
    every = [abs(error) for errors in signed.values() for error in errors]
    return {
        "entries": len(every),
        "kit_median_pct": 100 * statistics.median(every),
        "signed_median_pct": {table: 100 * statistics.median(errors) for table, errors in signed.items()},
    }


def near_zero(results, kit, ps_per_unit, cut_ps=NEAR_ZERO_PS):
    """Share of delay entries whose kit value lies under the cut in magnitude, and the median absolute
    error of every other entry: each slew entry and each delay entry at or above the cut."""
    delays = near = 0
    remaining = []
    for table, value, kit_value in entries(results, kit):
        error = abs(relative_error(value, kit_value))
        if table in DELAY_TABLES:
            delays += 1
            if abs(kit_value) * ps_per_unit < cut_ps:
                near += 1
                continue
        remaining.append(error)
    if not delays:
        raise StudyError("no delay entries to read")
    if not remaining:
        raise StudyError(f"every entry lies under {cut_ps:g} ps, so no median remains")
    return {"delays": delays, "near_zero": near, "near_zero_pct": 100 * near / delays,
            "remaining": len(remaining), "remaining_median_pct": 100 * statistics.median(remaining)}


def inside(axis, value):
    return round(axis[0], 9) <= round(value, 9) <= round(axis[-1], 9)


def nearby_compare(results, kit):
    """Kit median of arc results against the kit's tables at another condition.

    A table on the kit's grid is compared entry by entry. Otherwise ours is interpolated bilinearly
    at each kit point inside it, and the kit points outside it are counted and left out.
    """
    errors = []
    counts = {"same_grid": 0, "other_grid": 0, "other_slews": 0, "other_loads": 0, "interpolated": 0,
              "outside": 0}
    for result, group in matched(results, kit):
        index_1, index_2 = result["index_1"], result["index_2"]
        for table in TABLES:
            ours, theirs = result["tables"][table], group[table]
            if same_grid(index_1, index_2, theirs):
                counts["same_grid"] += 1
                errors += relative_errors(ours, theirs["values"], index_1, index_2, theirs)
                continue

            counts["other_grid"] += 1
            counts["other_slews"] += not same_axis(index_1, theirs["index_1"])
            counts["other_loads"] += not same_axis(index_2, theirs["index_2"])
            for slew, row in zip(theirs["index_1"], theirs["values"]):
                for load, kit_value in zip(theirs["index_2"], row):
                    if not (inside(index_1, slew) and inside(index_2, load)):
                        counts["outside"] += 1
                        continue
                    try:
                        value = interp.bilinear(index_1, index_2, ours, slew, load)
                    except ValueError as error:
                        raise StudyError(f"arc {result['arc']['name']} {table}: {error}") from None
                    counts["interpolated"] += 1
                    errors.append(relative_error(value, kit_value))
    if not errors:
        raise StudyError("no kit point lies inside our tables")
    return {"entries": len(errors), "kit_median_pct": 100 * statistics.median(abs(error) for error in errors),
            **counts}


def least(medians):
    """The names of the least median; every name that ties for it."""
    if not medians:
        raise StudyError("no medians to choose from")
    lowest = min(medians.values())
    return [name for name, value in medians.items() if value == lowest]


def load_results(variant, cell, corner=REFERENCE_LIB, models="combined"):
    states = cell_states.load(cell)
    results = []
    for arc in states["arcs"]:
        path = arc_path(variant, cell, arc["name"], corner, models)
        if not path.is_file():
            raise StudyError(f"no study result {path}")
        try:
            result = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise StudyError(f"study result {path} cannot be read: {error}") from None
        if not isinstance(result, dict) or result.get("corner") != corner or \
                result.get("models", "combined") != models:
            raise StudyError(f"study result {path} is not a run at {corner} with the {models} models")
        results.append(result)
    return results


def summary(variant, cell, kit=None):
    kit = kit or Kit()
    results = load_results(variant, cell)
    figures = compare(results, kit_tables(kit, cell))
    figures["cpu_s"] = round(sum(result.get("cpu_s", 0) for result in results), 1)
    figures["arcs"] = len(results)
    return figures


def cell_medians(path):
    """Kit median and signed median per table of every cell in signoff's reference listing."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no reference listing {path}")
    absolute = {}
    signed = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"cell", "table", "own_ps", "kit_ps"} - set(reader.fieldnames or [])
        if missing:
            raise StudyError(f"reference listing {path} lacks the columns {', '.join(sorted(missing))}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise StudyError(f"reference listing {path} line {number} is garbled") from None
            if kit == 0:
                raise StudyError(f"reference listing {path} line {number}: a kit entry is zero")
            error = (own - kit) / abs(kit)
            absolute.setdefault(row["cell"], []).append(abs(error))
            signed.setdefault(row["cell"], {}).setdefault(row["table"], []).append(error)
    if not absolute:
        raise StudyError(f"reference listing {path} holds no entries")
    return {cell: {"entries": len(errors), "kit_median_pct": 100 * statistics.median(errors),
                   "signed_median_pct": {table: 100 * statistics.median(values)
                                         for table, values in signed[cell].items()}}
            for cell, errors in absolute.items()}


# Single devices

DEVICE_CASES = {
    "model's own S/D resistance, no sa or sb": "",
    "nrd=0 nrs=0": "nrd=0 nrs=0",
    "nrd=0 nrs=0 sa=sb=0.265": "nrd=0 nrs=0 sa=0.265 sb=0.265",
    "nrd=0 nrs=0 sa=sb=1.5": "nrd=0 nrs=0 sa=1.5 sb=1.5",
}


def device_currents(cases=DEVICE_CASES, corner_name=REFERENCE_LIB, width=1.0, linear_vds=0.05):
    """Drain current of one w = 1 um PMOS and NMOS per parameter case, linear and saturated."""
    kit = Kit()
    corner = corners.parse(corner_name)
    deck = render_deck("device.sp.j2", models=kit.models, corner=corner, width=width,
                       linear_vds=linear_vds, cases=list(cases.values()))
    records = run(deck, f"study/device/{corner.name}", expect=2 * len(cases))
    currents = {}
    for index, name in enumerate(cases):
        linear, saturated = records[index], records[len(cases) + index]
        if linear["case"] != index or saturated["case"] != index:
            raise StudyError(f"device run printed case {linear['case']} and {saturated['case']} for case {index}")
        currents[name] = {key: abs(value) for key, value in {**linear, **saturated}.items() if key != "case"}
    return currents


def model_sd_resistance(kit, model="sky130_fd_pr__pfet_01v8_hvt", width=1.0, fingers=1):
    """rsh * nrd of one side of a device, from the model file's own expressions."""
    text = (kit.tech / "combined" / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.M)
    if not start:
        raise StudyError(f"no subcircuit {model} in the model file")
    header = text[start.end():start.end() + 2000]
    squares = re.search(r"nrd\s*=\s*\{([\d.]+)/w\}", header)
    sheet = re.search(r"swx_nrds\s*=\s*\{([\d.]+)\*nf/w\+([\d.]+)\}", header)
    if not squares or not sheet:
        raise StudyError(f"cannot read nrd and rsh of {model} from the model file")
    rsh = float(sheet.group(1)) * fingers / width + float(sheet.group(2))
    return rsh * float(squares.group(1)) / width


# Report

VARIANT_ORDER = ("flow", "nrd0", "nodiffr", "uniform", "rc", "c")


def _list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    return lines


def report(cells=CELLS, variants=VARIANT_ORDER):
    """The study's two tables in reStructuredText: kit medians, then signed medians per table."""
    kit = Kit()
    figures = {(variant, cell): summary(variant, cell, kit) for variant in variants for cell in cells}
    names = [kit.short_name(cell) for cell in cells]

    medians = [[f"``{variant}``"] + [f"{figures[(variant, cell)]['kit_median_pct']:.1f}%" for cell in cells]
               for variant in variants]
    signed = []
    for cell, name in zip(cells, names):
        for variant in variants:
            values = figures[(variant, cell)]["signed_median_pct"]
            signed.append([name, f"``{variant}``"] + [f"{values[table]:+.1f}%" for table in TABLES])
    cpu = sum(entry["cpu_s"] for entry in figures.values())

    lines = _list_table(["Netlist"] + names, medians)
    lines += ["", *_list_table(["Cell", "Netlist", *TABLES], signed)]
    lines += ["", f"{sum(entry['arcs'] for entry in figures.values())} arcs, {cpu / 3600:.1f} CPU hours"]
    return lines


# Cause of the ss and ff misses

def cause_figures(cells=CELLS, kit=None, variant="rc"):
    """Each cell's figures at the corners of the misses with both model sets, and those of its combined-model
    tables against the kit's libraries at nearby conditions."""
    kit = kit or Kit()
    own = {}
    nearby = {}
    for corner in CAUSE_CORNERS:
        units = kit_units(kit, corner)
        for other in NEARBY[corner]:
            if kit_units(kit, other) != units:
                raise StudyError(f"the kit library at {other} has units {kit_units(kit, other)}, "
                                 f"and the one at {corner} {units}")
        for cell in cells:
            tables = kit_tables(kit, cell, corner)
            for models in MODEL_SETS:
                results = load_results(variant, cell, corner, models)
                failed = [result for result in results if result.get("status") == "fail"]
                if failed:
                    own[(corner, models, cell)] = {"failed": [result["arc"]["name"] for result in failed],
                                                   "reason": failed[0].get("reason", "no reason given"),
                                                   "arcs": len(results),
                                                   "cpu_s": sum(result.get("cpu_s", 0) for result in results)}
                    if models == "combined":
                        for other in NEARBY[corner]:
                            nearby[(corner, other, cell)] = {"failed": own[(corner, models, cell)]["failed"]}
                    continue
                own[(corner, models, cell)] = {**compare(results, tables),
                                               "near_zero": near_zero(results, tables, unit_ps(units[0])),
                                               "arcs": len(results),
                                               "cpu_s": sum(result["cpu_s"] for result in results)}
                if models == "combined":
                    for other in NEARBY[corner]:
                        nearby[(corner, other, cell)] = nearby_compare(results, kit_tables(kit, cell, other))
    return own, nearby


def failures(own):
    """One line for each cell, corner and model set whose arcs failed, with the first reason."""
    return [f"{cell} at {corner} with the {models} models: {len(entry['failed'])} of {entry['arcs']} arcs failed "
            f"({', '.join(entry['failed'])}), first: {entry['reason']}"
            for (corner, models, cell), entry in own.items() if "failed" in entry]


def _figure(entry, text):
    return f"fails ({len(entry['failed'])} arcs)" if "failed" in entry else text(entry)


def corners_report(cells=CELLS, kit=None, variant="rc"):
    """The four readings of the study of the ss and ff misses as reStructuredText list-tables, and the
    runs that failed. A cell whose arcs failed in a run has no figure of that run, and says so."""
    kit = kit or Kit()
    own, nearby = cause_figures(cells, kit, variant)
    names = {cell: kit.short_name(cell) for cell in cells}
    runs = [(corner, models) for corner in CAUSE_CORNERS for models in MODEL_SETS]

    # kit medians
    lines = [f"Kit median against the kit's library at the same operating point ({variant} netlists, kit grid):", ""]
    lines += _list_table(["Cell"] + [f"{corner} ``{models}``" for corner, models in runs],
                         [[names[cell]] + [_figure(own[(corner, models, cell)], lambda e: f"{e['kit_median_pct']:.1f}%")
                                           for corner, models in runs] for cell in cells])

    # signed medians
    rows = []
    for cell in cells:
        for corner, models in runs:
            entry = own[(corner, models, cell)]
            rows.append([names[cell], corner, f"``{models}``"]
                        + [_figure(entry, lambda e, table=table: f"{e['signed_median_pct'][table]:+.1f}%")
                           for table in TABLES])
    lines += ["", "Signed median of (ours - kit) / abs(kit) per table:", "", *_list_table(
        ["Cell", "Corner", "Models", *TABLES], rows)]

    # delays near zero
    rows = []
    for cell in cells:
        for corner in CAUSE_CORNERS:
            share = _figure(own[(corner, "combined", cell)], lambda e: f"{e['near_zero']['near_zero_pct']:.1f}% "
                            f"({e['near_zero']['near_zero']} of {e['near_zero']['delays']})")
            rows.append([names[cell], corner, share]
                        + [_figure(own[(corner, models, cell)],
                                   lambda e: f"{e['near_zero']['remaining_median_pct']:.1f}%")
                           for models in MODEL_SETS])
    lines += ["", f"Share of kit delays under {NEAR_ZERO_PS:g} ps in magnitude, and the median absolute error of "
              f"every other entry (a reading, not a bound):", "", *_list_table(
                  ["Cell", "Corner", f"Kit delays under {NEAR_ZERO_PS:g} ps"]
                  + [f"Median of the rest, ``{models}``" for models in MODEL_SETS], rows)]

    # nearby conditions
    for corner in CAUSE_CORNERS:
        rows = []
        for cell in cells:
            if "failed" in own[(corner, "combined", cell)]:
                rows.append([names[cell]] + [_figure(own[(corner, "combined", cell)], str)] * (len(NEARBY[corner]) + 2))
                continue
            medians = {corner: own[(corner, "combined", cell)]["kit_median_pct"]}
            medians.update({other: nearby[(corner, other, cell)]["kit_median_pct"] for other in NEARBY[corner]})
            rows.append([names[cell]] + [f"{value:.1f}%" for value in medians.values()]
                        + [" and ".join(least(medians))])
        lines += ["", f"Our ``combined`` tables at {corner} against the kit's libraries at {corner} and nearby "
                  "conditions, kit median:", "", *_list_table(
                      ["Cell", corner, *NEARBY[corner], "Least"], rows)]
        lines.append("")
        for other in NEARBY[corner]:
            compared = [nearby[(corner, other, cell)] for cell in cells if "failed" not in nearby[(corner, other, cell)]]
            counts = {key: sum(entry[key] for entry in compared)
                      for key in ("same_grid", "other_grid", "other_slews", "other_loads", "interpolated",
                                  "outside")}
            text = f"- {other}: {counts['same_grid']} tables on the grid of ours, compared entry by entry, " \
                   f"and {counts['other_grid']} on another grid"
            if counts["other_grid"]:
                text += (f" (slews differ in {counts['other_slews']}, loads in {counts['other_loads']}). "
                         f"Ours are interpolated bilinearly at the {counts['interpolated']} kit points inside them, "
                         f"and {counts['outside']} kit points outside them are left out.")
            else:
                text += "."
            lines.append(text)

    failed = failures(own)
    if failed:
        lines += ["", "Runs whose arcs failed, which have no figure above:", ""]
        lines += [f"- {line}" for line in failed]
    arcs = sum(entry["arcs"] for entry in own.values())
    cpu = sum(entry["cpu_s"] for entry in own.values())
    lines += ["", f"{arcs} arcs, {cpu / 3600:.1f} CPU hours"]
    return lines, failed


def main(args):
    if args.corners_report:
        lines, failed = corners_report()
        for line in lines:
            print(line)
        text = "\n".join([f".. Generated by ivage study --corners-report at commit {commit()}", "", *lines])
        write_atomic(build_dir() / "study" / "corners.rst", text + "\n")
        if failed:
            raise StudyError(f"{len(failed)} runs of the study have failed arcs and no figure: " + "; ".join(failed))
        return
    if args.report:
        for line in report():
            print(line)
        return
    if args.reference:
        for cell, figures in cell_medians(args.reference).items():
            signed = figures["signed_median_pct"]
            print(f"{cell} entries={figures['entries']} median={figures['kit_median_pct']:.2f} "
                  + " ".join(f"{table}={signed[table]:+.1f}" for table in TABLES if table in signed))
        return
    if args.devices:
        kit = Kit()
        print(f"rsh * 0.14 / w of a w = 1 um PMOS: {model_sd_resistance(kit):.1f} ohm a side")
        for name, record in device_currents().items():
            print(f"{name}: " + " ".join(f"{key}={value:.5g}" for key, value in record.items()))
        return
    if not args.cell or not args.variant:
        raise StudyError("give a cell and a variant, or --report, --corners-report, --devices or --reference")
    kit = Kit()
    cell = kit.full_name(args.cell)
    arcs = [args.arc] if args.arc else [arc["name"] for arc in cell_states.load(cell)["arcs"]]
    for arc in arcs:
        study_arc(cell, args.variant, arc, args.corner, args.models)
