import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

from acsent import grid, liberty, measure, pool, power
from acsent.errors import AcsentError, SimulationError
from acsent.logic import HIGH, LOW
from acsent.measure import FEMTO, PICO
from acsent.netlist import simulation_copy, topology
from acsent.sequential import cell_stages, derive, settle, storage_arcs
from acsent.simulate import TOLERANCES, osdi_path, template

# a constraint or pulse width passes while the delay to the output stays within this share over its settled value
PUSHOUT = 0.10
# a shunt on every node, as the leakage decks have (power.SHUNT), keeps a node that every device leaves floating, as a
# scan flip-flop's multiplexer does, from a singular matrix
SHUNT = "rshunt=1e15"
# a run that stalls is run again from the start with half the step cap, this many times at most
STEP_RETRIES = 2
STALLED = re.compile(r"timestep too small|singular matrix", re.I)
# a latch's hold passes while its output stays within this share of the supply of its rail
GLITCH_SHARE = 0.10
RESOLUTION = 0.1 * PICO
# the first step of a bracket search, its reach either side of the first guess, and its count of runs; a search
# whose guess comes from the two or three points before it steps out from NEAR_STEP
BRACKET_STEP = 2 * PICO
NEAR_STEP = 0.5 * PICO
BRACKET_REACH = 1000 * PICO
BRACKET_RUNS = 12
# a run's events are this far apart past the settled edge's own time, and its step cap a fifth of the transition
EVENT_MARGIN = 20 * PICO
# a running clock's start: the stored bits captured by a clock cycle at the point's clock slew and the inputs then
# moved to the start, each edge this far past the end of the ramp before it, and the state this long after the last
# one starting the checked run
CYCLE_MARGIN = 200 * PICO
CYCLE_WAIT = 500 * PICO


@dataclass(frozen=True)
class Start:
    """A starting state: the clock's level, the data inputs' bits and the data bits last captured."""
    clock: int
    data: tuple
    stored: tuple

    @property
    def name(self):
        return f"clock {self.clock} data {''.join(map(str, self.data))} stored {''.join(map(str, self.stored))}"


@dataclass
class ClockedDeck:
    cell: str
    start: Start
    text: str
    vdd: float
    inputs: tuple
    outputs: tuple
    levels: dict
    initial: dict
    drive_fins: int
    label: str = None

    @property
    def described(self):
        return self.label or self.start.name


@dataclass
class ClockedCell:
    """A flip-flop or latch ready to simulate: its storage, stages, simulation copy and grids."""
    cell: str
    storage: object
    network: object
    text: str
    ports: list
    corner: object
    thresholds: object
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    data_slews: list = field(default_factory=list)
    clock_slews: list = field(default_factory=list)
    pulse_slews: list = field(default_factory=list)
    decks: dict = field(default_factory=dict)

    @property
    def clock(self):
        return self.storage.clock

    @property
    def active(self):
        return self.storage.active

    def inactive_controls(self):
        return {pin: 1 - level for pin, level in self.storage.controls}

    def assignment(self, clock, bits):
        return {**self.inactive_controls(), self.clock: clock, **dict(zip(self.storage.data, bits))}

    def captured(self, bits, output):
        return self.storage.captured[tuple(bits)][output]

    def deck(self, start):
        if start not in self.decks:
            self.decks[start] = render_deck(self, start)
        return self.decks[start]


def prepare(netlist, corner, thresholds):
    storage = derive(netlist)
    if storage.kind not in ("ff", "latch"):
        raise AcsentError(f"{storage.cell}: a {storage.kind} is not characterised")
    network, _ = cell_stages(topology(netlist))
    return ClockedCell(storage.cell, storage, network, simulation_copy(netlist), netlist.ports, corner, thresholds)


def starting_values(cell, start):
    """Net values at switch level after the stored bits are captured and the inputs then move to the start. Each
    input moves on its own step, since switch level has no delay to order a clock and data that move together."""
    active = cell.active
    sequence = [cell.assignment(1 - active, start.stored), cell.assignment(active, start.stored),
                cell.assignment(1 - active, start.stored), cell.assignment(start.clock, start.stored),
                cell.assignment(start.clock, start.data)]
    values = {}
    for assignment in sequence:
        values = settle(cell.network, values, assignment)
    unknown = [o for o in cell.storage.outputs if values.get(o) not in (LOW, HIGH)]
    if unknown:
        raise AcsentError(f"{cell.cell}: {', '.join(unknown)} unknown at switch level from {start.name}")
    return values


def render_deck(cell, start, state=None, label=None):
    """The deck of a start. Without state, the stage outputs that switch level knows hold their values through the
    operating point; with state, every node of the cell holds its voltage there (state maps a node, as the deck names
    it, to volts)."""
    corner = cell.corner
    if not os.path.exists(corner.models):
        raise AcsentError(f"{corner.models}: model file not found")
    values = starting_values(cell, start)
    levels = cell.assignment(start.clock, start.data)
    level = lambda bit: f"{corner.vdd:g}" if bit else "0"
    inputs = tuple(p for p in cell.storage.inputs)
    sources = [f"v_{pin.lower()} {pin} 0 pwl(0 {level(levels[pin])} 1n {level(levels[pin])})" for pin in inputs]
    # initial conditions hold the stored state through the operating point: a nodeset is only a first guess, which
    # ngspice's gmin stepping drops, and the scan flip-flops' loops then settled at the value their data set
    conditions = []
    for stage in cell.network.stages:
        for net in stage.outputs:
            if net in inputs or values.get(net) not in (LOW, HIGH):
                continue
            conditions.append(f".ic v({node_name(cell, net)})={level(values[net] == HIGH)}")
    if state is not None:
        conditions = [f".ic v({node})={volts:.6g}" for node, volts in sorted(state.items())]
    outputs = tuple(cell.storage.outputs)
    text = template("clocked.sp").substitute(
        cell=cell.cell, start=label or start.name, models=corner.models, netlist=cell.text, temp=f"{corner.temp:g}",
        options=f"{TOLERANCES} {SHUNT}", vdd=f"{corner.vdd:g}", input_sources="\n".join(sources),
        ports=" ".join(cell.ports),
        loads="\n".join(f"{load_name(o)} {o} 0 1f" for o in outputs), charges="\n".join(charge_lines(inputs)),
        conditions="\n".join(conditions))
    initial = {o: corner.vdd if values[o] == HIGH else 0.0 for o in outputs}
    fins = min(d.fins for stage in cell.network.stages for o in outputs if o in stage.outputs
               for d in stage.pull_down + stage.pull_up)
    return ClockedDeck(cell.cell, start, text, corner.vdd, inputs, outputs, levels, initial, fins, label)


def node_name(cell, net):
    return net if net in cell.ports else f"xdut.{net}"


def cell_nodes(cell):
    """Every net of the cell's stages that no input source drives, as the deck names it."""
    return sorted({node_name(cell, net) for stage in cell.network.stages for net in stage.nets
                   if net not in cell.storage.inputs})


