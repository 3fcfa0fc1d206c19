from acsent.arcs import derive_arcs, when_text
from acsent.liberty import shipped_cell
from acsent.logic import derive_logic
from acsent.netlist import read_cell, topology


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
