import itertools
from dataclasses import dataclass, field

from acsent.logic import HIGH, LOW

COMBINATIONAL = "combinational"


@dataclass
class State:
    side: dict
    sense: str
    timing_type: str = COMBINATIONAL

    @property
    def when(self):
        return when_text(self.side)

    @property
    def sdf_cond(self):
        return sdf_text(self.side)


@dataclass
class Arc:
    pin: str
    output: str
    states: list = field(default_factory=list)
    from_output: bool = False

    @property
    def sense(self):
        senses = {s.sense for s in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    @property
    def name(self):
        return f"{self.pin}->{self.output}"


@dataclass
class TimingGroup:
    """One Liberty timing group of an arc: a sensitising state, or the default when state is None."""
    arc: Arc
    sense: str
    timing_type: str
    state: object = None

    @property
    def when(self):
        return self.state.when if self.state else ""


def when_text(side):
    if not side:
        return ""
    return "(" + " * ".join(pin if value else f"!{pin}" for pin, value in side.items()) + ")"


def sdf_text(side):
    # no outer parentheses: OpenSTA's read_sdf drops a parenthesised COND that ends in a plain pin (Warning 191)
    return " & ".join(pin if value else f"~{pin}" for pin, value in side.items())


def when_sum(sides):
    """The when of a group of several states, each a product in brackets, joined by +."""
    if len(sides) == 1:
        return when_text(sides[0])
    return " + ".join(when_text(side) for side in sides)


def sdf_sum(sides):
    """The sdf_cond of a group of several states: each product in brackets with no blank, joined by |, because
    OpenSTA 3.1.0 writes sdf_cond into SDF as it stands and, reading it back, misses a bracketed or summed condition
    that holds blanks (Warning 191, design review DR25). A single state keeps the form of sdf_text."""
    if len(sides) == 1:
        return sdf_text(sides[0])
    return "|".join("(" + "&".join(pin if value else f"~{pin}" for pin, value in side.items()) + ")" for side in sides)


def derive_arcs(logic):
    """Every arc from a primary input, then every arc from an output port that feeds another output's stage."""
    arcs = []
    for output in logic.outputs:
        for pin in logic.inputs:
            side_pins = [p for p in logic.inputs if p != pin]
            arc = Arc(pin, output)
            for values in itertools.product((0, 1), repeat=len(side_pins)):
                side = dict(zip(side_pins, values))
                low = logic.value(output, {**side, pin: 0})
                high = logic.value(output, {**side, pin: 1})
                if {low, high} == {LOW, HIGH}:
                    arc.states.append(State(side, "positive_unate" if high == HIGH else "negative_unate"))
            if arc.states:
                arcs.append(arc)
    for output in logic.outputs:
        for port in logic.driven_by_output(output):
            arc = output_port_arc(logic, port, output)
            if arc.states:
                arcs.append(arc)
    return arcs


def output_port_arc(logic, port, output):
    """States in which output follows port, each with the one edge port makes there.

    The port is driven by its own stage, so in a state it only ever moves to the value that stage sets,
    and output then moves to its value in that state.
    """
    arc = Arc(port, output, from_output=True)
    for bits in itertools.product((0, 1), repeat=len(logic.inputs)):
        side = dict(zip(logic.inputs, bits))
        low = logic.value_forced(output, side, {port: LOW})
        high = logic.value_forced(output, side, {port: HIGH})
        if {low, high} != {LOW, HIGH}:
            continue
        sense = "positive_unate" if high == HIGH else "negative_unate"
        edge = "combinational_rise" if logic.value(output, side) == HIGH else "combinational_fall"
        arc.states.append(State(side, sense, edge))
    return arc


def moves_port(logic, pin, state, port):
    """Whether pin, switching in the side state, also switches the output port."""
    return logic.value(port, {**state.side, pin: 0}) != logic.value(port, {**state.side, pin: 1})


def timing_groups(arc):
    """The timing groups written for an arc.

    One state gives one group without when. Several give a group per state and, for a unate arc, a default
    group. A non_unate arc gets no default, because OpenSTA writes both senses' defaults into SDF as alike
    unconditional IOPATH entries and read_sdf then gives one sense's delay to both edges.
    """
    if len(arc.states) == 1:
        state = arc.states[0]
        return [TimingGroup(arc, state.sense, state.timing_type)]
    groups = [TimingGroup(arc, state.sense, state.timing_type, state) for state in arc.states]
    if arc.sense != "non_unate":
        groups.append(TimingGroup(arc, arc.sense, COMBINATIONAL))
    return groups
