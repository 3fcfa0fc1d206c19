import argparse
import dataclasses
import json
import math
import os
import re
import sys
import time

import numpy as np
from scipy.stats import binom, norm

from acsent import characterise, pending
from acsent.characterise import CELLS, ArcModel, Characteriser
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, split_cell_name
from acsent.pool import usable_cores, worker_count
from acsent.simulate import Corner
from acsent.switching import chosen_cells
from acsent.tools import commit

EDGES = ("cell_rise", "cell_fall")
REFERENCE_SLEW = 20.0
REFERENCE_LOAD_INDEX = 3
# the stated raise of the threshold magnitude, in mV
SHIFT_MV = 10.0
# ASAP7 ships no mismatch model: Pelgrom's law with an assumed A_VT, over each device's fins of the model card
# (Weff = 2 HFIN + TFIN = 70.5 nm a fin, L = 20 nm)
AVT_MV_UM = 1.0
WEFF_UM = 0.0705
LENGTH_UM = 0.020
# the conference paper's yield, which its normal table turns into n = 3.0
YIELD = 0.9987
# the playback's secant steps stop within this share of the target, and give up after this many runs
TOLERANCE = 0.005
SECANT_RUNS = 8
# Monte Carlo: samples, seed, the least ratio of the two edges' sigma, the bound on sigma, and the yield it checks
SAMPLES = 500
SEED = 20261221
EDGE_RATIO = 1.5
SIGMA_SHARE = 0.10
CHECK_N = 2.0
CONFIDENCE = 0.99
LEFT_OUT = ("holds for equal loads on every output only: the cell is left out of the Liberty and stands in "
            "signoff/pending, so its budget is not released")


def device_sigma_mv(nfin, avt_mv_um=AVT_MV_UM):
    """Pelgrom's sigma of Vth of one device: A_VT / sqrt(nfin Weff L)."""
    if not nfin >= 1:
        raise AcsentError(f"a device of {nfin} fins")
    return avt_mv_um / math.sqrt(nfin * WEFF_UM * LENGTH_UM)


def deck_devices(text):
    """(name, fins) of every OSDI device line (N...) of a deck."""
    devices = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0] not in "Nn":
            continue
        match = re.search(r"\bnfin=(\S+)", line, re.I)
        if not match:
            raise AcsentError(f"device {words[0]} has no nfin")
        devices.append((words[0], int(float(match.group(1)))))
    if not devices:
        raise AcsentError("no device line in the deck")
    names = [name for name, _ in devices]
    if len(set(name.lower() for name in names)) != len(names):
        raise AcsentError(f"device names repeat in the deck: {', '.join(names)}")
    return devices


def shifted_text(text, shifts):
    """The deck with delvtrand set on device lines (N...), every other line unchanged. shifts is one value for every
    device, or {device: delvtrand in V} for some."""
    lines, done = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Nn":
            value = shifts.get(words[0]) if isinstance(shifts, dict) else shifts
            if value is not None:
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise AcsentError(f"device {words[0]} already sets delvtrand")
                line = f"{line} delvtrand={value:.6g}"
                done.add(words[0])
        lines.append(line)
    if isinstance(shifts, dict) and set(shifts) - done:
        raise AcsentError(f"no device line for {', '.join(sorted(set(shifts) - done))}")
    if not done:
        raise AcsentError("no device line to shift")
    return "\n".join(lines)


def delvtrand(raise_mv):
    """Positive DELVTRAND lowers the threshold magnitude of n and p BSIM-CMG devices alike, so a raise is negative."""
    return -raise_mv * 1e-3


def edge_sensitivities(nominal, moved, shift_mv):
    """Per edge, each device's sensitivity in ps per mV of raise: moved holds the figures of one run a device."""
    return {edge: [(figures[edge] - nominal[edge]) / shift_mv for figures in moved] for edge in EDGES}


