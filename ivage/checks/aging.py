"""ivage check aging: the product's stages on clkinv_8 against a hand calculation and a second deck."""
import csv
import json
import math
import os
import shutil
import time
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from ivage import age, capacitance, char, extract, liberty, spice, states, stress
from ivage.corner import PROFILE_DIR, parse
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir, cache_dir, reference, write_atomic

CELL = "sky130_fd_sc_hd__clkinv_8"
ARC = "A_Y"
INPUT = "A"
OUTPUT = "Y"
PMOS_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
OPERATING_POINTS = ("tt_025C_1v80", "tt_125C_1v80", "tt_n40C_1v80")
HOT, ROOM, COLD = OPERATING_POINTS[1], OPERATING_POINTS[0], OPERATING_POINTS[2]
STRESS = "nbti_10y_sp50"

# Stress alone at this corner puts a 1.60 V point into the hand calculation, where S < 1.
STRESS_ONLY = "ss_100C_1v60_nbti_10y_sp50"

# Kit grid indices of the 2 x 2 sub-grid. Slews of 0.023 and 0.28 ns with loads of 7 fF and 0.37 pF
# give rise increments of 2.7 to 42 ps at 25 C and 1.4 to 23 ps at -40 C, so the largest sits far
# above the 0.5 ps floor and a 10% miss is several picoseconds. The 10 ps slew adds nothing, and
# the 1.38 pF load only lengthens every run.
SLEW_INDICES = (1, 4)
LOAD_INDICES = (2, 5)

# bounds
DVTH_PCT = 0.5
RISE_PCT = 10.0
RISE_PS = 0.5

# hand calculation constants
BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15
REFERENCE_VGS = 1.80
TOX_M = 4.23e-9  # toxe of every pfet_01v8_hvt bin in the kit's combined models
BIAS_TOLERANCE_V = 1e-3

# second deck
DECK_OPTIONS = "reltol=1e-5 abstol=1e-13"
EDGE_NS = 0.1
WINDOW_NS = 4.0
STEP_PS = 1.0
MAX_STEP_PS = 5.0
SETTLE_FRACTION = 0.02

PHRASES = {
    "dvth": "dVth off the hand calculation at",
    "deck": "rise increment off the second deck at",
    "fall": "fall increment above the rise increment at",
    "positive": "rise increment not positive at",
    "order": "hot and cold out of order at",
    "missing": "arc value missing at",
    "stage": "stage failed at",
    "bias": "PMOS bias unlike the hand calculation at",
    "hand": "hand calculation failed at",
    "second": "second deck failed at",
    "crash": "check stopped in",
}

# own units, kept apart from the Stress stage's parser
UNITS = {
    "V": ("V", 1.0), "mV": ("V", 1e-3),
    "eV": ("eV", 1.0), "meV": ("eV", 1e-3),
    "K": ("K", 1.0),
    "MV/cm": ("V/m", 1e8), "kV/cm": ("V/m", 1e5), "V/cm": ("V/m", 1e2), "V/m": ("V/m", 1.0),
    "": ("", 1.0),
}
MODEL_DIMENSIONS = {"A": "V", "n": "", "EA": "eV", "Tref": "K", "E0": "V/m"}


class CheckError(IvageError):
    pass


# Comparisons

def percent_off(value, reference_value):
    return 100 * abs(value - reference_value) / abs(reference_value)


def dvth_agrees(product, hand, pct=DVTH_PCT):
    return abs(product - hand) <= pct / 100 * abs(hand)


def rise_agrees(library_ps, deck_ps, pct=RISE_PCT, floor_ps=RISE_PS):
    """Liberty rise increment against the second deck's, within pct of the deck's or floor_ps."""
    return abs(library_ps - deck_ps) <= max(pct / 100 * abs(deck_ps), floor_ps)


def largest_point(increments):
    """Grid point with the largest increment; the first one listed on a tie."""
    if not increments:
        raise CheckError("no increments to pick the largest from")
    best = None
    for point, value in increments.items():
        if best is None or value > increments[best]:
            best = point
    return best


