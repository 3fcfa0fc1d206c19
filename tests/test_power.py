import math

import numpy as np
import pytest

from acsent import liberty, measure, power, unseen
from acsent.errors import AcsentError, SimulationError


def leakage_row(model, direct):
    return power.leakage_rows("NAND2xp5_ASAP7_75t_R", {"(A * Y)": model}, [{"when": "(A * Y)", "power_w": direct}])


def test_leakage_just_inside_and_just_past_two_per_cent():
    assert power.leakage_verdict(leakage_row(101.99e-12, 100e-12))[1]
    assert not power.leakage_verdict(leakage_row(102.01e-12, 100e-12))[1]
    assert power.leakage_verdict(leakage_row(98.01e-12, 100e-12))[1]
    assert not power.leakage_verdict(leakage_row(97.99e-12, 100e-12))[1]


def test_the_worst_leakage_state_in_either_order():
    small = leakage_row(101e-12, 100e-12)[0]
    large = {**small, "when": "(!A * Y)", "error_pct": -1.5}
    assert power.leakage_verdict([small, large])[0]["when"] == "(!A * Y)"
    assert power.leakage_verdict([large, small])[0]["when"] == "(!A * Y)"


def test_a_missing_or_garbled_supply_current_fails():
    with pytest.raises(SimulationError, match="no finite VDD current"):
        power.delivered([], "INVx1_ASAP7_75t_R (A * !Y)")
    with pytest.raises(SimulationError, match="no finite VDD current"):
        power.delivered([float("nan")], "INVx1_ASAP7_75t_R (A * !Y)")
    with pytest.raises(SimulationError, match="where a static state draws a leakage current"):
        power.delivered([3e-11], "INVx1_ASAP7_75t_R (A * !Y)")
    assert power.delivered([-1e-12, -3e-11], "INVx1_ASAP7_75t_R (A * !Y)") == pytest.approx(3e-11)


def test_written_leakage_must_hold_the_cells_states():
    states = [{"when": "(!A * Y)", "power_w": 3e-11}, {"when": "(A * !Y)", "power_w": 4e-11}]
    with pytest.raises(AcsentError, match="are not the cell's states"):
        power.leakage_rows("INVx1_ASAP7_75t_R", {"(!A * Y)": 3e-11, "": 3.5e-11}, states)
    with pytest.raises(AcsentError, match="leakage nan W"):
        power.leakage_rows("INVx1_ASAP7_75t_R", {"(!A * Y)": float("nan"), "(A * !Y)": 4e-11}, states)
    rows = power.leakage_rows("INVx1_ASAP7_75t_R", {"(!A * Y)": 3e-11, "(A * !Y)": 4e-11, "": 3.5e-11}, states)
    assert [row["when"] for row in rows] == ["(!A * Y)", "(A * !Y)"]


def energy_row(model, direct):
    table = ([5.0, 10.0], [1.0, 2.0], [[model, model], [model, model]])
    zero = ([5.0, 10.0], [1.0, 2.0], [[0.0, 0.0], [0.0, 0.0]])
    tables = {("VDD", "rise_power"): table, ("VDD", "fall_power"): zero, ("VSS", "rise_power"): zero,
              ("VSS", "fall_power"): zero}
    return power.energy_rows("INVx1_ASAP7_75t_R", "A->Y", "", tables,
                             {(7.0, 1.5): {"rise_power": direct, "fall_power": 0.0}}, [(7.0, 1.5)])


def test_energy_bound_where_the_femtojoules_govern():
    assert power.energy_verdict(energy_row(0.249, 0.2))[1]
    assert not power.energy_verdict(energy_row(0.251, 0.2))[1]
    assert power.energy_verdict(energy_row(0.151, 0.2))[1]
    assert not power.energy_verdict(energy_row(0.149, 0.2))[1]


def test_energy_bound_where_the_per_cent_governs():
    assert power.energy_verdict(energy_row(2.099, 2.0))[1]
    assert not power.energy_verdict(energy_row(2.101, 2.0))[1]
    assert not power.energy_verdict(energy_row(1.899, 2.0))[1]


