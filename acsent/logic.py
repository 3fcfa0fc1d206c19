import itertools
from dataclasses import dataclass, field

from acsent.errors import AcsentError
from acsent.stages import cell_groups

LOW, HIGH, UNKNOWN, FLOATING = "0", "1", "X", "Z"
# every input state is evaluated, so a cell of 12 inputs is the widest read (the kit's widest has 9, 512 states)
STATE_LIMIT = 1 << 12


def conducts(polarity, gate_value):
    """(surely on, possibly on) for a device whose gate has this value."""
    on = HIGH if polarity == "n" else LOW
    if gate_value == on:
        return True, True
    if gate_value in (UNKNOWN, FLOATING):
        return False, True
    return False, False


def reaches(edges, start, rail, values, polarity, sure):
    """Whether a path of conducting devices joins start to rail."""
    seen, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        if node == rail:
            return True
        for device in edges:
            surely, possibly = conducts(polarity, values[device.gate])
            if not (surely if sure else possibly):
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in seen:
                    if there in ("VDD", "VSS") and there != rail:
                        continue
                    seen.add(there)
                    frontier.append(there)
    return False


def evaluate_stage(stage, values):
    if stage.constant is not None:
        return dict(stage.constant)
    result = {}
    for net in stage.outputs:
        down_sure = reaches(stage.pull_down, net, "VSS", values, "n", True)
        down_maybe = reaches(stage.pull_down, net, "VSS", values, "n", False)
        up_sure = reaches(stage.pull_up, net, "VDD", values, "p", True)
        up_maybe = reaches(stage.pull_up, net, "VDD", values, "p", False)
        if down_sure and not up_maybe:
            result[net] = LOW
        elif up_sure and not down_maybe:
            result[net] = HIGH
        elif not down_maybe and not up_maybe:
            result[net] = FLOATING
        else:
            result[net] = UNKNOWN
    return result


def evaluate(stages, inputs, assignment, forced=None):
    """Net values of one input state. A forced net keeps its given value whatever its stage drives."""
    forced = forced or {}
    values = {"VDD": HIGH, "VSS": LOW}
    values.update({pin: HIGH if assignment[pin] else LOW for pin in inputs})
    for stage in stages:
        for net, value in evaluate_stage(stage, values).items():
            # an X or Z on a gate reads as X downstream
            values[net] = forced.get(net, value)
    return values


@dataclass
class CellLogic:
    cell: str
    inputs: list
    outputs: list
    stages: list
    states: list
    set_aside: list = field(default_factory=list)

    def value(self, net, assignment):
        return self.states[self.index(assignment)][net]

    def index(self, assignment):
        return sum(assignment[pin] << position for position, pin in enumerate(reversed(self.inputs)))

    def value_forced(self, net, assignment, forced):
        return evaluate(self.stages, self.inputs, assignment, forced)[net]

    def driven_by_output(self, output):
        """Output ports that are gates of the stage driving output."""
        stage = next(s for s in self.stages if output in s.outputs)
        return [net for net in stage.gates if net in self.outputs and net != output]

    def truth_table(self, output):
        return [state[output] for state in self.states]

    def bad_states(self):
        return [(self.assignment(i), net, state[net])
                for i, state in enumerate(self.states) for net in self.outputs
                if state[net] in (UNKNOWN, FLOATING)]

    def assignment(self, index):
        bits = len(self.inputs)
        return {pin: (index >> (bits - 1 - position)) & 1 for position, pin in enumerate(self.inputs)}

    def require_static(self):
        bad = self.bad_states()
        if bad:
            assignment, net, value = bad[0]
            state = " ".join(f"{p}={v}" for p, v in assignment.items())
            raise AcsentError(f"{self.cell}: {net} is {value} at {state}; only static complementary CMOS is characterised")


