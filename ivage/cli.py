"""The ivage command."""
import argparse
import importlib
import sys

from ivage.errors import IvageError


def _parser():
    parser = argparse.ArgumentParser(prog="ivage")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="RC extraction of a cell from the kit layout")
    extract.add_argument("cell")
    extract.add_argument("--kit", default="sky130_fd_sc_hd")
    extract.add_argument("--parasitics", default="rc",
                         choices=("rc", "c", "flow", "nrd0", "nodiffr", "uniform"),
                         help="rc for the product; the others are the extraction study's netlists")
    extract.set_defaults(module="extract")

    states = commands.add_parser("states", help="truth table, function, arcs and PMOS bias per vector")
    states.add_argument("cell")
    states.add_argument("--corner", help="operating point whose PMOS bias is written under build/states/bias")
    states.set_defaults(module="states")

    stress = commands.add_parser("stress", help="threshold shift of every PMOS of a cell at an aged corner")
    stress.add_argument("cell")
    stress.add_argument("corner")
    stress.set_defaults(module="stress")

    age = commands.add_parser("age", help="corner netlist of a cell")
    age.add_argument("cell")
    age.add_argument("corner")
    age.set_defaults(module="age")

    char = commands.add_parser("char", help="characterise one arc at one corner")
    char.add_argument("cell")
    char.add_argument("corner")
    char.add_argument("arc")
    char.set_defaults(module="char")

    cap = commands.add_parser("cap", help="input pin capacitance of a cell at one corner")
    cap.add_argument("cell")
    cap.add_argument("corner")
    cap.set_defaults(module="capacitance")

    liberty = commands.add_parser("liberty", help="write the Liberty file of one cell at one corner")
    liberty.add_argument("cell")
    liberty.add_argument("corner")
    liberty.set_defaults(module="liberty")

    merge = commands.add_parser("merge", help="merge per-cell libraries of a corner")
    merge.add_argument("corner")
    merge.add_argument("cells", nargs="*")
    merge.set_defaults(module="liberty")

    mapping = commands.add_parser("map", help="map a design onto written libraries with Yosys and prove it")
    mapping.add_argument("libs", nargs="+")
    mapping.add_argument("--design", help="map this design alone, onto every library given")
    mapping.add_argument("--designs", default="designs/designs.toml",
                         help="design list: each design is mapped onto every library that holds its cells")
    mapping.set_defaults(module="mapping")

    study = commands.add_parser("study", help="extraction study: a netlist variant on the kit's grid")
    study.add_argument("cell", nargs="?")
    study.add_argument("variant", nargs="?")
    study.add_argument("arc", nargs="?")
    study.add_argument("--report", action="store_true", help="kit medians of every cell and variant")
    study.add_argument("--devices", action="store_true", help="single-device currents and the model's S/D resistance")
    study.add_argument("--reference", metavar="CSV", help="kit median per cell from signoff's reference listing")
    study.add_argument("--corner", default="tt_025C_1v80", help="fresh operating point of the arcs")
    study.add_argument("--models", default="combined", choices=("combined", "original"),
                       help="the combined models that the product loads, or the kit's original corner models")
    study.add_argument("--corners-report", action="store_true",
                       help="the ss and ff misses with both model sets, and against the kit's nearby libraries")
    study.set_defaults(module="study")

    options = commands.add_parser("options", help="transient options study against a tight reference")
    options.add_argument("cells", nargs="*")
    options.add_argument("--report", action="store_true", help="worst error and CPU per point of every candidate")
    options.set_defaults(module="options")

    bench = commands.add_parser("bench", help="build one fresh corner from an empty cache and report its cost")
    bench.add_argument("corner")
    bench.add_argument("--build", default="build/bench", help="scratch build folder, which must be empty or absent")
    bench.add_argument("--jobs", type=int, default=None, help="make jobs (default: the number of cores)")
    bench.add_argument("--compare", nargs=2, metavar=("BEFORE", "AFTER"),
                       help="points and table shapes per arc of two build folders, as CSV")
    bench.add_argument("--changes", nargs=2, metavar=("BEFORE", "AFTER"),
                       help="the largest change of every table of every arc at the points both builds hold, as CSV")
    bench.add_argument("--output", help="write the comparison here instead of printing it")
    bench.set_defaults(module="bench")

    draw = commands.add_parser("draw", help="random off-grid score of a corner's merged library against ngspice")
    draw.add_argument("seed", type=int)
    draw.add_argument("points", type=int, metavar="K", help="points per arc")
    draw.add_argument("corner")
    draw.add_argument("cells", nargs="*", help="short or full names (default: every cell of the library)")
    draw.set_defaults(module="draw")

    limits = commands.add_parser("limits", help="one point's values at several stop-time limits")
    limits.add_argument("cell")
    limits.add_argument("corner")
    limits.add_argument("arc")
    limits.add_argument("slew", type=float)
    limits.add_argument("load", type=float)
    limits.add_argument("--limits", type=float, nargs="+", default=[1.0, 2.0, 4.0, 8.0],
                        help="stop-time limits in the library's time unit")
    limits.set_defaults(module="limits")

    probes = commands.add_parser("probes", help="replay a build's refinement from its cache and choose the probe policy")
    probes.add_argument("corner")
    probes.add_argument("cells", nargs="*")
    probes.add_argument("--report", action="store_true", help="score every candidate policy over the replayed arcs")
    probes.set_defaults(module="probes")

    derate = commands.add_parser("derate", help="delay increments of aged corners over their fresh partners")
    derate.add_argument("corners", nargs="+", metavar="CORNER", help="aged corners")
    derate.set_defaults(module="derate")

    ring = commands.add_parser("ring", help="ring oscillator of clkinv_8: frequency against stress years")
    chosen = ring.add_mutually_exclusive_group()
    chosen.add_argument("--corner", help="one ring on this corner's netlist")
    chosen.add_argument("--curve", metavar="OPERATING_POINT", help="the sensitivity curve at this operating point")
    ring.add_argument("--shift", type=float, metavar="MV", help="with --curve, only the point at this shift in mV")
    ring.set_defaults(module="ring")

    fit = commands.add_parser("fit", help="fit A, n and EA to a ring-frequency series")
    fit.add_argument("series", nargs="?", help="CSV with columns years, temp_c and freq_shift_pct")
    fit.add_argument("--test", action="store_true", help="the fit test on series generated from known parameters")
    fit.set_defaults(module="fit")

    path = commands.add_parser("path", help="the mapped adder's paths in OpenSTA against the same netlist in ngspice")
    path.add_argument("corners", nargs="+", metavar="CORNER")
    path.add_argument("--report", action="store_true", help="write the report of the corners' results")
    path.add_argument("--fanout", action="store_true",
                      help="the short paths into fanouts of sta/fanout.toml instead of the adder's")
    path.set_defaults(module="path")

    playback = commands.add_parser("playback", help="the fresh library plus the derate Tcl against the aged library")
    playback.add_argument("corners", nargs="+", metavar="CORNER", help="aged corners")
    playback.set_defaults(module="playback")

    peer = commands.add_parser("peer", help="CharLib on the same fresh netlists, arc by arc, with the cost of each")
    peer.add_argument("action", choices=("plan", "run", "probe", "report"))
    peer.add_argument("names", nargs="*", metavar="NAME", help="cells to plan, or the one job to run")
    peer.add_argument("--subgrid", metavar="I,..:J,..", help="with plan, the kit grid's slew and load indices to run")
    peer.set_defaults(module="peer")

    check = commands.add_parser("check", help="the project's own checks")
    check.add_argument("name", choices=("aging", "derate", "ring"))
    check.add_argument("corner", nargs="?", help="the aged corner of the derate or ring check")

    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    if args.command == "check":
        args.module = f"checks.{args.name}"
    module = importlib.import_module(f"ivage.{args.module}")
    try:
        module.main(args)
    except IvageError as error:
        print(f"ivage {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
