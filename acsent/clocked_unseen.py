import math
import random

import numpy as np

from acsent import clocked, grid, liberty
from acsent.errors import AcsentError
from acsent.measure import FEMTO, PICO
from acsent.unseen import histogram, verdict

SEED = 20261222
# random points a constraint table, a pulse-width table and a clock-to-output arc
CONSTRAINT_POINTS = 6
PULSE_POINTS = 3
DELAY_POINTS = 6
# (data, clock) slews in ps at which every setup and hold table is also compared, on or off its index: slow data
# against a moderate clock, where a start that a stopped clock leaves was found optimistic by up to 3 ps
FIXED_POINTS = ((320.0, 80.0),)


def log_uniform(generator, values):
    return math.exp(generator.uniform(math.log(values[0]), math.log(values[-1])))


def draw(values_1, values_2, count, seed):
    """Points log-uniform inside a table's range, off its index values in both axes (one axis where values_2 is
    None)."""
    generator = random.Random(seed)
    points = []
    while len(points) < count:
        first = round(log_uniform(generator, values_1), 3)
        second = round(log_uniform(generator, values_2), 4) if values_2 is not None else None
        if first in values_1 or (second is not None and second in values_2) or (first, second) in points:
            continue
        points.append((first, second))
    return points


def interpolate(index_1, index_2, values, first, second):
    values = np.asarray(values, float)
    if index_2 is None:
        # linear in the interval that holds the point, extended past either end as Liberty extrapolates
        index_1 = np.asarray(index_1, float)
        values = values.reshape(-1)
        if index_1.size != values.size or index_1.size < 2:
            raise AcsentError(f"a table of {values.size} values on {index_1.size} index values")
        interval = min(max(int(np.searchsorted(index_1, first, side="right")) - 1, 0), index_1.size - 2)
        share = (first - index_1[interval]) / (index_1[interval + 1] - index_1[interval])
        return float(values[interval] + share * (values[interval + 1] - values[interval]))
    return float(grid.bilinear(index_1, index_2, values, first, second))


def row(cell, group, table, first, second, model, direct):
    error = model - direct
    return {"cell": cell, "arc": f"{group.output} {group.timing_type}", "when": group.when or "-", "table": table,
            "first": first, "second": second, "model_ps": model, "direct_ps": direct, "error_ps": error,
            "error_pct": 100 * error / direct if direct else math.copysign(math.inf, error) if error else 0.0}


def point_text(found):
    where = f"{found['first']} ps" + (f", {found['second']} ps" if found["second"] is not None else "")
    return (f"{found['cell']} {found['arc']} {found['when']} {found['table']} at {where}: {found['model_ps']:.3f} ps "
            f"against {found['direct_ps']:.3f} ps ({found['error_ps']:+.3f} ps)")


def constraint_rows(characteriser, cells, path, kinds=clocked.CONSTRAINT_KINDS):
    """Each written setup, hold and pulse-width table of kinds at random points, and each setup and hold table at
    FIXED_POINTS, against a direct search there from a stopped and a running clock's start, the larger; a group of
    several states takes the largest of its states, as it is written."""
    storage = liberty.read_storage(path)
    rows, tasks, plans = [], [], []
    for seed_offset, cell in enumerate(cells):
        if cell.cell not in storage:
            raise AcsentError(f"{path}: {cell.cell} has no ff or latch group")
        arcs = {(a.pin, a.timing_type, a.when): a for a in clocked.storage_arcs(cell.storage)}
        groups = storage[cell.cell].constraints
        if not groups:
            raise AcsentError(f"{path}: {cell.cell} has no constraint group")
        for number, group in enumerate(groups):
            arc = arcs.get((group.output, group.timing_type, group.when))
            if arc is None:
                raise AcsentError(f"{path}: {cell.cell} {group.output} {group.timing_type} {group.when} is no group "
                                  "of its storage")
            pulse = group.timing_type == "min_pulse_width"
            if ("pulse" if pulse else group.timing_type.split("_")[0]) not in kinds:
                continue
            for table, (index_1, index_2, values) in group.tables.items():
                index_1 = [float(v) for v in index_1]
                index_2 = None if index_2 is None else [float(v) for v in index_2]
                rising = table == "rise_constraint"
                count = PULSE_POINTS if pulse else CONSTRAINT_POINTS
                seed = SEED + 1000 * seed_offset + 10 * number + (1 if rising else 0)
                sides = clocked.states_of(cell, arc, None if pulse else arc.pin)
                points = [(first, second, False) for first, second in draw(index_1, index_2, count, seed)]
                if not pulse:
                    points += [(first, second, True) for first, second in FIXED_POINTS]
                for first, second, fixed in points:
                    model = interpolate(index_1, index_2, values, first, second)
                    data_slew, clock_slew = (first, first) if pulse else (first, second)
                    indices = []
                    for side in sides:
                        check = clocked.Check("pulse" if pulse else arc.timing_type.split("_")[0],
                                              cell.clock if pulse else arc.pin, rising, side)
                        indices.append(len(tasks))
                        tasks.append((cell, check, [(data_slew, clock_slew)], cell.loads[0] * FEMTO, model * PICO,
                                      clocked.NEAR_STEP))
                    plans.append((cell.cell, group, table, first, second, model, indices, fixed))
    if not tasks:
        raise AcsentError(f"{path}: no {' or '.join(kinds)} table")
    results = clocked.run_all(tasks, clocked.run_search_task, characteriser.workers, characteriser.build,
                              "unseen constraints")
    for name, group, table, first, second, model, indices, fixed in plans:
        direct = max(results[index][0]["value_ps"] for index in indices)
        found = row(name, group, table, first, second, model, direct)
        found["fixed"] = fixed
        for kind in clocked.STARTS:
            searched = [results[index][0][f"{kind}_ps"] for index in indices]
            found[f"{kind}_ps"] = max((v for v in searched if v is not None), default=None)
        rows.append(found)
    return rows