def test_the_worst_energy_in_either_order():
    first, second = energy_row(0.245, 0.2)[0], energy_row(2.06, 2.0)[0]
    assert power.energy_verdict([first, second])[0]["direct_fj"] == 0.2
    assert power.energy_verdict([second, first])[0]["direct_fj"] == 0.2


def test_every_supplys_groups_are_added():
    """OpenSTA adds a pin's VDD and VSS groups, so the check does too: energy on VSS counts."""
    table = ([5.0, 10.0], [1.0, 2.0], [[0.1, 0.1], [0.1, 0.1]])
    tables = {("VDD", "rise_power"): table, ("VDD", "fall_power"): table, ("VSS", "rise_power"): table,
              ("VSS", "fall_power"): table}
    rows = power.energy_rows("INVx1_ASAP7_75t_R", "A->Y", "", tables,
                             {(7.0, 1.5): {"rise_power": 0.1, "fall_power": 0.1}}, [(7.0, 1.5)])
    assert rows[0]["model_fj"] == pytest.approx(0.4)


def test_supply_charge_by_hand():
    """A constant 2 V on the integrator drains 2 V / 1 us through its resistor, 2 fC in 1 ns, and a 0.5 V rise is
    0.5 fC more."""
    time = np.linspace(0, 2e-9, 201)
    integrator = 2.0 + 0.5 * (time > 1e-9)
    charge = measure.supply_charge(time, integrator, (0.5e-9, 1.5e-9))
    assert charge == pytest.approx(0.5e-15 + 2.25e-15, rel=1e-3)


def test_internal_energy_by_hand():
    """1 fC delivered over the window at 0.7 V is 0.7 fJ; a rising load of 1 fF that swings from 0 to 0.693 V takes
    0.693 fC of it, and a leakage of 2 nA over the window of 1 ns takes 2e-18 C more."""
    time = np.linspace(0, 1e-9, 101)
    integrator = np.where(time < 0.3e-9, 0.0, 1.0)
    output = np.where(time < 0.3e-9, 0.0, 0.693)
    charged = measure.load_charge(time, output, (0.0, 1e-9), 1e-15)
    assert charged == pytest.approx(0.693e-15)
    energy = measure.internal_energy(time, integrator, 2e-9, (0.0, 1e-9), 0.7, charged)
    drained = 0.7e-9 / measure.SUPPLY_SECONDS * 1e-15
    assert energy == pytest.approx(0.7 * (1e-15 + drained - 2e-18 - 0.693e-15), rel=1e-3)
    with pytest.raises(SimulationError, match="is empty"):
        measure.internal_energy(time, integrator, 2e-9, (1e-9, 1e-9), 0.7, charged)
    with pytest.raises(SimulationError, match="leakage of nan"):
        measure.internal_energy(time, integrator, float("nan"), (0.0, 1e-9), 0.7, charged)


def test_a_power_table_read_back_interpolates_off_the_grid(tmp_path, made_up_models):
    """A written INVx1 whose energy table has four different corners in its last interval, read back and
    interpolated inside that interval off the grid in both axes, against a hand bilinear figure."""
    from test_liberty import made_up_cell
    cell = made_up_cell(made_up_models, "INVx1_ASAP7_75t_R")
    path = tmp_path / "power.lib"
    liberty.write_library(str(path), liberty.build_library("power", liberty.shipped_header("R"), [cell]))
    energy, leakage = unseen.read_power(str(path))
    tables = energy[("INVx1_ASAP7_75t_R", "A", "Y", "")]
    index_1, index_2, values = tables[("VDD", "rise_power")]
    corners = [values[1][1], values[1][2], values[2][1], values[2][2]]
    assert len(set(round(v, 9) for v in corners)) == 4
    slew, load = 17.0, 2.5
    u = (slew - 10.0) / (20.0 - 10.0)
    v = (load - 1.44) / (2.88 - 1.44)
    hand = ((1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1] + u * (1 - v) * corners[2]
            + u * v * corners[3])
    assert unseen.interpolate(tables[("VDD", "rise_power")], slew, load) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.2 + slew / 1000 + load / 100, rel=1e-6)
    assert power.table_value(tables[("VSS", "rise_power")], slew, load) == 0.0
    assert leakage["INVx1_ASAP7_75t_R"]["(!A * Y)"] == pytest.approx(7e-12)
    assert leakage["INVx1_ASAP7_75t_R"][""] == pytest.approx(7.35e-12)


