"""NBTI threshold shift of every PMOS of a cell at an aged corner."""
import functools
import json
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ivage import spice, states
from ivage.corner import MODEL_FILE, PROFILE_DIR, parse
from ivage.errors import IvageError, SimulationError
from ivage.kit import PMOS_MODEL, Kit, build_dir, write_atomic

BOLTZMANN = 8.617333262e-5  # eV/K
ZERO_CELSIUS = 273.15
REFERENCE_STRESS = 1.80  # V, the |Vgs| at which A is defined
MODEL_PATH = PROFILE_DIR / MODEL_FILE

# unit device and constant-current criterion of the |Vth0| run
UNIT_WIDTH = 1.0  # um
UNIT_LENGTH = 0.15  # um
CURRENT_PER_SQUARE = 100e-9  # A
DRAIN_VOLTAGE = 0.1  # V
SWEEP_LIMIT = 1.95  # V, the end of the kit's valid |Vgs| range
SWEEP_STEP = 0.001  # V

COLUMNS = ("device", "gate", "duty", "stress_bias_v", "bias_factor", "dvth_v")

UNITS = {
    "voltage": {"V": 1.0, "mV": 1e-3},
    "energy": {"eV": 1.0, "meV": 1e-3},
    "temperature": {"K": 1.0},
    "field": {"MV/cm": 1e8, "V/cm": 1e2, "V/m": 1.0},
    "number": {"": 1.0},
}

# kind and bounds in V, eV, K and V/m; None leaves only the positive check
PARAMETERS = {
    "A": ("voltage", 0.005, 0.2),
    "n": ("number", 0.10, 0.25),
    "EA": ("energy", 0.060, 0.080),
    "Tref": ("temperature", None, None),
    "E0": ("field", None, None),
}

_QUANTITY = re.compile(r"^\s*([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*$")
_TOXE = re.compile(r"\btoxe\s*=\s*(\S+)", re.I)


class StressError(IvageError):
    pass


# Quantities with units

def quantity(text, kind, where):
    """Value of a string such as "55.9 mV" in the base unit of `kind`."""
    if not isinstance(text, str):
        example = "0.232" if kind == "number" else f"1 {next(iter(UNITS[kind]))}"
        what = "a bare number" if isinstance(text, (int, float)) and not isinstance(text, bool) else "not a string"
        raise StressError(f"{where}: {text!r} is {what}, write it as a string with its unit (e.g. \"{example}\")")
    match = _QUANTITY.match(text)
    if not match:
        raise StressError(f"{where}: cannot read {text!r} as a number and a unit")
    number, unit = match.groups()
    scales = UNITS[kind]
    if unit not in scales:
        if kind == "number":
            raise StressError(f"{where}: {text!r} must be a plain number, without a unit")
        raise StressError(f"{where}: unit {unit or 'none'!r} in {text!r} is not a unit of {kind} "
                          f"(use {', '.join(scales)})")
    return float(number) * scales[unit]


def _within(value, low, high):
    tolerance = 1e-12 * max(abs(low), abs(high))
    return low - tolerance <= value <= high + tolerance


# Model parameters

@dataclass(frozen=True)
class Model:
    A: float
    n: float
    EA: float
    Tref: float
    E0: float


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no {what} file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StressError(f"{what} file {path} is not valid TOML: {error}") from None


def read_model(path=MODEL_PATH):
    data = _read_toml(path, "NBTI model")
    unknown = sorted(set(data) - set(PARAMETERS))
    if unknown:
        raise StressError(f"NBTI model {path}: unknown keys {', '.join(unknown)}")
    missing = [key for key in PARAMETERS if key not in data]
    if missing:
        raise StressError(f"NBTI model {path}: missing keys {', '.join(missing)}")
    values = {}
    for key, (kind, low, high) in PARAMETERS.items():
        value = quantity(data[key], kind, f"NBTI model {path}, {key}")
        if not math.isfinite(value) or value <= 0:
            raise StressError(f"NBTI model {path}: {key} = {data[key]!r} must be positive")
        if low is not None and not _within(value, low, high):
            unit = next(iter(UNITS[kind]))
            raise StressError(f"NBTI model {path}: {key} = {data[key]!r} is outside {low:g} to {high:g} {unit}".rstrip())
        values[key] = value
    return Model(**values)