def fall_below_rise(fall_ps, rise_ps):
    return fall_ps < rise_ps


def rise_positive(rise_ps):
    return rise_ps > 0


def hot_over_cold(hot_ps, room_ps, cold_ps):
    return hot_ps > room_ps > cold_ps


# Liberty read-back

def read_arc(path, cell=CELL, output=OUTPUT, related=INPUT):
    """Index values in ns and pF and cell_rise and cell_fall in ps of one arc of a written library."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no library {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"cannot read {path}: {type(error).__name__}: {error}") from None
    try:
        time_unit = str(library["time_unit"]).strip('"')
        load_unit = library["capacitive_load_unit"]
        scale = {"1ns": 1e3, "1ps": 1.0}[time_unit]
        load_scale = float(load_unit[0]) * {"pf": 1.0, "ff": 1e-3}[str(load_unit[1]).strip('"').lower()]
        group = library.get_group("cell", cell)
        pin = group.get_group("pin", output) if group is not None else None
        timings = [timing for timing in pin.get_groups("timing")
                   if str(timing["related_pin"]).strip('"') == related] if pin is not None else []
        if len(timings) != 1:
            raise CheckError(f"{path}: {len(timings)} timing groups of {cell} {output} from {related}, one expected")
        tables = {}
        for name in ("cell_rise", "cell_fall"):
            table = timings[0].get_group(name)
            if table is None:
                raise CheckError(f"{path}: no {name} in {cell} {output} from {related}")
            index_1 = [float(value) for value in table.get_array("index_1").ravel()]
            index_2 = [float(value) for value in table.get_array("index_2").ravel()]
            values = table.get_array("values")
            if values.shape != (len(index_1), len(index_2)):
                raise CheckError(f"{path}: {name} has shape {values.shape} for {len(index_1)} x {len(index_2)} indices")
            tables[name] = {"index_1": index_1, "index_2": [value * load_scale for value in index_2],
                            "values": [[float(value) * scale for value in line] for line in values]}
        header = {key: float(library[key]) for key in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_derate_from_library")}
    except CheckError:
        raise
    except Exception as error:
        raise CheckError(f"cannot read the {cell} {output} arc of {path}: {type(error).__name__}: {error}") from None
    return {"path": str(path), "header": header, "tables": tables}


def point_values(arc, slews, loads, path):
    """cell_rise and cell_fall in ps at each (slew, load) of the sub-grid."""
    result = {}
    for name, table in arc["tables"].items():
        for slew in slews:
            row = [i for i, value in enumerate(table["index_1"]) if math.isclose(value, slew, rel_tol=1e-5)]
            for load in loads:
                column = [j for j, value in enumerate(table["index_2"]) if math.isclose(value, load, rel_tol=1e-5)]
                if len(row) != 1 or len(column) != 1:
                    raise CheckError(f"{path}: {name} has no value at slew {slew:g} ns and load {load:g} pF")
                value = table["values"][row[0]][column[0]]
                if not math.isfinite(value):
                    raise CheckError(f"{path}: {name} at slew {slew:g} ns and load {load:g} pF is {value}")
                result.setdefault((slew, load), {})[name] = value
    return result


# Hand calculation

def read_quantity(text, dimension, where):
    if isinstance(text, bool):
        raise CheckError(f"{where}: {text!r} is not a quantity")
    if isinstance(text, (int, float)) and dimension == "":
        return float(text)
    if not isinstance(text, str):
        raise CheckError(f"{where}: {text!r} carries no unit")
    parts = text.split()
    if len(parts) not in (1, 2):
        raise CheckError(f"{where}: cannot read {text!r}")
    unit = parts[1] if len(parts) == 2 else ""
    if unit not in UNITS or UNITS[unit][0] != dimension:
        raise CheckError(f"{where}: {text!r} is not in a unit of {dimension or 'a plain number'}")
    try:
        value = float(parts[0])
    except ValueError:
        raise CheckError(f"{where}: cannot read {text!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not finite")
    return value * UNITS[unit][1]


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None


def read_model(path=PROFILE_DIR / "nbti.toml"):
    data = read_toml(path)
    missing = [key for key in MODEL_DIMENSIONS if key not in data]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    return {key: read_quantity(data[key], dimension, f"{path} {key}") for key, dimension in MODEL_DIMENSIONS.items()}


def input_probability(profile_name, pin=INPUT, folder=PROFILE_DIR):
    """Probability that `pin` is 1 under a signal-probability profile."""
    path = Path(folder) / f"{profile_name}.toml"
    data = read_toml(path)
    if data.get("kind") != "probability":
        raise CheckError(f"{path}: the hand calculation covers signal-probability profiles only")
    text = data.get("pins", {}).get(pin, data.get("probability"))
    value = read_quantity(text, "", f"{path} {pin}")
    if not 0 <= value <= 1:
        raise CheckError(f"{path}: probability {value} of {pin} is outside 0 to 1")
    return value


def bias_term(vgs, vth0, tox=TOX_M, e0=2e8, reference_vgs=REFERENCE_VGS):
    if vgs <= vth0:
        return 0.0
    field_now = (vgs - vth0) / tox
    field_reference = (reference_vgs - vth0) / tox
    return (vgs - vth0) / (reference_vgs - vth0) * math.exp((field_now - field_reference) / e0)


def hand_dvth(model, vgs, vth0, temp_c, duty, years, tox=TOX_M):
    """dVth of a PMOS stressed at |Vgs| = vgs for a fraction `duty` of `years`."""
    temperature = temp_c + ZERO_CELSIUS
    thermal = math.exp(model["EA"] / BOLTZMANN_EV * (1 / model["Tref"] - 1 / temperature))
    return (model["A"] * bias_term(vgs, vth0, tox, model["E0"]) * thermal
            * (duty * years) ** model["n"])


def read_vth0(process, temp):
    path = stress.vth0_path(process, temp)
    try:
        value = json.loads(path.read_text())["vth0"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"no |Vth0| measured by the product in {path}: {error}") from None
    if not isinstance(value, (int, float)) or not 0 < value < 1.8:
        raise CheckError(f"{path}: |Vth0| {value!r} is not a threshold")
    return float(value)


def stressed_vgs(bias_file, vdd, devices):
    """|Vgs| of each PMOS with the input low, after checking Vdd there and 0 with the input high."""
    try:
        data = json.loads(Path(bias_file).read_text())
        vectors = [vector["inputs"][INPUT] for vector in data["vectors"]]
        pmos = {device["name"]: [float(bias["vgs"]) for bias in device["bias"]] for device in data["pmos"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the PMOS bias {bias_file}: {error}") from None
    if sorted(vectors) != [0, 1]:
        raise CheckError(f"{bias_file}: vectors {vectors}, expected {INPUT}=0 and {INPUT}=1")
    problems = []
    for device in devices:
        if device not in pmos:
            problems.append(f"{device} missing")
            continue
        for value, vgs in zip(vectors, pmos[device]):
            expected = -vdd if value == 0 else 0.0
            if abs(vgs - expected) > BIAS_TOLERANCE_V:
                problems.append(f"{device} Vgs {vgs:.4f} V with {INPUT}={value}, {expected:.2f} V assumed")
    if problems:
        raise CheckError("; ".join(problems))
    return {device: vdd for device in devices}


# Netlist copy with the hand-calculated shifts

def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_ports(text, cell):
    for line in join_lines(text):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CheckError(f"no subcircuit {cell} in the extracted netlist")


def pmos_gates(text):
    """Gate node of every pfet_01v8_hvt in netlist order."""
    gates = {}
    for line in join_lines(text):
        fields = [word for word in line.split() if "=" not in word]
        if len(fields) >= 6 and fields[0][0] in "XxMm" and fields[5] == PMOS_MODEL:
            gates[fields[0]] = fields[2]
    return gates


def shifted_copy(text, cell, renamed, shifts):
    """The netlist with the subcircuit renamed and a gate source in series with each shifted PMOS."""
    result = []
    placed = set()
    for line in join_lines(text):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends") and len(fields) > 1 and fields[1] == cell:
            fields[1] = renamed
            line = " ".join(fields)
        elif fields and fields[0] in shifts and len(fields) >= 6 and fields[5] == PMOS_MODEL:
            device = fields[0]
            gate = fields[2]
            inner = f"{gate}_aged_{device}"
            fields[2] = inner
            result.append(" ".join(fields))
            result.append(f"Vage_{device} {inner} {gate} DC {shifts[device]:.6g}")
            placed.add(device)
            continue
        result.append(line)
    missing = sorted(set(shifts) - placed)
    if missing:
        raise CheckError(f"PMOS {', '.join(missing)} not found in the extracted netlist")
    return "\n".join(result) + "\n"


# Second deck

def second_deck(corner, netlist_text, shifts, header, points, folder, kit):
    """Fresh and aged rise and fall delays in ps at each (slew, load), from the check's own deck."""
    renamed = f"{CELL}__check_aged"
    fresh_path = folder / "fresh.spice"
    aged_path = folder / "aged.spice"
    write_atomic(fresh_path, netlist_text)
    write_atomic(aged_path, shifted_copy(netlist_text, CELL, renamed, shifts))
    ports = subckt_ports(netlist_text, CELL)
    vdd = corner.vdd
    if header["input_threshold_pct_rise"] != header["output_threshold_pct_rise"]:
        raise CheckError("input and output delay thresholds differ")
    swing = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    benches = []
    for number, (slew, load) in enumerate(points):
        ramp = slew * header["slew_derate_from_library"] / swing
        down = EDGE_NS + WINDOW_NS

        def connect(version):
            nodes = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0",
                     INPUT: f"drive{number}", OUTPUT: f"{version}_out{number}"}
            if set(ports) != set(nodes):
                raise CheckError(f"{CELL} ports {ports} are not {sorted(nodes)}")
            return [nodes[port] for port in ports]

        benches.append({
            "tag": number,
            "up_start": f"{EDGE_NS:.6g}n", "up_end": f"{EDGE_NS + ramp:.6g}n",
            "down_start": f"{down:.6g}n", "down_end": f"{down + ramp:.6g}n",
            "fresh_ports": connect("fresh"), "aged_ports": connect("aged"),
            "load": f"{load:.6g}p",
        })
    stop = EDGE_NS + 2 * WINDOW_NS
    deck = spice.render_deck(
        "aging_check.sp.j2", cell=CELL, corner=corner.name, models=kit.models, process=corner.process,
        fresh_netlist=fresh_path.resolve(), aged_netlist=aged_path.resolve(), temp=f"{corner.temp:g}",
        options=DECK_OPTIONS, vdd=f"{vdd:g}", benches=benches, fresh_cell=CELL, aged_cell=renamed,
        step=f"{STEP_PS:g}p", stop=f"{stop:.6g}n", max_step=f"{MAX_STEP_PS:g}p",
        vmid=f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}")
    records = spice.run(deck, f"check_aging/{corner.name}", expect=len(points))
    result = {}
    for number, (point, record) in enumerate(zip(points, records)):
        if record.get("bench") != number:
            raise CheckError(f"second deck result line {number} is for bench {record.get('bench')}")
        for version in ("fresh", "aged"):
            low, high = record[f"{version}_low"], record[f"{version}_high"]
            if abs(low) > SETTLE_FRACTION * vdd or abs(high - vdd) > SETTLE_FRACTION * vdd:
                raise CheckError(f"{version} output at slew {point[0]:g} ns, load {point[1]:g} pF "
                                 f"did not settle: {low:.3g} V and {high:.3g} V")
        result[point] = {key: record[key] * 1e12 for key in ("fresh_rise", "fresh_fall", "aged_rise", "aged_fall")}
    return result


