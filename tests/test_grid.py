import numpy as np
import pytest

from acsent import grid
from acsent.errors import AcsentError

SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [0.72, 1.44, 2.88]
# curved in both axes, so interpolating in the wrong interval of either axis gives another value
TABLE = np.array([[3.0 + 2.0 * s + 7.0 * c + 0.05 * s * c + 0.01 * s * s + 0.5 * c * c for c in LOADS]
                  for s in SLEWS])


def by_hand(x, y, i, j):
    x0, x1, y0, y1 = SLEWS[i], SLEWS[i + 1], LOADS[j], LOADS[j + 1]
    f00, f10, f01, f11 = TABLE[i, j], TABLE[i + 1, j], TABLE[i, j + 1], TABLE[i + 1, j + 1]
    low = f00 + (f10 - f00) * (x - x0) / (x1 - x0)
    high = f01 + (f11 - f01) * (x - x0) / (x1 - x0)
    return low + (high - low) * (y - y0) / (y1 - y0)


def test_corners_all_differ_and_every_row_and_column_bends():
    corners = [TABLE[0, 0], TABLE[0, -1], TABLE[-1, 0], TABLE[-1, -1]]
    assert len(set(corners)) == 4
    for axis, values in ((0, SLEWS), (1, LOADS)):
        slopes = np.diff(TABLE, axis=axis) / np.diff(values).reshape((-1, 1) if axis == 0 else (1, -1))
        assert np.all(np.abs(np.diff(slopes, axis=axis)) > 0.01)


def test_on_grid_is_exact():
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, s, c) == pytest.approx(TABLE[i, j], abs=1e-12)


@pytest.mark.parametrize("x, y, i, j", [
    (7.0, 1.0, 0, 0),       # off the grid in both axes, first interval
    (13.0, 2.0, 1, 1),      # off the grid in both axes, inner interval
    (33.0, 2.5, 2, 1),      # last interval in both axes
    (33.0, 0.72, 2, 0),     # last slew interval, on a load
    (5.0, 2.2, 0, 1),       # last load interval, on a slew
])
def test_off_grid(x, y, i, j):
    assert grid.bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(by_hand(x, y, i, j), rel=1e-12)


def test_agrees_with_a_second_implementation():
    from acsent.unseen import interpolate
    for x, y in ((7.0, 1.0), (13.0, 2.0), (33.0, 2.5), (39.9, 2.87)):
        assert grid.bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(interpolate((SLEWS, LOADS, TABLE), x, y), rel=1e-12)
    with pytest.raises(AcsentError, match="cannot interpolate"):
        interpolate((SLEWS, LOADS, TABLE), 50.0, 2.0)


def test_extrapolates_linearly_past_the_last_index():
    assert grid.bilinear(SLEWS, LOADS, TABLE, 50.0, 2.88) == pytest.approx(by_hand(50.0, 2.88, 2, 1), rel=1e-12)


def test_bad_tables_fail():
    with pytest.raises(AcsentError, match="table is"):
        grid.bilinear(SLEWS, LOADS, TABLE[:, :2], 7.0, 1.0)
    with pytest.raises(AcsentError, match="must increase"):
        grid.bilinear([5.0, 5.0, 20.0, 40.0], LOADS, TABLE, 7.0, 1.0)


def test_allowed_error_switches_at_forty_picoseconds():
    assert grid.allowed_error(39.9, 5, 2) == 2
    assert grid.allowed_error(40.1, 5, 2) == pytest.approx(2.005)


def test_refine_splits_missed_intervals_only():
    slews, loads, capped = grid.refine(SLEWS, LOADS, [("slew", 2), ("load", 0)], 13)
    assert slews == [5.0, 10.0, 20.0, 30.0, 40.0]
    assert loads == [0.72, 1.08, 1.44, 2.88]
    assert not capped


