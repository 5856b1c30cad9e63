"""CharLib run of one job, in CharLib's own virtual environment (make peer-venv).

This file imports no ivage module and no numpy of its own: CharLib 1.0.0 pins numpy below 2,
which the project's environment does not hold, so `ivage peer` writes a job file and runs
this script with the peer environment's Python.

    python ivage/peer_charlib.py JOB.json

The job names the cell, the wrapped netlist, the model library and section, the temperature,
the supply, the thresholds as fractions, the slews as CharLib reads them (the time of the whole
input ramp), the loads, CharLib's simulation timestep and, for one output, one test vector per
edge of each input pin. CharLib characterises the cell with its own decks, options, measures,
worst-case pick and Liberty writer. The script writes CharLib's Liberty and a statistics file
with the CPU seconds of the delay transients and of the whole run.

Two things are added to PySpice 1.5, the version the registry serves, and nothing of CharLib is
changed. First, in its shared-library mode PySpice drops ngspice's .measure results, which CharLib
reads as `analysis['prop_in_out']`; CharLib's documentation asks for a modified PySpice that keeps
them, and no registry serves one. After each run the lines that ngspice prints under
"Measurements for ..." are read here and handed to the analysis. A measure that ngspice reports as
failed, or one that the deck asks for and the log lacks, stops the run with an error. Second, each
deck runs in a child process forked before any circuit is loaded, so every deck starts in an ngspice
that has loaded nothing: in one process the shared library took longer to load each further circuit
(3.9, 8.1, 13.8, 22.5 and 28.9 s for the first five decks of clkinv_8, where each forked
child took 3.6 s; Results, section "CharLib as a peer").
"""
import json
import re
import resource
import sys
import time
from pathlib import Path

MEASURE_HEADER = re.compile(r"^Measurements for .*Analysis", re.I)
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class PeerRunError(Exception):
    pass


