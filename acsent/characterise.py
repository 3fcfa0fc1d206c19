import json
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from acsent import cache as cache_module
from acsent import grid, liberty, linear, measure, newcell, pool, power
from acsent.arcs import derive_arcs
from acsent.errors import AcsentError
from acsent.grid import ARC_PERCENT, ARC_PICOSECONDS
from acsent.constants import cell_logic
from acsent.logic import HIGH, sum_of_products
from acsent.measure import Thresholds
from acsent.netlist import read_cell, simulation_copy, split_cell_name
from acsent.ngspice import library_path
from acsent.simulate import SESSION_OPTIONS, TOLERANCES, osdi_path, render_arc_deck

# the cells characterised when none is named
CELLS = ("INVx1", "NAND2xp5", "AOI211xp5", "OAI22xp5", "XNOR2xp5", "MAJIxp5", "FAx1", "BUFx8")
# refinement splits where interpolation misses by half the arc bound
REFINE_SHARE = 0.5
# a midpoint is run where the grid's curvature predicts a miss above a quarter of the arc bound
CHECK_SHARE = 0.25
AXIS_LIMIT = 13
PASS_LIMIT = 4
CAPACITANCE_SLEW_INDEX = 1
CHUNK = 8


@dataclass
class ArcModel:
    arc: object
    decks: list
    slews: list
    loads: list
    results: dict = field(default_factory=dict)
    worst_miss: dict = field(default_factory=dict)
    capped: bool = False
    keys: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    # state index: its delays with each other output at the two ends of that output's range
    other_loads: dict = field(default_factory=dict)
    extra_results: dict = field(default_factory=dict)
    kit_grid: tuple = ()
    port_check: dict = field(default_factory=dict)
    # run on the kit's grid alone, with no check points or refinement, because no table of it is written
    kit_grid_only: bool = False

    def __post_init__(self):
        self.kit_grid = self.kit_grid or (list(self.slews), list(self.loads))

    def table(self, state_index, name, slews=None, loads=None):
        slews = slews or self.slews
        loads = loads or self.loads
        return np.array([[self.results[state_index][(s, c)][name] for c in loads] for s in slews])

    @property
    def written(self):
        """Written to Liberty: within its bound and from a primary input. An arc from an output port goes to the JSON
        only, because OpenSTA warns on a timing group whose related pin is an output (Warning 1212)."""
        return not self.worst_miss.get("fails") and not self.arc.from_output

    def default_tables(self):
        """Each table is the largest over the states that define it, taken entry by entry and table by table, so that
        a transition table stays continuous where the slowest state changes between grid points."""
        return {name: np.max([self.table(k, name) for k, state in enumerate(self.arc.states)
                              if name in linear.edge_tables(state.timing_type)], axis=0) for name in grid.TABLES}


@dataclass
class CellModel:
    cell: str
    logic: object
    arcs: list
    area: float
    capacitance: dict
    # the largest delay change that another output's load makes over that output's index range
    other_outputs: dict = field(default_factory=dict)
    # for a cell the shipped Liberty lacks, the shipped cell whose grid it started from, and why
    grid_from: dict = None
    # every full input state: when, side, VDD current and power
    leakage: list = field(default_factory=list)

    def written_arcs(self):
        return [m for m in self.arcs if m.written]

    def left_out(self):
        """Why the cell stays out of the Liberty: every part that the writer would miss, and another output's load."""
        reasons = liberty.missing_parts(self)
        if self.other_outputs.get("fails"):
            reasons.append(other_output_text(self.other_outputs))
        return reasons