# Whole check

@dataclass
class Report:
    failures: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    summary: str = ""
    seconds: float = 0.0

    def fail(self, kind, where, text):
        line = f"aging check: {PHRASES[kind]} {where}: {text}"
        self.failures.append(line)
        print(line, flush=True)


@contextmanager
def own_build(folder):
    """The check's own build folder, with the cache of the build that it runs in."""
    before = {name: os.environ.get(name) for name in ("IVAGE_BUILD", "IVAGE_CACHE")}
    os.environ["IVAGE_CACHE"] = str(cache_dir().resolve())
    os.environ["IVAGE_BUILD"] = str(folder)
    try:
        yield
    finally:
        for name, value in before.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def clean(folder):
    """Every stage output goes before a run, so nothing built before can stand in for a stage. The
    cache lies outside the folder, and its keys cover each deck with every file that it reads."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()


def stage(report, where, name, action):
    """Run one product stage; any error is a failure of the check, never a skip."""
    try:
        action()
    except Exception as error:
        report.fail("stage", where, f"{name}: {type(error).__name__}: {error}")
        return False
    return True


def characterise_arc(cell, corner):
    subgrid = (list(SLEW_INDICES), list(LOAD_INDICES))
    try:
        result = char.characterise(cell, corner, ARC, subgrid=subgrid, refine=False)
    except char.ArcFailure as error:
        result = {"cell": cell, "corner": corner, "arc": {"name": ARC}, "status": "fail", "reason": str(error)}

    write_atomic(char.arc_path(corner, cell, ARC), json.dumps(result, indent=1))
    return result


def build_corner(report, corner):
    def pin_capacitance():
        result = capacitance.characterise(CELL, corner)
        write_atomic(char.arc_path(corner, CELL, "capacitance"), json.dumps(result, indent=1))

    def write():
        if liberty.write_cell(CELL, corner) is None:
            raise CheckError(f"the Liberty writer left {CELL} out at {corner}")

    for name, action in (("Age", lambda: age.age(CELL, corner)),
                         ("Characterise", lambda: characterise_arc(CELL, corner)),
                         ("capacitance", pin_capacitance), ("Write", write)):
        if not stage(report, corner, name, action):
            return


def run_stages(report, kit):
    aged = [f"{point}_{STRESS}" for point in OPERATING_POINTS]
    if not stage(report, CELL, "Extract", lambda: extract.extract(kit, CELL)):
        return False

    def whole_states():
        data = states.states(CELL, kit=kit)
        states.write(data)

    if not stage(report, CELL, "States", whole_states):
        return False
    for corner in aged + [STRESS_ONLY]:
        point = parse(corner).operating_point
        if not stage(report, point, "States bias",
                     lambda: states.write_bias(states.corner_bias(CELL, point, kit=kit))):
            continue
        stage(report, corner, "Stress", lambda: stress.stress(CELL, corner, kit=kit))
    for point, corner in zip(OPERATING_POINTS, aged):
        build_corner(report, point)
        build_corner(report, corner)
    return True


def compare_dvth(report, model, probability, devices):
    """Hand-calculated shift of each PMOS at each aged corner, after comparing the product's with it."""
    hand = {}
    for corner_name in [f"{point}_{STRESS}" for point in OPERATING_POINTS] + [STRESS_ONLY]:
        corner = parse(corner_name)
        try:
            vgs = stressed_vgs(states.bias_path(CELL, corner.operating_point), corner.vdd, devices)
        except CheckError as error:
            report.fail("bias", corner.name, str(error))
            continue
        path = stress.report_path(CELL, corner.name)
        if not path.is_file():
            report.fail("dvth", corner.name, f"the Stress stage wrote no report {path}")
            continue
        try:
            with open(path, newline="") as stream:
                rows = {row.get("device"): row for row in csv.DictReader(stream)}
            vth0 = read_vth0(corner.process, corner.temp)
        except (OSError, csv.Error, CheckError) as error:
            report.fail("dvth", corner.name, str(error))
            continue
        # Only the A = 0 vector stresses a PMOS, so the equivalent-time sum reduces to D = P(A = 0).
        shifts = {device: hand_dvth(model, vgs[device], vth0, corner.temp, 1 - probability, corner.years)
                  for device in devices}
        hand[corner.name] = {"vth0": vth0, "shifts": shifts}
        product = []
        off = {}
        for device, gate in devices.items():
            row = rows.get(device)
            try:
                value = float(row["dvth_v"])
                if row["gate"] != gate:
                    raise ValueError(f"gate {row['gate']}, the netlist has {gate}")
            except (TypeError, KeyError, ValueError) as error:
                report.fail("dvth", f"{corner.name} {device}", f"stress report row unreadable: {error!r}")
                continue
            product.append(value)
            if not math.isfinite(value) or not dvth_agrees(value, shifts[device]):
                off.setdefault((value, shifts[device]), []).append(device)

        # devices with the same values share one line
        for (value, expected), names in off.items():
            report.fail("dvth", f"{corner.name} {' '.join(names)}",
                        f"ivage {value * 1e3:.3f} mV, hand {expected * 1e3:.3f} mV "
                        f"(|Vth0| {vth0:.4f} V from ivage, bound {DVTH_PCT:g}%)")
        extra = sorted(set(rows) - set(devices))
        if extra:
            report.fail("dvth", corner.name, f"stress report lists devices that are no PMOS: {', '.join(extra)}")
        hand[corner.name]["product"] = product
    return hand


