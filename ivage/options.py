"""Transient options study: candidate deck options against a tight reference, per cell."""
import json

from ivage import char
from ivage import states as cell_states
from ivage.errors import IvageError
from ivage.kit import CELLS, REFERENCE_LIB, Kit, build_dir, reference, write_atomic

TABLES = char.TABLES

# the study's own margin, a tenth of signoff's bound
MARGIN_PCT = 0.5
MARGIN_NS = 0.0002

REFERENCE = {"options": "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-7 trtol=1",
             "max_step_ns": 0.001, "ramp_steps": 100}

# From ngspice's defaults upward. "ngspice step" leaves the largest step at ngspice's own bound
# (a fiftieth of the run); the deck of the extraction issue also held it to 20 ps and a tenth of
# the input ramp.
NGSPICE_STEP = {"max_step_ns": None, "ramp_steps": None}
RAMP_STEP = {"max_step_ns": 0.02, "ramp_steps": 10}
CANDIDATES = {
    "defaults": {"options": "", **NGSPICE_STEP},
    "gear": {"options": "method=gear", **NGSPICE_STEP},
    "gear, reltol 1e-4": {"options": "method=gear reltol=1e-4", **NGSPICE_STEP},
    "gear, reltol 1e-4, trtol 1": {"options": "method=gear reltol=1e-4 trtol=1", **NGSPICE_STEP},
    "trap, reltol 1e-4, trtol 1": {"options": "reltol=1e-4 trtol=1", **NGSPICE_STEP},
    "gear, reltol 1e-4, trtol 0.15": {"options": "method=gear reltol=1e-4 trtol=0.15", **NGSPICE_STEP},
    "gear, reltol 1e-5": {"options": "method=gear reltol=1e-5", **NGSPICE_STEP},
    "gear, reltol 1e-5, trtol 1": {"options": "method=gear reltol=1e-5 trtol=1", **NGSPICE_STEP},
    "gear, reltol 1e-5, trtol 0.15": {"options": "method=gear reltol=1e-5 trtol=0.15", **NGSPICE_STEP},
    "gear, reltol 1e-5, trtol 0.05": {"options": "method=gear reltol=1e-5 trtol=0.05", **NGSPICE_STEP},
    "gear, reltol 1e-6, trtol 1": {"options": "method=gear reltol=1e-6 trtol=1", **NGSPICE_STEP},
    "gear, reltol 1e-4, trtol 0.15, step 20 ps and ramp / 10": {
        "options": "method=gear reltol=1e-4 trtol=0.15", **RAMP_STEP},
    "gear, reltol 1e-5, trtol 0.15, step 20 ps and ramp / 10": {
        "options": "method=gear reltol=1e-5 trtol=0.15", **RAMP_STEP},
    "gear, reltol 1e-5, trtol 0.05, step 20 ps and ramp / 10": {
        "options": "method=gear reltol=1e-5 trtol=0.05", **RAMP_STEP},
}


class OptionsError(IvageError):
    pass


def result_path(cell):
    return build_dir() / "options" / f"{cell}.json"


