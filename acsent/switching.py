import argparse
import json
import os
import sys
import time
from collections import Counter
from dataclasses import dataclass, field

from scipy.optimize import brentq

from acsent import cache as results
from acsent import devices, newcell, plots, pool
from acsent.arcs import derive_arcs
from acsent.errors import AcsentError, SimulationError
from acsent.constants import cell_logic
from acsent.logic import HIGH, LOW, evaluate_stage
from acsent.netlist import FLAVOURS, locked_cells, read_cell, split_cell_name
from acsent.reference import COARSE_STEP, RESOLUTION, ReferenceBench, end_states, render_cell_deck
from acsent.simulate import Corner
from acsent.tools import commit

BOUND_MV = 15.0
LIMITS = "signoff/acsent.limits.toml"

ON, OFF, SWITCHING, PARTIAL = "on", "off", "switching", "partial"


@dataclass
class Segment:
    """Devices in parallel between two nets, all of one kind, with fins as an on-device or switching width."""
    nodes: tuple
    kind: str
    fins: float
    names: list = field(default_factory=list)


@dataclass
class Prediction:
    net: str
    vm: float
    n_width: float
    p_width: float
    partial: dict


def driving_stage(logic, net):
    for stage in logic.stages:
        if net in stage.outputs:
            return stage
    raise AcsentError(f"{logic.cell}: no stage drives {net}")


def flips(stage, output, values, net):
    moved = {**values, net: HIGH if values[net] == LOW else LOW}
    return evaluate_stage(stage, moved)[output] != values[output]


def stage_switching_net(label, stage, output, before, after):
    """The gate net of the stage whose change alone flips output, from either end state."""
    levels = (before[output], after[output])
    if any(level not in (LOW, HIGH) for level in levels) or levels[0] == levels[1]:
        raise AcsentError(f"{label}: {output} goes from {levels[0]} to {levels[1]}, which is not a switching state")
    changing = [gate for gate in stage.gates if before[gate] != after[gate]]
    found = [gate for gate in changing
             if flips(stage, output, before, gate) and flips(stage, output, after, gate)]
    if len(found) != 1:
        raise AcsentError(f"{label}: {len(found)} gate nets of the stage driving {output} flip it alone "
                          f"({', '.join(found) or 'none'} of {', '.join(changing) or 'none'} changing)")
    return found[0]


def switching_net(logic, arc, state):
    before, after = end_states(logic, arc, state)
    stage = driving_stage(logic, arc.output)
    return stage_switching_net(f"{logic.cell} {arc.name} {state.when or 'always'}", stage, arc.output, before, after)


def device_kind(device, net, before, after):
    if device.gate == net:
        return SWITCHING
    if before[device.gate] != after[device.gate]:
        return PARTIAL
    level = before[device.gate]
    if level not in (LOW, HIGH):
        raise AcsentError(f"gate {device.gate} of {device.name} is {level}")
    return ON if level == (HIGH if device.polarity == "n" else LOW) else OFF


def conducting_chains(label, stage, polarity, output, kinds, partial_share):
    """Series chains of segments from the rail to output, ordered from the rail.

    Off devices, and devices left on a dead end by them, are dropped, and devices in parallel between the same two
    nets form one segment. A partial device (its gate moves with the switching net) counts as partial_share of its
    fins in an on segment.
    """
    rail = "VSS" if polarity == "n" else "VDD"
    groups = {}
    for device in stage.edges(polarity):
        if kinds[device.name] != OFF and device.drain != device.source:
            groups.setdefault(tuple(sorted((device.drain, device.source))), []).append(device)
    while True:
        degree = Counter(node for nodes in groups for node in nodes)
        dead = [nodes for nodes in groups if any(degree[n] < 2 and n not in (rail, output) for n in nodes)]
        if not dead:
            break
        for nodes in dead:
            del groups[nodes]
    segments = [merge_segment(label, nodes, members, kinds, partial_share)
                for nodes, members in sorted(groups.items())]
    touching = {}
    for segment in segments:
        for node in segment.nodes:
            touching.setdefault(node, []).append(segment)
    chains, used = [], set()
    for first in touching.get(rail, []):
        chain, node = [first], other_node(first, rail)
        while node != output:
            onward = [s for s in touching[node] if s is not chain[-1]]
            if node == rail or len(onward) != 1:
                raise AcsentError(f"{label}: the {polarity} network of {output} branches at {node}, "
                                  f"so it is not a set of plain chains")
            chain.append(onward[0])
            node = other_node(onward[0], node)
        chains.append(chain)
        used.update(id(s) for s in chain)
    if len(used) != len(segments) or len({id(s) for c in chains for s in c}) != sum(len(c) for c in chains):
        raise AcsentError(f"{label}: the {polarity} network of {output} shares segments between chains")
    return chains