def derive_logic(topology, constants=None):
    """Switch-level logic of every input state. A loop with no input in its fan-in takes its levels from constants
    (settled by acsent.constants); without them it raises stages.UnsettledLoop."""
    if 1 << len(topology.inputs) > STATE_LIMIT:
        raise AcsentError(f"{topology.cell}: {len(topology.inputs)} inputs give {1 << len(topology.inputs)} states, "
                          f"past the {STATE_LIMIT} that switch-level evaluation enumerates")
    groups = cell_groups(topology, constants)
    states = []
    for bits in itertools.product((0, 1), repeat=len(topology.inputs)):
        states.append(evaluate(groups.stages, topology.inputs, dict(zip(topology.inputs, bits))))
    return CellLogic(topology.cell, list(topology.inputs), list(topology.outputs), groups.stages, states,
                     groups.set_aside)


def sum_of_products(inputs, table):
    """A minimal sum of products in Liberty syntax for a 0/1 truth table indexed MSB first."""
    ones = [i for i, v in enumerate(table) if v == HIGH]
    bits = len(inputs)
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    implicants = prime_implicants(ones, bits)
    cover = minimum_cover(ones, implicants, bits)
    terms = []
    for value, mask in sorted(cover, key=lambda im: (bin(im[1]).count("1"), im)):
        literals = []
        for position, pin in enumerate(inputs):
            bit = 1 << (bits - 1 - position)
            if mask & bit:
                continue
            literals.append(pin if value & bit else f"!{pin}")
        terms.append(" * ".join(literals))
    if len(terms) == 1:
        return terms[0]
    return " + ".join(f"({term})" if "*" in term else term for term in terms)


# the search for a minimal cover past the essential prime implicants stops at this count of candidate covers
COVER_STEPS = 1_000_000


def prime_implicants(ones, bits):
    current = {(m, 0) for m in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        by_mask = {}
        for implicant in current:
            by_mask.setdefault(implicant[1], set()).add(implicant[0])
        for mask, values in by_mask.items():
            for value in values:
                for position in range(bits):
                    bit = 1 << position
                    if mask & bit or value & bit or value | bit not in values:
                        continue
                    merged.add((value, mask | bit))
                    used.update(((value, mask), (value | bit, mask)))
        primes |= current - used
        current = merged
    return sorted(primes)


def covers(implicant, minterm):
    value, mask = implicant
    return (minterm & ~mask) == value


def minimum_cover(ones, implicants, bits, limit=COVER_STEPS):
    """The cover of fewest implicants, then fewest literals, and of those the first in the order of the sorted
    implicants. Every essential implicant is in every cover, so only the rest are searched: for each size in turn,
    by branching on the uncovered minterm that fewest implicants cover, which finds every cover of that size. The
    search stops with an error past limit steps."""
    covering = {m: [i for i, im in enumerate(implicants) if covers(im, m)] for m in ones}
    if any(not found for found in covering.values()):
        raise AcsentError("no cover found")
    essential = sorted({found[0] for found in covering.values() if len(found) == 1})
    left = frozenset(m for m in ones if not any(i in essential for i in covering[m]))
    rest = sorted({i for m in left for i in covering[m]} - set(essential))
    literals = lambda chosen: sum(bits - bin(implicants[i][1]).count("1") for i in chosen)
    steps = 0

    def search(chosen, uncovered, room, found):
        nonlocal steps
        steps += 1
        if steps > limit:
            raise AcsentError(f"no minimal cover within {limit} search steps over {len(rest)} implicants past the "
                              f"{len(essential)} essential ones")
        if not uncovered:
            found.add(tuple(sorted(chosen)))
            return
        if room == 0:
            return
        hardest = min(uncovered, key=lambda m: (len(covering[m]), m))
        for index in covering[hardest]:
            if index in chosen:
                continue
            search(chosen | {index}, frozenset(m for m in uncovered if index not in covering[m]), room - 1, found)

    for size in range(0, len(rest) + 1):
        found = set()
        search(frozenset(), left, size, found)
        if found:
            best = min(found, key=lambda choice: (literals(choice), choice))
            return [implicants[i] for i in sorted(essential + list(best))]
    raise AcsentError("no cover found")
