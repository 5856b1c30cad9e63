"""Input pin capacitance per edge: the charge that the pin draws from the start of its ramp until the
ramp has covered CHARGE_SHARE of the swing, over that share of the swing.

The share is 70%, the one of the shares measured (the charge to 50%, 70%, 80% and 100% of the ramp and
the whole charge) whose figures are best over the timed paths of make path, the drift check and signoff's
capacitance items (Results, section "Pin capacitance"). No threshold of the kit's libraries names it."""
import json

from ivage import corner as corners
from ivage import states as cell_states
from ivage.age import netlist_path
from ivage.char import RAMP_START, SETTLE_FRACTION, TRANSIENT, arc_path, connections, largest_step, unit
from ivage.errors import IvageError
from ivage.kit import Kit, reference, write_atomic
from ivage.spice import render_deck, run

# settling time after the edge, on top of three ramp times
SETTLE_NS = 2.0
# share of the swing over which each edge's charge is counted, from the start of the ramp
CHARGE_SHARE = 0.7


def benches(kit, cell, states, grids):
    """Two instances per arc, one for each edge of its related pin: side state tied, each output loaded."""
    found = []
    for index, arc in enumerate(states["arcs"]):
        edges = []
        for edge in ("rise", "fall"):
            name = f"{edge}{index}"

            def output_node(port, name=name, arc=arc):
                return f"out{name}" if port == arc["output"] else f"other{name}_{port.lower()}"

            nodes = connections(kit, cell, arc, states["outputs"], f"in{name}", output_node)
            loads = [(output_node(port), grids[f"{port}/{arc['related']}"]["index_2"][1])
                     for port in states["outputs"]]
            edges.append({"name": name, "edge": edge, "connections": nodes, "loads": loads})
        found.append({"index": index, "arc": arc, "edges": edges})
    return found


def characterise(cell, corner_name):
    kit = Kit()
    cell = kit.full_name(cell)
    corner = corners.parse(corner_name)
    states = cell_states.load(cell)
    data = reference(kit, corner.name)
    header = data["header"]
    grids = data["grids"][cell]
    time = unit(header, "time_unit")
    capacitance = unit(header, "capacitive_load_unit")
    slews = next(iter(grids.values()))["index_1"]
    slew = slews[len(slews) // 2]
    lower = header["slew_lower_threshold_pct_rise"] / 100
    upper = header["slew_upper_threshold_pct_rise"] / 100
    ramp = slew * header["slew_derate_from_library"] / (upper - lower)
    t1 = RAMP_START
    stop = t1 + 3 * ramp + SETTLE_NS
    step = largest_step(TRANSIENT, ramp, stop)
    found = benches(kit, cell, states, grids)
    for bench in found:
        for edge in bench["edges"]:
            edge["start"], edge["end"] = (0, corner.vdd) if edge["edge"] == "rise" else (corner.vdd, 0)
            edge["threshold"] = f"{(t1 + CHARGE_SHARE * ramp) * time:.6e}"
            edge["loads"] = [{"node": node, "value": f"{load * capacitance:.6e}"} for node, load in edge["loads"]]
    deck = render_deck("capacitance.sp.j2", cell=cell, corner=corner, models=kit.models,
                       netlist=netlist_path(cell, corner.name).resolve(), options=TRANSIENT["options"],
                       benches=found, t1=f"{t1 * time:.6e}", t1_end=f"{(t1 + ramp) * time:.6e}",
                       stop=f"{stop * time:.6e}", last=f"{(stop - step) * time:.6e}", step=f"{step * time:.6e}")
    record = run(deck, f"cap/{corner.name}/{cell}", expect=1)[0]
    pins = {}
    for bench in found:
        index = bench["index"]
        arc = bench["arc"]
        rises = arc["sense"] == "positive_unate"
        after_rise, after_fall = record[f"high{index}"], record[f"low{index}"]
        expected = (corner.vdd, 0.0) if rises else (0.0, corner.vdd)
        if (abs(after_rise - expected[0]) > SETTLE_FRACTION * corner.vdd
                or abs(after_fall - expected[1]) > SETTLE_FRACTION * corner.vdd):
            raise IvageError(f"{cell} arc {arc['name']}: output did not settle in the capacitance run")
        charges = [record.get(f"q{edge}{index}") for edge in ("rise", "fall")]
        if None in charges:
            raise IvageError(f"{cell} arc {arc['name']}: the capacitance run measured no charge")
        rise, fall = (abs(charge) / (CHARGE_SHARE * corner.vdd) / capacitance for charge in charges)
        pin = pins.setdefault(arc["related"], {"rise": 0.0, "fall": 0.0, "rise_state": None, "fall_state": None})
        if rise > pin["rise"]:
            pin["rise"], pin["rise_state"] = rise, arc["name"]
        if fall > pin["fall"]:
            pin["fall"], pin["fall_state"] = fall, arc["name"]
    missing = [pin for pin in states["inputs"] if pin not in pins]
    if missing:
        raise IvageError(f"{cell}: no arc drives input {', '.join(missing)}, so its capacitance is not measured")
    return {"cell": cell, "corner": corner.name, "slew": slew, "pins": pins}


def main(args):
    kit = Kit()
    cell = kit.full_name(args.cell)
    result = characterise(cell, args.corner)
    write_atomic(arc_path(args.corner, cell, "capacitance"), json.dumps(result, indent=1))
