"""Derate report: cell-delay increments of aged corners over their fresh partners."""
import csv
import io
import json
import math
import re
import statistics
from collections import defaultdict

from ivage import corner as corners
from ivage import states as cell_states
from ivage.draw import library_path, read_library, read_table, timing_group
from ivage.errors import IvageError
from ivage.interp import bilinear
from ivage.kit import build_dir, write_atomic
from ivage.liberty import commit
from ivage.render import render
from ivage.stress import COLUMNS as STRESS_COLUMNS
from ivage.stress import report_path as stress_path

# a ratio of aged to fresh delay is formed only where the fresh delay is at least this, in ps,
# because the fresh fall delay of several cells crosses zero at large slews and small loads
RATIO_FLOOR_PS = 20.0
DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
PLOT_YEARS = 10.0

SUMMARY_COLUMNS = ("corner", "extrapolated", "fresh_corner", "years", "profile", "cell", "arc", "output",
                   "related", "when", "edge", "points", "smallest_ps", "smallest_slew", "smallest_load",
                   "median_ps", "largest_ps", "largest_slew", "largest_load", "ratio_points", "ratio_smallest",
                   "ratio_median", "ratio_largest", "late_worst_profile", "early_worst_profile",
                   "profiles_compared")
POINT_COLUMNS = ("corner", "extrapolated", "cell", "arc", "edge", "slew", "load", "fresh_ps", "aged_ps",
                 "increment_ps", "ratio")
DEVICE_COLUMNS = ("corner", "extrapolated", "cell", "device", "gate", "duty", "dvth_mv")
TEMPERATURE_COLUMNS = ("process", "vdd", "years", "profile", "cell", "temp", "corner", "extrapolated",
                       "largest_rise_ps", "largest_rise_arc", "smallest_fall_ps", "smallest_fall_arc")
REVERSAL_COLUMNS = ("process", "vdd", "years", "profile", "cell", "arc", "colder", "hotter",
                    "colder_rise_ps", "hotter_rise_ps")


class DerateError(IvageError):
    pass


def reports_dir():
    return build_dir() / "reports"


def yes_no(flag):
    return "yes" if flag else "no"


# Reading

def left_out(corner_name):
    """Cells that the merge left out of the corner's library, from the list it writes beside it."""
    path = library_path(corner_name).with_suffix(".left_out.json")
    if not path.is_file():
        raise DerateError(f"no list of left-out cells {path}; write the library with ivage merge first")
    try:
        names = json.loads(path.read_text())
    except ValueError as error:
        raise DerateError(f"cannot read {path}: {error}") from None
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise DerateError(f"{path} is not a list of cell names")
    return names


def delay_tables(library, cell, arc):
    where = f"{library['path']}: {cell} arc {arc['name']}"
    group = timing_group(library["path"], cell, library["cells"][cell], arc)
    return {edge: read_table(group, name, where) for edge, name in DELAY_TABLES.items()}


def read_devices(corner_name, cell):
    """Each PMOS's duty and dVth from the Stress stage's file."""
    path = stress_path(cell, corner_name)
    if not path.is_file():
        raise DerateError(f"no stress file {path} for {cell} at {corner_name}")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or tuple(rows[0]) != STRESS_COLUMNS:
        raise DerateError(f"{path} does not start with the header {','.join(STRESS_COLUMNS)}")
    devices = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(STRESS_COLUMNS):
            raise DerateError(f"{path} line {number} has {len(row)} fields, expected {len(STRESS_COLUMNS)}")
        fields = dict(zip(STRESS_COLUMNS, row))
        try:
            duty, dvth = float(fields["duty"]), float(fields["dvth_v"])
        except ValueError:
            raise DerateError(f"{path} line {number}: duty {fields['duty']!r} or dvth_v {fields['dvth_v']!r} "
                              f"is not a number") from None
        if not 0 <= duty <= 1 or dvth < 0:
            raise DerateError(f"{path} line {number}: duty {duty:g} outside 0 to 1 or dVth {dvth:g} V negative")
        devices.append({"device": fields["device"], "gate": fields["gate"], "duty": duty, "dvth_mv": dvth * 1e3})
    if not devices:
        raise DerateError(f"{path} lists no PMOS")
    return devices


# Figures

