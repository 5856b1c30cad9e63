"""Ring oscillator of extracted clkinv_8 stages: frequency against stress years, and against a shift on every PMOS."""
import csv
import io
import json
import math
import time

from ivage import age, stress
from ivage.corner import parse
from ivage.errors import IvageError, SimulationError
from ivage.extract import netlist_path as extracted_path
from ivage.kit import PMOS_MODEL, Kit, build_dir, reference, write_atomic
from ivage.liberty import commit
from ivage.spice import render_deck, run

CELL = "sky130_fd_sc_hd__clkinv_8"
STAGES = 11
PROBE = "n1"
FIRST_RISE = 3
LAST_RISE = 8

# The ring runs at 50% duty. For an inverter that is the sp50 profile, whose input is low half the
# time, so each aged ring takes the sp50 corner's netlist from the Stress and Age stages.
PROFILE = "sp50"
OPERATING_POINTS = ("tt_025C_1v80", "tt_125C_1v80")
YEARS = (0.0, 0.1, 0.3, 1.0, 3.0, 10.0)

# sensitivity curve: the same shift on every PMOS, nine points from 0 to 300 mV
CURVE_SHIFTS = tuple(0.0375 * step for step in range(9))

# transient options, chosen by the ring deck rule (doc/results.rst, section "Ring deck rule")
OPTIONS = "method=gear reltol=1e-4"
STEP_PS = 1.0
MAX_STEP_PS = 2.0

# ngspice 45 starts on its Sparse 1.3 solver; KLU gives the same crossings in 40% of the time on a
# matrix of eleven extracted cells
SOLVER = "klu"

# The first stop time grows with the shift on the PMOS, which slows the ring, and is doubled where the
# last crossing has not come. Neither moves a value: the print step, the first step and the largest step
# do not depend on the stop time.
FIRST_STOP_NS = 9.0
STOP_NS_PER_VOLT = 10.0
DOUBLINGS = 3

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
RESULT_KEYS = ("first", "last", "period", "rise_time", "fall_time")


class RingError(IvageError):
    pass


# Corner names

def years_tag(years):
    """0.1 -> '0p1', 10 -> '10', as corner names write years."""
    text = f"{years:g}"
    if "e" in text or years <= 0:
        raise RingError(f"cannot name {years!r} stress years in a corner")
    return text.replace(".", "p")


def aged_corner(point, years):
    """The corner of the ring after `years` at an operating point; the operating point itself at 0."""
    return point if years == 0 else f"{point}_nbti_{years_tag(years)}y_{PROFILE}"


def ring_corners(points=OPERATING_POINTS, years=YEARS):
    return [aged_corner(point, value) for point in points for value in years]


# Deck

def subckt_ports(text, cell=CELL):
    joined = text.replace("\n+", " ")
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise RingError(f"the netlist has no .subckt {cell}")


def stage_nodes(ports, stages=STAGES):
    """Nodes of each stage in port order: stage k takes ring node k-1 and drives ring node k."""
    if set(ports) != set(SUPPLIES) | {"A", "Y"}:
        raise RingError(f"{CELL} ports {ports} are not A, Y and the four supplies")
    result = []
    for index in range(1, stages + 1):
        before = stages if index == 1 else index - 1
        nodes = {**SUPPLIES, "A": f"n{before}", "Y": f"n{index}"}
        result.append({"index": index, "nodes": [nodes[port] for port in ports]})
    return result


