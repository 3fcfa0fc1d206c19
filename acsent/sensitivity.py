import argparse
import dataclasses
import json
import math
import os
import sys
import time

from scipy.stats import norm

from acsent import characterise, pending
from acsent.characterise import CELLS, ArcModel, Characteriser
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, split_cell_name
from acsent.pool import worker_count
from acsent.simulate import Corner
from acsent.switching import chosen_cells
from acsent.tools import commit

EDGES = ("cell_rise", "cell_fall")
REFERENCE_SLEW = 20.0
REFERENCE_LOAD_INDEX = 3
# threshold magnitude raised in every n and p device, in volts
VTH_SHIFT = 0.010
# positive DELVTRAND lowers the threshold magnitude of n and p BSIM-CMG devices alike, so a raise is negative
DELVTRAND = -VTH_SHIFT
# ASAP7 ships no mismatch model. The spread is Pelgrom's law with an assumed A_VT of 1 mV um over one fin of
# the model card (2 HFIN + TFIN = 70.5 nm by L = 20 nm), 26.6 mV, taken as one shift common to every device.
SIGMA_VTH = 1e-3 * 1e-6 / math.sqrt(70.5e-9 * 20e-9)
# the conference paper's yield, which its normal table turns into n = 3.0
YIELD = 0.9987


def shifted_text(text, delvtrand):
    """The deck with delvtrand set once on every OSDI device line (N...), every other line unchanged."""
    lines, devices = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Nn":
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise AcsentError(f"device {words[0]} already sets delvtrand")
            line = f"{line} delvtrand={delvtrand:.6g}"
            devices += 1
        lines.append(line)
    if not devices:
        raise AcsentError("no device line to shift")
    return "\n".join(lines)


def yield_sigmas(target_yield):
    """n of the conference paper's eq. (6) for a timing-yield target, from the normal distribution."""
    if not 0.5 <= target_yield < 1:
        raise AcsentError(f"timing yield {target_yield} is not between 0.5 and 1")
    return float(norm.ppf(target_yield))


def load_budget(n, sigma_ps, zeta):
    """Load reduction n sigma / zeta that moves the mean delay by n sigma (conference paper, eq. (9))."""
    if not zeta > 0:
        raise AcsentError(f"zeta {zeta} ps/fF is not positive")
    return n * sigma_ps / zeta


def largest_load(target_ps, d0, zeta, n, sigma_ps):
    """Load at which d0 + zeta * C + n sigma equals the target delay."""
    if not zeta > 0:
        raise AcsentError(f"zeta {zeta} ps/fF is not positive")
    return (target_ps - d0 - n * sigma_ps) / zeta


