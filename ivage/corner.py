"""Corner names: the kit's operating point, and the stress where there is one."""
import re
from dataclasses import dataclass
from pathlib import Path

from ivage.errors import IvageError

PROCESSES = ("tt", "ss", "ff")
PROFILE_DIR = Path(__file__).resolve().parent.parent / "corners"
# the stress model's parameters sit beside the profiles but are no profile
MODEL_FILE = "nbti.toml"
# A corner whose temperature lies outside this range, in C, is marked extrapolated in the derate
# report and in its library's header comment (architecture, sections "Corners" and "Derate report
# and worst profile").
MARKED_RANGE = (-40.0, 125.0)

_PATTERN = re.compile(
    r"^(?P<process>[a-z]+)_(?P<temp>n\d{2,3}|\d{3})C_(?P<volt>\d)v(?P<mv>\d{2})"
    r"(?:_nbti_(?P<years>\d+(?:p\d+)?)y_(?P<profile>[a-z][a-z0-9]*))?$")


class CornerError(IvageError, ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    years: float = 0.0
    profile: str = ""

    @property
    def fresh(self):
        return not self.profile

    @property
    def extrapolated(self):
        low, high = MARKED_RANGE
        return not low <= self.temp <= high

    @property
    def operating_point(self):
        return self.name.split("_nbti_")[0]

    @property
    def fresh_partner(self):
        return parse(self.operating_point)


def parse(name, profiles=None):
    match = _PATTERN.match(name)
    if not match:
        raise CornerError(f"bad corner name {name!r}: expected e.g. tt_025C_1v80 or tt_025C_1v80_nbti_10y_sp50")
    process = match["process"]
    if process not in PROCESSES:
        raise CornerError(f"corner {name!r}: unknown process {process!r} (known: {', '.join(PROCESSES)})")
    temp = match["temp"]
    temp = -float(temp[1:]) if temp.startswith("n") else float(temp)
    vdd = int(match["volt"]) + int(match["mv"]) / 100
    years = 0.0
    profile = ""
    if match["years"]:
        years = float(match["years"].replace("p", "."))
        profile = match["profile"]
        known = profiles if profiles is not None else sorted(
            path.stem for path in PROFILE_DIR.glob("*.toml") if path.name != MODEL_FILE)
        if profile not in known:
            raise CornerError(f"corner {name!r}: unknown profile {profile!r} (known: {', '.join(known) or 'none'})")
        if years <= 0:
            raise CornerError(f"corner {name!r}: stress years must be positive")
    return Corner(name, process, temp, vdd, years, profile)
