"""ngspice runs in batch mode, with results cached under the hash of what they read."""
import functools
import hashlib
import inspect
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from ivage.errors import SimulationError
from ivage.kit import build_dir, cache_dir, write_atomic
from ivage.render import render

RESULT_PREFIX = "ivage:"

# a failed .measure is a result; these end the analysis itself
_FATAL = re.compile(r"aren't any circuits loaded|[Tt]imestep too small|aborted", re.I)

# A transient ended by its `stop when` prints the condition, then "simulation interrupted". An
# interruption without that line before it, in the same run, is a failure.
_STOPPED = re.compile(r"condition met: stop\b", re.I)
_INTERRUPTED = re.compile(r"simulation interrupted", re.I)
_RUN_START = re.compile(r"^Doing analysis at\b")

# Each run folder gets the kit's ngspice settings: BSIM "nf" against "W" compatibility, and
# no model check, which halves the library load.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ".lib FILE SECTION" reads a file; ".lib SECTION" alone opens a section of the file itself
_INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc|lib(?=[ \t]+\S+[ \t]+\S))[ \t]+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)


# runs (batch decks and session blocks) that this process simulated or read from the cache
COUNTS = {"simulated": 0, "cached": 0}


@functools.lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [line.strip(" *") for line in result.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise SimulationError(f"cannot read the ngspice version: {result.stdout[:200]!r}")
    return lines[0]


def _included_path(name, base):
    name = name.strip("\"'")
    path = Path(name) if os.path.isabs(name) else Path(base) / name
    return path.resolve()


def included_files(text, folder):
    """Every file that a deck reads through .include and .lib, followed down the tree."""
    seen = []
    pending = [(text, Path(folder))]
    while pending:
        body, base = pending.pop()
        for match in _INCLUDE.finditer(body):
            path = _included_path(match.group(1), base)
            if path in seen:
                continue
            if not path.is_file():
                raise SimulationError(f"deck includes {path}, which does not exist")
            seen.append(path)
            pending.append((path.read_text(errors="replace"), path.parent))
    return seen


@functools.lru_cache(maxsize=256)
def _file_digest(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def content_digest(path):
    status = path.stat()
    return _file_digest(str(path), (status.st_mtime_ns, status.st_size))


def keyed_text(deck, folder="."):
    """The deck with each included path replaced by the digest of that file's content."""
    def replace(match):
        path = _included_path(match.group(1), folder)
        if not path.is_file():
            raise SimulationError(f"deck includes {path}, which does not exist")
        whole = match.group(0)
        start, end = match.start(1) - match.start(0), match.end(1) - match.start(0)
        return whole[:start] + "sha256:" + content_digest(path) + whole[end:]

    return _INCLUDE.sub(replace, deck)


def deck_key(deck, folder="."):
    """Cache key of a deck: its text with included paths replaced by content digests, the digests of
    every file below those, the ngspice version, and the digest of the code that reads result lines
    and of the .spiceinit text. No path enters, so two checkouts share keys, and a record never
    outlives the reader that wrote it."""
    digest = hashlib.sha256()
    digest.update(keyed_text(deck, folder).encode())
    for path in included_files(deck, folder):
        digest.update(content_digest(path).encode())
    digest.update(ngspice_version().encode())
    digest.update(reader_digest().encode())
    return digest.hexdigest()


# what turns a run's output into the records that the cache keeps
READER_NAMES = ("RESULT_PREFIX", "_FATAL", "_STOPPED", "_INTERRUPTED", "_RUN_START", "run", "parse_results",
                "parse_record", "check_session_lines", "Session.start", "Session._read_until", "Session.run",
                "Session._run", "Session._clear_stop")


def reader_digest():
    """Digest of the result-reading code as it stands in this module now, and of SPICEINIT."""
    parts = []
    for name in READER_NAMES:
        value = globals()[name.split(".")[0]]
        for attribute in name.split(".")[1:]:
            value = getattr(value, attribute)
        parts.append(value)
    return _reader_digest(tuple(parts), SPICEINIT)


def _source(part):
    if isinstance(part, str):
        return part
    if isinstance(part, re.Pattern):
        return f"{part.pattern} {part.flags}"
    return inspect.getsource(part)


@functools.lru_cache(maxsize=8)
def _reader_digest(parts, spiceinit):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(_source(part).encode() + b"\0")
    digest.update(spiceinit.encode())
    return digest.hexdigest()


def parse_results(log):
    """Result lines of a run, each a dict of floats; a garbled line or failed measure is an error."""
    records = []
    for number, line in enumerate(log.splitlines(), 1):
        if re.search(r"\bmeas\w*\b.*\bfailed!", line, re.I) or line.startswith("Error: measure"):
            raise SimulationError(f"measure failed, log line {number}: {line.strip()}")
        if not line.startswith(RESULT_PREFIX):
            continue
        record = parse_record(line, number)
        if any(value is None for value in record.values()):
            raise SimulationError(f"garbled result on log line {number}: {line.strip()}")
        records.append(record)
    return records


def run(deck, tag, expect=None):
    """Run one deck in its own folder and return its result records.

    `tag` names the run folder under build/work, one per process. With `expect`, a run that
    prints another number of result lines is an error.
    """
    key = deck_key(deck)
    cache = cache_dir() / f"{key}.json"
    if cache.is_file():
        records = json.loads(cache.read_text())["records"]
        COUNTS["cached"] += 1
    else:
        COUNTS["simulated"] += 1
        # the process id keeps two workers on the same arc out of each other's folder
        folder = build_dir() / "work" / tag / str(os.getpid())
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        text = (folder / "run.log").read_text(errors="replace")
        if result.returncode != 0:
            tail = "\n".join(text.splitlines()[-8:])
            raise SimulationError(f"ngspice exited {result.returncode} in {folder}:\n{tail}")
        records = parse_results(text)
        write_atomic(cache, json.dumps({"tag": tag, "records": records}))
        shutil.rmtree(folder)
    if expect is not None and len(records) != expect:
        raise SimulationError(f"run {tag} printed {len(records)} result lines, expected {expect}")
    return records


def parse_record(line, number):
    """One result line; an empty value is a .measure that failed in an interactive session."""
    record = {}
    for field in line[len(RESULT_PREFIX):].split():
        key, separator, value = field.partition("=")
        if not separator or not key:
            raise SimulationError(f"garbled result on line {number}: {line.strip()}")
        if value == "":
            record[key] = None
            continue
        try:
            record[key] = float(value)
        except ValueError:
            raise SimulationError(f"garbled result on line {number}: {line.strip()}") from None
    if not record:
        raise SimulationError(f"empty result on line {number}")
    return record


def check_session_lines(lines, where):
    """Fail on a fatal message, or on an interrupted run whose stop condition was not met before it.

    Returns True where the last run met its stop condition at its final time point. ngspice then
    ends that run normally but keeps the stop request, which interrupts the next run at its start.
    """
    stopped = False
    for number, line in lines:
        if _RUN_START.search(line):
            stopped = False
        elif _STOPPED.search(line):
            stopped = True
        elif _INTERRUPTED.search(line):
            if not stopped:
                raise SimulationError(f"{where}, line {number}: {line.strip()}, with no stop condition met before it")
            stopped = False
        elif _FATAL.search(line):
            raise SimulationError(f"{where}, line {number}: {line.strip()}")
    return stopped


class Session:
    """One interactive ngspice that loads a circuit once and then runs block after block.

    Each block is a list of control commands for one point. Its result is cached under the
    hash of the circuit, the files it reads and the block text, so a cached point never starts
    ngspice, and a session only starts at the first point that is not cached.
    """

    def __init__(self, circuit, tag, cached=True):
        self.circuit = circuit
        self.tag = tag
        self.cached = cached
        self.key = deck_key(circuit)
        self.process = None
        self.log = None
        self.load_cpu = 0.0
        self.blocks = 0
        self.line = 0
        self.failed = False

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(keep=kind is not None)

    def start(self):
        folder = build_dir() / "work" / self.tag / str(os.getpid())
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "circuit.sp").write_text(self.circuit)
        self.folder = folder
        self.log = open(folder / "session.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # stdbuf keeps ngspice's output line-buffered on the pipe
        command = ["ngspice", "-p", "circuit.sp"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", "-eL"] + command
        self.process = subprocess.Popen(command, cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, env=environment)
        self._send("echo ivage-ready")
        errors = [line for _, line in self._read_until("ivage-ready") if line.lstrip().startswith("Error")]
        if errors:
            self.close(keep=True)
            raise SimulationError(f"ngspice could not load the circuit of {self.tag}: {'; '.join(errors[:3])}")
        self.load_cpu = self.cpu_seconds()

    def cpu_seconds(self):
        """CPU time of the running ngspice, from /proc."""
        if self.process is None or self.process.poll() is not None:
            return 0.0
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def _send(self, text):
        try:
            self.process.stdin.write(text + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._died()

    def _died(self):
        self.process.wait()
        self.log.flush()
        tail = "\n".join((self.folder / "session.log").read_text(errors="replace").splitlines()[-8:])
        raise SimulationError(f"ngspice session {self.tag} ended with exit code {self.process.returncode}:\n{tail}")

    def _read_until(self, marker):
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self._died()
            self.line += 1
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                return lines
            lines.append((self.line, line))

    def run(self, block):
        """Result records of one block of control commands."""
        try:
            return self._run(block)
        except SimulationError:
            self.failed = True
            raise

    def _run(self, block):
        digest = hashlib.sha256((self.key + "\n" + block).encode()).hexdigest()
        cache = cache_dir() / f"{digest}.json"
        if self.cached and cache.is_file():
            COUNTS["cached"] += 1
            return json.loads(cache.read_text())["records"]
        COUNTS["simulated"] += 1
        if self.process is None:
            self.start()
        self.blocks += 1
        marker = f"ivage-end {self.blocks}"
        self._send(block.rstrip("\n") + f"\necho {marker}")
        lines = self._read_until(marker)
        if check_session_lines(lines, f"session {self.tag} block {self.blocks}"):
            self._clear_stop()
        records = [parse_record(line, number) for number, line in lines if line.startswith(RESULT_PREFIX)]
        if not records:
            raise SimulationError(f"session {self.tag} printed no result for block {self.blocks}")
        write_atomic(cache, json.dumps({"tag": self.tag, "records": records}))
        return records

    def _clear_stop(self):
        """Take up a stop request left by a run that met its condition at its final point.

        A run of one step takes the request and is interrupted; without it the next block's run
        would stop at its first step.
        """
        marker = f"ivage-cleared {self.blocks}"
        self._send(f"tran 1e-12 1e-12\ndestroy all\necho {marker}")
        lines = self._read_until(marker)
        if not any(_INTERRUPTED.search(line) for _, line in lines):
            raise SimulationError(f"session {self.tag} block {self.blocks}: the stop request left by its run "
                                  "was not taken up")

    def close(self, keep=False):
        """End ngspice and return its CPU seconds. The run folder goes once every result is cached,
        and stays after a failure, with its log."""
        if self.process is None:
            return 0.0
        used = self.cpu_seconds()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()
        self.process.stdout.close()
        self.log.close()
        self.process = None
        if not keep and not self.failed:
            shutil.rmtree(self.folder)
        return used


def render_deck(template, **context):
    return render(template, **context)