def study_arc(cell):
    """The cell's first arc, on the smallest, middle and largest slew and load of its kit grid."""
    kit = Kit()
    arc = cell_states.load(cell)["arcs"][0]
    grid = reference(kit)["grids"][cell][f"{arc['output']}/{arc['related']}"]
    rows, columns = len(grid["index_1"]), len(grid["index_2"])
    return arc["name"], ([0, rows // 2, rows - 1], [0, columns // 2, columns - 1])


def run(cell, settings, arc_name, subgrid, name):
    """Tables and CPU per point of one option set, simulated without the cache."""
    try:
        result = char.characterise(cell, REFERENCE_LIB, arc_name, subgrid=subgrid, refine=False,
                                   folder=f"options/{name}", transient=settings, cached=False)
    except char.ArcFailure as error:
        return {"status": "fail", "reason": str(error)}
    spent = result["session_cpu_s"] - result["load_cpu_s"]
    return {"status": "pass", "tables": result["tables"], "index_1": result["index_1"], "index_2": result["index_2"],
            "points": result["points"], "runs": result["blocks"], "retried": result["retried"],
            "load_cpu_s": result["load_cpu_s"], "cpu_per_point_s": spent / result["points"]}


def compare(candidate, tight):
    """Worst error against the reference, as a share of the margin, with its table and size."""
    worst = None
    for table in TABLES:
        for row, tight_row in zip(candidate["tables"][table], tight["tables"][table], strict=True):
            for value, expected in zip(row, tight_row, strict=True):
                error = abs(value - expected)
                share = error / max(MARGIN_PCT / 100 * abs(expected), MARGIN_NS)
                if worst is None or share > worst["share"]:
                    worst = {"share": share, "table": table, "error_ns": error,
                             "error_pct": 100 * error / abs(expected) if expected else None}
    if worst is None:
        raise OptionsError("no table entries to compare")
    return worst


def study(cell):
    kit = Kit()
    cell = kit.full_name(cell)
    arc_name, subgrid = study_arc(cell)
    tight = run(cell, REFERENCE, arc_name, subgrid, "reference")
    if tight["status"] != "pass":
        raise OptionsError(f"the reference run of {cell} failed: {tight['reason']}")
    found = {"cell": cell, "arc": arc_name, "subgrid": subgrid, "reference": tight, "candidates": {}}
    for name, settings in CANDIDATES.items():
        outcome = run(cell, settings, arc_name, subgrid, name)
        if outcome["status"] == "pass":
            outcome["worst"] = compare(outcome, tight)
        found["candidates"][name] = outcome
        write_atomic(result_path(cell), json.dumps(found, indent=1))
    return found


def load_results(cells):
    results = {}
    for cell in cells:
        path = result_path(cell)
        if not path.is_file():
            raise OptionsError(f"no options study of {cell}: {path}")
        try:
            results[cell] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise OptionsError(f"garbled options study {path}: {error}") from None
        missing = [name for name in CANDIDATES if name not in results[cell]["candidates"]]
        if missing:
            raise OptionsError(f"options study of {cell} lacks {', '.join(missing)}")
    return results


def within(outcome):
    return outcome["status"] == "pass" and outcome["worst"]["share"] <= 1.0


def choose(results):
    """The cheapest candidate within the margin on every cell, by the sum of CPU per point."""
    passing = [name for name in CANDIDATES if all(within(result["candidates"][name]) for result in results.values())]
    if not passing:
        return None
    return min(passing, key=lambda name: (sum(result["candidates"][name]["cpu_per_point_s"]
                                              for result in results.values()), list(CANDIDATES).index(name)))


def report(cells):
    results = load_results(cells)
    short = [cell.replace("sky130_fd_sc_hd__", "") for cell in cells]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Candidate"]
    lines += [f"     - {name}" for name in short]
    for name, settings in CANDIDATES.items():
        step = "ngspice's step" if settings["max_step_ns"] is None else "our step"
        lines.append(f"   * - {name} (``{settings['options'] or 'no options'}``, {step})")
        for cell in cells:
            outcome = results[cell]["candidates"][name]
            if outcome["status"] != "pass":
                lines.append("     - failed")
                continue
            worst = outcome["worst"]
            lines.append(f"     - {worst['share']:.2f} ({worst['error_ns'] * 1000:.2f} ps, {worst['error_pct']:.2f}%), "
                         f"{outcome['cpu_per_point_s']:.2f} s")
    lines += ["", "Reference CPU per point: " + ", ".join(
        f"{name} {results[cell]['reference']['cpu_per_point_s']:.2f} s" for name, cell in zip(short, cells))]
    lines.append("Load of the model library: " + ", ".join(
        f"{name} {results[cell]['reference']['load_cpu_s']:.2f} s" for name, cell in zip(short, cells)))
    chosen = choose(results)
    lines.append(f"Cheapest within the margin on every cell: {chosen or 'none'}")
    return lines


def main(args):
    kit = Kit()
    cells = [kit.full_name(cell) for cell in (args.cells or CELLS)]
    if args.report:
        for line in report(cells):
            print(line)
        return
    for cell in cells:
        found = study(cell)
        for name, outcome in found["candidates"].items():
            figure = (f"{outcome['worst']['share']:.2f} of margin, {outcome['cpu_per_point_s']:.3f} s a point"
                      if outcome["status"] == "pass" else outcome["reason"])
            print(f"{cell} {name}: {figure}")