class Characteriser:
    def __init__(self, corner, workers, build, progress=True, sources=None, flavour=None):
        self.corner = corner
        self.workers = workers
        self.build = build
        self.progress = progress
        # cells read from their own netlist files, by name
        self.sources = {source.name: source for source in sources or ()}
        self.flavour = flavour
        # the shipped cell whose grid a cell the shipped Liberty lacks starts from, and why
        self.grid_from = {}
        self.device_models = None
        # the simulation copy of each cell read from its own file, which signoff is to simulate as it is
        self.copies = {}
        self.cache = cache_module.Cache(os.path.join(build, "cache"))
        self.source = cache_module.source_hash()
        self.library = library_path()
        self.models = [corner.models, osdi_path()]
        self.thresholds = None
        self.timepoints = {}
        # a deck a full input state of each cell, for its leakage, and its transient into the state
        self.leakage_decks = {}
        self.settled_decks = {}
        # runs made, not found in the cache: a run shared by several arcs counts once
        self.runs = {}

    def prepare(self, cell):
        source = self.sources.get(cell)
        if source:
            if self.device_models is None:
                self.device_models = newcell.model_names(self.corner.models)
            netlist = newcell.read_cell_file(cell, source.path, self.device_models)
        else:
            netlist = read_cell(cell)
        logic = cell_logic(netlist, self.corner, self.build)
        logic.require_static()
        arcs = derive_arcs(logic)
        text = simulation_copy(netlist)
        if source:
            self.copies[cell] = text
        self.leakage_decks[cell] = power.render_leakage_decks(text, netlist.ports, logic, self.corner)
        self.settled_decks[cell] = power.render_leakage_decks(text, netlist.ports, logic, self.corner, settled=True)
        if not arcs:
            # a cell whose outputs are constants (a tie cell) has no table and so no grid
            return logic, []
        if source and not newcell.shipped(cell, source.flavour, self.corner.process):
            slews, loads, self.grid_from[cell] = newcell.grid_from_drive(logic, source.flavour, self.corner.process)
        else:
            slews, loads = liberty.index_grid(liberty.shipped_cell(cell, self.corner.process))
        models = []
        for arc in arcs:
            decks = [render_arc_deck(text, netlist.ports, logic, arc, state, self.corner) for state in arc.states]
            models.append(ArcModel(arc, decks, [float(s) for s in slews], [float(c) for c in loads]))
        return logic, models

    def key(self, deck, point):
        return cache_module.point_key(deck.text, point, SESSION_OPTIONS, self.models, self.library, self.source)

    def run_points(self, requests, extra_ff=None):
        """requests: list of (model, state index, (slew, load)). Fills model.results from cache or ngspice, or with
        extra_ff, an output and a load added to it, model.extra_results. Arcs whose states share a stimulus share its
        deck, so one run at a point serves every output that it switches."""
        waiting = {}
        for model, state_index, (slew, load) in requests:
            if extra_ff:
                store = model.extra_results.setdefault(extra_ff, {})
            else:
                store = model.results
            results = store.setdefault(state_index, {})
            if (slew, load) in results:
                continue
            deck = model.decks[state_index]
            point = {"pin": deck.pin, "outputs": list(deck.outputs), "when": deck.when, "slew": slew, "load": load,
                     "thresholds": vars(self.thresholds)}
            if extra_ff:
                point["extra_ff"] = dict([extra_ff])
            key = self.key(deck, point)
            if not extra_ff:
                model.keys.setdefault(state_index, {})[(slew, load)] = key
            if key in waiting:
                waiting[key][2].append((model, results))
                continue
            cached = self.cache.get(key)
            if cached is not None:
                results[(slew, load)] = own_figures(cached, model.arc.output)
                continue
            waiting[key] = (deck, {**point, "key": key}, [(model, results)])
        by_deck = {}
        for deck, point, _ in waiting.values():
            by_deck.setdefault(deck.text, (deck, []))[1].append(point)
        # largest circuits first, so that the last groups of a pass are short ones and no worker waits alone
        tasks = []
        for deck, points in sorted(by_deck.values(), key=lambda entry: -len(entry[0].text)):
            for first in range(0, len(points), CHUNK):
                tasks.append((deck, self.thresholds, points[first:first + CHUNK]))
        if not tasks:
            return
        for index, payload in pool.run_points(tasks, self.workers, os.path.join(self.build, "runs"), self.progress):
            for point, figures in payload:
                figures = plain_figures(figures)
                self.cache.put(point["key"], figures)
                deck, _, owners = waiting[point["key"]]
                for model, results in owners:
                    results[(point["slew"], point["load"])] = own_figures(figures, model.arc.output)
                self.timepoints[deck.cell] = self.timepoints.get(deck.cell, 0) + int(figures["timepoints"])
                self.runs[deck.cell] = self.runs.get(deck.cell, 0) + 1

    def other_output_loads(self, models):
        """Each arc's delay with every other output at the two ends of its own index range, for the JSON: a Liberty
        table cannot carry that load, because OpenSTA evaluates a related output's load axis at zero."""
        # one batch for each other output and load, so that the pool starts a few times and not once an arc
        batches, wanted = {}, []
        for model in models:
            if model.arc.from_output:
                continue
            point = other_load_point(model)
            for output in (o for o in model.decks[0].loaded if o != model.arc.output):
                ends = output_range(models, model.decks[0].cell, output)
                for k in range(len(model.decks)):
                    wanted.append((model, k, point, output, ends))
                    for end in ends:
                        batches.setdefault((output, end - point[1]), []).append((model, k, point))
        self.run_points([(model, k, point) for model, k, point, _, _ in wanted])
        for extra_ff, requests in batches.items():
            self.run_points(requests, extra_ff=extra_ff)
        for model, k, point, output, (low, high) in wanted:
            ends = [model.extra_results[(output, end - point[1])][k][point] for end in (low, high)]
            model.other_loads.setdefault(k, []).append(
                {"output": output, "slew_ps": point[0], "load_ff": point[1],
                 "delay_ps": {name: model.results[k][point][name] for name in ("cell_rise", "cell_fall")},
                 "range_ff": [low, high], **range_change(*ends, low, high)})

    def port_check(self, logic, model, models):
        """An arc from an output port against a run in which a primary input switches the port: the port to output
        delay in that run, against the arc's table at the port's measured transition and the run's load."""
        port, output = model.arc.pin, model.arc.output
        for index, state in enumerate(model.arc.states):
            for pin in logic.inputs:
                source = next((m for m in models if m.arc.pin == pin and m.arc.output == output), None)
                side = {p: v for p, v in state.side.items() if p != pin}
                states = [s.side for s in source.arc.states] if source else []
                if side not in states or port not in source.decks[states.index(side)].outputs:
                    continue
                slew, load = other_load_point(source)
                requests = [(source, states.index(side), (slew, load))]
                self.run_points(requests)
                run = source.results[states.index(side)][(slew, load)]
                output_edge, transition, measured = port_delay(logic, port, output, state.side, run["outputs"])
                table = grid.bilinear(model.slews, model.loads, model.table(index, f"cell_{output_edge}"),
                                      transition, load)
                return {"when": state.when, "pin": pin, "slew_ps": slew, "load_ff": load, "edge": output_edge,
                        "port_transition_ps": transition, "run_delay_ps": measured, "table_delay_ps": table,
                        "error_pct": 100 * (table - measured) / measured}
        raise AcsentError(f"{logic.cell}: no primary input switches {port} and {output} in a state of {model.arc.name}")

    def characterise(self, cells):
        if self.thresholds is None:
            flavour = self.flavour or split_cell_name(cells[0])[1]
            self.thresholds = corner_thresholds(flavour, self.corner)
        prepared = {}
        for cell in cells:
            prepared[cell] = self.prepare(cell)
        models = [m for cell in cells for m in prepared[cell][1]]

        # leakage, kit grid, then each other output's load
        decks = [deck for cell in cells for deck in self.leakage_decks[cell]]
        currents = iter(power.supply_currents(decks, self.corner, self.build, self.workers))
        leakage = {}
        for cell in cells:
            own = self.leakage_decks[cell]
            leakage[cell] = power.leakage_states(own, [next(currents) for _ in own], self.corner.vdd)
        self.run_points(grid_requests(models))
        self.other_output_loads(models)
        effects = {}
        for cell in cells:
            effects[cell] = other_output_effect(prepared[cell][1])
            if effects[cell].get("fails"):
                for model in prepared[cell][1]:
                    model.kit_grid_only = True

        # check points and refinement
        for refinement in range(PASS_LIMIT + 1):
            self.run_points(grid_requests(models))
            requests = []
            for model in models:
                # an arc from an output port, or of a cell left out whole, runs on the kit's grid alone
                model.checks = [] if model.arc.from_output or model.kit_grid_only else select_checks(model)
                for state_index in range(len(model.decks)):
                    requests.extend((model, state_index, point) for point, _ in model.checks)
            if self.progress:
                print(f"refinement pass {refinement}: {sum(len(m.decks) * len(m.slews) * len(m.loads) for m in models)} "
                      f"grid points, {len(requests)} check points", file=sys.stderr, flush=True)
            self.run_points(requests)
            changed = False
            for model in models:
                misses = interpolation_misses(model, REFINE_SHARE)
                model.worst_miss = worst_of(misses)
                if not misses or refinement == PASS_LIMIT:
                    continue
                slews, loads, capped = grid.refine(model.slews, model.loads, [m["where"] for m in misses], AXIS_LIMIT)
                model.capped = capped
                if (slews, loads) != (model.slews, model.loads):
                    model.slews, model.loads = slews, loads
                    changed = True
            if not changed:
                break
        for model in models:
            final = interpolation_misses(model, 1.0)
            model.worst_miss = worst_of(final)
            model.worst_miss["fails"] = bool(final)
        for cell in cells:
            logic, cell_models = prepared[cell]
            for model in cell_models:
                if model.arc.from_output:
                    model.port_check = self.port_check(logic, model, cell_models)
                    miss = port_check_miss(model.port_check)
                    if miss:
                        model.worst_miss = miss
        out = []
        for cell in cells:
            logic, cell_models = prepared[cell]
            area = self.sources[cell].area if cell in self.sources else liberty.lef_area(cell)
            out.append(CellModel(cell, logic, cell_models, area, input_capacitance(logic, cell_models), effects[cell],
                                 self.grid_from.get(cell), leakage[cell]))
        return out


