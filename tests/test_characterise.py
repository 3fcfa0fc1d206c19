import numpy as np
import pytest

from acsent import characterise
from acsent.arcs import Arc, State
from acsent.characterise import ArcModel, input_capacitance, thresholds_from_header, worst_of
from acsent.errors import AcsentError
from acsent.logic import derive_logic
from acsent.netlist import read_cell, topology
from acsent.simulate import Corner, output_drive_fins


def figures(delay, transition, rise_capacitance=0.5, fall_capacitance=0.5, edge=0.0):
    """Grid figures whose charge over the whole edge is the ramp's plus edge."""
    return {"cell_rise": delay, "cell_fall": delay, "rise_transition": transition, "fall_transition": transition,
            "rise_capacitance": rise_capacitance, "fall_capacitance": fall_capacitance,
            "rise_edge_capacitance": rise_capacitance + edge, "fall_edge_capacitance": fall_capacitance + edge}


def two_state_model(first, second):
    arc = Arc("A", "Y", [State({"B": 0}, "negative_unate"), State({"B": 1}, "negative_unate")])
    model = ArcModel(arc, [None, None], [5.0, 10.0], [1.0, 2.0])
    model.results = {0: {p: first[p] for p in first}, 1: {p: second[p] for p in second}}
    return model


def test_default_group_takes_the_largest_table_by_table_in_either_order():
    points = [(5.0, 1.0), (5.0, 2.0), (10.0, 1.0), (10.0, 2.0)]
    slow = {p: figures(20.0, 7.0) for p in points}
    fast = {p: figures(10.0, 9.0) for p in points}
    for model in (two_state_model(slow, fast), two_state_model(fast, slow)):
        tables = model.default_tables()
        assert np.all(tables["cell_rise"] == 20.0)
        # the transition is the largest one, not the slowest state's
        assert np.all(tables["rise_transition"] == 9.0)


def test_default_table_where_the_slowest_state_changes_between_grid_points():
    """Delays of two states cross inside the grid; each default entry is the larger, and off the grid the
    interpolated default lies within the bound of the larger of the two states' values there."""
    points = [(s, c) for s in (5.0, 10.0) for c in (1.0, 2.0)]
    first = {(s, c): figures(9.0 + 4 * c, 5.0 + c) for s, c in points}
    second = {(s, c): figures(12.0 + 2 * c, 6.0 + 0.5 * c) for s, c in points}
    for model in (two_state_model(first, second), two_state_model(second, first)):
        tables = model.default_tables()
        # the second state is slower at 1 fF (14 ps against 13 ps), the first at 2 fF (17 ps against 16 ps)
        assert tables["cell_rise"].tolist() == [[14.0, 17.0], [14.0, 17.0]]
        assert tables["rise_transition"].tolist() == [[6.5, 7.0], [6.5, 7.0]]
        # off the grid at 1.5 fF both states give 15 ps; the default gives 15.5 ps, within 5 %
        middle = characterise.grid.bilinear([5.0, 10.0], [1.0, 2.0], tables["cell_rise"], 7.0, 1.5)
        assert middle == pytest.approx(15.5)
        largest = max(9.0 + 4 * 1.5, 12.0 + 2 * 1.5)
        assert 0 <= middle - largest <= 0.05 * largest


def test_input_capacitance_takes_the_largest_state_in_either_order():
    logic = derive_logic(topology(read_cell("NAND2xp5_ASAP7_75t_R")))
    points = [(s, c) for s in (5.0, 10.0, 20.0) for c in (0.36, 0.72)]
    for small, large in ((0.4, 0.6), (0.6, 0.4)):
        models = []
        for pin, side in (("A", "B"), ("B", "A")):
            arc = Arc(pin, "Y", [State({side: 1}, "negative_unate"), State({side: 1}, "negative_unate")])
            model = ArcModel(arc, [None, None], [5.0, 10.0, 20.0], [0.36, 0.72])
            # the output's edge at the second slew and the first load is 10 ps, so the charge is read at 10 ps
            model.results = {0: {p: figures(1, 9.0, 9.0, 9.0) for p in points},
                             1: {p: figures(1, 9.0, 9.0, 9.0) for p in points}}
            model.results[0][(10.0, 0.36)] = figures(1, 10.0, small, 0.3)
            model.results[1][(10.0, 0.36)] = figures(1, 10.0, large, 0.2)
            for index in (0, 1):
                for slew in (5.0, 20.0):
                    model.results[index][(slew, 0.36)] = figures(1, 9.0, 0.1, 0.1)
            models.append(model)
        capacitance = input_capacitance(logic, models)
        assert capacitance["A"] == (0.6, 0.3)


