import math

import numpy as np
import pytest

from acsent.errors import AcsentError
from acsent.linear import (fit_row, fit_table, line_fit, listed_rows, load_range, playback, range_summary, state_fits,
                           worst_residual)


def test_exact_line():
    fit = fit_row([1.0, 2.0, 4.0], [12.0, 17.0, 27.0])
    assert fit["zeta_ps_per_ff"] == pytest.approx(5.0)
    assert fit["d0_ps"] == pytest.approx(7.0)
    assert fit["max_residual_ps"] == pytest.approx(0.0, abs=1e-9)


def test_residual_picks_the_largest_in_either_order():
    loads = [0.0, 1.0, 2.0, 3.0]
    first = fit_row(loads, [0.0, 1.5, 2.0, 3.0])
    second = fit_row(loads[::-1], [3.0, 2.0, 1.5, 0.0])
    assert first["max_residual_load_ff"] == second["max_residual_load_ff"] == 1.0
    assert abs(first["max_residual_ps"]) == pytest.approx(abs(second["max_residual_ps"]))


def test_bad_rows_fail():
    with pytest.raises(AcsentError):
        fit_row([1.0], [2.0])
    with pytest.raises(AcsentError):
        fit_row([1.0, 2.0], [2.0, float("nan")])
    with pytest.raises(AcsentError):
        fit_table([5.0, 10.0], [1.0, 2.0], np.ones((3, 2)))


def json_with(rows_by_state, loads=(1.0, 2.0, 4.0)):
    states = [{"when": when, "whole_row_line": {"cell_rise": rows, "cell_fall": []}} for when, rows in rows_by_state]
    return {"cell": "NAND2xp5_ASAP7_75t_R", "arcs": [{"pin": "A", "output": "Y", "index_2": list(loads),
                                                     "states": states}]}


def row(slew, residual, load):
    return {"slew_ps": slew, "d0_ps": 10.0, "zeta_ps_per_ff": 2.0, "max_residual_ps": residual,
            "max_residual_load_ff": load}


def test_worst_residual_in_either_order_with_its_place():
    small, large = row(5.0, 0.2, 1.0), row(40.0, -0.5, 4.0)
    for rows in ([small, large], [large, small]):
        worst = worst_residual(json_with([("(B)", rows)]))
        # the delay there is 10 + 2 * 4 - 0.5 = 17.5 ps
        assert worst["residual_ps"] == -0.5 and worst["slew_ps"] == 40.0
        assert worst["load_index"] == 3 and worst["loads"] == 3
        assert worst["residual_pct"] == pytest.approx(-100 * 0.5 / 17.5)
    first, second = ("(B)", [small]), ("(!B)", [large])
    assert worst_residual(json_with([first, second]))["when"] == "(!B)"
    assert worst_residual(json_with([second, first]))["when"] == "(!B)"


def test_worst_residual_off_the_axis_or_empty_fails():
    with pytest.raises(AcsentError, match="not on the load axis"):
        worst_residual(json_with([("", [row(5.0, 0.1, 3.0)])]))
    with pytest.raises(AcsentError, match="no linear fits"):
        worst_residual(json_with([("", [])]))


def test_zeta_against_a_difference_quotient_of_two_runs(session):
    """zeta of INVx1 cell_fall at 20 ps over the kit's loads against two direct runs at the ends of the row."""
    from acsent.characterise import state_deck
    from acsent.measure import Thresholds
    from acsent.simulate import ArcBench, Corner
    bench = ArcBench(session, state_deck("INVx1_ASAP7_75t_R", "A", "Y", {}, Corner()), Thresholds())
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    delays = [bench.run(20.0, load)["cell_fall"] for load in loads]
    session.remove_circuit()
    zeta = fit_row(loads, delays)["zeta_ps_per_ff"]
    # hand difference quotient of the two end runs; a factor of 2 or a swapped edge is far outside 10 %
    quotient = (delays[-1] - delays[0]) / (loads[-1] - loads[0])
    assert zeta == pytest.approx(quotient, rel=0.10)


