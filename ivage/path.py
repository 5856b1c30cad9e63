"""Timed paths: the mapped adder in OpenSTA against the same netlist of extracted cells in ngspice.

The rule that fixes the deck is in doc/results.rst, section "Path deck rule".
"""
import json
import re
from pathlib import Path

from ivage import corner as corners
from ivage import sta
from ivage.char import SETTLE_FRACTION, TRANSIENT
from ivage.draw import library_path, read_library, subckt_ports
from ivage.age import netlist_path
from ivage.errors import IvageError, SimulationError
from ivage.kit import Kit, build_dir, write_atomic
from ivage.liberty import commit
from ivage.mapping import read_library as read_functions
from ivage.spice import render_deck, run as run_deck

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "adder4.v"
TOP = "adder4"
CONSTRAINTS = ROOT / "sta" / "adder4.sdc"

# (name, OpenSTA path type, start port, end port): the carry chain for late (setup) checks and the
# design's shortest path for early (hold) ones
PATHS = (("late", "max", "cin", "sum[3]"), ("early", "min", "cin", "sum[0]"))
EDGES = ("rise", "fall")

# OpenSTA against ngspice, a share of ngspice's delay (architecture, section "Proof")
BOUND = 0.10
# The one wider bound, for the class of paths with a stage driven by a cell's edge rather than by the start
# port's straight ramp, that is of two or more stages: such a path may time fast by up to 15%, since tables
# taken with a straight ramp time a stage driven by a real edge fast. Slow errors keep BOUND. Results,
# section "Bound of the timed paths", gives the measured reason.
DRIVEN_FAST_BOUND = 0.15

# the path deck rule: the ramp starts at 50 ps, and the first stop time is the ramp's end plus 1 ns,
# in nanoseconds; the options are the timing decks'
RAMP_START_NS = 0.05
WINDOW_NS = 1.0
DOUBLINGS = 3
OPTIONS = TRANSIENT["options"]

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

_NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
_PORT = r"\[get_ports\s+(?:\{([^{}\s]+)\}|([^\s\[\]{}]+(?:\[[0-9]+\])?))\]"
_SDC = {
    "set_case_analysis": re.compile(rf"^set_case_analysis\s+([01])\s+{_PORT}$"),
    "set_input_transition": re.compile(rf"^set_input_transition\s+({_NUMBER})\s+{_PORT}$"),
    "set_load": re.compile(rf"^set_load\s+({_NUMBER})\s+{_PORT}$"),
}


class PathError(IvageError):
    pass


def result_path(corner):
    return build_dir() / "path" / f"{corner}.json"


# Constraints

