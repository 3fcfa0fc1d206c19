import bisect
import math

import numpy as np

from acsent.errors import AcsentError
from acsent.grid import ARC_PERCENT, ARC_PICOSECONDS, TABLES, allowed_error
from acsent.pending import line_key


def fit_row(loads, values):
    """Least-squares line value = d0 + zeta * C over one whole slew row (conference paper, Section III, eq. (5)), with
    its largest residual."""
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    if loads.size != values.size or loads.size < 2:
        raise AcsentError("a row fit needs two or more loads with one value each")
    if not np.all(np.isfinite(values)):
        raise AcsentError("a row holds a value that is not a number")
    fit = line_fit(loads, values)
    residual = values - (fit["d0_ps"] + fit["zeta_ps_per_ff"] * loads)
    worst = int(np.argmax(np.abs(residual)))
    return {"zeta_ps_per_ff": fit["zeta_ps_per_ff"], "d0_ps": fit["d0_ps"],
            "zeta_stderr_ps_per_ff": fit["zeta_stderr_ps_per_ff"],
            "max_residual_ps": float(residual[worst]), "max_residual_load_ff": float(loads[worst])}


def fit_table(slews, loads, table):
    table = np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise AcsentError(f"table is {table.shape}, index is {len(slews)} by {len(loads)}")
    return [{"slew_ps": float(slew), **fit_row(loads, row)} for slew, row in zip(slews, table)]


# an arc from an output port makes one edge in each state, named by its timing_type
EDGE_TABLES = {"combinational_rise": ("cell_rise", "rise_transition"),
               "combinational_fall": ("cell_fall", "fall_transition")}


def edge_tables(timing_type):
    """The tables a state defines: all four, or the two of its one edge."""
    return EDGE_TABLES.get(timing_type, TABLES)


def state_fits(state, table):
    """The fits of one table of a per-cell JSON state, or None where the state's one edge has no such table."""
    if table not in edge_tables(state.get("timing_type")):
        return None
    if table not in state.get("whole_row_line", {}):
        raise AcsentError(f"a state {state.get('when') or 'always'} has no {table} fits")
    return state["whole_row_line"][table]


def worst_residual(data, tables=("cell_rise", "cell_fall")):
    """The largest residual of the single line per slew row over every arc, state and delay table of a per-cell
    JSON, with the row it is in and where along the load axis it falls."""
    worst = None
    for arc in data["arcs"]:
        index_2 = arc["index_2"]
        for state in arc["states"]:
            for table in tables:
                for row in state_fits(state, table) or []:
                    residual = row["max_residual_ps"]
                    if worst is not None and abs(residual) <= abs(worst["residual_ps"]):
                        continue
                    load = row["max_residual_load_ff"]
                    # a delay is negative where a slow input ramp lets the output cross before the input does
                    value = row["d0_ps"] + row["zeta_ps_per_ff"] * load + residual
                    position = [i for i, c in enumerate(index_2) if abs(c - load) <= 1e-9 * max(1.0, c)]
                    if not position:
                        raise AcsentError(f"{data['cell']}: residual load {load} fF is not on the load axis")
                    worst = {"arc": f"{arc['pin']}->{arc['output']}", "when": state["when"] or "always",
                             "table": table, "slew_ps": row["slew_ps"], "load_ff": load,
                             "load_index": position[0] + 1, "loads": len(index_2), "residual_ps": residual,
                             "delay_ps": value, "residual_pct": 100 * residual / abs(value) if value else math.inf}
    if worst is None:
        raise AcsentError(f"{data['cell']}: no linear fits")
    return worst


# the tables that a load range is found for: the delays of eq. (5)
DELAYS = ("cell_rise", "cell_fall")
# a row whose range holds fewer grid loads than this stands in signoff/pending
RANGE_GRID_LOADS = 3