def cpu():
    """CPU seconds of this process and of its ended children (the ngspice runs)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def read_measures(log, names):
    """Values of the named measures from the lines after ngspice's last "Measurements for" header."""
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines) if MEASURE_HEADER.match(line.strip())]
    if not starts:
        raise PeerRunError(f"ngspice printed no measurements; expected {', '.join(names)}")
    found = {}
    for line in lines[starts[-1] + 1:]:
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name not in names:
            continue
        if not NUMBER.match(value):
            raise PeerRunError(f"measure {name} did not give a number: {line.strip()}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise PeerRunError(f"ngspice printed no value for measure {', '.join(missing)}")
    return found


def vector(operands, pin, edge, side, output_edge, output):
    """CharLib's test vector: one state per operand in CharLib's order, then the output's."""
    states = []
    for operand in operands:
        if operand == pin:
            states.append("01" if edge == "rise" else "10")
        elif operand in side:
            states.append(str(int(side[operand])))
        else:
            raise PeerRunError(f"operand {operand} of {output} is neither the related pin {pin} nor a side input")
    states.append("01" if output_edge == "rise" else "10")
    return states


def run_forked(simulation, names):
    """Load and run the simulation's deck in a child process; return (plot name, vectors, measures).

    The parent process never loads a circuit, so each deck starts in an ngspice that has loaded
    nothing before it; within one process the shared library takes longer to load each further circuit.
    """
    import os
    import pickle

    read_end, write_end = os.pipe()
    pid = os.fork()
    if pid == 0:
        os.close(read_end)
        status = 0
        try:
            shared = simulation._ngspice_shared
            shared.load_circuit(str(simulation))
            shared.run()
            plot_name = shared.last_plot
            if plot_name == "const":
                raise PeerRunError("ngspice made no plot: the simulation failed")
            plot = shared.plot(simulation, plot_name)
            vectors = [(name, int(vector._type), vector._data) for name, vector in plot.items()]
            measures = read_measures(shared.stdout, names) if names else {}
            payload = ("ok", plot_name, vectors, measures)
        except BaseException as error:  # the child reports every failure to the parent
            payload = ("error", f"{type(error).__name__}: {error}")
            status = 1
        with os.fdopen(write_end, "wb") as pipe:
            pickle.dump(payload, pipe)
        os._exit(status)
    os.close(write_end)
    with os.fdopen(read_end, "rb") as pipe:
        data = pipe.read()
    _, status = os.waitpid(pid, 0)
    if not data:
        raise PeerRunError(f"the ngspice child process ended with status {status} and sent nothing")
    payload = pickle.loads(data)
    if payload[0] != "ok":
        raise PeerRunError(f"ngspice child process: {payload[1]}")
    return payload[1:]


def install_runner(stats, decks=None):
    """Run each of CharLib's decks in a fresh ngspice and hand it the printed .measure values.

    With `decks`, the text of each transient deck, as loaded, is written there as 0.sp, 1.sp and
    so on in the order CharLib runs them, for direct runs of the same deck.
    """
    from PySpice.Probe.WaveForm import Analysis
    from PySpice.Spice.NgSpice.Shared import Plot, Vector
    from PySpice.Spice.NgSpice.Simulation import NgSpiceCircuitSimulator, NgSpiceSharedCircuitSimulator

    original_item = Analysis._get_item

    def run(self, analysis_method, *args, **kwargs):
        # what NgSpiceSharedCircuitSimulator._run does before it loads the circuit
        super(NgSpiceCircuitSimulator, self)._run(analysis_method, *args, **kwargs)
        names = [str(measure.parameters[1]).lower() for measure in self._measures]
        if decks is not None and analysis_method == "transient":
            Path(decks).mkdir(parents=True, exist_ok=True)
            (Path(decks) / f"{stats['transients']}.sp").write_text(str(self))
        start = cpu()
        plot_name, vectors, measures = run_forked(self, names)
        self.reset_analysis()
        shared = self._ngspice_shared
        plot = Plot(self, plot_name)
        for name, type_index, data in vectors:
            plot[name] = Vector(shared, name, shared._simulation_type[type_index], data)
        analysis = plot.to_analysis()
        if analysis_method == "transient":
            stats["transients"] += 1
            stats["transient_cpu_s"] += cpu() - start
        analysis.peer_measures = measures
        return analysis

    def get_item(self, name):
        measures = self.__dict__.get("peer_measures", {})
        if name.lower() in measures:
            return measures[name.lower()]
        return original_item(self, name)

    NgSpiceSharedCircuitSimulator._run = run
    Analysis._get_item = get_item


def main(job_path):
    job = json.loads(Path(job_path).read_text())
    from charlib.characterizer.Characterizer import Characterizer
    from PySpice.Logging import Logging

    Logging.setup_logging(logging_level="ERROR")
    stats = {"transients": 0, "transient_cpu_s": 0.0}
    install_runner(stats, job.get("decks"))
    start_cpu, start_wall = cpu(), time.time()
    characterizer = Characterizer(
        lib_name=job["library"],
        units={"time": "ns", "capacitance": "pF", "voltage": "V", "current": "uA",
               "leakage_power": "nW", "energy": "fJ", "pressure": "atm"},
        named_nodes={"vdd": {"name": job["vdd_pin"], "voltage": job["vdd"]},
                     "vss": {"name": job["vss_pin"], "voltage": 0}},
        logic_thresholds=job["thresholds"],
        temperature=job["temperature"],
        multithreaded=False,
        results_dir=job["results"])
    characterizer.add_cell(job["cell"], job["inputs"], [job["output"]], [f"{job['output']}={job['function']}"],
                           netlist=job["netlist"], models=[job["models"]], slews=job["slews"],
                           loads=job["loads"], simulation_timestep=job["timestep"])
    manager = characterizer.tests[0]
    function = manager.cell[job["output"]].function
    operands = function.operands
    vectors = []
    for entry in job["vectors"]:
        vectors.append(vector(operands, entry["pin"], entry["edge"], entry["side"], entry["output_edge"],
                              job["output"]))
    function.stored_test_vectors = vectors
    library = characterizer.characterize()
    text = str(library)
    out = Path(job["liberty"])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    stats.update({"cpu_s": cpu() - start_cpu, "wall_s": time.time() - start_wall,
                  "transient_cpu_s": stats["transient_cpu_s"]})
    Path(job["stats"]).write_text(json.dumps(stats, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: peer_charlib.py JOB.json")
    try:
        main(sys.argv[1])
    except PeerRunError as error:
        sys.exit(f"peer_charlib: {error}")
