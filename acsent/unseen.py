import json
import math
import random

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from acsent import grid, linear
from acsent.arcs import timing_groups
from acsent.characterise import ARC_PERCENT, ARC_PICOSECONDS, CHECK_SHARE, write_json
from acsent.errors import AcsentError
from acsent.liberty import read_library

SEED = 20261219
POINTS_PER_STATE = 6
BINS = (0.5, 1, 2, 3, 4, 5, 10)


def draw_points(slews, loads, count, seed, taken=()):
    """Random points inside the grid, log-uniform in both axes, off every grid and check point."""
    generator = random.Random(seed)
    taken = set(taken)
    points = []
    while len(points) < count:
        slew = round(math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1]))), 3)
        load = round(math.exp(generator.uniform(math.log(loads[0]), math.log(loads[-1]))), 4)
        if slew in slews or load in loads or (slew, load) in taken:
            continue
        taken.add((slew, load))
        points.append((slew, load))
    return points


def skipped_points(written, cell, arc):
    """Check points that characterisation skipped on the written grid of an arc, found again from its written
    per-state tables by the same curvature rule."""
    whens = [state.when for state in arc.states] if len(arc.states) > 1 else [""]
    tables = []
    for when in whens:
        key = (cell, arc.pin, arc.output, when)
        if key not in written:
            raise AcsentError(f"{cell} {arc.name} {when or 'default'}: not in the written library")
        tables.extend(written[key][name][2] for name in grid.TABLES)
    slews, loads = (list(map(float, v)) for v in written[key]["cell_rise"][:2])
    chosen = {point for point, _ in grid.selected_check_points(
        slews, loads, tables, ARC_PERCENT * CHECK_SHARE, ARC_PICOSECONDS * CHECK_SHARE)}
    return [point for point, _ in grid.check_points(slews, loads) if point not in chosen]


def changing_cells(written, cell, arc):
    """Grid cells of an arc's written grid whose corners do not share one largest state in every table: the cells
    where the default group's slowest state changes between grid points. Empty for an arc with no default group."""
    if not any(group.state is None for group in timing_groups(arc)) or len(arc.states) < 2:
        return []
    states = []
    for state in arc.states:
        key = (cell, arc.pin, arc.output, state.when)
        if key not in written:
            raise AcsentError(f"{cell} {arc.name} {state.when}: not in the written library")
        states.append(written[key])
    slews, loads = (list(map(float, v)) for v in states[0]["cell_rise"][:2])
    changing = set()
    for name in grid.TABLES:
        largest = np.argmax([np.asarray(tables[name][2], float) for tables in states], axis=0)
        for i in range(len(slews) - 1):
            for j in range(len(loads) - 1):
                if len({largest[i, j], largest[i + 1, j], largest[i, j + 1], largest[i + 1, j + 1]}) > 1:
                    changing.add((i, j))
    return [((slews[i], slews[i + 1]), (loads[j], loads[j + 1])) for i, j in sorted(changing)]


def draw_in_cells(cells, count, seed, taken=()):
    """Random points, log-uniform inside grid cells chosen at random from the list, off every taken point."""
    if not cells:
        return []
    generator = random.Random(seed)
    taken = set(taken)
    points = []
    while len(points) < count:
        (slew_low, slew_high), (load_low, load_high) = cells[generator.randrange(len(cells))]
        slew = round(math.exp(generator.uniform(math.log(slew_low), math.log(slew_high))), 3)
        load = round(math.exp(generator.uniform(math.log(load_low), math.log(load_high))), 4)
        if slew in (slew_low, slew_high) or load in (load_low, load_high) or (slew, load) in taken:
            continue
        taken.add((slew, load))
        points.append((slew, load))
    return points


def read_timing(path, library=None):
    """Timing tables of the written library: {(cell, pin, output, when): {table: (index_1, index_2, values)}}. library
    is the file already read, where the caller has it."""
    tables = {}
    for cell in (library or read_library(path)).cells.values():
        for timing in cell.timing:
            key = (cell.name, timing.pin, timing.output, timing.when)
            missing = [name for name in grid.TABLES if name not in timing.tables]
            if missing:
                raise AcsentError(f"{path}: {key} has no {missing[0]}")
            tables[key] = timing.tables
    if not tables:
        raise AcsentError(f"{path}: no timing groups")
    return tables


def interpolate(table, slew, load):
    """Liberty's interpolation inside the grid, by scipy rather than by the refinement's own code."""
    index_1, index_2, values = table
    try:
        surface = RegularGridInterpolator((np.asarray(index_1, float), np.asarray(index_2, float)),
                                          np.asarray(values, float), method="linear", bounds_error=True)
        return float(surface((slew, load)))
    except ValueError as error:
        raise AcsentError(f"cannot interpolate at {slew} ps, {load} fF: {error}")


def compare(written, direct_by_state, arc, cell):
    """Errors of the written tables against direct runs. direct_by_state[state index][(slew, load)] = figures."""
    rows = []
    pin, output = arc.pin, arc.output
    groups = []
    for group in timing_groups(arc):
        indices = [arc.states.index(group.state)] if group.state else list(range(len(arc.states)))
        groups.append((group.when, indices))
    for when, indices in groups:
        key = (cell, pin, output, when)
        if key not in written:
            raise AcsentError(f"{cell} {pin}->{output} {when or 'default'}: not in the written library")
        points = set.intersection(*(set(direct_by_state[i]) for i in indices))
        for slew, load in sorted(points):
            for name in grid.TABLES:
                # a default table is the largest of its states, table by table
                reference = max(direct_by_state[i][(slew, load)][name] for i in indices)
                model = interpolate(written[key][name], slew, load)
                rows.append({"cell": cell, "arc": f"{pin}->{output}", "when": when or "default",
                             "table": name, "slew": slew, "load": load, "model_ps": model,
                             "direct_ps": reference, "error_ps": model - reference,
                             "error_pct": 100 * (model - reference) / reference})
    return rows


