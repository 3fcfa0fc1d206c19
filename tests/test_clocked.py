import math
import os
import re

import numpy as np
import pytest

from acsent import clocked, clocked_liberty, clocked_unseen, liberty, measure, pool
from acsent.characterise import corner_thresholds
from acsent.clocked import PICO, Response, Trial
from acsent.errors import AcsentError, SimulationError
from acsent.measure import FEMTO, Thresholds
from acsent.netlist import read_cell
from acsent.sequential import storage_arcs
from acsent.simulate import Corner

FLIP_FLOP = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
VDD = 0.7


@pytest.fixture(scope="module")
def cells():
    corner = Corner()
    thresholds = corner_thresholds("R", corner)
    return {name: clocked.prepare(read_cell(name), corner, thresholds) for name in (FLIP_FLOP, LATCH)}


@pytest.fixture
def worker(session):
    """The in-process worker store that the search and table tasks use, as a pool worker holds it."""
    store = pool.worker_store()
    before = dict(store)
    store["session"] = session
    yield store
    if store.get("clocked") is not None:
        session.remove_circuit()
    store.clear()
    store.update(before)


def test_judge_passes_just_inside_the_pushout_and_fails_just_past():
    settled = 40 * PICO
    inside = clocked.judge(Response(43.99 * PICO, 10 * PICO, True), settled)
    past = clocked.judge(Response(44.01 * PICO, 10 * PICO, True), settled)
    assert inside[0] and inside[1] == pytest.approx(-0.00025)
    assert not past[0] and past[1] == pytest.approx(0.00025)
    assert clocked.judge(Response(40.3 * PICO, 10 * PICO, True), settled, criterion=0.01)[0]
    assert not clocked.judge(Response(40.3 * PICO, 10 * PICO, True), settled, criterion=0.0)[0]


def test_judge_fails_an_output_that_never_arrives_or_does_not_settle():
    assert clocked.judge(None, 40 * PICO) == (False, None)
    # on time, but it came back across the threshold
    passed, margin = clocked.judge(Response(41 * PICO, 10 * PICO, False), 40 * PICO)
    assert not passed and margin == pytest.approx(41 / 40 - 1.1)


def step_trial(edge, margin=None):
    """A trial that passes from edge on, with margin(offset) where given and None otherwise, and its offsets run."""
    offsets = []

    def trial(offset):
        offsets.append(offset)
        return Trial(offset, offset >= edge, None if margin is None else margin(offset))
    return trial, offsets


@pytest.mark.parametrize("edge", [7.31 * PICO, -3.77 * PICO, 150.0 * PICO])
@pytest.mark.parametrize("guess", [30 * PICO, -20 * PICO])
def test_search_resolves_a_step_to_its_passing_end_from_either_side(edge, guess):
    trial, offsets = step_trial(edge)
    value, runs = clocked.search(trial, guess)
    assert edge <= value <= edge + clocked.RESOLUTION
    assert runs == len(offsets) == len(set(offsets))
    # the failing end of the bracket is within the resolution too
    assert value - max(o for o in offsets if o < edge) <= clocked.RESOLUTION


@pytest.mark.parametrize("guess", [7.0 * PICO, 7.3 * PICO, 7.31 * PICO, 7.4 * PICO])
def test_search_finds_the_least_passing_offset_next_to_the_guess(guess):
    edge = 7.31 * PICO
    value, _ = clocked.search(step_trial(edge)[0], guess)
    assert edge <= value <= edge + clocked.RESOLUTION


def bisection_runs(edge, guess):
    """Runs of the search on a trial with no margins, which narrows by halving only."""
    return clocked.search(step_trial(edge)[0], guess)[1]


@pytest.mark.parametrize("edge", [7.31 * PICO, -3.77 * PICO, 150.0 * PICO])
@pytest.mark.parametrize("guess", [30 * PICO, -20 * PICO, 0.0])
def test_false_position_on_a_linear_margin_needs_fewer_runs_than_halving(edge, guess):
    trial, _ = step_trial(edge, lambda offset: (edge - offset) / (20 * PICO))
    value, runs = clocked.search(trial, guess)
    assert edge <= value <= edge + clocked.RESOLUTION
    assert runs < bisection_runs(edge, guess)


@pytest.mark.xfail(strict=True, reason="on a convex margin false position keeps moving the passing end and halving "
                                       "only every second run, so it needs 15 runs against 13 by halving")
def test_false_position_on_a_convex_margin_needs_fewer_runs_than_halving():
    edge, guess = 7.31 * PICO, 30 * PICO
    trial, _ = step_trial(edge, lambda offset: 0.3 * (math.exp((edge - offset) / (8 * PICO)) - 1))
    value, runs = clocked.search(trial, guess)
    assert edge <= value <= edge + clocked.RESOLUTION
    assert runs < bisection_runs(edge, guess)


@pytest.mark.parametrize("edge", [7.31 * PICO, 40.0 * PICO])
def test_search_takes_a_known_first_trial_without_running_it_again(edge):
    guess = 20 * PICO
    trial, offsets = step_trial(edge)
    known = trial(guess)
    value, runs = clocked.search(trial, guess, known=known)
    assert edge <= value <= edge + clocked.RESOLUTION
    assert offsets.count(guess) == 1
    assert runs == len(offsets) - 1


def test_search_fails_where_the_bracket_holds_no_change():
    trial, offsets = step_trial(math.inf)
    with pytest.raises(SimulationError, match=r"setup D: the bracket from -1000\.0 to 1000\.0 ps holds no change"):
        clocked.search(trial, 0.0, what="setup D")
    assert max(offsets) <= clocked.BRACKET_REACH
    # 2, 6, ... 510 ps, then the end of the reach at 1000 ps
    assert len(offsets) == 10
    assert max(offsets) == clocked.BRACKET_REACH


def test_search_finds_an_edge_just_inside_the_reach_of_its_last_step():
    value, _ = clocked.search(step_trial(509 * PICO)[0], 0.0)
    assert 509 * PICO <= value <= 509 * PICO + clocked.RESOLUTION


def test_search_finds_an_edge_between_its_last_step_and_the_end_of_the_bracket():
    value, _ = clocked.search(step_trial(990 * PICO)[0], 0.0)
    assert 990 * PICO <= value <= 990 * PICO + clocked.RESOLUTION


