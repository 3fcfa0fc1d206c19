import re

import pytest

from acsent import capacitance_sweep
from acsent.errors import AcsentError

LIBRARY = """library (acsent_R_tt) {
  cell (INVx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.549885;
      rise_capacitance : 0.549885;
      fall_capacitance : 0.545316;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 46.08;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.456746;
    }
  }
}
"""


def test_a_scaled_pin_capacitance_against_a_hand_calculation():
    text = capacitance_sweep.scaled_library(LIBRARY, 1.1)
    values = [float(value) for value in re.findall(r"capacitance : ([0-9.]+);", text)]
    # 0.549885 fF times 1.1 is 0.6048735 fF, 0.545316 fF 0.5998476 fF and 0.456746 fF 0.5024206 fF
    assert values == pytest.approx([0.6048735, 0.6048735, 0.5998476, 46.08, 0.5024206], abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n}\n", "no cell"),
    ("library (x) {\n  cell (TAPCELL_ASAP7_75t_R) {\n  }\n}\n", "no pin capacitance"),
    (LIBRARY.replace("capacitance : 0.456746", "capacitance : 0.45 fF"), "NAND2xp5_ASAP7_75t_R: 1 pin capacitance")])
def test_a_library_with_nothing_to_scale_or_a_garbled_value_fails(text, message):
    with pytest.raises(AcsentError, match=message):
        capacitance_sweep.scaled_library(text, 1.1)


def test_a_design_holds_up_to_the_bound_and_not_just_past_it():
    errors = {0.98: (-10.01, 2.0), 1.0: (-9.99, 9.99), 1.02: (-3.0, 10.01), 1.04: (-1.0, 10.0)}
    assert capacitance_sweep.holding(errors, 10.0) == [1.0, 1.04]


@pytest.mark.parametrize("shares", [[-12.0, 3.0], [3.0, -12.0]])
def test_extremes_in_either_order(shares):
    assert capacitance_sweep.extremes(shares) == (-12.0, 3.0)


def test_no_timed_path_fails():
    with pytest.raises(AcsentError, match="no timed path"):
        capacitance_sweep.extremes([])


@pytest.mark.parametrize("order", [(0.98, 1.0, 1.02), (1.02, 1.0, 0.98)])
def test_the_least_worst_factor_in_either_order(order):
    found = {0.98: (-14.0, 1.0), 1.0: (-11.0, 12.5), 1.02: (-6.0, 11.5)}
    errors = {factor: found[factor] for factor in order}
    assert capacitance_sweep.least_worst(errors) == (11.5, 1.02)


def test_ranges_of_neighbouring_factors():
    assert capacitance_sweep.ranges([0.9, 0.92, 0.94, 1.0, 1.04, 1.06]) == "0.90 to 0.94, 1.00, 1.04 to 1.06"
    assert capacitance_sweep.ranges([]) == "none"


@pytest.mark.parametrize("rise, fall", [(0.8, 1.2), (1.2, 0.8)])
def test_edges_scaled_apart_against_a_hand_calculation(rise, fall):
    text = capacitance_sweep.scaled_library(LIBRARY, rise, fall)
    found = dict(re.findall(r"^\s*(\w*capacitance) : ([0-9.]+);", text.split("NAND2xp5")[0], re.MULTILINE))
    # 0.549885 fF and 0.545316 fF times each factor; the capacitance is the larger edge
    expected = {"rise_capacitance": 0.549885 * rise, "fall_capacitance": 0.545316 * fall}
    expected["capacitance"] = max(expected.values())
    assert {name: float(found[name]) for name in expected} == pytest.approx(expected, abs=1e-6)
    assert float(found["max_capacitance"]) == 46.08
    # a pin with its capacitance alone takes the larger factor: 0.456746 fF times 1.2
    assert "capacitance : 0.548095;" in text.split("NAND2xp5")[1]


def test_a_pair_of_edge_factors_is_reported_where_the_worst_is_least():
    errors = {(0.8, 1.2): (-3.0, 12.0), (1.2, 0.8): (-11.0, 2.0), (1.0, 1.0): (-4.0, 9.0)}
    assert capacitance_sweep.least_worst(errors) == (9.0, (1.0, 1.0))
    assert capacitance_sweep.holding(errors, 10.0) == [(1.0, 1.0)]


def test_the_report_gives_each_design_its_range_and_the_common_one(monkeypatch):
    monkeypatch.setattr(capacitance_sweep, "commit", lambda: "abc1234")
    gate = {factor: (-4.0 - 40 * (1.0 - factor), 4.0 + 40 * (factor - 1.0)) for factor in capacitance_sweep.FACTORS}
    heavy = {factor: (-15.0 + 50 * (factor - 1.0), -12.0 + 50 * (factor - 1.0)) for factor in capacitance_sweep.FACTORS}
    text = capacitance_sweep.report({"acsent_R_tt": [("acsent_R_tt chain", True, gate),
                                                     ("acsent_R_tt nands_fanout16 from 10 ps", False, heavy)]},
                                    "python -m acsent.capacitance_sweep", 1.0)
    # the chain holds while 40 times the factor's distance from 1 stays within 6 points, the other from 1.10 to 1.44;
    # its worst is 2 % at 1.26 and at 1.28, and the lower is given; over both the worst is least at 1.12, 9 % (-15 +
    # 50 times 0.12), where the chain's greatest is 8.8 %
    assert "| chain | yes | -4.00 % to +4.00 % | 0.86 to 1.14 | 4.00 % at 1.00 |" in text
    assert "| nands_fanout16 from 10 ps | no | -15.00 % to -12.00 % | 1.10 to 1.44 | 2.00 % at 1.26 |" in text
    assert "every design of the gate holds: 0.86 to 1.14" in text
    assert "every design holds: 1.10 to 1.14; least worst error over them 9.00 % at 1.12." in text
