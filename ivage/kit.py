"""Paths and facts read from the process kit."""
import functools
import hashlib
import importlib.metadata
import inspect
import json
import os
import re
from pathlib import Path

from ivage.errors import IvageError

DEFAULT_KIT = "sky130_fd_sc_hd"
REFERENCE_LIB = "tt_025C_1v80"

CELLS = [
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__nor3_4",
    "sky130_fd_sc_hd__maj3_1",
    "sky130_fd_sc_hd__mux2i_2",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__a222oi_1",
]

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
PMOS_MODEL = "sky130_fd_pr__pfet_01v8_hvt"


class KitError(IvageError):
    pass


def build_dir():
    return Path(os.environ.get("IVAGE_BUILD", "build"))


class CacheError(IvageError):
    pass


def default_cache():
    """The user's cache folder for ivage: $XDG_CACHE_HOME/ivage, else $HOME/.cache/ivage.

    Python reads an empty HOME as the root folder and an empty XDG_CACHE_HOME as the working
    folder, so an empty or relative value is refused rather than followed.
    """
    for name, below in (("XDG_CACHE_HOME", ("ivage",)), ("HOME", (".cache", "ivage"))):
        value = os.environ.get(name)
        if value is None:
            continue
        if not value or not os.path.isabs(value):
            raise CacheError(f"{name} is {'empty' if not value else f'relative ({value!r})'}, so it names no "
                             "cache folder: set IVAGE_CACHE to an absolute folder for the simulation cache")
        return Path(value).joinpath(*below)
    raise CacheError("neither XDG_CACHE_HOME nor HOME is set: set IVAGE_CACHE to a folder for the simulation cache")


_WRITABLE = set()


def cache_dir():
    """Simulation results and kit grids, shared by every checkout and commit that names the same
    folder: IVAGE_CACHE, else the user's cache folder. A folder that cannot be written is an error."""
    named = os.environ.get("IVAGE_CACHE")
    folder = Path(named) if named else default_cache()
    if folder not in _WRITABLE:
        try:
            folder.mkdir(parents=True, exist_ok=True)
            probe = folder / f".write-test.{os.getpid()}"
            probe.write_bytes(b"")
            probe.unlink()
        except OSError as error:
            raise CacheError(f"the cache folder {folder} cannot be written ({error.strerror or error}); "
                             "set IVAGE_CACHE to a folder that can") from None
        _WRITABLE.add(folder)
    return folder


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    if isinstance(text, bytes):
        temporary.write_bytes(text)
    else:
        temporary.write_text(text)
    os.replace(temporary, path)


