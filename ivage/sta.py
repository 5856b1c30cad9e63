"""OpenSTA runs of the project's Tcl, and the reading of their path reports."""
import os
import re
import shutil
import subprocess
from pathlib import Path

from ivage.errors import IvageError
from ivage.kit import build_dir, write_atomic

# the project's OpenSTA script, which reads its inputs from the environment
SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "path.tcl"

# every report of a path lies between these lines, which the script prints
BEGIN = "ivage-path"
END = "ivage-end"

KINDS = ("max", "min")
EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}

_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"^\s*({_NUMBER})\s+({_NUMBER})\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_EXTERNAL = re.compile(rf"^\s*({_NUMBER})\s+({_NUMBER})\s+([\^v])\s+input external delay\s*$")
_ARRIVAL = re.compile(rf"^\s*({_NUMBER})\s+data arrival time\s*$")
_RULE = re.compile(r"^\s*-{10,}\s*$")
_HEADER = re.compile(r"^\s*Delay\s+Time\s+Description\s*$")
# lines that a report of an unconstrained path holds besides its points
_KNOWN = re.compile(r"^\s*$|^(Startpoint|Endpoint|Path Group|Path Type): |^\(Path is unconstrained\)$")


class StaError(IvageError):
    pass


class PathNotFound(StaError):
    pass


def run(tag, liberty, netlist, top, sdc, paths, derate=None, script=SCRIPT):
    """Run OpenSTA on the project's script in a run folder of its own and return the path reports.

    `paths` is a list of (kind, edge, start, end); `derate` a derate Tcl to source after linking, or None.
    Any error or warning that OpenSTA prints fails the run.
    """
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if not paths:
        raise StaError(f"OpenSTA run {tag}: no path to report")
    for kind, edge, start, end in paths:
        if kind not in KINDS or edge not in EDGES or not start or not end or " " in start + end:
            raise StaError(f"OpenSTA run {tag}: cannot ask for the path {kind} {edge} {start} {end}")
    folder = build_dir() / "work" / "sta" / tag / str(os.getpid())
    folder.mkdir(parents=True, exist_ok=True)
    write_atomic(folder / "paths.txt", "".join(f"{kind} {edge} {start} {end}\n" for kind, edge, start, end in paths))
    files = {"IVAGE_LIBERTY": liberty, "IVAGE_NETLIST": netlist, "IVAGE_SDC": sdc}
    for key, path in files.items():
        if not Path(path).is_file():
            raise StaError(f"OpenSTA run {tag}: no file {path}")
    if derate is not None and not Path(derate).is_file():
        raise StaError(f"OpenSTA run {tag}: no derate Tcl {derate}")
    env = dict(os.environ, IVAGE_PATHS=str((folder / "paths.txt").resolve()), IVAGE_TOP=top,
               IVAGE_DERATE=str(Path(derate).resolve()) if derate is not None else "",
               **{key: str(Path(path).resolve()) for key, path in files.items()})
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    text = result.stdout + result.stderr
    write_atomic(folder / "sta.log", text)
    complaints = [line.strip() for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if result.returncode != 0 or complaints:
        shown = "; ".join(complaints[:4]) or "\n".join(text.splitlines()[-6:])
        raise StaError(f"OpenSTA run {tag} exited {result.returncode} with {len(complaints)} errors or warnings "
                       f"(log {folder / 'sta.log'}): {shown}")
    return parse(text, paths, f"OpenSTA run {tag}")


def sections(text, where):
    """The report text of each path, keyed by its (kind, edge, start, end), in the order printed."""
    found = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields[:1] == [BEGIN]:
            if current is not None:
                raise StaError(f"{where}, line {number}: a path starts inside another")
            if len(fields) != 5:
                raise StaError(f"{where}, line {number}: cannot read {line.strip()!r}")
            current = (tuple(fields[1:]), [])
        elif fields == [END]:
            if current is None:
                raise StaError(f"{where}, line {number}: a path ends that did not start")
            found.append(current)
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise StaError(f"{where}: the report of {' '.join(current[0])} has no end")
    return found


def parse(text, paths, where="OpenSTA report"):
    """One record per asked path: its arrival and its points, in library time units."""
    found = sections(text, where)
    keys = [key for key, _ in found]
    wanted = [tuple(path) for path in paths]
    if keys != wanted:
        missing = [" ".join(key) for key in wanted if key not in keys]
        raise StaError(f"{where}: the reports are of {[' '.join(key) for key in keys]}, not the paths asked"
                       + (f"; missing {', '.join(missing)}" if missing else ""))
    return [parse_path(lines, key, f"{where}, path {' '.join(key)}") for key, lines in found]


def parse_path(lines, key, where):
    kind, edge, start, end = key
    if any(line.strip() == "No paths found." for line in lines):
        raise PathNotFound(f"{where}: OpenSTA found no path")
    fields = {}
    points = []
    arrival = None
    external = None
    for line in lines:
        match = re.match(r"^(Startpoint|Endpoint|Path Type): (\S+)", line)
        if match:
            if match.group(1) in fields:
                raise StaError(f"{where}: {match.group(1)} given twice")
            fields[match.group(1)] = match.group(2)
            continue
        point = _POINT.match(line)
        if point:
            points.append({"pin": point.group(4), "cell": point.group(5), "edge": MARKS[point.group(3)],
                           "delay": float(point.group(1)), "time": float(point.group(2))})
            continue
        match = _EXTERNAL.match(line)
        if match:
            external = {"edge": MARKS[match.group(3)], "time": float(match.group(2))}
            continue
        match = _ARRIVAL.match(line)
        if match:
            if arrival is not None:
                raise StaError(f"{where}: two data arrival times")
            arrival = float(match.group(1))
            continue
        if _RULE.match(line) or _HEADER.match(line) or _KNOWN.match(line):
            continue
        raise StaError(f"{where}: cannot read the report line {line.strip()!r}")
    for name in ("Startpoint", "Endpoint", "Path Type"):
        if name not in fields:
            raise StaError(f"{where}: the report has no {name}")
    if arrival is None:
        raise StaError(f"{where}: the report has no data arrival time")
    if fields["Startpoint"] != start or fields["Endpoint"] != end:
        raise StaError(f"{where}: the report runs from {fields['Startpoint']} to {fields['Endpoint']}")
    if fields["Path Type"] != kind:
        raise StaError(f"{where}: the report's path type is {fields['Path Type']}")
    if external is None or external["time"] != 0.0:
        raise StaError(f"{where}: the path does not start with an input external delay of 0")
    if len(points) < 3 or points[0]["pin"] != start or points[-1]["pin"] != end:
        raise StaError(f"{where}: the report's points do not run from {start} to {end}")
    if points[0]["edge"] != edge or external["edge"] != edge:
        raise StaError(f"{where}: the path starts with a {points[0]['edge']} edge")
    if abs(points[-1]["time"] - arrival) > 1e-9:
        raise StaError(f"{where}: the last point's time {points[-1]['time']} is not the arrival {arrival}")
    return {"kind": kind, "edge": edge, "start": start, "end": end, "arrival": arrival,
            "end_edge": points[-1]["edge"], "points": points}