def capture_cycle(cell, start, slew):
    """A running clock's way to a start: the start whose clock is inactive and whose data are the stored bits, the
    edges from it, each of the slew, that capture the stored bits, bring the clock to the start's level and then
    move each data pin that differs, as starting_values orders them, and the time at which the state is taken."""
    share = cell.thresholds.delay_input
    moves = [(cell.clock, slew), (cell.clock, slew)]
    if start.clock == cell.active:
        moves.append((cell.clock, slew))
    moves += [(pin, slew) for pin, stored, bit in zip(cell.storage.data, start.stored, start.data) if stored != bit]
    edges, free = {}, measure.START
    for pin, slew in moves:
        length = ramp_length(slew, cell.thresholds)
        at = free + share * length
        edges.setdefault(pin, []).append((at, slew))
        free = at + (1 - share) * length + CYCLE_MARGIN
    return Start(1 - cell.active, start.stored, start.stored), edges, free - CYCLE_MARGIN + CYCLE_WAIT


def running_deck(cell, start, clock_slew, load):
    """The deck of a start as a running clock leaves it: every node of the cell at its voltage CYCLE_WAIT after the
    capture cycle, whose edges take the clock's slew. A node between two devices that are both off keeps the charge
    of that cycle, where an operating point leaves it at its leakage equilibrium, as a clock stopped for long does."""
    before, edges, stop = capture_cycle(cell, start, clock_slew)
    key = ("running", start, tuple(sorted((pin, tuple(moves)) for pin, moves in edges.items())), load)
    if key in cell.decks:
        return cell.decks[key]
    bench = worker_bench(cell.deck(before), cell.thresholds)
    nodes = cell_nodes(cell)
    guess = measure.transition_estimate(clock_slew, load, bench.deck.drive_fins)
    waves = bench.run(edges, load, stop, guess / measure.STEPS_PER_TRANSITION,
                      [f"v({node.lower()})" for node in nodes])
    state = {node: float(waves[f"v({node.lower()})"][-1]) for node in nodes}
    label = f"{start.name} after a capture cycle at {clock_slew / PICO:g} ps"
    deck = render_deck(cell, start, state, label)
    for output in deck.outputs:
        if abs(state[output] - deck.initial[output]) > measure.SETTLE_SHARE * deck.vdd:
            raise SimulationError(f"{cell.cell} to {label}: {output} at {state[output]:.3f} V, not the "
                                  f"{deck.initial[output]:g} V rail")
    cell.decks[key] = deck
    return deck


def charge_lines(inputs):
    lines = []
    for pin in inputs:
        name = pin.lower()
        lines += [f"f_{name} 0 q_{name} v_{name} -1", f"c_{name} q_{name} 0 1f", f"r_{name} q_{name} 0 1e12"]
    return lines


def load_name(output):
    return f"c_load_{output.lower()}"


def ramp_length(slew, thresholds):
    points = measure.ramp_points(0.0, slew, 1.0, True, thresholds)
    return points[1][0] - points[0][0]


def waveform(start_level, edges, vdd, thresholds):
    """PWL corners of an input that starts at start_level and moves at each (time of its delay-threshold crossing,
    slew), alternately away and back. A pulse shorter than its ramp is a triangle whose two crossings keep their
    times."""
    level = vdd if start_level else 0.0
    points = [(0.0, level)]
    share = thresholds.delay_input
    index = 0
    while index < len(edges):
        at, slew = edges[index]
        length = ramp_length(slew, thresholds)
        begin = at - share * length
        target = vdd - level
        if begin <= points[-1][0]:
            raise AcsentError(f"edge at {at:.4e} s starts before the previous one ends")
        following = edges[index + 1] if index + 1 < len(edges) else None
        if following and following[0] <= at:
            raise AcsentError(f"edge at {following[0]:.4e} s does not come after the one at {at:.4e} s")
        if following and following[0] - at < length * (1 + 1e-6):
            if abs(following[1] - slew) > 1e-18:
                raise AcsentError("a pulse shorter than its ramp needs the same slew at both edges")
            # a triangle: its peak share of the swing keeps both crossings at their times
            peak = min((((following[0] - at) / length) + 1) / 2, 1.0)
            top = level + (target - level) * peak
            points += [(begin, level), (begin + peak * length, top), (begin + 2 * peak * length, level)]
            index += 2
            continue
        points += [(begin, level), (begin + length, target)]
        level = target
        index += 1
    return points