def increments(fresh, aged, scale_ps, where):
    """One row per point of the fresh table. An aged arc starts from its partner's final grid, so
    every fresh point is an aged one and each increment is the difference of two simulations; the
    rows that aged refinement adds take no part."""
    rows_at = {slew: i for i, slew in enumerate(aged["index_1"])}
    columns_at = {load: j for j, load in enumerate(aged["index_2"])}
    missing = [f"slew {slew:g}" for slew in fresh["index_1"] if slew not in rows_at] + \
              [f"load {load:g}" for load in fresh["index_2"] if load not in columns_at]
    if missing:
        raise DerateError(f"{where}: the aged table lacks the fresh grid's {', '.join(missing)}; "
                          f"an aged arc must start from its fresh partner's grid")
    points = []
    for i, slew in enumerate(fresh["index_1"]):
        for j, load in enumerate(fresh["index_2"]):
            before = fresh["values"][i][j] * scale_ps
            after = aged["values"][rows_at[slew]][columns_at[load]] * scale_ps
            points.append({"slew": slew, "load": load, "fresh_ps": before, "aged_ps": after,
                           "increment_ps": after - before, "ratio": ratio(before, after)})
    return points


def ratio(fresh_ps, aged_ps):
    return aged_ps / fresh_ps if fresh_ps >= RATIO_FLOOR_PS else None


def summary(points):
    if not points:
        raise DerateError("no points to summarise")
    smallest = min(points, key=lambda point: point["increment_ps"])
    largest = max(points, key=lambda point: point["increment_ps"])
    ratios = [point["ratio"] for point in points if point["ratio"] is not None]
    return {
        "points": len(points),
        "smallest_ps": smallest["increment_ps"], "smallest_slew": smallest["slew"], "smallest_load": smallest["load"],
        "median_ps": statistics.median(point["increment_ps"] for point in points),
        "largest_ps": largest["increment_ps"], "largest_slew": largest["slew"], "largest_load": largest["load"],
        "ratio_points": len(ratios),
        "ratio_smallest": min(ratios) if ratios else None,
        "ratio_median": statistics.median(ratios) if ratios else None,
        "ratio_largest": max(ratios) if ratios else None,
    }


def extreme_profiles(values, greatest):
    """Profiles whose value is the greatest (or least); more than one on a tie."""
    if not values:
        raise DerateError("no profile to compare")
    pick = max if greatest else min
    best = pick(values.values())
    return sorted(profile for profile, value in values.items() if value == best)


def worst_profiles(rows):
    """Name, in place, the late (largest increment) and early (smallest increment) worst profile of
    each arc and edge where more than one profile of the same years and operating point holds it."""
    groups = defaultdict(dict)
    for row in rows:
        groups[(row["fresh_corner"], row["years"], row["cell"], row["arc"], row["edge"])][row["profile"]] = row
    for group in groups.values():
        for row in group.values():
            row["profiles_compared"] = " ".join(sorted(group))
            if len(group) < 2:
                row["late_worst_profile"] = row["early_worst_profile"] = ""
                continue
            row["late_worst_profile"] = " ".join(
                extreme_profiles({profile: other["largest_ps"] for profile, other in group.items()}, True))
            row["early_worst_profile"] = " ".join(
                extreme_profiles({profile: other["smallest_ps"] for profile, other in group.items()}, False))


def temperature_series(summaries):
    """Aged corners that share process, voltage, years and profile and differ in temperature, two
    or more of them: for each, each cell's largest rise increment and smallest fall increment over
    its arcs at every temperature (`rows`), and each arc whose largest rise increment does not grow
    from one temperature to the next hotter one that holds the arc (`reversals`). A reversal is a
    finding: the stress model's shift grows with temperature (Arrhenius), so an arc's largest rise
    increment should too."""
    groups = defaultdict(lambda: defaultdict(list))
    for row in summaries:
        corner = corners.parse(row["corner"])
        groups[(corner.process, corner.vdd, corner.years, corner.profile)][corner.temp].append(row)
    rows, reversals = [], []
    for (process, vdd, years, profile), by_temp in sorted(groups.items()):
        if len(by_temp) < 2:
            continue
        key = {"process": process, "vdd": vdd, "years": years, "profile": profile}
        # (cell, arc) -> [(temp, largest rise increment)], coldest first
        rise_series = defaultdict(list)
        for temp in sorted(by_temp):
            by_cell = defaultdict(lambda: {"rise": [], "fall": []})
            for row in by_temp[temp]:
                by_cell[row["cell"]][row["edge"]].append(row)
            for cell, edges in by_cell.items():
                top = max(edges["rise"], key=lambda row: row["largest_ps"])
                low = min(edges["fall"], key=lambda row: row["smallest_ps"])
                rows.append({**key, "cell": cell, "temp": temp, "corner": top["corner"],
                             "extrapolated": top["extrapolated"],
                             "largest_rise_ps": top["largest_ps"], "largest_rise_arc": top["arc"],
                             "smallest_fall_ps": low["smallest_ps"], "smallest_fall_arc": low["arc"]})
                for row in edges["rise"]:
                    rise_series[(cell, row["arc"])].append((temp, row["largest_ps"]))
        for (cell, arc), series in rise_series.items():
            for (colder, before), (hotter, after) in zip(series, series[1:]):
                if not after > before:
                    reversals.append({**key, "cell": cell, "arc": arc, "colder": colder, "hotter": hotter,
                                      "colder_rise_ps": before, "hotter_rise_ps": after})
    return rows, reversals