def test_a_pulse_search_that_steps_past_zero_still_brackets_the_edge():
    value, _ = clocked.search(step_trial(5 * PICO)[0], 25 * PICO, low=0.0, first_step=clocked.NEAR_STEP)
    assert 5 * PICO <= value <= 5 * PICO + clocked.RESOLUTION


def test_search_fails_one_run_past_its_bracket_limit():
    step = 0.1 * PICO
    # from 0 the steps reach 0.1 ps times 2 ** 11 - 1 on the twelfth run
    inside, offsets = step_trial(150 * PICO)
    value, _ = clocked.search(inside, 0.0, first_step=step)
    assert 150 * PICO <= value <= 150 * PICO + clocked.RESOLUTION
    assert offsets[clocked.BRACKET_RUNS - 1] == pytest.approx(204.7 * PICO)
    past, offsets = step_trial(210 * PICO)
    with pytest.raises(SimulationError, match=f"no pass and fail within {clocked.BRACKET_RUNS} runs"):
        clocked.search(past, 0.0, first_step=step)
    assert len(offsets) == clocked.BRACKET_RUNS


def test_waveform_of_a_full_swing_pair_crosses_at_the_requested_times():
    thresholds = Thresholds()
    # 10 ps between 10 % and 90 % is a 12.5 ps ramp, half of it before the crossing
    points = clocked.waveform(0, [(50 * PICO, 10 * PICO), (200 * PICO, 10 * PICO)], VDD, thresholds)
    expected = [(0.0, 0.0), (43.75, 0.0), (56.25, VDD), (193.75, VDD), (206.25, 0.0)]
    assert np.array(points) / [PICO, 1] == pytest.approx(np.array(expected))
    falling = clocked.waveform(1, [(50 * PICO, 40 * PICO)], VDD, thresholds)
    assert np.array(falling) / [PICO, 1] == pytest.approx(np.array([(0.0, VDD), (25.0, VDD), (75.0, 0.0)]))


def test_waveform_of_a_pulse_shorter_than_its_ramp_is_a_triangle_with_its_crossings_in_place():
    thresholds = Thresholds()
    points = clocked.waveform(0, [(50 * PICO, 20 * PICO), (55 * PICO, 20 * PICO)], VDD, thresholds)
    # a 25 ps ramp from 37.5 ps; the peak share (5 / 25 + 1) / 2 = 0.6 is reached 15 ps in, back at 0 after 30 ps
    expected = [(0.0, 0.0), (37.5, 0.0), (52.5, 0.6 * VDD), (67.5, 0.0)]
    assert np.array(points) / [PICO, 1] == pytest.approx(np.array(expected))
    time, wave = np.array([t for t, _ in points]), np.array([v for _, v in points])
    assert measure.crossing(time, wave, VDD / 2, True) == pytest.approx(50 * PICO)
    assert measure.crossing(time, wave, VDD / 2, False) == pytest.approx(55 * PICO)
    # a low pulse just longer than its 12.5 ps ramp swings fully, one just shorter is a triangle
    points = clocked.waveform(1, [(50 * PICO, 10 * PICO), (62.5001 * PICO, 10 * PICO)], VDD, thresholds)
    assert [v for _, v in points] == [VDD, VDD, 0.0, 0.0, VDD]
    points = clocked.waveform(1, [(50 * PICO, 10 * PICO), (62.49 * PICO, 10 * PICO)], VDD, thresholds)
    assert len(points) == 4 and points[2][1] == pytest.approx(VDD * (1 - (12.49 / 12.5 + 1) / 2))


def test_waveform_fails_edges_that_overlap():
    thresholds = Thresholds()
    with pytest.raises(AcsentError, match="starts before the previous one ends"):
        clocked.waveform(0, [(50 * PICO, 10 * PICO), (55 * PICO, 10 * PICO), (60 * PICO, 10 * PICO)], VDD,
                         thresholds)
    with pytest.raises(AcsentError, match="same slew at both edges"):
        clocked.waveform(0, [(50 * PICO, 10 * PICO), (55 * PICO, 20 * PICO)], VDD, thresholds)
    with pytest.raises(AcsentError, match="starts before the previous one ends"):
        clocked.waveform(0, [(5 * PICO, 10 * PICO)], VDD, thresholds)


@pytest.mark.parametrize("second", [40 * PICO, 20 * PICO])
def test_waveform_fails_edges_out_of_order(second):
    with pytest.raises(AcsentError):
        clocked.waveform(0, [(50 * PICO, 10 * PICO), (second, 10 * PICO)], VDD, Thresholds())


def ramp(corners):
    time = np.arange(0.0, 200.5, 0.5) * PICO
    return time, np.interp(time, [t * PICO for t, _ in corners], [v * VDD for _, v in corners])


def test_response_of_a_ramp_that_crosses_and_settles():
    time, wave = ramp([(0, 0), (30, 0), (50, 1), (200, 1)])
    found = clocked.response(time, wave, 20 * PICO, True, 200 * PICO, VDD, Thresholds())
    assert found.settled
    assert found.delay == pytest.approx(20 * PICO) and found.transition == pytest.approx(16 * PICO)
    time, wave = ramp([(0, 1), (30, 1), (80, 0), (200, 0)])
    found = clocked.response(time, wave, 20 * PICO, False, 200 * PICO, VDD, Thresholds())
    assert found.settled
    assert found.delay == pytest.approx(35 * PICO) and found.transition == pytest.approx(40 * PICO)


def test_response_of_a_ramp_that_never_crosses_is_none():
    for top in (0.45, 0.85):
        time, wave = ramp([(0, 0), (30, 0), (50, top), (200, top)])
        assert clocked.response(time, wave, 20 * PICO, True, 200 * PICO, VDD, Thresholds()) is None
    # a crossing before the launch does not count
    time, wave = ramp([(0, 0), (10, 0), (15, 1), (200, 1)])
    assert clocked.response(time, wave, 20 * PICO, True, 200 * PICO, VDD, Thresholds()) is None


