import itertools
import pytest

from acsent.arcs import derive_arcs, when_text
from acsent.liberty import shipped_cell
from acsent.logic import derive_logic
from acsent.netlist import locked_cells, read_cell, topology


def kit_arcs(cell):
    shipped = shipped_cell(cell)
    found = {}
    for pin in shipped.group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            when = str(timing.get("when", "")).strip('"')
            found.setdefault((related, str(pin.args[0])), set()).add((when, str(timing["timing_sense"])))
    return found


def canonical(when):
    return frozenset(when.strip("()").split(" * ")) if when else frozenset()


def test_oai22xp5_arcs_match_the_kit():
    cell = "OAI22xp5_ASAP7_75t_R"
    logic = derive_logic(topology(read_cell(cell)))
    derived = {}
    for arc in derive_arcs(logic):
        groups = {(canonical(s.when), s.sense) for s in arc.states}
        if len(arc.states) > 1:
            groups.add((frozenset(), arc.sense))
        derived[(arc.pin, arc.output)] = groups
    kit = {key: {(canonical(w), s) for w, s in value} for key, value in kit_arcs(cell).items()}
    assert derived == kit
    assert len(derived) == 4
    assert all(len(groups) == 4 for groups in derived.values())


def test_when_text_keeps_pin_order():
    assert when_text({"A2": 0, "B1": 1, "B2": 1}) == "(!A2 * B1 * B2)"
    assert when_text({}) == ""


def reading(cell, kind):
    logic = derive_logic(topology(read_cell(cell, kind=kind)))
    functions = {output: logic.truth_table(output) for output in logic.outputs}
    arcs = [(arc.pin, arc.output, arc.from_output, arc.sense,
             [(state.when, state.sense, state.timing_type) for state in arc.states]) for arc in derive_arcs(logic)]
    return logic.inputs, functions, arcs


@pytest.mark.parametrize("cell", locked_cells("signoff/acsent.limits.toml"))
def test_extracted_and_schematic_readings_agree(cell):
    extracted = reading(cell, "sp")
    schematic = reading(cell, "cdl")
    assert extracted == schematic
    assert extracted[2], f"{cell} has no arcs"


def majority(a, b, c):
    return (a and b) or (a and c) or (b and c)


# functions written out from each cell's data sheet logic, not read from the netlist
FUNCTIONS = {
    "XNOR2xp5_ASAP7_75t_R": {"Y": lambda v: v["A"] == v["B"]},
    "MAJIxp5_ASAP7_75t_R": {"Y": lambda v: not majority(v["A"], v["B"], v["C"])},
    "AOI211xp5_ASAP7_75t_R": {"Y": lambda v: not ((v["A1"] and v["A2"]) or v["B"] or v["C"])},
    "FAx1_ASAP7_75t_R": {"CON": lambda v: not majority(v["A"], v["B"], v["CI"]),
                         "SN": lambda v: not (v["A"] ^ v["B"] ^ v["CI"])},
}


def states_from_function(inputs, output, function):
    """{(pin, output): {when: sense}} for every side state in which the pin flips the output."""
    expected = {}
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low, high = bool(function({**side, pin: 0})), bool(function({**side, pin: 1}))
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                expected.setdefault((pin, output), {})[when_text(side)] = sense
    return expected


@pytest.mark.parametrize("cell", sorted(FUNCTIONS))
def test_states_and_senses_from_the_function(cell):
    logic = derive_logic(topology(read_cell(cell)))
    expected = {}
    for output, function in FUNCTIONS[cell].items():
        expected.update(states_from_function(logic.inputs, output, function))
    derived = {}
    for arc in derive_arcs(logic):
        if arc.from_output:
            continue
        derived[(arc.pin, arc.output)] = {state.when: state.sense for state in arc.states}
    assert derived == expected


def test_fax1_senses_and_the_arc_from_con():
    arcs = {arc.name: arc for arc in derive_arcs(derive_logic(topology(read_cell("FAx1_ASAP7_75t_R"))))}
    assert arcs["A->SN"].sense == "non_unate" and arcs["CI->SN"].sense == "non_unate"
    assert arcs["A->CON"].sense == "negative_unate" and arcs["B->CON"].sense == "negative_unate"
    # the SN stage of the mirror adder: SN = !((A + B + CI) * CON + A * B * CI), with CON a free stage input
    stage = lambda v: not ((v["A"] or v["B"] or v["CI"]) and v["CON"] or (v["A"] and v["B"] and v["CI"]))
    expected = {}
    for bits in itertools.product((0, 1), repeat=3):
        side = dict(zip(("A", "B", "CI"), bits))
        low, high = bool(stage({**side, "CON": 0})), bool(stage({**side, "CON": 1}))
        if low != high:
            # CON moves to the value its own stage sets; SN follows with the opposite edge
            con_rises = not majority(*bits)
            expected[when_text(side)] = ("negative_unate" if high < low else "positive_unate",
                                         "combinational_fall" if con_rises else "combinational_rise")
    arc = arcs["CON->SN"]
    assert arc.from_output
    assert {state.when: (state.sense, state.timing_type) for state in arc.states} == expected
    assert len(expected) == 6
