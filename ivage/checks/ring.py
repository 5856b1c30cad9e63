"""ivage check ring: the ring against the Liberty stage delays of clkinv_8, and the curve against direct rings."""
import math

from ivage import draw, fit, ring
from ivage.corner import parse
from ivage.errors import IvageError
from ivage.interp import bilinear
from ivage.kit import build_dir

INPUT = "A"
OUTPUT = "Y"

# bounds
FRESH_PCT = 10.0
DRIFT_SHARE = 0.25
CURVE_PCT = 1.0

# the aged rings that test the interpolated curve, each at a shift between its grid points
CURVE_YEARS = 10.0


class CheckError(IvageError):
    pass


# Comparisons

def fresh_agrees(predicted_hz, ring_hz, pct=FRESH_PCT):
    return abs(predicted_hz - ring_hz) <= pct / 100 * abs(ring_hz)


def drift(aged_hz, fresh_hz):
    return aged_hz / fresh_hz - 1


def drift_agrees(predicted, measured, share=DRIFT_SHARE):
    """The predicted aged-to-fresh change within a share of the ring's own change."""
    return abs(predicted - measured) <= share * abs(measured)


def curve_agrees(curve_hz, direct_hz, pct=CURVE_PCT):
    return abs(curve_hz - direct_hz) <= pct / 100 * abs(direct_hz)


# Stage delays from the library

def stage_model(path, cell=ring.CELL):
    """cell_rise and cell_fall of the inverter's one arc, and its input pin's rise and fall capacitance, in
    seconds and farads, with the slew derate of the library."""
    library = draw.read_library(path)
    if cell not in library["cells"]:
        raise CheckError(f"{path} holds no {cell}")
    group = library["cells"][cell]
    where = f"{path} {cell}"
    input_pins = [pin for pin in group.get_groups("pin") if draw.text(pin.args[0]) == INPUT]
    if len(input_pins) != 1:
        raise CheckError(f"{where} has {len(input_pins)} pins {INPUT}, expected 1")
    capacitance = {}
    for edge in ("rise", "fall"):
        value = input_pins[0].get(f"{edge}_capacitance")
        written = None if value is None else draw.text(value)
        try:
            capacitance[edge] = float(written) * library["cap"]
        except (TypeError, ValueError):
            raise CheckError(f"{where} pin {INPUT}: {edge}_capacitance {written!r} is not a number") from None
        if not capacitance[edge] > 0:
            raise CheckError(f"{where} pin {INPUT}: {edge}_capacitance {written} is not positive")
    timing = draw.timing_group(path, cell, group, {"name": f"{INPUT}_{OUTPUT}", "output": OUTPUT, "related": INPUT})
    tables = {}
    for name in ("cell_rise", "cell_fall"):
        try:
            table = draw.read_table(timing, name, where)
        except draw.DrawError as error:
            raise CheckError(str(error)) from None
        tables[name] = {"index_1": [value * library["time"] for value in table["index_1"]],
                        "index_2": [value * library["cap"] for value in table["index_2"]],
                        "values": [[value * library["time"] for value in row] for row in table["values"]]}
    return {"path": str(path), "tables": tables, "capacitance": capacitance,
            "derate": library["header"]["slew_derate_from_library"]}


def stage_delays(model, rise_time, fall_time):
    """Rise and fall delay of one ring stage, each loaded by the next stage's input and driven by the ring's
    own transition of the opposite edge, converted to a library slew by the slew derate."""
    def lookup(name, measured, load):
        table = model["tables"][name]
        return bilinear(table["index_1"], table["index_2"], table["values"], measured / model["derate"], load)

    # a stage's output rises while its input falls, and the next stage's input then rises
    rise = lookup("cell_rise", fall_time, model["capacitance"]["rise"])
    fall = lookup("cell_fall", rise_time, model["capacitance"]["fall"])
    return rise, fall


