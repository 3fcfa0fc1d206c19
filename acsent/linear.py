import numpy as np

from acsent.errors import AcsentError


def fit_row(loads, values):
    """Least-squares line value = d0 + zeta * C over one slew row (conference paper, Section III, eq. (5))."""
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    if loads.size != values.size or loads.size < 2:
        raise AcsentError("a row fit needs two or more loads with one value each")
    if not np.all(np.isfinite(values)):
        raise AcsentError("a row holds a value that is not a number")
    zeta, d0 = np.polyfit(loads, values, 1)
    residual = values - (d0 + zeta * loads)
    worst = int(np.argmax(np.abs(residual)))
    return {"zeta_ps_per_ff": float(zeta), "d0_ps": float(d0),
            "max_residual_ps": float(residual[worst]), "max_residual_load_ff": float(loads[worst])}


def fit_table(slews, loads, table):
    table = np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise AcsentError(f"table is {table.shape}, index is {len(slews)} by {len(loads)}")
    return [{"slew_ps": float(slew), **fit_row(loads, row)} for slew, row in zip(slews, table)]
