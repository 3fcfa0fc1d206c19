import os
import re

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


DEVICE_CASES = [
    ("inverter_zero_fin.sp", r"inverter_zero_fin.sp:4: transistor M1: nfin=0, where a fin count is a whole number"),
    ("inverter_half_fin.sp", r"inverter_half_fin.sp:3: transistor M0: nfin=2.5, where a fin count is a whole number"),
    ("inverter_negative_length.sp", r"inverter_negative_length.sp:3: transistor M0: L=-2e-08 \(-20 nm\) lies outside "
                                    r"20 nm to 20 nm"),
    ("inverter_bulk_on_vss.sp", r"inverter_bulk_on_vss.sp:4: transistor M1 \(pmos_rvt\) of INVbad_ASAP7_75t_R has its "
                                r"bulk on VSS, not on VDD"),
    ("inverter_swapped.sp", r"INVbad_ASAP7_75t_R: pFET M1 \(\S+inverter_swapped.sp:4\) joins VSS, where a pFET can "
                            r"only pull a net towards VDD; not complementary CMOS"),
    ("inverter_diode.sp", r"INVbad_ASAP7_75t_R: the stage on Y feeds its own gates"),
]


@pytest.mark.parametrize("name, message", DEVICE_CASES)
def test_a_bad_device_is_refused_at_reading_and_nothing_is_written(name, message, tmp_path, capsys):
    from acsent.cli import main
    cases = os.path.join(os.path.dirname(__file__), "cases")
    out = tmp_path / "out.lib"
    assert main(["lib", "--netlist", os.path.join(cases, name), "--area", "0.1", "--build", str(tmp_path / "build"),
                 "--out", str(out), "--config", "acsent_new", "--workers", "1"]) == 1
    errors = capsys.readouterr().err
    assert re.search(message, errors), errors
    assert len(errors.strip().splitlines()) == 1 and "Traceback" not in errors
    assert not out.exists() and not (tmp_path / "build" / "cache").exists()


def test_a_length_just_inside_and_just_past_the_range():
    from acsent.netlist import check_device
    check_device("x:1", "M0", {"nfin": "1", "l": "20.01n"})
    with pytest.raises(AcsentError, match="lies outside"):
        check_device("x:1", "M0", {"nfin": "1", "l": "20.03n"})
    with pytest.raises(AcsentError, match="lies outside"):
        check_device("x:1", "M0", {"nfin": "1", "l": "19.97n"})
    for params, text in (({"l": "20n"}, "has no nfin"), ({"nfin": "2"}, "has no L"),
                         ({"nfin": "two", "l": "20n"}, "not a number"), ({"nfin": "1", "l": "long"}, "not a number")):
        with pytest.raises(AcsentError, match=text):
            check_device("x:1", "M0", params)


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
@pytest.mark.parametrize("kind", ["sp", "cdl"])
def test_every_device_of_the_kit_passes_the_checks(flavour, kind):
    from acsent.netlist import kit_netlist
    found = read_subcircuits(kit_netlist(f"INVx1_ASAP7_75t_{flavour}", kind), lambda name: True)
    devices = [e for s in found.values() for e in s.elements if e.kind == "M"]
    assert len(found) > 208 if kind == "sp" else len(found) >= 208
    assert devices and all(parse_value(e.params["l"]) == pytest.approx(20e-9) for e in devices)
    assert [e.fault for e in devices if e.fault] == []