def without_groups(text, name):
    """The Liberty text with every group of that name cut out."""
    while True:
        start = text.find(f"{name} (")
        if start < 0:
            return text
        text = text[:start] + text[liberty.group_span(text, start):]


def test_a_library_without_leakage_or_internal_power_fails(tmp_path):
    text = open("liberty/acsent_R_tt.lib").read()
    bare = tmp_path / "bare.lib"
    bare.write_text(without_groups(text, "internal_power"))
    with pytest.raises(AcsentError, match="has timing groups and no internal_power"):
        unseen.read_power(str(bare))
    quiet = tmp_path / "quiet.lib"
    quiet.write_text(without_groups(text, "leakage_power"))
    with pytest.raises(AcsentError, match="has no leakage_power"):
        unseen.read_power(str(quiet))
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("related_pg_pin : VSS;", "", 1))
    with pytest.raises(AcsentError, match="no value or related_pg_pin|no related_pin or related_pg_pin"):
        unseen.read_power(str(garbled))


def test_inverter_energy_at_its_largest_load_by_hand(session):
    """INVx1_ASAP7_75t_R at 20 ps and 46.08 fF: VDD delivers the load's C times VDD squared, 22.58 fJ, on the edge
    where Y rises and next to nothing where it falls. The internal energy of the rising edge is what is left of that
    edge's VDD energy once the load's share is taken out. Taking the load from both edges, from neither, or from the
    falling edge misses by the whole 22.58 fJ."""
    from acsent.characterise import corner_thresholds, state_deck
    from acsent.simulate import ArcBench, Corner
    corner = Corner()
    bench = ArcBench(session, state_deck("INVx1_ASAP7_75t_R", "A", "Y", {}, corner),
                     corner_thresholds("R", corner))
    figures = bench.run(20.0, 46.08)
    load_energy = 46.08 * 0.7 ** 2
    assert load_energy == pytest.approx(22.58, abs=0.01)
    assert figures["rise_power"] + load_energy == pytest.approx(load_energy, rel=0.03)
    assert abs(figures["fall_power"]) < 0.03 * load_energy
    assert 0 < figures["rise_power"] + figures["fall_power"] < 1.0


def test_a_runs_energy_is_shared_by_the_outputs_it_switches_each_by_its_own_edge():
    """A run of two outputs, CON rising and SN falling on the first edge, with 0.6 fJ on the first edge and 0.2 fJ
    on the second: each output takes half of each edge, CON's first edge in its rise_power and SN's in its
    fall_power."""
    from types import SimpleNamespace
    from acsent.measure import EdgeResult
    from acsent.simulate import ArcBench
    bench = object.__new__(ArcBench)
    bench.deck = SimpleNamespace(vdd=0.7, outputs=("CON", "SN"), output="SN")
    edges = {"CON": [EdgeResult(True, True, 10e-12, 5e-12, 0.35e-15), EdgeResult(False, False, 9e-12, 4e-12, -0.35e-15)],
             "SN": [EdgeResult(True, False, 20e-12, 6e-12, 0.35e-15), EdgeResult(False, True, 22e-12, 7e-12, -0.35e-15)]}
    figures = bench._figures({"outputs": edges, "energy": [0.6, 0.2]}, 1e-12, 1e-10, 300, 1)
    assert figures["outputs"]["CON"]["rise_power"] == pytest.approx(0.3)
    assert figures["outputs"]["CON"]["fall_power"] == pytest.approx(0.1)
    assert figures["outputs"]["SN"]["fall_power"] == pytest.approx(0.3)
    assert figures["outputs"]["SN"]["rise_power"] == pytest.approx(0.1)
    assert (figures["rise_power"], figures["fall_power"]) == (pytest.approx(0.1), pytest.approx(0.3))