def grid_requests(models):
    return [(model, state_index, (slew, load)) for model in models for state_index in range(len(model.decks))
            for slew in model.slews for load in model.loads]


def other_output_effect(models):
    """The largest delay change that another output's load makes as it moves over that output's own index range,
    measured at the two ends of the range, and as a share of the arc bound at the delay it moves with equal loads.
    The cell is left out of the Liberty whole when the share passes 1, because no Liberty form that OpenSTA applies
    carries that load into the delay. Empty for a cell with one output."""
    worst = {}
    for model in models:
        for index, records in sorted(model.other_loads.items()):
            for record in records:
                try:
                    low, high = record["range_ff"]
                    changes = sorted((name, float(change)) for name, change in record["change_ps"].items())
                    slopes = {name: float(record["sensitivity_ps_per_ff"][name]) for name, _ in changes}
                    delays = {name: float(record["delay_ps"][name]) for name, _ in changes}
                except (KeyError, TypeError, ValueError) as error:
                    raise AcsentError(f"{model.arc.name}: garbled other-output record ({type(error).__name__}: {error})")
                if not changes or not high > low:
                    raise AcsentError(f"{model.arc.name}: other-output record with no change or an empty range")
                for name, change in changes:
                    change, delay = abs(change), delays[name]
                    share = change / grid.allowed_error(delay, ARC_PERCENT, ARC_PICOSECONDS)
                    if not worst or share > worst["share"]:
                        worst = {"arc": model.arc.name, "when": model.arc.states[index].when,
                                 "output": record["output"], "table": name, "sensitivity_ps_per_ff": slopes[name],
                                 "range_ff": [low, high], "change_ps": change, "delay_ps": delay, "share": share}
    if worst:
        worst["fails"] = worst["share"] > 1
    return worst