def models_fet(kit=None):
    kit = kit or Kit()
    return kit.models.parent / "continuous" / "models_fet.spice"


@functools.lru_cache(maxsize=8)
def _read_tox(path, stamp):
    values = set()
    inside = found = False
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if not inside:
            inside = keyword == ".subckt" and len(fields) > 1 and fields[1] == PMOS_MODEL
            found = found or inside
            continue
        if keyword.startswith(".ends"):
            break
        for text in _TOXE.findall(line):
            try:
                values.add(float(text))
            except ValueError:
                raise StressError(f"{path}: cannot read toxe = {text} of {PMOS_MODEL}") from None
    if not found:
        raise StressError(f"{path} has no subcircuit {PMOS_MODEL}")
    if not values:
        raise StressError(f"{path}: {PMOS_MODEL} sets no toxe")
    if len(values) > 1:
        raise StressError(f"{path}: {PMOS_MODEL} has different toxe values {sorted(values)}, one is needed")
    return values.pop()


def read_tox(path=None):
    """Oxide thickness toxe of the pfet_01v8_hvt model in metres, the same in every bin."""
    path = Path(path) if path else models_fet()
    if not path.is_file():
        raise StressError(f"no kit model file {path}")
    status = path.stat()
    return _read_tox(str(path), (status.st_mtime_ns, status.st_size))


# Model terms

def bias_factor(stress, vth0, tox, e0, reference=REFERENCE_STRESS):
    """S for a gate `stress` volts below the source; 1 at the reference stress, 0 up to |Vth0|."""
    if stress <= vth0:
        return 0.0
    overdrive = stress - vth0
    reference_overdrive = reference - vth0
    return overdrive / reference_overdrive * math.exp((overdrive - reference_overdrive) / tox / e0)


def arrhenius(temp_k, model):
    return math.exp(model.EA / BOLTZMANN * (1 / model.Tref - 1 / temp_k))


def combine(weighted, n):
    """Duty and effective bias factor of (probability, S) pairs, by equivalent stress time."""
    duty = sum(probability for probability, factor in weighted if factor > 0)
    if duty <= 0:
        return 0.0, 0.0
    effective = sum(probability * factor ** (1 / n) for probability, factor in weighted) ** n
    return duty, effective / duty ** n


def shift(model, factor, temp_k, duty, years):
    if duty <= 0 or factor <= 0:
        return 0.0
    return model.A * factor * arrhenius(temp_k, model) * (duty * years) ** model.n


# Profiles

@dataclass(frozen=True)
class Profile:
    name: str
    kind: str
    probability: float = 0.0
    pins: dict = field(default_factory=dict)


PROFILE_KEYS = {"probability": {"kind", "probability", "pins"}, "dc": {"kind"}}


def _probability(text, where):
    value = quantity(text, "number", where)
    if not 0 <= value <= 1:
        raise StressError(f"{where}: probability {text!r} is outside 0 to 1")
    return value


def read_profile(name, folder=PROFILE_DIR):
    path = Path(folder) / f"{name}.toml"
    data = _read_toml(path, f"profile {name!r}")
    kind = data.get("kind")
    if kind not in PROFILE_KEYS:
        raise StressError(f"profile {path}: kind {kind!r} is not one of {', '.join(PROFILE_KEYS)}")
    unknown = sorted(set(data) - PROFILE_KEYS[kind])
    if unknown:
        raise StressError(f"profile {path}: unknown keys {', '.join(unknown)} for kind {kind!r}")
    if kind == "dc":
        return Profile(name, kind)
    if "probability" not in data:
        raise StressError(f"profile {path}: missing key probability")
    default = _probability(data["probability"], f"profile {path}")
    overrides = data.get("pins", {})
    if not isinstance(overrides, dict):
        raise StressError(f"profile {path}: pins must be a table of pin = \"probability\"")
    pins = {pin: _probability(text, f"profile {path}, pin {pin}") for pin, text in overrides.items()}
    return Profile(name, kind, default, pins)