def self_loaded_model(rise_transition, fall_transition):
    """Charges at 5, 10 and 20 ps that all differ, and the output's edges at 10 ps and the first load."""
    arc = Arc("A", "Y", [State({}, "negative_unate")])
    model = ArcModel(arc, [None], [5.0, 10.0, 20.0], [0.72, 1.44])
    model.results = {0: {}}
    for slew, rise, fall in ((5.0, 0.40, 0.38), (10.0, 0.50, 0.47), (20.0, 0.70, 0.61)):
        for load in (0.72, 1.44):
            model.results[0][(slew, load)] = figures(1, 9.0, rise + load, fall + load)
    model.results[0][(10.0, 0.72)].update(rise_transition=rise_transition, fall_transition=fall_transition)
    return model


@pytest.mark.parametrize("rise_transition, fall_transition, expected", [
    # 14 ps, in the last interval: by hand 0.50 + 0.4 * 0.20 and 0.47 + 0.4 * 0.14, plus the first load
    (12.0, 16.0, (1.22 + 0.08, 1.19 + 0.056)),
    # 7.5 ps, in the first interval: 0.40 + 0.5 * 0.10 and 0.38 + 0.5 * 0.09
    (8.0, 7.0, (1.12 + 0.05, 1.10 + 0.045)),
    # past either end the charge of the end slew holds
    (30.0, 34.0, (1.42, 1.33)),
    (3.0, 3.0, (1.12, 1.10))])
def test_capacitance_at_the_self_loaded_slew(rise_transition, fall_transition, expected):
    logic = derive_logic(topology(read_cell("INVx1_ASAP7_75t_R")))
    capacitance = input_capacitance(logic, [self_loaded_model(rise_transition, fall_transition)])
    assert capacitance["A"] == pytest.approx(expected, abs=1e-12)
    # the second slew's charge, which the rule replaced, is another figure
    if rise_transition != 10.0:
        assert capacitance["A"][0] != pytest.approx(1.22, abs=1e-3)


def test_capacitance_is_midway_between_the_ramp_and_the_whole_edge():
    """The ramp's charge and the whole edge's differ at every index slew and by more at the slower slews; at 14 ps,
    in the last interval, by hand the ramp gives 0.50 + 0.4 * 0.20 = 0.58 fF and the edge 0.62 + 0.4 * 0.38 =
    0.772 fF (rise), so the pin is 0.676 fF, plus the first load."""
    logic = derive_logic(topology(read_cell("INVx1_ASAP7_75t_R")))
    model = self_loaded_model(12.0, 16.0)
    for (slew, load), extra in zip(sorted(model.results[0]), (0.05, 0.05, 0.12, 0.12, 0.30, 0.30)):
        point = model.results[0][(slew, load)]
        point.update(rise_edge_capacitance=point["rise_capacitance"] + extra,
                     fall_edge_capacitance=point["fall_capacitance"] + extra / 2)
    rise, fall = input_capacitance(logic, [model])["A"]
    assert rise == pytest.approx(0.72 + (0.58 + 0.772) / 2, abs=1e-12)
    # fall: ramp 0.47 + 0.4 * 0.14 = 0.526, edge 0.53 + 0.4 * 0.23 = 0.622
    assert fall == pytest.approx(0.72 + (0.526 + 0.622) / 2, abs=1e-12)
    # neither the ramp's charge nor the edge's alone
    assert rise != pytest.approx(0.72 + 0.58, abs=1e-3) and rise != pytest.approx(0.72 + 0.772, abs=1e-3)


def test_capacitance_without_a_grid_run_at_an_index_slew_fails():
    logic = derive_logic(topology(read_cell("INVx1_ASAP7_75t_R")))
    model = self_loaded_model(12.0, 16.0)
    del model.results[0][(20.0, 0.72)]
    with pytest.raises(AcsentError, match="no grid run at 0.72 fF for the input slews 20 ps"):
        input_capacitance(logic, [model])


