"""Table lookup with bilinear interpolation, as OpenSTA does it."""
from bisect import bisect_right


def interval(axis, x):
    """Index of the interval that serves x; values beyond either end use the end interval."""
    if len(axis) < 2:
        raise ValueError("an axis needs two points to interpolate")
    if x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return len(axis) - 2
    return bisect_right(axis, x) - 1


def linear(axis, values, x):
    i = interval(axis, x)
    fraction = (x - axis[i]) / (axis[i + 1] - axis[i])
    return values[i] + fraction * (values[i + 1] - values[i])


def bilinear(index_1, index_2, values, x1, x2):
    """values[i][j] belongs to index_1[i] and index_2[j]."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("table shape does not match its indices")
    i = interval(index_1, x1)
    j = interval(index_2, x2)
    u = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