def pin_probabilities(profile, inputs, cell):
    unknown = sorted(set(profile.pins) - set(inputs))
    if unknown:
        raise StressError(f"profile {profile.name!r} names pins {', '.join(unknown)}, "
                          f"which {cell} lacks (inputs {', '.join(inputs)})")
    return {pin: profile.pins.get(pin, profile.probability) for pin in inputs}


def vector_probability(values, probabilities):
    result = 1.0
    for pin, probability in probabilities.items():
        result *= probability if values[pin] else 1 - probability
    return result


# |Vth0| of the unit device

def vth0_path(process, temp):
    tag = f"n{-temp:02g}C" if temp < 0 else f"{temp:03g}C"
    return build_dir() / "vth0" / f"{process}_{tag}.json"


def vth0_deck(process, temp, kit=None, current_per_square=CURRENT_PER_SQUARE):
    kit = kit or Kit()
    return spice.render_deck(
        "vth0.sp.j2",
        model=PMOS_MODEL,
        models=kit.models,
        process=process,
        temp=f"{temp:g}",
        width=f"{UNIT_WIDTH:g}",
        length=f"{UNIT_LENGTH:g}",
        drain=f"{DRAIN_VOLTAGE:g}",
        sweep=f"{SWEEP_LIMIT:g}",
        step=f"{SWEEP_STEP:g}",
        current=f"{current_per_square * UNIT_WIDTH / UNIT_LENGTH:.6g}",
    )


def run_vth0(deck, process, temp):
    try:
        records = spice.run(deck, f"vth0/{process}_{temp:g}", expect=1)
    except SimulationError as error:
        raise StressError(f"|Vth0| run at {process} {temp:g} C failed: {error}") from None
    gate = records[0].get("vgate")
    if gate is None or not gate < 0:
        raise StressError(f"|Vth0| run at {process} {temp:g} C gave the gate voltage {gate}")
    return -gate


