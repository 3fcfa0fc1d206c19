import os

import pytest

from acsent import liberty
from acsent.errors import AcsentError

KEY = ("OAI22xp5_ASAP7_75t_R",)


def test_header_from_the_shipped_library():
    header = liberty.shipped_header("R")
    assert str(header["time_unit"]).strip('"') == "1ps"
    assert header["input_threshold_pct_rise"] == 50
    assert header["slew_lower_threshold_pct_fall"] == 10
    assert header["slew_upper_threshold_pct_rise"] == 90
    assert header["slew_derate_from_library"] == 1
    assert header["operating_conditions"][1]["voltage"] == 0.7


def test_index_grid_and_area():
    shipped = liberty.shipped_cell("OAI22xp5_ASAP7_75t_R")
    slews, loads = liberty.index_grid(shipped)
    assert slews == [5, 10, 20, 40, 80, 160, 320]
    assert loads[0] == 0.36 and loads[-1] == 23.04
    assert liberty.lef_area("OAI22xp5_ASAP7_75t_R") == pytest.approx(0.08748)


def test_garbled_liberty_fails(cases):
    with pytest.raises(AcsentError, match="does not parse|unbalanced"):
        liberty.shipped_cell("INVx1_ASAP7_75t_R", paths=[os.path.join(cases, "garbled.lib")])


def test_missing_library_fails(tmp_path):
    with pytest.raises(AcsentError, match="shipped Liberty not found"):
        liberty.shipped_cell("INVx1_ASAP7_75t_R", paths=[str(tmp_path / "absent.lib")])
    with pytest.raises(AcsentError, match="no shipped"):
        liberty.shipped_libraries("R", root=str(tmp_path))


def test_cell_missing_from_library_fails():
    with pytest.raises(AcsentError, match="not in the shipped"):
        liberty.shipped_cell("NOSUCHx1_ASAP7_75t_R")


def test_atomic_write_leaves_nothing_on_failure(tmp_path):
    class Broken:
        def __str__(self):
            raise RuntimeError("cannot format")

    path = tmp_path / "lib" / "out.lib"
    with pytest.raises(RuntimeError):
        liberty.write_library(str(path), Broken())
    assert not path.exists()
    assert os.listdir(tmp_path / "lib") == []


def arc_model(senses):
    from acsent.arcs import Arc, State
    from acsent.characterise import ArcModel
    states = [State({"B": index}, sense) for index, sense in enumerate(senses)]
    model = ArcModel(Arc("A", "Y", states), [None] * len(states), [5.0, 10.0], [1.0, 2.0])
    figures = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}
    model.results = {i: {(s, c): figures for s in model.slews for c in model.loads} for i in range(len(states))}
    return model


def test_timing_groups_follow_the_arc_rule():
    unate = liberty.arc_timing_groups(arc_model(["negative_unate", "negative_unate"]))
    assert [(g.get("timing_sense"), g.get("when")) for g in unate] == [
        ("negative_unate", "(!B)"), ("negative_unate", "(B)"), ("negative_unate", None)]
    non_unate = liberty.arc_timing_groups(arc_model(["negative_unate", "positive_unate"]))
    assert [(g.get("timing_sense"), g.get("when")) for g in non_unate] == [
        ("negative_unate", "(!B)"), ("positive_unate", "(B)")]
    single = liberty.arc_timing_groups(arc_model(["positive_unate"]))
    assert [(g.get("timing_sense"), g.get("when")) for g in single] == [("positive_unate", None)]


def test_sample_xnor2_keeps_the_two_senses_of_a_to_y_apart():
    """Second review case 2: XNOR2xp5 A to Y falls in 27.99 ps with B=0 (A rising) and 39.28 ps with B=1 (A falling)
    at 20 ps and 2.88 fF (reports/review_cases.md). The sample has one group for each, each with its own sense and
    table, and no default group that would give one of the two delays to both input edges."""
    from acsent.grid import bilinear
    cell = liberty.read_library("liberty/acsent_R_tt.lib").cells["XNOR2xp5_ASAP7_75t_R"]
    groups = {t.when: t for t in cell.timing if (t.output, t.pin) == ("Y", "A")}
    assert set(groups) == {"(!B)", "(B)"}
    assert (groups["(!B)"].sense, groups["(B)"].sense) == ("negative_unate", "positive_unate")
    falls = {}
    for when, timing in groups.items():
        slews, loads, values = timing.tables["cell_fall"]
        falls[when] = bilinear(slews, loads, values, 20.0, 2.88)
    assert falls["(!B)"] == pytest.approx(27.99, rel=0.03)
    assert falls["(B)"] == pytest.approx(39.28, rel=0.03)


