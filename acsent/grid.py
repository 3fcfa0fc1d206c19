import bisect

import numpy as np

from acsent.errors import AcsentError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the arc bound of the specification: 5 % or 2 ps, whichever is larger
ARC_PERCENT = 5.0
ARC_PICOSECONDS = 2.0


def bilinear(xs, ys, table, x, y):
    """Liberty table interpolation: linear in each axis, extrapolated linearly outside."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if table.shape != (xs.size, ys.size):
        raise AcsentError(f"table is {table.shape}, index is {xs.size} by {ys.size}")
    if xs.size < 2 or ys.size < 2:
        raise AcsentError("a table needs two index values in each axis")
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise AcsentError("index values must increase")
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), xs.size - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), ys.size - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def midpoints(values):
    return [round((a + b) / 2, 6) for a, b in zip(values, values[1:])]


def check_points(slews, loads):
    """Interval midpoints in each axis and cell centres, keyed by what a miss there splits."""
    points = []
    for i, slew in enumerate(midpoints(slews)):
        for load in loads:
            points.append(((slew, load), ("slew", i)))
    for j, load in enumerate(midpoints(loads)):
        for slew in slews:
            points.append(((slew, load), ("load", j)))
    for i, slew in enumerate(midpoints(slews)):
        for j, load in enumerate(midpoints(loads)):
            points.append(((slew, load), ("both", i, j)))
    return points


def midpoint_error(values, row, index):
    """Predicted linear-interpolation error at the midpoint of interval index, from the curvature beside it.

    Linear interpolation misses a smooth curve by h^2/8 times its second derivative at the midpoint. The
    second derivative is taken as the larger of the divided differences over the triples that hold the interval.
    """
    curvatures = []
    for first in (index - 1, index):
        if first < 0 or first + 2 >= len(values):
            continue
        x0, x1, x2 = values[first:first + 3]
        y0, y1, y2 = row[first:first + 3]
        curvatures.append(abs(2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)))
    if not curvatures:
        return float("inf")
    width = values[index + 1] - values[index]
    return width * width / 8 * max(curvatures)


def predicted_errors(slews, loads, tables, percent, picoseconds):
    """Each check point with its predicted interpolation error over the bound given, the worst over the tables."""

    def predicted(axis, interval, other):
        worst = 0.0
        for table in tables:
            table = np.asarray(table, float)
            if axis == "slew":
                row = table[:, other]
                middle = (row[interval] + row[interval + 1]) / 2
                error = midpoint_error(slews, row, interval)
            else:
                row = table[other, :]
                middle = (row[interval] + row[interval + 1]) / 2
                error = midpoint_error(loads, row, interval)
            worst = max(worst, error / allowed_error(middle, percent, picoseconds))
        return worst

    out = []
    for point, where in check_points(slews, loads):
        if where[0] == "slew":
            ratio = predicted("slew", where[1], loads.index(point[1]))
        elif where[0] == "load":
            ratio = predicted("load", where[1], slews.index(point[0]))
        else:
            i, j = where[1], where[2]
            ratio = max(predicted("slew", i, j) + predicted("load", j, i),
                        predicted("slew", i, j + 1) + predicted("load", j, i + 1))
        out.append((point, where, ratio))
    return out


def selected_check_points(slews, loads, tables, percent, picoseconds):
    """The check points worth a direct run: those where a table's curvature predicts a miss above the given share
    of the bound, in the last interval of each axis as in every other."""
    return [(point, where) for point, where, ratio in predicted_errors(slews, loads, tables, percent, picoseconds)
            if ratio > 1]


def allowed_error(reference, percent, picoseconds):
    return max(abs(reference) * percent / 100.0, picoseconds)


def refine(slews, loads, misses, limit):
    """Each missed interval split at its midpoint. An axis that would pass limit values is left as it is."""
    split_slews, split_loads = set(), set()
    for where in misses:
        if where[0] in ("slew", "both"):
            split_slews.add(where[1])
        if where[0] == "load":
            split_loads.add(where[1])
        if where[0] == "both":
            split_loads.add(where[2])
    new_slews = sorted(set(slews) | {midpoints(slews)[i] for i in split_slews})
    new_loads = sorted(set(loads) | {midpoints(loads)[j] for j in split_loads})
    capped = False
    if len(new_slews) > limit:
        new_slews, capped = list(slews), True
    if len(new_loads) > limit:
        new_loads, capped = list(loads), True
    return new_slews, new_loads, capped
