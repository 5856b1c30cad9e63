"""Fit of the stress model's A, n and EA to a ring-frequency series, through the ring's sensitivity curve."""
import csv
import io
import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ivage import ring, states, stress
from ivage.corner import parse
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir, write_atomic

COLUMNS = ("years", "temp_c", "freq_shift_pct")

# the series is taken on a typical part at the nominal supply
PROCESS = "tt"
SUPPLY = "1v80"

# lmfit's evaluations of the residual, at most
MAX_EVALUATIONS = 4000

# A shift that lands on the curve's end within this share of the end is on the curve.
END_TOLERANCE = 1e-9

# fit test: series from a known parameter set, with 1% relative noise on each shift
TEST_YEARS = (0.1, 0.3, 1.0, 3.0, 10.0)
TEST_TEMPS = (25.0, 125.0)
TEST_NOISE = 0.01
TEST_SEEDS = tuple(range(1, 13))
N_TOLERANCE = 0.02
TEST_COLUMNS = ("case", "seed", "A_mv", "A_true_mv", "A_error_mv", "A_stderr_mv", "n", "n_true", "n_error", "n_stderr",
                "EA_mev", "EA_true_mev", "EA_error_mev", "EA_stderr_mev", "A_upper_mv", "result")


class FitError(IvageError):
    pass


# Series

@dataclass(frozen=True)
class Point:
    years: float
    temp_c: float
    shift_pct: float

    def __str__(self):
        return f"{self.years:g} years at {self.temp_c:g} C ({self.shift_pct:g}%)"