def line_fit(loads, values):
    """Least squares d0 + zeta * C by the normal equations. The standard errors need a point more than the two
    parameters, and are None on two points."""
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    if loads.size != values.size or loads.size < 2:
        raise AcsentError("a line needs two or more loads with one value each")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(values))):
        raise AcsentError("a line's loads and values must be numbers")
    mean_load, mean_value = loads.mean(), values.mean()
    spread = float(np.sum((loads - mean_load) ** 2))
    if spread <= 0:
        raise AcsentError("a line needs two different loads")
    zeta = float(np.sum((loads - mean_load) * (values - mean_value)) / spread)
    d0 = float(mean_value - zeta * mean_load)
    zeta_stderr = d0_stderr = None
    if loads.size > 2:
        variance = float(np.sum((values - d0 - zeta * loads) ** 2)) / (loads.size - 2)
        zeta_stderr = math.sqrt(variance / spread)
        d0_stderr = math.sqrt(variance * (1 / loads.size + mean_load ** 2 / spread))
    return {"d0_ps": d0, "zeta_ps_per_ff": zeta, "d0_stderr_ps": d0_stderr, "zeta_stderr_ps_per_ff": zeta_stderr}


def playback_error(fit, load, value):
    """The line's error at one direct run: ps, % of the run's magnitude, and share of the arc bound."""
    error = fit["d0_ps"] + fit["zeta_ps_per_ff"] * load - value
    return {"load_ff": float(load), "error_ps": float(error),
            "error_pct": 100 * error / abs(value) if value else math.inf,
            "share": abs(error) / allowed_error(value, ARC_PERCENT, ARC_PICOSECONDS)}


def load_range(loads, values, checks=()):
    """The widest load range of one slew row, ending at its largest load, over which one line holds within 5 % or
    2 ps at every grid and check point inside it. The range grows down one grid load at a time with the line
    refitted over its grid loads each time, and stops before the first range in which a point misses. Check points
    are direct runs between grid loads that the line never saw. Where the two largest loads already miss, the range
    is the largest load alone and has no line."""
    order = np.argsort(np.asarray(loads, float))
    loads = [float(loads[i]) for i in order]
    values = [float(values[i]) for i in order]
    if len(loads) < 2 or len(set(loads)) != len(loads):
        raise AcsentError("a load range needs two or more different grid loads")
    points = [(c, v, "grid") for c, v in zip(loads, values)]
    for load, value in checks:
        if not loads[0] < load < loads[-1] or load in loads:
            raise AcsentError(f"check point {load} fF is not between grid loads")
        points.append((float(load), float(value), "check"))
    kept = stopped = None
    for first in range(len(loads) - 2, -1, -1):
        fit = line_fit(loads[first:], values[first:])
        inside = [(kind, playback_error(fit, c, v)) for c, v, kind in points if c >= loads[first]]
        misses = [(kind, error) for kind, error in inside if error["share"] > 1]
        if misses:
            kind, error = max(misses, key=lambda m: m[1]["share"])
            stopped = {**error, "kind": kind}
            break
        kept = (first, fit, inside)
    entry = {"high_ff": loads[-1], "reaches_smallest_load": bool(kept and kept[0] == 0),
             "stopped_by": stopped and {k: v for k, v in stopped.items() if k != "share"}}
    if kept is None:
        return {**entry, "low_ff": loads[-1], "grid_points": 1, "check_points": 0, "d0_ps": None,
                "zeta_ps_per_ff": None, "d0_stderr_ps": None, "zeta_stderr_ps_per_ff": None,
                "worst_error_ps": None, "worst_error_pct": None, "worst_error_load_ff": None,
                "listed": True}
    first, fit, inside = kept
    worst = max(inside, key=lambda m: m[1]["share"])[1]
    grid_points = sum(kind == "grid" for kind, _ in inside)
    return {**entry, "low_ff": loads[first], "grid_points": grid_points,
            "check_points": sum(kind == "check" for kind, _ in inside), **fit,
            "worst_error_ps": worst["error_ps"], "worst_error_pct": worst["error_pct"],
            "worst_error_load_ff": worst["load_ff"], "listed": grid_points < RANGE_GRID_LOADS}


