"""Liberty per cell and corner, and the merge of a corner's cells into one library."""
import json
import subprocess

from ivage import corner as corners
from ivage import states as cell_states
from ivage.char import TABLES, arc_path
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir, write_atomic
from ivage.kit import header as kit_header
from ivage.render import render

PROCESS_VALUE = 1.0

# header attributes that every merged file must share
CONVENTIONS = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions",
)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def read_json(path, what):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise IvageError(f"cannot read {what} {path}: {error}") from None


def cell_lib_path(corner, cell):
    return build_dir() / "cells" / corner / f"{cell}.lib"


def miss_path(corner, cell):
    return build_dir() / "cells" / corner / f"{cell}.miss.json"


def number(value):
    return f"{value:.7g}"


def row(values):
    return ", ".join(number(v) for v in values)


def template_name(index_1, index_2):
    return f"delay_template_{len(index_1)}x{len(index_2)}"


def template(index_1, index_2):
    return {"name": template_name(index_1, index_2),
            "index_1": ", ".join(str(i + 1) for i in range(len(index_1))),
            "index_2": ", ".join(str(i + 1) for i in range(len(index_2)))}


def library_text(corner, header, cells, templates, banner):
    return render("library.lib.j2", banner=banner, library=f"sky130_fd_sc_hd__{corner.name}", header=header,
                  corner=corner, process_value=PROCESS_VALUE, templates=templates, cells=cells,
                  default_max_transition=number(1.5))


def cell_text(kit, cell, states, arcs, capacitance):
    width, height = kit.lef_size(cell)
    inputs = []
    for pin in states["inputs"]:
        rise = capacitance["pins"][pin]["rise"]
        fall = capacitance["pins"][pin]["fall"]
        inputs.append({"name": pin, "rise": number(rise), "fall": number(fall), "capacitance": number((rise + fall) / 2)})
    outputs = []
    templates = {}
    for pin in states["outputs"]:
        timings = []
        last_slew = []
        last_load = []
        for arc in states["arcs"]:
            if arc["output"] != pin:
                continue
            result = arcs[arc["name"]]
            index_1, index_2 = result["index_1"], result["index_2"]
            last_slew.append(index_1[-1])
            last_load.append(index_2[-1])
            shape = template(index_1, index_2)
            templates[shape["name"]] = shape
            tables = [{"name": name, "template": shape["name"], "index_1": row(index_1), "index_2": row(index_2),
                       "rows": ", \\\n                        ".join(f'"{row(line)}"' for line in result["tables"][name])}
                      for name in TABLES]
            timings.append({"related": arc["related"], "sense": arc["sense"], "when": arc.get("when"),
                            "sdf_cond": arc.get("sdf_cond"), "tables": tables})
        outputs.append({"name": pin, "function": states["functions"][pin], "timings": timings,
                        "max_capacitance": number(min(last_load)), "max_transition": number(min(last_slew))})
    text = render("cell.lib.j2", cell=cell, area=number(width * height), inputs=inputs, outputs=outputs)
    return text, list(templates.values())


def write_cell(cell, corner_name):
    """Write the cell's library, or its miss report when an arc is missing or failed."""
    kit = Kit()
    cell = kit.full_name(cell)
    corner = corners.parse(corner_name)
    states = cell_states.load(cell)
    arcs = {}
    problems = []
    for arc in states["arcs"]:
        path = arc_path(corner.name, cell, arc["name"])
        if not path.is_file():
            raise IvageError(f"arc {arc['name']} of {cell} at {corner.name} has not been characterised: {path}")
        result = read_json(path, "arc result")
        if result.get("status") not in ("pass", "miss", "fail"):
            raise IvageError(f"arc result {path} has no status")
        if result["status"] != "pass":
            problems.append({"arc": arc["name"], "status": result["status"],
                             "reason": result.get("reason"), "worst_miss": result.get("worst_miss")})
        arcs[arc["name"]] = result
    capacitance_file = arc_path(corner.name, cell, "capacitance")
    if not capacitance_file.is_file():
        raise IvageError(f"pin capacitance of {cell} at {corner.name} has not been characterised: {capacitance_file}")
    target = cell_lib_path(corner.name, cell)
    report = miss_path(corner.name, cell)
    if problems:
        target.unlink(missing_ok=True)
        write_atomic(report, json.dumps({"cell": cell, "corner": corner.name, "arcs": problems}, indent=1))
        print(f"ivage liberty: {cell} left out at {corner.name}: {len(problems)} arcs miss")
        return None
    report.unlink(missing_ok=True)
    capacitance = read_json(capacitance_file, "pin capacitance")
    try:
        text, templates = cell_text(kit, cell, states, arcs, capacitance)
    except (KeyError, TypeError, IndexError) as error:
        raise IvageError(f"{cell} at {corner.name}: incomplete characterisation result ({error!r})") from None
    banner = f"Generated by ivage liberty {cell} {corner.name} at commit {commit()}"
    write_atomic(target, library_text(corner, kit_header(kit, corner.name), [text], templates, banner))
    return target