def test_response_that_crosses_back_is_not_settled():
    time, wave = ramp([(0, 0), (30, 0), (50, 1), (90, 0), (200, 0)])
    found = clocked.response(time, wave, 20 * PICO, True, 200 * PICO, VDD, Thresholds())
    assert found.delay == pytest.approx(20 * PICO) and not found.settled
    # back under the threshold and up again ends at the rail, but still not settled
    time, wave = ramp([(0, 0), (30, 0), (50, 1), (60, 1), (70, 0.4), (80, 1), (200, 1)])
    assert not clocked.response(time, wave, 20 * PICO, True, 200 * PICO, VDD, Thresholds()).settled


def test_response_settles_within_a_hundredth_of_the_supply():
    for end, settled in ((0.995, True), (0.985, False)):
        time, wave = ramp([(0, 0), (30, 0), (50, end), (200, end)])
        assert clocked.response(time, wave, 20 * PICO, True, 200 * PICO, VDD, Thresholds()).settled == settled


def test_extrapolated_is_exact_on_a_polynomial_in_the_logarithm():
    quadratic = lambda x: 3.0 + 2.0 * math.log(x) - 0.5 * math.log(x) ** 2
    linear = lambda x: -4.0 + 1.5 * math.log(x)
    history = [(x, quadratic(x)) for x in (5.0, 10.0, 20.0)]
    assert clocked.extrapolated(history, 40.0) == pytest.approx(quadratic(40.0), rel=1e-12)
    assert clocked.extrapolated([(7.0, 99.0)] + history, 320.0) == pytest.approx(quadratic(320.0), rel=1e-12)
    assert clocked.extrapolated([(x, linear(x)) for x in (10.0, 80.0)], 160.0) == pytest.approx(linear(160.0))
    assert clocked.extrapolated([(10.0, 12.5)], 160.0) == 12.5


def test_capture_pairs_store_each_value_of_the_first_output(cells):
    assert clocked.capture_pairs(cells[FLIP_FLOP]) == [((0,), (1,))]
    assert clocked.capture_pairs(cells[LATCH]) == [((1,), (0,))]
    for cell in cells.values():
        for first, second in clocked.capture_pairs(cell):
            output = cell.storage.outputs[0]
            assert {cell.captured(first, output), cell.captured(second, output)} == {"0", "1"}


@pytest.mark.parametrize("name, count", [(FLIP_FLOP, 8), (LATCH, 6)])
def test_leakage_states_are_the_kits(cells, name, count):
    cell = cells[name]
    starts = clocked.leakage_starts(cell)
    whens = [clocked.leakage_when(cell, start) for start in starts]
    assert len(starts) == len(set(whens)) == count
    shipped = {str(group.get("when")).strip('"') for group in liberty.shipped_cell(name).group.get_groups(
        "leakage_power") if group.get("when") is not None}
    assert set(whens) == shipped
    for start, when in zip(starts, whens):
        values = clocked.starting_values(cell, start)
        output = cell.storage.outputs[0]
        assert (f"!{output})" not in when) == (values[output] == "1"), (start.name, when)


def test_leakage_when_of_a_flip_flop_in_the_kits_form(cells):
    cell = cells[FLIP_FLOP]
    assert clocked.leakage_when(cell, clocked.Start(1, (1,), (1,))) == "(CLK * D * !QN)"
    assert clocked.leakage_when(cell, clocked.Start(0, (0,), (0,))) == "(!CLK * !D * QN)"
    # an open latch holds its data, so its stored value follows D
    assert clocked.leakage_when(cells[LATCH], clocked.Start(1, (0,), (0,))) == "(CLK * !D * !Q)"


def test_max_table_takes_the_larger_in_either_order():
    small, large = [[1.0, 5.0], [2.0, 0.5]], [[4.0, 2.0], [3.0, -1.0]]
    assert clocked.max_table([small, large]).tolist() == [[4.0, 5.0], [3.0, 0.5]]
    assert clocked.max_table([large, small]).tolist() == [[4.0, 5.0], [3.0, 0.5]]


def test_delay_tables_take_the_larger_figure_in_either_order(cells):
    cell = cells[FLIP_FLOP]
    names = clocked.TABLES + clocked.POWER_TABLES
    fast = {"outputs": {"QN": {name: 10.0 + index for index, name in enumerate(names)}}}
    slow = {"outputs": {"QN": {name: 20.0 - index for index, name in enumerate(names)}}}
    for order in ([fast, slow], [slow, fast]):
        tables = clocked.delay_tables(cell, {(5.0, 0.72): order}, [5.0], [0.72])["QN"]
        assert [tables[name][0][0] for name in names] == [max(10.0 + index, 20.0 - index)
                                                          for index in range(len(names))]


@pytest.mark.parametrize("kind, offset, shift, last, launch", [
    # the data's 12.5 ps ramp starts first, 30 ps before the clock's crossing
    ("setup", 30 * PICO, 41.25, 53.75, 41.25),
    # the clock's 25 ps ramp starts first and the data's ends last
    ("hold", 40 * PICO, 17.5, 63.75, 17.5),
])
def test_a_run_starts_at_its_earliest_ramp_and_ends_at_its_latest(cells, kind, offset, shift, last, launch):
    cell = cells[FLIP_FLOP]
    found = clocked.plan(cell, clocked.Check(kind, "D", True, (0,)), 10 * PICO, 20 * PICO, offset)
    placed, end = clocked.shifted(found, cell.thresholds)
    assert placed.edges["CLK"][0][0] == pytest.approx(shift * PICO)
    assert end == pytest.approx(last * PICO) and placed.launch == pytest.approx(launch * PICO)
    begins = [at - clocked.ramp_length(slew, cell.thresholds) / 2 for edges in placed.edges.values()
              for at, slew in edges]
    assert min(begins) == pytest.approx(measure.START)


def test_a_clock_gate_or_a_missing_model_file_is_refused(monkeypatch, tmp_path):
    with pytest.raises(AcsentError, match="a clock_gate is not characterised"):
        clocked.prepare(read_cell("ICGx1_ASAP7_75t_R"), Corner(), Thresholds())
    cell = clocked.prepare(read_cell(FLIP_FLOP), Corner(), Thresholds())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AcsentError, match="model file not found"):
        cell.deck(clocked.Start(0, (0,), (0,)))


