import math

import lmfit
import numpy as np

from acsent.errors import AcsentError
from acsent.grid import TABLES


def fit_row(loads, values):
    """Least-squares line value = d0 + zeta * C over one slew row (conference paper, Section III, eq. (5))."""
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    if loads.size != values.size or loads.size < 2:
        raise AcsentError("a row fit needs two or more loads with one value each")
    if not np.all(np.isfinite(values)):
        raise AcsentError("a row holds a value that is not a number")
    model = lmfit.Model(lambda load, d0, zeta: d0 + zeta * load, independent_vars=["load"])
    start = np.polyfit(loads, values, 1)
    result = model.fit(values, model.make_params(d0=start[1], zeta=start[0]), load=loads)
    if not result.success:
        raise AcsentError(f"row fit did not converge: {result.message}")
    zeta, d0 = result.params["zeta"], result.params["d0"]
    residual = values - (d0.value + zeta.value * loads)
    worst = int(np.argmax(np.abs(residual)))
    return {"zeta_ps_per_ff": float(zeta.value), "d0_ps": float(d0.value),
            "zeta_stderr_ps_per_ff": float(zeta.stderr) if zeta.stderr is not None else None,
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
    if table not in state.get("linear", {}):
        raise AcsentError(f"a state {state.get('when') or 'always'} has no {table} fits")
    return state["linear"][table]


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
