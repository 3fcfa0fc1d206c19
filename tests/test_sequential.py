import os

import pytest

from acsent import liberty, sequential
from acsent.cli import main
from acsent.compare import compare_cell
from acsent.netlist import read_cell
from acsent.newcell import model_names, read_cell_file
from acsent.simulate import Corner

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name, cell):
    return sequential.derive(read_cell_file(cell, os.path.join(CASES, name), model_names(Corner().models)))


KIT = [
    ("DFFHQNx1_ASAP7_75t_R", "ff", "CLK", ['clocked_on : "CLK"', 'next_state : "!D"'], {"QN": "IQ"}),
    ("DFFLQNx1_ASAP7_75t_L", "ff", "!CLK", ['clocked_on : "!CLK"', 'next_state : "!D"'], {"QN": "IQ"}),
    ("DHLx1_ASAP7_75t_SL", "latch", "CLK", ['enable : "CLK"', 'data_in : "D"'], {"Q": "IQ"}),
    ("DLLx1_ASAP7_75t_R", "latch", "!CLK", ['enable : "!CLK"', 'data_in : "D"'], {"Q": "IQ"}),
    ("SDFHx1_ASAP7_75t_L", "ff", "CLK", ['clocked_on : "CLK"', 'next_state : "(!D * !SE) + (SE * !SI)"'],
     {"QN": "IQ"}),
    ("DFFASRHQNx1_ASAP7_75t_SL", "ff", "CLK", ['clocked_on : "CLK"', 'next_state : "!D"', 'clear : "!SETN"',
                                               'preset : "!RESETN"', "clear_preset_var1 : L"], {"QN": "IQ"}),
]


@pytest.mark.parametrize("cell, kind, clock, group, functions", KIT)
def test_kit_cells_derive_the_kits_groups(cell, kind, clock, group, functions):
    storage = sequential.derive(read_cell(cell))
    assert (storage.kind, storage.clock_expression()) == (kind, clock)
    assert storage.group_text()[1:] == group and storage.functions() == functions
    findings = compare_cell(cell)
    assert all(f.reason for f in findings), findings


@pytest.mark.parametrize("cell", ["ICGx1_ASAP7_75t_R", "ICGx4DC_ASAP7_75t_SL"])
def test_the_kit_clock_gates_derive_their_groups(cell):
    storage = sequential.derive(read_cell(cell))
    assert (storage.kind, storage.gate_kind(), storage.clock) == ("clock_gate", "latch_posedge_precontrol", "CLK")
    assert storage.functions() == {"GCLK": "CLK & IQ"} and storage.table("GCLK") == ["0", "1", "1", "1"]
    assert all(f.reason for f in compare_cell(cell))


def test_a_changed_statetable_is_a_finding_with_no_reason(tmp_path):
    cell = "ICGx1_ASAP7_75t_R"
    shipped = liberty.shipped_cell(cell, tables=False)
    text = liberty.read_text(shipped.path)
    start = liberty.cell_starts(shipped.path)[cell]
    body = text[start:liberty.group_span(text, start)]
    assert "L L H : - : H" in body
    edited = tmp_path / "edited.lib"
    edited.write_text("library (edited) {\n" + body.replace("L L H : - : H", "L L H : - : L") + "\n}\n")
    findings = [f for f in compare_cell(cell, shipped_paths=[str(edited)]) if not f.reason]
    assert [(f.item, f.acsent) for f in findings] == [("gated output", "differs at GCLK at ENA=0 SE=1")]


def test_a_flip_flop_with_its_clock_inverted_captures_on_the_falling_edge():
    rising = case("dff_rising.sp", "DFFHQx4_ASAP7_75t_R")
    falling = case("dff_falling.sp", "DFFFALL_ASAP7_75t_R")
    assert (rising.kind, rising.clock_expression()) == ("ff", "CLK")
    assert (falling.kind, falling.clock_expression()) == ("ff", "!CLK")
    assert rising.table("Q") == falling.table("Q") == ["0", "1"]
    kinds = lambda storage: sorted((a.pin, a.related, a.timing_type) for a in sequential.storage_arcs(storage))
    assert kinds(falling) == [("CLK", "CLK", "min_pulse_width")] * 2 + [
        ("D", "CLK", "hold_falling"), ("D", "CLK", "setup_falling"), ("Q", "CLK", "falling_edge")]


def test_a_flip_flop_with_its_slave_loop_broken_is_a_latch():
    storage = case("dff_no_slave.sp", "DFFNOSLAVE_ASAP7_75t_R")
    assert (storage.kind, storage.clock_expression(), storage.table("Q")) == ("latch", "!CLK", ["0", "1"])
    arcs = {(a.pin, a.related, a.timing_type, a.sense) for a in sequential.storage_arcs(storage)}
    assert {("Q", "CLK", "falling_edge", "non_unate"), ("Q", "D", "combinational", "positive_unate"),
            ("D", "CLK", "setup_rising", None)} <= arcs