INDEX_1, INDEX_2 = [5.0, 10.0, 20.0], [1.0, 2.0, 4.0]
# no two corners of any cell alike, and a transposed table gives other values
TABLE = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 19.0]]


@pytest.mark.parametrize("first, second, expected", [
    # u = 0.4, v = 0.5 in the first interval of both axes: 0.3 * 1 + 0.2 * 3 + 0.3 * 2 + 0.2 * 5
    (7.0, 1.5, 2.5),
    # u = 0.2, v = 0.75 in the last interval of both axes: 0.2 * 5 + 0.05 * 11 + 0.6 * 9 + 0.15 * 19
    (12.0, 3.5, 9.8),
    # last interval of the first axis, first of the second: u = 0.9, v = 0.25, 0.075 * 3 + 0.675 * 6 + 0.025 * 5
    # + 0.225 * 11
    (19.0, 1.25, 6.875),
])
def test_unseen_interpolation_off_the_grid_by_hand(first, second, expected):
    assert clocked_unseen.interpolate(INDEX_1, INDEX_2, TABLE, first, second) == pytest.approx(expected, rel=1e-12)


def test_unseen_interpolation_of_one_axis_by_hand():
    values = [[10.0, 14.0, 30.0]]
    assert clocked_unseen.interpolate(INDEX_1, None, values, 6.0, None) == pytest.approx(10.8)
    assert clocked_unseen.interpolate(INDEX_1, None, values, 17.5, None) == pytest.approx(26.0)
    assert clocked_unseen.interpolate(INDEX_1, None, [10.0, 14.0, 30.0], 17.5, None) == pytest.approx(26.0)
    # past either end the end intervals are extended, as Liberty extrapolates
    assert clocked_unseen.interpolate(INDEX_1, None, values, 25.0, None) == pytest.approx(38.0)
    assert clocked_unseen.interpolate(INDEX_1, None, values, 3.0, None) == pytest.approx(8.4)


def test_unseen_interpolation_fails_a_table_of_the_wrong_size():
    with pytest.raises(AcsentError, match="table is"):
        clocked_unseen.interpolate(INDEX_1, INDEX_2, [row[:2] for row in TABLE], 7.0, 1.5)
    with pytest.raises(AcsentError, match="a table of 2 values on 3 index values"):
        clocked_unseen.interpolate(INDEX_1, None, [10.0, 14.0], 7.0, None)


@pytest.mark.parametrize("values_1, values_2", [
    ([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]),
    ([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], None),
    # a range a few rounding steps wide, so that many draws land on an index value and are drawn again
    ([1.0, 1.002, 1.004, 1.01], [0.5, 0.5003, 0.501]),
])
def test_unseen_points_are_off_every_index_value_and_repeatable(values_1, values_2):
    points = clocked_unseen.draw(values_1, values_2, 6, 11)
    assert points == clocked_unseen.draw(values_1, values_2, 6, 11)
    assert points != clocked_unseen.draw(values_1, values_2, 6, 12)
    assert len(set(points)) == 6
    for first, second in points:
        assert values_1[0] < first < values_1[-1] and first not in values_1
        if values_2 is None:
            assert second is None
        else:
            assert values_2[0] < second < values_2[-1] and second not in values_2


DELAY_SLEWS, LOADS = [5.0, 20.0, 80.0], [0.72, 2.88, 11.52]
DATA_SLEWS, CLOCK_SLEWS = [7.0, 30.0], [9.0, 40.0, 160.0]
PULSE_SLEWS = [6.0, 25.0, 100.0, 400.0]


def made_up_result(cell):
    """A cell's result as ClockedCharacteriser gives it, every table of its own made-up numbers and index values."""
    storage = cell.storage
    number = iter(range(1, 1000))
    table = lambda rows, columns, scale=1.0: [[scale * (next(number) + 0.25 * row * row + 0.5 * column)
                                               for column in range(columns)] for row in range(rows)]
    delay = {"slews": DELAY_SLEWS, "loads": LOADS, "checks": 4, "misses": [],
             "tables": {output: {name: table(3, 3, 0.01 if "power" in name else 1.0)
                                 for name in clocked.TABLES + clocked.POWER_TABLES} for output in storage.outputs}}
    pins = {pin: {"rise_capacitance": 0.4 + 0.01 * index, "fall_capacitance": 0.45 - 0.01 * index,
                  "rise_power": [0.3, 0.31, 0.33], "fall_power": [0.5, 0.52, 0.55], "slews": DELAY_SLEWS}
            for index, pin in enumerate(storage.inputs)}
    transparent, constraints = [], []
    for arc in storage_arcs(storage):
        if arc.timing_type == "combinational":
            transparent.append({"pin": arc.related, "output": arc.pin, "sense": arc.sense, "when": arc.when,
                                "slews": DELAY_SLEWS, "loads": LOADS,
                                "tables": {name: table(3, 3) for name in clocked.TABLES}})
        elif arc.timing_type == "min_pulse_width":
            entry = {"pin": arc.pin, "timing_type": arc.timing_type, "when": arc.when, "runs": 10,
                     "slews": PULSE_SLEWS, "rise_constraint": table(1, 4)[0]}
            if storage.kind == "ff":
                entry["fall_constraint"] = table(1, 4)[0]
            constraints.append(entry)
        elif arc.timing_type.startswith(("setup", "hold")):
            constraints.append({"pin": arc.pin, "timing_type": arc.timing_type, "when": arc.when, "runs": 20,
                                "data_slews": DATA_SLEWS, "clock_slews": CLOCK_SLEWS,
                                "rise_constraint": table(2, 3, -1.0), "fall_constraint": table(2, 3)})
    leakage = {}
    for start in clocked.leakage_starts(cell):
        leakage.setdefault(clocked.leakage_when(cell, start), (100 + len(leakage)) * 1e-12)
    return {"cell": cell.cell, "kind": storage.kind, "delay": delay, "pins": pins, "transparent": transparent,
            "constraints": constraints, "leakage": [{"when": w, "power_w": p} for w, p in leakage.items()]}


def written(cells, results, folder):
    path = str(folder / "clocked.lib")
    library = clocked_liberty.build_library("clocked", liberty.shipped_header("R"), cells, results)
    liberty.write_library(path, library)
    return path