def delay_sigma(sensitivities, sigmas):
    """Root sum of squares of sensitivity_i (ps/mV) times sigma_i (mV)."""
    if not sensitivities or len(sensitivities) != len(sigmas):
        raise AcsentError("a delay sigma needs one sensitivity and one sigma for each device")
    terms = [s * g for s, g in zip(sensitivities, sigmas)]
    if not all(math.isfinite(t) for t in terms):
        raise AcsentError("a device's sensitivity or sigma is not a number")
    return math.sqrt(sum(t * t for t in terms))


def failing_shifts(n, sensitivities, sigmas):
    """The most probable shifts (mV of raise) that move the delay by n sigma: n sigma_i^2 sensitivity_i / sigma."""
    sigma = delay_sigma(sensitivities, sigmas)
    if sigma == 0:
        raise AcsentError("no device moves the delay, so there is no failing direction")
    return [n * g * g * s / sigma for s, g in zip(sensitivities, sigmas)]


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


class Unreached(AcsentError):
    """No load inside the range gives the target delay."""


class Secant:
    """Secant steps on the load towards the load whose delay equals the target, each step a run: next_load() gives
    the load to run, tell() its delay. It ends within the tolerance, or fails when a bound of the range is reached
    with the target still beyond it, or after the run limit."""

    def __init__(self, target, start, slope, low, high, tolerance=TOLERANCE, runs=SECANT_RUNS):
        if not low < high or not slope > 0:
            raise AcsentError(f"a load search needs low < high and a positive slope, not {low}, {high}, {slope}")
        self.target, self.slope, self.low, self.high = target, slope, low, high
        self.tolerance, self.runs = tolerance, runs
        self.tried = []
        self.load = None
        self.next = min(max(start, low), high)

    @property
    def done(self):
        return self.load is not None

    def next_load(self):
        return self.next

    def tell(self, delay):
        load = self.next
        error = delay - self.target
        self.tried.append((load, delay))
        if abs(error) <= self.tolerance * abs(self.target):
            self.load = load
            return
        # delay rises with load, so a bound with the target beyond it ends the search
        if (load <= self.low and error > 0) or (load >= self.high and error < 0):
            side = "lowest" if load <= self.low else "highest"
            raise Unreached(f"the target {self.target:.3f} ps is not reached inside the load range: "
                            f"{delay:.3f} ps at its {side} load, {load:g} fF")
        if len(self.tried) >= self.runs:
            raise Unreached(f"the target {self.target:.3f} ps is not within {100 * self.tolerance:g} % after "
                            f"{self.runs} runs (last {delay:.3f} ps at {load:.4g} fF)")
        if len(self.tried) == 1:
            step = error / self.slope
        else:
            previous, before = self.tried[-2]
            slope = (delay - before) / (load - previous) if load != previous else self.slope
            step = error / (slope if slope > 0 else self.slope)
        self.next = min(max(load - step, self.low), self.high)


def binomial_interval(samples, share, confidence=CONFIDENCE):
    """Counts of samples within the target that a true share gives with the stated confidence."""
    low, high = binom.interval(confidence, samples, share)
    return int(low), int(high)


def sigma_check(samples, rss, share=SIGMA_SHARE):
    """Sample sigma of one edge against the root sum of squares: (sigma, ratio less one, within)."""
    values = np.asarray(samples, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise AcsentError("the Monte Carlo gave fewer than two delays, or one that is not a number")
    if not rss > 0:
        raise AcsentError(f"root sum of squares {rss} ps is not positive")
    sigma = float(np.std(values, ddof=1))
    return sigma, sigma / rss - 1, abs(sigma / rss - 1) <= share


def sample_shifts(sigmas, samples, seed):
    """Independent Gaussian raises (mV) of every device, one row a sample, from a fixed seed."""
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, 1.0, size=(samples, len(sigmas))) * np.asarray(sigmas, float)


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