def predicted_frequency(model, rise_time, fall_time, stages=ring.STAGES):
    """1 / (2 x stages x stage delay), the stage delay being the mean of rise and fall."""
    rise, fall = stage_delays(model, rise_time, fall_time)
    if not rise + fall > 0:
        raise CheckError(f"{model['path']}: stage delays {rise:.4g} and {fall:.4g} s give no period")
    return 1 / (2 * stages * (rise + fall) / 2)


# Whole check

def run(aged_corner):
    corner = parse(aged_corner)
    if corner.fresh:
        raise CheckError(f"{aged_corner} is a fresh corner; the drift check takes an aged one")
    if corner.profile != ring.PROFILE:
        raise CheckError(f"{aged_corner}: the ring is stressed under {ring.PROFILE}, not {corner.profile}")
    fresh_name = corner.operating_point
    lines = []
    failures = []

    rings = {name: ring.corner_ring(name) for name in (fresh_name, corner.name)}
    predicted = {}
    for name, result in rings.items():
        model = stage_model(build_dir() / "lib" / f"{name}.lib")
        predicted[name] = predicted_frequency(model, result["rise_time_s"], result["fall_time_s"])
        rise, fall = stage_delays(model, result["rise_time_s"], result["fall_time_s"])
        lines.append(f"{name}: ring {result['frequency_hz'] / 1e6:.2f} MHz, Liberty {predicted[name] / 1e6:.2f} MHz "
                     f"(stage rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps at transitions "
                     f"{result['fall_time_s'] * 1e12:.2f} and {result['rise_time_s'] * 1e12:.2f} ps)")

    fresh_ring = rings[fresh_name]["frequency_hz"]
    if not fresh_agrees(predicted[fresh_name], fresh_ring):
        failures.append(f"fresh frequency at {fresh_name}: Liberty {predicted[fresh_name] / 1e6:.2f} MHz, ring "
                        f"{fresh_ring / 1e6:.2f} MHz, beyond {FRESH_PCT:g}%")
    measured = drift(rings[corner.name]["frequency_hz"], fresh_ring)
    expected = drift(predicted[corner.name], predicted[fresh_name])
    lines.append(f"drift at {corner.name}: ring {100 * measured:.3f}%, Liberty {100 * expected:.3f}%")
    if not drift_agrees(expected, measured):
        failures.append(f"drift at {corner.name}: Liberty {100 * expected:.3f}%, ring {100 * measured:.3f}%, "
                        f"beyond {100 * DRIFT_SHARE:g}% of the ring's drift")

    for point in ring.OPERATING_POINTS:
        name = ring.aged_corner(point, CURVE_YEARS)
        direct = ring.corner_ring(name)
        interpolated = fit.ring_curve(point).frequency(direct["dvth_v"])
        lines.append(f"curve at {name}: dVth {direct['dvth_v'] * 1e3:.2f} mV, ring {direct['frequency_hz'] / 1e6:.3f} "
                     f"MHz, curve {interpolated / 1e6:.3f} MHz")
        if not curve_agrees(interpolated, direct["frequency_hz"]):
            failures.append(f"curve at {name}: {interpolated / 1e6:.3f} MHz at {direct['dvth_v'] * 1e3:.2f} mV, direct "
                            f"ring {direct['frequency_hz'] / 1e6:.3f} MHz, beyond {CURVE_PCT:g}%")
        if math.isclose(direct["dvth_v"], min(ring.CURVE_SHIFTS, key=lambda shift: abs(shift - direct["dvth_v"]))):
            failures.append(f"curve at {name}: dVth {direct['dvth_v'] * 1e3:.2f} mV falls on a grid point of the "
                            "curve, so its interpolation is not tested")
    return lines, failures


def main(args):
    corner = args.corner or f"{ring.OPERATING_POINTS[0]}_nbti_10y_{ring.PROFILE}"
    lines, failures = run(corner)
    print("\n".join(lines))
    for failure in failures:
        print(f"ring check: {failure}")
    if failures:
        raise CheckError(f"ring check failed: {len(failures)} comparisons")
    print("ring check: the ring agrees with the Liberty stage delays and with its sensitivity curve")
