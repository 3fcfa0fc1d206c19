import numpy as np
import pytest

from acsent.errors import AcsentError
from acsent.linear import fit_row, fit_table, state_fits, worst_residual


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
    states = [{"when": when, "linear": {"cell_rise": rows, "cell_fall": []}} for when, rows in rows_by_state]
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
               "linear": {"cell_fall": [row(5.0, 0.3, 2.0)], "fall_transition": [row(5.0, 0.1, 2.0)]}}
    data = {"cell": "FAx1_ASAP7_75t_R", "arcs": [{"pin": "CON", "output": "SN", "index_2": [1.0, 2.0, 4.0],
                                                  "states": [falling]}]}
    worst = worst_residual(data)
    assert worst["table"] == "cell_fall" and worst["residual_ps"] == 0.3
    assert state_fits(falling, "cell_rise") is None
    garbled = {"when": "(B)", "linear": {"cell_fall": [row(5.0, 0.3, 2.0)]}}
    with pytest.raises(AcsentError, match=r"a state \(B\) has no cell_rise fits"):
        state_fits(garbled, "cell_rise")
    del falling["linear"]["cell_fall"]
    with pytest.raises(AcsentError, match="has no cell_fall fits"):
        worst_residual(data)
