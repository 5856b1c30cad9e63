"""Characterisation of one timing arc at one corner, on the kit's grid with refinement."""
import json
import resource

from ivage import corner as corners
from ivage import states as cell_states
from ivage.age import netlist_path
from ivage.errors import IvageError, SimulationError
from ivage.interp import bilinear
from ivage.kit import Kit, build_dir, reference, write_atomic
from ivage.spice import render_deck, run

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# refinement and retry limits
MISS_PCT = 2.0
MISS_NS = 0.001
ROUNDS = 3
DOUBLINGS = 3
SETTLE_FRACTION = 0.02
MAX_STEP_NS = 0.02

UNITS = {"1ns": 1e-9, "1ps": 1e-12, "1pf": 1e-12, "1ff": 1e-15}


class ArcFailure(IvageError):
    pass


def arc_path(corner, cell, arc):
    return build_dir() / "arcs" / corner / cell / f"{arc}.json"


def unit(header, key):
    if key == "capacitive_load_unit":
        scale, name = header[key]
        return scale * UNITS[f"1{name.lower()}"]
    return UNITS[header[key].lower()]


def connections(kit, cell, arc, outputs, related_node, output_node):
    """Nodes for the cell's ports in the kit's order: supplies, the driven pin, side state, outputs."""
    ports, _ = kit.cdl_subckt(cell)
    nodes = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port == arc["related"]:
            nodes.append(related_node)
        elif port in arc["side"]:
            nodes.append("vpwr" if arc["side"][port] else "vgnd")
        elif port in outputs:
            nodes.append(output_node(port))
        else:
            raise IvageError(f"{cell} port {port} has no connection in arc {arc['name']}")
    return nodes


class Bench:
    """One arc's deck settings; turns (slew, load) points into result tables."""

    def __init__(self, kit, cell, corner, arc, states, header, max_load, netlist=None):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.arc = arc
        self.header = header
        self.max_load = max_load
        self.time = unit(header, "time_unit")
        self.cap = unit(header, "capacitive_load_unit")
        vdd = corner.vdd
        lower = header["slew_lower_threshold_pct_rise"] / 100
        upper = header["slew_upper_threshold_pct_rise"] / 100
        self.ramp_per_slew = header["slew_derate_from_library"] / (upper - lower)
        self.derate = header["slew_derate_from_library"]
        positive = arc["sense"] == "positive_unate"
        self.positive = positive
        low, high = f"{vdd * lower:.6g}", f"{vdd * upper:.6g}"
        self.context = {
            "cell": cell,
            "corner": corner,
            "arc": arc,
            "models": kit.models,
            "netlist": (netlist or netlist_path(cell, corner.name)).resolve(),
            "options": "method=gear reltol=1e-4 trtol=0.15",
            "connections": self._connections(states),
            "start": 0,
            "end": "{vdd}",
            "vmid": f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}",
            "in1": "rise",
            "in2": "fall",
            "out1": "rise" if positive else "fall",
            "out2": "fall" if positive else "rise",
            "slew1_from": low if positive else high,
            "slew1_to": high if positive else low,
            "slew2_from": high if positive else low,
            "slew2_to": low if positive else high,
        }
        if header["output_threshold_pct_rise"] != header["input_threshold_pct_rise"]:
            raise IvageError("input and output delay thresholds differ; the deck assumes one")

    def _connections(self, states):
        return connections(self.kit, self.cell, self.arc, states["outputs"], "rel",
                           lambda port: "out" if port == self.arc["output"] else f"open_{port.lower()}")

    def window(self, slew, load, scale):
        ramp = slew * self.ramp_per_slew
        return scale * (3 * ramp + 0.2 + 6.0 * load / self.max_load)

    def deck(self, points, scale):
        rows = []
        for slew, load in points:
            ramp = slew * self.ramp_per_slew
            width = self.window(slew, load, scale)
            t1 = 0.05
            t2 = t1 + width
            stop = t2 + width
            step = min(MAX_STEP_NS, ramp / 10)
            rows.append({
                "ramp": f"{ramp * self.time:.6e}",
                "t1": f"{t1 * self.time:.6e}",
                "t2": f"{t2 * self.time:.6e}",
                "stop": f"{stop * self.time:.6e}",
                "last": f"{(stop - step) * self.time:.6e}",
                "step": f"{step * self.time:.6e}",
                "load": f"{load * self.cap:.6e}",
            })
        return render_deck("arc.sp.j2", points=rows, **self.context)

    def values(self, record):
        vdd = self.corner.vdd
        first = self.positive
        delay1 = record["delay1"] / self.time
        delay2 = record["delay2"] / self.time
        slew1 = record["slew1"] / self.time / self.derate
        slew2 = record["slew2"] / self.time / self.derate
        settled = (abs(record["settle1"] - (vdd if first else 0)) <= SETTLE_FRACTION * vdd
                   and abs(record["settle2"] - (0 if first else vdd)) <= SETTLE_FRACTION * vdd)
        if first:
            return settled, {"cell_rise": delay1, "rise_transition": slew1,
                             "cell_fall": delay2, "fall_transition": slew2}
        return settled, {"cell_fall": delay1, "fall_transition": slew1,
                         "cell_rise": delay2, "rise_transition": slew2}

    def simulate(self, points, tag):
        """Values at each point; a point that fails to settle is run again with doubled times."""
        results = {}
        pending = list(points)
        for attempt in range(DOUBLINGS + 1):
            if not pending:
                break
            scale = 2 ** attempt
            try:
                records = run(self.deck(pending, scale), f"{tag}-{attempt}", expect=len(pending))
            except SimulationError as error:
                if "measure failed" not in str(error):
                    raise
                last_error = str(error)
                continue
            retry = []
            for point, record in zip(pending, records):
                settled, values = self.values(record)
                if settled:
                    results[point] = values
                else:
                    retry.append(point)
            last_error = f"output did not settle within {SETTLE_FRACTION:.0%} of a rail at {retry[:3]}"
            pending = retry
        if pending:
            raise ArcFailure(f"{len(pending)} points failed after {DOUBLINGS} doublings of the stop time: {last_error}")
        return results


