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