def other_node(segment, node):
    first, second = segment.nodes
    return second if node == first else first


def merge_segment(label, nodes, members, kinds, partial_share):
    found = {kinds[d.name] for d in members}
    names = [d.name for d in members]
    if found == {SWITCHING}:
        return Segment(nodes, SWITCHING, float(sum(d.fins for d in members)), names)
    if SWITCHING in found or ON not in found:
        raise AcsentError(f"{label}: devices {', '.join(names)} between {nodes[0]} and {nodes[1]} are "
                          f"{' and '.join(sorted(found))}, which no fold rule covers")
    fins = sum(d.fins if kinds[d.name] == ON else d.fins * partial_share(d) for d in members)
    return Segment(nodes, ON, float(fins), names)


def effective_width(label, chains, polarity, device_set, output):
    """Sum over chains of the switching segment's fins times the measured fold of its chain."""
    if not chains:
        raise AcsentError(f"{label}: no {polarity} path of {output} conducts at the switching point")
    total = 0.0
    for chain in chains:
        switching = [i for i, s in enumerate(chain) if s.kind == SWITCHING]
        if len(switching) != 1:
            names = " ".join("/".join(s.names) for s in chain)
            raise AcsentError(f"{label}: {polarity} chain {names} of {output} holds "
                              f"{len(switching)} switching segments")
        index = switching[0]
        fins = chain[index].fins
        below = sum(fins / s.fins for s in chain[:index])
        above = sum(fins / s.fins for s in chain[index + 1:])
        total += device_set.fold_factor(polarity, below, above) * fins
    return total


def solve_vm(n_fit, n_width, p_fit, p_width, vdd):
    """VM from kn (W/L)n (VM - |Vthn|)^alphan = kp (W/L)p (VDD - VM - |Vthp|)^alphap.

    With equal exponents this is eq. (9) of "Novel Timing Yield Improvement Circuits for High-Performance Low-Power
    Wide Fan-In Dynamic OR Gates" (Section III-C), VM = (|Vthn| + r (VDD - |Vthp|)) / (1 + r) with
    r = (kp (W/L)p / kn (W/L)n)^(1/alpha), rebuilt from the definitions beside it because the paper's text copy
    lost it. Vth is kept with its sign, so the drive is compared with its magnitude.
    """
    low, high = abs(n_fit.vth), vdd - abs(p_fit.vth)
    if not low < high:
        raise AcsentError(f"|Vthn| {low:.3f} V and |Vthp| {abs(p_fit.vth):.3f} V leave no switching point at {vdd} V")

    def balance(vm):
        return n_fit.current(vm, n_width) - p_fit.current(vdd - vm, p_width)

    return brentq(balance, low, high, xtol=1e-9)