def test_a_missing_device_is_a_mismatch_in_acsent_compare(tmp_path, capsys):
    assert main(["compare", "DFFHQx4_ASAP7_75t_R", "--netlist", os.path.join(CASES, "dff_rising.sp"),
                 "--findings", str(tmp_path)]) == 0
    assert main(["compare", "DFFHQx4_ASAP7_75t_R", "--netlist", os.path.join(CASES, "dff_missing_device.sp"),
                 "--findings", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "stored value of Q: acsent differs at D=1, kit D through IQ (no reason known)" in output


def test_a_loop_that_no_input_opens_is_refused_with_its_reason():
    with pytest.raises(sequential.SequentialRefusal, match="a loop that no input opens on an edge or a level"):
        case("latch_nand.sp", "SRLATCH_ASAP7_75t_R")


def test_an_input_that_forces_the_outputs_at_both_levels_is_refused_as_a_loop_with_no_clock():
    """SN sets the latch at one level and resets it through an inverter at the other, so no state stores. SN counts
    as a set input at its first forcing level only, and the states of its other level hold no clock."""
    with pytest.raises(sequential.SequentialRefusal, match="SRLATCHTIED_ASAP7_75t_R: a loop that no input opens on an "
                                                           r"edge or a level: no clock found \(a loop with no clock\)"):
        case("latch_always_forced.sp", "SRLATCHTIED_ASAP7_75t_R")


@pytest.mark.parametrize("cell, edits, item", [
    ("DFFHQNx1_ASAP7_75t_R", [('clocked_on : "CLK"', 'clocked_on : "!CLK"')], "clock"),
    ("DFFHQNx1_ASAP7_75t_R", [('next_state : "!D"', 'next_state : "D"')], "stored value of QN"),
    ("DHLx1_ASAP7_75t_R", [("latch (IQ,IQN)", "ff (IQ,IQN)"), ('enable : "CLK"', 'clocked_on : "CLK"'),
                           ('data_in : "D"', 'next_state : "D"')], "storage group"),
    ("DFFASRHQNx1_ASAP7_75t_R", [("clear_preset_var1 : L", "clear_preset_var1 : H")], "set and reset"),
    ("DFFHQNx1_ASAP7_75t_R", [("timing_type : setup_rising", "timing_type : setup_falling")],
     "timing group CLK->D setup_falling [default]|timing group CLK->D setup_rising [default]"),
    ("DFFASRHQNx1_ASAP7_75t_R", [('timing_type : recovery_rising;\n        when : "(D * SETN)"',
                                  'timing_type : recovery_rising;\n        when : "(!D * SETN)"')],
     # the states over every input but the related pin, the constrained RESETN both ways
     "timing group CLK->RESETN recovery_rising [D * !RESETN * SETN]|"
     "timing group CLK->RESETN recovery_rising [D * RESETN * SETN]|"
     "timing group CLK->RESETN recovery_rising [!D * !RESETN * SETN]|"
     "timing group CLK->RESETN recovery_rising [!D * RESETN * SETN]"),
])
def test_a_changed_shipped_group_is_a_finding_with_no_reason(cell, edits, item, tmp_path):
    shipped = liberty.shipped_cell(cell, tables=False)
    text = liberty.read_text(shipped.path)
    start = liberty.cell_starts(shipped.path)[cell]
    body = text[start:liberty.group_span(text, start)]
    for old, new in edits:
        assert old in body
        body = body.replace(old, new)
    edited = tmp_path / "edited.lib"
    edited.write_text("library (edited) {\n" + body + "\n}\n")
    findings = compare_cell(cell, shipped_paths=[str(edited)])
    assert sorted(f.item for f in findings if not f.reason) == sorted(item.split("|")), findings


def test_a_settle_that_does_not_stop_leaves_its_nets_unknown():
    from acsent.netlist import Topology, Transistor
    # a ring of three inverters oscillates at switch level
    devices = []
    for index, (net, gate) in enumerate((("a", "c"), ("b", "a"), ("c", "b"))):
        devices += [Transistor(f"N{index}", "n", net, gate, "VSS", 1, "nmos_rvt", "VSS"),
                    Transistor(f"P{index}", "p", net, gate, "VDD", 1, "pmos_rvt", "VDD")]
    structure = Topology("RING", ["a", "VDD", "VSS"], [], ["a"], devices)
    network, _ = sequential.cell_stages(structure)
    values = sequential.settle(network, {"a": "0", "b": "1", "c": "0"}, {})
    assert {values[n] for n in "abc"} == {"X"}


def test_an_output_that_is_neither_the_stored_value_nor_its_complement_is_refused():
    with pytest.raises(sequential.SequentialRefusal, match="Z is neither the stored value of Q nor its complement"):
        case("dff_constant_output.sp", "DFFNOROUT_ASAP7_75t_R")


def test_two_latches_on_two_enables_are_refused_as_two_clocks():
    with pytest.raises(sequential.SequentialRefusal, match=r"more than one input captures data \(latch on E1, latch "
                                                           r"on E2\); two clocks are not handled"):
        case("two_latches.sp", "TWOLATCH_ASAP7_75t_R")