def range_line(data, pin, output, when, table, slew):
    """d0, zeta and the load range of one slew row's line (per-cell JSON, load_range); d0 and zeta are None where
    the range holds no line."""
    state = fit_state(data, pin, output, when)
    label = f"{data['cell']} {pin}->{output} {when or 'always'}"
    try:
        rows = [row for row in state["load_range"][table] if abs(row["slew_ps"] - slew) < 1e-9]
        if not rows:
            raise AcsentError(f"{label}: no {table} load range at {slew:g} ps")
        row = rows[0]
        low, high = float(row["low_ff"]), float(row["high_ff"])
        line = None if row["d0_ps"] is None else (float(row["d0_ps"]), float(row["zeta_ps_per_ff"]))
    except (KeyError, TypeError, ValueError) as error:
        raise AcsentError(f"{label}: garbled {table} load range ({type(error).__name__}: {error})")
    if line and not all(math.isfinite(v) for v in line):
        raise AcsentError(f"{label}: {table} line at {slew:g} ps is not a number")
    return line, (low, high)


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


def variant(model, shifts, point, states=None):
    """The arc with delvtrand shifts (V) on its decks, at one point; states picks the decks kept."""
    chosen = range(len(model.decks)) if states is None else states
    decks = [dataclasses.replace(model.decks[k], text=shifted_text(model.decks[k].text, shifts)) for k in chosen]
    return ArcModel(model.arc, decks, [point[0]], [point[1]])


@dataclasses.dataclass
class StateRun:
    """One arc and state of a cell at its reference point, with its per-device variants."""
    cell: str
    model: ArcModel
    index: int
    point: tuple
    devices: list
    common: ArcModel
    shifted: dict
    written: bool


def prepare_runs(characteriser, cells, shift_mv, left_out=()):
    """Every arc and state of the cells, with the common-shift and per-device variants, ready to run. An arc from an
    output port is left out: it is not written to Liberty and its states have one edge each."""
    runs = []
    for cell in cells:
        _, models = characteriser.prepare(cell)
        for model in models:
            if model.arc.from_output:
                continue
            point = reference_point(cell, model)
            devices = deck_devices(model.decks[0].text)
            common = variant(model, delvtrand(shift_mv), point)
            shifted = {name: variant(model, {name: delvtrand(shift_mv)}, point) for name, _ in devices}
            for index in range(len(model.decks)):
                runs.append(StateRun(cell, model, index, point, devices, common, shifted, cell not in left_out))
    return runs


def run_states(characteriser, runs):
    requests, seen = [], set()
    for run in runs:
        for model in (run.model, run.common, *run.shifted.values()):
            if (id(model), run.index) not in seen:
                seen.add((id(model), run.index))
                requests.append((model, run.index, run.point))
    characteriser.run_points(requests)


def state_rows(runs, shift_mv, avt_mv_um, n):
    """Per edge: the nominal delay (the target), the common-shift sensitivity, each device's sensitivity, sigma and
    failing shift, and sigma of the delay by root sum of squares."""
    rows = []
    for run in runs:
        nominal = run.model.results[run.index][run.point]
        common = run.common.results[run.index][run.point]
        per_device = edge_sensitivities(nominal, [run.shifted[name].results[run.index][run.point]
                                                  for name, _ in run.devices], shift_mv)
        for edge in EDGES:
            if common[edge] == nominal[edge]:
                raise AcsentError(f"{run.cell} {run.model.arc.name} {run.model.arc.states[run.index].when or 'always'} "
                                  f"{edge}: the shifted run gives exactly the nominal delay, so the shift did not apply")
            sensitivities = per_device[edge]
            sigmas = [device_sigma_mv(fins, avt_mv_um) for _, fins in run.devices]
            sigma = delay_sigma(sensitivities, sigmas)
            shifts = failing_shifts(n, sensitivities, sigmas) if sigma > 0 else [0.0] * len(sigmas)
            state = run.model.arc.states[run.index]
            rows.append({"cell": run.cell, "pin": run.model.arc.pin, "output": run.model.arc.output,
                         "when": state.when, "edge": edge, "slew_ps": run.point[0], "load_ff": run.point[1],
                         "nominal_ps": nominal[edge], "common_shift_ps": common[edge],
                         "sensitivity_ps_per_mv": (common[edge] - nominal[edge]) / shift_mv,
                         "devices": [{"device": name, "nfin": fins, "sigma_vth_mv": g, "sensitivity_ps_per_mv": s,
                                      "failing_shift_mv": d}
                                     for (name, fins), g, s, d in zip(run.devices, sigmas, sensitivities, shifts)],
                         "sigma_ps": sigma, "key": run.model.keys[run.index][run.point], "run": run})
    return rows