def library_points(report, corner, slews, loads):
    path = liberty.cell_lib_path(corner, CELL)
    try:
        arc = read_arc(path)
        return arc, point_values(arc, slews, loads, path)
    except CheckError as error:
        report.fail("missing", corner, str(error))
        return None, None


def compare_arcs(report, kit, hand, netlist_text, slews, loads):
    points = [(slew, load) for slew in slews for load in loads]
    chosen = {}
    increments = {}
    for point_name in OPERATING_POINTS:
        corner_name = f"{point_name}_{STRESS}"
        corner = parse(corner_name)
        fresh_arc, fresh = library_points(report, point_name, slews, loads)
        _, aged = library_points(report, corner_name, slews, loads)
        if fresh is None or aged is None:
            continue
        rise = {point: aged[point]["cell_rise"] - fresh[point]["cell_rise"] for point in points}
        fall = {point: aged[point]["cell_fall"] - fresh[point]["cell_fall"] for point in points}
        increments[point_name] = rise

        # Only the pull-up ages, so the fall increment stays near zero or below while the rise
        # increment is over a picosecond everywhere. Both hold at every point, not just the largest.
        for point in points:
            where = f"{corner_name} slew {point[0]:g} ns load {point[1]:g} pF"
            if not rise_positive(rise[point]):
                report.fail("positive", where, f"Liberty rise increment {rise[point]:.3f} ps")
            if not fall_below_rise(fall[point], rise[point]):
                report.fail("fall", where, f"Liberty fall increment {fall[point]:.3f} ps, "
                                           f"rise increment {rise[point]:.3f} ps")
        best = largest_point(rise)
        chosen[point_name] = best
        where = f"{corner_name} slew {best[0]:g} ns load {best[1]:g} pF"
        if corner_name not in hand:
            report.fail("second", where, "no hand-calculated shifts to apply")
            continue
        try:
            deck = second_deck(corner, netlist_text, hand[corner_name]["shifts"], fresh_arc["header"], points,
                               build_dir() / "check" / corner_name, kit)
        except Exception as error:
            report.fail("second", where, f"{type(error).__name__}: {error}")
            continue
        deck_rise = deck[best]["aged_rise"] - deck[best]["fresh_rise"]
        if not rise_agrees(rise[best], deck_rise):
            report.fail("deck", where, f"Liberty {rise[best]:.3f} ps, second deck {deck_rise:.3f} ps "
                                       f"(bound {RISE_PCT:g}% or {RISE_PS:g} ps)")
        report.rows.append({
            "corner": corner_name, "point": best, "vth0": hand[corner_name]["vth0"],
            "hand": max(hand[corner_name]["shifts"].values()),
            "product": max(hand[corner_name].get("product") or [float("nan")]),
            "rise": rise[best], "deck_rise": deck_rise, "fall": fall[best],
            "deck_fall": deck[best]["aged_fall"] - deck[best]["fresh_fall"]})

    # hot against cold at the point chosen at 25 C
    if all(point in increments for point in OPERATING_POINTS):
        best = chosen[ROOM]
        values = [increments[point][best] for point in (HOT, ROOM, COLD)]
        if not hot_over_cold(*values):
            report.fail("order", f"slew {best[0]:g} ns load {best[1]:g} pF",
                        f"rise increment {values[0]:.3f} ps at 125 C, {values[1]:.3f} ps at 25 C, "
                        f"{values[2]:.3f} ps at -40 C")
    else:
        report.fail("order", "the three temperatures", "increments missing at "
                    + ", ".join(point for point in OPERATING_POINTS if point not in increments))


