"""Choice of the probe policy from a build whose refinement simulated every centre."""
import csv
import io
import json
import sys

from ivage import states as cell_states
from ivage.bench import expected_arcs
from ivage.char import arc_bench
from ivage.errors import IvageError
from ivage.kit import Kit, build_dir, write_atomic
from ivage.refine import (ROUNDS, TABLES, Policy, Results, cell_edges, cells, centre, checked_axis, grid_points,
                          plan_probes, probe_misses, split, splits)
from ivage.spice import Session

# candidates of the selection rule
FRACTIONS = [round(0.05 * step, 2) for step in range(1, 21)]
CANDIDATES = [Policy(fraction, centres) for fraction in FRACTIONS for centres in (True, False)]


class NotCached(IvageError):
    pass


class CachedSession(Session):
    """A session that answers from the cache alone and fails at the first point that is not there."""

    def start(self):
        raise NotCached(f"{self.tag}: a point is not in the cache {self.key[:12]}, so this build cannot be replayed")


# Replay

def replay(index_1, index_2, simulate, rounds=ROUNDS, tables=TABLES):
    """The rounds of the refinement that ran every centre and the edge midpoints of missed centres.

    Returns each round's grid, tables, missed cells and the edge midpoints that miss on it.
    """
    index_1 = checked_axis("index_1", index_1)
    index_2 = checked_axis("index_2", index_2)
    session = Results(simulate, tables)
    steps = []
    done = 0
    while True:
        session.run(grid_points(index_1, index_2)
                    + [centre(index_1, index_2, i, j) for i, j in cells(index_1, index_2)])
        found = [entry for entry in probe_misses(session, index_1, index_2) if entry["kind"] == "centre"]
        missed = sorted({tuple(entry["cell"]) for entry in found})
        last = not missed or done == rounds
        if not last:
            session.run([point for i, j in missed for point in cell_edges(index_1, index_2, i, j)])

        # that refinement compared only the edge midpoints of missed cells
        own = {point for i, j in missed for point in cell_edges(index_1, index_2, i, j)}
        found += [entry for entry in probe_misses(session, index_1, index_2)
                  if entry["kind"] != "centre" and (entry["slew"], entry["load"]) in own]
        edge_misses = {(entry["slew"], entry["load"]) for entry in found if entry["kind"] != "centre"}
        steps.append({"index_1": index_1, "index_2": index_2, "tables": session.grids(index_1, index_2),
                      "missed": [list(cell) for cell in missed],
                      "edge_misses": sorted([list(point) for point in edge_misses])})
        if last:
            return steps
        index_1, index_2 = split(index_1, index_2, *splits(found))
        done += 1


def replay_arc(cell, corner_name, arc_name):
    """Replay of one arc of the build in IVAGE_BUILD from the cache."""
    bench, grid = arc_bench(cell, corner_name, arc_name)
    cell, corner = bench.cell, bench.corner
    with CachedSession(bench.circuit(), f"char/{corner.name}/{cell}/{arc_name}") as session:
        steps = replay(grid["index_1"], grid["index_2"], lambda points: bench.simulate(session, points))
    return {"cell": cell, "corner": corner.name, "arc": arc_name, "rounds": steps}


def replay_path(corner, cell, arc):
    return build_dir() / "probes" / corner / cell / f"{arc}.json"


# Candidates

def evaluate(steps, policy):
    """Points that `policy` would run over the replayed rounds of one arc, and the missed cells it
    does not catch, as (round, cell)."""
    run = set()
    uncaught = []
    for number, step in enumerate(steps):
        index_1, index_2 = step["index_1"], step["index_2"]
        edge_misses = {tuple(point) for point in step["edge_misses"]}
        planned = set(plan_probes(index_1, index_2, step["tables"], policy))
        run |= set(grid_points(index_1, index_2)) | planned
        for i, j in step["missed"]:
            edges = cell_edges(index_1, index_2, i, j)
            if centre(index_1, index_2, i, j) in planned or any(
                    point in planned and point in edge_misses for point in edges):
                run |= set(edges)
            else:
                uncaught.append((number, (i, j)))
    return len(run), uncaught


