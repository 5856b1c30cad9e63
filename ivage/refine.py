"""Table refinement that splits the slew or load axis where a grid cell misses."""
import math

from ivage.errors import IvageError
from ivage.interp import bilinear, linear

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# miss bound and round limit
MISS_PCT = 2.0
MISS_NS = 0.001
ROUNDS = 3


def exceeds(estimate, simulated):
    return abs(estimate - simulated) > max(MISS_PCT / 100 * abs(simulated), MISS_NS)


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


def cells(index_1, index_2):
    return [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def grid_and_centres(index_1, index_2):
    grid = [(slew, load) for slew in index_1 for load in index_2]
    return grid + [(midpoint(index_1, i), midpoint(index_2, j)) for i, j in cells(index_1, index_2)]


def edges(index_1, index_2, i, j):
    slew, load = midpoint(index_1, i), midpoint(index_2, j)
    return [(slew, index_2[j]), (slew, index_2[j + 1]), (index_1[i], load), (index_1[i + 1], load)]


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


def centre_misses(session, index_1, index_2):
    """One entry per (grid cell, table) whose centre disagrees with bilinear interpolation."""
    grids = {name: session.table(index_1, index_2, name) for name in session.tables}
    found = []
    for i, j in cells(index_1, index_2):
        slew, load = midpoint(index_1, i), midpoint(index_2, j)
        for name, grid in grids.items():
            simulated = session.results[(slew, load)][name]
            estimate = bilinear(index_1, index_2, grid, slew, load)
            if exceeds(estimate, simulated):
                error = abs(estimate - simulated)
                found.append({"cell": [i, j], "table": name, "slew": slew, "load": load,
                              "table_value": estimate, "simulated": simulated, "error": error,
                              "error_pct": 100 * error / abs(simulated) if simulated else None})
    return found


def edge_misses(session, index_1, index_2, i, j):
    """Whether a slew-axis midpoint and whether a load-axis midpoint of cell (i, j) miss."""
    results = session.results
    slews, loads = index_1[i:i + 2], index_2[j:j + 2]
    slew, load = midpoint(index_1, i), midpoint(index_2, j)
    slew_miss = any(
        exceeds(linear(slews, [results[(x, line)][name] for x in slews], slew), results[(slew, line)][name])
        for line in loads for name in session.tables)
    load_miss = any(
        exceeds(linear(loads, [results[(line, x)][name] for x in loads], load), results[(line, load)][name])
        for line in slews for name in session.tables)
    return slew_miss, load_miss


def refine(index_1, index_2, simulate, rounds=ROUNDS, tables=TABLES):
    """Tables on index_1 (slews) and index_2 (loads), split by axis until every cell centre fits.

    `simulate` takes a list of new (slew, load) points and returns {point: {table: value}}.
    """
    index_1 = checked_axis("index_1", index_1)
    index_2 = checked_axis("index_2", index_2)
    session = Results(simulate, tables)

    # starting grid and centres
    session.run(grid_and_centres(index_1, index_2))
    found = centre_misses(session, index_1, index_2)
    done = 0

    while found and done < rounds:
        missed = sorted({tuple(miss["cell"]) for miss in found})

        # edge midpoints of missed cells
        session.run([point for i, j in missed for point in edges(index_1, index_2, i, j)])

        # split each missed cell along the axes that miss, or both for a pure twist
        slews, loads = set(index_1), set(index_2)
        for i, j in missed:
            slew_miss, load_miss = edge_misses(session, index_1, index_2, i, j)
            if slew_miss or not load_miss:
                slews.add(midpoint(index_1, i))
            if load_miss or not slew_miss:
                loads.add(midpoint(index_2, j))
        index_1, index_2 = sorted(slews), sorted(loads)
        done += 1

        # new grid and centres
        session.run(grid_and_centres(index_1, index_2))
        found = centre_misses(session, index_1, index_2)

    return {
        "index_1": index_1,
        "index_2": index_2,
        "tables": {name: session.table(index_1, index_2, name) for name in tables},
        "rounds": done,
        "points": len(session.results),
        "status": "miss" if found else "pass",
        "misses": len(found),
        "worst_miss": max(found, key=lambda miss: miss["error"]) if found else None,
    }
