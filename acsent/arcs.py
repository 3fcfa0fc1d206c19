import itertools
from dataclasses import dataclass, field

from acsent.logic import HIGH, LOW


@dataclass
class State:
    side: dict
    sense: str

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

    @property
    def sense(self):
        senses = {s.sense for s in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    @property
    def name(self):
        return f"{self.pin}->{self.output}"


def when_text(side):
    if not side:
        return ""
    return "(" + " * ".join(pin if value else f"!{pin}" for pin, value in side.items()) + ")"


def sdf_text(side):
    # no outer parentheses: OpenSTA's read_sdf drops a parenthesised COND that ends in a plain pin (Warning 191)
    return " & ".join(pin if value else f"~{pin}" for pin, value in side.items())


def derive_arcs(logic):
    """Every primary-input arc with its sensitising side states and their senses."""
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
    return arcs