def test_missing_capacitance_fails():
    logic = derive_logic(topology(read_cell("INVx1_ASAP7_75t_R")))
    with pytest.raises(AcsentError, match="no measured capacitance"):
        input_capacitance(logic, [])


def test_worst_miss_in_either_order():
    small = {"where": ("slew", 0), "error_ps": 1.1, "direct_ps": 10.0, "table": "cell_rise"}
    large = {"where": ("slew", 1), "error_ps": -3.0, "direct_ps": 100.0, "table": "cell_fall"}
    # 3 ps of 100 ps is 0.6 of its 5 ps bound, 1.1 ps of 10 ps is 0.55 of its 2 ps bound
    assert worst_of([small, large])["table"] == "cell_fall"
    assert worst_of([large, small])["table"] == "cell_fall"
    assert worst_of([]) == {}


def test_drive_fins_is_the_smallest_device_of_the_output_stage():
    logic = derive_logic(topology(read_cell("NAND2xp5_ASAP7_75t_R", kind="cdl")))
    assert output_drive_fins(logic, "Y") == 2


def test_header_thresholds_and_a_mismatched_corner():
    header = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
              "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
              "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90, "slew_derate_from_library": 1,
              "path": "header", "operating_conditions": ("PVT_0P7V_25C", {"voltage": 0.7, "temperature": 25})}
    thresholds = thresholds_from_header(header)
    assert (thresholds.slew_lower, thresholds.slew_upper) == (0.1, 0.9)
    with pytest.raises(AcsentError, match="rise and fall thresholds differ"):
        thresholds_from_header({**header, "slew_upper_threshold_pct_fall": 80})
    characterise.check_corner(header, Corner())
    with pytest.raises(AcsentError, match="operating condition"):
        characterise.check_corner(header, Corner(temp=27.0))


def test_state_deck_refuses_a_state_that_does_not_sensitise():
    deck = characterise.state_deck("NAND2xp5_ASAP7_75t_R", "A", "Y", {"B": 1}, Corner())
    assert "v_b B 0 0.7" in deck.text
    with pytest.raises(AcsentError, match="not sensitised"):
        characterise.state_deck("NAND2xp5_ASAP7_75t_R", "A", "Y", {"B": 0}, Corner())


def test_range_change_is_the_difference_of_the_ends_and_refuses_an_empty_range():
    low = {"cell_rise": 40.0, "cell_fall": 50.0}
    high = {"cell_rise": 52.0, "cell_fall": 47.0}
    change = characterise.range_change(low, high, 1.0, 5.0)
    assert change["change_ps"] == {"cell_rise": 12.0, "cell_fall": -3.0}
    assert change["sensitivity_ps_per_ff"] == {"cell_rise": 3.0, "cell_fall": -0.75}
    assert change["range_delay_ps"] == {"cell_rise": [40.0, 52.0], "cell_fall": [50.0, 47.0]}
    assert characterise.range_change(high, low, 1.0, 5.0)["change_ps"] == {"cell_rise": -12.0, "cell_fall": 3.0}
    for ends in ((5.0, 5.0), (5.0, 1.0)):
        with pytest.raises(AcsentError, match="is empty"):
            characterise.range_change(low, high, *ends)


def test_own_figures_picks_the_arc_output_and_refuses_a_record_without_it():
    record = {"timepoints": 300.0, "outputs": {"CON": {"cell_rise": 20.0}, "SN": {"cell_rise": 45.0}}}
    assert characterise.own_figures(record, "SN")["cell_rise"] == 45.0
    assert characterise.own_figures(record, "CON")["cell_rise"] == 20.0
    for garbled in ({"timepoints": 300.0}, {"outputs": [1, 2]}, {"outputs": {"CON": {"cell_rise": 20.0}}}):
        with pytest.raises(AcsentError, match="no figures of SN"):
            characterise.own_figures(garbled, "SN")


def test_from_output_states_keep_the_tables_of_their_one_edge():
    rise, fall = State({"A": 1}, "negative_unate", "combinational_rise"), State({"A": 0}, "negative_unate",
                                                                               "combinational_fall")
    assert characterise.state_tables(rise) == ("cell_rise", "rise_transition")
    assert characterise.state_tables(fall) == ("cell_fall", "fall_transition")
    assert characterise.state_tables(State({}, "positive_unate")) == ("cell_rise", "cell_fall", "rise_transition",
                                                                     "fall_transition")