def choose(scores):
    """The cheapest candidate that catches every missed cell, ties to the larger fraction and then
    to running centres; without one, the cheapest of those that miss the fewest.

    `scores` maps a Policy to (points, uncaught cells).
    """
    if not scores:
        raise IvageError("no candidate policy was scored")
    fewest = min(len(uncaught) for _, uncaught in scores.values())
    eligible = [policy for policy, (_, uncaught) in scores.items() if len(uncaught) == fewest]
    return min(eligible, key=lambda policy: (scores[policy][0], -policy.fraction, not policy.centres_with_edges))


def read_replays(corner):
    folder = build_dir() / "probes" / corner
    paths = sorted(folder.glob("*/*.json"))
    if not paths:
        raise IvageError(f"no replayed arcs at {corner} in {folder}")
    replays = []
    for path in paths:
        try:
            data = json.loads(path.read_text())
            if not data["rounds"]:
                raise ValueError("no rounds")
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise IvageError(f"{path} cannot be read as a replayed arc: {error}") from None
        replays.append(data)
    return replays


def report(corner):
    """CSV of every candidate over every replayed arc of the corner, and the chosen policy."""
    replays = read_replays(corner)
    replayed = {(data["cell"], data["arc"]) for data in replays}
    absent = [f"{cell} {arc}" for cell, arc in expected_arcs(build_dir(), corner) if (cell, arc) not in replayed]
    if absent:
        raise IvageError(f"{len(absent)} arcs of States are not replayed at {corner}: {', '.join(absent[:5])}")
    missed = sum(len(step["missed"]) for data in replays for step in data["rounds"])
    scores = {}
    for policy in CANDIDATES:
        points = 0
        uncaught = []
        for data in replays:
            count, cells_left = evaluate(data["rounds"], policy)
            points += count
            uncaught += [(data["cell"], data["arc"], number, cell) for number, cell in cells_left]
        scores[policy] = (points, uncaught)
    chosen = choose(scores)

    text = io.StringIO()
    text.write(f"# generated by ivage probes {corner} --report, from {len(replays)} replayed arcs "
               f"with {missed} missed centres\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(("fraction", "centres_with_edges", "missed_cells_caught", "missed_cells", "points_per_arc",
                     "chosen"))
    for policy in CANDIDATES:
        points, uncaught = scores[policy]
        writer.writerow((f"{policy.fraction:.2f}", "yes" if policy.centres_with_edges else "no",
                         missed - len(uncaught), missed, f"{points / len(replays):.1f}",
                         "yes" if policy == chosen else ""))
    return text.getvalue(), chosen, scores[chosen]


def main(args):
    if args.report:
        text, chosen, (points, uncaught) = report(args.corner)
        target = build_dir() / "probes" / f"{args.corner}.csv"
        write_atomic(target, text)
        sys.stdout.write(text)
        print(f"chosen: fraction {chosen.fraction:.2f}, centres with edges "
              f"{'yes' if chosen.centres_with_edges else 'no'}; {len(uncaught)} missed cells not caught")
        for cell, arc, number, (i, j) in uncaught:
            print(f"  not caught: {cell} {arc} round {number} cell ({i}, {j})")
        print(f"written to {target}")
        return
    if not args.cells:
        raise IvageError("name the cells to replay, or give --report")
    kit = Kit()
    for cell in args.cells:
        cell = kit.full_name(cell)
        for arc in cell_states.load(cell)["arcs"]:
            data = replay_arc(cell, args.corner, arc["name"])
            write_atomic(replay_path(args.corner, cell, arc["name"]), json.dumps(data))
            print(f"ivage probes: {args.corner} {kit.short_name(cell)} {arc['name']}: "
                  f"{len(data['rounds'])} rounds, {sum(len(step['missed']) for step in data['rounds'])} missed cells",
                  flush=True)