def centres(index_1, index_2):
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, i, j)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def misses(index_1, index_2, results):
    """Grid cells whose centre disagrees with bilinear interpolation by more than the bound."""
    found = []
    grids = {table: [[results[(a, b)][table] for b in index_2] for a in index_1] for table in TABLES}
    for x1, x2, i, j in centres(index_1, index_2):
        simulated = results[(x1, x2)]
        for table, grid in grids.items():
            estimate = bilinear(index_1, index_2, grid, x1, x2)
            error = abs(estimate - simulated[table])
            if error > max(MISS_PCT / 100 * abs(simulated[table]), MISS_NS):
                found.append({"cell": [i, j], "table": table, "slew": x1, "load": x2,
                              "table_value": estimate, "simulated": simulated[table], "error": error,
                              "error_pct": 100 * error / abs(simulated[table]) if simulated[table] else None})
    return found


def characterise(cell, corner_name, arc_name, subgrid=None, refine=True, netlist=None, folder="char"):
    """One arc's tables; `subgrid` picks (slew indices, load indices) of the kit grid.

    Without `refine` only the grid points are run, for checks and studies that read the points
    alone. `netlist` replaces the corner's netlist, for the extraction study, which then names
    its own run `folder` so that it never shares one with the product's run of the same arc.
    """
    kit = Kit()
    cell = kit.full_name(cell)
    corner = corners.parse(corner_name)
    states = cell_states.load(cell)
    arcs = {arc["name"]: arc for arc in states["arcs"]}
    if arc_name not in arcs:
        raise IvageError(f"{cell} has no arc {arc_name}; arcs are {', '.join(arcs)}")
    arc = arcs[arc_name]
    kit_reference = reference(kit)
    grid = kit_reference["grids"][cell].get(f"{arc['output']}/{arc['related']}")
    if grid is None:
        raise IvageError(f"the kit has no grid for {cell} {arc['output']} from {arc['related']}")
    index_1 = list(grid["index_1"])
    index_2 = list(grid["index_2"])
    bench = Bench(kit, cell, corner, arc, states, kit_reference["header"], index_2[-1], netlist)
    if subgrid:
        index_1 = [index_1[i] for i in subgrid[0]]
        index_2 = [index_2[j] for j in subgrid[1]]
    tag = f"{folder}/{corner.name}/{cell}/{arc_name}"

    # grid and cell centres
    wanted = [(a, b) for a in index_1 for b in index_2]
    if refine:
        wanted += [(x1, x2) for x1, x2, _, _ in centres(index_1, index_2)]
    results = bench.simulate(wanted, f"{tag}/grid")
    rounds = 0
    found = misses(index_1, index_2, results) if refine else []

    # refinement rounds on the new points only
    while found and rounds < ROUNDS:
        rounds += 1
        for miss in found:
            i, j = miss["cell"]
            index_1.append((index_1[i] + index_1[i + 1]) / 2)
            index_2.append((index_2[j] + index_2[j + 1]) / 2)
        index_1 = sorted(set(index_1))
        index_2 = sorted(set(index_2))
        wanted = [(a, b) for a in index_1 for b in index_2] + [(x1, x2) for x1, x2, _, _ in centres(index_1, index_2)]
        new = [point for point in dict.fromkeys(wanted) if point not in results]
        results.update(bench.simulate(new, f"{tag}/round{rounds}"))
        found = misses(index_1, index_2, results)

    tables = {table: [[results[(a, b)][table] for b in index_2] for a in index_1] for table in TABLES}
    worst = max(found, key=lambda miss: miss["error"]) if found else None
    return {
        "cell": cell,
        "corner": corner.name,
        "arc": arc,
        "index_1": index_1,
        "index_2": index_2,
        "tables": tables,
        "rounds": rounds,
        "points": len(results),
        "status": "miss" if found else "pass",
        "refined": refine,
        "misses": len(found),
        "worst_miss": worst,
    }


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(args):
    kit = Kit()
    cell = kit.full_name(args.cell)
    path = arc_path(args.corner, cell, args.arc)
    start = cpu_seconds()
    try:
        result = characterise(cell, args.corner, args.arc)
    except ArcFailure as error:
        result = {"cell": cell, "corner": args.corner, "arc": {"name": args.arc},
                  "status": "fail", "reason": str(error)}
    result["cpu_s"] = round(cpu_seconds() - start, 2)
    write_atomic(path, json.dumps(result, indent=1))
    if result["status"] != "pass":
        print(f"ivage char: {cell} {args.arc} at {args.corner}: {result['status']}: "
              f"{result.get('reason') or result.get('worst_miss')}")