def read_cell_json(folder, cell):
    path = os.path.join(folder, f"{cell}.json")
    if not os.path.exists(path):
        raise AcsentError(f"{path}: per-cell JSON not found")
    try:
        with open(path) as handle:
            data = json.load(handle)
        if data["cell"] != cell:
            raise ValueError(f"it holds {data['cell']}")
        data["arcs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AcsentError(f"{path}: not a per-cell JSON of {cell} ({type(error).__name__}: {error})")
    return data


def fit_state(data, pin, output, when):
    for arc in data["arcs"]:
        if arc.get("pin") == pin and arc.get("output") == output:
            for state in arc.get("states", []):
                if state.get("when") == when:
                    return state
    raise AcsentError(f"{data['cell']} {pin}->{output} {when or 'always'}: not in the per-cell JSON")


def fit_row(data, pin, output, when, table, slew):
    """zeta and d0 of one slew row of the per-cell JSON."""
    state = fit_state(data, pin, output, when)
    label = f"{data['cell']} {pin}->{output} {when or 'always'}"
    try:
        rows = [row for row in state["whole_row_line"][table] if abs(row["slew_ps"] - slew) < 1e-9]
        if not rows:
            raise AcsentError(f"{label}: no {table} fit row at {slew:g} ps")
        zeta, d0 = float(rows[0]["zeta_ps_per_ff"]), float(rows[0]["d0_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise AcsentError(f"{label}: garbled {table} fit ({type(error).__name__}: {error})")
    if not (math.isfinite(zeta) and math.isfinite(d0)):
        raise AcsentError(f"{label}: {table} fit at {slew:g} ps is not a number")
    return zeta, d0


def read_key_manifest(build, cell):
    """The key manifest that `acsent lib` writes beside the cache: {arc: {when or "always": {point: key}}}."""
    path = os.path.join(build, "keys", f"{cell}.json")
    try:
        with open(path) as handle:
            return path, json.load(handle)["arcs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AcsentError(f"{path}: no key manifest of {cell} ({type(error).__name__}: {error})")


def state_keys(manifest, cell, pin, output, when):
    """Cache keys of one state's grid points."""
    path, arcs = manifest
    try:
        return arcs[f"{pin}->{output}"][when or "always"]
    except (KeyError, TypeError) as error:
        raise AcsentError(f"{path}: no cache keys of {cell} {pin}->{output} {when or 'always'} "
                          f"({type(error).__name__}: {error})")


def reference_point(cell, model):
    """The reference slew and the kit's fourth load, both index points of the kit grid that prepare returns."""
    if REFERENCE_SLEW not in model.slews or len(model.loads) <= REFERENCE_LOAD_INDEX:
        raise AcsentError(f"{cell} {model.arc.name}: the kit grid has no {REFERENCE_SLEW:g} ps slew "
                          f"or no load number {REFERENCE_LOAD_INDEX + 1}")
    return REFERENCE_SLEW, model.loads[REFERENCE_LOAD_INDEX]


def shifted_model(model, point):
    decks = [dataclasses.replace(deck, text=shifted_text(deck.text, DELVTRAND)) for deck in model.decks]
    return ArcModel(model.arc, decks, [point[0]], [point[1]])


def prepare_pairs(characteriser, cells):
    """(cell, nominal model, shifted model, point) for every arc, ready to run."""
    pairs = []
    for cell in cells:
        _, models = characteriser.prepare(cell)
        for model in models:
            # an arc from an output port is not written to Liberty, and its states have one edge each
            if model.arc.from_output:
                continue
            point = reference_point(cell, model)
            pairs.append((cell, model, shifted_model(model, point), point))
    return pairs


def run_pairs(characteriser, pairs):
    requests = []
    for _, model, shifted, point in pairs:
        for index in range(len(model.decks)):
            requests += [(model, index, point), (shifted, index, point)]
    characteriser.run_points(requests)


def sensitivity_rows(pairs):
    """Nominal and shifted delay of every arc, state and edge, with the sensitivity in ps per mV of Vth raise."""
    rows = []
    for cell, model, shifted, point in pairs:
        for index, state in enumerate(model.arc.states):
            nominal = model.results[index][point]
            moved = shifted.results[index][point]
            for edge in EDGES:
                if moved[edge] == nominal[edge]:
                    raise AcsentError(f"{cell} {model.arc.name} {state.when or 'always'} {edge}: "
                                      "the shifted run gives exactly the nominal delay, so the shift did not apply")
                rows.append({"cell": cell, "pin": model.arc.pin, "output": model.arc.output, "when": state.when,
                             "edge": edge, "slew_ps": point[0], "load_ff": point[1], "nominal_ps": nominal[edge],
                             "shifted_ps": moved[edge],
                             "sensitivity_ps_per_mv": (moved[edge] - nominal[edge]) / (VTH_SHIFT * 1e3),
                             "key": model.keys[index][point], "shifted_key": shifted.keys[index][point]})
    return rows


def budget_row(row, fit, n):
    zeta, d0, keys = fit
    sigma = abs(row["sensitivity_ps_per_mv"]) * SIGMA_VTH * 1e3
    budget = load_budget(n, sigma, zeta)
    grid_key = keys.get(f"{row['slew_ps']:g} ps, {row['load_ff']:g} fF")
    return {**row, "zeta_ps_per_ff": zeta, "d0_ps": d0, "sigma_ps": sigma, "target_ps": row["nominal_ps"],
            "fit_residual_ps": row["nominal_ps"] - (d0 + zeta * row["load_ff"]),
            "budget_ff": budget, "budget_pct": 100 * budget / row["load_ff"],
            "largest_load_ff": largest_load(row["nominal_ps"], d0, zeta, n, sigma),
            "nominal_is_grid_point": grid_key == row["key"]}


def largest_sensitivity(rows):
    if not rows:
        raise AcsentError("no arc-states to report")
    return max(rows, key=lambda row: abs(row["sensitivity_ps_per_mv"]))


def largest_budget(rows):
    if not rows:
        raise AcsentError("no arc-states to report")
    return max(rows, key=lambda row: row["budget_pct"])


def run_flavour(characteriser, cells, folder, n, build):
    data = {cell: read_cell_json(folder, cell) for cell in cells}
    manifests = {cell: read_key_manifest(build, cell) for cell in cells}
    pairs = prepare_pairs(characteriser, cells)

    # fit rows first, so a missing one fails before any run
    fits = {}
    for cell, model, _, point in pairs:
        for state in model.arc.states:
            for edge in EDGES:
                fits[(cell, model.arc.pin, model.arc.output, state.when, edge)] = (
                    *fit_row(data[cell], model.arc.pin, model.arc.output, state.when, edge, point[0]),
                    state_keys(manifests[cell], cell, model.arc.pin, model.arc.output, state.when))

    run_pairs(characteriser, pairs)
    return [budget_row(row, fits[(row["cell"], row["pin"], row["output"], row["when"], row["edge"])], n)
            for row in sensitivity_rows(pairs)]


def write_fragment(build, cell, rows, n, target_yield, command):
    folder = os.path.join(build, "release", "budget")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell}.json")
    record = {"cell": cell, "command": command, "commit": commit(), "vth_shift_mv": VTH_SHIFT * 1e3,
              "delvtrand_v": DELVTRAND, "sigma_vth_mv": SIGMA_VTH * 1e3, "yield": target_yield, "n": n,
              "rows": [{k: v for k, v in row.items() if k != "cell"} for row in rows if row["cell"] == cell]}
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
    os.replace(temporary, path)


def flavour_table(rows):
    lines = ["| cell | arc | state | edge | load (fF) | nominal (ps) | shifted (ps) | sensitivity (ps/mV) | "
             "sigma (ps) | zeta (ps/fF) | d0 (ps) | fit residual (ps) | budget (fF) | budget (%) | largest load (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['pin']}->{row['output']} | {row['when'] or 'always'} | {row['edge']} | "
                     f"{row['load_ff']:g} | {row['nominal_ps']:.3f} | {row['shifted_ps']:.3f} | "
                     f"{row['sensitivity_ps_per_mv']:+.4f} | {row['sigma_ps']:.3f} | {row['zeta_ps_per_ff']:.3f} | "
                     f"{row['d0_ps']:.3f} | {row['fit_residual_ps']:+.3f} | {row['budget_ff']:.3f} | "
                     f"{row['budget_pct']:.1f} | {row['largest_load_ff']:.3f} |")
    return lines


def flavour_summary(rows):
    steepest, costliest = largest_sensitivity(rows), largest_budget(rows)
    negative = [row for row in rows if row["largest_load_ff"] < 0]
    off_grid = [row for row in rows if not row["nominal_is_grid_point"]]
    lines = [f"Largest sensitivity {steepest['sensitivity_ps_per_mv']:+.4f} ps/mV at {steepest['cell']} "
             f"{steepest['pin']}->{steepest['output']} {steepest['when'] or 'always'} {steepest['edge']}. "
             f"Largest budget {costliest['budget_ff']:.3f} fF ({costliest['budget_pct']:.1f} % of the reference load) "
             f"at {costliest['cell']} {costliest['pin']}->{costliest['output']} {costliest['when'] or 'always'} "
             f"{costliest['edge']}."]
    if negative:
        lines.append(f"{len(negative)} of {len(rows)} rows have a negative largest load, so no load meets the target "
                     "at this yield.")
    if off_grid:
        lines.append(f"{len(off_grid)} of {len(rows)} nominal runs have a cache key that differs from the JSON's "
                     "grid point, so the JSON was written from other decks or sources.")
    return lines


def run_report(cells, flavours, build, folder, target_yield, workers, command):
    corner = Corner()
    n = yield_sigmas(target_yield)
    started = time.time()
    lines = [f"# Vth sensitivity and load budget, `{command}` at commit {commit()}", "",
             f"Every n and p device has its threshold magnitude raised by {VTH_SHIFT * 1e3:g} mV "
             f"(DELVTRAND = {DELVTRAND:g} V on every BSIM-CMG instance) at {REFERENCE_SLEW:g} ps input slew and the "
             f"kit's load number {REFERENCE_LOAD_INDEX + 1} of each cell, {corner.vdd:g} V and {corner.temp:g} C. "
             f"Sensitivity is the shifted less the nominal delay per mV. sigma of Vth is {SIGMA_VTH * 1e3:.1f} mV, "
             f"an assumption because ASAP7 ships no mismatch model, and sigma of delay is |sensitivity| times it. "
             f"A timing yield of {100 * target_yield:g} % gives n = {n:.3f}. zeta and d0 are the per-cell JSON's "
             f"linear fit of the same arc, state and edge at {REFERENCE_SLEW:g} ps. The budget is n sigma / zeta, "
             "and the largest load is the load at which d0 + zeta C + n sigma equals the target, which is the "
             "nominal delay at the reference load. The fit residual is that target less the fit at the reference "
             "load, and moves the largest load by residual / zeta. These figures are reported, not judged.", ""]
    for flavour in flavours:
        chosen = [cell for cell in cells if split_cell_name(cell)[1] == flavour]
        if not chosen:
            continue
        characteriser = Characteriser(corner, workers, build, progress=False)
        characteriser.thresholds = characterise.corner_thresholds(flavour, corner)
        rows = run_flavour(characteriser, chosen, folder, n, build)
        for cell in chosen:
            write_fragment(build, cell, rows, n, target_yield, command)
        lines += [f"## {flavour}", ""] + flavour_table(rows) + [""] + flavour_summary(rows) + [""]
    lines.append(f"{len(cells)} cells in {time.time() - started:.1f} s, fragments in "
                 f"{os.path.join(build, 'release', 'budget')}.")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.sensitivity",
                                     description="per-arc delay sensitivity to a Vth shift and the n-sigma load budget")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--flavours", nargs="+", default=list(FLAVOURS), choices=FLAVOURS)
    parser.add_argument("--build", default="build")
    parser.add_argument("--json", help="per-cell JSON folder, BUILD/release/json by default")
    parser.add_argument("--workers", type=worker_count, default=os.cpu_count())
    parser.add_argument("--pending", default="signoff/pending",
                        help="cells whose Liberty presence stands here are left out of the default list")
    parser.add_argument("--yield", dest="target_yield", type=float, default=100 * YIELD, help="timing yield in %%")
    args = parser.parse_args(argv)
    folder = args.json or os.path.join(args.build, "release", "json")
    command = " ".join(["python -m acsent.sensitivity", *args.cells, "--flavours", *args.flavours,
                        "--build", args.build, "--json", folder, "--yield", f"{args.target_yield:g}"])
    try:
        cells = chosen_cells(args.cells, args.flavours, None)
        if args.cells == list(CELLS):
            cells = pending.default_cells(cells, args.pending, Corner().name)
        return run_report(cells, args.flavours, args.build, folder, args.target_yield / 100, args.workers, command)
    except (AcsentError, OSError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