def test_a_written_library_reads_back_with_its_own_index_values(cells, tmp_path):
    order = [cells[FLIP_FLOP], cells[LATCH]]
    results = [made_up_result(cell) for cell in order]
    path = written(order, results, tmp_path)
    library = liberty.read_library(path)
    storage = liberty.read_storage(path)
    for cell, result in zip(order, results):
        found = storage[cell.cell]
        assert found.kind == cell.storage.kind
        read = {(g.output, g.timing_type, g.when): g for g in found.constraints}
        assert sorted(read) == sorted((g["pin"], g["timing_type"], g["when"]) for g in result["constraints"])
        for group in result["constraints"]:
            tables = read[(group["pin"], group["timing_type"], group["when"])].tables
            pulse = group["timing_type"] == "min_pulse_width"
            names = ["rise_constraint", "fall_constraint"] if not pulse or cell.storage.kind == "ff" else \
                ["rise_constraint"]
            assert sorted(tables) == sorted(names)
            for name in names:
                index_1, index_2, values = tables[name]
                if pulse:
                    assert (list(index_1), index_2) == (PULSE_SLEWS, None)
                    assert np.ravel(values).tolist() == pytest.approx(group[name])
                else:
                    assert (list(index_1), list(index_2)) == (DATA_SLEWS, CLOCK_SLEWS)
                    assert np.asarray(values, float) == pytest.approx(np.array(group[name]))
        written_cell = library.cells[cell.cell]
        edge = next(t for t in written_cell.timing if t.timing_type == "rising_edge")
        output = cell.storage.outputs[0]
        index_1, index_2, values = edge.tables["cell_rise"]
        assert (list(index_1), list(index_2)) == (DELAY_SLEWS, LOADS)
        assert np.asarray(values, float) == pytest.approx(np.array(result["delay"]["tables"][output]["cell_rise"]))
        whens = {when for when, _ in written_cell.leakage if when}
        assert whens == {state["when"] for state in result["leakage"]}
    assert storage[FLIP_FLOP].attributes == {"clocked_on": "CLK", "next_state": "!D"}
    assert storage[LATCH].attributes == {"enable": "CLK", "data_in": "D"}
    transparent = [t for t in library.cells[LATCH].timing if t.timing_type == "combinational"]
    assert [(t.pin, t.output) for t in transparent] == [("D", "Q")]


def without(result, key, match):
    trimmed = dict(result)
    trimmed[key] = [entry for entry in result[key] if not match(entry)]
    return trimmed


@pytest.mark.parametrize("name, cut, named", [
    (FLIP_FLOP, lambda r: without(r, "constraints", lambda g: g["timing_type"] == "setup_rising"),
     "D setup_rising"),
    (FLIP_FLOP, lambda r: without(r, "constraints", lambda g: g["when"] == "(!D)"), "CLK min_pulse_width (!D)"),
    (LATCH, lambda r: without(r, "constraints", lambda g: g["timing_type"] == "hold_falling"), "D hold_falling"),
    (LATCH, lambda r: without(r, "transparent", lambda a: True), "D to Q"),
    (LATCH, lambda r: {**r, "leakage": []}, "no leakage"),
    (FLIP_FLOP, lambda r: {key: value for key, value in r.items() if key != "delay"}, "no clock to output tables"),
])
def test_a_result_missing_a_part_names_it_and_is_not_written(cells, tmp_path, name, cut, named):
    cell = cells[name]
    result = made_up_result(cell)
    assert clocked_liberty.missing_parts(cell, result) == []
    missing = clocked_liberty.missing_parts(cell, cut(result))
    assert len(missing) == 1 and missing[0].startswith(named)
    path = str(tmp_path / "clocked.lib")
    with pytest.raises(AcsentError, match=re.escape(f"{cell.cell} is not written, because it would not be whole: "
                                                    f"{named}")):
        clocked.write_library(path, [cell], [cut(result)], "R", Corner(), "test")
    assert not os.path.exists(path)


def test_a_result_with_no_clock_to_output_tables_is_named(cells):
    result = made_up_result(cells[FLIP_FLOP])
    del result["delay"]
    assert clocked_liberty.missing_parts(cells[FLIP_FLOP], result) == ["no clock to output tables"]


def test_a_table_that_missed_its_bound_is_named(cells):
    cell = cells[FLIP_FLOP]
    result = made_up_result(cell)
    result["delay"]["misses"] = [{"output": "QN", "table": "cell_rise", "error_ps": 3.0, "slew": 30.0, "load": 2.0,
                                  "direct_ps": 40.0, "where": (1, 1)}]
    assert clocked_liberty.missing_parts(cell, result) == ["QN cell_rise misses by +3.00 ps at 30 ps, 2 fF"]


def test_a_garbled_library_fails_to_read(tmp_path, cells):
    path = written([cells[LATCH]], [made_up_result(cells[LATCH])], tmp_path)
    with open(path) as handle:
        text = handle.read()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(AcsentError, match="does not parse"):
        liberty.read_storage(str(garbled))
    with pytest.raises(AcsentError, match="Liberty not found"):
        liberty.read_storage(str(tmp_path / "absent.lib"))


