import itertools
import os
import shutil
import subprocess

import pytest

from acsent.cli import main
from acsent.compare import (IMPOSSIBLE_EDGE, LONE_EDGE, NO_NON_UNATE_DEFAULT, PORT_LOAD, PORT_NOT_WRITTEN, Expression,
                            acsent_view, compare_cell, compare_groups, kit_view)
from acsent.constants import cell_logic
from acsent.errors import AcsentError
from acsent.liberty import shipped_cell
from acsent.netlist import read_cell
from acsent.newcell import NewCell

FIXTURES = os.path.join(os.path.dirname(__file__), "fixtures")
FAULTS = os.path.join(os.path.dirname(__file__), "faults")
OAI22 = "OAI22xp5_ASAP7_75t_R"


@pytest.mark.parametrize("text, function", [
    ("(!A1 * !B * !C) + (!A2 * !B * !C)", lambda a: (not a["A1"] or not a["A2"]) and not a["B"] and not a["C"]),
    ("(A B) + (A' B')", lambda a: a["A"] == a["B"]),
    ("A ^ B | C & !A", lambda a: (a["A"] != a["B"]) or (a["C"] and not a["A"])),
    ("!(A + B)", lambda a: not (a["A"] or a["B"])),
    ("1", lambda a: True),
])
def test_expression_values(text, function):
    expression = Expression(text)
    pins = sorted(expression.pins()) or ["A"]
    for bits in itertools.product((0, 1), repeat=len(pins)):
        assignment = dict(zip(pins, bits))
        assert expression.value(assignment) == int(bool(function(assignment))), assignment


@pytest.mark.parametrize("text", ["A * (B", "A $ B", "A +", "(A))", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(AcsentError):
        Expression(text)


def test_unknown_pin_fails():
    with pytest.raises(AcsentError, match="not a pin"):
        Expression("A * D").value({"A": 1, "B": 0})


def test_when_product_terms():
    assert Expression("(A1 * !A2 * !C)").product_term() == {"A1": 1, "A2": 0, "C": 0}
    assert Expression("!B").product_term() == {"B": 0}
    assert Expression("B").product_term() == {"B": 1}
    with pytest.raises(AcsentError, match="product of pin literals"):
        Expression("A + B").product_term()
    with pytest.raises(AcsentError, match="product of pin literals"):
        Expression("!(A * B)").product_term()


def test_fixture_matches_the_kit():
    assert compare_cell(OAI22, NewCell(OAI22, os.path.join(FIXTURES, f"{OAI22}.sp"), "R")) == []


def test_dropped_series_device_is_a_function_mismatch(tmp_path):
    shutil.copytree(FIXTURES, tmp_path / "tests" / "fixtures")
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(FAULTS, "oai22xp5_series_device.patch")],
                   cwd=tmp_path, check=True)
    findings = compare_cell(OAI22, NewCell(OAI22, str(tmp_path / "tests" / "fixtures" / f"{OAI22}.sp"), "R"))
    assert len(findings) == 1
    finding = findings[0]
    assert finding.item == "function mismatch on Y" and not finding.reason
    assert finding.acsent == ("A1=0 A2=0 B1=0 B2=1 gives Z against 1; A1=0 A2=0 B1=1 B2=0 gives Z against 1; "
                              "A1=0 A2=0 B1=1 B2=1 gives Z against 1")


def test_xnor2_has_no_default_group_as_the_kit():
    assert compare_cell("XNOR2xp5_ASAP7_75t_R") == []


def test_full_adder_findings_have_their_reasons():
    findings = compare_cell("FAx1_ASAP7_75t_SL")
    edges = [f for f in findings if f.item.startswith("timing_type of CON->SN")]
    defaults = [f for f in findings if f.item.endswith("[default]")]
    assert len(edges) == 6 and all(f.reason == IMPOSSIBLE_EDGE for f in edges)
    # in A=0 B=0 CI=1 CON rises, so SN can only fall
    assert any(f.item == "timing_type of CON->SN [!A * !B * CI]" and f.acsent == "combinational_fall"
               and f.kit == "combinational_rise" for f in edges)
    assert sorted(f.item for f in defaults) == [f"timing group {p}->SN [default]" for p in ("A", "B", "CI")]
    assert all(f.reason == NO_NON_UNATE_DEFAULT for f in defaults)
    loads = [f for f in findings if f.item.startswith("load on CON in ")]
    assert sorted(f.item for f in loads) == [f"load on CON in {p}->SN" for p in ("A", "B", "CI")]
    assert all(f.reason == PORT_LOAD for f in loads)
    written = [f for f in findings if f.item == "timing groups of CON->SN"]
    assert len(written) == 1 and written[0].reason == PORT_NOT_WRITTEN
    assert len(findings) == 13


