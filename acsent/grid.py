import bisect

import numpy as np

from acsent.errors import AcsentError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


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