def read_constraints(path):
    """Case analysis, input transitions and loads of an SDC file that holds nothing else."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no constraints file {path}")
    found = {"set_case_analysis": {}, "set_input_transition": {}, "set_load": {}}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        command = line.split()[0]
        pattern = _SDC.get(command)
        match = pattern.match(line) if pattern else None
        if match is None:
            raise PathError(f"{path} line {number}: cannot read {line!r}; the path deck reads only "
                            f"{', '.join(_SDC)} on one port each")
        port = match.group(2) or match.group(3)
        if port in found[command]:
            raise PathError(f"{path} line {number}: {command} sets {port} twice")
        value = match.group(1)
        found[command][port] = int(value) if command == "set_case_analysis" else float(value)
    held = found["set_case_analysis"]
    both = set(held) & set(found["set_input_transition"])
    if both:
        raise PathError(f"{path}: {', '.join(sorted(both))} both held by the case analysis and driven")
    return {"held": held, "transitions": found["set_input_transition"], "loads": found["set_load"]}


# The mapped netlist

def read_netlist(path, top=TOP):
    """Ports, nets and cell instances of a Yosys JSON netlist; each net is named after a port bit where
    it is one, else after a named wire."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no mapped netlist {path}; run make map first")
    try:
        module = json.loads(path.read_text())["modules"][top]
        ports, cells, netnames = module["ports"], module["cells"], module["netnames"]
    except (ValueError, KeyError, TypeError) as error:
        raise PathError(f"{path}: not a Yosys netlist with the module {top} ({error})") from None
    names = {}

    def bit_names(name, entry):
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        upto = entry.get("upto", 0)
        if len(bits) == 1 and "offset" not in entry:
            return [(bits[0], name)]
        indices = [offset + (len(bits) - 1 - i if upto else i) for i in range(len(bits))]
        return [(bit, f"{name}[{index}]") for bit, index in zip(bits, indices)]

    directions = {}
    for name, entry in ports.items():
        for bit, bit_name in bit_names(name, entry):
            if isinstance(bit, str):
                raise PathError(f"{path}: port {bit_name} is tied to {bit}")
            if bit in names:
                raise PathError(f"{path}: ports {names[bit]} and {bit_name} are one net")
            names[bit] = bit_name
            directions[bit_name] = entry["direction"]
    for hidden in (0, 1):
        for name, entry in sorted(netnames.items()):
            if entry.get("hide_name", 0) != hidden:
                continue
            for bit, bit_name in bit_names(name, entry):
                if not isinstance(bit, str):
                    names.setdefault(bit, bit_name)
    instances = []
    for name, cell in sorted(cells.items()):
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise PathError(f"{path}: {name} pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise PathError(f"{path}: {name} pin {pin} is tied to {bit}; the path deck takes nets only")
            pins[pin] = names.get(bit, f"net{bit}")
        instances.append({"name": name, "cell": cell["type"], "pins": pins,
                          "directions": cell.get("port_directions", {})})
    if not instances:
        raise PathError(f"{path}: {top} holds no cell")
    return {"ports": directions, "instances": instances}


def spice_node(net):
    """A node name for a net: letters, digits and underscores, with a prefix that no supply takes."""
    return "n_" + re.sub(r"[^A-Za-z0-9]", "_", net)


def node_names(nets):
    nodes = {}
    for net in nets:
        node = spice_node(net)
        if node in nodes.values():
            raise PathError(f"nets {net} and {next(k for k, v in nodes.items() if v == node)} share the node {node}")
        nodes[net] = node
    return nodes


# Logic, from the library's function strings

def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return int(tree[1])
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def settle_levels(netlist, functions, inputs):
    """Level of every net with the primary inputs at `inputs`; every cell output is evaluated once its
    inputs are known, so a loop or an undriven input fails."""
    levels = dict(inputs)
    pending = list(netlist["instances"])
    while pending:
        ready = [instance for instance in pending
                 if all(net in levels for pin, net in instance["pins"].items()
                        if pin in functions[instance["cell"]].inputs)]
        if not ready:
            nets = sorted({net for instance in pending for pin, net in instance["pins"].items()
                           if pin in functions[instance["cell"]].inputs and net not in levels})
            raise PathError(f"nets {', '.join(nets)} have no level: undriven, or in a loop")
        for instance in ready:
            cell = functions[instance["cell"]]
            pin_levels = {pin: levels[instance["pins"][pin]] for pin in cell.inputs}
            for pin, tree in cell.outputs.items():
                if pin in instance["pins"]:
                    levels[instance["pins"][pin]] = evaluate(tree, pin_levels)
            pending.remove(instance)
    return levels


def toggled(netlist, functions, held, start, edge):
    """Levels before and after the start pin's edge, and the edge of every net that toggles."""
    inputs = [port for port, direction in netlist["ports"].items() if direction == "input"]
    free = [port for port in inputs if port != start and port not in held]
    if free:
        raise PathError(f"inputs {', '.join(free)} are neither held by the case analysis nor the start pin")
    if start not in inputs:
        raise PathError(f"{start} is not an input of the design")
    before = 0 if edge == "rise" else 1
    first = settle_levels(netlist, functions, {**held, start: before})
    second = settle_levels(netlist, functions, {**held, start: 1 - before})
    edges = {net: ("rise" if second[net] else "fall") for net in first if first[net] != second[net]}
    return first, edges


# The deck

def ramp(slew, header, time_scale):
    """Start and end of the ramp in seconds: its 20 to 80% time is the slew times the slew derate."""
    lower = header["slew_lower_threshold_pct_rise"] / 100
    upper = header["slew_upper_threshold_pct_rise"] / 100
    full = slew * header["slew_derate_from_library"] / (upper - lower) * time_scale
    start = RAMP_START_NS * 1e-9
    return start, start + full


def deck(corner, library, netlist, constraints, start, edge, measures, stop, first_stop, netlists, kit=None,
         top=TOP):
    """One transient of the start pin's `edge`; `measures` lists (net, its edge) in the order printed."""
    kit = kit or Kit()
    header = library["header"]
    vdd = library["vdd"]
    nodes = node_names(sorted({net for instance in netlist["instances"] for net in instance["pins"].values()}
                              | set(netlist["ports"])))
    instances = []
    for instance in netlist["instances"]:
        ports = netlists[instance["cell"]]["ports"]
        connected = []
        for port in ports:
            if port in SUPPLIES:
                connected.append(SUPPLIES[port])
            elif port in instance["pins"]:
                connected.append(nodes[instance["pins"][port]])
            else:
                raise PathError(f"{instance['name']} ({instance['cell']}) leaves its port {port} unconnected")
        extra = set(instance["pins"]) - set(ports)
        if extra:
            raise PathError(f"{instance['name']}: pins {', '.join(sorted(extra))} are not ports of "
                            f"{netlists[instance['cell']]['path']}")
        instances.append({"name": instance["name"].strip("\\").replace("$", "_"), "cell": instance["cell"],
                          "nodes": connected})
    slew = constraints["transitions"].get(start)
    if slew is None:
        raise PathError(f"the constraints state no input transition at {start}")
    t1, t2 = ramp(slew, header, library["time"])
    level_before = 0.0 if edge == "rise" else vdd
    loads = []
    for port, load in sorted(constraints["loads"].items()):
        if netlist["ports"].get(port) != "output":
            raise PathError(f"the constraints load {port}, which is not an output of the design")
        loads.append((nodes[port], f"{load * library['cap']:.6e}"))
    for port in constraints["held"]:
        if netlist["ports"].get(port) != "input":
            raise PathError(f"the case analysis holds {port}, which is not an input of the design")
    return render_deck(
        "path.sp.j2", design=top, corner=corner, edge=edge, start=start, models=kit.models,
        netlists=[netlists[cell]["path"].resolve() for cell in sorted(netlists)], options=OPTIONS,
        vdd=f"{vdd:g}", held=[(nodes[port], f"{vdd * level:g}") for port, level in sorted(constraints["held"].items())],
        start_node=nodes[start],
        ramp={"start": f"{level_before:g}", "end": f"{vdd - level_before:g}", "t1": f"{t1:.6e}", "t2": f"{t2:.6e}"},
        instances=instances, loads=loads,
        measures=[{"node": nodes[net], "edge": net_edge} for net, net_edge in measures],
        vmid=f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}",
        step=f"{first_stop / 100:.6e}", stop=f"{stop:.6e}", max_step=f"{first_stop / 50:.6e}")