def port_check(run_delay, table_delay):
    return {"when": "(!A * !B * CI)", "pin": "A", "slew_ps": 10.0, "load_ff": 5.76, "edge": "fall",
            "port_transition_ps": 119.1, "run_delay_ps": run_delay, "table_delay_ps": table_delay,
            "error_pct": 100 * (table_delay - run_delay) / run_delay}


def test_port_check_against_the_arc_bound_in_both_directions():
    """5 % of 75.58 ps is 3.779 ps: just inside passes, just past fails, above and below alike."""
    for sign in (1, -1):
        assert characterise.port_check_miss(port_check(75.58, 75.58 + sign * 3.77)) == {}
        miss = characterise.port_check_miss(port_check(75.58, 75.58 + sign * 3.79))
        assert miss["fails"] and miss["error_ps"] == pytest.approx(sign * 3.79)
        assert miss["table"] == "cell_fall against a run in which A switches the port"
    # under 40 ps the 2 ps floor holds
    assert characterise.port_check_miss(port_check(20.0, 21.99)) == {}
    assert characterise.port_check_miss(port_check(20.0, 22.01))["fails"]


def other_output_model(records):
    from acsent.arcs import Arc, State
    model = ArcModel(Arc("A", "SN", [State({"B": 1, "CI": 1}, "negative_unate")]), [None], [5.0], [1.0])
    model.other_loads = {0: records}
    return model


def other_output_record(output, slope, delay=30.0, low=0.72, high=46.08):
    ends = {"cell_rise": [delay, delay], "cell_fall": [delay, delay + slope * (high - low)]}
    return {"output": output, "slew_ps": 10.0, "load_ff": 5.76,
            "delay_ps": {"cell_rise": delay, "cell_fall": delay}, "range_ff": [low, high],
            **characterise.range_change({k: v[0] for k, v in ends.items()}, {k: v[1] for k, v in ends.items()},
                                        low, high)}


@pytest.mark.parametrize("delay, allowed", [(30.0, 2.0), (100.0, 5.0)])
def test_other_output_load_just_past_the_bound_leaves_the_cell_out(delay, allowed):
    from acsent.characterise import other_output_effect
    span = 46.08 - 0.72
    past = other_output_effect([other_output_model([other_output_record("CON", allowed / span * 1.001, delay)])])
    inside = other_output_effect([other_output_model([other_output_record("CON", -allowed / span * 0.999, delay)])])
    assert past["fails"] and past["change_ps"] == pytest.approx(allowed * 1.001)
    assert not inside["fails"] and inside["share"] == pytest.approx(0.999)
    assert (past["arc"], past["when"], past["table"]) == ("A->SN", "(B * CI)", "cell_fall")


def test_the_larger_of_two_outputs_decides_in_either_order():
    from acsent.characterise import other_output_effect
    small, large = other_output_record("CON", 0.01), other_output_record("X", 0.2)
    for records in ([small, large], [large, small]):
        effect = other_output_effect([other_output_model(records)])
        assert effect["output"] == "X" and effect["fails"]
    effect = other_output_effect([other_output_model([small]), other_output_model([large])])
    assert effect["output"] == "X"
    assert other_output_effect([other_output_model([small])])["fails"] is False


def test_a_cell_with_one_output_has_no_other_output_effect():
    from acsent.characterise import other_output_effect
    assert other_output_effect([other_output_model([])]) == {}


def test_garbled_other_output_records_fail():
    from acsent.characterise import other_output_effect
    record = other_output_record("CON", 0.1)
    del record["range_ff"]
    with pytest.raises(AcsentError, match="garbled other-output record"):
        other_output_effect([other_output_model([record])])
    record = other_output_record("CON", 0.1)
    record["range_ff"] = [2.0, 2.0]
    with pytest.raises(AcsentError, match="empty range"):
        other_output_effect([other_output_model([record])])
    record = other_output_record("CON", 0.1)
    record["change_ps"]["cell_fall"] = "fast"
    with pytest.raises(AcsentError, match="garbled other-output record"):
        other_output_effect([other_output_model([record])])