def deck(netlist, corner, stop_ns, kit=None, stages=STAGES):
    """The ring deck; it names no run, so a fresh ring and the curve's zero point share one cache entry."""
    kit = kit or Kit()
    if stages % 2 == 0 or stages < 3:
        raise RingError(f"a ring needs an odd number of stages, at least 3, not {stages}")
    header = reference(kit, corner.name)["header"]
    vdd = corner.vdd
    low = header["slew_lower_threshold_pct_rise"] / 100
    high = header["slew_upper_threshold_pct_rise"] / 100
    return render_deck(
        "ring.sp.j2", cell=CELL, operating_point=corner.operating_point, models=kit.models, process=corner.process,
        netlist=netlist.resolve(), temp=f"{corner.temp:g}", options=f"{OPTIONS} {SOLVER}", vdd=f"{vdd:g}",
        stages=stage_nodes(subckt_ports(netlist.read_text()), stages),
        start=[(f"n{index}", f"{vdd:g}" if index % 2 else "0") for index in range(1, stages + 1)],
        probe=PROBE, step=f"{STEP_PS:g}p", stop=f"{stop_ns:g}n", max_step=f"{MAX_STEP_PS:g}p",
        vmid=f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}",
        slew_low=f"{vdd * low:.6g}", slew_high=f"{vdd * high:.6g}", first=FIRST_RISE, last=LAST_RISE)


def first_stop(shift):
    return FIRST_STOP_NS + STOP_NS_PER_VOLT * shift


def measure(netlist, corner, label, shift, kit=None):
    """Period, frequency and node transitions of one ring whose PMOS carry `shift` volts, with the stop
    time doubled at most DOUBLINGS times where the last crossing is not reached."""
    if not netlist.is_file():
        raise RingError(f"no netlist {netlist} for the ring at {label}")
    stop = first_stop(shift)
    doublings = 0
    while True:
        text = deck(netlist, corner, stop, kit)
        try:
            records = run(text, f"ring/{label}", expect=1)
        except SimulationError as error:
            if "measure failed" not in str(error) or doublings == DOUBLINGS:
                raise RingError(f"ring at {label}, stop time {stop:g} ns: {error}") from None
            stop *= 2
            doublings += 1
            continue
        record = records[0]
        missing = [key for key in RESULT_KEYS if key not in record]
        if missing:
            raise RingError(f"ring at {label} printed no {', '.join(missing)}")
        period = record["period"]
        if not period > 0 or not record["rise_time"] > 0 or not record["fall_time"] > 0:
            raise RingError(f"ring at {label} gave period {period} s and transitions "
                            f"{record['rise_time']} and {record['fall_time']} s")
        return {"label": label, "temp_c": corner.temp, "stop_ns": stop, "period_s": period,
                "frequency_hz": 1 / period, "rise_time_s": record["rise_time"],
                "fall_time_s": record["fall_time"]}


# Rings at corners and on the sensitivity curve

def stress_shift(corner_name):
    """The threshold shift of the cell's PMOS at an aged corner, from the Stress stage's report; every
    PMOS of clkinv_8 shares one gate, so one value is expected."""
    if parse(corner_name).fresh:
        return 0.0
    shifts = {gate_shift[1] for gate_shift in age.read_shifts(stress.report_path(CELL, corner_name)).values()}
    if len(shifts) != 1:
        raise RingError(f"{CELL} at {corner_name} has {len(shifts)} different shifts, the ring expects one")
    return shifts.pop()


def corner_ring(corner_name, kit=None):
    corner = parse(corner_name)
    shift = stress_shift(corner.name)
    result = measure(age.netlist_path(CELL, corner.name), corner, corner.name, shift, kit)
    result.update(corner=corner.name, operating_point=corner.operating_point, years=corner.years, dvth_v=shift)
    return result


def shifted_netlist(point, shift):
    """The extracted netlist with a gate source of `shift` volts on every PMOS, through the Age stage's writer."""
    source = extracted_path(CELL)
    if not source.is_file():
        raise RingError(f"no extracted netlist {source}: run ivage extract {CELL}")
    text = source.read_text()
    gates = {}
    for line in text.replace("\n+", " ").splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] == PMOS_MODEL:
            gates[fields[0]] = (fields[2], shift)
    if not gates:
        raise RingError(f"{source} holds no {PMOS_MODEL}")
    target = build_dir() / "ring" / "netlists" / point / f"{shift * 1e3:g}mV.spice"
    write_atomic(target, age.apply_shifts(text, gates))
    return target