# the kit's leakage unit of 1 pW and energy unit of 1 fF times 1 V squared
UNITS = (1e-12, 1e-15)


def made_up_leakage(logic):
    from acsent.power import full_states
    return [{"when": when, "side": side, "current_a": (10 + index) * 1e-12, "power_w": (7 + 0.7 * index) * 1e-12}
            for index, (side, when) in enumerate(full_states(logic))]


def made_up_cell(made_up_models, cell):
    from acsent.characterise import CellModel, input_capacitance
    logic, models = made_up_models(cell)
    return CellModel(cell, logic, models, 0.1, input_capacitance(logic, models), leakage=made_up_leakage(logic))


def test_a_whole_cell_is_written(made_up_models):
    cell = made_up_cell(made_up_models, "XNOR2xp5_ASAP7_75t_R")
    assert liberty.missing_parts(cell) == []
    group = liberty.cell_group(cell, UNITS)
    timing = [t for pin in group.get_groups("pin") for t in pin.get_groups("timing")]
    assert sorted((liberty.text(t.get("related_pin")), liberty.text(t.get("when"))) for t in timing) == [
        ("A", "(!B)"), ("A", "(B)"), ("B", "(!A)"), ("B", "(A)")]


def test_a_cell_with_a_state_dropped_is_refused(made_up_models):
    cell = made_up_cell(made_up_models, "XNOR2xp5_ASAP7_75t_R")
    arc = next(m for m in cell.arcs if m.arc.pin == "A")
    del arc.arc.states[1], arc.decks[1]
    with pytest.raises(AcsentError, match=r"XNOR2xp5_ASAP7_75t_R is not written.*state \(B\) of A->Y has no tables"):
        liberty.cell_group(cell, UNITS)


def test_a_cell_with_an_arc_dropped_is_refused(made_up_models):
    cell = made_up_cell(made_up_models, "AOI211xp5_ASAP7_75t_R")
    cell.arcs = [m for m in cell.arcs if m.arc.pin != "C"]
    with pytest.raises(AcsentError, match="AOI211xp5_ASAP7_75t_R is not written.*arc C->Y has no model"):
        liberty.cell_group(cell, UNITS)


def test_an_arc_past_its_bound_keeps_the_cell_out_with_its_error(made_up_models):
    cell = made_up_cell(made_up_models, "NAND2xp5_ASAP7_75t_R")
    cell.arcs[1].worst_miss = {"fails": True, "table": "cell_fall", "error_ps": -3.1, "error_pct": -6.2,
                               "slew": 40.0, "load": 2.88}
    assert liberty.missing_parts(cell) == [
        "arc B->Y is not written: cell_fall misses by -3.10 ps (-6.2 %) at 40 ps, 2.88 fF",
        ]
    with pytest.raises(AcsentError, match="NAND2xp5_ASAP7_75t_R is not written"):
        liberty.build_library("acsent_R_tt", liberty.shipped_header("R"), [cell])


def test_an_output_with_no_timing_group_is_never_written(made_up_models):
    cell = made_up_cell(made_up_models, "FAx1_ASAP7_75t_R")
    cell.arcs = [m for m in cell.arcs if m.arc.output != "SN"]
    missing = liberty.missing_parts(cell)
    assert missing[-1] == "output SN has a function and no timing group"
    assert [m for m in missing if m.startswith("arc ")] == [
        "arc A->SN has no model", "arc B->SN has no model", "arc CI->SN has no model"]


def test_the_kit_form_times_con_to_sn_and_inputs_where_con_holds(made_up_models):
    """Scratch study only: CON to SN in its six states with one edge's tables each, and A to SN only where B equals
    CI, where A cannot switch CON."""
    cell = made_up_cell(made_up_models, "FAx1_ASAP7_75t_R")
    group = liberty.kit_form_group(cell, UNITS)
    sn = next(pin for pin in group.get_groups("pin") if pin.args[0] == "SN")
    timing = sn.get_groups("timing")
    from_con = [t for t in timing if liberty.text(t.get("related_pin")) == "CON"]
    assert [len(t.groups) for t in from_con] == [2, 2, 2, 2, 2, 2, 4]
    assert from_con[-1].get("timing_type") == "combinational" and from_con[-1].get("when") is None
    assert sorted(liberty.text(t.get("when") or "") for t in timing if liberty.text(t.get("related_pin")) == "A") == [
        "", "(!B * !CI)", "(B * CI)"]
