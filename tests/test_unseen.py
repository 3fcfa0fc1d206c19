import pytest

from acsent import grid, unseen
from acsent.arcs import Arc, State
from acsent.errors import AcsentError


def row(direct, model):
    return {"direct_ps": direct, "model_ps": model, "error_ps": model - direct,
            "error_pct": 100 * (model - direct) / direct}


def test_points_are_off_the_grid_and_repeatable():
    slews, loads = [5.0, 10.0, 20.0], [0.72, 1.44, 2.88]
    first = unseen.draw_points(slews, loads, 20, 7)
    assert first == unseen.draw_points(slews, loads, 20, 7)
    assert first != unseen.draw_points(slews, loads, 20, 8)
    for slew, load in first:
        assert 5.0 <= slew <= 20.0 and 0.72 <= load <= 2.88
        assert slew not in slews and load not in loads


def test_bound_just_inside_and_just_past():
    assert unseen.verdict([row(100.0, 104.99)])[1]
    assert not unseen.verdict([row(100.0, 105.01)])[1]
    assert unseen.verdict([row(10.0, 11.99)])[1]
    assert not unseen.verdict([row(10.0, 12.01)])[1]


def test_worst_is_picked_in_either_order():
    small, large = row(100.0, 101.0), row(100.0, 103.0)
    assert unseen.verdict([small, large])[0] is large
    assert unseen.verdict([large, small])[0] is large


def test_no_rows_fails():
    with pytest.raises(AcsentError):
        unseen.verdict([])


def test_default_group_is_held_to_the_largest_table_by_table():
    table = ([5.0, 10.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])
    tables = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    states = [State({"B": 0}, "negative_unate"), State({"B": 1}, "negative_unate")]
    written = {("C", "A", "Y", "(!B)"): tables, ("C", "A", "Y", "(B)"): tables, ("C", "A", "Y", ""): tables}
    point = (7.5, 1.5)
    # the slower state has the smaller transition
    fast = {"cell_rise": 20.0, "cell_fall": 20.0, "rise_transition": 23.0, "fall_transition": 20.0}
    slow = {"cell_rise": 25.0, "cell_fall": 25.0, "rise_transition": 21.0, "fall_transition": 21.0}
    for order in ((fast, slow), (slow, fast)):
        direct = {0: {point: order[0]}, 1: {point: order[1]}}
        rows = unseen.compare(written, direct, Arc("A", "Y", states), "C")
        default = {r["table"]: r for r in rows if r["when"] == "default"}
        assert default["cell_rise"]["direct_ps"] == 25.0
        assert default["cell_rise"]["model_ps"] == pytest.approx(25.0)
        assert default["rise_transition"]["direct_ps"] == 23.0
        assert default["fall_transition"]["direct_ps"] == 21.0


def test_points_are_drawn_where_the_slowest_state_changes():
    index = ([5.0, 10.0, 20.0], [1.0, 2.0, 4.0])
    steady = [[10.0, 11.0, 12.0], [13.0, 14.0, 15.0], [16.0, 17.0, 18.0]]
    # the second state is the larger only at 20 ps, 4 fF, in the last interval of both axes
    corner = [[9.0, 10.0, 11.0], [12.0, 13.0, 14.0], [15.0, 16.0, 19.0]]
    states = [State({"B": 0}, "negative_unate"), State({"B": 1}, "negative_unate")]
    for first, second in ((steady, corner), (corner, steady)):
        written = {("C", "A", "Y", "(!B)"): {name: (*index, first) for name in grid.TABLES},
                   ("C", "A", "Y", "(B)"): {name: (*index, second) for name in grid.TABLES}}
        cells = unseen.changing_cells(written, "C", Arc("A", "Y", states))
        assert cells == [((10.0, 20.0), (2.0, 4.0))]
        points = unseen.draw_in_cells(cells, 4, 7)
        assert len(points) == 4 and all(10 < s < 20 and 2 < c < 4 for s, c in points)
        assert points == unseen.draw_in_cells(cells, 4, 7)
    non_unate = [State({"B": 0}, "negative_unate"), State({"B": 1}, "positive_unate")]
    assert unseen.changing_cells(written, "C", Arc("A", "Y", non_unate)) == []
    assert unseen.draw_in_cells([], 4, 7) == []