def test_state_alone_on_its_edge_stands_in_the_kit_default():
    cell = "HAxp5_ASAP7_75t_R"
    findings = compare_cell(cell)
    assert all(f.reason for f in findings)
    # in A=1 B=1 SN follows CON on the one edge that no other state of CON to SN gives
    lone = [f for f in findings if f.item == "timing group CON->SN [A * B]"]
    assert len(lone) == 1 and lone[0].reason == LONE_EDGE
    ours, arcs = acsent_view(cell_logic(read_cell(cell)))
    _, _, kit = kit_view(shipped_cell(cell, tables=False), cell)

    def missing(dropped, item):
        trimmed = [g for g in kit if not (g.pin == "CON" and dropped(g))]
        return [f for f in compare_groups(cell, ours, trimmed, arcs) if f.item == item]

    # (A * !B) shares its edge with (!A * B), so the default does not stand for it
    found = missing(lambda g: g.when == "(A * !B)", "timing group CON->SN [A * !B]")
    assert len(found) == 1 and not found[0].reason
    found = missing(lambda g: g.states is None, "timing group CON->SN [A * B]")
    assert len(found) == 1 and not found[0].reason


def test_wrong_sense_and_missing_group_have_no_reason(cases):
    findings = compare_cell("NAND2xp5_ASAP7_75t_R", shipped_paths=[os.path.join(cases, "nand2_wrong_sense.lib")])
    lines = sorted((f.item, f.acsent, f.kit, f.reason) for f in findings)
    # B to Y has the one state A=1, which acsent writes with no when, so the fixture's group for A matches it
    assert lines == [("timing_sense of A->Y [default]", "negative_unate", "positive_unate", "")]
    findings = compare_cell("NAND2xp5_ASAP7_75t_R", shipped_paths=[os.path.join(cases, "nand2_extra_state.lib")])
    lines = sorted((f.item, f.acsent, f.kit, f.reason) for f in findings)
    assert ("timing group B->Y [!A]", "none", "negative_unate combinational", "") in lines
    assert ("timing group B->Y [A]", "negative_unate combinational", "none", "") in lines


def test_command_fails_on_a_finding_with_no_reason(tmp_path, capsys):
    shutil.copytree(FIXTURES, tmp_path / "fixtures")
    fixture = tmp_path / "fixtures" / f"{OAI22}.sp"
    assert main(["compare", OAI22, "--netlist", str(fixture), "--findings", str(tmp_path / "out")]) == 0
    text = fixture.read_text().replace("M4 noxref_9 N_M4_g VDD VDD", "* M4 noxref_9 N_M4_g VDD VDD")
    fixture.write_text(text)
    assert main(["compare", OAI22, "--netlist", str(fixture), "--findings", str(tmp_path / "out")]) == 1
    assert "function mismatch on Y" in (tmp_path / "out" / f"{OAI22}.txt").read_text()


def test_garbled_or_missing_inputs_fail(cases, tmp_path):
    with pytest.raises(AcsentError):
        compare_cell("NAND2xp5_ASAP7_75t_R", shipped_paths=[os.path.join(cases, "garbled.lib")])
    with pytest.raises(AcsentError, match="not in the shipped"):
        compare_cell("INVx1_ASAP7_75t_R", shipped_paths=[os.path.join(cases, "nand2_wrong_sense.lib")])
    with pytest.raises(AcsentError, match="not found"):
        compare_cell(OAI22, NewCell(OAI22, str(tmp_path / "absent.sp"), "R"))
    assert main(["compare", "--limits", str(tmp_path / "absent.toml")]) == 1