def budget_rows(rows, data, n):
    """The paper's linear budget and largest load from the row's line over its load range, and whether the row is
    played back, listed (with why) or left out."""
    for row in rows:
        line, (low, high) = range_line(data[row["cell"]], row["pin"], row["output"], row["when"], row["edge"],
                                       row["slew_ps"])
        row.update(range_ff=[low, high], target_ps=row["nominal_ps"], status="played back", reason="")
        if line is None:
            row.update(d0_ps=None, zeta_ps_per_ff=None, budget_ff=None, linear_largest_load_ff=None, status="listed",
                       reason=f"the {row['slew_ps']:g} ps row has no line over a load range")
            continue
        d0, zeta = line
        if not zeta > 0 or not row["sigma_ps"] > 0:
            row.update(d0_ps=d0, zeta_ps_per_ff=zeta, budget_ff=None, linear_largest_load_ff=None, status="listed",
                       reason=f"zeta {zeta:.4g} ps/fF and sigma {row['sigma_ps']:.4g} ps give no budget")
            continue
        row.update(d0_ps=d0, zeta_ps_per_ff=zeta, budget_ff=load_budget(n, row["sigma_ps"], zeta),
                   linear_largest_load_ff=largest_load(row["target_ps"], d0, zeta, n, row["sigma_ps"]))
        if not low <= row["linear_largest_load_ff"] <= high:
            row.update(status="listed", reason=f"the linear largest load {row['linear_largest_load_ff']:.3f} fF lies "
                       f"outside the line's load range, {low:g} to {high:g} fF")
        elif not row["run"].written:
            row.update(status="left out", reason=LEFT_OUT)
    return rows


def searches(characteriser, jobs):
    """Secant searches run side by side, one run a search a step. jobs: (model with one deck, edge, Secant).
    Returns the error of each search that ended without a load, by position."""
    failed = {}
    waiting = list(range(len(jobs)))
    while waiting:
        requests = [(jobs[i][0], 0, (jobs[i][0].slews[0], jobs[i][2].next_load())) for i in waiting]
        characteriser.run_points(requests)
        still = []
        for i in waiting:
            model, edge, search = jobs[i]
            point = (model.slews[0], search.next_load())
            try:
                search.tell(model.results[0][point][edge])
            except Unreached as error:
                failed[i] = str(error)
                continue
            if not search.done:
                still.append(i)
        waiting = still
    return failed


def failing_model(row, n):
    """The row's state with every device at its most probable failing shift for n sigma."""
    run = row["run"]
    shifts = failing_shifts(n, [d["sensitivity_ps_per_mv"] for d in row["devices"]],
                            [d["sigma_vth_mv"] for d in row["devices"]])
    return variant(run.model, {d["device"]: delvtrand(s) for d, s in zip(row["devices"], shifts)}, run.point,
                   [run.index])


def play_back(characteriser, rows, n):
    """The load at which ngspice's delay with every device at its most probable failing shift equals the target,
    by secant steps from the linear largest load, and the linear figure's error in ps and fF."""
    chosen = [row for row in rows if row["status"] == "played back"]
    jobs = []
    for row in chosen:
        low, high = row["range_ff"]
        jobs.append((failing_model(row, n), row["edge"],
                     Secant(row["target_ps"], row["linear_largest_load_ff"], row["zeta_ps_per_ff"], low, high)))
    failed = searches(characteriser, jobs)
    for position, (row, (_, _, search)) in enumerate(zip(chosen, jobs)):
        first_load, first_delay = search.tried[0]
        row.update(playback_runs=len(search.tried), linear_error_ps=first_delay - row["target_ps"])
        if position in failed:
            row.update(status="listed", reason=failed[position], played_largest_load_ff=None, linear_error_ff=None)
            continue
        row.update(played_largest_load_ff=search.load, linear_error_ff=first_load - search.load)
    return rows