def corner_pair(name):
    corner = corners.parse(name)
    if corner.fresh:
        raise DerateError(f"{name} is a fresh corner; the derate report takes aged corners")
    return corner, corner.fresh_partner


def derate(names):
    """Summary rows, point rows and device rows of every aged corner named."""
    if not names:
        raise DerateError("no aged corner given")
    if len(set(names)) != len(names):
        raise DerateError(f"a corner is named twice: {' '.join(names)}")
    summaries, points, devices, corners_read, arc_tables = [], [], [], [], []
    units = None
    for name in names:
        corner, partner = corner_pair(name)
        aged = read_library(library_path(corner.name))
        fresh = read_library(library_path(partner.name))
        for library in (aged, fresh):
            found = (library["time_unit"], library["cap_unit"])
            if units is None:
                units = found
            elif found != units:
                raise DerateError(f"{library['path']} states time and load in {found}, the first library in {units}")
        if aged["time"] != fresh["time"]:
            raise DerateError(f"{aged['path']} and {fresh['path']} differ in time unit")
        scale_ps = aged["time"] * 1e12
        out_aged = left_out(corner.name)
        out_fresh = left_out(partner.name)
        extrapolated = yes_no(corner.extrapolated)
        cells = [cell for cell in aged["cells"]]
        if not cells:
            raise DerateError(f"{aged['path']} holds no cell")
        lacking = [cell for cell in fresh["cells"] if cell not in aged["cells"] and cell not in out_aged]
        if lacking:
            raise DerateError(f"{aged['path']} holds neither {', '.join(lacking)} of {fresh['path']} "
                              f"nor lists it as left out")
        for cell in cells:
            if cell not in fresh["cells"]:
                raise DerateError(f"{fresh['path']} has no cell {cell}, which {aged['path']} holds")
            states = cell_states.load(cell)
            if not states["arcs"]:
                raise DerateError(f"{cell} has no arcs in its states")
            for device in read_devices(corner.name, cell):
                devices.append({"corner": corner.name, "extrapolated": extrapolated, "cell": cell, **device})
            for arc in states["arcs"]:
                where = f"{cell} arc {arc['name']} at {corner.name}"
                fresh_tables = delay_tables(fresh, cell, arc)
                aged_tables = delay_tables(aged, cell, arc)
                arc_tables.append({"corner": corner.name, "cell": cell, "arc": arc["name"], "sense": arc["sense"],
                                   "fresh": fresh_tables, "aged": aged_tables, "scale_ps": scale_ps})
                for edge in DELAY_TABLES:
                    found = increments(fresh_tables[edge], aged_tables[edge], scale_ps, f"{where}, {edge}")
                    for point in found:
                        points.append({"corner": corner.name, "extrapolated": extrapolated, "cell": cell,
                                       "arc": arc["name"], "edge": edge, **point})
                    summaries.append({"corner": corner.name, "extrapolated": extrapolated,
                                      "fresh_corner": partner.name, "years": corner.years, "profile": corner.profile,
                                      "cell": cell, "arc": arc["name"], "output": arc["output"],
                                      "related": arc["related"],
                                      "when": arc.get("when") or "", "edge": edge, **summary(found)})
        corners_read.append({"corner": corner, "partner": partner, "aged": aged, "fresh": fresh,
                             "left_out": out_aged, "left_out_fresh": out_fresh, "banners": (
                                 banner(aged["path"]), banner(fresh["path"]))})
    worst_profiles(summaries)
    temperature, reversals = temperature_series(summaries)
    derates = []
    for item in corners_read:
        derates += corner_factors(item["corner"].name, list(item["fresh"]["cells"]),
                                  [tables for tables in arc_tables if tables["corner"] == item["corner"].name])
    return {"summaries": summaries, "points": points, "devices": devices, "corners": corners_read,
            "units": units, "temperature": temperature, "reversals": reversals, "factors": derates}


# Derate factors for OpenSTA

# OpenSTA's set_timing_derate -rise and -fall pick a cell's arc by its from edge, the related pin's
# (Search::timingDerate takes arc->fromEdge() for cell delays), so a factor belongs to the related
# pin's edge and bounds the output edge that each arc's sense gives.
BOUNDS = ("late", "early")
FACTOR_DIGITS = 6
# A margin that is negative by less than this, in ps, is the rounding of the sum that forms it: a fresh
# delay interpolated between grid points and the aged one simulated there can be equal, and the written
# tables hold a millionth of a ns (1e-3 ps) at best.
ROUNDING_PS = 1e-9
# OpenSTA 3.1 warns on a derate factor greater than this (Warning 469, "derating factor greater than 2.0")
OPENSTA_LARGEST_FACTOR = 2.0
FACTOR_COLUMNS = ("corner", "cell", "related_edge", "bound", "status", "factor", "ratio", "arc", "table", "slew",
                  "load", "fresh_ps", "aged_ps", "ratio_points", "median_ratio", "points_tested", "worst_arc",
                  "worst_table", "worst_slew", "worst_load", "worst_fresh_ps", "worst_aged_ps", "worst_margin_ps",
                  "below_floor_points", "below_floor_margin_ps", "reason")


