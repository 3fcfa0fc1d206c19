import itertools

import pytest

from acsent.errors import AcsentError
from acsent.logic import derive_logic, sum_of_products
from acsent.netlist import read_cell, topology

EXPECTED = {
    "INVx1_ASAP7_75t_R": ("Y", lambda v: not v["A"]),
    "NAND2xp5_ASAP7_75t_R": ("Y", lambda v: not (v["A"] and v["B"])),
    "OAI22xp5_ASAP7_75t_R": ("Y", lambda v: not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]))),
    "BUFx8_ASAP7_75t_R": ("Y", lambda v: v["A"]),
}


@pytest.mark.parametrize("kind", ["sp", "cdl"])
@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_truth_table(cell, kind):
    output, function = EXPECTED[cell]
    logic = derive_logic(topology(read_cell(cell, kind=kind)))
    assert logic.outputs == [output]
    for bits in itertools.product((0, 1), repeat=len(logic.inputs)):
        assignment = dict(zip(logic.inputs, bits))
        assert logic.value(output, assignment) == ("1" if function(assignment) else "0"), assignment
    assert not logic.bad_states()


def test_sum_of_products_round_trip():
    inputs = ["A1", "A2", "B1", "B2"]
    logic = derive_logic(topology(read_cell("OAI22xp5_ASAP7_75t_R")))
    text = sum_of_products(inputs, logic.truth_table("Y"))
    assert text == "(!A1 * !A2) + (!B1 * !B2)"
    assert sum_of_products(["A"], ["1", "1"]) == "1"
    assert sum_of_products(["A"], ["0", "0"]) == "0"


def test_removed_series_device_gives_floating_and_shorted_states():
    netlist = read_cell("OAI22xp5_ASAP7_75t_R", kind="cdl")
    structure = topology(netlist)
    # drop the pull-down device on A2, so Y floats or fights in some states
    structure.transistors = [d for d in structure.transistors if not (d.polarity == "n" and d.gate == "A2")]
    logic = derive_logic(structure)
    bad = logic.bad_states()
    assert bad and {value for _, _, value in bad} <= {"X", "Z"}
    with pytest.raises(AcsentError, match="only static complementary CMOS"):
        logic.require_static()
