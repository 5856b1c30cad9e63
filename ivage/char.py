"""Characterisation of one timing arc at one corner, on the kit's grid with refinement."""
import json
import resource

from ivage import corner as corners
from ivage import refine as refinement
from ivage import states as cell_states
from ivage.age import netlist_path
from ivage.bench import expected_arcs
from ivage.errors import IvageError, SimulationError
from ivage.kit import Kit, build_dir, reference, write_atomic
from ivage.refine import TABLES
from ivage.spice import Session, render_deck

# retry limits
DOUBLINGS = 3
SETTLE_FRACTION = 0.02

# the related pin's ramp starts here in every transient, in library time
RAMP_START = 0.05

# transient options of every timing and capacitance deck, chosen by the options study
TRANSIENT = {"options": "method=gear reltol=1e-5 trtol=0.15", "max_step_ns": None, "ramp_steps": None}

# edges of the related pin, in the order a point runs them
EDGES = ("rise", "fall")

MEASURES = ("delay", "slew", "settle")

UNITS = {"1ns": 1e-9, "1ps": 1e-12, "1pf": 1e-12, "1ff": 1e-15}


class ArcFailure(IvageError):
    pass


def largest_step(transient, ramp, stop):
    """The step bound of a transient; without bounds of our own it is ngspice's default of a fiftieth of the run."""
    bounds = [stop / 50]
    if transient.get("max_step_ns") is not None:
        bounds.append(transient["max_step_ns"])
    if transient.get("ramp_steps") is not None:
        bounds.append(ramp / transient["ramp_steps"])
    return min(bounds)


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
    """One arc's circuit and edge blocks; turns (slew, load) points into result tables.

    Each point runs one transient per edge of the related pin, each from the DC operating point
    with the pin at the level it holds before its edge, so no value depends on what the session
    ran before. A transient stops once the output is within 2% of its final rail.
    """

    def __init__(self, kit, cell, corner, arc, states, header, max_load, netlist=None, transient=None, models=None):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.arc = arc
        self.header = header
        self.max_load = max_load
        self.transient = transient or TRANSIENT
        self.time = unit(header, "time_unit")
        self.cap = unit(header, "capacitive_load_unit")
        self.retried = 0
        vdd = corner.vdd
        self.lower = header["slew_lower_threshold_pct_rise"] / 100
        self.upper = header["slew_upper_threshold_pct_rise"] / 100
        self.ramp_per_slew = header["slew_derate_from_library"] / (self.upper - self.lower)
        self.derate = header["slew_derate_from_library"]
        self.positive = arc["sense"] == "positive_unate"

        # The stop condition and the settling check share these levels, written as the deck writes
        # them, so a settle value that ngspice printed on the level itself counts as settled.
        self.settled_high = float(f"{vdd * (1 - SETTLE_FRACTION):.6g}")
        self.settled_low = float(f"{vdd * SETTLE_FRACTION:.6g}")
        self.context = {
            "cell": cell,
            "corner": corner,
            "arc": arc,
            "models": models or kit.models,
            "netlist": (netlist or netlist_path(cell, corner.name)).resolve(),
            "options": self.transient["options"],
            "connections": self._connections(states),
            "vmid": f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}",
        }
        if header["output_threshold_pct_rise"] != header["input_threshold_pct_rise"]:
            raise IvageError("input and output delay thresholds differ; the deck assumes one")

    def _connections(self, states):
        return connections(self.kit, self.cell, self.arc, states["outputs"], "rel",
                           lambda port: "out" if port == self.arc["output"] else f"open_{port.lower()}")

    def window(self, slew, load):
        """Time from the start of the ramp in which the output is expected to settle, in library time."""
        ramp = slew * self.ramp_per_slew
        return 3 * ramp + 0.2 + 6.0 * load / self.max_load

    def limit(self, slew, load):
        """First stop time of a transient: twice the expected window after the ramp starts."""
        return RAMP_START + 2 * self.window(slew, load)

    def output_rises(self, edge):
        return (edge == "rise") == self.positive

    def circuit(self):
        return render_deck("arc.sp.j2", **self.context)

    def block(self, edge, slew, load, stop):
        """Control commands of one transient, the related pin's `edge` at (slew, load), stopped at `stop` at the latest.

        The step bounds follow the first limit, never `stop`, so a doubled limit leaves the values unchanged.
        """
        vdd = self.corner.vdd
        ramp = slew * self.ramp_per_slew
        first = self.limit(slew, load)
        rises = self.output_rises(edge)
        low, high = f"{vdd * self.lower:.6g}", f"{vdd * self.upper:.6g}"
        start, end = (0, vdd) if edge == "rise" else (vdd, 0)
        settled = f"> {self.settled_high:.6g}" if rises else f"< {self.settled_low:.6g}"
        values = {
            "start": f"{start:g}",
            "end": f"{end:g}",
            "t1": f"{RAMP_START * self.time:.6e}",
            "t1_end": f"{(RAMP_START + ramp) * self.time:.6e}",
            "load": f"{load * self.cap:.6e}",
            "settled_when": settled,
            "step": f"{first / 100 * self.time:.6e}",
            "stop": f"{stop * self.time:.6e}",
            "max_step": f"{largest_step(self.transient, ramp, first) * self.time:.6e}",
            "input": edge,
            "output": "rise" if rises else "fall",
            "slew_from": low if rises else high,
            "slew_to": high if rises else low,
        }
        return render_deck("arc_edge.j2", edge=values, **self.context)

    def values(self, edge, record):
        """Settled flag and the delay and transition of one edge, or (False, None) where a measure failed."""
        missing = [key for key in MEASURES if key not in record]
        if missing:
            raise SimulationError(f"result line of the {edge} edge lacks {', '.join(missing)}")
        if any(record[key] is None for key in MEASURES):
            return False, None
        rises = self.output_rises(edge)
        settled = record["settle"] >= self.settled_high if rises else record["settle"] <= self.settled_low
        delay = record["delay"] / self.time
        slew = record["slew"] / self.time / self.derate
        if rises:
            return settled, {"cell_rise": delay, "rise_transition": slew}
        return settled, {"cell_fall": delay, "fall_transition": slew}

    def run_edge(self, session, edge, slew, load):
        """Values of one edge; a transient that does not settle or whose measure fails runs again with its limit doubled."""
        first = self.limit(slew, load)
        for attempt in range(DOUBLINGS + 1):
            records = session.run(self.block(edge, slew, load, first * 2 ** attempt))
            if len(records) != 1:
                raise SimulationError(f"point ({slew}, {load}) {edge} edge printed {len(records)} result lines, "
                                      "expected 1")
            settled, values = self.values(edge, records[0])
            if settled:
                return values, attempt
        reason = "a measure failed" if values is None else \
            f"the output did not settle within {SETTLE_FRACTION:.0%} of a rail"
        raise ArcFailure(f"point ({slew}, {load}) {edge} edge failed after {DOUBLINGS} doublings of the stop time: "
                         f"{reason}")

    def simulate(self, session, points):
        """The four table values at each point, from one transient per edge."""
        results = {}
        for slew, load in points:
            values = {}
            attempts = 0
            for edge in EDGES:
                found, attempt = self.run_edge(session, edge, slew, load)
                values.update(found)
                attempts = max(attempts, attempt)
            if attempts:
                self.retried += 1
            results[(slew, load)] = values
        return results


