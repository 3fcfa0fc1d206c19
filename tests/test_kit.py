import os
import re
import subprocess

import pytest

from acsent import constants, kit
from acsent.arcs import sdf_sum, sdf_text, when_sum
from acsent.compare import GROUPING, Group, allowed_states, compare_cell, compare_groups, state_key
from acsent.constants import cell_logic, rail_level, settled_levels
from acsent.errors import AcsentError
from acsent.logic import minimum_cover, prime_implicants, sum_of_products
from acsent.netlist import read_cell
from acsent.newcell import model_names, read_cell_file
from acsent.simulate import Corner
from acsent.stages import PhysicalCell

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))


def case_logic(name, cell, build):
    netlist = read_cell_file(cell, os.path.join(CASES, name), model_names(Corner().models))
    return cell_logic(netlist, build=str(build))


def kit_group(when, pin="B", side_pins=("A1", "A2", "A3")):
    return Group("Y", pin, allowed_states("OAI31", when, list(side_pins)), "negative_unate", "combinational", when)


def acsent_group(side, pin="B"):
    when = " * ".join(p if v else f"!{p}" for p, v in side.items())
    return Group("Y", pin, frozenset([state_key(side)]), "negative_unate", "combinational", when)


TWO = [{"A1": 1, "A2": 1, "A3": 0}, {"A1": 1, "A2": 0, "A3": 1}]


@pytest.mark.parametrize("reverse", [False, True])
def test_a_when_of_two_products_against_two_states_is_a_grouping(reverse):
    kit_groups = [kit_group("(A1 * A2 * !A3) + (A1 * !A2 * A3)"), kit_group("(!A1 * A2 * A3)")]
    ours = [acsent_group(side) for side in TWO] + [acsent_group({"A1": 0, "A2": 1, "A3": 1})]
    if reverse:
        kit_groups.reverse()
        ours.reverse()
    findings = compare_groups("OAI31", ours, kit_groups, {})
    assert [f.reason for f in findings] == [GROUPING]
    assert "one group ((A1 * A2 * !A3) + (A1 * !A2 * A3)) of 2 states" in findings[0].kit


@pytest.mark.parametrize("reverse", [False, True])
def test_a_state_on_one_side_only_has_no_reason(reverse):
    # the kit's sum loses (A1 * !A2 * A3), which acsent still writes
    kit_groups = [kit_group("(A1 * A2 * !A3)"), kit_group("(!A1 * A2 * A3)")]
    ours = [acsent_group(side) for side in TWO] + [acsent_group({"A1": 0, "A2": 1, "A3": 1})]
    if reverse:
        kit_groups.reverse()
        ours.reverse()
    findings = compare_groups("OAI31", ours, kit_groups, {})
    assert len(findings) == 1 and not findings[0].reason
    assert findings[0].item == "timing group B->Y [A1 * !A2 * A3]" and findings[0].kit == "none"


def test_a_state_in_two_kit_groups_fails():
    with pytest.raises(AcsentError, match="two timing groups"):
        compare_groups("OAI31", [], [kit_group("(A1 * A2)"), kit_group("(A1 * A2 * !A3)")], {})


def test_oai31_b_of_the_kit_is_grouped_differently_and_explained():
    findings = compare_cell("OAI31xp33_ASAP7_75t_R")
    assert findings and all(f.reason == GROUPING for f in findings)
    assert any(f.item == "grouping of B->Y [(A1 * A2 * !A3) + (A1 * !A2 * A3)]" for f in findings)


@pytest.mark.parametrize("when, text", [("(A1 * !Q)", "Q, which is not a side pin"),
                                        ("(A1 * A2", "unbalanced|ends early"),
                                        ("(B * A1)", "B, which is not a side pin"),
                                        ("(A1 * !A1)", "allows no state")])
def test_a_garbled_shipped_when_fails_with_the_cell_and_the_text(when, text):
    with pytest.raises(AcsentError, match=re.escape(f"OAI31: shipped when {when!r}") + ".*(" + text + ")"):
        allowed_states("OAI31", when, ["A1", "A2", "A3"])


def test_sdf_cond_forms():
    assert sdf_text({"A2": 0, "B1": 1, "B2": 1}) == "~A2 & B1 & B2"
    sides = [{"A1": 0, "A2": 1, "A3": 0}, {"A1": 0, "A2": 0, "A3": 1}]
    assert sdf_sum(sides) == "(~A1&A2&~A3)|(~A1&~A2&A3)"
    assert sdf_sum(sides[:1]) == "~A1 & A2 & ~A3"
    assert when_sum(sides) == "(!A1 * A2 * !A3) + (!A1 * !A2 * A3)"