def other_output_text(effect):
    low, high = effect["range_ff"]
    return (f"{effect['arc']} {effect['when'] or 'always'} {effect['table']} moves by {effect['change_ps']:.1f} ps "
            f"on {effect['delay_ps']:.1f} ps ({effect['sensitivity_ps_per_ff']:+.2f} ps/fF) as the load on "
            f"{effect['output']} moves from {low:g} to {high:g} fF, past {ARC_PERCENT:g} % or {ARC_PICOSECONDS:g} ps")


def port_delay(logic, port, output, side, figures):
    """From a run in which a primary input switches the port and the output into the state side: the output's
    edge, the port's transition and the port to output delay, the output's delay less the port's. Both edges end
    in side, so both are the edges of the input that ends there."""
    output_edge = "rise" if logic.value(output, side) == HIGH else "fall"
    port_edge = "rise" if logic.value(port, side) == HIGH else "fall"
    return (output_edge, figures[port][f"{port_edge}_transition"],
            figures[output][f"cell_{output_edge}"] - figures[port][f"cell_{port_edge}"])


def port_check_miss(check):
    """The port check as a miss of the arc bound, or an empty dictionary when it is within 5 % or 2 ps."""
    error = check["table_delay_ps"] - check["run_delay_ps"]
    if abs(error) <= grid.allowed_error(check["run_delay_ps"], ARC_PERCENT, ARC_PICOSECONDS):
        return {}
    return {"fails": True, "table": f"cell_{check['edge']} against a run in which {check['pin']} switches the port",
            "state": check["when"], "slew": check["port_transition_ps"], "load": check["load_ff"], "error_ps": error,
            "direct_ps": check["run_delay_ps"], "error_pct": check["error_pct"]}