def pwl_text(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


class ClockedBench:
    """Runs of one starting state's deck in a session."""

    def __init__(self, session, deck, thresholds):
        self.session = session
        self.deck = deck
        self.thresholds = thresholds
        session.load_osdi(osdi_path())
        session.load_circuit(deck.text)

    def run(self, edges, load, stop, step, extra=()):
        """Waves of one run. edges maps an input to its (time, slew) edges; the others stay at their start. extra
        names further vectors to keep."""
        session, deck = self.session, self.deck
        for output in deck.outputs:
            session.command(f"alter {load_name(output)} {load:.6e}")
        for pin in deck.inputs:
            points = waveform(deck.levels[pin], edges.get(pin, []), deck.vdd, self.thresholds)
            if len(points) == 1:
                points.append((1e-9, points[0][1]))
            session.command(f"alter @v_{pin.lower()}[pwl] = {pwl_text(points)}")
        probes = [f"v({p.lower()})" for p in (*edges, *deck.outputs)] + [f"v(q_{p.lower()})" for p in edges]
        probes += ["v(q_supply)", *extra]
        for attempt in range(STEP_RETRIES + 1):
            try:
                # every node that the deck holds by .ic stays held through gmin and source stepping, and each output
                # is checked at its rail below
                waves = session.transient(step, stop, sorted(set(probes)), homotopy=True)
                break
            except SimulationError as error:
                # BSIM-CMG through OSDI sometimes stalls or meets a singular matrix at one step size, as
                # simulate.ArcBench finds; a finer cap is a fresh, full run
                if attempt == STEP_RETRIES or not STALLED.search(str(error)):
                    raise
                step /= 2
        for output in deck.outputs:
            value = deck.initial[output]
            if not measure.settled(waves["time"], waves[f"v({output.lower()})"], 0.0, value, deck.vdd):
                raise SimulationError(f"{deck.cell} from {deck.described}: {output} starts at "
                                      f"{waves[f'v({output.lower()})'][0]:.3f} V, not the {value:g} V rail")
        return waves


@dataclass
class Response:
    """An output's answer to the edge that launches it: its delay, transition and whether it settled at the target
    with no return across the delay threshold."""
    delay: float
    transition: float
    settled: bool


def response(time, wave, launch, rising, stop, vdd, thresholds):
    """The output's first crossing of the delay threshold toward its target after launch, or None where it never
    reaches it."""
    level = thresholds.delay_output * vdd
    far = (thresholds.slew_upper if rising else thresholds.slew_lower) * vdd
    near = (thresholds.slew_lower if rising else thresholds.slew_upper) * vdd
    try:
        crossed = measure.crossing(time, wave, level, rising, launch, stop)
        end = measure.crossing(time, wave, far, rising, crossed, stop)
    except SimulationError:
        return None
    begin = measure.crossing(time, wave, near, rising, launch, end, last=True)
    back = True
    try:
        measure.crossing(time, wave, level, not rising, end, stop)
    except SimulationError:
        back = False
    target = vdd if rising else 0.0
    settled = measure.settled(time, wave, stop, target, vdd) and not back
    return Response(crossed - launch, (end - begin) / thresholds.slew_derate, settled)


def largest_departure(time, wave, after, value, vdd):
    inside = np.asarray(time) >= after
    if not np.any(inside):
        raise SimulationError("no timepoint after the edge")
    return float(np.max(np.abs(np.asarray(wave)[inside] - value))) / vdd


@dataclass
class Trial:
    """One run of a search: passed, and margin, the pushout over the criterion (or the glitch over its share), which
    is None where the output never reached its target."""
    offset: float
    passed: bool
    margin: object


def judge(found, reference, criterion=PUSHOUT):
    """A trial's verdict from the output's response and its settled delay."""
    if found is None or not found.settled:
        margin = None if found is None else found.delay / reference - 1 - criterion
        return False, margin
    margin = found.delay / reference - 1 - criterion
    return margin <= 0, margin


def search(trial, guess, low=-BRACKET_REACH, high=BRACKET_REACH, resolution=RESOLUTION, what="search",
           first_step=BRACKET_STEP, known=None):
    """The least offset that passes, to resolution, where trial(offset) -> Trial and larger offsets pass. The search
    starts at guess, steps out to a bracket and then narrows it by false position on the margins where both ends
    have one (Illinois), by halving otherwise. A known Trial, already run by the caller, is taken as it is and not
    counted. Returns (offset, runs)."""
    runs = 0
    trials = {} if known is None else {known.offset: known}

    def at(offset):
        nonlocal runs
        if offset not in trials:
            runs += 1
            trials[offset] = trial(offset)
        return trials[offset]

    first = at(guess)
    step = first_step
    passing, failing = (first, None) if first.passed else (None, first)
    while passing is None or failing is None:
        if runs >= BRACKET_RUNS:
            raise SimulationError(f"{what}: no pass and fail within {BRACKET_RUNS} runs from {guess / PICO:.2f} ps")
        offset = min(max((passing.offset - step) if failing is None else (failing.offset + step), low), high)
        if offset in trials:
            raise SimulationError(f"{what}: the bracket from {low / PICO:.1f} to {high / PICO:.1f} ps holds no "
                                  "change from fail to pass")
        found = at(offset)
        if found.passed and (passing is None or offset < passing.offset):
            passing = found
        if not found.passed and (failing is None or offset > failing.offset):
            failing = found
        step *= 2
    width = passing.offset - failing.offset
    limit = runs + 2 * max(0, math.ceil(math.log2(width / resolution))) + 2
    high_margin, low_margin = passing.margin, failing.margin
    kept, halve = None, False
    while passing.offset - failing.offset > resolution:
        if runs >= limit:
            raise SimulationError(f"{what}: not resolved to {resolution / PICO:.2f} ps in {runs} runs")
        low_end, high_end = failing.offset, passing.offset
        span = high_end - low_end
        offset = (low_end + high_end) / 2
        if not halve and low_margin is not None and high_margin is not None and low_margin > high_margin:
            offset = low_end + low_margin * span / (low_margin - high_margin)
            offset = min(max(offset, low_end + 0.05 * span), high_end - 0.05 * span)
        found = at(offset)
        if found.passed:
            passing, high_margin = found, found.margin
            # Illinois: an end kept twice has its margin halved
            if kept == "fail" and low_margin is not None:
                low_margin /= 2
            kept = "fail"
        else:
            failing, low_margin = found, found.margin
            if kept == "pass" and high_margin is not None:
                high_margin /= 2
            kept = "pass"
        # a step that did not halve the bracket is followed by a halving; a tie within rounding counts as halved
        halve = passing.offset - failing.offset > span / 2 * (1 + 1e-9)
    return passing.offset, runs


@dataclass(frozen=True)
class Check:
    """A constraint to search: kind setup, hold or pulse; pin the constrained input (the clock for a pulse); rising
    the data edge (for a pulse, a pulse to the high level); side the data bits that the group holds, the
    constrained pin's own bit included as its starting level for setup and hold."""
    kind: str
    pin: str
    rising: bool
    side: tuple


@dataclass
class Plan:
    start: Start
    edges: dict
    launch: float
    output: str
    target: float
    glitch: bool = False


def other_bits(cell, bits):
    """Data bits whose capture gives every output the other value of bits, or failing that any output."""
    first = cell.storage.outputs[0]
    flipped = tuple(1 - b for b in bits)
    if cell.captured(flipped, first) != cell.captured(bits, first):
        return flipped
    for other in cell.storage.captured:
        if cell.captured(other, first) != cell.captured(bits, first):
            return other
    raise AcsentError(f"{cell.cell}: no data state stores the other value of {first}")


def changed_output(cell, before, after):
    for output in cell.storage.outputs:
        if cell.captured(before, output) != cell.captured(after, output):
            return output
    raise AcsentError(f"{cell.cell}: data {before} and {after} store the same outputs")


def with_bit(cell, side, pin, bit):
    position = cell.storage.data.index(pin)
    return tuple(bit if index == position else b for index, b in enumerate(side))


def plan(cell, check, data_slew, clock_slew, offset):
    """The starting state, edges and launch of one run of a check at an offset, before the shift that puts its
    first edge at the start of the run."""
    storage, vdd = cell.storage, cell.corner.vdd
    active, inactive = cell.active, 1 - cell.active
    level = lambda bits, output: vdd if cell.captured(bits, output) == HIGH else 0.0
    if check.kind == "pulse":
        data = check.side
        stored = other_bits(cell, data)
        output = changed_output(cell, stored, data)
        # a pulse to the active level launches the output on its first edge, one to the other level on its last
        enabling = (1 if check.rising else 0) == active
        start = Start(inactive if enabling else active, data, stored)
        edges = {cell.clock: [(0.0, clock_slew), (offset, clock_slew)]}
        return Plan(start, edges, 0.0 if enabling else offset, output, level(data, output))
    before = with_bit(cell, check.side, check.pin, 0 if check.rising else 1)
    after = with_bit(cell, check.side, check.pin, 1 if check.rising else 0)
    output = changed_output(cell, before, after)
    clock_edge = [(0.0, clock_slew)]
    if check.kind == "setup":
        data_edge = [(-offset, data_slew)]
        if storage.kind == "ff":
            start = Start(inactive, before, before)
            return Plan(start, {cell.clock: clock_edge, check.pin: data_edge}, 0.0, output, level(after, output))
        start = Start(active, before, before)
        return Plan(start, {cell.clock: clock_edge, check.pin: data_edge}, -offset, output, level(after, output))
    data_edge = [(offset, data_slew)]
    if storage.kind == "ff":
        start = Start(inactive, before, after)
        return Plan(start, {cell.clock: clock_edge, check.pin: data_edge}, 0.0, output, level(before, output))
    start = Start(active, before, before)
    return Plan(start, {cell.clock: clock_edge, check.pin: data_edge}, 0.0, output, level(before, output), True)


def shifted(found, thresholds):
    """The plan with its first ramp starting at measure.START; returns it and the time of its last edge."""
    earliest = min(at - thresholds.delay_input * ramp_length(slew, thresholds)
                   for edges in found.edges.values() for at, slew in edges)
    shift = measure.START - earliest
    edges = {pin: [(at + shift, slew) for at, slew in edges] for pin, edges in found.edges.items()}
    last = max(at + (1 - thresholds.delay_input) * ramp_length(slew, thresholds)
               for edges in edges.values() for at, slew in edges)
    return Plan(found.start, edges, found.launch + shift, found.output, found.target, found.glitch), last


def clock_start(cell, check):
    return plan(cell, check, 1 * PICO, 1 * PICO, BRACKET_REACH).start


def trial_run(bench, found, load, step, wait):
    """Run one plan; returns its Response, or for a glitch plan the output's largest departure from its rail."""
    vdd, thresholds = bench.deck.vdd, bench.thresholds
    placed, last = shifted(found, thresholds)
    stop = last + wait
    waves = bench.run(placed.edges, load, stop, step)
    time, wave = waves["time"], waves[f"v({placed.output.lower()})"]
    if placed.glitch:
        return largest_departure(time, wave, 0.0, placed.target, vdd)
    rising = placed.target > vdd / 2
    return response(time, wave, placed.launch, rising, stop, vdd, thresholds)


def reference_run(bench, cell, check, data_slew, clock_slew, load):
    """The settled run of a check (its offset settled_offset), repeated with a finer step or longer wait until the
    output's edge is resolved and settled. Returns (Response, step, wait), or for a latch's hold the output's largest
    departure from its rail in place of the Response."""
    guess = measure.transition_estimate(max(clock_slew, data_slew) * PICO, load, bench.deck.drive_fins)
    step = guess / measure.STEPS_PER_TRANSITION
    wait = 8 * guess + EVENT_MARGIN + ramp_length(max(clock_slew, data_slew) * PICO, bench.thresholds)
    settled_plan = plan(cell, check, data_slew * PICO, clock_slew * PICO, settled_offset(check, data_slew,
                                                                                          clock_slew, bench))
    for _ in range(measure.PASS_LIMIT):
        found = trial_run(bench, settled_plan, load, step, wait)
        if settled_plan.glitch:
            return found, step, wait
        if found is None or not found.settled:
            wait *= 2
            continue
        if step > found.transition / measure.ACCEPTED_STEPS:
            step = found.transition / measure.STEPS_PER_TRANSITION
            continue
        return found, step, wait + found.delay
    raise SimulationError(f"{cell.cell} {check.kind} {check.pin} from {bench.deck.described} at {data_slew:g} ps "
                          f"data, {clock_slew:g} ps clock: the settled run never settles")


def settled_offset(check, data_slew, clock_slew, bench):
    """An offset far enough that the other edge has settled: both ramps and a margin past them."""
    return (ramp_length(data_slew * PICO, bench.thresholds) + ramp_length(clock_slew * PICO, bench.thresholds)
            + 200 * PICO)


def check_trial(bench, cell, check, data_slew, clock_slew, load, reference, step, wait):
    def trial(offset):
        if check.kind == "pulse" and offset <= 0:
            return Trial(offset, False, None)
        found = trial_run(bench, plan(cell, check, data_slew * PICO, clock_slew * PICO, offset), load, step, wait)
        if isinstance(found, float):
            margin = found - GLITCH_SHARE
            return Trial(offset, margin <= 0 and found < 1, margin)
        passed, margin = judge(found, reference.delay)
        return Trial(offset, passed, margin)
    return trial


def failed(deck, error):
    """The error of a failed run with its deck written where the engineer can run it again by hand, in the worker's
    own run folder."""
    path = pool.failed_deck(os.getcwd(), deck, deck.cell)
    store = pool.worker_store()
    if store.get("clocked") is not None:
        store["clocked"] = None
        store["session"].remove_circuit()
    return SimulationError(f"{error} (deck {path})")


def extrapolated(history, axis):
    """The next value along an axis from the last three, two or one before it, as a polynomial in the logarithm of
    the axis."""
    known = history[-3:]
    xs = [math.log(x) for x, _ in known]
    target = math.log(axis)
    total = 0.0
    for index, (x, (_, value)) in enumerate(zip(xs, known)):
        weight = 1.0
        for other_index, other in enumerate(xs):
            if other_index != index:
                weight *= (target - other) / (x - other)
        total += weight * value
    return total


def worker_bench(deck, thresholds):
    store = pool.worker_store()
    held = store.get("clocked")
    if held is None or held.deck.text != deck.text:
        if held is not None:
            store["session"].remove_circuit()
            store["clocked"] = None
        store["clocked"] = ClockedBench(store["session"], deck, thresholds)
    return store["clocked"]


# the starts of a point: a running clock's and a stopped clock's
STARTS = ("running", "stopped")


def start_deck(cell, start, kind, clock_slew, load):
    """The deck of a point from a running clock's start (running_deck, at the point's clock slew in ps) or from a
    stopped clock's."""
    return running_deck(cell, start, clock_slew * PICO, load) if kind == "running" else cell.deck(start)


def run_search_task(task):
    """Searches of one check along one axis, each point judged from a running clock's start (running_deck) and a
    stopped clock's. One start is searched, starting from the points before it, extrapolated in the logarithm of the
    slew; the other is run at that answer and searched up from it where it fails there, so that the value is the
    larger of the two least passing offsets, and a start's own figure is None where it passes at the other's. The
    first point searches the running clock's start first, and each later point the start that gave the value before
    it. A flip-flop's settled run, which the data slew does not move, serves every point of a deck."""
    cell, check, points, load, guess, first_step = task
    start = clock_start(cell, check)
    shared = cell.storage.kind == "ff" or check.kind == "pulse"
    low = 0.0 if check.kind == "pulse" else -BRACKET_REACH
    deck = cell.deck(start)
    settled = {}

    def trial_of(found, data_slew, clock_slew):
        bench = worker_bench(found, cell.thresholds)
        key = (found.text, clock_slew if shared else (data_slew, clock_slew))
        fresh = key not in settled
        if fresh:
            settled[key] = reference_run(bench, cell, check, data_slew, clock_slew, load)
        reference, step, wait = settled[key]
        what = f"{cell.cell} {check.kind} {check.pin} {'rise' if check.rising else 'fall'} at {data_slew:g} ps " \
               f"data, {clock_slew:g} ps clock, deck from {found.described}"
        return check_trial(bench, cell, check, data_slew, clock_slew, load, reference, step, wait), reference, \
            what, int(fresh)

    try:
        found, history, first = [], [], STARTS[0]
        for data_slew, clock_slew in points:
            axis = clock_slew if check.kind == "pulse" else data_slew
            second = STARTS[1] if first == STARTS[0] else STARTS[0]
            references = {}
            deck = start_deck(cell, start, first, clock_slew, load)
            trial, references[first], what, runs = trial_of(deck, data_slew, clock_slew)
            begin = extrapolated(history, axis) if history else guess
            searched = {second: None}
            searched[first], count = search(trial, begin, low=low, what=what,
                                            first_step=NEAR_STEP if len(history) > 1 else first_step)
            runs += count
            deck = start_deck(cell, start, second, clock_slew, load)
            trial, references[second], what, fresh = trial_of(deck, data_slew, clock_slew)
            runs += fresh + 1
            at_answer = trial(searched[first])
            if not at_answer.passed:
                searched[second], count = search(trial, searched[first], low=low, what=what, first_step=NEAR_STEP,
                                                 known=at_answer)
                runs += count
                first = second
            value = max(v for v in searched.values() if v is not None)
            history.append((axis, value))
            found.append({"data_slew": data_slew, "clock_slew": clock_slew, "value_ps": value / PICO,
                          **{f"{kind}_ps": None if searched[kind] is None else searched[kind] / PICO
                             for kind in STARTS},
                          "runs": runs,
                          **{f"{kind}_reference_ps": None if isinstance(references[kind], float)
                             else references[kind].delay / PICO for kind in STARTS}})
        return found
    except SimulationError as error:
        # a failed run can leave the circuit half altered, so the next task loads its deck afresh
        raise failed(deck, error) from error


def capture_pairs(cell):
    """Pairs of data states that store different values of the first output, each data state in one at least, its
    partner the state of the other value that differs from it in the most pins, so that every data pin moves in some
    run. Each table run captures the first of a pair, the one that stores the high value, then the second."""
    first = cell.storage.outputs[0]
    states = sorted(cell.storage.captured)
    if len({cell.captured(bits, first) for bits in states}) < 2:
        raise AcsentError(f"{cell.cell}: {first} stores one value only")
    pairs = []
    for bits in states:
        others = [other for other in states if cell.captured(other, first) != cell.captured(bits, first)]
        partner = max(others, key=lambda other: (sum(a != b for a, b in zip(bits, other)), [-b for b in other]))
        pair = (bits, partner) if cell.captured(bits, first) == HIGH else (partner, bits)
        if pair not in pairs:
            pairs.append(pair)
    return pairs


# the clock's edges of a table run and what each one does: capture the first state, close, open again on the same
# data, close; the data move to the second state; capture it, close; the data move back
TABLE_EVENTS = ("capture", "close", "again", "close", "data", "capture", "close", "data")


def table_plan(cell, pair, slew, wait):
    first, second = pair
    active = cell.active
    clock_edges, data_edges = [], []
    for index, event in enumerate(TABLE_EVENTS):
        at = (index + 1) * wait
        (data_edges if event == "data" else clock_edges).append((at, slew))
    edges = {cell.clock: clock_edges}
    for pin, a, b in zip(cell.storage.data, first, second):
        if a != b:
            edges[pin] = list(data_edges)
    return Start(1 - active, first, second), edges


def table_run(bench, cell, pair, slew, load, step, wait):
    """Figures of one table run, or None where an output has not settled before the next edge."""
    vdd, thresholds = bench.deck.vdd, bench.thresholds
    _, edges = table_plan(cell, pair, slew, wait)
    length = ramp_length(slew, thresholds)
    times = [(index + 1) * wait for index in range(len(TABLE_EVENTS))]
    stop = times[-1] + wait
    waves = bench.run(edges, load, stop, step)
    time = waves["time"]
    bounds = [t - thresholds.delay_input * length for t in times] + [stop]
    first, second = pair
    figures = {"outputs": {}, "timepoints": int(time.size)}
    for output in cell.storage.outputs:
        wave = waves[f"v({output.lower()})"]
        levels = {bits: vdd if cell.captured(bits, output) == HIGH else 0.0 for bits in pair}
        expected = []
        for index, event in enumerate(TABLE_EVENTS):
            expected.append(levels[first] if index < 5 else levels[second])
        for index, level in enumerate(expected):
            if not measure.settled(time, wave, bounds[index + 1], level, vdd):
                return None
        if levels[first] == levels[second]:
            continue
        found = {}
        for index in (0, 5):
            rising = expected[index] > vdd / 2
            edge = response(time, wave, times[index], rising, bounds[index + 1], vdd, thresholds)
            if edge is None or not edge.settled:
                return None
            found[rising] = (edge, index)
        figures["outputs"][output] = {
            "cell_rise": found[True][0].delay / PICO, "cell_fall": found[False][0].delay / PICO,
            "rise_transition": found[True][0].transition / PICO, "fall_transition": found[False][0].transition / PICO,
            "edges": {True: found[True][1], False: found[False][1]}}
    energies = window_energies(waves, bounds, load, cell, vdd)
    for output, values in figures["outputs"].items():
        edges_at = values.pop("edges")
        values["rise_power"] = energies[edges_at[True]] / len(figures["outputs"])
        values["fall_power"] = energies[edges_at[False]] / len(figures["outputs"])
    clock_rises = [bounds[index] for index in (0, 2, 5)]
    clock_falls = [bounds[index] for index in (1, 3, 6)]
    figures["pins"] = {cell.clock: pin_charges(waves, cell.clock, clock_rises, clock_falls, length, vdd, cell)}
    for pin in edges:
        if pin != cell.clock:
            starts_high = bench.deck.levels[pin] == 1
            rises, falls = ([bounds[7]], [bounds[4]]) if starts_high else ([bounds[4]], [bounds[7]])
            figures["pins"][pin] = pin_charges(waves, pin, rises, falls, length, vdd, cell)
            figures["pins"][pin]["rise_power"] = energies[7 if starts_high else 4]
            figures["pins"][pin]["fall_power"] = energies[4 if starts_high else 7]
    figures["pins"][cell.clock]["rise_power"] = energies[2]
    figures["pins"][cell.clock]["fall_power"] = float(np.mean([energies[index] for index in (1, 3, 6)]))
    figures["step_ps"] = step / PICO
    figures["wait_ps"] = wait / PICO
    return figures


def pin_charges(waves, pin, rises, falls, length, vdd, cell):
    """Largest charge over swing of the pin's rising and falling ramps, in fF."""
    time, charge = waves["time"], waves[f"v(q_{pin.lower()})"] * FEMTO
    drawn = lambda begin: abs(float(np.interp(begin + length, time, charge) - np.interp(begin, time, charge)))
    return {"rise_capacitance": max(drawn(b) for b in rises) / vdd / FEMTO,
            "fall_capacitance": max(drawn(b) for b in falls) / vdd / FEMTO}


def window_energies(waves, bounds, load, cell, vdd):
    """Internal energy of each window of a table run in fJ, with the charge put on rising outputs' loads taken out,
    as simulate.ArcBench does."""
    time, integrator = waves["time"], waves["v(q_supply)"]
    leakage = measure.SUPPLY_FARADS * float(integrator[0]) / measure.SUPPLY_SECONDS
    energies = []
    for window in zip(bounds, bounds[1:]):
        charged = 0.0
        for output in cell.storage.outputs:
            gained = measure.load_charge(time, waves[f"v({output.lower()})"], window, load)
            charged += max(gained, 0.0)
        energies.append(measure.internal_energy(time, integrator, leakage, window, vdd, charged) / FEMTO)
    return energies


def converged(run, slew, load, drive_fins, thresholds, what):
    """The figures of run(step, wait), which returns them with their shortest output transition or None where an
    output has not settled: repeated with a longer wait where it has not, and with a finer step where the step cap
    was over the shortest transition over ACCEPTED_STEPS."""
    guess = measure.transition_estimate(slew * PICO, load * FEMTO, drive_fins)
    step = guess / measure.STEPS_PER_TRANSITION
    wait = 8 * guess + EVENT_MARGIN + ramp_length(slew * PICO, thresholds) + 60 * PICO
    for _ in range(measure.PASS_LIMIT):
        found = run(step, wait)
        if found is None:
            wait *= 2
            continue
        figures, transition = found
        if step > transition / measure.ACCEPTED_STEPS:
            step = transition / measure.STEPS_PER_TRANSITION
            continue
        return figures
    raise SimulationError(f"{what} at {slew:g} ps, {load:g} fF: no settled, step-converged run in "
                          f"{measure.PASS_LIMIT} passes")


def run_table_task(task):
    """Table runs of one capture pair at each (slew, load)."""
    cell, pair, points = task
    deck = cell.deck(table_plan(cell, pair, 1 * PICO, 1 * PICO)[0])

    def run(step, wait):
        figures = table_run(bench, cell, pair, slew * PICO, load * FEMTO, step, wait)
        if figures is None:
            return None
        transitions = [v[name] for v in figures["outputs"].values() for name in ("rise_transition", "fall_transition")]
        return figures, min(transitions) * PICO

    try:
        bench = worker_bench(deck, cell.thresholds)
        found = []
        for slew, load in points:
            figures = converged(run, slew, load, deck.drive_fins, cell.thresholds,
                                f"{cell.cell} clock to output from {deck.described}")
            found.append(((slew, load), figures))
        return found
    except SimulationError as error:
        raise failed(deck, error) from error


def transparent_plan(cell, pin, side, slew, wait):
    """A latch held open: the data pin moves from the low to the high bit and back, at side on the other data."""
    low, high = with_bit(cell, side, pin, 0), with_bit(cell, side, pin, 1)
    return Start(cell.active, low, low), {pin: [(wait, slew), (2 * wait, slew)]}, (low, high)


def run_transparent_task(task):
    """Data to output runs of an open latch at each (slew, load)."""
    cell, pin, side, points = task
    start, _, (low, high) = transparent_plan(cell, pin, side, 1 * PICO, 1 * PICO)
    deck = cell.deck(start)
    output = changed_output(cell, low, high)
    vdd = cell.corner.vdd
    levels = [vdd if cell.captured(bits, output) == HIGH else 0.0 for bits in (low, high)]
    length = lambda: ramp_length(slew * PICO, cell.thresholds)

    def run(step, wait):
        _, edges, _ = transparent_plan(cell, pin, side, slew * PICO, wait)
        stop = 3 * wait
        waves = bench.run(edges, load * FEMTO, stop, step)
        time, wave = waves["time"], waves[f"v({output.lower()})"]
        found = [response(time, wave, launch, level > vdd / 2, end - cell.thresholds.delay_input * length(), vdd,
                          cell.thresholds)
                 for launch, end, level in ((wait, 2 * wait, levels[1]), (2 * wait, stop, levels[0]))]
        if any(e is None or not e.settled for e in found):
            return None
        by_edge = {level > vdd / 2: edge for level, edge in zip((levels[1], levels[0]), found)}
        figures = {"cell_rise": by_edge[True].delay / PICO, "cell_fall": by_edge[False].delay / PICO,
                   "rise_transition": by_edge[True].transition / PICO,
                   "fall_transition": by_edge[False].transition / PICO}
        return figures, min(e.transition for e in found)

    try:
        bench = worker_bench(deck, cell.thresholds)
        found = []
        for slew, load in points:
            found.append(((slew, load), converged(run, slew, load, deck.drive_fins, cell.thresholds,
                                                   f"{cell.cell} {pin} to {output} open")))
        return found
    except SimulationError as error:
        raise failed(deck, error) from error


def run_leakage_task(task):
    """VDD's current in a starting state at the end of a transient from the deck's initial conditions, with the
    outputs checked at their rails. The transient holds the stored state where an operating point from nodesets,
    even at every node's voltage, can fall into the other state of a scan flip-flop's loops."""
    cell, start = task
    deck = cell.deck(start)
    session = pool.worker_store()["session"]
    store = pool.worker_store()
    if store.get("clocked") is not None:
        store["clocked"] = None
        session.remove_circuit()
    session.load_osdi(osdi_path())
    session.load_circuit(deck.text)
    probes = ["vdd#branch", *(output.lower() for output in deck.outputs)]
    try:
        session.command("save " + " ".join(probes))
        # the settled leakage run of power.py: a first step of 1 ps, steps up to SETTLE_STEP once nothing moves
        session.command(f"tran 1e-12 {power.SETTLE_AT:.3e} 0 {power.SETTLE_STEP:.3e}", homotopy=True)
        try:
            if session.vector("time")[-1] < power.SETTLE_AT * (1 - 1e-9):
                raise SimulationError(f"{deck.cell} leakage from {start.name}: the transient stopped short")
            for output in deck.outputs:
                value = float(session.vector(output.lower())[-1])
                if abs(value - deck.initial[output]) > measure.SETTLE_SHARE * deck.vdd:
                    raise SimulationError(f"{deck.cell} leakage from {start.name}: {output} at {value:.3f} V, not "
                                          f"the {deck.initial[output]:g} V rail")
            return power.delivered(session.vector("vdd#branch"), f"{deck.cell} leakage from {start.name}")
        finally:
            session.destroy_plots()
    finally:
        session.remove_circuit()


CHUNK = 8
CHECK_SHARE = 0.25
REFINE_SHARE = 0.5
AXIS_LIMIT = 13
REFINE_PASSES = 4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def shipped_grids(cell, process):
    """The delay, constraint and pulse-width index values of the kit's group of the cell, or the kit's delay grid for
    every table of a cell that it lacks."""
    shipped = liberty.shipped_cell(cell, process)
    slews, loads = liberty.index_grid(shipped)
    constraint, pulse = None, None
    for pin in shipped.group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type"))
            for table in timing.groups:
                if table.group_name not in ("rise_constraint", "fall_constraint"):
                    continue
                if kind.startswith(("setup", "hold")) and constraint is None:
                    constraint = (list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0]))
                if kind == "min_pulse_width" and pulse is None:
                    pulse = list(table.get_array("index_1")[0])
    return ([float(s) for s in slews], [float(c) for c in loads],
            [float(s) for s in (constraint[0] if constraint else slews)],
            [float(s) for s in (constraint[1] if constraint else slews)],
            [float(s) for s in (pulse or slews)])