def _conventions(library):
    found = {}
    for key in CONVENTIONS:
        value = library.get(key)
        found[key] = str(value).strip('"') if value is not None else None
    conditions = [(str(group.args[0]).strip('"'), sorted((str(a.name), str(a.value)) for a in group.attributes))
                  for group in library.get_groups("operating_conditions")]
    found["operating_conditions"] = conditions
    found["voltage_map"] = sorted(str(value) for value in library.get_attributes("voltage_map"))
    return found


def merge(corner_name, cells=None):
    """One library for the corner from the per-cell files; cells with a miss report stay out."""
    from liberty.parser import parse_liberty

    kit = Kit()
    corner = corners.parse(corner_name)
    folder = build_dir() / "cells" / corner.name
    if cells:
        names = [kit.full_name(cell) for cell in cells]
    else:
        names = sorted({path.name[:-len(".lib")] for path in folder.glob("*.lib")}
                       | {path.name[:-len(".miss.json")] for path in folder.glob("*.miss.json")})
    if not names:
        raise IvageError(f"no per-cell libraries or miss reports under {folder}")
    header = kit_header(kit, corner.name)
    expected = parse_liberty(library_text(corner, header, [], [], "expected header"))
    reference_conventions = (f"the {corner.name} header", _conventions(expected))
    templates = {}
    cell_groups = []
    left_out = []
    for name in names:
        path = cell_lib_path(corner.name, name)
        if not path.is_file():
            if miss_path(corner.name, name).is_file():
                left_out.append(name)
                continue
            raise IvageError(f"no library and no miss report for {name} at {corner.name}")
        try:
            library = parse_liberty(path.read_text())
        except Exception as error:
            raise IvageError(f"cannot read {path}: {error}") from None
        conventions = _conventions(library)
        for key, value in conventions.items():
            if value != reference_conventions[1][key]:
                raise IvageError(f"{path} disagrees with {reference_conventions[0]} on {key}: "
                                 f"{value} against {reference_conventions[1][key]}")
        for group in library.get_groups("lu_table_template"):
            template_key = str(group.args[0]).strip('"')
            shape = tuple(len(group.get_array(index).ravel()) for index in ("index_1", "index_2"))
            if template_key in templates and templates[template_key]["shape"] != shape:
                raise IvageError(f"template {template_key} is used with two shapes: "
                                 f"{templates[template_key]['shape']} and {shape}")
            templates[template_key] = {"shape": shape, "name": template_key,
                                       "index_1": ", ".join(str(i + 1) for i in range(shape[0])),
                                       "index_2": ", ".join(str(i + 1) for i in range(shape[1]))}
        for group in library.get_groups("cell"):
            cell_groups.append("    " + str(group).replace("\n", "\n    ").rstrip())
    if not cell_groups:
        raise IvageError(f"every cell at {corner.name} is left out: {', '.join(left_out)}")
    banner = f"Generated by ivage merge {corner.name} at commit {commit()}"
    text = library_text(corner, header, cell_groups,
                        [templates[key] for key in sorted(templates)], banner)
    target = build_dir() / "lib" / f"{corner.name}.lib"
    write_atomic(target, text)
    write_atomic(target.with_suffix(".left_out.json"), json.dumps(left_out))
    return target, left_out


def main(args):
    if args.command == "merge":
        _, left_out = merge(args.corner, args.cells)
        if left_out:
            print(f"ivage merge: left out at {args.corner}: {', '.join(left_out)}")
    else:
        write_cell(args.cell, args.corner)