def vth0(process, temp, kit=None):
    """|Vth0| of the unit pfet_01v8_hvt, cached per process and temperature."""
    deck = vth0_deck(process, temp, kit)
    key = spice.deck_key(deck)
    path = vth0_path(process, temp)
    if path.is_file():
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise StressError(f"{path} is not valid JSON: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("vth0"), (int, float)):
            raise StressError(f"{path} holds no vth0 value")
        if data.get("deck") == key:
            return data["vth0"]
    value = run_vth0(deck, process, temp)
    write_atomic(path, json.dumps({
        "process": process, "temp": temp, "device": PMOS_MODEL, "w": UNIT_WIDTH, "l": UNIT_LENGTH,
        "current": CURRENT_PER_SQUARE * UNIT_WIDTH / UNIT_LENGTH, "vds": -DRAIN_VOLTAGE,
        "vth0": value, "deck": key}, indent=1) + "\n")
    return value


# Whole stage

@dataclass(frozen=True)
class Row:
    device: str
    gate: str
    duty: float
    stress_bias: float
    factor: float
    dvth: float

    def fields(self):
        return [self.device, self.gate, f"{self.duty:.6g}", f"{self.stress_bias:.6g}",
                f"{self.factor:.6g}", f"{self.dvth:.6g}"]


def _devices(data, path, vectors=None):
    devices = data.get("pmos")
    if not isinstance(devices, list) or not devices:
        raise StressError(f"{path} lists no PMOS")
    for device in devices:
        try:
            readable = isinstance(device["name"], str) and isinstance(device["terminals"][1], str)
            if vectors is not None:
                readable = readable and len(device["bias"]) == vectors
                readable = readable and all(isinstance(bias["vgs"], (int, float)) for bias in device["bias"])
        except (KeyError, IndexError, TypeError):
            readable = False
        if not readable:
            raise StressError(f"{path}: cannot read the PMOS entry {json.dumps(device)[:100]}")
    return devices


def dc_rows(data, path, corner, model, vth, tox):
    factor = bias_factor(corner.vdd, vth, tox, model.E0)
    temp_k = corner.temp + ZERO_CELSIUS
    return [Row(device["name"], device["terminals"][1], 1.0, corner.vdd, factor,
                shift(model, factor, temp_k, 1.0, corner.years))
            for device in _devices(data, path)]


def probability_rows(data, path, corner, model, profile, vth, tox):
    for key, wanted in (("process", corner.process), ("temp", corner.temp), ("vdd", corner.vdd)):
        if data.get(key) != wanted:
            raise StressError(f"{path}: {key} is {data.get(key)!r}, the corner {corner.name} needs {wanted!r}")
    vectors = data.get("vectors")
    inputs = data.get("inputs")
    if not isinstance(vectors, list) or not isinstance(inputs, list) or len(vectors) != 1 << len(inputs):
        raise StressError(f"{path}: the vectors do not cover the inputs {inputs}")
    probabilities = pin_probabilities(profile, inputs, data.get("cell", path.stem))
    try:
        weights = [vector_probability(vector["inputs"], probabilities) for vector in vectors]
    except (KeyError, TypeError):
        raise StressError(f"{path}: a vector lacks an input value") from None
    temp_k = corner.temp + ZERO_CELSIUS
    rows = []
    for device in _devices(data, path, len(vectors)):
        stresses = [max(0.0, -float(bias["vgs"])) for bias in device["bias"]]
        factors = [bias_factor(stress, vth, tox, model.E0) for stress in stresses]
        duty, factor = combine(list(zip(weights, factors)), model.n)
        stressed = [(weight, stress) for weight, stress, s in zip(weights, stresses, factors) if s > 0]
        bias = sum(weight * stress for weight, stress in stressed) / duty if duty > 0 else 0.0
        rows.append(Row(device["name"], device["terminals"][1], duty, bias, factor,
                        shift(model, factor, temp_k, duty, corner.years)))
    return rows


def report_path(cell, corner):
    return build_dir() / "stress" / corner / f"{cell}.csv"


def csv_text(rows):
    lines = [",".join(COLUMNS)] + [",".join(row.fields()) for row in rows]
    return "\n".join(lines) + "\n"


def stress_rows(cell, corner_name, kit=None, model_path=None):
    kit = kit or Kit()
    cell = kit.full_name(cell)
    corner = parse(corner_name)
    if corner.fresh:
        raise StressError(f"{corner.name}: no stress at a fresh corner")
    model = read_model(model_path or MODEL_PATH)
    profile = read_profile(corner.profile)
    tox = read_tox(models_fet(kit))
    if profile.kind == "dc":
        data = states.load(cell, kit)
        path = states.states_path(cell)
    else:
        data = states.load_bias(cell, corner.operating_point, kit)
        path = states.bias_path(cell, corner.operating_point)
    vth = vth0(corner.process, corner.temp, kit)
    if profile.kind == "dc":
        return dc_rows(data, path, corner, model, vth, tox)
    return probability_rows(data, path, corner, model, profile, vth, tox)


def stress(cell, corner_name, kit=None, model_path=None):
    kit = kit or Kit()
    cell = kit.full_name(cell)
    rows = stress_rows(cell, corner_name, kit, model_path)
    path = report_path(cell, parse(corner_name).name)
    write_atomic(path, csv_text(rows))
    return path


def main(args):
    start = time.monotonic()
    path = stress(args.cell, args.corner)
    shifts = [float(line.split(",")[-1]) for line in path.read_text().splitlines()[1:]]
    print(f"{path.stem} at {args.corner}: {len(shifts)} PMOS, dVth {min(shifts) * 1e3:.2f} to "
          f"{max(shifts) * 1e3:.2f} mV, {time.monotonic() - start:.1f} s, written to {path}")