def chunks(items, size=CHUNK):
    return [items[first:first + size] for first in range(0, len(items), size)]


def run_all(tasks, runner, workers, build, label):
    """Every task's result in order; the first failure stops the batch with the task's error."""
    results = [None] * len(tasks)
    for index, ok, payload in pool.run_tasks(tasks, workers, os.path.join(build, "runs"), progress=True,
                                             runner=runner, label=label, size=lambda task: 1):
        if not ok:
            raise SimulationError(payload)
        results[index] = payload
    return results


def leakage_starts(cell):
    """Every static state of the inputs and the stored value, one a when: with the clock at the level that opens a
    latch, its stored value is its data's."""
    first = cell.storage.outputs[0]
    by_value = {}
    for bits in sorted(cell.storage.captured):
        by_value.setdefault(cell.captured(bits, first), bits)
    starts = []
    for clock in (1, 0):
        for data in sorted(cell.storage.captured, reverse=True):
            for value in (HIGH, LOW):
                stored = by_value[value]
                if cell.storage.kind == "latch" and clock == cell.active:
                    if cell.captured(data, first) != value:
                        continue
                    stored = data
                starts.append(Start(clock, data, stored))
    return starts


def leakage_when(cell, start):
    levels = {**cell.assignment(start.clock, start.data)}
    names = [p for p in cell.storage.inputs] + list(cell.storage.outputs)
    values = {**levels, **{o: 1 if cell.captured(start.stored, o) == HIGH else 0 for o in cell.storage.outputs}}
    return "(" + " * ".join(name if values[name] else f"!{name}" for name in names) + ")"