def output_edge(related_edge, sense):
    """The output edge that a related pin's edge drives through an arc of this sense."""
    if sense == "positive_unate":
        return related_edge
    if sense == "negative_unate":
        return "fall" if related_edge == "rise" else "rise"
    raise DerateError(f"timing sense {sense!r} is neither positive_unate nor negative_unate")


def written(ratio_value, bound):
    """The factor as the Tcl writes it: the late one rounded up and the early one down, so the rounding
    never moves a factor past the point that sets it."""
    scale = 10 ** FACTOR_DIGITS
    if bound == "late":
        return math.ceil(ratio_value * scale - 1e-9) / scale
    return math.floor(ratio_value * scale + 1e-9) / scale


def margin(factor, fresh_ps, aged_ps, bound):
    """How far the derated fresh delay lies on the safe side of the aged one, in ps: a late factor
    must not make a delay faster than aged, an early one not slower."""
    derated = factor * fresh_ps
    return derated - aged_ps if bound == "late" else aged_ps - derated


def edge_points(tables, related_edge):
    """Every point of the aged tables that a related pin's edge drives, with the fresh delay at the
    same slew and load: from the fresh table at its own grid points, by bilinear interpolation as
    OpenSTA reads it at the points that the aged refinement added."""
    points = []
    for item in tables:
        edge = output_edge(related_edge, item["sense"])
        table = DELAY_TABLES[edge]
        fresh, aged, scale = item["fresh"][edge], item["aged"][edge], item["scale_ps"]
        fresh_rows = {slew: i for i, slew in enumerate(fresh["index_1"])}
        fresh_columns = {load: j for j, load in enumerate(fresh["index_2"])}
        for i, slew in enumerate(aged["index_1"]):
            for j, load in enumerate(aged["index_2"]):
                on_grid = slew in fresh_rows and load in fresh_columns
                if on_grid:
                    before = fresh["values"][fresh_rows[slew]][fresh_columns[load]] * scale
                else:
                    before = bilinear(fresh["index_1"], fresh["index_2"], fresh["values"], slew, load) * scale
                points.append({"arc": item["arc"], "table": table, "slew": slew, "load": load,
                               "fresh_ps": before, "aged_ps": aged["values"][i][j] * scale, "fresh_grid": on_grid})
    return points


def pick(points, bound):
    """The point that sets a factor: the largest ratio for late, the smallest for early, over points of
    the fresh grid whose fresh delay is at least the floor; the first in table order on a tie."""
    qualifying = [point for point in points if point["fresh_grid"] and ratio(point["fresh_ps"], point["aged_ps"])
                  is not None]
    if not qualifying:
        return None, []
    ratios = [point["aged_ps"] / point["fresh_ps"] for point in qualifying]
    best = max(ratios) if bound == "late" else min(ratios)
    return qualifying[ratios.index(best)], ratios


