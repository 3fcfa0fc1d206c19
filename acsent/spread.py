import glob
import json
import os

from acsent import linear, plots
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, split_cell_name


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


def range_rows(data, slew):
    """The load-range row of each state and delay table at the given input slew, with its arc's load axis:
    {(pin, output, when, table): (loads, row)}."""
    rows = {}
    for arc in data["arcs"]:
        for state in arc["states"]:
            if "load_range" not in state:
                raise AcsentError(f"{data['cell']} {arc['pin']}->{arc['output']}: no load ranges")
            for table, table_rows in state["load_range"].items():
                fits = [row for row in table_rows if abs(row["slew_ps"] - slew) < 1e-9]
                if not fits:
                    raise AcsentError(f"{data['cell']} {arc['pin']}->{arc['output']}: no {table} row at {slew:g} ps")
                rows[(arc["pin"], arc["output"], state["when"], table)] = (arc["index_2"], fits[0])
    return rows


def common_zetas(entries):
    """zeta of each flavour's row refitted over the rows' common load range, and that range. None where a row has
    no line or the common range holds fewer than two grid loads of a flavour."""
    if any(row["d0_ps"] is None for _, row in entries):
        return None
    low = max(row["low_ff"] for _, row in entries)
    high = min(row["high_ff"] for _, row in entries)
    zetas = []
    for loads, row in entries:
        inside = [(load, value) for load, value in zip(loads, row["grid_ps"]) if low <= load <= high]
        if len(inside) < 2:
            return None
        zetas.append(linear.line_fit(*zip(*inside))["zeta_ps_per_ff"])
    return zetas, (low, high)


def spread_ratio(values):
    """Largest over smallest."""
    if len(values) < 2:
        raise AcsentError("a spread needs two or more values")
    if min(values) <= 0:
        raise AcsentError(f"zeta values {values} are not all positive")
    return max(values) / min(values)


def spread_table(models, slew):
    """Rows of (cell, pin, output, when, table, common range, zeta by flavour, spread) for cells characterised in
    every flavour, the cells left out, and the rows with no common range."""
    bases = sorted({base for base, _ in models})
    table, left, narrow = [], [], []
    for base in bases:
        present = [f for f in FLAVOURS if (base, f) in models]
        if len(present) != len(FLAVOURS):
            left.append((base, [f for f in FLAVOURS if f not in present]))
            continue
        rows = {f: range_rows(models[(base, f)], slew) for f in FLAVOURS}
        keys = set(rows[FLAVOURS[0]])
        for flavour in FLAVOURS[1:]:
            if set(rows[flavour]) != keys:
                raise AcsentError(f"{base}: the flavours have different arcs or states")
        for key in sorted(keys):
            common = common_zetas([rows[f][key] for f in FLAVOURS])
            if common is None:
                narrow.append((base, *key))
                continue
            values, span = common
            table.append((base, *key, span, values, spread_ratio(values)))
    return table, left, narrow


def largest_spreads(rows, count=3):
    """The cells of the largest spreads, each with its largest row, largest first."""
    best = {}
    for row in rows:
        if row[0] not in best or row[-1] > best[row[0]][-1]:
            best[row[0]] = row
    return sorted(best.values(), key=lambda row: -row[-1])[:count]


def zeta_against_slew(models, base, pin, output, when, table):
    """{flavour: (slews, zetas)} of one arc, state and delay table, each zeta over the common load range of the
    three flavours' rows at a slew that all three hold."""
    states = {}
    for flavour in FLAVOURS:
        data = models.get((base, flavour))
        if data is None:
            raise AcsentError(f"{base}: no {flavour} per-cell JSON")
        found = [(arc["index_2"], state) for arc in data["arcs"] if (arc["pin"], arc["output"]) == (pin, output)
                 for state in arc["states"] if state["when"] == when]
        if not found:
            raise AcsentError(f"{data['cell']}: no {pin}->{output} state {when or 'always'}")
        loads, state = found[0]
        states[flavour] = (loads, {row["slew_ps"]: row for row in state["load_range"][table]})
    shared = sorted(set.intersection(*(set(rows) for _, rows in states.values())))
    curves = {flavour: ([], []) for flavour in FLAVOURS}
    for slew in shared:
        common = common_zetas([(states[f][0], states[f][1][slew]) for f in FLAVOURS])
        if common is None:
            continue
        for flavour, zeta in zip(FLAVOURS, common[0]):
            curves[flavour][0].append(slew)
            curves[flavour][1].append(zeta)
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
