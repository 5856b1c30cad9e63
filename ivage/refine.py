"""Table refinement: probes where interpolation can miss, and a split of the slew or load axis where one does."""
import math
from collections import namedtuple

from ivage.errors import IvageError
from ivage.interp import bilinear, linear

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# miss bound and round limit
MISS_PCT = 2.0
MISS_NS = 0.001
ROUNDS = 3

# A probe runs where the estimated interpolation error exceeds `fraction` of the miss bound.
# With `centres_with_edges` a cell whose edge midpoints run also runs its centre.
Policy = namedtuple("Policy", "fraction centres_with_edges")

# chosen by the rule of doc/results.rst, section "Probe policy"
POLICY = Policy(0.8, False)


def bound(simulated):
    return max(MISS_PCT / 100 * abs(simulated), MISS_NS)


def exceeds(estimate, simulated):
    return abs(estimate - simulated) > bound(simulated)


def midpoint(axis, i):
    return (axis[i] + axis[i + 1]) / 2


def checked_axis(name, axis):
    try:
        values = [float(value) for value in axis]
    except (TypeError, ValueError):
        raise IvageError(f"{name} must hold numbers, got {axis!r}") from None
    ascending = all(low < high for low, high in zip(values, values[1:]))
    if len(values) < 2 or not ascending or not all(math.isfinite(value) for value in values):
        raise IvageError(f"{name} needs at least two finite values in ascending order, got {values}")
    return values


def checked_policy(policy):
    fraction = policy.fraction
    if not isinstance(fraction, (int, float)) or isinstance(fraction, bool) or not 0 < fraction <= 1:
        raise IvageError(f"probe fraction must lie in (0, 1], got {fraction!r}")
    return policy


