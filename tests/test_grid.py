import numpy as np
import pytest

from acsent import grid
from acsent.errors import AcsentError

SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [0.72, 1.44, 2.88]
# every corner differs, and the surface is not bilinear, so each cell has its own coefficients
TABLE = np.array([[3.0 + 2.0 * s + 7.0 * c + 0.05 * s * c + 0.01 * s * s for c in LOADS] for s in SLEWS])


def by_hand(x, y, i, j):
    x0, x1, y0, y1 = SLEWS[i], SLEWS[i + 1], LOADS[j], LOADS[j + 1]
    f00, f10, f01, f11 = TABLE[i, j], TABLE[i + 1, j], TABLE[i, j + 1], TABLE[i + 1, j + 1]
    low = f00 + (f10 - f00) * (x - x0) / (x1 - x0)
    high = f01 + (f11 - f01) * (x - x0) / (x1 - x0)
    return low + (high - low) * (y - y0) / (y1 - y0)


def test_corners_all_differ():
    corners = [TABLE[0, 0], TABLE[0, -1], TABLE[-1, 0], TABLE[-1, -1]]
    assert len(set(corners)) == 4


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
