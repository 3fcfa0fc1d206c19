import re
from dataclasses import dataclass

from acsent import measure, pool
from acsent.design import CONSTANTS, evaluate
from acsent.errors import SimulationError
from acsent.logic import HIGH, LOW
from acsent.measure import PICO
from acsent.netlist import simulation_copy
from acsent.simulate import osdi_path, template

# under truncation-error control (acsent/decks/path.sp); a fixed 0.5 ps cap took 1.6 times the CPU
STEP_PS = 2.0
SETTLE_PASSES = 3


def spice_names(names, reserved=("0", "vdd", "vss")):
    """A distinct ngspice name for each Verilog name, in lower case and word characters only."""
    found, taken = {}, set(reserved)
    for name in names:
        if name in found:
            continue
        base = re.sub(r"\W", "_", name).lower()
        unique, count = base, 1
        while unique in taken:
            count += 1
            unique = f"{base}_{count}"
        found[name] = unique
        taken.add(unique)
    return found


@dataclass
class PathDeck:
    label: str
    text: str
    launch: str
    output: str
    output_rises: bool
    start: dict
    switched: dict
    slew_ps: float
    wait: float
    vdd: float
    thresholds: object
    size: int


def level_text(value, vdd):
    return f"{vdd:g}" if value in (1, HIGH) else "0"


def netlist_nodes(netlist, parasitics=None):
    """The ngspice node of every net, the far node where its lumped wire ends (the node itself without a wire), a
    subcircuit name for every instance, and the wire lines."""
    nets = list(netlist.inputs) + list(netlist.outputs)
    nets += [net for instance in netlist.instances for net in instance.pins.values() if net not in CONSTANTS]
    node = {net: f"n_{name}" for net, name in spice_names(nets).items()}
    # a tied input joins its rail
    node.update({net: "VDD" if value else "VSS" for net, value in CONSTANTS.items()})
    subcircuit = {name: f"x{unique}" for name, unique in spice_names([i.name for i in netlist.instances]).items()}
    far = dict(node)
    wires = []
    for net, (_, _, resistance, capacitance) in (parasitics or {}).items():
        far[net] = f"{node[net]}_far"
        wires += [f"r_{node[net]} {node[net]} {far[net]} {resistance:.6g}",
                  f"c_{node[net]} {far[net]} 0 {capacitance:.6g}f"]
    return node, far, subcircuit, wires


def instance_lines(netlist, cells, node, far, subcircuit, values, vdd, held=None):
    """An instance line for every instance, inputs on the far nodes, and a nodeset for each internal net of its cell
    at the switch-level state that the net values give, or for a register at the values held for it."""
    instances, nodesets = [], []
    for instance in netlist.instances:
        cell_netlist, logic = cells[instance.cell]
        ports = []
        for port in cell_netlist.ports:
            if port in ("VDD", "VSS"):
                ports.append(port)
            else:
                ports.append(far[instance.pins[port]] if port in logic.inputs else node[instance.pins[port]])
        instances.append(f"{subcircuit[instance.name]} {' '.join(ports)} {instance.cell}")
        # a register's nets are held through the operating point by .ic, because ngspice's gmin stepping drops
        # nodesets and its loops then settle either way
        command = ".nodeset"
        if held and instance.name in held:
            internal, command = held[instance.name], ".ic"
        else:
            state = logic.states[logic.index({pin: values[instance.pins[pin]] for pin in logic.inputs})]
            internal = {net: state[net] for stage in logic.stages for net in stage.outputs}
        for net, value in internal.items():
            if net not in cell_netlist.ports and value in (LOW, HIGH):
                nodesets.append(f"{command} v({subcircuit[instance.name]}.{net})={level_text(value, vdd)}")
    return instances, nodesets