def predict_stage(label, device_set, stage, output, before, after, logic):
    net = stage_switching_net(label, stage, output, before, after)
    kinds = {d.name: device_kind(d, net, before, after) for d in stage.pull_down + stage.pull_up}
    partial_nets = sorted({d.gate for d in stage.pull_down + stage.pull_up if kinds[d.name] == PARTIAL})
    partial = {}
    if partial_nets:
        # the pin that moves the switching net sits near the VM of the stage driving that net at the crossing
        upstream = predict_stage(label, device_set, driving_stage(logic, net), net, before, after, logic)
        if partial_nets != [upstream.net]:
            raise AcsentError(f"{label}: gate nets {', '.join(partial_nets)} of the stage driving {output} move "
                              f"with {net}, but only the input of the stage driving {net} has a rule")
        partial = {upstream.net: upstream.vm}
    vdd = device_set.vdd
    fits = device_set.fits

    def share(device):
        level = partial[device.gate]
        drive = level if device.polarity == "n" else vdd - level
        return device_set.on_share(device.polarity, drive)

    widths = {}
    for polarity in ("n", "p"):
        chains = conducting_chains(label, stage, polarity, output, kinds, share)
        widths[polarity] = effective_width(label, chains, polarity, device_set, output)
    n_fit, p_fit = fits["n"], fits["p"]
    vm = solve_vm(n_fit, widths["n"], p_fit, widths["p"], vdd)
    return Prediction(net, vm, widths["n"], widths["p"], partial)


def predict(logic, arc, state, device_set):
    before, after = end_states(logic, arc, state)
    stage = driving_stage(logic, arc.output)
    label = f"{logic.cell} {arc.name} {state.when or 'always'}"
    return predict_stage(label, device_set, stage, arc.output, before, after, logic)


def within_bound(error_mv):
    return abs(error_mv) <= BOUND_MV


def worst_row(rows):
    if not rows:
        raise AcsentError("no arc-states to judge")
    return max(rows, key=lambda row: abs(row["error_mv"]))


def cell_states(cell, device_set, corner, source=None):
    """Each arc-state of the cell with its prediction and its reference deck."""
    if source:
        cell_netlist = newcell.read_cell_file(cell, source.path, newcell.model_names(corner.models))
    else:
        cell_netlist = read_cell(cell)
    logic = cell_logic(cell_netlist, corner)
    logic.require_static()
    states = []
    for arc in derive_arcs(logic):
        for state in arc.states:
            predicted = predict(logic, arc, state, device_set)
            states.append((arc, state, predicted,
                           render_cell_deck(cell_netlist, logic, arc, state, predicted.net, corner)))
    return states


def state_rows(cell, states, bench):
    rows = []
    for arc, state, predicted, deck in states:
        measured = bench.measure(deck)
        error_mv = (predicted.vm - measured["vm"]) * 1e3
        rows.append({"cell": cell, "arc": arc.name, "when": state.when or "always", "net": predicted.net,
                     "n_width": predicted.n_width, "p_width": predicted.p_width, "partial": predicted.partial,
                     "predicted_mv": predicted.vm * 1e3, "measured_mv": measured["vm"] * 1e3,
                     "pin_mv": measured["pin"] * 1e3, "error_mv": error_mv, "within": within_bound(error_mv)})
    return rows


def sweep_deck(task):
    """One reference deck measured in a worker's session and put in the shared cache; returns the sweeps run."""
    deck, corner, build = task
    bench = ReferenceBench(pool.session(), results.Cache(os.path.join(build, "cache")), corner)
    bench.measure(deck)
    return bench.sweeps


def sweep_in_workers(decks, corner, build, workers):
    """The reference sweeps of every deck spread over worker processes, so that the judging reads the cache."""
    # workers run in folders of their own, so the cache is named from here
    tasks = [(deck, corner, os.path.abspath(build)) for deck in decks]
    sweeps = 0
    for index, ok, payload in pool.run_tasks(tasks, workers, os.path.join(build, "runs"), progress=False,
                                             runner=sweep_deck, size=lambda task: 1):
        if not ok:
            deck = decks[index]
            raise SimulationError(f"DC sweep of {deck.cell} {deck.arc} {deck.when}: {payload}")
        sweeps += payload
    return sweeps


def write_fragment(folder, cell, device_set, rows, command):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell}.json")
    record = {"cell": cell, "command": command, "bound_mv": BOUND_MV, "devices": device_set.as_json(),
              "arc_states": rows}
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
    os.replace(temporary, path)