def test_worst_residual_of_a_negative_delay_is_a_share_of_its_magnitude():
    negative = {"slew_ps": 320.0, "d0_ps": -10.0, "zeta_ps_per_ff": 2.0, "max_residual_ps": 0.4,
                "max_residual_load_ff": 2.0}
    worst = worst_residual(json_with([("", [negative])]))
    # -10 + 2 * 2 + 0.4 = -5.6 ps
    assert worst["delay_ps"] == pytest.approx(-5.6)
    assert worst["residual_pct"] == pytest.approx(100 * 0.4 / 5.6)


def test_a_one_edge_state_counts_its_own_edge_and_a_missing_table_fails():
    """A state of an arc from an output port fits the tables of its one edge only; any other state that lacks a
    table is garbled."""
    falling = {"when": "(!A * !B * CI)", "timing_type": "combinational_fall",
               "whole_row_line": {"cell_fall": [row(5.0, 0.3, 2.0)], "fall_transition": [row(5.0, 0.1, 2.0)]}}
    data = {"cell": "FAx1_ASAP7_75t_R", "arcs": [{"pin": "CON", "output": "SN", "index_2": [1.0, 2.0, 4.0],
                                                  "states": [falling]}]}
    worst = worst_residual(data)
    assert worst["table"] == "cell_fall" and worst["residual_ps"] == 0.3
    assert state_fits(falling, "cell_rise") is None
    garbled = {"when": "(B)", "whole_row_line": {"cell_fall": [row(5.0, 0.3, 2.0)]}}
    with pytest.raises(AcsentError, match=r"a state \(B\) has no cell_rise fits"):
        state_fits(garbled, "cell_rise")
    del falling["whole_row_line"]["cell_fall"]
    with pytest.raises(AcsentError, match="has no cell_fall fits"):
        worst_residual(data)


def test_line_of_three_points_against_a_hand_least_squares_fit():
    # loads 1, 2, 4 fF and 5, 9, 14 ps: mean load 7/3, mean delay 28/3, Sxx = 42/9, Sxy = 123/9
    fit = line_fit([1.0, 2.0, 4.0], [5.0, 9.0, 14.0])
    assert fit["zeta_ps_per_ff"] == pytest.approx(123 / 42, rel=1e-12)
    assert fit["d0_ps"] == pytest.approx(28 / 3 - 123 / 42 * 7 / 3, rel=1e-12)
    # residuals 3/7, -9/14, 3/14 over one degree of freedom
    variance = (3 / 7) ** 2 + (9 / 14) ** 2 + (3 / 14) ** 2
    assert fit["zeta_stderr_ps_per_ff"] == pytest.approx(math.sqrt(variance / (42 / 9)), rel=1e-12)
    assert fit["d0_stderr_ps"] == pytest.approx(math.sqrt(variance * (1 / 3 + (7 / 3) ** 2 / (42 / 9))), rel=1e-12)
    # the same points in another order give the same line
    assert line_fit([4.0, 1.0, 2.0], [14.0, 5.0, 9.0])["zeta_ps_per_ff"] == pytest.approx(123 / 42, rel=1e-12)
    assert line_fit([1.0, 2.0], [5.0, 9.0])["zeta_stderr_ps_per_ff"] is None