def test_a_settled_run_that_never_settles_fails_and_names_its_deck(cells, worker, monkeypatch, tmp_path):
    """A flip-flop's setup with the wait cut to 14.25 ps past the clock's ramp and then doubled: the output has not
    crossed by the end of either pass."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(measure, "PASS_LIMIT", 2)
    monkeypatch.setattr(measure, "transition_estimate", lambda slew, load, fins: 1 * PICO)
    monkeypatch.setattr(clocked, "EVENT_MARGIN", 0.0)
    session = worker["session"]
    transient, stops = session.transient, []

    def counted(step, stop, probes, homotopy=False):
        stops.append(stop)
        return transient(step, stop, probes, homotopy)
    monkeypatch.setattr(session, "transient", counted)
    cell = cells[FLIP_FLOP]
    check = clocked.Check("setup", "D", True, (0,))
    with pytest.raises(SimulationError) as caught:
        clocked.run_search_task((cell, check, [(5.0, 5.0)], 0.72 * FEMTO, 10 * PICO, clocked.BRACKET_STEP))
    text = str(caught.value)
    # the running clock's deck is searched first
    running = clocked.running_deck(cell, clocked.clock_start(cell, check), 5 * PICO, 0.72 * FEMTO)
    assert text.startswith(f"{FLIP_FLOP} setup D from clock 0 data 0 stored 0 after a capture cycle at 5 ps at 5 ps "
                           "data, 5 ps clock: the settled run never settles (deck ")
    path = re.fullmatch(r".* \(deck (.+)\)", text).group(1)
    assert os.path.dirname(path) == str(tmp_path / "failed")
    with open(path) as handle:
        assert handle.read() == running.text
    # the capture cycle's run, then 8 ps and the 6.25 ps ramp, doubled for the second pass
    assert len(stops) == 3 and stops[2] - stops[1] == pytest.approx(14.25 * PICO)
    assert worker["clocked"] is None


class Falling:
    """A bench stand-in: the output falls from 30 ps to 50 ps after the clock's crossing, sampled at the step of
    the run. It keeps the stop and step of each run."""

    def __init__(self, deck, thresholds):
        self.deck, self.thresholds, self.runs = deck, thresholds, []

    def run(self, edges, load, stop, step):
        self.runs.append((stop, step))
        launch = edges["CLK"][0][0]
        time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
        corners = [0.0, launch + 30 * PICO, launch + 50 * PICO, max(stop, launch + 60 * PICO)]
        return {"time": time, "v(qn)": np.interp(time, corners, [VDD, VDD, 0.0, 0.0])}


@pytest.mark.parametrize("estimate, longer, finer, kept", [
    # the wait of the last pass and the 40 ps delay: twice 8 ps, 20 ps and the 6.25 ps ramp
    (1 * PICO, True, False, 108.5),
    # 400 ps, 20 ps and the 6.25 ps ramp
    (50 * PICO, False, True, 466.25),
])
def test_a_settled_run_is_repeated_until_it_settles_and_fails_one_pass_short(cells, monkeypatch, estimate, longer,
                                                                             finer, kept):
    """A first guess of 1 ps ends the first run 37 ps after the clock, before the output arrives, so the wait is
    doubled; one of 50 ps steps by 10 ps over a 16 ps transition, so the run is repeated at a fifth of it."""
    cell = cells[FLIP_FLOP]
    check = clocked.Check("setup", "D", True, (0,))
    deck = cell.deck(clocked.clock_start(cell, check))
    monkeypatch.setattr(measure, "transition_estimate", lambda slew, load, fins: estimate)
    monkeypatch.setattr(measure, "PASS_LIMIT", 2)
    bench = Falling(deck, cell.thresholds)
    found, step, wait = clocked.reference_run(bench, cell, check, 5.0, 5.0, 0.72 * FEMTO)
    (first_stop, first_step), (second_stop, second_step) = bench.runs
    assert (second_stop > first_stop, second_step < first_step) == (longer, finer)
    assert found.settled and step == second_step and wait == pytest.approx(kept * PICO, abs=0.01 * PICO)
    assert found.delay == pytest.approx(40 * PICO, abs=0.01 * PICO)
    assert found.transition == pytest.approx(16 * PICO, abs=0.01 * PICO)
    assert step <= found.transition / measure.ACCEPTED_STEPS
    monkeypatch.setattr(measure, "PASS_LIMIT", 1)
    with pytest.raises(SimulationError, match="the settled run never settles"):
        clocked.reference_run(Falling(deck, cell.thresholds), cell, check, 5.0, 5.0, 0.72 * FEMTO)


def test_table_run_pin_capacitance_and_energy_against_the_currents_by_hand(cells, session, monkeypatch):
    """A flip-flop's table run at 20 ps and 1.44 fF against the trapezoid sums of the clock and supply currents,
    saved from the same run: the charge of each clock ramp over the swing, and VDD's charge less leakage and the
    load's charge over each window."""
    cell = cells[FLIP_FLOP]
    thresholds, slew, load, wait = cell.thresholds, 20 * PICO, 1.44 * FEMTO, 150 * PICO
    pair = clocked.capture_pairs(cell)[0]
    start, _ = clocked.table_plan(cell, pair, slew, wait)
    bench = clocked.ClockedBench(session, cell.deck(start), thresholds)
    saved = {}
    transient = session.transient

    def keep(step, stop, probes, homotopy=False):
        saved.update(transient(step, stop, list(probes) + ["i(v_clk)", "i(vdd)"], homotopy))
        return saved
    monkeypatch.setattr(session, "transient", keep)
    try:
        figures = clocked.table_run(bench, cell, pair, slew, load, 2 * PICO, wait)
    finally:
        monkeypatch.undo()
        session.remove_circuit()
    assert figures is not None
    time = saved["time"]
    length = clocked.ramp_length(slew, thresholds)
    bounds = [(index + 1) * wait - length / 2 for index in range(len(clocked.TABLE_EVENTS))] + [time[-1]]

    def integral(current, begin, end):
        span = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
        return float(np.trapezoid(np.interp(span, time, current), span))
    drawn = [abs(integral(-saved["i(v_clk)"], bounds[index], bounds[index] + length)) / VDD / FEMTO
             for index in range(8)]
    clock = figures["pins"]["CLK"]
    # the clock rises at the first, third and sixth edges
    assert clock["rise_capacitance"] == pytest.approx(max(drawn[index] for index in (0, 2, 5)), rel=0.005)
    assert clock["fall_capacitance"] == pytest.approx(max(drawn[index] for index in (1, 3, 6)), rel=0.005)
    supply, output = -saved["i(vdd)"], saved["v(qn)"]
    energies = []
    for begin, end in zip(bounds, bounds[1:]):
        gained = max(load * (np.interp(end, time, output) - np.interp(begin, time, output)), 0.0)
        energies.append(VDD * (integral(supply, begin, end) - supply[0] * (end - begin) - gained) / FEMTO)
    # QN rises on the first capture and falls on the second
    assert figures["outputs"]["QN"]["rise_power"] == pytest.approx(energies[0], rel=0.005)
    assert figures["outputs"]["QN"]["fall_power"] == pytest.approx(energies[5], rel=0.005)
    assert clock["rise_power"] == pytest.approx(energies[2], rel=0.005)
    assert clock["fall_power"] == pytest.approx(np.mean([energies[index] for index in (1, 3, 6)]), rel=0.005)
    assert figures["pins"]["D"]["rise_power"] == pytest.approx(energies[4], rel=0.005)
    assert figures["pins"]["D"]["fall_power"] == pytest.approx(energies[7], rel=0.005)


