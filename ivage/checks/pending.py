"""Print the open list and fail when a row stands for a missed accuracy figure."""
import re
import sys
from pathlib import Path

# signoff's accuracy checks, and the project's own
SIGNOFF_ACCURACY = ("reference", "arcs")
PROJECT_ACCURACY = ("path", "aging", "ring", "playback")
# Items of signoff's arcs check that it compares only within a factor, not against the 5% or 2 ps of a
# delay or slew.
ROUGH_ITEMS = re.compile(r"/capacitance/")
# The project's rows under an accuracy check that stand for a part of the plan not built yet, named here
# so that no reason's wording lets a missed figure through. Each must still say so.
UNBUILT_ROWS = ("path:registers", "playback:ring")
UNBUILT = re.compile(r"\bnot (built|written) yet\b")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+)+$")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no open list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not KEY.match(fields[0]):
            raise PendingError(f"{path} line {number} is not a key and a reason: {line.strip()}")
        rows.append((fields[0], fields[1].strip()))
    return rows


def accuracy(key, reason):
    """True for a row that stands for an accuracy check that is built but not met."""
    parts = key.split(":")
    if len(parts) >= 3 and parts[1] in SIGNOFF_ACCURACY:
        return not (parts[1] == "arcs" and ROUGH_ITEMS.search(parts[2]))
    if parts[0] not in PROJECT_ACCURACY:
        return False
    return not (key in UNBUILT_ROWS and UNBUILT.search(reason))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"open list {path}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    failed = [key for key, reason in rows if accuracy(key, reason)]
    if failed:
        print(f"pending: an accuracy check may not stand on the open list: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
