import os

import numpy as np
import pytest

from acsent import measure
from acsent.errors import SimulationError
from acsent.liberty import read_library
from acsent.logic import derive_logic
from acsent.measure import FEMTO, PICO, Thresholds
from acsent.netlist import read_cell, topology
from acsent.simulate import output_drive_fins

VDD = 0.7
SAMPLE = os.path.join(os.path.dirname(__file__), "..", "liberty", "acsent_R_tt.lib")


def ramp_wave(start, full, rising, time):
    share = np.clip((time - start) / full, 0, 1)
    return VDD * share if rising else VDD * (1 - share)


def test_crossing_interpolates_and_fails_when_missing():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.6])
    assert measure.crossing(time, values, 0.4, True) == pytest.approx(1.5)
    with pytest.raises(SimulationError, match="no falling crossing"):
        measure.crossing(time, values, 0.4, False)
    with pytest.raises(SimulationError, match="too short"):
        measure.crossing(time[:1], values[:1], 0.4, True)


def test_ramp_full_time_from_the_slew_thresholds():
    points = measure.ramp_points(5e-12, 40e-12, VDD, True, Thresholds())
    assert points[1][0] - points[0][0] == pytest.approx(50e-12)
    assert points[1][1] == VDD
    falling = measure.ramp_points(0.0, 40e-12, VDD, False, Thresholds())
    assert falling[0][1] == VDD and falling[1][1] == 0.0


def test_settled_just_inside_and_just_past():
    time = np.array([0.0, 1.0])
    assert measure.settled(time, np.array([0.0, 0.7 - 0.0069]), 1.0, 0.7, VDD)
    assert not measure.settled(time, np.array([0.0, 0.7 - 0.0071]), 1.0, 0.7, VDD)


def test_edge_figures_by_hand():
    time = np.linspace(0, 400e-12, 40001)
    pin = ramp_wave(10e-12, 50e-12, True, time)
    output = ramp_wave(30e-12, 100e-12, False, time)
    # 1 uA while the input ramps, then 0.5 uA more as the output swings, which only the edge's charge holds
    charge = 1e-6 * np.clip(time - 10e-12, 0, 50e-12) + 0.5e-6 * np.clip(time - 60e-12, 0, 40e-12)
    edge = measure.edge_figures(time, pin, output, charge, (0.0, 400e-12), (10e-12, 60e-12), VDD, True, False,
                                Thresholds())
    # input crosses half swing at 35 ps, output at 80 ps, and the output falls 10 % to 90 % in 80 ps
    assert edge.delay == pytest.approx(45e-12, abs=1e-14)
    assert edge.transition == pytest.approx(80e-12, abs=1e-14)
    assert edge.charge == pytest.approx(50e-18, rel=1e-6)
    # 50 aC over the ramp and 20 aC from 60 ps to 100 ps
    assert edge.edge_charge == pytest.approx(70e-18, rel=1e-6)
    # a falling input takes the charge back, which counts as drawn
    back = measure.edge_figures(time, 0.7 - pin, 0.7 - output, -charge, (0.0, 400e-12), (10e-12, 60e-12), VDD,
                                False, True, Thresholds())
    assert back.charge == pytest.approx(50e-18, rel=1e-6)
    assert back.edge_charge == pytest.approx(70e-18, rel=1e-6)
    with pytest.raises(SimulationError):
        measure.edge_figures(time, pin, output, charge, (0.0, 400e-12), (10e-12, 60e-12), VDD, True, True,
                             Thresholds())


def test_a_glitch_past_the_near_threshold_is_not_the_edge():
    """A falling output that dips to 0.6 V (past 90 % of 0.7 V) and recovers before it falls: the transition and
    the delay are those of the final fall, 80 ps from 100 ps, not measured from the dip."""
    time = np.linspace(0, 400e-12, 40001)
    pin = ramp_wave(10e-12, 50e-12, True, time)
    dip = 0.1 * np.clip(1 - np.abs(time - 40e-12) / 20e-12, 0, None)
    output = ramp_wave(100e-12, 100e-12, False, time) - dip
    edge = measure.edge_figures(time, pin, output, np.zeros_like(time), (0.0, 400e-12), (10e-12, 60e-12), VDD,
                                True, False, Thresholds())
    # the final fall passes 90 % at 110 ps, 50 % at 150 ps and 10 % at 190 ps
    assert edge.transition == pytest.approx(80e-12, abs=1e-14)
    assert edge.delay == pytest.approx(150e-12 - 35e-12, abs=1e-14)
    # a dip that stays above 90 % changes nothing
    shallow = measure.edge_figures(time, pin, ramp_wave(100e-12, 100e-12, False, time) - dip / 4, np.zeros_like(time),
                                   (0.0, 400e-12), (10e-12, 60e-12), VDD, True, False, Thresholds())
    assert shallow.transition == pytest.approx(edge.transition, abs=1e-14)
    # rising, mirrored
    up = measure.edge_figures(time, pin, VDD - output, np.zeros_like(time), (0.0, 400e-12), (10e-12, 60e-12), VDD,
                              True, True, Thresholds())
    assert up.transition == pytest.approx(80e-12, abs=1e-14)


def test_crossing_first_and_last():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.6, 0.2, 0.6, 0.7])
    assert measure.crossing(time, values, 0.4, True) == pytest.approx(2 / 3)
    assert measure.crossing(time, values, 0.4, True, last=True) == pytest.approx(2.5)
    # a crossing counts when its interval starts by stop
    assert measure.crossing(time, values, 0.4, True, 0.0, 1.5, last=True) == pytest.approx(2 / 3)


def test_an_interval_starting_exactly_at_stop_counts():
    """The window bounds the intervals searched, not the crossing: an interval that starts at stop is searched,
    though its crossing lies past stop, outside [start, stop] read strictly. One that starts after stop is not."""
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.6])
    assert measure.crossing(time, values, 0.4, True, 0.0, 1.0) == pytest.approx(1.5)
    with pytest.raises(SimulationError, match="no rising crossing"):
        measure.crossing(time, values, 0.4, True, 0.0, 0.999)


def test_transition_estimate_grows_with_load_and_slew():
    assert measure.transition_estimate(5e-12, 23.04e-15, 3) > measure.transition_estimate(5e-12, 0.36e-15, 3)
    assert measure.transition_estimate(320e-12, 0.36e-15, 3) == pytest.approx(48e-12)
    # 2 ps, and 30 ps per fF over 3 fins
    assert measure.transition_estimate(5e-12, 23.04e-15, 3) == pytest.approx(232.4e-12)


def test_transition_estimate_within_half_again_of_the_sample_library():
    """INVx1 rise and fall transitions in the committed library, where the load sets them (slews to 20 ps,
    loads from 4.32 fF): the first guess is within a factor of 1.5 of each."""
    cell = "INVx1_ASAP7_75t_R"
    fins = output_drive_fins(derive_logic(topology(read_cell(cell))), "Y")
    tables = read_library(SAMPLE).cells[cell].timing[0].tables
    for name in ("rise_transition", "fall_transition"):
        slews, loads, values = tables[name]
        for i, slew in enumerate(slews[:3]):
            for j, load in enumerate(loads):
                if load < 4.32:
                    continue
                ratio = measure.transition_estimate(slew * PICO, load * FEMTO, fins) / (values[i, j] * PICO)
                assert 1 / 1.5 < ratio < 1.5, (name, slew, load, ratio)