def point_sigmas(characteriser, run, points, shift_mv, avt_mv_um):
    """The nominal figures and, per edge, each device's sensitivity and the root sum of squares, at each point, from
    one run of every device on its own there."""
    characteriser.run_points([(model, run.index, point) for point in points
                              for model in (run.model, *run.shifted.values())])
    sigmas = [device_sigma_mv(fins, avt_mv_um) for _, fins in run.devices]
    found = {}
    for point in points:
        nominal = run.model.results[run.index][point]
        per_device = edge_sensitivities(nominal, [run.shifted[name].results[run.index][point]
                                                  for name, _ in run.devices], shift_mv)
        found[point] = (nominal, {edge: (per_device[edge], delay_sigma(per_device[edge], sigmas)) for edge in EDGES})
    return sigmas, found


def edge_ratio(edges):
    values = [edges[edge][1] for edge in EDGES]
    return max(values) / min(values) if min(values) > 0 else 0.0


def monte_carlo_point(characteriser, rows, shift_mv, avt_mv_um, candidates=3):
    """The written arc-state and kit load at the reference slew where rise and fall sigma differ by more than
    EDGE_RATIO: the states of largest ratio at the reference load are tried there and then at each larger kit load in
    turn, until one passes; at the first load where any passes, the larger ratio wins. The ratio grows with load, so
    the reference load alone can leave no state past it. With none past it at any load, the smallest load and the
    largest ratio there are returned."""
    states = {}
    for row in rows:
        if row["run"].written:
            states.setdefault(id(row["run"]), {})[row["edge"]] = row
    ratios = [(edge_ratio({edge: (None, row["sigma_ps"]) for edge, row in edges.items()}), edges[EDGES[0]]["run"])
              for edges in states.values() if len(edges) == len(EDGES)]
    if not ratios:
        raise AcsentError("no written arc-state to run the Monte Carlo at")
    ranked = sorted(ratios, key=lambda item: -item[0])
    chosen = [run for _, run in ranked[:candidates]]
    best = None
    for step in range(len(chosen[0].model.loads) - REFERENCE_LOAD_INDEX):
        found = []
        for run in chosen:
            if REFERENCE_LOAD_INDEX + step >= len(run.model.loads):
                continue
            point = (run.point[0], run.model.loads[REFERENCE_LOAD_INDEX + step])
            _, sigmas = point_sigmas(characteriser, run, [point], shift_mv, avt_mv_um)
            found.append((edge_ratio(sigmas[point][1]), run, point))
        passing = [item for item in found if item[0] > EDGE_RATIO]
        if passing:
            ratio, run, point = max(passing, key=lambda item: item[0])
            return run, point, ratio, ranked[0]
        if best is None and found:
            best = max(found, key=lambda item: item[0])
    ratio, run, point = best
    return run, point, ratio, ranked[0]