def curve_shift(millivolts):
    """The curve's shift in V that a value in mV names."""
    found = [shift for shift in CURVE_SHIFTS if math.isclose(shift * 1e3, millivolts, abs_tol=1e-9)]
    if not found:
        raise RingError(f"{millivolts:g} mV is not a shift of the sensitivity curve "
                        f"({', '.join(f'{shift * 1e3:g}' for shift in CURVE_SHIFTS)} mV)")
    return found[0]


def curve(point, kit=None, shifts=CURVE_SHIFTS):
    """Frequency of the ring at each shift of the sensitivity curve, at one operating point."""
    corner = parse(point)
    if not corner.fresh:
        raise RingError(f"the sensitivity curve is taken at an operating point, not at {point}")
    rows = []
    for shift in shifts:
        result = measure(shifted_netlist(point, shift), corner, f"{point}/{shift * 1e3:g}mV", shift, kit)
        result.update(operating_point=point, shift_v=shift)
        rows.append(result)
    return rows


# Outputs

def ring_path(name):
    return build_dir() / "ring" / name


FREQUENCY_COLUMNS = ("operating_point", "temp_c", "years", "corner", "dvth_mv", "frequency_mhz", "period_ps",
                     "shift_pct", "rise_time_ps", "fall_time_ps")
CURVE_COLUMNS = ("operating_point", "temp_c", "shift_mv", "frequency_mhz", "period_ps", "shift_pct")


def frequency_rows(results):
    fresh = {row["operating_point"]: row["frequency_hz"] for row in results if row["years"] == 0}
    rows = []
    for row in results:
        if row["operating_point"] not in fresh:
            raise RingError(f"no fresh ring at {row['operating_point']} to take the shift of {row['corner']} from")
        rows.append({
            "operating_point": row["operating_point"], "temp_c": f"{row['temp_c']:g}", "years": f"{row['years']:g}",
            "corner": row["corner"], "dvth_mv": f"{row['dvth_v'] * 1e3:.3f}",
            "frequency_mhz": f"{row['frequency_hz'] / 1e6:.3f}", "period_ps": f"{row['period_s'] * 1e12:.4f}",
            "shift_pct": f"{100 * (row['frequency_hz'] / fresh[row['operating_point']] - 1):.4f}",
            "rise_time_ps": f"{row['rise_time_s'] * 1e12:.3f}", "fall_time_ps": f"{row['fall_time_s'] * 1e12:.3f}"})
    return rows


def curve_rows(points):
    rows = []
    for point in points:
        zero = point[0]["frequency_hz"]
        for row in point:
            rows.append({
                "operating_point": row["operating_point"], "temp_c": f"{row['temp_c']:g}",
                "shift_mv": f"{row['shift_v'] * 1e3:g}", "frequency_mhz": f"{row['frequency_hz'] / 1e6:.3f}",
                "period_ps": f"{row['period_s'] * 1e12:.4f}",
                "shift_pct": f"{100 * (row['frequency_hz'] / zero - 1):.4f}"})
    return rows


def csv_text(columns, rows):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return stream.getvalue()


