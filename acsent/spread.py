import glob
import json
import os

from acsent import linear, plots
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, split_cell_name

DELAYS = ("cell_rise", "cell_fall")


def read_models(folder):
    """Per-cell JSON of every flavour: {(base, flavour): data}."""
    models = {}
    paths = sorted(glob.glob(os.path.join(folder, "*.json")))
    if not paths:
        raise AcsentError(f"{folder}: no per-cell JSON")
    for path in paths:
        try:
            with open(path) as handle:
                data = json.load(handle)
            base, flavour = split_cell_name(data["cell"])
            data["arcs"]
        except (OSError, ValueError, KeyError) as error:
            raise AcsentError(f"{path}: not a per-cell JSON of acsent ({type(error).__name__}: {error})")
        models[(base, flavour)] = data
    return models


def zeta_rows(data, slew):
    """zeta of each state and delay table at the row of the given input slew: {(pin, output, when, table): zeta}."""
    rows = {}
    for arc in data["arcs"]:
        for state in arc["states"]:
            for table in DELAYS:
                found = linear.state_fits(state, table)
                if found is None:
                    continue
                fits = [row for row in found if abs(row["slew_ps"] - slew) < 1e-9]
                if not fits:
                    raise AcsentError(f"{data['cell']} {arc['pin']}->{arc['output']}: no {table} row at {slew:g} ps")
                rows[(arc["pin"], arc["output"], state["when"], table)] = fits[0]["zeta_ps_per_ff"]
    return rows


def spread_ratio(values):
    """Largest over smallest."""
    if len(values) < 2:
        raise AcsentError("a spread needs two or more values")
    if min(values) <= 0:
        raise AcsentError(f"zeta values {values} are not all positive")
    return max(values) / min(values)


def spread_table(models, slew):
    """Rows of (cell, pin, output, when, table, zeta by flavour, spread) for cells characterised in every flavour."""
    bases = sorted({base for base, _ in models})
    table, left = [], []
    for base in bases:
        present = [f for f in FLAVOURS if (base, f) in models]
        if len(present) != len(FLAVOURS):
            left.append((base, [f for f in FLAVOURS if f not in present]))
            continue
        rows = {f: zeta_rows(models[(base, f)], slew) for f in FLAVOURS}
        keys = set(rows[FLAVOURS[0]])
        for flavour in FLAVOURS[1:]:
            if set(rows[flavour]) != keys:
                raise AcsentError(f"{base}: the flavours have different arcs or states")
        for key in sorted(keys):
            values = [rows[f][key] for f in FLAVOURS]
            table.append((base, *key, values, spread_ratio(values)))
    return table, left


def largest_spreads(rows, count=3):
    """The cells of the largest spreads, each with its largest row, largest first."""
    best = {}
    for row in rows:
        if row[0] not in best or row[-1] > best[row[0]][-1]:
            best[row[0]] = row
    return sorted(best.values(), key=lambda row: -row[-1])[:count]


def zeta_against_slew(models, base, pin, output, when, table):
    """{flavour: (slews, zetas)} of one arc, state and delay table."""
    curves = {}
    for flavour in FLAVOURS:
        data = models.get((base, flavour))
        if data is None:
            raise AcsentError(f"{base}: no {flavour} per-cell JSON")
        found = [state for arc in data["arcs"] if (arc["pin"], arc["output"]) == (pin, output)
                 for state in arc["states"] if state["when"] == when]
        if not found:
            raise AcsentError(f"{data['cell']}: no {pin}->{output} state {when or 'always'}")
        rows = found[0]["linear"][table]
        curves[flavour] = ([row["slew_ps"] for row in rows], [row["zeta_ps_per_ff"] for row in rows])
    return curves


def plot_curves(arcs, models, path, caption):
    """A PNG of zeta against input slew per flavour, one panel an arc."""
    figure, panels = plots.pyplot().subplots(1, len(arcs), figsize=(5 * len(arcs), 4.2), squeeze=False)
    for axes, arc in zip(panels[0], arcs):
        for flavour, (slews, zetas) in zeta_against_slew(models, *arc).items():
            axes.plot(slews, zetas, marker="o", markersize=3, label=flavour)
        base, pin, output, when, table = arc
        axes.set_xscale("log")
        axes.set_xlabel("input slew (ps)")
        axes.set_ylabel("zeta (ps/fF)")
        axes.set_title(f"{base} {pin}->{output} {when or ''} {table}", fontsize=9)
        axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plots.save(figure, path, caption)