def read_series(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no series file {path}")
    text = path.read_text()
    if not text.strip():
        raise FitError(f"{path} is empty")
    reader = csv.DictReader(io.StringIO(text))
    fields = [name.strip() for name in reader.fieldnames or []]
    missing = [column for column in COLUMNS if column not in fields]
    if missing:
        raise FitError(f"{path} lacks the column{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                       f"(columns: {', '.join(COLUMNS)})")
    reader.fieldnames = fields
    points = []
    seen = {}
    for number, row in enumerate(reader, 2):
        values = {}
        for column in COLUMNS:
            cell = (row.get(column) or "").strip()
            try:
                values[column] = float(cell)
            except ValueError:
                raise FitError(f"{path} line {number}: {column} {cell!r} is not a number") from None
            if not math.isfinite(values[column]):
                raise FitError(f"{path} line {number}: {column} {cell!r} is not a finite number")
        point = Point(values["years"], values["temp_c"], values["freq_shift_pct"])
        if point.years < 0:
            raise FitError(f"{path} line {number}: negative stress time {point.years:g} years")
        if point.years == 0:
            raise FitError(f"{path} line {number}: a point at 0 years carries no shift to fit")
        if point.shift_pct >= 0:
            raise FitError(f"{path} line {number}: freq_shift_pct {point.shift_pct:g} is not negative, and the "
                           "model only slows the ring")
        operating_point(point.temp_c, f"{path} line {number}")
        key = (point.years, point.temp_c)
        if key in seen:
            raise FitError(f"{path} line {number} repeats the point of line {seen[key]} "
                           f"({point.years:g} years at {point.temp_c:g} C)")
        seen[key] = number
        points.append(point)
    if not points:
        raise FitError(f"{path} holds no data rows")
    return points


def operating_point(temp_c, where="the series"):
    """The corner name of a series temperature, which must be whole degrees."""
    if temp_c != round(temp_c):
        raise FitError(f"{where}: temperature {temp_c:g} C is not a whole number of degrees")
    degrees = int(round(temp_c))
    tag = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return parse(f"{PROCESS}_{tag}C_{SUPPLY}").name


# Sensitivity curve

class Curve:
    """Relative frequency shift against the shift on every PMOS, interpolated with PCHIP."""

    def __init__(self, point, shifts, frequencies):
        from scipy.interpolate import PchipInterpolator

        if len(shifts) != len(frequencies) or len(shifts) < 3:
            raise FitError(f"sensitivity curve at {point}: {len(shifts)} shifts and {len(frequencies)} frequencies")
        if shifts[0] != 0 or any(low >= high for low, high in zip(shifts, shifts[1:])):
            raise FitError(f"sensitivity curve at {point}: shifts {shifts} do not rise from 0")
        if any(not math.isfinite(value) or value <= 0 for value in frequencies):
            raise FitError(f"sensitivity curve at {point}: frequencies {frequencies} are not all positive")
        if any(low <= high for low, high in zip(frequencies, frequencies[1:])):
            raise FitError(f"sensitivity curve at {point}: the frequency does not fall with every step of the shift")
        self.point = point
        self.zero_hz = frequencies[0]
        self.shifts = list(shifts)
        self.percents = [100 * (value / frequencies[0] - 1) for value in frequencies]
        self.end = self.shifts[-1]
        self.end_pct = self.percents[-1]
        self._forward = PchipInterpolator(self.shifts, self.percents)

    def shift_pct(self, dvth):
        """Frequency shift in % at a threshold shift in V; off the curve is an error."""
        if not math.isfinite(dvth) or dvth < 0 or dvth > self.end * (1 + END_TOLERANCE):
            raise FitError(f"a shift of {dvth * 1e3:.2f} mV lies off the sensitivity curve at {self.point}, "
                           f"which spans 0 to {self.end * 1e3:g} mV")
        return float(self._forward(min(dvth, self.end)))

    def frequency(self, dvth):
        """Frequency in Hz at a threshold shift in V."""
        return self.zero_hz * (1 + self.shift_pct(dvth) / 100)

    def dvth_for(self, pct):
        """The threshold shift that gives a frequency shift, or None past the curve's end."""
        from scipy.optimize import brentq

        if pct < self.end_pct * (1 + END_TOLERANCE):
            return None
        if pct >= 0:
            return 0.0
        return brentq(lambda dvth: float(self._forward(dvth)) - pct, 0.0, self.end, xtol=1e-12, rtol=1e-12)


def ring_curve(point, kit=None):
    rows = ring.curve(point, kit)
    return Curve(point, [row["shift_v"] for row in rows], [row["frequency_hz"] for row in rows])


# Stress model of the ring's PMOS

@dataclass(frozen=True)
class Stress:
    """Duty and bias factor of the ring's PMOS at one operating point, from the Stress stage."""
    temp_k: float
    duty: float
    factor: float


def ring_stress(point, kit=None):
    """The Stress stage's duty and bias factor of the ring's PMOS at an operating point, under the
    ring's profile. The bias factor does not depend on the stress time, so one year stands in."""
    kit = kit or Kit()
    if not states.bias_path(ring.CELL, point).is_file():
        states.write_bias(states.corner_bias(ring.CELL, point, kit=kit))
    rows = stress.stress_rows(ring.CELL, f"{point}_nbti_1y_{ring.PROFILE}", kit)
    pairs = {(row.duty, row.factor) for row in rows}
    if len(pairs) != 1:
        raise FitError(f"{ring.CELL} at {point}: the PMOS have {len(pairs)} different duties and bias factors")
    duty, factor = pairs.pop()
    return Stress(parse(point).temp + stress.ZERO_CELSIUS, duty, factor)


def model_dvth(model, terms, years):
    return stress.shift(model, terms.factor, terms.temp_k, terms.duty, years)


def ends():
    """(n, EA) at the four ends of their ranges."""
    _, n_low, n_high = stress.PARAMETERS["n"]
    _, ea_low, ea_high = stress.PARAMETERS["EA"]
    return [(n, ea) for n in (n_low, n_high) for ea in (ea_low, ea_high)]


def largest_unit_shift(base, terms, years):
    """The largest shift per volt of A with n and EA at the ends of their ranges."""
    return max(model_dvth(replace(base, A=1.0, n=n, EA=ea), terms, years) for n, ea in ends())


def upper_bound(points, curves, terms, base):
    """The largest A whose shift at the series' longest time and hottest temperature stays on the
    curve with n and EA at the ends of their ranges, and no more than the model's own bound."""
    hottest = max(point.temp_c for point in points)
    longest = max(point.years for point in points)
    unit = largest_unit_shift(base, terms[hottest], longest)
    _, _, model_high = stress.PARAMETERS["A"]
    return min(model_high, curves[hottest].end / unit)


def check_reach(points, curves, terms, base, a_upper):
    """Every point's shift must lie on its curve and within what the bounds can reach there."""
    for point in points:
        curve = curves[point.temp_c]
        needed = curve.dvth_for(point.shift_pct)
        if needed is None:
            raise FitError(f"the point at {point} lies past the sensitivity curve at {curve.point}, which ends at "
                           f"{curve.end_pct:.3f}% at {curve.end * 1e3:g} mV")
        reach = a_upper * largest_unit_shift(base, terms[point.temp_c], point.years)
        if needed > reach * (1 + END_TOLERANCE):
            raise FitError(f"the point at {point} needs a shift of {needed * 1e3:.2f} mV, more than the bounds "
                           f"reach there ({reach * 1e3:.2f} mV with A up to {a_upper * 1e3:.2f} mV)")


# Fit

@dataclass
class Result:
    values: dict
    errors: dict
    fitted: tuple
    a_upper: float
    temperatures: tuple
    evaluations: int
    residual: float


def fit(points, curves, terms, base):
    """A, n and EA (A and n alone at one temperature) by least squares on the relative shifts."""
    import lmfit

    temperatures = tuple(sorted({point.temp_c for point in points}))
    a_upper = upper_bound(points, curves, terms, base)
    check_reach(points, curves, terms, base, a_upper)
    _, a_low, _ = stress.PARAMETERS["A"]
    _, n_low, n_high = stress.PARAMETERS["n"]
    _, ea_low, ea_high = stress.PARAMETERS["EA"]
    if a_upper <= a_low:
        raise FitError(f"the curve allows A up to {a_upper * 1e3:.3f} mV, below the model's least A of "
                       f"{a_low * 1e3:g} mV")

    parameters = lmfit.Parameters()
    parameters.add("A", value=min(max(base.A, a_low), a_upper) * (1 - 1e-6), min=a_low, max=a_upper)
    parameters.add("n", value=base.n, min=n_low, max=n_high)
    parameters.add("EA", value=base.EA, min=ea_low, max=ea_high, vary=len(temperatures) > 1)

    def residual(values):
        model = replace(base, A=values["A"].value, n=values["n"].value, EA=values["EA"].value)
        result = []
        for point in points:
            dvth = model_dvth(model, terms[point.temp_c], point.years)
            result.append((curves[point.temp_c].shift_pct(dvth) - point.shift_pct) / abs(point.shift_pct))
        return result

    outcome = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=MAX_EVALUATIONS)
    if not outcome.success:
        raise FitError(f"the fit did not converge within {MAX_EVALUATIONS} evaluations: {outcome.message}")
    fitted = tuple(name for name in ("A", "n", "EA") if outcome.params[name].vary)
    return Result(
        values={name: outcome.params[name].value for name in ("A", "n", "EA")},
        errors={name: outcome.params[name].stderr for name in fitted},
        fitted=fitted, a_upper=a_upper, temperatures=temperatures, evaluations=outcome.nfev,
        residual=math.sqrt(sum(value * value for value in outcome.residual) / len(points)))


def inputs(points, kit=None):
    """The curve and the Stress stage's terms at every temperature of a series, and the model's defaults."""
    kit = kit or Kit()
    curves = {}
    terms = {}
    for temp in sorted({point.temp_c for point in points}):
        point = operating_point(temp)
        curves[temp] = ring_curve(point, kit)
        terms[temp] = ring_stress(point, kit)
    return curves, terms, stress.read_model()


# Fit test

def synthetic_series(curves, terms, truth, seed=None, noise=TEST_NOISE, years=TEST_YEARS, temps=TEST_TEMPS):
    """Shifts from a known parameter set through the curves, each with relative Gaussian noise drawn
    in the order of the points; no noise without a seed."""
    import numpy

    generator = numpy.random.default_rng(seed) if seed is not None else None
    points = []
    for temp in temps:
        for value in years:
            pct = curves[temp].shift_pct(model_dvth(truth, terms[temp], value))
            if generator is not None:
                pct *= 1 + noise * generator.standard_normal()
            points.append(Point(value, temp, pct))
    return points


def test_row(case, seed, result, truth):
    def scaled(value, scale):
        return "" if value is None else f"{value * scale:.4f}"

    n_error = result.values["n"] - truth.n
    return {
        "case": case, "seed": "" if seed is None else seed,
        "A_mv": scaled(result.values["A"], 1e3), "A_true_mv": scaled(truth.A, 1e3),
        "A_error_mv": scaled(result.values["A"] - truth.A, 1e3), "A_stderr_mv": scaled(result.errors.get("A"), 1e3),
        "n": scaled(result.values["n"], 1), "n_true": scaled(truth.n, 1), "n_error": scaled(n_error, 1),
        "n_stderr": scaled(result.errors.get("n"), 1),
        "EA_mev": scaled(result.values["EA"], 1e3), "EA_true_mev": scaled(truth.EA, 1e3),
        "EA_error_mev": scaled(result.values["EA"] - truth.EA, 1e3),
        "EA_stderr_mev": scaled(result.errors.get("EA"), 1e3), "A_upper_mv": scaled(result.a_upper, 1e3),
        "result": "pass" if abs(n_error) <= N_TOLERANCE else "miss"}


def bound_truth(curves, terms, base, high=True):
    """The parameter set at the upper (or lower) ends of the fit's bounds for the test series."""
    _, a_low, _ = stress.PARAMETERS["A"]
    _, n_low, n_high = stress.PARAMETERS["n"]
    _, ea_low, ea_high = stress.PARAMETERS["EA"]
    if not high:
        return replace(base, A=a_low, n=n_low, EA=ea_low)
    points = [Point(max(TEST_YEARS), temp, -1.0) for temp in TEST_TEMPS]
    return replace(base, A=upper_bound(points, curves, terms, base), n=n_high, EA=ea_high)


def ring_series(path):
    """The aged rings of the ring bench's frequency table as a series."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no frequency table {path}; run ivage ring first")
    points = []
    with open(path, newline="") as stream:
        for number, row in enumerate(csv.DictReader(stream), 2):
            try:
                years, temp, shift = float(row["years"]), float(row["temp_c"]), float(row["shift_pct"])
            except (KeyError, TypeError, ValueError):
                raise FitError(f"{path} line {number} is garbled: {row}") from None
            if years > 0:
                points.append(Point(years, temp, shift))
    if not points:
        raise FitError(f"{path} holds no aged ring")
    return points


def fit_test(curves, terms, base, seeds=TEST_SEEDS, table=None):
    """One row per seed at the model's defaults, one noise-free row at each end of the bounds, and one
    for the ring bench's own aged rings, which the Stress stage aged with the model's defaults."""
    rows = []
    for seed in seeds:
        rows.append(test_row("defaults", seed, fit(synthetic_series(curves, terms, base, seed), curves, terms, base),
                             base))
    for name, high in (("upper bounds", True), ("lower bounds", False)):
        truth = bound_truth(curves, terms, base, high)
        rows.append(test_row(name, None, fit(synthetic_series(curves, terms, truth), curves, terms, base), truth))
    if table is not None:
        rows.append(test_row("ring series", None, fit(ring_series(table), curves, terms, base), base))
    return rows


# Command

def describe(result):
    lines = []
    names = {"A": ("A", 1e3, "mV"), "n": ("n", 1, ""), "EA": ("EA", 1e3, "meV")}
    for name in ("A", "n", "EA"):
        label, scale, unit = names[name]
        value = result.values[name] * scale
        if name not in result.fitted:
            lines.append(f"  {label:<3} {value:10.4f} {unit:<4} held at the model's value")
            continue
        error = result.errors.get(name)
        spread = "no standard error (at a bound)" if error is None else f"+/- {error * scale:.3g} {unit}".rstrip()
        lines.append(f"  {label:<3} {value:10.4f} {unit:<4} {spread}")
    return lines


def main(args):
    start = time.monotonic()
    if args.test:
        points = [Point(1.0, temp, -1.0) for temp in TEST_TEMPS]
        curves, terms, base = inputs(points)
        rows = fit_test(curves, terms, base, table=ring.ring_path("frequency.csv"))
        path = build_dir() / "ring" / "fit_test.csv"
        stream = io.StringIO()
        writer = csv.DictWriter(stream, TEST_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
        write_atomic(path, stream.getvalue())
        print(stream.getvalue(), end="")
        misses = [row for row in rows if row["result"] != "pass"]
        print(f"fit test: {len(rows) - len(misses)} of {len(rows)} cases recover n within {N_TOLERANCE}, "
              f"written to {path}, {time.monotonic() - start:.1f} s")
        return
    if not args.series:
        raise FitError("ivage fit needs a series file, or --test")
    points = read_series(args.series)
    curves, terms, base = inputs(points)
    result = fit(points, curves, terms, base)
    if len(result.temperatures) == 1:
        print(f"fit: one temperature in the series ({result.temperatures[0]:g} C), so EA is held at "
              f"{base.EA * 1e3:g} meV and only A and n are fitted")
    _, a_low, a_high = stress.PARAMETERS["A"]
    reason = ("the model's own bound" if result.a_upper >= a_high else
              f"the curve's end at {max(result.temperatures):g} C and {max(point.years for point in points):g} years")
    print(f"fit of {len(points)} points of {args.series}, A bounded by {a_low * 1e3:g} to "
          f"{result.a_upper * 1e3:.4f} mV ({reason}):")
    print("\n".join(describe(result)))
    print(f"fit: rms relative residual {result.residual:.4g}, {result.evaluations} evaluations, "
          f"{time.monotonic() - start:.1f} s")
