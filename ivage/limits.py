"""One point's values at several stop-time limits, which must not move them."""
from ivage.char import EDGES, arc_bench
from ivage.errors import IvageError, SimulationError
from ivage.refine import TABLES
from ivage.spice import Session


def sweep(cell, corner, arc, slew, load, limits):
    """The four table values of one point at each limit, in library time."""
    bench, _ = arc_bench(cell, corner, arc)
    rows = []
    with Session(bench.circuit(), f"limits/{corner}/{bench.cell}/{arc}") as session:
        for limit in limits:
            values = {}
            for edge in EDGES:
                records = session.run(bench.block(edge, slew, load, limit))
                if len(records) != 1:
                    raise SimulationError(f"{edge} edge at limit {limit} printed {len(records)} result lines, expected 1")
                settled, found = bench.values(edge, records[0])
                if not settled:
                    raise IvageError(f"{bench.cell} {arc} ({slew}, {load}): the {edge} edge did not settle "
                                     f"within the limit of {limit}")
                values.update(found)
            rows.append((limit, values))
    return bench, rows


def report(bench, arc, slew, load, rows):
    scale = bench.time / 1e-12
    lines = [f"{bench.cell} {arc} at ({slew}, {load}), first limit {bench.limit(slew, load):.4g}, values in ps",
             "limit  " + "  ".join(f"{table:>15}" for table in TABLES)]
    for limit, values in rows:
        lines.append(f"{limit:<6g} " + "  ".join(f"{values[table] * scale:15.4f}" for table in TABLES))
    spread = [max(values[table] for _, values in rows) - min(values[table] for _, values in rows) for table in TABLES]
    lines.append("spread " + "  ".join(f"{value * scale:15.4f}" for value in spread))
    return "\n".join(lines)


def main(args):
    if not args.limits or any(limit <= 0 for limit in args.limits):
        raise IvageError(f"limits must be positive, got {args.limits}")
    bench, rows = sweep(args.cell, args.corner, args.arc, args.slew, args.load, args.limits)
    print(report(bench, args.arc, args.slew, args.load, rows))