def simulate(corner, library, netlist, functions, constraints, start, edge, ends, netlists, tag, kit=None,
             top=TOP):
    """Delay from the start pin to each net that toggles, in seconds, for one edge of the start pin.

    Each end must settle within 2% of its final rail; the stop time is doubled where one does not,
    or where a measure fails, at most three times.
    """
    _, edges = toggled(netlist, functions, constraints["held"], start, edge)
    for end in ends:
        if end not in edges:
            raise PathError(f"{end} does not toggle with a {edge} edge of {start} under the case analysis")
    measures = sorted(edges.items())
    vdd = library["vdd"]
    _, ramp_end = ramp(constraints["transitions"][start], library["header"], library["time"])
    first_stop = ramp_end + WINDOW_NS * 1e-9
    reason = ""
    for attempt in range(DOUBLINGS + 1):
        text = deck(corners.parse(corner), library, netlist, constraints, start, edge, measures,
                    first_stop * 2 ** attempt, first_stop, netlists, kit, top)
        try:
            records = run_deck(text, tag, expect=1)
        except SimulationError as error:
            if "measure failed" not in str(error):
                raise
            reason = str(error)
            continue
        record = records[0]
        values = {}
        settled = True
        for index, (net, net_edge) in enumerate(measures):
            delay, final = record.get(f"t{index}"), record.get(f"s{index}")
            if delay is None or final is None:
                raise SimulationError(f"path deck {tag}: the result line lacks t{index} or s{index}")
            values[net] = {"delay": delay, "edge": net_edge, "final": final}
            if net in ends:
                high = vdd * (1 - SETTLE_FRACTION)
                low = vdd * SETTLE_FRACTION
                if (net_edge == "rise" and final < high) or (net_edge == "fall" and final > low):
                    settled = False
                    reason = f"{net} at {final:.4f} V by {first_stop * 2 ** attempt:.3e} s"
        if settled:
            return values, attempt
    raise PathError(f"path deck {tag}: {edge} edge of {start} failed after {DOUBLINGS} doublings of the stop "
                    f"time: {reason}")