def edge_factor(corner, cell, related_edge, bound, points):
    """One factor of one cell and related edge, tested at every point; status "bounds" or "refused"."""
    row = {"corner": corner, "cell": cell, "related_edge": related_edge, "bound": bound, "factor": None,
           "ratio": None, "arc": "", "table": "", "slew": None, "load": None, "fresh_ps": None, "aged_ps": None,
           "median_ratio": None, "points_tested": len(points), "worst_arc": "", "worst_table": "",
           "worst_slew": None, "worst_load": None, "worst_fresh_ps": None, "worst_aged_ps": None,
           "worst_margin_ps": None, "below_floor_points": None, "below_floor_margin_ps": None, "reason": ""}
    if not points:
        raise DerateError(f"{cell} at {corner}: no arc is driven by a {related_edge} edge")
    chosen, ratios = pick(points, bound)
    row["ratio_points"] = len(ratios)
    if chosen is None:
        row.update(status="refused", reason=f"no point with a fresh delay of at least {RATIO_FLOOR_PS:g} ps")
        return row
    value = chosen["aged_ps"] / chosen["fresh_ps"]
    factor = written(value, bound)
    row.update(factor=factor, ratio=value, arc=chosen["arc"], table=chosen["table"], slew=chosen["slew"],
               load=chosen["load"], fresh_ps=chosen["fresh_ps"], aged_ps=chosen["aged_ps"],
               median_ratio=statistics.median(ratios))
    worst = min(points, key=lambda point: margin(factor, point["fresh_ps"], point["aged_ps"], bound))
    least = margin(factor, worst["fresh_ps"], worst["aged_ps"], bound)
    below = [margin(factor, point["fresh_ps"], point["aged_ps"], bound) for point in points
             if point["fresh_ps"] < RATIO_FLOOR_PS]
    row.update(worst_arc=worst["arc"], worst_table=worst["table"], worst_slew=worst["slew"],
               worst_load=worst["load"], worst_fresh_ps=worst["fresh_ps"], worst_aged_ps=worst["aged_ps"],
               worst_margin_ps=least, below_floor_points=len(below), below_floor_margin_ps=min(below) if below else None)
    if factor > OPENSTA_LARGEST_FACTOR:
        row.update(status="refused", reason=(
            f"{factor:.{FACTOR_DIGITS}f} at {chosen['arc']} {chosen['table']}, slew {chosen['slew']:g}, load "
            f"{chosen['load']:g}, is greater than {OPENSTA_LARGEST_FACTOR:g}, where OpenSTA warns (Warning 469) and "
            f"the Tcl would not read cleanly"))
    elif factor <= 0:
        row.update(status="refused", reason=(
            f"the {'largest' if bound == 'late' else 'smallest'} ratio from {RATIO_FLOOR_PS:g} ps up, "
            f"{value:.6f} at {chosen['arc']} {chosen['table']}, slew {chosen['slew']:g}, load {chosen['load']:g}, is "
            f"not positive, and a derate factor must be"))
    elif least < -ROUNDING_PS:
        side = "faster" if bound == "late" else "slower"
        row.update(status="refused", reason=(
            f"{factor:.{FACTOR_DIGITS}f} x {worst['fresh_ps']:.3f} ps = {factor * worst['fresh_ps']:.3f} ps is "
            f"{side} than the aged {worst['aged_ps']:.3f} ps at {worst['arc']} {worst['table']}, slew "
            f"{worst['slew']:g}, load {worst['load']:g}"))
    else:
        row["status"] = "bounds"
    return row


def corner_factors(corner, fresh_cells, tables):
    """Late and early factors of each cell of the fresh library and each related edge. A cell of the
    fresh library that the aged one lacks has no factor."""
    rows = []
    for cell in fresh_cells:
        found = [item for item in tables if item["cell"] == cell]
        for related_edge in ("rise", "fall"):
            if not found:
                for bound in BOUNDS:
                    rows.append({**{column: None for column in FACTOR_COLUMNS}, "corner": corner, "cell": cell,
                                 "related_edge": related_edge, "bound": bound, "status": "refused",
                                 "reason": f"the aged library at {corner} does not hold it"})
                continue
            points = edge_points(found, related_edge)
            for bound in BOUNDS:
                rows.append(edge_factor(corner, cell, related_edge, bound, points))
    return rows


def refused_cells(rows):
    """Cells with a factor that bounds not every point, each with its reasons."""
    refused = defaultdict(list)
    for row in rows:
        if row["status"] == "refused":
            refused[row["cell"]].append(f"{row['bound']} factor for a {row['related_edge']} edge of the related pin: "
                                        f"{row['reason']}")
    return refused


def tcl_path(corner):
    return build_dir() / "sta" / f"derate_{corner}.tcl"


def tcl_word(text):
    """A Tcl word in double quotes, with Tcl's special characters escaped."""
    return '"' + re.sub(r'([\\$\[\]"{}])', r"\\\1", text) + '"'


def tcl_text(corner, fresh_library, rows, command, generated):
    refused = refused_cells(rows)
    factors = [row for row in rows if row["status"] == "bounds" and row["cell"] not in refused]
    return render("derate.tcl.j2", corner=corner, fresh_library=fresh_library, command=command,
                  generated=generated, floor=f"{RATIO_FLOOR_PS:g}", digits=FACTOR_DIGITS,
                  refused=[{"cell": cell, "message": tcl_word(
                      f"ivage derate {corner}: no factor bounds {cell}, which the design uses: "
                      + "; ".join(reasons) + f". Time it with the library of {corner}.")}
                      for cell, reasons in refused.items()],
                  factors=[{**row, "factor_text": f"{row['factor']:.{FACTOR_DIGITS}f}",
                            "median_text": f"{row['median_ratio']:.4f}",
                            "margin_text": f"{row['worst_margin_ps']:.3f}",
                            "below_floor_text": (f"{row['below_floor_margin_ps']:.3f} ps over the {row['below_floor_points']} "
                                                 f"point{'s' if row['below_floor_points'] > 1 else ''} below "
                                                 f"{RATIO_FLOOR_PS:g} ps" if row["below_floor_points"]
                                                 else f"no point below {RATIO_FLOOR_PS:g} ps")}
                           for row in factors])