def monte_carlo(characteriser, rows, samples, seed, shift_mv, avt_mv_um):
    """At the arc-state and load of monte_carlo_point, for its edge of larger sigma: the target is the delay there
    with every device at its most probable failing shift for n = 2, so that load is the played-back largest load of
    that target. Independent Gaussian shifts on every device are run there: each edge's sample sigma against its
    root sum of squares there, and the share of samples within the target against the binomial interval of the
    n = 2 yield. Returns the record and its failures."""
    try:
        run, point, ratio, (reference_ratio, reference_run) = monte_carlo_point(characteriser, rows, shift_mv,
                                                                                avt_mv_um)
    except AcsentError as error:
        return {}, [str(error)]
    sigmas, found = point_sigmas(characteriser, run, [point], shift_mv, avt_mv_um)
    nominal, edges = found[point]
    edge = max(EDGES, key=lambda e: edges[e][1])
    state = run.model.arc.states[run.index]
    share = float(norm.cdf(CHECK_N))
    low_count, high_count = binomial_interval(samples, share)
    record = {"cell": run.cell, "arc": run.model.arc.name, "when": state.when or "always", "slew_ps": point[0],
              "load_ff": point[1], "samples": samples, "seed": seed, "sigma_ratio": ratio, "edge": edge,
              "n": CHECK_N, "share": share, "interval": [low_count, high_count], "confidence": CONFIDENCE,
              "nominal_ps": nominal[edge], "reference_ratio": reference_ratio,
              "reference_state": f"{reference_run.cell} {reference_run.model.arc.name} "
                                 f"{reference_run.model.arc.states[reference_run.index].when or 'always'}"}
    failures = []
    if not ratio > EDGE_RATIO:
        failures.append(f"no written arc-state has rise and fall sigma apart by more than {EDGE_RATIO:g} times at a "
                        f"kit load from the reference load up (largest {ratio:.3f})")

    # the target: the delay with every device at its n = 2 most probable failing shift, one run
    sensitivities, _ = edges[edge]
    row = {"devices": [{"device": name, "sensitivity_ps_per_mv": s, "sigma_vth_mv": g}
                       for (name, _), s, g in zip(run.devices, sensitivities, sigmas)], "run": run}
    failing = failing_model(row, CHECK_N)
    # the samples, and the run at the failing shift, at the point
    names = [name for name, _ in run.devices]
    models = [variant(run.model, {name: delvtrand(x) for name, x in zip(names, values)}, point, [run.index])
              for values in sample_shifts(sigmas, samples, seed)]
    characteriser.run_points([(failing, 0, point)] + [(model, 0, point) for model in models])
    target = failing.results[0][point][edge]
    record["target_ps"] = target
    for name in EDGES:
        rss = edges[name][1]
        sigma, difference, within = sigma_check([m.results[0][point][name] for m in models], rss)
        record[name] = {"rss_sigma_ps": rss, "sample_sigma_ps": sigma, "difference_pct": 100 * difference,
                        "within": within}
        if not within:
            failures.append(f"{name} sigma {sigma:.3f} ps against {rss:.3f} ps by root sum of squares "
                            f"({100 * difference:+.1f} %, bound {100 * SIGMA_SHARE:g} %)")
    count = sum(m.results[0][point][edge] <= target for m in models)
    record.update(within_target=count, yield_within=low_count <= count <= high_count)
    if not record["yield_within"]:
        failures.append(f"{count} of {samples} samples within the n = {CHECK_N:g} target of {target:.3f} ps at "
                        f"{point[1]:g} fF, outside {low_count} to {high_count} ({100 * share:.2f} %)")
    return record, failures


def public(row):
    return {k: v for k, v in row.items() if k not in ("cell", "run")}


def write_fragment(build, cell, rows, settings, command):
    record = {"cell": cell, "command": command, "commit": commit(), **settings,
              "rows": [public(row) for row in rows if row["cell"] == cell]}
    characterise.write_json(os.path.join(build, "release", "budget", f"{cell}.json"), record)


def number(value, form):
    return "-" if value is None else format(value, form)