def majority_library(tmp_path, sdf_cond):
    """The committed sample with MAJIxp5's two A to Y groups merged into one, its sdf_cond as given."""
    text = open(os.path.join(ROOT, "liberty", "acsent_R_tt.lib")).read()
    start = text.index("cell (MAJIxp5_ASAP7_75t_R)")
    first = text.index('when : "(!B * C)";\n        sdf_cond : "~B & C";', start)
    text = text[:first] + f'when : "(!B * C) + (B * !C)";\n        sdf_cond : "{sdf_cond}";' + \
        text[first + len('when : "(!B * C)";\n        sdf_cond : "~B & C";'):]
    second = text.index('when : "(B * !C)";', start)
    opening = text.rindex("timing () {", start, second)
    closing = text.index("\n      }\n", second) + len("\n      }\n")
    text = text[:opening] + text[closing:].lstrip(" ")
    path = tmp_path / f"merged_{len(sdf_cond)}.lib"
    path.write_text(text)
    return path


def sdf_round_trip(tmp_path, library):
    design = tmp_path / "pair.v"
    design.write_text("module pair (a, b, c, d, y, z);\n  input a, b, c, d;\n  output y, z;\n"
                      "  OAI22xp5_ASAP7_75t_R u1 (.A1(a), .A2(b), .B1(c), .B2(d), .Y(y));\n"
                      "  MAJIxp5_ASAP7_75t_R u2 (.A(a), .B(b), .C(c), .Y(z));\nendmodule\n")
    script = tmp_path / "round_trip.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {design}\nlink_design pair\n"
                      f"write_sdf -no_timestamp {tmp_path / 'pair.sdf'}\nread_sdf {tmp_path / 'pair.sdf'}\n"
                      "puts done\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0 and "done" in run.stdout, run.stdout + run.stderr
    return run.stdout + run.stderr, (tmp_path / "pair.sdf").read_text()


def test_sdf_of_the_written_forms_reads_back(tmp_path):
    output, sdf = sdf_round_trip(tmp_path, os.path.join(ROOT, "liberty", "acsent_R_tt.lib"))
    assert "Warning 191" not in output and "COND ~B & C" in sdf.replace("(COND ", "COND ")
    merged = majority_library(tmp_path, sdf_sum([{"B": 0, "C": 1}, {"B": 1, "C": 0}]))
    output, sdf = sdf_round_trip(tmp_path, merged)
    assert "Warning 191" not in output and "(~B&C)|(B&~C)" in sdf


def test_sdf_of_a_summed_condition_with_blanks_does_not_read_back(tmp_path):
    # the form that DR25 rules out, so that the round trip above is known to see the warning
    output, _ = sdf_round_trip(tmp_path, majority_library(tmp_path, "(~B & C) | (B & ~C)"))
    assert "Warning 191" in output


def test_a_decap_group_beside_an_inverter_is_set_aside(tmp_path):
    logic = case_logic("inverter_with_decap.sp", "INVdecap_ASAP7_75t_R", tmp_path)
    assert logic.inputs == ["A"] and logic.outputs == ["Y"] and logic.truth_table("Y") == ["1", "0"]
    assert [(g.nets, g.devices) for g in logic.set_aside] == [(["capn"], ["M2"]), (["capp"], ["M3"])]
    assert sum(len(s.devices) for s in logic.stages) == 2


def test_a_netlist_of_decap_groups_only_is_a_physical_cell(tmp_path):
    with pytest.raises(PhysicalCell, match="physical cell with no signal pin"):
        case_logic("decap_only.sp", "DECAPtwo_ASAP7_75t_R", tmp_path)


def test_the_kit_clock_inverter_derives_an_inverter():
    logic = cell_logic(read_cell("CKINVDCx5p33_ASAP7_75t_R"))
    assert sum_of_products(logic.inputs, logic.truth_table("Y")) == "!A" and len(logic.set_aside) == 6


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_tie_cells_settle_to_their_rails(flavour, tmp_path):
    high = cell_logic(read_cell(f"TIEHIx1_ASAP7_75t_{flavour}"), build=str(tmp_path))
    low = cell_logic(read_cell(f"TIELOx1_ASAP7_75t_{flavour}"), build=str(tmp_path))
    assert high.truth_table("H") == ["1"] and low.truth_table("L") == ["0"]


def test_cross_coupled_inverters_with_no_input_are_refused(tmp_path):
    with pytest.raises(AcsentError, match="does not settle to one rail from both starts"):
        case_logic("cross_coupled.sp", "HOLDx1_ASAP7_75t_R", tmp_path)


def test_rail_level_just_inside_and_just_past():
    assert rail_level(0.069, 0.7) == "0" and rail_level(0.071, 0.7) is None
    assert rail_level(0.631, 0.7) == "1" and rail_level(0.629, 0.7) is None


