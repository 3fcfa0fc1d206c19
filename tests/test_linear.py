import numpy as np
import pytest

from acsent.errors import AcsentError
from acsent.linear import fit_row, fit_table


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