def render_path_deck(netlist, cells, order, path, state, corner, thresholds, slew_ps, load_ff, wait, parasitics=None):
    """The whole mapped netlist at transistor level, side inputs at the state and the launch input free."""
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    node, far, subcircuit, wires = netlist_nodes(netlist, parasitics)
    low = evaluate(order, functions, {**state, path.launch: 0})
    high = evaluate(order, functions, {**state, path.launch: 1})
    level = lambda value: level_text(value, corner.vdd)

    # instances and their operating point
    instances, nodesets = instance_lines(netlist, cells, node, far, subcircuit, low, corner.vdd)

    # every net probed and set at its starting level
    probes = {}
    for net in low:
        if net in CONSTANTS:
            continue
        for name in dict.fromkeys((node[net], far[net])):
            probes[name] = (low[net], high[net])
            nodesets.append(f".nodeset v({name})={level(low[net])}")

    text = template("path.sp").substitute(
        design=netlist.top, launch=path.launch, output=path.output, models=corner.models,
        netlists="\n".join(simulation_copy(cell_netlist) for cell_netlist, _ in cells.values()),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        side_sources="\n".join(f"v_{node[port]} {node[port]} 0 {level(value)}"
                               for port, value in state.items()) or "* none",
        launch_node=node[path.launch], instances="\n".join(instances), wires="\n".join(wires) or "* none",
        loads="\n".join(f"c_load_{node[port]} {far[port]} 0 {load_ff:g}f" for port in netlist.outputs
                        if load_ff > 0) or "* none",
        nodesets="\n".join(nodesets))
    return PathDeck(f"{netlist.top} {path.label}", text, node[path.launch], far[path.output], bool(high[path.output]),
                    {name: pair[0] for name, pair in probes.items()},
                    {name: pair[1] for name, pair in probes.items()},
                    slew_ps, wait, corner.vdd, thresholds, len(netlist.instances))


def unsettled(time, waves, at, targets, vdd):
    return [name for name, value in targets.items()
            if not measure.settled(time, waves[f"v({name})"], at, vdd * value, vdd)]


def run_deck(session, deck):
    """Path delay for a rising and then a falling launch edge, waiting longer while any net has not settled."""
    session.load_osdi(osdi_path())
    session.load_circuit(deck.text)
    probes = [f"v({name})" for name in deck.start]
    wait, timepoints = deck.wait, 0
    try:
        for _ in range(SETTLE_PASSES):
            rise = measure.ramp_points(measure.START, deck.slew_ps * PICO, deck.vdd, True, deck.thresholds)
            second = rise[1][0] + wait
            fall = measure.ramp_points(second, deck.slew_ps * PICO, deck.vdd, False, deck.thresholds)
            stop = fall[1][0] + wait
            corners = [(0.0, 0.0), *rise, *fall]
            session.command("alter @v_launch[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in corners) + " ]")
            waves = session.transient(STEP_PS * PICO, stop, probes)
            time = waves["time"]
            timepoints += int(time.size)
            wrong = unsettled(time, waves, 0.0, deck.start, deck.vdd)
            if wrong:
                raise SimulationError(f"{deck.label}: {', '.join(wrong[:3])} not at the rail of the starting state")
            if (unsettled(time, waves, second, deck.switched, deck.vdd)
                    or unsettled(time, waves, stop, deck.start, deck.vdd)):
                wait *= 2
                continue
            source, sink = waves[f"v({deck.launch})"], waves[f"v({deck.output})"]
            level_in, level_out = deck.thresholds.delay_input * deck.vdd, deck.thresholds.delay_output * deck.vdd
            delays = {}
            for edge, window, output_rises in (("rise", (0.0, second), deck.output_rises),
                                               ("fall", (second, stop), not deck.output_rises)):
                t_in = measure.crossing(time, source, level_in, edge == "rise", *window)
                t_out = measure.crossing(time, sink, level_out, output_rises, *window)
                delays[edge] = (t_out - t_in) / PICO
            return {"delays": delays, "timepoints": timepoints}
    finally:
        session.remove_circuit()
    raise SimulationError(f"{deck.label}: the netlist has not settled in {SETTLE_PASSES} passes")


def run_path_deck(deck):
    return run_deck(pool.session(), deck)


def simulate_checks(checks, workers, run_root, runner=run_path_deck, label="paths simulated"):
    """Run each check's deck in worker processes, largest first, into the check's simulated figures, or its error
    into its problems."""
    order = sorted(checks, key=lambda check: -check.deck.size)
    for position, ok, payload in pool.run_tasks([check.deck for check in order], workers, run_root,
                                                runner=runner, label=label, size=lambda deck: 1):
        if ok:
            order[position].simulated = payload
        else:
            order[position].problems.append(payload)


# a registered deck is checked just before the inputs first move, before each launching edge and at its end
REGISTER_CHECKS = ("loaded", "first", "second", "end")


@dataclass
class RegisterDeck:
    label: str
    text: str
    clock: str
    active: int
    output: str
    inputs: dict
    expected: dict
    launch_rises: bool
    output_rises: bool
    slew_ps: float
    wait: float
    vdd: float
    thresholds: object
    size: int