def test_non_unate_arc_has_no_default_to_compare():
    table = ([5.0, 10.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])
    tables = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    states = [State({"B": 0}, "negative_unate"), State({"B": 1}, "positive_unate")]
    written = {("C", "A", "Y", "(!B)"): tables, ("C", "A", "Y", "(B)"): tables}
    figures = {"cell_rise": 20.0, "cell_fall": 20.0, "rise_transition": 20.0, "fall_transition": 20.0}
    rows = unseen.compare(written, {0: {(7.5, 1.5): figures}, 1: {(7.5, 1.5): figures}}, Arc("A", "Y", states), "C")
    assert {r["when"] for r in rows} == {"(!B)", "(B)"}


def test_missing_written_group_fails():
    states = [State({"B": 0}, "negative_unate")]
    with pytest.raises(AcsentError, match="not in the written library"):
        unseen.compare({}, {0: {}}, Arc("A", "Y", states), "C")


def test_unreadable_library_fails(tmp_path, cases):
    with pytest.raises(AcsentError, match="not found"):
        unseen.read_timing(str(tmp_path / "absent.lib"))
    with pytest.raises(AcsentError, match="does not parse"):
        unseen.read_timing(f"{cases}/garbled.lib")


def test_skipped_points_are_the_check_points_the_curvature_rule_leaves_out():
    slews, loads = [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0]
    planar = [[10.0 + s + 2 * c for c in loads] for s in slews]
    tables = {name: (slews, loads, planar) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    arc = Arc("A", "Y", [State({}, "negative_unate")])
    skipped = unseen.skipped_points({("C", "A", "Y", ""): tables}, "C", arc)
    # a plane has no curvature, so all 23 check points are skipped, the last intervals' 11 included
    assert len(skipped) == 23
    assert (1.5, 1.0) in skipped and (3.5, 1.0) in skipped
    bent = [row[:] for row in planar]
    bent[2] = [value + 5.0 for value in bent[2]]
    tables = {name: (slews, loads, bent) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert (3.5, 1.0) not in unseen.skipped_points({("C", "A", "Y", ""): tables}, "C", arc)
    with pytest.raises(AcsentError, match="not in the written library"):
        unseen.skipped_points({}, "C", arc)


def line_json(when, rows):
    return {"cell": "C", "arcs": [{"pin": "A", "output": "Y",
                                   "states": [{"when": when, "load_range": {"cell_fall": rows}}]}]}


def test_the_line_is_played_back_inside_both_rows_ranges_only():
    # d0 5 and 7 ps, zeta 2.0 and 2.6 ps/fF at 10 and 20 ps; the 20 ps row's range starts at 2 fF
    rows = [{"slew_ps": 10.0, "d0_ps": 5.0, "zeta_ps_per_ff": 2.0, "low_ff": 1.0, "high_ff": 8.0},
            {"slew_ps": 20.0, "d0_ps": 7.0, "zeta_ps_per_ff": 2.6, "low_ff": 2.0, "high_ff": 8.0}]
    states = [State({"B": 1}, "negative_unate")]
    direct = {0: {(15.0, 3.0): {"cell_fall": 13.0, "cell_rise": 99.0}, (15.0, 1.5): {"cell_fall": 9.0}}}
    found = unseen.line_compare(line_json("(B)", rows), direct, Arc("A", "Y", states), "C")
    # at 15 ps and 3 fF the line gives 6 + 2.3 * 3 = 12.9 ps; 1.5 fF lies outside the 20 ps row's range
    assert len(found) == 1
    assert (found[0]["when"], found[0]["table"], found[0]["load"]) == ("(B)", "cell_fall", 3.0)
    assert found[0]["model_ps"] == pytest.approx(12.9) and found[0]["error_ps"] == pytest.approx(-0.1)
    assert found[0]["error_pct"] == pytest.approx(-100 * 0.1 / 13.0)


def test_a_json_without_the_state_or_its_ranges_fails():
    states = [State({"B": 1}, "negative_unate")]
    with pytest.raises(AcsentError, match="not in the per-cell JSON"):
        unseen.line_compare(line_json("(!B)", []), {0: {}}, Arc("A", "Y", states), "C")
    with pytest.raises(AcsentError, match="no load ranges"):
        unseen.line_compare({"cell": "C", "arcs": [{"pin": "A", "output": "Y", "states": [{"when": "(B)"}]}]},
                            {0: {}}, Arc("A", "Y", states), "C")
    with pytest.raises(AcsentError, match="A->Y: not in the per-cell JSON"):
        unseen.line_compare({"cell": "C", "arcs": []}, {0: {}}, Arc("A", "Y", states), "C")