def playback(rows, slew, load):
    """The line of one state and delay table at an input slew between two slew rows, d0 and zeta each linear in
    slew between the two rows, at a load inside both rows' ranges. None where the point is outside them."""
    try:
        slews = [float(row["slew_ps"]) for row in rows]
        lines = [(row["d0_ps"], row["zeta_ps_per_ff"], float(row["low_ff"]), float(row["high_ff"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise AcsentError(f"a load-range row is garbled ({type(error).__name__}: {error})")
    if len(slews) < 2 or any(b <= a for a, b in zip(slews, slews[1:])):
        raise AcsentError(f"load-range rows at {slews} ps are not two or more increasing slews")
    if not slews[0] <= slew <= slews[-1]:
        return None
    i = min(bisect.bisect_right(slews, slew) - 1, len(slews) - 2)
    for d0, zeta, low, high in lines[i:i + 2]:
        if d0 is None or zeta is None or not low <= load <= high:
            return None
    weight = (slew - slews[i]) / (slews[i + 1] - slews[i])
    (d0_low, zeta_low, _, _), (d0_high, zeta_high, _, _) = lines[i:i + 2]
    d0 = (1 - weight) * d0_low + weight * d0_high
    zeta = (1 - weight) * zeta_low + weight * zeta_high
    return d0 + zeta * load


def listed_rows(data):
    """The slew rows of a per-cell JSON whose load range holds fewer than three grid loads: {pending key: reason}."""
    found = {}
    for arc in data["arcs"]:
        for state in arc["states"]:
            for table, rows in sorted(state["load_range"].items()):
                for row in rows:
                    if row["listed"]:
                        key = line_key(data["cell"], arc["pin"], arc["output"], state["side"], table, row["slew_ps"])
                        found[key] = range_text(row)
    return found


def range_text(row):
    loads = "load" if row["grid_points"] == 1 else "loads"
    text = (f"the line holds from {row['low_ff']:g} to {row['high_ff']:g} fF, {row['grid_points']} grid {loads}, "
            f"fewer than {RANGE_GRID_LOADS}")
    stop = row["stopped_by"]
    if stop:
        text += (f"; refitted one grid load lower it misses the {stop['kind']} point at {stop['load_ff']:g} fF by "
                 f"{stop['error_ps']:+.3f} ps ({stop['error_pct']:+.2f} %)")
    return text


def error_share(error_ps, error_pct):
    """An error as a share of the arc bound, from its ps and its % of the run's magnitude."""
    if error_ps == 0:
        return 0.0
    magnitude = abs(100 * error_ps / error_pct)
    return abs(error_ps) / allowed_error(magnitude, ARC_PERCENT, ARC_PICOSECONDS)


def range_summary(data):
    """The load ranges of one per-cell JSON: rows, rows reaching down to the smallest load, the median range as a
    share of the load axis (in fF), the worst playback error inside any range as the largest share of its bound, and
    the listed rows."""
    shares, reaching, worst = [], 0, None
    for arc in data["arcs"]:
        axis = arc["index_2"]
        for state in arc["states"]:
            for table, rows in sorted(state["load_range"].items()):
                for row in rows:
                    shares.append((row["high_ff"] - row["low_ff"]) / (axis[-1] - axis[0]))
                    reaching += bool(row["reaches_smallest_load"])
                    if row["worst_error_ps"] is None:
                        continue
                    share = error_share(row["worst_error_ps"], row["worst_error_pct"])
                    if worst is None or share > worst["share"]:
                        worst = {"arc": f"{arc['pin']}->{arc['output']}", "when": state["when"] or "always",
                                 "table": table, "slew_ps": row["slew_ps"], "load_ff": row["worst_error_load_ff"],
                                 "error_ps": row["worst_error_ps"], "error_pct": row["worst_error_pct"],
                                 "share": share}
    if not shares:
        raise AcsentError(f"{data['cell']}: no load ranges")
    return {"rows": len(shares), "reaching": reaching, "median_share": float(np.median(shares)), "worst": worst,
            "listed": listed_rows(data)}