class Kit:
    def __init__(self, name=DEFAULT_KIT):
        self.pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.pdk = os.environ.get("PDK", "sky130A")
        self.name = name
        self.tech = self.pdk_root / self.pdk / "libs.tech"
        self.ref = self.pdk_root / self.pdk / "libs.ref" / name
        if not self.ref.is_dir():
            raise KitError(f"kit {name!r} not found: no folder {self.ref}")
        self.mag_dir = self.ref / "mag"
        self.cdl = self.ref / "cdl" / f"{name}.cdl"
        self.lef = self.ref / "lef" / f"{name}.lef"
        self.gds = self.ref / "gds" / f"{name}.gds"
        self.verilog = self.ref / "verilog" / f"{name}.v"
        self.primitives = self.ref / "verilog" / "primitives.v"
        self.lib_dir = self.ref / "lib"
        self.magicrc = self.tech / "magic" / f"{self.pdk}.magicrc"
        self.models = self.tech / "combined" / "sky130.lib.spice"

    def full_name(self, cell):
        prefix = f"{self.name}__"
        return cell if cell.startswith(prefix) else prefix + cell

    def short_name(self, cell):
        return self.full_name(cell)[len(self.name) + 2:]

    def mag(self, cell):
        path = self.mag_dir / f"{self.full_name(cell)}.mag"
        if not path.is_file():
            raise KitError(f"no layout for {self.full_name(cell)}: {path} is missing")
        return path

    def liberty(self, corner=REFERENCE_LIB):
        return self.lib_dir / f"{self.name}__{corner}.lib"

    def cdl_subckt(self, cell):
        """Ports and devices of one cell in the kit's CDL, continuation lines joined."""
        name = self.full_name(cell)
        lines = []
        inside = False
        for raw in self.cdl.read_text().splitlines():
            line = raw.strip()
            if not inside:
                fields = line.split()
                if len(fields) > 1 and fields[0].upper() == ".SUBCKT" and fields[1] == name:
                    inside = True
                    lines.append(line)
                continue
            if line.upper().startswith(".ENDS"):
                break
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        if not lines:
            raise KitError(f"{name} is not in {self.cdl}")
        ports = lines[0].split()[2:]
        devices = []
        for line in lines[1:]:
            fields = line.split()
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            positional = [f for f in fields if "=" not in f]
            devices.append({
                "name": positional[0],
                "nodes": positional[1:5],
                "model": positional[5],
                "m": int(params.get("m", 1)),
                "w": float(params["w"]),
                "l": float(params["l"]),
                "sa": params.get("sa"),
                "sb": params.get("sb"),
                "sd": params.get("sd"),
            })
        return ports, devices

    def lef_size(self, cell):
        name = self.full_name(cell)
        text = self.lef.read_text()
        macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                          text, re.M | re.S)
        if not macro:
            raise KitError(f"{name} is not in {self.lef}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1))
        return float(size.group(1)), float(size.group(2))


def _floats(array):
    return [float(x) for x in array.ravel()]


def kit_library(kit, corner=REFERENCE_LIB):
    """The kit's library whose grids a corner starts on: that of the corner's operating point (an aged
    corner takes its fresh partner's), or tt_025C_1v80 for a tt corner at 1.80 V that the kit does not
    ship, because the kit's two tt libraries at 1.80 V share their slews and differ by under 7% in
    their loads. Any other corner the kit does not ship has no grid."""
    from ivage import corner as corners

    point = corners.parse(corner).fresh_partner
    path = kit.liberty(point.name)
    if path.is_file():
        return path
    if point.process == "tt" and round(point.vdd, 2) == 1.8 and kit.liberty(REFERENCE_LIB).is_file():
        return kit.liberty(REFERENCE_LIB)
    raise KitError(f"the kit ships no library at {point.name} ({path} is missing), "
                   f"so it gives no index grid for corner {corner}")


def read_header(library):
    """Units and thresholds of a parsed kit library."""
    def value(key):
        found = library.get(key)
        if found is None:
            raise KitError(f"the kit library {str(library.args[0]).strip(chr(34))} has no {key}")
        return found

    def text(key):
        return str(value(key)).strip('"')

    header = {
        "time_unit": text("time_unit"),
        "voltage_unit": text("voltage_unit"),
        "current_unit": text("current_unit"),
        "pulling_resistance_unit": text("pulling_resistance_unit"),
        "leakage_power_unit": text("leakage_power_unit"),
        "capacitive_load_unit": [float(value("capacitive_load_unit")[0]),
                                 str(value("capacitive_load_unit")[1]).strip('"')],
        "slew_derate_from_library": float(value("slew_derate_from_library")),
    }
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        header[key] = float(value(key))
    return header


def read_reference(kit, cells, corner=REFERENCE_LIB):
    """Header conventions and index grids of the kit's library at the corner's operating point."""
    from liberty.parser import parse_liberty

    path = kit_library(kit, corner)
    library = parse_liberty(path.read_text())
    header = read_header(library)
    grids = {}
    for cell in cells:
        # get_group asserts that the group exists, so a missing cell would end in an AssertionError
        found = library.get_groups("cell", kit.full_name(cell))
        if len(found) != 1:
            raise KitError(f"{path} holds {len(found)} cells named {kit.full_name(cell)}, expected 1")
        group = found[0]
        pairs = {}
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = f"{str(pin.args[0]).strip(chr(34))}/{str(timing['related_pin']).strip(chr(34))}"
                if key in pairs:
                    continue
                table = timing.get_group("cell_rise")
                pairs[key] = {
                    "index_1": _floats(table.get_array("index_1")),
                    "index_2": _floats(table.get_array("index_2")),
                }
        grids[kit.full_name(cell)] = pairs
    return {"source": str(path), "header": header, "grids": grids}


# The code whose output the kit-grid cache keeps: its source enters the key, and no planted fault
# may touch it (tests/test_faults.py).
GRID_READERS = (read_header, read_reference, _floats, Kit.full_name)


def reference_key(path):
    """Digest of a kit library's content and of the code that reads it."""
    status = Path(path).stat()
    return _reference_key(str(path), (status.st_mtime_ns, status.st_size))


def parser_version():
    """The version of liberty-parser, which reads the kit's libraries for read_reference."""
    return importlib.metadata.version("liberty-parser")


@functools.lru_cache(maxsize=16)
def _reference_key(path, stamp):
    digest = hashlib.sha256(Path(path).read_bytes())
    for function in GRID_READERS:
        digest.update(inspect.getsource(function).encode())
    digest.update(f"liberty-parser {parser_version()}".encode())
    digest.update(" ".join(CELLS).encode())
    return digest.hexdigest()


def reference(kit=None, corner=REFERENCE_LIB):
    """The kit's conventions and grids for all release cells at a corner's operating point, cached
    in the cache folder under the digest of the library, of its reader and of liberty-parser's
    version. Each kit corner has index grids of its own (ss_100C_1v60 runs its slews up to 5 ns),
    and a corner is characterised on the grid of the kit's library at its operating point."""
    kit = kit or Kit()
    path = kit_library(kit, corner)
    key = reference_key(path)
    cache = cache_dir() / "kit" / f"{path.stem}.{key[:16]}.json"
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return data
    data = read_reference(kit, CELLS, corner)
    data["key"] = key
    write_atomic(cache, json.dumps(data, indent=1))
    return data


def header(kit=None, corner=REFERENCE_LIB):
    """Units and thresholds of the kit's library at a corner's operating point, read from the
    library's own attributes ahead of its first cell, without its tables."""
    from liberty.parser import parse_liberty

    kit = kit or Kit()
    path = kit_library(kit, corner)
    text = path.read_text()
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if first_cell is None:
        raise KitError(f"{path} holds no cell")
    return read_header(parse_liberty(text[:first_cell.start()] + "\n}\n"))