# The comparison

def error(sta_delay, spice_delay):
    """OpenSTA against ngspice, as a share of ngspice's delay."""
    if spice_delay <= 0:
        raise PathError(f"ngspice gives a path delay of {spice_delay:g}, which is not positive")
    return (sta_delay - spice_delay) / spice_delay


def bound(share, stages):
    """The bound of a path of `stages` cells that OpenSTA times `share` off ngspice."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise PathError(f"a path of {stages!r} stages")
    return DRIVEN_FAST_BOUND if stages >= 2 and share < 0 else BOUND


def within(share, stages):
    return abs(share) <= bound(share, stages)


def row_within(row):
    """Whether a result row, with its error and its number of stages, lies within its bound."""
    return within(row["error"], row["stages"])


def stage_count(report):
    """The cells that an OpenSTA path passes through: the instances of its points."""
    instances = {point["pin"].rpartition("/")[0] for point in report["points"] if "/" in point["pin"]}
    if not instances:
        raise PathError(f"OpenSTA's path from {report['points'][0]['pin']} passes through no cell")
    return len(instances)


def beyond(row):
    """How a row that misses its bound is reported."""
    return f", beyond {bound(row['error'], row['stages']):.0%}"


def design_netlist(corner):
    """The adder mapped onto the fresh library of the corner's operating point: a team maps a design
    once and times it with the fresh and the aged library alike."""
    fresh = corners.parse(corner).operating_point
    return build_dir() / "map" / f"sky130_fd_sc_hd__{fresh}" / f"{DESIGN.stem}.v"


def cell_netlists(corner, cells):
    found = {}
    for cell in sorted(cells):
        path = netlist_path(cell, corner)
        found[cell] = {"path": path, "ports": subckt_ports(path, cell)}
    return found


def measure(corner):
    """Both paths at one corner: OpenSTA's arrival and ngspice's delay for each edge of the start pin."""
    library_file = library_path(corner)
    library = read_library(library_file)
    functions = {cell.name: cell for cell in read_functions(library_file).cells}
    verilog = design_netlist(corner)
    netlist = read_netlist(verilog.with_suffix(".json"))
    missing = sorted({instance["cell"] for instance in netlist["instances"]} - set(functions))
    if missing:
        raise PathError(f"{library_file} has no cell {', '.join(missing)} that {verilog} uses")
    constraints = read_constraints(CONSTRAINTS)
    requests = [(kind, edge, start, end) for _, kind, start, end in PATHS for edge in EDGES]
    reports = sta.run(f"path/{corner}", library_file, verilog, TOP, CONSTRAINTS, requests)
    netlists = cell_netlists(corner, {instance["cell"] for instance in netlist["instances"]})
    starts = sorted({start for _, _, start, _ in PATHS})
    simulated = {}
    for start in starts:
        ends = sorted({end for _, _, path_start, end in PATHS if path_start == start})
        for edge in EDGES:
            values, doublings = simulate(corner, library, netlist, functions, constraints, start, edge, ends,
                                         netlists, f"path/{corner}/{edge}")
            simulated[(start, edge)] = {"values": values, "doublings": doublings}
    rows = []
    for (name, kind, start, end), report in zip([(n, k, s, e) for n, k, s, e in PATHS for _ in EDGES], reports):
        values = simulated[(start, report["edge"])]["values"]
        spice_s = values[end]["delay"]
        if values[end]["edge"] != report["end_edge"]:
            raise PathError(f"{name} path, {report['edge']} edge of {start}: OpenSTA's {end} ends {report['end_edge']}"
                            f", the library's functions give {values[end]['edge']}")
        sta_s = report["arrival"] * library["time"]
        points = []
        for point in report["points"][1:-1]:
            instance, _, pin = point["pin"].rpartition("/")
            net = next(i["pins"][pin] for i in netlist["instances"] if i["name"] == instance)
            points.append({"pin": point["pin"], "net": net, "edge": point["edge"],
                           "sta_ps": point["time"] * library["time"] * 1e12,
                           "spice_ps": values[net]["delay"] * 1e12 if net in values else None})
        rows.append({"corner": corner, "path": name, "kind": kind, "start": start, "end": end,
                     "edge": report["edge"], "end_edge": report["end_edge"], "sta_ps": sta_s * 1e12,
                     "spice_ps": spice_s * 1e12, "error": error(sta_s, spice_s), "stages": stage_count(report),
                     "doublings": simulated[(start, report["edge"])]["doublings"], "points": points})
    result = {"corner": corner, "library": str(library_file), "netlist": str(verilog),
              "constraints": str(CONSTRAINTS.relative_to(ROOT)), "bound": BOUND,
              "driven_fast_bound": DRIVEN_FAST_BOUND, "rows": rows,
              "generated": commit()}
    write_atomic(result_path(corner), json.dumps(result, indent=1) + "\n")
    return result


def read_rows(path, keys, what, command):
    """A result file whose every row holds `keys`; `command` writes it."""
    if not path.is_file():
        raise PathError(f"no {what} {path}; run {command} first")
    try:
        result = json.loads(path.read_text())
        rows = result["rows"]
    except (ValueError, KeyError, TypeError) as error:
        raise PathError(f"cannot read {path}: {error}") from None
    for row in rows:
        for key in keys:
            if key not in row:
                raise PathError(f"{path}: a row lacks {key}")
    return result


def read_result(corner):
    return read_rows(result_path(corner), ("path", "edge", "sta_ps", "spice_ps", "error", "stages"), "path result",
                     f"ivage path {corner}")


def difference_rows(fresh, aged):
    """Aged minus fresh path delay from OpenSTA and from ngspice, for each path and edge."""
    pairs = []
    fresh_rows = {(row["path"], row["edge"]): row for row in fresh["rows"]}
    for row in aged["rows"]:
        before = fresh_rows.get((row["path"], row["edge"]))
        if before is None:
            raise PathError(f"the fresh result has no {row['path']} path on a {row['edge']} edge")
        sta_change = row["sta_ps"] - before["sta_ps"]
        spice_change = row["spice_ps"] - before["spice_ps"]
        pairs.append({"path": row["path"], "edge": row["edge"], "sta_change_ps": sta_change,
                      "spice_change_ps": spice_change,
                      "share": (sta_change - spice_change) / spice_change if spice_change else None})
    return pairs


def markdown(results, generated):
    lines = [f"Generated by `ivage path --report` at commit {generated}; the figures below are that run's.", "",
             "# Timed paths", "",
             f"The adder of `{DESIGN.relative_to(ROOT)}` mapped onto four fa_1, with the constraints of "
             f"`{CONSTRAINTS.relative_to(ROOT)}`. Delay from the start pin's 50% crossing to the end pin's, "
             f"in ps, for each edge of the start pin; OpenSTA against ngspice as a share of ngspice's delay, "
             f"bound {BOUND:.0%}, and {DRIVEN_FAST_BOUND:.0%} fast for a path of two or more stages.", "",
             "| Corner | Path | Start edge | End edge | Stages | OpenSTA | ngspice | Error | Bound | Within |",
             "|---|---|---|---|---:|---:|---:|---:|---:|---|"]
    for result in results:
        for row in result["rows"]:
            lines.append(f"| {result['corner']} | {row['path']} {row['start']} to {row['end']} | {row['edge']} | "
                         f"{row['end_edge']} | {row['stages']} | {row['sta_ps']:.2f} | {row['spice_ps']:.2f} | "
                         f"{row['error']:+.2%} | {bound(row['error'], row['stages']):.0%} | "
                         f"{'yes' if row_within(row) else 'no'} |")
    lines.append("")
    fresh = [result for result in results if corners.parse(result["corner"]).fresh]
    aged = [result for result in results if not corners.parse(result["corner"]).fresh]
    for result in aged:
        partner = next((item for item in fresh
                        if item["corner"] == corners.parse(result["corner"]).operating_point), None)
        if partner is None:
            continue
        lines += [f"## {result['corner']} against {partner['corner']}", "",
                  "| Path | Start edge | OpenSTA change | ngspice change | OpenSTA against ngspice |",
                  "|---|---|---:|---:|---:|"]
        for pair in difference_rows(partner, result):
            share = "" if pair["share"] is None else f"{pair['share']:+.1%}"
            lines.append(f"| {pair['path']} | {pair['edge']} | {pair['sta_change_ps']:+.2f} | "
                         f"{pair['spice_change_ps']:+.2f} | {share} |")
        lines.append("")
    lines += ["## Stages", "", "Arrival at each pin of the path, OpenSTA against ngspice, in ps.", "",
              "| Corner | Path | Start edge | Pin | Edge | OpenSTA | ngspice |", "|---|---|---|---|---|---:|---:|"]
    for result in results:
        for row in result["rows"]:
            for stage in row["points"]:
                spice = "" if stage["spice_ps"] is None else f"{stage['spice_ps']:.2f}"
                lines.append(f"| {result['corner']} | {row['path']} | {row['edge']} | {stage['pin']} | "
                             f"{stage['edge']} | {stage['sta_ps']:.2f} | {spice} |")
    lines.append("")
    return "\n".join(lines)


def main(args):
    # imported here, since the fanout module imports this one
    from ivage import fanout

    if args.report:
        results = [read_result(corner) for corner in args.corners]
        fanouts = [fanout.read_result(corner) for corner in args.corners]
        text = markdown(results, commit()) + "\n".join(fanout.markdown(fanouts))
        target = build_dir() / "reports" / "path.md"
        write_atomic(target, text)
        misses = [f"{result['corner']} {row['path']} {row['edge']}: {row['error']:+.2%}{beyond(row)}"
                  for result in results for row in result["rows"] if not row_within(row)]
        misses += fanout.misses(fanouts)
        print(f"written to {target}")
        if misses:
            raise PathError(f"OpenSTA and ngspice differ by more than the bound: {'; '.join(misses)}")
        return
    if args.fanout:
        fanout.main(args.corners)
        return
    for corner in args.corners:
        result = measure(corner)
        for row in result["rows"]:
            print(f"{corner} {row['path']} {row['start']} {row['edge']} to {row['end']} {row['end_edge']}: "
                  f"OpenSTA {row['sta_ps']:.2f} ps, ngspice {row['spice_ps']:.2f} ps, {row['error']:+.2%}"
                  + ("" if row_within(row) else beyond(row)))
        misses = [row for row in result["rows"] if not row_within(row)]
        if misses:
            raise PathError(f"{corner}: {len(misses)} paths differ from ngspice by more than their bound")