def arc_bench(cell, corner_name, arc_name, netlist=None, transient=None, models=None):
    """The bench of one arc and the kit grid of its pin pair at the corner's operating point."""
    kit = Kit()
    cell = kit.full_name(cell)
    corner = corners.parse(corner_name)
    states = cell_states.load(cell)
    arcs = {arc["name"]: arc for arc in states["arcs"]}
    if arc_name not in arcs:
        raise IvageError(f"{cell} has no arc {arc_name}; arcs are {', '.join(arcs)}")
    arc = arcs[arc_name]
    kit_reference = reference(kit, corner.name)
    grid = kit_reference["grids"][cell].get(f"{arc['output']}/{arc['related']}")
    if grid is None:
        raise IvageError(f"the kit has no grid for {cell} {arc['output']} from {arc['related']}")
    bench = Bench(kit, cell, corner, arc, states, kit_reference["header"], grid["index_2"][-1], netlist, transient,
                  models)
    return bench, grid


def characterise(cell, corner_name, arc_name, subgrid=None, refine=True, netlist=None, folder="char",
                 transient=None, cached=True, start=None, models=None):
    """One arc's tables; `subgrid` picks (slew indices, load indices) of the kit grid.

    `start` replaces the kit grid by another (index_1, index_2) to begin from, such as the final
    grid of an aged arc's fresh partner.

    Without `refine` only the grid points are run, for checks and studies that read the points
    alone. `netlist` replaces the corner's netlist, for the extraction study, which then names
    its own run `folder` so that it never shares one with the product's run of the same arc.
    `transient` replaces the deck options, for the options study, and `models` the combined model
    library, for the study of the ss and ff misses. The library's section is always the corner's process.
    """
    bench, grid = arc_bench(cell, corner_name, arc_name, netlist, transient, models)
    cell, corner, arc = bench.cell, bench.corner, bench.arc
    index_1, index_2 = start if start else (grid["index_1"], grid["index_2"])
    index_1, index_2 = list(index_1), list(index_2)
    if subgrid:
        index_1 = [index_1[i] for i in subgrid[0]]
        index_2 = [index_2[j] for j in subgrid[1]]

    with Session(bench.circuit(), f"{folder}/{corner.name}/{cell}/{arc_name}", cached=cached) as session:
        if refine:
            result = refinement.refine(index_1, index_2, lambda points: bench.simulate(session, points))
        else:
            values = bench.simulate(session, [(a, b) for a in index_1 for b in index_2])
            tables = {table: [[values[(a, b)][table] for b in index_2] for a in index_1] for table in TABLES}
            result = {"index_1": index_1, "index_2": index_2, "tables": tables, "rounds": 0,
                      "points": len(values), "status": "pass", "misses": 0, "worst_miss": None}
        load_cpu = session.load_cpu
        session_cpu = session.close()
        blocks = session.blocks

    return {
        "cell": cell,
        "corner": corner.name,
        "arc": arc,
        **result,
        "refined": refine,
        "retried": bench.retried,
        "blocks": blocks,
        "load_cpu_s": round(load_cpu, 2),
        "session_cpu_s": round(session_cpu, 2),
    }


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(corner):
    """Arcs of the corner with an arc file, against the arcs that States lists for its cells."""
    expected = expected_arcs(build_dir(), corner)
    return sum(path.is_file() for path in expected.values()), len(expected)