def line_compare(data, direct_by_state, arc, cell):
    """Errors of each state's line over its load ranges (the per-cell JSON) against direct runs, at the points
    inside both neighbouring slew rows' ranges."""
    found = [entry for entry in data["arcs"] if (entry["pin"], entry["output"]) == (arc.pin, arc.output)]
    if not found:
        raise AcsentError(f"{cell} {arc.name}: not in the per-cell JSON")
    states = {state["when"]: state for state in found[0]["states"]}
    rows = []
    for index, state in enumerate(arc.states):
        if state.when not in states:
            raise AcsentError(f"{cell} {arc.name} {state.when or 'always'}: not in the per-cell JSON")
        ranges = states[state.when].get("load_range")
        if not ranges:
            raise AcsentError(f"{cell} {arc.name} {state.when or 'always'}: no load ranges in the per-cell JSON")
        for name, table_rows in sorted(ranges.items()):
            for (slew, load), figures in sorted(direct_by_state[index].items()):
                model = linear.playback(table_rows, slew, load)
                if model is None:
                    continue
                reference = figures[name]
                rows.append({"cell": cell, "arc": f"{arc.pin}->{arc.output}", "when": state.when or "always",
                             "table": name, "slew": slew, "load": load, "model_ps": model, "direct_ps": reference,
                             "error_ps": model - reference, "error_pct": 100 * (model - reference) / abs(reference)})
    return rows


def verdict(rows, percent=ARC_PERCENT, picoseconds=ARC_PICOSECONDS):
    """The row whose error is the largest share of its bound, and whether every row is within it."""
    if not rows:
        raise AcsentError("no unseen point was compared")
    share = lambda r: abs(r["error_ps"]) / grid.allowed_error(r["direct_ps"], percent, picoseconds)
    worst = max(rows, key=share)
    return worst, share(worst) <= 1.0


def point_text(row):
    """One compared figure: where, the model and the direct run, and the error."""
    return (f"{row['cell']} {row['arc']} {row['when']} {row['table']} at {row['slew']} ps, {row['load']} fF: "
            f"{row['model_ps']:.3f} ps against {row['direct_ps']:.3f} ps ({row['error_pct']:+.2f} %, "
            f"{row['error_ps']:+.3f} ps)")


def histogram(rows):
    return list(zip(bin_labels(), bin_counts([r["error_pct"] for r in rows])))


def bin_counts(errors, edges=BINS):
    """Counts of |error| in [0, e1), [e1, e2), ... [last, inf): a value on an edge goes to the bin above it."""
    bounds = [0.0, *edges, math.inf]
    counts = [0] * (len(bounds) - 1)
    for error in errors:
        size = abs(error)
        if not math.isfinite(size):
            raise AcsentError(f"an error of {error} % cannot be binned")
        for index, (low, high) in enumerate(zip(bounds, bounds[1:])):
            if low <= size < high:
                counts[index] += 1
                break
    return counts


def bin_labels(edges=BINS):
    bounds = [0.0, *edges, math.inf]
    return [f"{low:g} to {high:g} %" if high != math.inf else f"{low:g} % and over" for low, high in zip(bounds, bounds[1:])]


def write_rows(path, rows, flavour, command, made_at, library, line_rows=(), energy_rows=(), leakage_rows=()):
    write_json(path, {"flavour": flavour, "command": command, "commit": made_at, "library": library, "rows": rows,
                      "line_rows": list(line_rows), "energy_rows": list(energy_rows),
                      "leakage_rows": list(leakage_rows)})


def read_rows(path):
    """Rows that `acsent unseen` wrote for one flavour."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        rows, line_rows = data["rows"], data["line_rows"]
        for row in rows + line_rows:
            float(row["error_pct"]), row["cell"], row["table"]
        data["flavour"], data["command"], data["commit"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AcsentError(f"{path}: not the rows of `acsent unseen` ({type(error).__name__}: {error})")
    if not rows:
        raise AcsentError(f"{path}: no rows")
    if not line_rows:
        raise AcsentError(f"{path}: no rows of the line")
    return data


def read_power(path, library=None):
    """Energy tables in fJ, {(cell, pin, output, when): {(supply, table): (index_1, index_2, values)}}, and leakage
    in watts with the supplies added, {cell: {when: watts}}, of the written library."""
    library = library or read_library(path)
    if library.power_units is None:
        raise AcsentError(f"{path}: no leakage_power_unit or voltage_unit in the header")
    watts, joules = library.power_units
    energy, leakage = {}, {}
    for cell in library.cells.values():
        for group in cell.power:
            key = (cell.name, group.pin, group.output, group.when)
            tables = energy.setdefault(key, {})
            for name, (index_1, index_2, values) in group.tables.items():
                if (group.supply, name) in tables:
                    raise AcsentError(f"{path}: {key} has two {name} groups on {group.supply}")
                tables[(group.supply, name)] = (index_1, index_2, np.asarray(values, float) * joules / 1e-15)
        states = leakage.setdefault(cell.name, {})
        for (when, _), value in cell.leakage.items():
            states[when] = states.get(when, 0.0) + value * watts
        if not cell.power and any(t.pin for t in cell.timing):
            raise AcsentError(f"{path}: {cell.name} has timing groups and no internal_power")
        if not cell.leakage:
            raise AcsentError(f"{path}: {cell.name} has no leakage_power")
    return energy, leakage