def chosen_cells(names, flavours, limits):
    if not names:
        return [c for c in locked_cells(limits) if split_cell_name(c)[1] in flavours]
    cells = []
    for name in names:
        if "_ASAP7_" not in name:
            cells.extend(f"{name}_ASAP7_75t_{flavour}" for flavour in flavours)
            continue
        if split_cell_name(name)[1] not in flavours:
            raise AcsentError(f"{name}: flavour {split_cell_name(name)[1]} is not among {' '.join(flavours)}")
        cells.append(name)
    return cells


def fit_table(fits, threshold=False):
    """Rows of eq. (8) fits, with the constant-current threshold as a last column if asked."""
    lines = ["| flavour | type | Vth (V) | alpha | k (uA/V^alpha per fin) | fit region, drive (V) | "
             "Vds magnitude (V) | worst residual (%) |" + (" constant-current threshold (V) |" if threshold else ""),
             "|---|---|---|---|---|---|---|---|" + ("---|" if threshold else "")]
    for fit in fits:
        lines.append(f"| {fit.flavour} | {fit.polarity} | {fit.vth:.4f} ± {fit.vth_stderr:.4f} | "
                     f"{fit.alpha:.3f} ± {fit.alpha_stderr:.3f} | {fit.k * 1e6:.2f} ± {fit.k_stderr * 1e6:.2f} | "
                     f"{fit.fit_low:.3f} to {fit.fit_high:.3f} | {fit.drain:.2f} | {fit.worst_residual * 100:.1f} |"
                     + (f" {fit.vth_constant_current:+.4f} |" if threshold else ""))
    return lines


def switching_fit_table(device_sets):
    return fit_table([s.fits[p] for s in device_sets for p in devices.POLARITIES], threshold=True)


def saturation_fit_table(device_sets):
    return fit_table([s.saturation_fits[p] for s in device_sets for p in devices.POLARITIES])


def fold_table(device_sets):
    lines = ["| flavour | type | stack | switching device from the rail | fold factor | lowest | highest |",
             "|---|---|---|---|---|---|---|"]
    for device_set in device_sets:
        for fold in device_set.folds:
            lines.append(f"| {fold.flavour} | {fold.polarity} | {fold.height} | {fold.position + 1} | "
                         f"{fold.factor:.3f} | {fold.lowest:.3f} | {fold.highest:.3f} |")
    return lines


def cell_table(rows):
    lines = ["| arc | state | switching net | pull-down W (fins) | pull-up W (fins) | predicted (mV) | "
             "measured (mV) | error (mV) |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['arc']} | {row['when']} | {row['net']} | {row['n_width']:.3f} | {row['p_width']:.3f} | "
                     f"{row['predicted_mv']:.1f} | {row['measured_mv']:.1f} | {row['error_mv']:+.1f} |")
    return lines


def worst_table(rows, flavours):
    lines = ["| flavour | arc-states | worst error (mV) | where |", "|---|---|---|---|"]
    for flavour in flavours:
        chosen = [r for r in rows if r["flavour"] == flavour]
        if chosen:
            worst = worst_row(chosen)
            lines.append(f"| {flavour} | {len(chosen)} | {worst['error_mv']:+.1f} | "
                         f"{worst['cell']} {worst['arc']} {worst['when']} |")
    return lines


def verdict(rows):
    """Closing lines and exit status."""
    if not rows:
        return ["VM bound missed: no arc-state was checked"], 1
    missed = [r for r in rows if not within_bound(r["error_mv"])]
    if not missed:
        return [f"PASS: all {len(rows)} arc-states within {BOUND_MV:g} mV"], 0
    lines = [f"VM bound missed: {len(missed)} of {len(rows)} arc-states are more than {BOUND_MV:g} mV off"]
    lines += [f"- {r['cell']} {r['arc']} {r['when']}: {r['error_mv']:+.1f} mV" for r in missed]
    return lines, 1