def max_table(tables):
    return np.max(np.asarray(tables, float), axis=0)


class ClockedCharacteriser:
    def __init__(self, corner, thresholds, workers, build, process="TT"):
        self.corner = corner
        self.thresholds = thresholds
        self.workers = workers
        self.build = build
        self.process = process
        self.runs = 0

    def characterise(self, netlists):
        cells = []
        for netlist in netlists:
            cell = prepare(netlist, self.corner, self.thresholds)
            if cell.storage.controls:
                raise AcsentError(f"{cell.cell}: set and reset inputs ({', '.join(p for p, _ in cell.storage.controls)}) "
                                  "need recovery and removal, which are not characterised yet")
            (cell.slews, cell.loads, cell.data_slews, cell.clock_slews,
             cell.pulse_slews) = shipped_grids(cell.cell, self.process)
            cells.append(cell)
        found = {cell.cell: {"cell": cell.cell, "kind": cell.storage.kind} for cell in cells}
        self.delay_tables(cells, found)
        self.transparent_tables(cells, found)
        self.constraints(cells, found)
        self.leakage(cells, found)
        return cells, found

    def table_points(self, cell, points):
        tasks = [(cell, pair, part) for pair in capture_pairs(cell) for part in chunks(points)]
        results = run_all(tasks, run_table_task, self.workers, self.build, f"{cell.cell} clock to output")
        merged = {}
        for part in results:
            for point, figures in part:
                merged.setdefault(tuple(point), []).append(figures)
        return merged

    def delay_tables(self, cells, found):
        for cell in cells:
            slews, loads = list(cell.slews), list(cell.loads)
            runs = {}
            checks = []
            for refinement in range(REFINE_PASSES + 1):
                wanted = [(s, c) for s in slews for c in loads if (s, c) not in runs]
                wanted += [point for point, _ in checks if point not in runs]
                runs.update(self.table_points(cell, wanted))
                tables = delay_tables(cell, runs, slews, loads)
                misses = table_misses(tables, slews, loads, runs, checks, REFINE_SHARE, cell)
                if refinement == REFINE_PASSES:
                    break
                new_slews, new_loads, _ = grid.refine(slews, loads, [m["where"] for m in misses], AXIS_LIMIT)
                all_tables = [t for per in tables.values() for name, t in per.items() if name in TABLES]
                checks = grid.selected_check_points(new_slews, new_loads, all_tables,
                                                    grid.ARC_PERCENT * CHECK_SHARE, grid.ARC_PICOSECONDS * CHECK_SHARE)
                if (new_slews, new_loads) == (slews, loads) and all(p in runs for p, _ in checks) and not misses:
                    break
                slews, loads = new_slews, new_loads
            misses = table_misses(tables, slews, loads, runs, checks, 1.0, cell)
            found[cell.cell]["delay"] = {"slews": slews, "loads": loads, "tables": tables,
                                         "checks": len(checks), "misses": misses}
            first = [runs[(s, loads[0])] for s in slews]
            pins = {}
            for pin in cell.storage.inputs:
                moved = [[f["pins"][pin] for f in figures if pin in f["pins"]] for figures in first]
                if not all(moved):
                    raise AcsentError(f"{cell.cell}: {pin} moves in no table run, so it has no capacitance")
                pins[pin] = {key: max(p[key] for row in moved for p in row)
                             for key in ("rise_capacitance", "fall_capacitance")}
                for key in POWER_TABLES:
                    pins[pin][key] = [float(np.mean([p[key] for p in row])) for row in moved]
                pins[pin]["slews"] = slews
            found[cell.cell]["pins"] = pins

    def open_points(self, cell, arc, points):
        """Runs of a latch's data to output arc at each point, in every data state that its group stands for."""
        sides = states_of(cell, arc, arc.related)
        tasks = [(cell, arc.related, side, part) for side in sides for part in chunks(points)]
        results = run_all(tasks, run_transparent_task, self.workers, self.build,
                          f"{cell.cell} {arc.related} to {arc.pin} open")
        merged = {}
        for part in results:
            for point, figures in part:
                merged.setdefault(tuple(point), []).append(figures)
        return merged

    def transparent_tables(self, cells, found):
        for cell in cells:
            if cell.storage.kind != "latch":
                continue
            arcs = []
            for arc in storage_arcs(cell.storage):
                if arc.timing_type != "combinational":
                    continue
                merged = self.open_points(cell, arc, [(s, c) for s in cell.slews for c in cell.loads])
                tables = {name: [[max(f[name] for f in merged[(s, c)]) for c in cell.loads] for s in cell.slews]
                          for name in TABLES}
                arcs.append({"pin": arc.related, "output": arc.pin, "sense": arc.sense, "when": arc.when,
                             "slews": cell.slews, "loads": cell.loads, "tables": tables})
            found[cell.cell]["transparent"] = arcs

    def constraints(self, cells, found):
        for cell in cells:
            load = cell.loads[0] * FEMTO
            groups, tasks, keys = [], [], []
            for arc in storage_arcs(cell.storage):
                kind = arc.timing_type.split("_")[0]
                if kind not in ("setup", "hold", "min"):
                    continue
                pulse = arc.timing_type == "min_pulse_width"
                pin = cell.clock if pulse else arc.pin
                sides = states_of(cell, arc, None if pulse else arc.pin)
                levels = [True, False] if not pulse or cell.storage.kind == "ff" else [bool(cell.active)]
                groups.append({"pin": arc.pin, "timing_type": arc.timing_type, "when": arc.when,
                               "sides": sides, "levels": levels})
                for side in sides:
                    for rising in levels:
                        check = Check("pulse" if pulse else kind, pin, rising, side)
                        if (check, 0) in keys or any(k[0] == check for k in keys):
                            continue
                        if pulse:
                            points = [(s, s) for s in cell.pulse_slews]
                            tasks.append((cell, check, points, load, 30 * PICO, BRACKET_STEP))
                            keys.append((check, None))
                            continue
                        for clock_slew in cell.clock_slews:
                            points = [(s, clock_slew) for s in cell.data_slews]
                            tasks.append((cell, check, points, load, (10 if kind == "setup" else 0) * PICO,
                                          BRACKET_STEP))
                            keys.append((check, clock_slew))
            results = run_all(tasks, run_search_task, self.workers, self.build, f"{cell.cell} constraints")
            values = {}
            for (check, _), rows in zip(keys, results):
                for row in rows:
                    values[(check, row["data_slew"], row["clock_slew"])] = row
            written = []
            for group in groups:
                entry = {key: group[key] for key in ("pin", "timing_type", "when")}
                entry["runs"] = 0
                for rising in group["levels"]:
                    name = "rise_constraint" if rising else "fall_constraint"
                    per_side = []
                    for side in group["sides"]:
                        check = Check("pulse" if group["timing_type"] == "min_pulse_width" else
                                      group["timing_type"].split("_")[0], cell.clock if group["timing_type"] ==
                                      "min_pulse_width" else group["pin"], rising, side)
                        if check.kind == "pulse":
                            rows = [values[(check, s, s)] for s in cell.pulse_slews]
                            per_side.append([row["value_ps"] for row in rows])
                        else:
                            rows = [values[(check, d, c)] for d in cell.data_slews for c in cell.clock_slews]
                            per_side.append([[values[(check, d, c)]["value_ps"] for c in cell.clock_slews]
                                             for d in cell.data_slews])
                        entry["runs"] += sum(row["runs"] for row in rows)
                    entry[name] = max_table(per_side).tolist()
                if group["timing_type"] == "min_pulse_width":
                    entry["slews"] = cell.pulse_slews
                else:
                    entry["data_slews"], entry["clock_slews"] = cell.data_slews, cell.clock_slews
                written.append(entry)
            found[cell.cell]["constraints"] = written

    def leakage(self, cells, found):
        for cell in cells:
            starts = leakage_starts(cell)
            currents = run_all([(cell, start) for start in starts], run_leakage_task, self.workers, self.build,
                               f"{cell.cell} leakage")
            states = {}
            for start, current in zip(starts, currents):
                states.setdefault(leakage_when(cell, start), current * self.corner.vdd)
            found[cell.cell]["leakage"] = [{"when": when, "power_w": power} for when, power in states.items()]