def delay_rows(characteriser, cells, path):
    """Each clock-to-output arc, and a latch's data to output while open, at random points of its grid against a
    direct run, the largest over the capture pairs or data states as written."""
    library = liberty.read_library(path)
    rows = []
    for seed_offset, cell in enumerate(cells):
        written = library.cells.get(cell.cell)
        if written is None:
            raise AcsentError(f"{path}: {cell.cell} is not written")
        edges = [t for t in written.timing if t.timing_type in ("rising_edge", "falling_edge")]
        if not edges:
            raise AcsentError(f"{path}: {cell.cell} has no clock to output group")
        slews, loads = ([float(v) for v in index] for index in edges[0].tables["cell_rise"][:2])
        points = draw(slews, loads, DELAY_POINTS, SEED + 500 + seed_offset)
        runs = characteriser.table_points(cell, points)
        for timing in [t for t in written.timing if t.timing_type == "combinational"]:
            arc = next(a for a in clocked.storage_arcs(cell.storage) if (a.pin, a.related, a.timing_type, a.when) ==
                       (timing.output, timing.pin, "combinational", timing.when))
            open_runs = characteriser.open_points(cell, arc, points)
            for table in clocked.TABLES:
                index_1, index_2, values = timing.tables[table]
                for point in points:
                    model = interpolate([float(v) for v in index_1], [float(v) for v in index_2], values, *point)
                    rows.append(row(cell.cell, timing, table, point[0], point[1], model,
                                    max(f[table] for f in open_runs[point])))
        for timing in edges:
            for table in clocked.TABLES:
                index_1, index_2, values = timing.tables[table]
                for point in points:
                    model = interpolate([float(v) for v in index_1], [float(v) for v in index_2], values, *point)
                    direct = max(f["outputs"][timing.output][table] for f in runs[point])
                    rows.append(row(cell.cell, timing, table, point[0], point[1], model, direct))
    return rows


def report(rows, title):
    worst, within = verdict(rows)
    lines = [f"{title}: {len(rows)} points, worst {point_text(worst)}, "
             f"{'within' if within else 'past'} 5 % or 2 ps", "", "| error | points |", "|---|---|"]
    lines += [f"| {label} | {count} |" for label, count in histogram(rows)]
    fixed = [found for found in rows if found.get("fixed")]
    if fixed:
        lines += ["", "At the fixed points, the direct search from a running clock's start, the stopped clock's start "
                  "searched where it fails at that answer, and the larger against the written value:", "",
                  "| cell | arc | when | table | data / clock slew | written | running | stopped | error |",
                  "|---|---|---|---|---|---|---|---|---|"]
        figure = lambda value: "passes at the other's value" if value is None else f"{value:.2f} ps"
        lines += [f"| {f['cell']} | {f['arc']} | {f['when']} | {f['table']} | {f['first']:g} / {f['second']:g} ps | "
                  f"{f['model_ps']:.2f} ps | {figure(f['running_ps'])} | {figure(f['stopped_ps'])} | "
                  f"{f['error_ps']:+.2f} ps |" for f in fixed]
    return lines, within