def cells(index_1, index_2):
    return [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def grid_points(index_1, index_2):
    return [(slew, load) for slew in index_1 for load in index_2]


def centre(index_1, index_2, i, j):
    return midpoint(index_1, i), midpoint(index_2, j)


def slew_edge(index_1, index_2, i, j):
    """Midpoint of slew interval i on load line j."""
    return midpoint(index_1, i), index_2[j]


def load_edge(index_1, index_2, i, j):
    """Midpoint of load interval j on slew line i."""
    return index_1[i], midpoint(index_2, j)


def cell_edges(index_1, index_2, i, j):
    return [slew_edge(index_1, index_2, i, j), slew_edge(index_1, index_2, i, j + 1),
            load_edge(index_1, index_2, i, j), load_edge(index_1, index_2, i + 1, j)]


# Error estimate

def second_differences(axis, values):
    """f'' at every inner node of one grid line, None at both ends."""
    found = [None] * len(axis)
    for k in range(1, len(axis) - 1):
        left = (values[k] - values[k - 1]) / (axis[k] - axis[k - 1])
        right = (values[k + 1] - values[k]) / (axis[k + 1] - axis[k])
        found[k] = 2 * (right - left) / (axis[k + 1] - axis[k - 1])
    return found


def interval_estimates(axis, values):
    """Linear interpolation minus the function at each interval's midpoint, h^2 f''/8.

    f'' is the larger in magnitude of the second differences at the interval's two nodes, so an
    end interval takes its inner node's. An axis of two points has no estimate (None).
    """
    curvature = second_differences(axis, values)
    found = []
    for i in range(len(axis) - 1):
        known = [value for value in curvature[i:i + 2] if value is not None]
        if not known:
            found.append(None)
            continue
        steepest = max(known, key=abs)
        found.append((axis[i + 1] - axis[i]) ** 2 * steepest / 8)
    return found


def estimates(index_1, index_2, grid):
    """Estimates along slew, slew[i][j] on load line j, and along load, load[i][j] on slew line i."""
    columns = [interval_estimates(index_1, [row[j] for row in grid]) for j in range(len(index_2))]
    along_slew = [[columns[j][i] for j in range(len(index_2))] for i in range(len(index_1) - 1)]
    along_load = [interval_estimates(index_2, row) for row in grid]
    return along_slew, along_load


def over(estimate, value, fraction):
    return estimate is None or abs(estimate) > fraction * bound(value)


def mean(values):
    return sum(values) / len(values)


def plan_probes(index_1, index_2, grids, policy=POLICY):
    """Centres and edge midpoints to run on a grid, from the estimate of every table.

    An axis's edge midpoints run where that axis's own estimate exceeds the fraction of the bound,
    whatever the centre shows, because the two axes can cancel at the centre (a saddle). A centre
    runs where the sum of the estimates does. Cells at the smallest slew or load always run their
    centre, because the curvature changes fastest there.
    """
    fraction = checked_policy(policy).fraction
    probes = set()
    edged = set()
    for grid in grids.values():
        along_slew, along_load = estimates(index_1, index_2, grid)

        # slew and load edge midpoints
        for i in range(len(index_1) - 1):
            for j in range(len(index_2)):
                if over(along_slew[i][j], mean([grid[i][j], grid[i + 1][j]]), fraction):
                    probes.add(slew_edge(index_1, index_2, i, j))
                    edged.update(cell for cell in ((i, j - 1), (i, j)) if 0 <= cell[1] < len(index_2) - 1)
        for i in range(len(index_1)):
            for j in range(len(index_2) - 1):
                if over(along_load[i][j], mean([grid[i][j], grid[i][j + 1]]), fraction):
                    probes.add(load_edge(index_1, index_2, i, j))
                    edged.update(cell for cell in ((i - 1, j), (i, j)) if 0 <= cell[0] < len(index_1) - 1)

        # centres
        for i, j in cells(index_1, index_2):
            corners = [grid[i][j], grid[i + 1][j], grid[i][j + 1], grid[i + 1][j + 1]]
            parts = [along_slew[i][j], along_slew[i][j + 1], along_load[i][j], along_load[i + 1][j]]
            if i == 0 or j == 0 or None in parts:
                probes.add(centre(index_1, index_2, i, j))
                continue
            summed = mean(parts[:2]) + mean(parts[2:])
            if over(summed, mean(corners), fraction):
                probes.add(centre(index_1, index_2, i, j))
    if policy.centres_with_edges:
        probes.update(centre(index_1, index_2, i, j) for i, j in edged)
    return sorted(probes)


# Misses

class Results:
    """Values of every point run so far; `run` passes only new points to `simulate`."""

    def __init__(self, simulate, tables):
        self.simulate = simulate
        self.tables = tables
        self.results = {}

    def run(self, points):
        new = [point for point in dict.fromkeys(points) if point not in self.results]
        if not new:
            return
        returned = self.simulate(list(new))
        if not isinstance(returned, dict):
            raise IvageError(f"simulation returned {type(returned).__name__} instead of a dict for point {new[0]}")
        for point in new:
            values = returned.get(point)
            if not isinstance(values, dict):
                raise IvageError(f"simulation returned no values for point {point}")
            for table in self.tables:
                value = values.get(table)
                number = isinstance(value, (int, float)) and not isinstance(value, bool)
                if not number or not math.isfinite(value):
                    raise IvageError(f"simulation returned {value!r} for {table} at point {point}")
            self.results[point] = {table: float(values[table]) for table in self.tables}

    def table(self, index_1, index_2, name):
        return [[self.results[(slew, load)][name] for load in index_2] for slew in index_1]

    def grids(self, index_1, index_2):
        return {name: self.table(index_1, index_2, name) for name in self.tables}


def miss(kind, cell, table, point, estimate, simulated):
    error = abs(estimate - simulated)
    return {"kind": kind, "cell": list(cell), "table": table, "slew": point[0], "load": point[1],
            "table_value": estimate, "simulated": simulated, "error": error,
            "error_pct": 100 * error / abs(simulated) if simulated else None}


def probe_misses(session, index_1, index_2):
    """Every probe run so far on this grid that disagrees with interpolation of the grid.

    A centre is compared with bilinear lookup, an edge midpoint with linear lookup along its own
    grid line. `cell` is the grid cell of a centre, (i, j) of a slew edge on load line j, and
    (i, j) of a load edge on slew line i.
    """
    results = session.results
    found = []
    for name in session.tables:
        grid = session.table(index_1, index_2, name)
        for i, j in cells(index_1, index_2):
            point = centre(index_1, index_2, i, j)
            if point in results:
                estimate = bilinear(index_1, index_2, grid, *point)
                if exceeds(estimate, results[point][name]):
                    found.append(miss("centre", (i, j), name, point, estimate, results[point][name]))
        for i in range(len(index_1) - 1):
            for j in range(len(index_2)):
                point = slew_edge(index_1, index_2, i, j)
                if point in results:
                    estimate = linear(index_1, [row[j] for row in grid], point[0])
                    if exceeds(estimate, results[point][name]):
                        found.append(miss("slew edge", (i, j), name, point, estimate, results[point][name]))
        for i in range(len(index_1)):
            for j in range(len(index_2) - 1):
                point = load_edge(index_1, index_2, i, j)
                if point in results:
                    estimate = linear(index_2, grid[i], point[1])
                    if exceeds(estimate, results[point][name]):
                        found.append(miss("load edge", (i, j), name, point, estimate, results[point][name]))
    return found


def missed_centres(found):
    return sorted({tuple(entry["cell"]) for entry in found if entry["kind"] == "centre"})


def splits(found):
    """New slew and load intervals to split: where an edge midpoint along that axis misses, and
    both axes of a cell whose centre misses while none of its own edge midpoints do."""
    slews = {entry["cell"][0] for entry in found if entry["kind"] == "slew edge"}
    loads = {entry["cell"][1] for entry in found if entry["kind"] == "load edge"}
    edge_misses = {(entry["kind"], tuple(entry["cell"])) for entry in found if entry["kind"] != "centre"}
    for i, j in missed_centres(found):
        own = {("slew edge", (i, j)), ("slew edge", (i, j + 1)), ("load edge", (i, j)), ("load edge", (i + 1, j))}
        if not own & edge_misses:
            slews.add(i)
            loads.add(j)
    return slews, loads


def split(index_1, index_2, slews, loads):
    return (sorted(set(index_1) | {midpoint(index_1, i) for i in slews}),
            sorted(set(index_2) | {midpoint(index_2, j) for j in loads}))


def probe(session, index_1, index_2, policy):
    """Run the planned probes, and the edge midpoints of every cell whose centre misses, then compare."""
    session.run(plan_probes(index_1, index_2, session.grids(index_1, index_2), policy))
    found = probe_misses(session, index_1, index_2)
    missing = [point for i, j in missed_centres(found) for point in cell_edges(index_1, index_2, i, j)
               if point not in session.results]
    if missing:
        session.run(missing)
        found = probe_misses(session, index_1, index_2)
    return found


def refine(index_1, index_2, simulate, rounds=ROUNDS, tables=TABLES, policy=POLICY):
    """Tables on index_1 (slews) and index_2 (loads), split by axis until every probe fits.

    `simulate` takes a list of new (slew, load) points and returns {point: {table: value}}.
    One round is one level of splitting: the new grid points, the probes that their estimate
    picks and the edge midpoints of missed centres run together, so the next split is known.
    """
    index_1 = checked_axis("index_1", index_1)
    index_2 = checked_axis("index_2", index_2)
    checked_policy(policy)
    session = Results(simulate, tables)

    # starting grid and its probes
    session.run(grid_points(index_1, index_2))
    found = probe(session, index_1, index_2, policy)
    done = 0

    while found and done < rounds:
        index_1, index_2 = split(index_1, index_2, *splits(found))
        done += 1
        session.run(grid_points(index_1, index_2))
        found = probe(session, index_1, index_2, policy)

    return {
        "index_1": index_1,
        "index_2": index_2,
        "tables": {name: session.table(index_1, index_2, name) for name in tables},
        "rounds": done,
        "points": len(session.results),
        "status": "miss" if found else "pass",
        "misses": len(found),
        "worst_miss": max(found, key=lambda entry: entry["error"]) if found else None,
    }
