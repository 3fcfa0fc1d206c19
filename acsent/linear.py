import lmfit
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
