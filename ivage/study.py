"""Extraction study: each netlist variant on the kit's grid, against the kit's own tables."""
import csv
import json
import re
import statistics
from pathlib import Path

from ivage import char
from ivage import corner as corners
from ivage import states as cell_states
from ivage.errors import IvageError
from ivage.extract import PARASITICS, netlist_path
from ivage.kit import CELLS, REFERENCE_LIB, Kit, build_dir, write_atomic
from ivage.spice import render_deck, run

TABLES = char.TABLES


class StudyError(IvageError):
    pass


def arc_path(variant, cell, arc):
    return build_dir() / "study" / variant / cell / f"{arc}.json"


def study_arc(cell, variant, arc_name):
    """One arc of one netlist variant at tt_025C_1v80, on the kit's grid with no refinement."""
    if variant not in PARASITICS:
        raise StudyError(f"unknown netlist variant {variant!r} (known: {', '.join(PARASITICS)})")
    netlist = netlist_path(cell, variant)
    if not netlist.is_file():
        raise StudyError(f"no netlist {netlist}: run ivage extract {cell} --parasitics {variant}")
    start = char.cpu_seconds()
    result = char.characterise(cell, REFERENCE_LIB, arc_name, refine=False, netlist=netlist,
                               folder=f"study/{variant}")
    result["variant"] = variant
    result["cpu_s"] = round(char.cpu_seconds() - start, 2)
    write_atomic(arc_path(variant, cell, arc_name), json.dumps(result, indent=1))
    return result


# Kit tables

def kit_tables(kit, cell, corner=REFERENCE_LIB):
    """The kit's delay and slew tables of a cell, keyed by output, related pin and sense."""
    from liberty.parser import parse_liberty

    path = kit.liberty(corner)
    if not path.is_file():
        raise StudyError(f"the kit ships no library {path}")
    library = parse_liberty(path.read_text())
    group = library.get_group("cell", kit.full_name(cell))
    if group is None:
        raise StudyError(f"{kit.full_name(cell)} is not in {path}")
    found = {}
    for pin in group.get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            key = (output, str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"'))
            if key in found:
                raise StudyError(f"{cell}: the kit has two timing groups for {' '.join(key)}")
            entry = {}
            for table in TABLES:
                values = timing.get_group(table)
                entry[table] = {
                    "index_1": [float(x) for x in values.get_array("index_1").ravel()],
                    "index_2": [float(x) for x in values.get_array("index_2").ravel()],
                    "values": values.get_array("values").tolist(),
                }
            found[key] = entry
    return found


# Comparison

def relative_errors(ours, theirs, index_1, index_2, kit_table):
    """Signed relative error of every entry, where both tables are on the kit's grid."""
    if [round(x, 9) for x in index_1] != [round(x, 9) for x in kit_table["index_1"]] or \
            [round(x, 9) for x in index_2] != [round(x, 9) for x in kit_table["index_2"]]:
        raise StudyError("the arc's grid is not the kit's grid")
    errors = []
    for row, kit_row in zip(ours, theirs):
        for value, kit_value in zip(row, kit_row):
            if kit_value == 0:
                raise StudyError("a kit entry is zero, so its relative error is undefined")
            errors.append((value - kit_value) / abs(kit_value))
    return errors


def compare(results, kit):
    """Kit median (of absolute errors) and signed median per table over a set of arc results."""
    if not results:
        raise StudyError("no arc results to compare")
    signed = {table: [] for table in TABLES}
    for result in results:
        if result.get("status") != "pass":
            raise StudyError(f"arc {result.get('arc', {}).get('name')} did not pass: {result.get('status')}")
        arc = result["arc"]
        key = (arc["output"], arc["related"], arc["sense"])
        if key not in kit:
            raise StudyError(f"the kit has no table for {' '.join(key)}")
        for table in TABLES:
            signed[table] += relative_errors(result["tables"][table], kit[key][table]["values"],
                                             result["index_1"], result["index_2"], kit[key][table])
    every = [abs(error) for errors in signed.values() for error in errors]
    return {
        "entries": len(every),
        "kit_median_pct": 100 * statistics.median(every),
        "signed_median_pct": {table: 100 * statistics.median(errors) for table, errors in signed.items()},
    }


def load_results(variant, cell):
    states = cell_states.load(cell)
    results = []
    for arc in states["arcs"]:
        path = arc_path(variant, cell, arc["name"])
        if not path.is_file():
            raise StudyError(f"no study result {path}")
        results.append(json.loads(path.read_text()))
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


def main(args):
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
        raise StudyError("give a cell and a variant, or --report, --devices or --reference")
    kit = Kit()
    cell = kit.full_name(args.cell)
    arcs = [args.arc] if args.arc else [arc["name"] for arc in cell_states.load(cell)["arcs"]]
    for arc in arcs:
        study_arc(cell, args.variant, arc)