def flavour_table(rows):
    lines = ["| cell | arc | state | edge | nominal (ps) | common shift (ps/mV) | sigma (ps) | zeta (ps/fF) | "
             "budget (fF) | linear largest load (fF) | played back (fF) | linear error (ps) | linear error (fF) | "
             "status |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        status = row["status"] + (f": {row['reason']}" if row["status"] == "listed" else "")
        lines.append(f"| {row['cell']} | {row['pin']}->{row['output']} | {row['when'] or 'always'} | {row['edge']} | "
                     f"{row['nominal_ps']:.3f} | {row['sensitivity_ps_per_mv']:+.4f} | {row['sigma_ps']:.3f} | "
                     f"{number(row['zeta_ps_per_ff'], '.3f')} | {number(row['budget_ff'], '.3f')} | "
                     f"{number(row['linear_largest_load_ff'], '.3f')} | "
                     f"{number(row.get('played_largest_load_ff'), '.3f')} | "
                     f"{number(row.get('linear_error_ps'), '+.3f')} | {number(row.get('linear_error_ff'), '+.3f')} | "
                     f"{status} |")
    return lines


def monte_carlo_lines(record, failures):
    if not record:
        return ["Monte Carlo: " + "; ".join(failures)]
    lines = [f"Monte Carlo at {record['cell']} {record['arc']} {record['when']}, {record['slew_ps']:g} ps and "
             f"{record['load_ff']:g} fF, where its rise and fall sigma are {record['sigma_ratio']:.2f} times apart "
             f"(at the reference load the largest ratio is {record['reference_ratio']:.2f}, "
             f"{record['reference_state']}): {record['samples']} samples, seed {record['seed']}.", ""]
    if "within_target" in record:
        lines += ["| edge | root sum of squares (ps) | sample sigma (ps) | difference (%) |", "|---|---|---|---|"]
        for edge in EDGES:
            figures = record[edge]
            lines.append(f"| {edge} | {figures['rss_sigma_ps']:.3f} | {figures['sample_sigma_ps']:.3f} | "
                         f"{figures['difference_pct']:+.1f} |")
        lines += ["", f"The {record['edge']} delay with every device at its n = {record['n']:g} most probable failing "
                      f"shift is {record['target_ps']:.3f} ps (nominal {record['nominal_ps']:.3f} ps), so "
                      f"{record['load_ff']:g} fF is the played-back largest load of that target. "
                      f"{record['within_target']} of {record['samples']} samples are within it; the "
                      f"{100 * record['share']:.2f} % yield gives {record['interval'][0]} to {record['interval'][1]} "
                      f"at {100 * record['confidence']:g} % confidence."]
    lines += [""] + ([f"Monte Carlo check failed: {failure}" for failure in failures] or
                     [f"Monte Carlo check passed: sigma within {100 * SIGMA_SHARE:g} % on both edges and the yield "
                      "inside its interval."])
    return lines


def run_report(cells, flavours, build, folder, options, command, left_out):
    corner = Corner()
    n = yield_sigmas(options.target_yield)
    settings = {"shift_mv": options.shift_mv, "avt_mv_um": options.avt, "weff_um": WEFF_UM, "length_um": LENGTH_UM,
                "yield": options.target_yield, "n": n}
    started = time.time()
    lines = [f"# Vth sensitivity and load budget, `{command}` at commit {commit()}: shift {options.shift_mv:g} mV, "
             f"A_VT {options.avt:g} mV um", "",
             f"At {REFERENCE_SLEW:g} ps input slew and the kit's load number {REFERENCE_LOAD_INDEX + 1} of each cell, "
             f"{corner.vdd:g} V and {corner.temp:g} C, the threshold magnitude is raised by {options.shift_mv:g} mV on "
             "every device at once (the common-shift sensitivity, per mV) and on each device on its own. sigma_i of "
             f"each device is A_VT / sqrt(nfin Weff L), Weff {1e3 * WEFF_UM:g} nm a fin and L {1e3 * LENGTH_UM:g} nm, "
             "an assumption because ASAP7 ships no mismatch model, and sigma of the delay is the root sum of squares "
             f"of sensitivity_i sigma_i. A timing yield of {100 * options.target_yield:g} % gives n = {n:.3f} "
             "(eq. (6)). zeta and d0 are the line of the same arc, state, edge and slew row over its load range. The "
             "budget is n sigma / zeta and the linear largest load is where d0 + zeta C + n sigma equals the target, "
             "the nominal delay at the reference load (eq. (9)); outside the line's range it is listed. The played-"
             "back largest load is where ngspice's delay with every device at its most probable failing shift "
             f"(n sigma_i^2 sensitivity_i / sigma) equals the target, within {100 * TOLERANCE:g} %, by secant steps "
             "on the load. The linear error is the delay there at the linear largest load less the target, and the "
             "linear load less the played-back one.", ""]
    failed = []
    for flavour in flavours:
        chosen = [cell for cell in cells if split_cell_name(cell)[1] == flavour]
        if not chosen:
            continue
        characteriser = Characteriser(corner, options.workers, build, progress=False)
        characteriser.thresholds = characterise.corner_thresholds(flavour, corner)
        data = {cell: read_cell_json(folder, cell) for cell in chosen}
        runs = prepare_runs(characteriser, chosen, options.shift_mv, left_out)
        run_states(characteriser, runs)
        rows = budget_rows(state_rows(runs, options.shift_mv, options.avt, n), data, n)
        keys = {cell: read_key_manifest(build, cell) for cell in chosen}
        for row in rows:
            grid = state_keys(keys[row["cell"]], row["cell"], row["pin"], row["output"], row["when"])
            row["nominal_is_grid_point"] = grid.get(f"{row['slew_ps']:g} ps, {row['load_ff']:g} fF") == row["key"]
        play_back(characteriser, rows, n)
        lines += [f"## {flavour}", ""] + flavour_table(rows) + [""]
        if options.monte_carlo:
            record, failures = monte_carlo(characteriser, rows, options.samples, options.seed, options.shift_mv,
                                           options.avt)
            lines += monte_carlo_lines(record, failures) + [""]
            failed += failures
            characterise.write_json(os.path.join(build, "release", "budget", f"monte_carlo_{flavour}.json"),
                       {"command": command, "commit": commit(), **settings, **record, "failures": failures})
        for cell in chosen:
            write_fragment(build, cell, rows, settings, command)
    lines.append(f"{len(cells)} cells in {time.time() - started:.1f} s, budget files in "
                 f"{os.path.join(build, 'release', 'budget')}.")
    print("\n".join(lines))
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.sensitivity",
                                     description="per-device delay sensitivity to a Vth shift, the n-sigma load budget "
                                                 "played back in ngspice, and a Monte Carlo check")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--flavours", nargs="+", default=list(FLAVOURS), choices=FLAVOURS)
    parser.add_argument("--build", default="build")
    parser.add_argument("--json", help="per-cell JSON folder, BUILD/release/json by default")
    parser.add_argument("--workers", type=worker_count, default=usable_cores())
    parser.add_argument("--pending", default="signoff/pending",
                        help="cells whose Liberty presence stands here get budgets that are not released")
    parser.add_argument("--yield", dest="target_yield", type=float, default=100 * YIELD, help="timing yield in %%")
    parser.add_argument("--shift-mv", type=float, default=SHIFT_MV, help="the stated Vth raise, in mV")
    parser.add_argument("--avt", type=float, default=AVT_MV_UM, help="Pelgrom's A_VT, in mV um")
    parser.add_argument("--monte-carlo", action="store_true", help="run the Monte Carlo check of each flavour")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    folder = args.json or os.path.join(args.build, "release", "json")
    command = " ".join(["python -m acsent.sensitivity", *args.cells, "--flavours", *args.flavours,
                        "--build", args.build, "--json", folder, "--yield", f"{args.target_yield:g}",
                        "--shift-mv", f"{args.shift_mv:g}", "--avt", f"{args.avt:g}"]
                       + (["--monte-carlo", "--samples", str(args.samples), "--seed", str(args.seed)]
                          if args.monte_carlo else []))
    try:
        if not args.shift_mv > 0 or not args.avt > 0:
            raise AcsentError(f"the shift ({args.shift_mv} mV) and A_VT ({args.avt} mV um) must be positive")
        if args.samples < 2:
            raise AcsentError(f"{args.samples} Monte Carlo samples give no sigma")
        args.target_yield /= 100
        cells = chosen_cells(args.cells, args.flavours, None)
        with open(args.pending) as handle:
            left_out = pending.not_present(pending.read_rows(handle.read()), Corner().name)
        return run_report(cells, args.flavours, args.build, folder, args, command, left_out)
    except (AcsentError, OSError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