def plot(frequency, curves, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4))
    for point in OPERATING_POINTS:
        rows = [row for row in frequency if row["operating_point"] == point]
        left.plot([float(row["years"]) for row in rows], [float(row["frequency_mhz"]) for row in rows], "o-",
                  label=point)
        shape = [row for row in curves if row["operating_point"] == point]
        right.plot([float(row["shift_mv"]) for row in shape], [float(row["frequency_mhz"]) for row in shape], "o-",
                   label=f"{point}, curve")
        right.plot([float(row["dvth_mv"]) for row in rows], [float(row["frequency_mhz"]) for row in rows], "x",
                   label=f"{point}, aged rings")
    left.set_xscale("symlog", linthresh=0.1)
    left.set_xlabel("stress years (sp50, 50% duty)")
    left.set_ylabel("frequency (MHz)")
    left.set_title(f"{STAGES}-stage ring of clkinv_8")
    right.set_xlabel("threshold shift on every PMOS (mV)")
    right.set_ylabel("frequency (MHz)")
    right.set_title("sensitivity curve")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    # no software tag, so the bytes follow the figure alone
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def markdown(command, frequency, curves):
    lines = [f"Generated by `{command}` at commit {commit()}; the figures below are that run's.", "",
             "# Ring oscillator", "",
             f"An {STAGES}-stage ring of the extracted clkinv_8, each stage loaded by the next one only, started "
             f"with odd nodes high and even nodes low. The frequency is the mean period between the {FIRST_RISE}rd "
             f"and {LAST_RISE}th rising crossings of node {PROBE} at half the supply. Aged rings take the netlists "
             f"of the Stress and Age stages under the {PROFILE} profile, which stresses each PMOS half of the time.",
             "", "## Frequency against stress years", "",
             "| operating point | years | dVth (mV) | frequency (MHz) | shift (%) |", "|---|---:|---:|---:|---:|"]
    for row in frequency:
        lines.append(f"| {row['operating_point']} | {row['years']} | {row['dvth_mv']} | {row['frequency_mhz']} | "
                     f"{row['shift_pct']} |")
    lines += ["", "## Sensitivity curve", "", "The same shift on every PMOS, with no stress model.", "",
              "| operating point | shift (mV) | frequency (MHz) | shift (%) |", "|---|---:|---:|---:|"]
    for row in curves:
        lines.append(f"| {row['operating_point']} | {row['shift_mv']} | {row['frequency_mhz']} | {row['shift_pct']} |")
    return "\n".join(lines) + "\n"


def bench(points=OPERATING_POINTS, kit=None):
    """Rings at every stress year and the sensitivity curve of each operating point, written under build/ring."""
    kit = kit or Kit()
    results = [corner_ring(name, kit) for name in ring_corners(points)]
    frequency = frequency_rows(results)
    curves = curve_rows([curve(point, kit) for point in points])
    write_atomic(ring_path("frequency.csv"), csv_text(FREQUENCY_COLUMNS, frequency))
    write_atomic(ring_path("curve.csv"), csv_text(CURVE_COLUMNS, curves))
    write_atomic(ring_path("ring.md"), markdown("ivage ring", frequency, curves))
    plot(frequency, curves, ring_path("frequency.png"))
    return frequency, curves


def main(args):
    start = time.monotonic()
    if args.corner:
        result = corner_ring(args.corner)
        write_atomic(ring_path(f"runs/{args.corner}.json"), json.dumps(result, indent=1) + "\n")
        print(f"ring at {args.corner}: {result['frequency_hz'] / 1e6:.3f} MHz, dVth {result['dvth_v'] * 1e3:.2f} mV, "
              f"{time.monotonic() - start:.1f} s")
        return
    if args.shift is not None and not args.curve:
        raise RingError("--shift goes with --curve")
    if args.curve:
        if args.shift is not None:
            rows = curve(args.curve, shifts=[curve_shift(args.shift)])
            write_atomic(ring_path(f"curve/{args.curve}/{args.shift:g}mV.json"), json.dumps(rows[0], indent=1) + "\n")
        else:
            rows = curve(args.curve)
            write_atomic(ring_path(f"curve/{args.curve}.json"), json.dumps(rows, indent=1) + "\n")
        print(f"sensitivity curve at {args.curve}: " + ", ".join(
            f"{row['shift_v'] * 1e3:g} mV {row['frequency_hz'] / 1e6:.1f} MHz" for row in rows)
              + f", {time.monotonic() - start:.1f} s")
        return
    frequency, _ = bench()
    for row in frequency:
        print(f"{row['corner']:<32} {row['dvth_mv']:>8} mV {row['frequency_mhz']:>10} MHz {row['shift_pct']:>8} %")
    print(f"ring: written to {ring_path('frequency.csv')}, {ring_path('curve.csv')} and "
          f"{ring_path('frequency.png')}, {time.monotonic() - start:.1f} s")
