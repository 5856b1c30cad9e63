"""Paths into fanouts and chains of real input pins: OpenSTA against ngspice on the same netlist of extracted
cells."""
import json
import subprocess
import tomllib
from pathlib import Path

from ivage import path as paths
from ivage import sta
from ivage.draw import library_path, read_library
from ivage.errors import IvageError
from ivage.kit import build_dir, write_atomic
from ivage.liberty import commit
from ivage.mapping import read_library as read_functions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "sta" / "fanout.toml"
DESIGNS = ROOT / "designs" / "fanout"
CONSTRAINTS = ROOT / "sta" / "fanout"
KEYS = {"design", "start", "end", "edge", "transition"}

JSON_SCRIPT = """read_liberty -lib {library}
read_verilog {design}
hierarchy -check -top {top}
write_json {result}
"""


class FanoutError(IvageError):
    pass


def result_path(corner):
    return build_dir() / "path" / "fanout" / f"{corner}.json"


def case_name(case):
    return f"{case['design']} {case['edge']} {case['transition'] * 1e3:g} ps"


def read_cases(path=CASES):
    """The case list; each case names a design with its netlist and constraints, a start edge and a transition."""
    path = Path(path)
    if not path.is_file():
        raise FanoutError(f"no fanout case list {path}")
    try:
        cases = tomllib.loads(path.read_text())["case"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise FanoutError(f"{path}: not a list of [[case]] tables ({error})") from None
    if not isinstance(cases, list) or not cases:
        raise FanoutError(f"{path}: no case")
    names = set()
    for number, case in enumerate(cases, 1):
        where = f"{path} case {number}"
        if set(case) != KEYS:
            raise FanoutError(f"{where}: keys {', '.join(sorted(case))}, not {', '.join(sorted(KEYS))}")
        if case["edge"] not in paths.EDGES:
            raise FanoutError(f"{where}: edge {case['edge']!r} is neither rise nor fall")
        transition = case["transition"]
        if isinstance(transition, bool) or not isinstance(transition, (int, float)) or not transition > 0:
            raise FanoutError(f"{where}: transition {transition!r} is not a positive number of ns")
        for key in ("design", "start", "end"):
            if not isinstance(case[key], str) or not case[key]:
                raise FanoutError(f"{where}: {key} is not a name")
        name = case_name(case)
        if name in names:
            raise FanoutError(f"{where}: {name} is listed twice")
        names.add(name)
    return cases


def design_files(design):
    verilog, constraints = DESIGNS / f"{design}.v", CONSTRAINTS / f"{design}.sdc"
    for file in (verilog, constraints):
        if not file.is_file():
            raise FanoutError(f"design {design}: no file {file}")
    return verilog, constraints


def read_design(library_file, design, work):
    """The design's netlist as Yosys reads it against the library, in the path deck's form."""
    verilog, _ = design_files(design)
    work.mkdir(parents=True, exist_ok=True)
    result = work / f"{design}.json"
    script = work / f"{design}.ys"
    script.write_text(JSON_SCRIPT.format(library=Path(library_file).resolve(), design=verilog, top=design,
                                         result=result.name))
    try:
        run = subprocess.run(["yosys", "-q", "-s", script.name], cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise FanoutError("yosys not found on PATH") from None
    if run.returncode != 0:
        errors = [line.strip() for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line]
        raise FanoutError(f"yosys cannot read {verilog}: {errors[0] if errors else f'exit code {run.returncode}'}")
    return paths.read_netlist(result, design)


def case_constraints(case, work):
    """The design's constraints with the case's input transition at its start port, as one SDC file."""
    _, constraints = design_files(case["design"])
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / f"{case['design']}_{case['edge']}_{case['transition']:g}.sdc"
    sdc.write_text(constraints.read_text().rstrip("\n")
                   + f"\nset_input_transition {case['transition']:g} [get_ports {case['start']}]\n")
    return sdc, paths.read_constraints(sdc)


def measure(corner, cases=None):
    """Every case at one corner: OpenSTA's arrival at the end and ngspice's delay to it."""
    cases = read_cases() if cases is None else cases
    library_file = library_path(corner)
    library = read_library(library_file)
    functions = {cell.name: cell for cell in read_functions(library_file).cells}
    work = build_dir() / "work" / "fanout" / corner
    rows = []
    netlists_read = {}
    for case in cases:
        design = case["design"]
        if design not in netlists_read:
            netlists_read[design] = read_design(library_file, design, work)
        netlist = netlists_read[design]
        missing = sorted({instance["cell"] for instance in netlist["instances"]} - set(functions))
        if missing:
            raise FanoutError(f"{library_file} has no cell {', '.join(missing)} that {design} uses")
        sdc, constraints = case_constraints(case, work)
        verilog, _ = design_files(design)
        request = ("max", case["edge"], case["start"], case["end"])
        tag = f"fanout/{corner}/{design}/{case['edge']}/{case['transition']:g}"
        report, = sta.run(tag, library_file, verilog, design, sdc, [request])
        netlists = paths.cell_netlists(corner, {instance["cell"] for instance in netlist["instances"]})
        values, doublings = paths.simulate(corner, library, netlist, functions, constraints, case["start"],
                                           case["edge"], [case["end"]], netlists, f"path/{tag}", top=design)
        end = values[case["end"]]
        if end["edge"] != report["end_edge"]:
            raise FanoutError(f"{case_name(case)}: OpenSTA's {case['end']} ends {report['end_edge']}, the "
                              f"library's functions give {end['edge']}")
        sta_s = report["arrival"] * library["time"]
        rows.append({"case": case_name(case), **case, "end_edge": end["edge"], "stages": paths.stage_count(report),
                     "sta_ps": sta_s * 1e12,
                     "spice_ps": end["delay"] * 1e12, "error": paths.error(sta_s, end["delay"]),
                     "doublings": doublings})
    result = {"corner": corner, "library": str(library_file), "cases": str(CASES.relative_to(ROOT)),
              "bound": paths.BOUND, "driven_fast_bound": paths.DRIVEN_FAST_BOUND, "rows": rows,
              "generated": commit()}
    write_atomic(result_path(corner), json.dumps(result, indent=1) + "\n")
    return result


def read_result(corner):
    result = paths.read_rows(result_path(corner), ("case", "edge", "end_edge", "stages", "sta_ps", "spice_ps", "error"),
                             "fanout result", f"ivage path --fanout {corner}")
    if not result["rows"]:
        raise FanoutError(f"{result_path(corner)} holds no case")
    return result


def markdown(results):
    lines = ["# Paths into fanouts", "",
             f"Each case of `{CASES.relative_to(ROOT)}` from its start port to its end net, through nets that drive "
             f"real input pins (`designs/fanout/`), delay from 50% to 50% in ps; OpenSTA against ngspice as a share of "
             f"ngspice's delay, bound {paths.BOUND:.0%}, and {paths.DRIVEN_FAST_BOUND:.0%} fast for a path of two or "
             f"more stages.", "",
             "| Corner | Case | End edge | Stages | OpenSTA | ngspice | Error | Bound | Within |",
             "|---|---|---|---:|---:|---:|---:|---:|---|"]
    for result in results:
        for row in result["rows"]:
            within = "yes" if paths.row_within(row) else "no"
            lines.append(f"| {result['corner']} | {row['case']} | {row['end_edge']} | {row['stages']} | "
                         f"{row['sta_ps']:.2f} | {row['spice_ps']:.2f} | {row['error']:+.2%} | "
                         f"{paths.bound(row['error'], row['stages']):.0%} | {within} |")
    lines.append("")
    return lines


def misses(results):
    """Every case beyond its bound, at every corner."""
    return [f"{result['corner']} {row['case']}: {row['error']:+.2%}{paths.beyond(row)}"
            for result in results for row in result["rows"] if not paths.row_within(row)]


def main(corners):
    for corner in corners:
        result = measure(corner)
        for row in result["rows"]:
            print(f"{corner} {row['case']} to {row['end']} {row['end_edge']}: OpenSTA {row['sta_ps']:.2f} ps, "
                  f"ngspice {row['spice_ps']:.2f} ps, {row['error']:+.2%}"
                  + ("" if paths.row_within(row) else paths.beyond(row)))
        missed = misses([result])
        if missed:
            raise FanoutError(f"{corner}: {len(missed)} fanout paths differ from ngspice by more than their bound")