def test_refine_stops_at_the_axis_limit():
    slews, loads, capped = grid.refine(SLEWS, LOADS, [("slew", 0), ("slew", 1)], 5)
    assert slews == SLEWS and capped
    slews, _, capped = grid.refine(SLEWS, LOADS, [("slew", 0)], 5)
    assert slews == [5.0, 7.5, 10.0, 20.0, 40.0] and not capped


def test_midpoint_error_of_a_parabola_by_hand():
    values = [0.0, 1.0, 3.0, 4.0]
    row = [v * v for v in values]
    # linear interpolation at 2 gives (1 + 9) / 2 = 5 against 4
    assert grid.midpoint_error(values, row, 1) == pytest.approx(1.0)
    assert grid.midpoint_error([0.0, 1.0], [0.0, 1.0], 0) == float("inf")


def test_midpoint_error_takes_the_larger_curvature_in_either_order():
    values = [0.0, 1.0, 2.0, 3.0]
    left = [0.0, 0.0, 1.0, 2.0]     # bend of 1 at x = 1, none at x = 2
    right = [2.0, 1.0, 0.0, 0.0]    # none at x = 1, bend of 1 at x = 2
    # second divided difference 1 over an interval of width 1: 1 / 8
    assert grid.midpoint_error(values, left, 1) == pytest.approx(0.125)
    assert grid.midpoint_error(values, right, 1) == pytest.approx(0.125)


def selected(table, share=1.0):
    return {where for _, where in grid.selected_check_points([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], [table],
                                                             100.0 * share, 0.0)}


def test_checks_follow_the_predicted_error_just_either_side_of_the_bound():
    # a bend b at slew 2 predicts b / 4 at the midpoint of slew interval 0, against 10 % of 10 + b / 2,
    # so the check is run once b passes 5
    def table(bend):
        return np.array([[10.0, 10.5, 11.0], [10.0 + bend, 10.5 + bend, 11.0 + bend], [10.0, 10.5, 11.0],
                         [10.0, 10.5, 11.0]])
    assert ("slew", 0) not in selected(table(4.9), share=0.1)
    assert ("slew", 0) in selected(table(5.1), share=0.1)


def test_last_intervals_follow_the_predicted_error_too():
    # a plane has no curvature, so no interval is checked, the last ones included
    flat = np.array([[1.0 + s + 2 * c for c in (1.0, 2.0, 3.0)] for s in (1.0, 2.0, 3.0, 4.0)])
    assert selected(flat) == set()
    # a bend b at slew 3 predicts b / 4 at the midpoint of the last slew interval, against 10 % of 10 + b / 2
    def table(bend):
        return np.array([[10.0, 10.5, 11.0], [10.0, 10.5, 11.0], [10.0 + bend, 10.5 + bend, 11.0 + bend],
                         [10.0, 10.5, 11.0]])
    assert ("slew", 2) not in selected(table(4.9), share=0.1)
    assert ("slew", 2) in selected(table(5.1), share=0.1)
    # a bend c at load 2 predicts c / 4 at the midpoint of the last load interval, against 10 % of 10.75 + c / 2,
    # so the check is run once c passes 5.375
    assert ("load", 1) not in selected(np.array([[10.0, 10.5 + 5.3, 11.0]] * 4), share=0.1)
    assert ("load", 1) in selected(np.array([[10.0, 10.5 + 5.45, 11.0]] * 4), share=0.1)


def test_the_most_curved_table_chooses_the_check_in_either_order():
    flat = np.array([[10.0, 10.5, 11.0]] * 4)
    bent = np.array([[10.0, 10.5, 11.0], [15.1, 15.6, 16.1], [10.0, 10.5, 11.0], [10.0, 10.5, 11.0]])
    for tables in ([flat, bent], [bent, flat]):
        chosen = {where for _, where in grid.selected_check_points([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], tables,
                                                                   10.0, 0.0)}
        assert ("slew", 0) in chosen
    assert ("slew", 0) not in {where for _, where in grid.selected_check_points(
        [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], [flat, flat], 10.0, 0.0)}