def states_of(cell, arc, pin):
    """The data bits of each state that a group stands for, with a constrained pin's own bit at 0. A default group
    stands for the states of the groups with a when beside it, and a group alone with no when for every data state."""
    data = cell.storage.data
    states = arc.states
    if not states:
        siblings = [other for other in storage_arcs(cell.storage) if other.states and
                    (other.pin, other.related, other.timing_type) == (arc.pin, arc.related, arc.timing_type)]
        states = [state for other in siblings for state in other.states]
    if states:
        return sorted({tuple(dict(state).get(p, 0) if p != pin else 0 for p in data) for state in states})
    return sorted({tuple(b if p != pin else 0 for p, b in zip(data, bits)) for bits in cell.storage.captured})


def delay_tables(cell, runs, slews, loads):
    tables = {}
    for output in cell.storage.outputs:
        per = {}
        for name in TABLES + POWER_TABLES:
            per[name] = [[max(f["outputs"][output][name] for f in runs[(s, c)]) for c in loads] for s in slews]
        tables[output] = per
    return tables


def table_misses(tables, slews, loads, runs, checks, share, cell):
    """Check points where the grid's interpolation misses the direct run by more than share of the bound."""
    misses = []
    for point, where in checks:
        slew, load = point
        for output, per in tables.items():
            for name in TABLES:
                direct = max(f["outputs"][output][name] for f in runs[point])
                estimate = grid.bilinear(slews, loads, per[name], slew, load)
                allowed = grid.allowed_error(direct, grid.ARC_PERCENT * share, grid.ARC_PICOSECONDS * share)
                if abs(estimate - direct) > allowed:
                    misses.append({"where": where, "output": output, "table": name, "slew": slew, "load": load,
                                   "error_ps": estimate - direct, "direct_ps": direct})
    return misses