def summary(result):
    name = f"{result['corner']} {Kit().short_name(result['cell'])} {result['arc']['name']}"
    if result["status"] == "fail":
        return f"{name}: failed: {result['reason']}"
    line = f"{name}: {result['points']} points, {result['retried']} retried, {result['cpu_s']:.1f} s CPU"
    if result["status"] != "pass":
        worst = result["worst_miss"]
        line += (f", {result['status']} after {result['rounds']} rounds, worst {worst['table']} {worst['kind']} "
                 f"at ({worst['slew']:.4g}, {worst['load']:.4g}) off by {worst['error']:.4g}")
    return line


def partner_grid(cell, corner, arc_name):
    """Final grid of the arc at the aged corner's fresh partner, refined rows and columns included."""
    path = arc_path(corner.fresh_partner.name, cell, arc_name)
    if not path.is_file():
        raise IvageError(f"{corner.name} starts from its fresh partner's grid, and {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise IvageError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict) or data.get("status") != "pass":
        status = data.get("status") if isinstance(data, dict) else None
        raise IvageError(f"{path} has status {status}, so {corner.name} has no grid to start from")
    try:
        index_1 = refinement.checked_axis(f"{path} index_1", data["index_1"])
        index_2 = refinement.checked_axis(f"{path} index_2", data["index_2"])
    except KeyError as error:
        raise IvageError(f"{path} has no {error.args[0]}") from None
    return index_1, index_2


def main(args):
    kit = Kit()
    cell = kit.full_name(args.cell)
    corner = corners.parse(args.corner)
    path = arc_path(corner.name, cell, args.arc)
    grid = None if corner.fresh else partner_grid(cell, corner, args.arc)
    start = cpu_seconds()
    try:
        result = characterise(cell, corner.name, args.arc, start=grid)
    except ArcFailure as error:
        result = {"cell": cell, "corner": args.corner, "arc": {"name": args.arc},
                  "status": "fail", "reason": str(error)}
    result["cpu_s"] = round(cpu_seconds() - start, 2)
    write_atomic(path, json.dumps(result, indent=1))
    done, total = progress(args.corner)
    print(f"ivage char: {summary(result)} [{done}/{total}]", flush=True)