def write_plots(rows, flavours, folder, command, stamp):
    """A PNG per flavour of predicted against measured VM, named vm_FLAVOUR_tt.png."""
    os.makedirs(folder, exist_ok=True)
    paths = []
    for flavour in flavours:
        chosen = [r for r in rows if r["flavour"] == flavour]
        if not chosen:
            raise AcsentError(f"no arc-state of flavour {flavour} to plot")
        measured = [r["measured_mv"] for r in chosen]
        predicted = [r["predicted_mv"] for r in chosen]
        figure, axes = plots.pyplot().subplots(figsize=(5.5, 5.5))
        low, high = min(measured + predicted) - 20, max(measured + predicted) + 20
        axes.plot([low, high], [low, high], color="black", linewidth=0.8, label="equal")
        for offset in (-BOUND_MV, BOUND_MV):
            axes.plot([low, high], [low + offset, high + offset], color="grey", linestyle="--", linewidth=0.8)
        axes.scatter(measured, predicted, s=12, label=f"{len(chosen)} arc-states")
        axes.set_xlim(low, high)
        axes.set_ylim(low, high)
        axes.set_xlabel("measured VM, DC sweep (mV)")
        axes.set_ylabel("predicted VM (mV)")
        axes.set_title(f"{flavour} flavour at TT, dashed lines at {BOUND_MV:g} mV", fontsize=10)
        axes.legend(loc="upper left", fontsize=8)
        figure.subplots_adjust(bottom=0.14)
        path = os.path.join(folder, f"vm_{flavour}_tt.png")
        plots.save(figure, path, f"{command} at {stamp}")
        paths.append(path)
    return paths


def run_check(cells, flavours, build, command, session, plot_folder=None, devices_report=None, sources=None,
              records=None, workers=1):
    """sources: cells read from their own netlist files, by name, with their flavours; records: the folder of the
    per-cell records, BUILD/vm by default."""
    sources = sources or {}
    records = records or os.path.join(build, "vm")
    corner = Corner()
    cache = results.Cache(os.path.join(build, "cache"))
    device_bench = devices.DeviceBench(session, cache, corner)
    bench = ReferenceBench(session, cache, corner)
    started = time.time()
    device_sets = {flavour: device_bench.measure(flavour) for flavour in flavours}
    lines = [f"# Switching voltage check, `{command}` at commit {commit()}", "",
             f"Device sweeps at {corner.temp:g} C and {corner.vdd:g} V, one fin, L = 20 nm, models "
             f"{os.path.basename(corner.models)}. Reference sweeps step the pin by {COARSE_STEP * 1e3:g} mV, then split "
             f"the step at the crossing until neither curve moves more than {RESOLUTION * 1e3:g} mV across it. "
             f"Bound {BOUND_MV:g} mV on every arc-state.", ""]
    lines += ["## Switching-voltage fits", "", *switching_fit_table(device_sets.values()), "",
              "## Fold factors", "", *fold_table(device_sets.values())]
    flavour_of = {cell: sources[cell].flavour if cell in sources else split_cell_name(cell)[1] for cell in cells}
    states = {cell: cell_states(cell, device_sets[flavour_of[cell]], corner, sources.get(cell)) for cell in cells}
    swept = 0
    if workers > 1:
        swept = sweep_in_workers([deck for cell in cells for *_, deck in states[cell]], corner, build, workers)
    every = []
    for cell in cells:
        flavour = flavour_of[cell]
        rows = state_rows(cell, states[cell], bench)
        write_fragment(records, cell, device_sets[flavour], rows, command)
        lines += ["", f"## {cell}", ""] + cell_table(rows)
        every.extend({**row, "flavour": flavour} for row in rows)
    lines += ["", "## Worst error per flavour", ""] + worst_table(every, flavours)
    lines += ["", f"{device_bench.sweeps} device sweeps and {bench.sweeps + swept} cell sweeps simulated, the rest read "
                  f"from the cache, in {time.time() - started:.1f} s.", ""]
    closing, status = verdict(every)
    print("\n".join(lines + closing))
    if plot_folder:
        write_plots(every, flavours, plot_folder, command, commit())
    if devices_report:
        write_devices_report(devices_report, list(device_sets.values()), flavours, command, plot_folder)
    return status