@pytest.mark.parametrize("order", [(0.0, 0.7), (0.7, 0.0)])
def test_two_starts_that_end_apart_are_refused_in_either_order(order):
    decks = [constants.LoopDeck("C", f"Q={i}", "", {"Q": "q"}) for i in range(2)]
    with pytest.raises(AcsentError, match="does not settle"):
        settled_levels("C", decks, [{"Q": order[0]}, {"Q": order[1]}], 0.7)
    assert settled_levels("C", decks, [{"Q": 0.69}, {"Q": 0.7}], 0.7) == {"Q": "1"}


def test_a_transmission_gate_cell_is_refused_as_pass_transistor_logic(tmp_path):
    with pytest.raises(AcsentError, match="pass-transistor logic") as error:
        case_logic("xor2_tg.sp", "XOR2tg_ASAP7_75t_R", tmp_path)
    assert "sequential" not in str(error.value)


def test_a_cross_coupled_latch_is_refused_as_storage(tmp_path):
    with pytest.raises(AcsentError, match="storage loop"):
        case_logic("latch_nand.sp", "SRLATCH_ASAP7_75t_R", tmp_path)


def test_the_minimal_cover_of_the_widest_kit_cell_is_found_within_its_count():
    logic = cell_logic(read_cell("AOI333xp33_ASAP7_75t_R"))
    text = sum_of_products(logic.inputs, logic.truth_table("Y"))
    assert text.count("+") == 26


def test_the_cover_search_stops_just_past_its_count():
    # the majority of three: its three primes are all essential, so one candidate (none added) ends the search;
    # a cyclic function (every prime inessential) needs more
    ones = [0b011, 0b101, 0b110, 0b111]
    cyclic = [0b001, 0b010, 0b011, 0b100, 0b101, 0b110]
    primes = prime_implicants(cyclic, 3)
    found = minimum_cover(cyclic, primes, 3)
    needed = None
    for limit in range(1, 200):
        try:
            assert minimum_cover(cyclic, primes, 3, limit=limit) == found
            needed = limit
            break
        except AcsentError as error:
            assert "search steps" in str(error)
    assert needed and needed > 1
    with pytest.raises(AcsentError, match=f"within {needed - 1} search steps"):
        minimum_cover(cyclic, primes, 3, limit=needed - 1)
    assert len(minimum_cover(ones, prime_implicants(ones, 3), 3, limit=1)) == 3


def result(cell, outcome):
    return kit.Result(cell, outcome)


def test_pending_rows_list_a_cell_and_name_the_storage_cells():
    rows = [("acsent-own:kit:sequential", "refused: DFFHQNx1 DHLx1"), ("acsent-own:kit:HAxp5_ASAP7_75t_R", "reason")]
    results = [result("HAxp5_ASAP7_75t_R", "unexplained"), result("DFFHQNx1_ASAP7_75t_R", "storage"),
               result("DLLx1_ASAP7_75t_R", "storage"), result("INVx1_ASAP7_75t_R", "match")]
    problems = kit.apply_pending(results, rows)
    assert results[0].outcome == "listed"
    assert problems == ["DLLx1_ASAP7_75t_R is refused as storage and acsent-own:kit:sequential does not name it"]


def test_a_listed_cell_that_matches_is_a_stale_row():
    rows = [("acsent-own:kit:INVx1_ASAP7_75t_R", "reason")]
    problems = kit.apply_pending([result("INVx1_ASAP7_75t_R", "match")], rows)
    assert problems and "outcome is match" in problems[0]