def table(report, hand):
    lines = [f"{'corner':<28} {'slew ns':>7} {'load pF':>8} {'|Vth0| V':>8} {'dVth hand':>9} {'dVth ivage':>10} "
             f"{'rise lib':>8} {'rise deck':>9} {'fall lib':>8} {'fall deck':>9}"]
    for row in report.rows:
        lines.append(f"{row['corner']:<28} {row['point'][0]:>7.4g} {row['point'][1]:>8.4g} {row['vth0']:>8.4f} "
                     f"{row['hand'] * 1e3:>6.2f} mV {row['product'] * 1e3:>7.2f} mV "
                     f"{row['rise']:>5.2f} ps {row['deck_rise']:>6.2f} ps {row['fall']:>5.2f} ps "
                     f"{row['deck_fall']:>6.2f} ps")
    if STRESS_ONLY in hand:
        entry = hand[STRESS_ONLY]
        lines.append(f"{STRESS_ONLY:<28} {'':>7} {'':>8} {entry['vth0']:>8.4f} "
                     f"{max(entry['shifts'].values()) * 1e3:>6.2f} mV "
                     f"{max(entry.get('product') or [float('nan')]) * 1e3:>7.2f} mV")
    return "\n".join(lines)


def check(report):
    """Stages, then the comparisons; returns the hand calculation per aged corner."""
    kit = Kit()
    grid = reference(kit)["grids"][CELL][f"{OUTPUT}/{INPUT}"]
    slews = [grid["index_1"][i] for i in SLEW_INDICES]
    loads = [grid["index_2"][j] for j in LOAD_INDICES]
    if not run_stages(report, kit):
        return {}
    netlist = extract.netlist_path(CELL)
    netlist_text = netlist.read_text()
    devices = pmos_gates(netlist_text)
    hand = {}
    try:
        if not devices:
            raise CheckError(f"no {PMOS_MODEL} in {netlist}")
        model = read_model()
        probability = input_probability(parse(f"{ROOM}_{STRESS}").profile)
    except CheckError as error:
        report.fail("hand", "the model inputs", str(error))
    else:
        hand = compare_dvth(report, model, probability, devices)
    compare_arcs(report, kit, hand, netlist_text, slews, loads)
    return hand


def run(folder=None):
    """Run the stages and every comparison; the report lists each failure line."""
    start = time.monotonic()
    report = Report()
    folder = Path(folder) if folder else build_dir() / "check_aging"
    clean(folder)
    hand = {}
    with own_build(folder):
        try:
            hand = check(report)
        except Exception as error:
            report.fail("crash", "the check", f"{type(error).__name__}: {error}")

    # whatever stopped a comparison, its absence is a failure of its own
    compared = {row["corner"] for row in report.rows}
    for point in OPERATING_POINTS:
        if f"{point}_{STRESS}" not in compared:
            report.fail("missing", f"{point}_{STRESS}", "no Liberty increment was compared")
    if not hand.get(STRESS_ONLY, {}).get("product"):
        report.fail("dvth", STRESS_ONLY, "no dVth was compared")
    report.summary = table(report, hand)
    report.seconds = time.monotonic() - start
    return report


def main(args):
    report = run()
    print(report.summary)
    print(f"aging check: {len(report.failures)} failures, {report.seconds:.0f} s, "
          f"{spice.COUNTS['simulated']} runs simulated and {spice.COUNTS['cached']} read from the cache")
    if report.failures:
        raise CheckError(f"aging check failed: {len(report.failures)} comparisons")