def write_devices_report(path, device_sets, flavours, command, plot_folder):
    text = [f"# Device fits, `{command}` at commit {commit()}", "",
            "Single n and p devices of each flavour (one fin, L = 20 nm) are swept in DC, and their drain current is "
            "fitted with eq. (8) of \"Novel Timing Yield Improvement Circuits for High-Performance Low-Power Wide "
            "Fan-In Dynamic OR Gates\" (Section III-C), I = k (W/L) (|Vgs| - |Vth|)^alpha, over two regions. The "
            "constant-current threshold is the drive at which a sweep from 0 V to VDD at |Vds| = VDD/2 crosses "
            f"{devices.CONSTANT_CURRENT * 1e9:.0f} nA (100 nA times Weff / L, Weff = 70.5 nm, L = 20 nm).", "",
            "## Switching-voltage fits", "",
            f"The switching-voltage fit takes gate drives of VDD/2 ± {devices.FIT_HALF_WIDTH:g} V at |Vds| = VDD/2, "
            "where the cells switch, and the VM prediction uses it. Its Vth is a parameter of the law over that "
            "region, not the device's threshold.", "",
            *switching_fit_table(device_sets), "",
            "## Saturation fits", "",
            f"The saturation fit takes gate drives from {devices.SATURATION_MARGIN * 1e3:g} mV above the "
            "constant-current threshold up to VDD, from a sweep of its own at |Vds| = VDD. It is reported only. "
            "The two fits differ because they cover different parts of the device curve. The switching-voltage "
            "region of the R devices starts below the constant-current threshold, where the current still rises "
            "steeply, so the law follows it with a large alpha and a low Vth, while the saturation region lies "
            "wholly above threshold.", "",
            *saturation_fit_table(device_sets), "",
            "## Fold factors", "", *fold_table(device_sets)]
    if plot_folder:
        text += ["", "## Predicted against measured VM", "", "Every arc-state of the flavour:", ""]
        text += [f"![{flavour}](vm_{flavour}_tt.png)" for flavour in flavours]
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.switching",
                                     description="predicted switching voltage against ngspice DC sweeps")
    parser.add_argument("cells", nargs="*", help=f"cells or base names, the [library] cells of {LIMITS} by default")
    parser.add_argument("--check", action="store_true", required=True)
    parser.add_argument("--flavours", nargs="+", default=list(FLAVOURS), choices=FLAVOURS)
    parser.add_argument("--build", default="build")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--plots", help="folder for a PNG per flavour of predicted against measured VM")
    parser.add_argument("--devices-report", help="Markdown file for the device fits")
    parser.add_argument("--netlist", action="append", metavar="FILE",
                        help="check the cells of these netlist files instead of the kit's; one flavour; may repeat")
    parser.add_argument("--records", help="folder of the per-cell records (BUILD/vm)")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores(),
                        help="worker processes for the reference sweeps, the cores the process may run on by default")
    args = parser.parse_args(argv)
    command = " ".join(["python -m acsent.switching --check", *args.cells, "--flavours", *args.flavours,
                        "--build", args.build]
                       + [f"--netlist {path}" for path in args.netlist or ()]
                       + (["--records", args.records] if args.records else [])
                       + (["--plots", args.plots] if args.plots else [])
                       + (["--devices-report", args.devices_report] if args.devices_report else []))
    from acsent.ngspice import Session
    try:
        sources = {}
        if args.netlist:
            if len(args.flavours) != 1:
                raise AcsentError("cells from netlist files are checked in one flavour: give --flavours R, L or SL")
            chosen = newcell.new_cells(args.netlist, args.cells, args.flavours[0], need_area=False)
            sources = {source.name: source for source in chosen}
            cells = list(sources)
        else:
            cells = chosen_cells(args.cells, args.flavours, args.limits)
        session = Session()
        try:
            return run_check(cells, args.flavours, args.build, command, session, args.plots, args.devices_report,
                             sources, args.records, args.workers)
        finally:
            session.close()
    except (AcsentError, SimulationError, OSError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