def test_capture_pairs_of_a_scan_flip_flop_move_every_data_pin_and_hold_every_state():
    cell = clocked.prepare(read_cell("SDFHx1_ASAP7_75t_R"), Corner(), Thresholds())
    pairs = clocked.capture_pairs(cell)
    output = cell.storage.outputs[0]
    assert {bits for pair in pairs for bits in pair} == set(cell.storage.captured)
    for position, pin in enumerate(cell.storage.data):
        assert any(first[position] != second[position] for first, second in pairs), pin
    for first, second in pairs:
        assert (cell.captured(first, output), cell.captured(second, output)) == ("1", "0")


class StallingSession:
    """A session whose transient fails with the given errors in turn, then returns flat waves at the deck's levels."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.steps = []

    def load_osdi(self, path):
        pass

    def load_circuit(self, text):
        pass

    def command(self, text):
        pass

    def transient(self, step, stop, probes, homotopy=False):
        self.steps.append(step)
        if self.errors:
            raise SimulationError(self.errors.pop(0))
        time = np.linspace(0.0, stop, 11)
        return {"time": time, **{probe: np.zeros_like(time) for probe in probes}}


def stalling_bench(errors):
    deck = clocked.ClockedDeck("CELL", clocked.Start(0, (0,), (0,)), "* deck", VDD, ("CLK", "D"), ("Q",),
                               {"CLK": 0, "D": 0}, {"Q": 0.0}, 2)
    session = StallingSession(errors)
    return clocked.ClockedBench(session, deck, Thresholds()), session


def test_a_stalled_run_is_run_again_with_half_the_step():
    bench, session = stalling_bench(["ngspice failed: Warning: singular matrix: check nodes a and b"])
    bench.run({}, 1 * FEMTO, 100 * PICO, 2 * PICO)
    assert session.steps == [2 * PICO, 1 * PICO]


def test_a_run_that_stalls_past_its_retries_fails_and_another_error_is_not_retried():
    bench, session = stalling_bench(["Error: timestep too small"] * (clocked.STEP_RETRIES + 1))
    with pytest.raises(SimulationError, match="timestep too small"):
        bench.run({}, 1 * FEMTO, 100 * PICO, 2 * PICO)
    assert len(session.steps) == clocked.STEP_RETRIES + 1
    bench, session = stalling_bench(["circuit not parsed"])
    with pytest.raises(SimulationError, match="not parsed"):
        bench.run({}, 1 * FEMTO, 100 * PICO, 2 * PICO)
    assert len(session.steps) == 1


@pytest.mark.parametrize("name, start, moves", [
    # a flip-flop's setup start: capture the stored bit, clock back to inactive
    (FLIP_FLOP, clocked.Start(0, (1,), (1,)), [("CLK", 80), ("CLK", 80)]),
    # its hold start: D then moves away from the stored bit
    (FLIP_FLOP, clocked.Start(0, (0,), (1,)), [("CLK", 80), ("CLK", 80), ("D", 80)]),
    # a latch's setup start: the clock ends at its open level
    (LATCH, clocked.Start(1, (0,), (0,)), [("CLK", 80), ("CLK", 80), ("CLK", 80)]),
])
def test_a_capture_cycle_moves_each_input_in_turn_with_its_margin(cells, name, start, moves):
    cell = cells[name]
    before, edges, stop = clocked.capture_cycle(cell, start, 80 * PICO)
    assert before == clocked.Start(1 - cell.active, start.stored, start.stored)
    placed = sorted((at, pin, slew) for pin, found in edges.items() for at, slew in found)
    assert [(pin, round(slew / PICO)) for _, pin, slew in placed] == moves
    free = measure.START
    for at, _, slew in placed:
        length = clocked.ramp_length(slew, cell.thresholds)
        assert at - length / 2 == pytest.approx(free)
        free = at + length / 2 + clocked.CYCLE_MARGIN
    assert stop == pytest.approx(free - clocked.CYCLE_MARGIN + clocked.CYCLE_WAIT)


def test_a_running_clock_leaves_the_node_between_two_off_pull_ups_where_the_cycle_left_it(cells, worker, tmp_path,
                                                                                           monkeypatch):
    """DFFHQNx1's setup start of D falling (clock 0, D 1, stored 1): the node between the series pull-ups M16 and
    M17, both off, sits at its leakage equilibrium, 0.67 V, at the operating point and at 0.13 V after a capture
    cycle at 80 ps."""
    monkeypatch.chdir(tmp_path)
    cell = cells[FLIP_FLOP]
    start = clocked.Start(0, (1,), (1,))
    deck = clocked.running_deck(cell, start, 80 * PICO, 0.72 * FEMTO)
    held = dict(re.findall(r"\.ic v\(([^)]+)\)=(\S+)", deck.text))
    assert set(held) == set(clocked.cell_nodes(cell))
    assert float(held["xdut.N_M16_d"]) < 0.3
    assert float(held["QN"]) == pytest.approx(0.0, abs=0.01 * VDD)
    session = worker["session"]
    worker["clocked"] = None
    session.remove_circuit()
    session.load_circuit(cell.deck(start).text)
    try:
        assert session.operating_point()["xdut.n_m16_d"] > 0.5
    finally:
        session.remove_circuit()


def test_a_capture_cycle_that_leaves_an_output_off_its_rail_fails(cells, worker, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cell = cells[FLIP_FLOP]
    cycle = clocked.capture_cycle
    # the cycle of stored 0 in place of the start's stored 1
    monkeypatch.setattr(clocked, "capture_cycle", lambda cell, start, slew: cycle(
        cell, clocked.Start(start.clock, (0,), (0,)), slew))
    with pytest.raises(SimulationError, match="QN at 0.7.. V, not the 0 V rail"):
        clocked.running_deck(cell, clocked.Start(0, (1,), (1,)), 20 * PICO, 0.72 * FEMTO)


@pytest.mark.parametrize("stopped, running", [(18.0, 21.0), (21.0, 18.0)])
def test_a_point_takes_the_larger_of_its_running_and_stopped_searches(cells, monkeypatch, stopped, running):
    """The running clock's start searched, the stopped one run at that answer and searched up from it only where it
    fails there; a stand-in search and trial give each start its least passing offset."""
    cell = cells[FLIP_FLOP]
    edges = {"running": running * PICO, "stopped": stopped * PICO}
    searches, checked = [], []

    class Bench:
        def __init__(self, deck):
            self.deck = deck

    running_deck = cell.deck(clocked.Start(0, (0,), (0,)))
    kind = lambda deck: "running" if deck is running_deck else "stopped"
    monkeypatch.setattr(clocked, "running_deck", lambda *args: running_deck)
    monkeypatch.setattr(clocked, "worker_bench", lambda deck, thresholds: Bench(deck))
    monkeypatch.setattr(clocked, "reference_run", lambda bench, *args: (
        Response({"running": 60 * PICO, "stopped": 62 * PICO}[kind(bench.deck)], 10 * PICO, True), PICO, PICO))

    def check_trial(bench, *args):
        def trial(offset):
            checked.append((kind(bench.deck), offset))
            return Trial(offset, offset >= edges[kind(bench.deck)], None)
        trial.kind = kind(bench.deck)
        return trial
    monkeypatch.setattr(clocked, "check_trial", check_trial)

    def search(trial, begin, **options):
        searches.append((trial.kind, begin, options["first_step"]))
        # the stopped start's check at the running answer is handed over, not run again
        known = options.get("known")
        assert known is None if trial.kind == "running" else (known.offset, known.passed) == (begin, False)
        return edges[trial.kind], 3
    monkeypatch.setattr(clocked, "search", search)
    check = clocked.Check("setup", "D", False, (0,))
    row, = clocked.run_search_task((cell, check, [(320.0, 80.0)], 0.72 * FEMTO, 10 * PICO, clocked.BRACKET_STEP))
    assert row["value_ps"] == pytest.approx(max(stopped, running))
    assert row["running_ps"] == pytest.approx(running)
    assert (row["running_reference_ps"], row["stopped_reference_ps"]) == pytest.approx((60.0, 62.0))
    assert checked == [("stopped", running * PICO)]
    if stopped > running:
        assert row["stopped_ps"] == pytest.approx(stopped)
        assert searches == [("running", 10 * PICO, clocked.BRACKET_STEP),
                            ("stopped", running * PICO, clocked.NEAR_STEP)]
        # two settled runs, two searches of three and the check at the running answer
        assert row["runs"] == 9
    else:
        assert row["stopped_ps"] is None
        assert searches == [("running", 10 * PICO, clocked.BRACKET_STEP)]
        assert row["runs"] == 6


def test_a_held_state_whose_operating_point_needs_source_stepping_runs(cells, worker, tmp_path, monkeypatch):
    """DHLx1 from clock 0, D 1, stored 0 after a capture cycle at 5 ps: gmin stepping fails with its nine nodes held
    (N_M10_d above VDD at 0.82 V) and source stepping completes; the latch's output then starts at its rail."""
    monkeypatch.chdir(tmp_path)
    deck = clocked.running_deck(cells[LATCH], clocked.Start(0, (1,), (0,)), 5 * PICO, 0.72 * FEMTO)
    assert "xdut.N_M10_d" in deck.text
    bench = clocked.worker_bench(deck, cells[LATCH].thresholds)
    first = len(worker["session"].output)
    waves = bench.run({}, 0.72 * FEMTO, 300 * PICO, 1.84 * PICO, ["v(xdut.n_m10_d)"])
    printed = [line.lower() for line in worker["session"].output[first:]]
    assert "warning: true gmin stepping failed" in printed and "note: source stepping completed" in printed
    assert waves["v(q)"][0] == pytest.approx(0.0, abs=0.01 * VDD)
    assert waves["v(xdut.n_m10_d)"][0] > VDD