def write_library(path, cells, results, flavour, corner, command):
    from acsent import clocked_liberty
    header = liberty.shipped_header(flavour, corner.process)
    name = os.path.basename(path)[:-len(".lib")] if path.endswith(".lib") else os.path.basename(path)
    liberty.write_library(path, clocked_liberty.build_library(name, header, cells, results),
                          f"Generated by acsent ({command}); do not edit.")


# the kinds of table that python -m acsent.clocked --unseen compares, the constraints' first
CONSTRAINT_KINDS = ("setup", "hold", "pulse")
TABLE_KINDS = (*CONSTRAINT_KINDS, "delay")


def main(argv=None):
    import argparse
    import json
    import sys
    from acsent import corners
    from acsent.characterise import corner_thresholds, write_json
    from acsent.cli import cell_list
    from acsent.netlist import read_cell
    parser = argparse.ArgumentParser(prog="python -m acsent.clocked",
                                     description="characterise flip-flops and latches into a Liberty of their own")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--flavour", choices=("R", "L", "SL"), default="R")
    parser.add_argument("--corner", choices=tuple(corners.CORNERS), default="tt")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores())
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", help="default BUILD/lib/acsent_sequential_FLAVOUR_CORNER.lib")
    parser.add_argument("--unseen", metavar="REPORT",
                        help="characterise nothing: compare the written library at random points with direct runs, "
                             "write the report and fail past 5 %% or 2 ps")
    parser.add_argument("--tables", nargs="+", choices=TABLE_KINDS, default=list(TABLE_KINDS),
                        help="with --unseen, compare these kinds of table only")
    args = parser.parse_args(argv)
    if set(args.tables) != set(TABLE_KINDS) and not args.unseen:
        parser.error("--tables chooses the tables that --unseen compares, and is given without it")
    corner = corners.corner_named(args.corner)
    out = args.out or os.path.join(args.build, "lib", f"acsent_sequential_{args.flavour}_{corner.name}.lib")
    try:
        names = cell_list(args.cells, args.flavour)
        thresholds = corner_thresholds(args.flavour, corner)
        characteriser = ClockedCharacteriser(corner, thresholds, args.workers, args.build, corner.process)
        if args.unseen:
            return unseen_report(characteriser, [read_cell(name) for name in names], out, args.unseen, args)
        cells, found = characteriser.characterise([read_cell(name) for name in names])
        results = [found[cell.cell] for cell in cells]
        for result in results:
            write_json(os.path.join(corners.data_folder(args.build, corner, "sequential"), f"{result['cell']}.json"),
                       result)
        command = "python -m acsent.clocked " + " ".join(names) + \
            ("" if corner.name == "tt" else f" --corner {corner.name}")
        write_library(out, cells, results, args.flavour, corner, command)
    except AcsentError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        runs = sum(group["runs"] for group in result["constraints"])
        print(f"{result['cell']}: {len(result['delay']['slews'])} by {len(result['delay']['loads'])} clock to output "
              f"grid, {len(result['constraints'])} constraint groups in {runs} runs", file=sys.stderr)
    print(f"wrote {out}", file=sys.stderr)
    return 0