def test_a_crash_fails_the_sweep(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise ZeroDivisionError("float division by zero")
    monkeypatch.setattr(kit, "compare_cell", broken)
    pending = tmp_path / "pending"
    pending.write_text("")
    report = tmp_path / "kit.md"
    assert kit.main(["INVx1", "--flavours", "R", "--build", str(tmp_path), "--report", str(report),
                     "--pending", str(pending)]) == 1
    assert "| INVx1_ASAP7_75t_R | crash | ZeroDivisionError: float division by zero |" in report.read_text()


def test_a_subset_sweep_passes_and_reports(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    report = tmp_path / "kit.md"
    assert kit.main(["INVx1", "OAI31xp33", "DECAPx1", "TIEHIx1", "--flavours", "L", "--build", str(tmp_path),
                     "--report", str(report), "--pending", str(pending)]) == 0
    text = report.read_text()
    assert "| functions, pins and timing groups match | 2 |" in text
    assert "| OAI31xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |" in text
    assert "| physical cell with no signal pin, nothing derived | 1 |" in text


def test_the_state_enumeration_stops_just_past_its_count():
    from acsent import logic
    from acsent.netlist import Topology
    devices = []
    for inputs, refused in ((12, False), (13, True)):
        names = [f"I{i}" for i in range(inputs)]
        structure = Topology("WIDE", names + ["Y", "VDD", "VSS"], names, ["Y"], devices)
        if refused:
            with pytest.raises(AcsentError, match="13 inputs give 8192 states, past the 4096"):
                logic.derive_logic(structure)
        else:
            with pytest.raises(AcsentError) as error:
                logic.derive_logic(structure)
            assert "states" not in str(error.value)


def case_path(name):
    return os.path.join(CASES, name)


def test_the_timing_type_of_a_default_group_is_compared():
    from acsent.newcell import new_cells
    source = new_cells([case_path("port_aoi.sp")], [], None, need_area=False, need_flavour=False)[0]
    findings = compare_cell(source.name, source, shipped_paths=[case_path("port_aoi.lib")])
    assert [(f.item, f.acsent, f.kit) for f in findings if f.item.startswith("timing_type")] == [
        ("timing_type of X->Y [default]", "combinational_fall", "combinational_rise")]


def test_a_series_node_that_pfets_also_reach_is_refused(tmp_path):
    with pytest.raises(AcsentError, match="m is joined to VDD by pFETs and to VSS by nFETs"):
        case_logic("nand2_mixed_path.sp", "NANDMIXx1_ASAP7_75t_R", tmp_path)


def test_two_outputs_of_one_channel_connected_group_derive(tmp_path):
    logic = case_logic("nor_shared_pullup.sp", "NORSHx1_ASAP7_75t_R", tmp_path)
    assert sum_of_products(logic.inputs, logic.truth_table("Y1")) == "!A * !B"
    assert sum_of_products(logic.inputs, logic.truth_table("Y2")) == "!A * !B * !C"


def test_a_capacitor_between_the_rails_is_set_aside(tmp_path):
    logic = case_logic("inverter_moscap.sp", "INVCAPx1_ASAP7_75t_R", tmp_path)
    assert logic.truth_table("Y") == ["1", "0"] and [g.devices for g in logic.set_aside] == [["M2"]]


def test_a_bad_device_refuses_only_its_own_cell(tmp_path):
    good = case_logic("two_cells_one_bad.sp", "GOODINVx1_ASAP7_75t_R", tmp_path)
    assert good.truth_table("Y") == ["1", "0"]
    with pytest.raises(AcsentError, match="two_cells_one_bad.sp:7: transistor M0: nfin=0"):
        case_logic("two_cells_one_bad.sp", "BADINVx1_ASAP7_75t_R", tmp_path)


def test_compare_goes_on_past_a_physical_cell(tmp_path, capsys):
    from acsent.cli import main
    assert main(["compare", "INVx1_ASAP7_75t_R", "DECAPx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "--findings",
                 str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "DECAPx1_ASAP7_75t_R: a physical cell with no signal pin" in output
    assert "NAND2xp5_ASAP7_75t_R: functions, pins and timing groups match" in output
    assert (tmp_path / "DECAPx1_ASAP7_75t_R.txt").exists()


def test_arcs_of_every_subcircuit_of_a_file(tmp_path, capsys):
    from acsent.cli import main
    assert main(["arcs", "--all", "--flavour", "SL", "--build", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.count("_ASAP7_75t_SL (sp)") == 208 and "refused" not in output
    assert output.count("ff (IQ, IQN)") == 17 and output.count("clock_gating_integrated_cell") == 10


@pytest.mark.parametrize("kit_default", [False, True])
def test_an_arc_of_one_state_against_a_kit_when_group_for_it(kit_default):
    implied = frozenset([state_key({"B": 1})])
    ours = [Group("Y", "A", None, "negative_unate", "combinational", "", implied)]
    kit = [Group("Y", "A", implied, "negative_unate", "combinational", "B")]
    if kit_default:
        kit.append(Group("Y", "A", None, "negative_unate", "combinational"))
    assert compare_groups("CELL", ours, kit, {}) == []
    # the same arc against a kit group for the other state is a state on each side only
    other = [Group("Y", "A", frozenset([state_key({"B": 0})]), "negative_unate", "combinational", "!B")]
    assert sorted(f.kit for f in compare_groups("CELL", ours, other, {})) == ["negative_unate combinational", "none"]


def test_a_cyclic_cover_of_five_inputs_is_the_exhaustive_searchs():
    # 24 implicants past one essential: the search over every combination took 39 CPU-seconds at 0142e3b for this
    # cover, and the count-bounded search over combinations that replaced it stopped at its bound
    table = list("01110111100111111111111001111110")
    assert sum_of_products(["A", "B", "C", "D", "E"], table) == (
        "(!A * B * !D * !E) + (!A * !B * E) + (!A * !B * D) + (!A * D * E) + (!A * C * E) + (B * C * !E) + "
        "(A * !B * !E) + (A * !D * E) + (A * !C * D)")
