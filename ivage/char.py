"""Characterisation of one timing arc at one corner, on the kit's grid with refinement."""
import json
import math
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

# Predicted first window: the output settles within about 2.3 transitions of its threshold for an
# exponential edge, and we allow 3, then half as much again.
SETTLE_TRANSITIONS = 3.0
WINDOW_MARGIN = 1.5

# transient options of every timing and capacitance deck, chosen by the options study
TRANSIENT = {"options": "method=gear reltol=1e-5 trtol=0.15", "max_step_ns": None, "ramp_steps": None}

MEASURES = ("delay1", "slew1", "delay2", "slew2", "settle1", "settle2")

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
    """One arc's circuit and point blocks; turns (slew, load) points into result tables."""

    def __init__(self, kit, cell, corner, arc, states, header, max_load, netlist=None, transient=None,
                 predict=True):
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
        self.predict = predict
        self.measured = {}
        vdd = corner.vdd
        lower = header["slew_lower_threshold_pct_rise"] / 100
        upper = header["slew_upper_threshold_pct_rise"] / 100
        self.ramp_per_slew = header["slew_derate_from_library"] / (upper - lower)
        self.derate = header["slew_derate_from_library"]
        self.threshold = header["input_threshold_pct_rise"] / 100
        positive = arc["sense"] == "positive_unate"
        self.positive = positive
        low, high = f"{vdd * lower:.6g}", f"{vdd * upper:.6g}"
        self.context = {
            "cell": cell,
            "corner": corner,
            "arc": arc,
            "models": kit.models,
            "netlist": (netlist or netlist_path(cell, corner.name)).resolve(),
            "options": self.transient["options"],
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

    def fixed_window(self, slew, load):
        ramp = slew * self.ramp_per_slew
        return 3 * ramp + 0.2 + 6.0 * load / self.max_load

    def output_time(self, values):
        """From the input threshold until the later of the two outputs settles, in library time."""
        return max(values["cell_rise"] + SETTLE_TRANSITIONS * self.derate * values["rise_transition"],
                   values["cell_fall"] + SETTLE_TRANSITIONS * self.derate * values["fall_transition"])

    def window(self, slew, load):
        """First window of a point, predicted from the nearest point that this session has run.

        The neighbour's output time grows with the fixed formula's load and slew terms, never
        shrinks, and the input ramp of the new point is added as it is. Only the first point of
        an arc, or a bench that does not predict, takes the fixed formula.
        """
        if not self.predict or not self.measured:
            return self.fixed_window(slew, load)
        if slew <= 0 or load <= 0:
            raise IvageError(f"point ({slew}, {load}) needs a positive slew and load for the predicted window")
        (near_slew, near_load), values = min(
            self.measured.items(),
            key=lambda item: (math.log(item[0][0] / slew) ** 2 + math.log(item[0][1] / load) ** 2, item[0]))
        ramp = slew * self.ramp_per_slew
        growth = ((0.2 + ramp + 6.0 * load / self.max_load)
                  / (0.2 + near_slew * self.ramp_per_slew + 6.0 * near_load / self.max_load))
        output = max(self.output_time(values), 0.0) * max(1.0, growth)
        return WINDOW_MARGIN * max(ramp, self.threshold * ramp + output)

    def circuit(self):
        return render_deck("arc.sp.j2", **self.context)

    def block(self, slew, load, width):
        ramp = slew * self.ramp_per_slew
        t1 = 0.05
        t2 = t1 + width
        stop = t2 + width
        step = largest_step(self.transient, ramp, stop)
        point = {
            "ramp": f"{ramp * self.time:.6e}",
            "t1": f"{t1 * self.time:.6e}",
            "t2": f"{t2 * self.time:.6e}",
            "stop": f"{stop * self.time:.6e}",
            "last": f"{(stop - step) * self.time:.6e}",
            "step": f"{step * self.time:.6e}",
            "load": f"{load * self.cap:.6e}",
        }
        return render_deck("arc_point.j2", point=point, **self.context)

    def values(self, record):
        """Settled flag and the four table values of one point, or (False, None) where a measure failed."""
        missing = [key for key in MEASURES if key not in record]
        if missing:
            raise SimulationError(f"result line lacks {', '.join(missing)}")
        if any(record[key] is None for key in MEASURES):
            return False, None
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

    def simulate(self, session, points):
        """Values at each point; a point whose measure fails or that does not settle runs again with doubled times."""
        results = {}
        for slew, load in points:
            first = self.window(slew, load)
            for attempt in range(DOUBLINGS + 1):
                records = session.run(self.block(slew, load, first * 2 ** attempt))
                if len(records) != 1:
                    raise SimulationError(f"point ({slew}, {load}) printed {len(records)} result lines, expected 1")
                settled, values = self.values(records[0])
                if settled:
                    break
            else:
                reason = "a measure failed" if values is None else \
                    f"the output did not settle within {SETTLE_FRACTION:.0%} of a rail"
                raise ArcFailure(f"point ({slew}, {load}) failed after {DOUBLINGS} doublings of the stop time: {reason}")
            if attempt:
                self.retried += 1
            results[(slew, load)] = values
            self.measured[(slew, load)] = values
        return results


def arc_bench(cell, corner_name, arc_name, netlist=None, transient=None, predict=True):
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
                  predict)
    return bench, grid


def characterise(cell, corner_name, arc_name, subgrid=None, refine=True, netlist=None, folder="char",
                 transient=None, cached=True):
    """One arc's tables; `subgrid` picks (slew indices, load indices) of the kit grid.

    Without `refine` only the grid points are run, for checks and studies that read the points
    alone. `netlist` replaces the corner's netlist, for the extraction study, which then names
    its own run `folder` so that it never shares one with the product's run of the same arc.
    `transient` replaces the deck options, for the options study.
    """
    bench, grid = arc_bench(cell, corner_name, arc_name, netlist, transient)
    cell, corner, arc = bench.cell, bench.corner, bench.arc
    index_1 = list(grid["index_1"])
    index_2 = list(grid["index_2"])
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
    done, total = progress(args.corner)
    print(f"ivage char: {summary(result)} [{done}/{total}]", flush=True)