def banner(path):
    first = path.read_text().split("\n", 1)[0].strip()
    if not (first.startswith("/*") and first.endswith("*/")):
        raise DerateError(f"{path} does not open with its generator's comment")
    return first[2:-2].strip()


# Output

def field(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def csv_text(rows, columns, banner_line):
    buffer = io.StringIO()
    buffer.write(f"# {banner_line}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([field(row[column]) for column in columns])
    return buffer.getvalue()


def per_cell_edge(summaries, points, corner):
    """Smallest, median and largest increment over all arcs of each cell and edge at one corner."""
    lines = []
    cells = list(dict.fromkeys(row["cell"] for row in summaries if row["corner"] == corner))
    for cell in cells:
        for edge in DELAY_TABLES:
            found = [point for point in points if point["corner"] == corner and point["cell"] == cell
                     and point["edge"] == edge]
            arcs = {point["arc"] for point in found}
            figures = summary(found)
            lines.append({"cell": cell, "edge": edge, "arcs": len(arcs), **figures})
    return lines


def unit_label(unit):
    """ns, ps, pF or fF for the libraries' 1ns, 1ps, 1pf and 1ff."""
    text = unit[1:] if unit.startswith("1") and not unit[1:2].isdigit() and unit[1:2] != "." else unit
    return {"pf": "pF", "ff": "fF"}.get(text.lower(), text)


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def markdown(data, command, generated):
    lines = [f"Generated by `{command}` at commit {generated}; the figures below are that run's.", "",
             "# Derate report", "",
             f"Increment: aged minus fresh cell delay in ps, at every point of the fresh table (slew in "
             f"{unit_label(data['units'][0])}, load in {unit_label(data['units'][1])}). Ratio: aged over fresh "
             f"delay, only where the fresh delay is at least {RATIO_FLOOR_PS:g} ps. Rise and fall are the output's "
             f"edges. A corner whose temperature lies outside -40 to 125 C is marked extrapolated.", ""]
    for item in data["corners"]:
        corner = item["corner"]
        mark = " (extrapolated: outside -40 to 125 C)" if corner.extrapolated else ""
        lines += [f"## {corner.name} against {item['partner'].name}{mark}", "",
                  f"Libraries: {item['banners'][0]}; {item['banners'][1]}.", ""]
        if item["left_out"]:
            lines += [f"Left out of the aged library: {', '.join(short(cell) for cell in item['left_out'])}.", ""]
        lines += ["| Cell | Edge | Arcs | Points | Smallest | Median | Largest | Ratio least | Ratio most "
                  "| dVth least to largest, mV | Extrapolated |",
                  "|---|---|---:|---:|---:|---:|---:|---:|---:|---|---|"]
        shifts = defaultdict(list)
        for device in data["devices"]:
            if device["corner"] == corner.name:
                shifts[device["cell"]].append(device["dvth_mv"])
        for row in per_cell_edge(data["summaries"], data["points"], corner.name):
            dvth = shifts[row["cell"]]
            lines.append(f"| {short(row['cell'])} | {row['edge']} | {row['arcs']} | {row['points']} | "
                         f"{number(row['smallest_ps'])} | {number(row['median_ps'])} | {number(row['largest_ps'])} | "
                         f"{number(row['ratio_smallest'], 3)} | {number(row['ratio_largest'], 3)} | "
                         f"{min(dvth):.2f} to {max(dvth):.2f} | {yes_no(corner.extrapolated)} |")
        lines.append("")
    compared = [row for row in data["summaries"] if row["late_worst_profile"]]
    if compared:
        lines += ["## Worst profiles", "",
                  "Late (setup) paths: the profile with the largest increment of the arc and edge. Early (hold) "
                  "paths: the one with the smallest. A tie names both. Counts are arcs.", "",
                  "| Operating point | Years | Cell | Edge | Late worst | Early worst |", "|---|---:|---|---|---|---|"]
        # every profile's row of an arc names the same worst profiles, so each arc is counted once
        arcs = {}
        for row in compared:
            arcs.setdefault((row["fresh_corner"], row["years"], row["cell"], row["arc"], row["edge"]), row)
        groups = defaultdict(lambda: {"late": defaultdict(int), "early": defaultdict(int)})
        for (point, years, cell, _, edge), row in arcs.items():
            groups[(point, years, cell, edge)]["late"][row["late_worst_profile"]] += 1
            groups[(point, years, cell, edge)]["early"][row["early_worst_profile"]] += 1
        for (point, years, cell, edge), counts in groups.items():
            late = ", ".join(f"{name} {count}" for name, count in sorted(counts["late"].items()))
            early = ", ".join(f"{name} {count}" for name, count in sorted(counts["early"].items()))
            lines.append(f"| {point} | {years:g} | {short(cell)} | {edge} | {late} | {early} |")
        lines.append("")
    lines += factor_markdown(data)
    lines += temperature_markdown(data)
    return "\n".join(lines)


def factor_markdown(data):
    if not data["factors"]:
        return []
    lines = ["## Derate factors for OpenSTA", "",
             f"Per cell and edge of the related pin, as OpenSTA's `set_timing_derate -rise` and `-fall` take "
             f"them: the late factor is the largest ratio of aged to fresh delay over the arcs that the edge "
             f"drives, the early one the smallest, where the fresh delay is at least {RATIO_FLOOR_PS:g} ps. "
             f"Each is then tested at every point of the aged tables; the least margin is how far the derated "
             f"fresh delay stays on the safe side of the aged one (a negative margin refuses the cell, and the "
             f"Tcl stops a design that uses it).", "",
             "| Corner | Cell | Related edge | Bound | Factor | Set by | Slew | Load | Fresh ps | Aged ps "
             "| Median ratio | Least margin ps | Points below the floor | Least margin there, ps | Status |",
             "|---|---|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for row in data["factors"]:
        if row["factor"] is None:
            lines.append(f"| {row['corner']} | {short(row['cell'])} | {row['related_edge']} | {row['bound']} | "
                         f"| | | | | | | | | | refused: {row['reason']} |")
            continue
        status = "bounds" if row["status"] == "bounds" else f"refused: {row['reason']}"
        lines.append(f"| {row['corner']} | {short(row['cell'])} | {row['related_edge']} | {row['bound']} | "
                     f"{row['factor']:.{FACTOR_DIGITS}f} | {row['arc']} {row['table']} | {row['slew']:g} | "
                     f"{row['load']:g} | {number(row['fresh_ps'])} | {number(row['aged_ps'])} | "
                     f"{number(row['median_ratio'], 4)} | {number(row['worst_margin_ps'], 3)} | "
                     f"{row['below_floor_points']} | {number(row['below_floor_margin_ps'], 3)} | {status} |")
    lines.append("")
    return lines


def temperature_markdown(data):
    if not data["temperature"]:
        return []
    lines = ["## Against temperature", "",
             "Each cell's largest rise increment and smallest fall increment over its arcs, in ps, at "
             "every temperature of aged corners that share process, voltage, years and profile.", ""]
    series = list(dict.fromkeys((row["process"], row["vdd"], row["years"], row["profile"])
                                for row in data["temperature"]))
    for process, vdd, years, profile in series:
        rows = [row for row in data["temperature"]
                if (row["process"], row["vdd"], row["years"], row["profile"]) == (process, vdd, years, profile)]
        temps = sorted({row["temp"] for row in rows})
        heads = " | ".join(f"{temp:g} C" + (" (extrapolated)" if any(
            row["extrapolated"] == "yes" for row in rows if row["temp"] == temp) else "") for temp in temps)
        lines += [f"### {process}, {vdd:.2f} V, {years:g} years, profile {profile}", "",
                  f"| Cell | Edge | {heads} |", "|---|---|" + "---:|" * len(temps)]
        for cell in dict.fromkeys(row["cell"] for row in rows):
            for edge, column in (("rise, largest", "largest_rise_ps"), ("fall, smallest", "smallest_fall_ps")):
                at = {row["temp"]: row[column] for row in rows if row["cell"] == cell}
                lines.append(f"| {short(cell)} | {edge} | "
                             + " | ".join(number(at.get(temp)) for temp in temps) + " |")
        lines.append("")
    reversals = data["reversals"]
    lines += [f"Arcs whose largest rise increment does not grow from one temperature to the next: "
              f"{len(reversals)}.", ""]
    if reversals:
        lines += ["| Series | Cell | Arc | Colder | Hotter | Rise increment, colder | Rise increment, hotter |",
                  "|---|---|---|---:|---:|---:|---:|"]
        for row in reversals:
            lines.append(f"| {row['process']} {row['vdd']:.2f} V {row['years']:g}y {row['profile']} | "
                         f"{short(row['cell'])} | {row['arc']} | {row['colder']:g} C | {row['hotter']:g} C | "
                         f"{number(row['colder_rise_ps'])} | {number(row['hotter_rise_ps'])} |")
        lines.append("")
    return lines


def plot(data, folder):
    """Increments against load at the smallest, middle and largest fresh slew, per cell and edge, for
    the ten-year corners of each operating point; the arc shown is the one whose increment reaches
    farthest from zero, either way."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    groups = defaultdict(list)
    for item in data["corners"]:
        if item["corner"].years == PLOT_YEARS:
            groups[item["partner"].name].append(item["corner"].name)
    for point_name, names in sorted(groups.items()):
        cells = list(dict.fromkeys(row["cell"] for row in data["summaries"] if row["corner"] in names))
        for cell in cells:
            figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.2))
            for axis, edge in zip(axes, DELAY_TABLES):
                rows = [row for row in data["summaries"]
                        if row["corner"] in names and row["cell"] == cell and row["edge"] == edge]
                arc = max(rows, key=lambda row: max(abs(row["largest_ps"]), abs(row["smallest_ps"])))["arc"]
                for style, name in zip(("-", "--", ":"), sorted(names)):
                    found = [p for p in data["points"]
                             if p["corner"] == name and p["cell"] == cell and p["arc"] == arc and p["edge"] == edge]
                    slews = sorted({p["slew"] for p in found})
                    for colour, slew in zip(("C0", "C1", "C2"), (slews[0], slews[len(slews) // 2], slews[-1])):
                        line = sorted((p["load"], p["increment_ps"]) for p in found if p["slew"] == slew)
                        profile = corners.parse(name).profile
                        axis.plot([x for x, _ in line], [y for _, y in line], style, color=colour, marker=".",
                                  label=f"{profile}, slew {slew:g} {unit_label(data['units'][0])}")
                axis.set_xscale("log")
                axis.axhline(0, color="grey", linewidth=0.5)
                axis.set_xlabel(f"load ({unit_label(data['units'][1])})")
                axis.set_ylabel("aged minus fresh delay (ps)")
                axis.set_title(f"{short(cell)} {arc}, output {edge}", fontsize=10)
                axis.legend(fontsize=7)
            figure.suptitle(f"10-year increments at {point_name}"
                            + (" (extrapolated)" if corners.parse(point_name).extrapolated else ""))
            figure.tight_layout()
            target = folder / f"derate_{point_name}_{short(cell)}.png"
            figure.savefig(target, dpi=90)
            pyplot.close(figure)
            written.append(target)
    return written


def write_reports(data, names, plots=True):
    """The report's CSV files, its summary and, unless told not to, its plots, in reports_dir()."""
    command = " ".join(["ivage derate", *names])
    generated = commit()
    units = f"slew in {data['units'][0]}, load in {data['units'][1]}, delays in ps"
    line = f"Generated by {command} at commit {generated}; {units}"
    folder = reports_dir()
    write_atomic(folder / "derate.csv", csv_text(data["summaries"], SUMMARY_COLUMNS, line))
    write_atomic(folder / "derate_points.csv", csv_text(data["points"], POINT_COLUMNS, line))
    write_atomic(folder / "derate_devices.csv", csv_text(data["devices"], DEVICE_COLUMNS, line))
    write_atomic(folder / "derate_temperature.csv", csv_text(data["temperature"], TEMPERATURE_COLUMNS, line))
    write_atomic(folder / "derate_reversals.csv", csv_text(data["reversals"], REVERSAL_COLUMNS, line))
    write_atomic(folder / "derate_factors.csv", csv_text(data["factors"], FACTOR_COLUMNS, line))
    write_atomic(folder / "derate.md", markdown(data, command, generated))
    for item in data["corners"]:
        name = item["corner"].name
        rows = [row for row in data["factors"] if row["corner"] == name]
        write_atomic(tcl_path(name), tcl_text(name, library_name(item["partner"].name), rows, command, generated))
    return folder, plot(data, folder) if plots else []


def library_name(corner):
    return f"sky130_fd_sc_hd__{corner}"


def main(args):
    data = derate(args.corners)
    folder, plots = write_reports(data, args.corners)
    for item in data["corners"]:
        corner = item["corner"]
        rows = [row for row in data["summaries"] if row["corner"] == corner.name]
        rise = [row["largest_ps"] for row in rows if row["edge"] == "rise"]
        fall = [row["smallest_ps"] for row in rows if row["edge"] == "fall"]
        mark = ", extrapolated" if corner.extrapolated else ""
        print(f"{corner.name}{mark}: {len({row['cell'] for row in rows})} cells, {len(rows) // 2} arcs, "
              f"largest rise increment {max(rise):.2f} ps, smallest fall increment {min(fall):.2f} ps")
    for row in data["reversals"]:
        print(f"reversal: {row['cell']} {row['arc']} ({row['profile']}, {row['years']:g} years): largest rise "
              f"increment {row['colder_rise_ps']:.2f} ps at {row['colder']:g} C, "
              f"{row['hotter_rise_ps']:.2f} ps at {row['hotter']:g} C")
    for item in data["corners"]:
        rows = [row for row in data["factors"] if row["corner"] == item["corner"].name]
        for cell, reasons in refused_cells(rows).items():
            print(f"{item['corner'].name}: no derate factor bounds {cell}: {'; '.join(reasons)}")
    print(f"written to {folder}/derate.csv, derate_points.csv, derate_devices.csv, derate_temperature.csv, "
          f"derate_reversals.csv, derate_factors.csv, derate.md, {len(plots)} plots and "
          f"{', '.join(str(tcl_path(item['corner'].name)) for item in data['corners'])}")
