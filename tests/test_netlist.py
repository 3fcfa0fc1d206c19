import os

import pytest

from acsent.errors import AcsentError
from acsent.netlist import (RESISTOR_FLOOR, parse_value, read_cell, read_subcircuits, simulation_copy,
                            split_cell_name, topology)


def elements(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "MNRCX":
            found.append(words)
    return found


def test_simulation_copy_raises_small_resistors_only():
    netlist = read_cell("OAI22xp5_ASAP7_75t_R")
    original = []
    for subcircuit in list(netlist.children.values()) + [netlist.top]:
        original.extend(e for e in subcircuit.elements)
    copy = elements(simulation_copy(netlist))
    assert len(copy) == len(original)
    small = 0
    for element, words in zip(original, copy):
        if element.kind == "R":
            assert parse_value(words[3]) >= RESISTOR_FLOOR
            if element.value < RESISTOR_FLOOR:
                small += 1
                assert parse_value(words[3]) == RESISTOR_FLOOR
            else:
                assert parse_value(words[3]) == pytest.approx(element.value)
            assert words[1:3] == element.nodes
        elif element.kind == "C":
            assert words[1:3] == element.nodes and parse_value(words[3]) == pytest.approx(element.value)
        elif element.kind == "M":
            assert words[0] == "N" + element.name[1:]
            assert words[1:5] == element.nodes and words[5].lower() == element.model
            assert not any(w.lower().startswith("w=") for w in words)
            assert f"nfin={element.params['nfin']}" in words
        else:
            assert words[1:-1] == element.nodes and words[-1] == element.model
    assert small > 0


def test_resistor_just_below_floor_is_raised(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n"
                    "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3\n"
                    "M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3\n"
                    "r1 A VSS 0.0499\nr2 A VDD 0.0501\n.ends\n")
    copy = simulation_copy(read_cell("INVx1_ASAP7_75t_R", str(path)))
    assert "r1 A VSS 0.05" in copy
    assert "r2 A VDD 0.0501" in copy


def test_garbled_netlist_fails(cases):
    with pytest.raises(AcsentError, match="needs drain, gate, source, bulk and model"):
        read_cell("INVx1_ASAP7_75t_R", os.path.join(cases, "garbled.sp"))
    with pytest.raises(AcsentError, match="has no .ends"):
        read_cell("INVx1_ASAP7_75t_R", os.path.join(cases, "no_ends.sp"))


def test_unknown_cell_fails():
    with pytest.raises(AcsentError, match="no such subcircuit"):
        read_cell("NOSUCHx1_ASAP7_75t_R")


def test_wrong_kit_name_fails():
    with pytest.raises(AcsentError, match="not an ASAP7"):
        split_cell_name("INVx1_nokit")
    with pytest.raises(AcsentError, match="not an ASAP7"):
        read_cell("INVx1_nokit")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AcsentError, match="netlist not found"):
        read_subcircuits(str(tmp_path / "absent.sp"), lambda name: True)


@pytest.mark.parametrize("cell", ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "OAI22xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"])
def test_ports_agree_between_views(cell):
    extracted = topology(read_cell(cell, kind="sp"))
    schematic = topology(read_cell(cell, kind="cdl"))
    assert extracted.inputs == schematic.inputs
    assert extracted.outputs == schematic.outputs