def test_a_point_searches_first_the_start_that_gave_the_value_before_it(cells, monkeypatch):
    """Two points of a check where the stopped clock's start is the later one at the first: the second point
    searches it first and only checks the running clock's start at its answer."""
    cell = cells[FLIP_FLOP]
    edges = {"running": 18.0 * PICO, "stopped": 21.0 * PICO}
    searches = []

    class Bench:
        def __init__(self, deck):
            self.deck = deck

    running_deck = cell.deck(clocked.Start(0, (0,), (0,)))
    kind = lambda deck: "running" if deck is running_deck else "stopped"
    monkeypatch.setattr(clocked, "running_deck", lambda *args: running_deck)
    monkeypatch.setattr(clocked, "worker_bench", lambda deck, thresholds: Bench(deck))
    monkeypatch.setattr(clocked, "reference_run", lambda *args: (Response(60 * PICO, 10 * PICO, True), PICO, PICO))

    def check_trial(bench, *args):
        def trial(offset):
            return Trial(offset, offset >= edges[kind(bench.deck)], None)
        trial.kind = kind(bench.deck)
        return trial
    monkeypatch.setattr(clocked, "check_trial", check_trial)

    def search(trial, begin, **options):
        searches.append(trial.kind)
        return edges[trial.kind], 3
    monkeypatch.setattr(clocked, "search", search)
    check = clocked.Check("setup", "D", False, (0,))
    rows = clocked.run_search_task((cell, check, [(160.0, 80.0), (320.0, 80.0)], 0.72 * FEMTO, 10 * PICO,
                                    clocked.BRACKET_STEP))
    assert searches == ["running", "stopped", "stopped"]
    assert [row["value_ps"] for row in rows] == pytest.approx([21.0, 21.0])
    assert (rows[1]["stopped_ps"], rows[1]["running_ps"]) == (pytest.approx(21.0), None)


def test_tables_without_unseen_is_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        clocked.main(["DFFHQNx1", "--tables", "setup"])
    assert stopped.value.code == 2
    assert "--tables chooses the tables that --unseen compares" in capsys.readouterr().err