def render_registered_deck(label, netlist, cells, held, start, inputs, clock, active, expected, output, launch_rises,
                           corner, thresholds, slew_ps, load_ff, wait):
    """The whole netlist, registers included, with the clock as the launch source and the input ports that move as
    sources that the run sets; start holds every net's value and held every register's internal values at the
    beginning, and expected the values of every net at each of REGISTER_CHECKS."""
    node, far, subcircuit, wires = netlist_nodes(netlist)
    level = lambda value: level_text(value, corner.vdd)
    instances, nodesets = instance_lines(netlist, cells, node, far, subcircuit, start, corner.vdd, held)
    nodesets += [f".nodeset v({node[net]})={level(value)}" for net, value in start.items()
                 if value is not None and net not in CONSTANTS]
    sources = []
    for port, (first, second) in inputs.items():
        value = level(first)
        sources.append(f"v_{node[port]} {node[port]} 0 " + (f"pwl(0 {value} 1n {value})" if first != second
                                                            else value))
    text = template("path.sp").substitute(
        design=netlist.top, launch=clock, output=output, models=corner.models,
        netlists="\n".join(simulation_copy(cell_netlist) for cell_netlist, _ in cells.values()),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", side_sources="\n".join(sources) or "* none",
        launch_node=node[clock], instances="\n".join(instances), wires="\n".join(wires) or "* none",
        loads="\n".join(f"c_load_{node[port]} {far[port]} 0 {load_ff:g}f" for port in netlist.outputs),
        nodesets="\n".join(nodesets))
    changing = {node[port]: pair for port, pair in inputs.items() if pair[0] != pair[1]}
    checks = {name: {node[net]: value for net, value in values.items() if net != clock and net not in CONSTANTS}
              for name, values in expected.items()}
    first, second = expected["first"][output], expected["second"][output]
    if first == second:
        raise SimulationError(f"{label}: {output} does not move at the first launching edge")
    return RegisterDeck(label, text, node[clock], active, node[output], changing, checks, launch_rises, not first,
                        slew_ps, wait, corner.vdd, thresholds, len(netlist.instances))


def register_waves(deck, half):
    """Corners of the clock and of each moving input, and the start of each half period: the clock captures at the
    start and at two and four half periods, and the inputs move at one and three."""
    edges = [measure.START + index * half for index in range(6)]
    clock = [(0.0, 0.0 if deck.active else deck.vdd)]
    inputs = {name: [(0.0, pair[0] * deck.vdd)] for name, pair in deck.inputs.items()}
    for index, at in enumerate(edges[:5]):
        clock += measure.ramp_points(at, deck.slew_ps * PICO, deck.vdd, (index % 2 == 0) == bool(deck.active),
                                     deck.thresholds)
    for name, (first, second) in deck.inputs.items():
        for at, rising in ((edges[1], second > first), (edges[3], first > second)):
            inputs[name] += measure.ramp_points(at, deck.slew_ps * PICO, deck.vdd, rising, deck.thresholds)
    return clock, inputs, edges


def run_registered_deck(session, deck):
    """Data arrival at the capturing register from the launching clock edge, for the launching register's output
    moving one way at the first edge and back at the second, waiting longer while any net has not settled."""
    session.load_osdi(osdi_path())
    session.load_circuit(deck.text)
    probes = sorted({f"v({name})" for values in deck.expected.values() for name in values} | {f"v({deck.clock})"})
    wait, timepoints = deck.wait, 0
    try:
        for _ in range(SETTLE_PASSES):
            clock, inputs, edges = register_waves(deck, wait)
            for source, corners in {"v_launch": clock, **{f"v_{name}": wave for name, wave in inputs.items()}}.items():
                session.command(f"alter @{source}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in corners) + " ]")
            waves = session.transient(STEP_PS * PICO, edges[5], probes)
            time = waves["time"]
            timepoints += int(time.size)
            checks = zip(REGISTER_CHECKS, (edges[1], edges[2], edges[4], edges[5]))
            if any(unsettled(time, waves, at, deck.expected[name], deck.vdd) for name, at in checks):
                wait *= 2
                continue
            level = deck.thresholds.delay_input * deck.vdd
            level_out = deck.thresholds.delay_output * deck.vdd
            delays = {}
            for launch_rises, output_rises, window in ((deck.launch_rises, deck.output_rises, (edges[2], edges[3])),
                                                       (not deck.launch_rises, not deck.output_rises,
                                                        (edges[4], edges[5]))):
                t_clock = measure.crossing(time, waves[f"v({deck.clock})"], level, bool(deck.active), *window)
                t_data = measure.crossing(time, waves[f"v({deck.output})"], level_out, output_rises, *window)
                delays["rise" if launch_rises else "fall"] = float(t_data - t_clock) / PICO
            return {"delays": delays, "timepoints": timepoints}
    finally:
        session.remove_circuit()
    raise SimulationError(f"{deck.label}: the netlist has not settled in {SETTLE_PASSES} passes")


def run_registered_path_deck(deck):
    return run_registered_deck(pool.session(), deck)