def unseen_report(characteriser, netlists, path, report, args):
    import sys
    from acsent import clocked_unseen
    from acsent.tools import commit
    cells = []
    for netlist in netlists:
        cell = prepare(netlist, characteriser.corner, characteriser.thresholds)
        (cell.slews, cell.loads, cell.data_slews, cell.clock_slews,
         cell.pulse_slews) = shipped_grids(cell.cell, characteriser.process)
        cells.append(cell)
    kinds = [kind for kind in args.tables if kind in CONSTRAINT_KINDS]
    constraints = clocked_unseen.constraint_rows(characteriser, cells, path, kinds) if kinds else None
    delays = clocked_unseen.delay_rows(characteriser, cells, path) if "delay" in args.tables else None
    narrowed = set(args.tables) != set(TABLE_KINDS)
    command = "python -m acsent.clocked --unseen " + " ".join(c.cell for c in cells) + (
        " --tables " + " ".join(args.tables) if narrowed else "")
    lines = [f"# Unseen points of the flip-flops and latches, {args.flavour} {characteriser.corner.name}", "",
             f"Written by `{command}` at {commit()} against {path}, seed {clocked_unseen.SEED}: every setup, hold "
             "and pulse-width table at random points off its index values, and every setup and hold table at "
             + ", ".join(f"{d:g} ps data and {c:g} ps clock" for d, c in clocked_unseen.FIXED_POINTS)
             + ", against a direct search there from a running clock's start, with a stopped clock's start searched "
             "where it fails at that answer, and every clock to output table against a direct run."
             + (f" Of these, only the tables of {', '.join(args.tables)} are compared here." if narrowed else ""), ""]
    passed = True
    for rows, title in ((constraints, "Constraints"), (delays, "Delays")):
        if rows is None:
            lines += ["", f"## {title}", "", f"{title}: not compared, as --tables leaves them out"]
            continue
        found, within = clocked_unseen.report(rows, title)
        lines += ["", f"## {title}", "", *found]
        passed = passed and within
    os.makedirs(os.path.dirname(report) or ".", exist_ok=True)
    with open(report, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for line in lines:
        if line.startswith(("Constraints:", "Delays:")):
            print(line, file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