def other_load_point(model):
    """The second index slew and the middle load of the kit's grid."""
    slews, loads = model.kit_grid
    return slews[min(CAPACITANCE_SLEW_INDEX, len(slews) - 1)], loads[len(loads) // 2]


def output_range(models, cell, output):
    """The smallest and largest load of an output's own kit grid, over the arcs of the cell that drive it."""
    loads = [c for m in models if m.arc.output == output and m.decks[0].cell == cell for c in m.kit_grid[1]]
    if not loads:
        raise AcsentError(f"{cell}: no arc drives {output}, so its load range is unknown")
    return min(loads), max(loads)


def range_change(low_run, high_run, low, high):
    """Delay change from a run with the other output at the low end of its range to a run with it at the high end,
    and the same per fF."""
    if not high > low:
        raise AcsentError(f"load range {low} to {high} fF is empty")
    change = {name: high_run[name] - low_run[name] for name in ("cell_rise", "cell_fall")}
    return {"range_delay_ps": {name: [low_run[name], high_run[name]] for name in change},
            "change_ps": change, "sensitivity_ps_per_ff": {name: value / (high - low) for name, value in change.items()}}


def plain_figures(figures):
    """Figures as plain floats, with the figures of each switched output under 'outputs'."""
    return {k: ({o: {n: float(x) for n, x in v.items()} for o, v in value.items()} if k == "outputs" else float(value))
            for k, value in figures.items()}


def own_figures(figures, output):
    """The figures of one arc: its own output's delays and transitions beside the run's common figures."""
    outputs = figures.get("outputs")
    if not isinstance(outputs, dict) or output not in outputs:
        raise AcsentError(f"a stored run holds no figures of {output}")
    return {**{k: v for k, v in figures.items() if k != "outputs"}, **outputs[output], "outputs": outputs}


def corner_thresholds(flavour, corner):
    """Measurement thresholds from the shipped header, which must describe the same corner."""
    header = liberty.shipped_header(flavour, corner.process)
    check_corner(header, corner)
    return thresholds_from_header(header)


def state_deck(cell, pin, output, side, corner, options=TOLERANCES, netlist=None):
    """The deck of one arc and side state, for probes and tests outside the characterisation loop."""
    netlist = netlist or read_cell(cell)
    logic = cell_logic(netlist, corner)
    arc = next((a for a in derive_arcs(logic) if a.pin == pin and a.output == output), None)
    state = next((s for s in arc.states if s.side == side), None) if arc else None
    if state is None:
        raise AcsentError(f"{cell}: {pin}->{output} is not sensitised by {side}")
    return render_arc_deck(simulation_copy(netlist), netlist.ports, logic, arc, state, corner, options=options)


def check_corner(header, corner):
    name, values = header["operating_conditions"]
    if abs(float(values["voltage"]) - corner.vdd) > 1e-9 or abs(float(values["temperature"]) - corner.temp) > 1e-9:
        raise AcsentError(f"{header['path']}: operating condition {name} is {values['voltage']} V, "
                          f"{values['temperature']} C, but corner {corner.name} is {corner.vdd} V, {corner.temp} C")


def thresholds_from_header(header):
    rise = (header["input_threshold_pct_rise"], header["output_threshold_pct_rise"],
            header["slew_lower_threshold_pct_rise"], header["slew_upper_threshold_pct_rise"])
    fall = (header["input_threshold_pct_fall"], header["output_threshold_pct_fall"],
            header["slew_lower_threshold_pct_fall"], header["slew_upper_threshold_pct_fall"])
    if rise != fall:
        raise AcsentError(f"{header['path']}: rise and fall thresholds differ, which the benches do not handle")
    return Thresholds(rise[0] / 100, rise[1] / 100, rise[2] / 100, rise[3] / 100,
                      float(header["slew_derate_from_library"]))


def select_checks(model):
    """Check points of an arc, shared by its states, chosen from the curvature of every table of every state."""
    tables = [model.table(k, name) for k in range(len(model.decks)) for name in grid.TABLES]
    return grid.selected_check_points(model.slews, model.loads, tables, ARC_PERCENT * CHECK_SHARE,
                                      ARC_PICOSECONDS * CHECK_SHARE)


def interpolation_misses(model, share):
    """Check points where bilinear interpolation of the grid misses the direct run by more than share of the bound."""
    misses = []
    for state_index in range(len(model.decks)):
        tables = {name: model.table(state_index, name) for name in grid.TABLES}
        for (slew, load), where in model.checks:
            direct = model.results[state_index][(slew, load)]
            for name in grid.TABLES:
                estimate = grid.bilinear(model.slews, model.loads, tables[name], slew, load)
                error = estimate - direct[name]
                allowed = grid.allowed_error(direct[name], ARC_PERCENT * share, ARC_PICOSECONDS * share)
                if abs(error) > allowed:
                    misses.append({"where": where, "state": state_index, "table": name, "slew": slew,
                                   "load": load, "error_ps": error, "direct_ps": direct[name],
                                   "error_pct": 100 * error / direct[name]})
    return misses


def worst_of(misses):
    if not misses:
        return {}
    worst = max(misses, key=lambda m: abs(m["error_ps"]) / grid.allowed_error(m["direct_ps"], ARC_PERCENT, ARC_PICOSECONDS))
    return {k: v for k, v in worst.items() if k != "where"}


def capacitance_point(model):
    """The second index slew and the first load."""
    return model.slews[min(CAPACITANCE_SLEW_INDEX, len(model.slews) - 1)], model.loads[0]


def input_capacitance(logic, models):
    """Largest charge over swing of any sensitising state, from the grid runs at the first load. Each state's charge
    is taken at the input slew that its own output makes there from the second index slew, interpolated between the
    index slews, as the mean of the charge over the ramp and the charge over the whole edge. A receiver on a fast net
    loads the driver's edge with the first alone, one on a slow net with the second, because its output then swings
    through the Miller capacitance while the net still moves."""
    capacitance = {}
    for pin in logic.inputs:
        rise = fall = 0.0
        for model in models:
            if model.arc.pin != pin:
                continue
            for state_index in range(len(model.decks)):
                slew, charges = self_loaded_slew(model, state_index)
                rise = max(rise, midway(slew, charges, "rise"))
                fall = max(fall, midway(slew, charges, "fall"))
        if rise <= 0 or fall <= 0:
            raise AcsentError(f"{logic.cell}: pin {pin} has no measured capacitance")
        capacitance[pin] = (rise, fall)
    return capacitance


def midway(slew, charges, edge):
    ramp = float(np.interp(slew, *charges[f"{edge}_capacitance"]))
    whole = float(np.interp(slew, *charges[f"{edge}_edge_capacitance"]))
    return (ramp + whole) / 2


def self_loaded_slew(model, state_index):
    """The mean of the output's rise and fall transitions at the capacitance point, and each edge's charge over
    swing against the index slews at the first load."""
    results = model.results[state_index]
    point = capacitance_point(model)
    slews = sorted(model.slews)
    missing = [s for s in slews if (s, point[1]) not in results]
    if point not in results or missing:
        raise AcsentError(f"{model.arc.name}: no grid run at {point[1]} fF for the input slews "
                          f"{', '.join(f'{s:g}' for s in missing) or f'{point[0]:g}'} ps")
    slew = (results[point]["rise_transition"] + results[point]["fall_transition"]) / 2
    return slew, {name: (slews, [results[(s, point[1])][name] for s in slews])
                  for name in ("rise_capacitance", "fall_capacitance", "rise_edge_capacitance", "fall_edge_capacitance")}


def cell_json(model, corner):
    arcs = []
    for arc_model in model.arcs:
        states = []
        for index, state in enumerate(arc_model.arc.states):
            names = state_tables(state)
            fits = {name: linear.fit_table(arc_model.slews, arc_model.loads, arc_model.table(index, name))
                    for name in names}
            entry = {"when": state.when, "sense": state.sense, "side": state.side, "timing_type": state.timing_type,
                     "whole_row_line": fits,
                     "load_range": {name: range_rows(arc_model, index, name) for name in names if name in linear.DELAYS}}
            if arc_model.arc.from_output:
                # not written to Liberty, so the tables of its one edge are kept here
                entry["tables"] = {name: np.round(arc_model.table(index, name), 6).tolist() for name in names}
            else:
                entry["energy_fj"] = {name: np.round(arc_model.table(index, name), 6).tolist()
                                      for name in liberty.POWER_TABLES}
            if index in arc_model.other_loads:
                entry["other_output_loads"] = arc_model.other_loads[index]
            states.append(entry)
        arcs.append({"pin": arc_model.arc.pin, "output": arc_model.arc.output, "sense": arc_model.arc.sense,
                     "from_output": arc_model.arc.from_output,
                     "index_1": arc_model.slews, "index_2": arc_model.loads, "states": states,
                     **({"primary_input_check": arc_model.port_check} if arc_model.port_check else {}),
                     "worst_interpolation_miss": arc_model.worst_miss, "grid_at_axis_limit": arc_model.capped,
                     "kit_grid_only": arc_model.kit_grid_only, "written": arc_model.written})
    return {"cell": model.cell, "corner": corner.name,
            "functions": {o: sum_of_products(model.logic.inputs, model.logic.truth_table(o)) for o in model.logic.outputs},
            "stages": [{"nets": s.nets, "outputs": s.outputs, "gates": s.gates,
                        "pull_down": [d.name for d in s.pull_down], "pull_up": [d.name for d in s.pull_up],
                        **({"constant": s.constant} if s.constant is not None else {})}
                       for s in model.logic.stages],
            **({"decap_groups": [g.as_json() for g in model.logic.set_aside]} if model.logic.set_aside else {}),
            "area": model.area,
            "capacitance": {p: {"rise": r, "fall": f} for p, (r, f) in model.capacitance.items()},
            "leakage": model.leakage,
            "liberty": liberty_entry(model), "arcs": arcs, **({"grid_from": model.grid_from} if model.grid_from else {})}


def range_rows(model, state_index, name):
    """Each slew row's line over its load range, with the row's grid delays and the check points on it, which are
    direct runs between grid loads that the line never saw."""
    table = model.table(state_index, name)
    rows = []
    for i, slew in enumerate(model.slews):
        checks = sorted((load, figures[name]) for (s, load), figures in model.results[state_index].items()
                        if s == slew and load not in model.loads)
        rows.append({"slew_ps": slew, **linear.load_range(model.loads, table[i], checks),
                     "grid_ps": np.round(table[i], 6).tolist(), "check_ps": [[c, round(v, 6)] for c, v in checks]})
    return rows


def liberty_entry(model):
    """Whether the cell is in the written Liberty, and if not, why, and on which grid it was run."""
    reasons = model.left_out()
    entry = {"written": not reasons, "left_out": reasons}
    if model.other_outputs:
        entry["other_outputs"] = model.other_outputs
    if any(m.kit_grid_only for m in model.arcs):
        entry["grid"] = "the kit's index grid alone, with no check points or refinement, because no table is written"
    return entry


def state_tables(state):
    """The tables a state defines: all four, or the two of the one edge that an arc from an output port makes."""
    return linear.edge_tables(state.timing_type)


def key_manifest(model, corner):
    """The cache key of every grid point of every arc and state, kept beside the cache and out of the release."""
    arcs = {}
    for arc_model in model.arcs:
        for index, state in enumerate(arc_model.arc.states):
            arcs.setdefault(arc_model.arc.name, {})[state.when or "always"] = {
                f"{s:g} ps, {c:g} fF": arc_model.keys[index][(s, c)] for s in arc_model.slews for c in arc_model.loads}
    return {"cell": model.cell, "corner": corner.name, "arcs": arcs}


def write_json(path, data):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
    os.replace(temporary, path)