def test_bad_lines_fail():
    with pytest.raises(AcsentError, match="two or more loads"):
        line_fit([1.0], [2.0])
    with pytest.raises(AcsentError, match="two different loads"):
        line_fit([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(AcsentError, match="must be numbers"):
        line_fit([1.0, 2.0], [2.0, float("nan")])
    with pytest.raises(AcsentError, match="two or more different grid loads"):
        load_range([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(AcsentError, match="not between grid loads"):
        load_range([1.0, 2.0], [2.0, 3.0], [(2.5, 3.0)])


LOADS = [1.0, 2.0, 4.0, 8.0]


def test_range_stops_before_a_curved_low_end_and_keeps_a_point_just_inside():
    # on the line 10 + 2 C from 2 fF up, 0 ps at 1 fF; a check point at 3 fF 1.99 ps under the line (bound 2 ps)
    found = load_range(LOADS, [0.0, 14.0, 18.0, 26.0], [(3.0, 14.01)])
    assert (found["low_ff"], found["high_ff"]) == (2.0, 8.0)
    assert found["d0_ps"] == pytest.approx(10.0) and found["zeta_ps_per_ff"] == pytest.approx(2.0)
    assert (found["grid_points"], found["check_points"]) == (3, 1)
    assert found["worst_error_ps"] == pytest.approx(1.99) and found["worst_error_load_ff"] == 3.0
    assert not found["listed"] and not found["reaches_smallest_load"]
    # refitted over all four grid loads: zeta = 90.5 / 28.75, and the line misses the 0 ps point the most
    zeta = 90.5 / 28.75
    stop = found["stopped_by"]
    assert (stop["load_ff"], stop["kind"]) == (1.0, "grid")
    assert stop["error_ps"] == pytest.approx(14.5 - 3.75 * zeta + zeta)


def test_a_check_point_that_misses_ends_the_range_where_every_grid_point_holds():
    # every grid point on 10 + 2 C; the check point at 3 fF is 2.01 ps under the line
    found = load_range(LOADS, [12.0, 14.0, 18.0, 26.0], [(3.0, 13.99)])
    assert (found["low_ff"], found["grid_points"], found["check_points"]) == (4.0, 2, 0)
    assert found["listed"]
    assert found["stopped_by"]["kind"] == "check" and found["stopped_by"]["error_ps"] == pytest.approx(2.01)
    assert found["zeta_stderr_ps_per_ff"] is None


def test_the_percent_side_of_the_bound():
    # 100 + 2 C: at 3 fF the line gives 106 ps, and 5 % of the run is the bound
    inside = load_range([1.0, 2.0, 4.0], [102.0, 104.0, 108.0], [(3.0, 101.0)])
    assert inside["low_ff"] == 1.0 and inside["reaches_smallest_load"] and not inside["listed"]
    past = load_range([1.0, 2.0, 4.0], [102.0, 104.0, 108.0], [(3.0, 100.9)])
    # the check point lies between the two largest loads, so no range holds a line
    assert past["low_ff"] == 4.0 and past["d0_ps"] is None and past["listed"]


def test_two_largest_loads_that_miss_leave_no_line():
    found = load_range(LOADS, [12.0, 14.0, 18.0, 26.0], [(6.0, 30.0)])
    assert (found["low_ff"], found["high_ff"], found["grid_points"]) == (8.0, 8.0, 1)
    assert found["d0_ps"] is None and found["zeta_ps_per_ff"] is None and found["listed"]
    assert found["stopped_by"]["load_ff"] == 6.0


def range_row(slew, d0, zeta, low=1.0, high=8.0):
    return {"slew_ps": slew, "d0_ps": d0, "zeta_ps_per_ff": zeta, "low_ff": low, "high_ff": high}


# d0 5, 7, 12 ps and zeta 2.0, 2.6, 3.9 ps/fF at 10, 20 and 40 ps: not linear in slew, and every corner differs
ROWS = [range_row(10.0, 5.0, 2.0), range_row(20.0, 7.0, 2.6, low=2.0), range_row(40.0, 12.0, 3.9)]


def test_playback_between_slew_rows_by_hand():
    # 15 ps, 3 fF: half way, d0 6, zeta 2.3
    assert playback(ROWS, 15.0, 3.0) == pytest.approx(6.0 + 2.3 * 3.0)
    # the last interval, a quarter of the way from 20 to 40 ps at 5 fF: d0 8.25, zeta 2.925
    assert playback(ROWS, 25.0, 5.0) == pytest.approx(8.25 + 2.925 * 5.0)
    # on the middle row itself, and the top row at its largest load
    assert playback(ROWS, 20.0, 3.0) == pytest.approx(7.0 + 2.6 * 3.0)
    assert playback(ROWS, 40.0, 8.0) == pytest.approx(12.0 + 3.9 * 8.0)


def test_playback_outside_a_range_or_a_row_without_a_line_gives_nothing():
    # 1.5 fF lies in the 10 ps row's range but not in the 20 ps row's
    assert playback(ROWS, 15.0, 1.5) is None
    assert playback(ROWS, 45.0, 3.0) is None and playback(ROWS, 5.0, 3.0) is None
    assert playback(ROWS, 30.0, 9.0) is None
    empty = [ROWS[0], {**ROWS[1], "d0_ps": None, "zeta_ps_per_ff": None}, ROWS[2]]
    assert playback(empty, 30.0, 3.0) is None
    assert playback(empty, 12.0, 3.0) is None


def test_garbled_playback_rows_fail():
    with pytest.raises(AcsentError, match="garbled"):
        playback([ROWS[0], {"slew_ps": 20.0}], 15.0, 3.0)
    with pytest.raises(AcsentError, match="increasing slews"):
        playback([ROWS[1], ROWS[0]], 15.0, 3.0)
    with pytest.raises(AcsentError, match="increasing slews"):
        playback([ROWS[0]], 10.0, 3.0)


def range_json(worsts):
    """A per-cell JSON whose rows have the given worst errors (ps, %), one row each."""
    rows = []
    for slew, (error_ps, error_pct) in zip((5.0, 10.0, 20.0), worsts):
        row = {"slew_ps": slew, **load_range([1.0, 2.0, 4.0], [12.0, 14.0, 18.0]), "grid_ps": [12.0, 14.0, 18.0],
               "check_ps": []}
        row.update(worst_error_ps=error_ps, worst_error_pct=error_pct, worst_error_load_ff=2.0)
        rows.append(row)
    return {"cell": "INVx1_ASAP7_75t_R", "arcs": [{"pin": "A", "output": "Y", "index_2": [1.0, 2.0, 4.0],
                                                   "states": [{"when": "", "side": {},
                                                               "load_range": {"cell_rise": rows}}]}]}


def test_the_summary_picks_the_larger_worst_error_in_either_order():
    # 1.5 ps on 15 ps is 0.75 of its 2 ps bound; 3 ps on 100 ps is 0.6 of its 5 ps bound
    small, large = (3.0, 3.0), (1.5, 10.0)
    for order in ([small, large], [large, small]):
        worst = range_summary(range_json(order))["worst"]
        assert (worst["error_ps"], worst["share"]) == (1.5, pytest.approx(0.75))
    summary = range_summary(range_json([small]))
    assert summary["rows"] == 1 and summary["reaching"] == 1 and summary["median_share"] == 1.0
    assert summary["listed"] == {}


def test_a_listed_row_is_keyed_by_its_cell_arc_state_edge_and_slew():
    data = range_json([(1.0, 5.0)])
    row = load_range(LOADS, [12.0, 14.0, 18.0, 26.0], [(3.0, 13.99)])
    data["arcs"][0]["states"][0].update(side={"B": 1, "A1": 0}, load_range={"cell_fall": [{"slew_ps": 320.0, **row}]})
    listed = listed_rows(data)
    assert list(listed) == ["acsent-own:line:INVx1_ASAP7_75t_R/A->Y/A1=0,B=1/fall/320ps"]
    assert "from 4 to 8 fF, 2 grid loads" in listed["acsent-own:line:INVx1_ASAP7_75t_R/A->Y/A1=0,B=1/fall/320ps"]
    assert "check point at 3 fF by +2.010 ps" in listed["acsent-own:line:INVx1_ASAP7_75t_R/A->Y/A1=0,B=1/fall/320ps"]
