import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from acsent import netlist, reference, switching
from acsent.arcs import derive_arcs
from acsent.devices import DeviceFit, DeviceSet, Fold
from acsent.errors import AcsentError, SimulationError
from acsent.logic import derive_logic
from acsent.netlist import Transistor, read_cell, topology
from acsent.simulate import Corner, osdi_path
from acsent.stages import Stage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 0.7


def fit(polarity, vth, alpha, k):
    return DeviceFit("R", polarity, vth, alpha, k, 0, 0, 0, 0.25, 0.45, 0.35, 0)


def synthetic_devices():
    # every fold differs, between positions and between n and p
    table = {"n": {(1, 0): 0.70, (0, 1): 0.95, (2, 0): 0.55, (1, 1): 0.66, (0, 2): 0.90},
             "p": {(1, 0): 0.72, (0, 1): 0.93, (2, 0): 0.58, (1, 1): 0.69, (0, 2): 0.86}}
    folds = [Fold("R", polarity, below + above + 1, below, factor, factor, factor)
             for polarity, values in table.items() for (below, above), factor in values.items()]
    fits = {"n": fit("n", 0.20, 1.5, 100e-6), "p": fit("p", -0.22, 1.7, 70e-6)}
    # an on current linear in the drive, so a share is drive over VDD
    curves = {polarity: ([0.0, VDD], [0.0, 1.0]) for polarity in ("n", "p")}
    return DeviceSet("R", VDD, fits, folds, curves)


def cell_logic(cell):
    return derive_logic(topology(read_cell(cell)))


def arc_state(logic, pin, output, side):
    arc = next(a for a in derive_arcs(logic) if a.pin == pin and a.output == output)
    return arc, next(s for s in arc.states if s.side == side)


def net_of(cell, pin, output, side):
    logic = cell_logic(cell)
    return switching.switching_net(logic, *arc_state(logic, pin, output, side))


# switching voltage by hand

def test_vm_by_hand_with_equal_exponents():
    n, p = fit("n", 0.20, 2.0, 200e-6), fit("p", -0.25, 2.0, 100e-6)
    ratio = ((100e-6 * 3) / (200e-6 * 2)) ** 0.5
    by_hand = (0.20 + ratio * (VDD - 0.25)) / (1 + ratio)
    assert by_hand == pytest.approx(0.31603, abs=1e-5)
    assert switching.solve_vm(n, 2, p, 3, VDD) == pytest.approx(by_hand, abs=1e-7)
    # swapped n and p, or a factor of 2 in one width, are far outside the same tolerance
    assert abs(switching.solve_vm(p, 2, n, 3, VDD) - by_hand) > 0.02
    assert abs(switching.solve_vm(n, 4, p, 3, VDD) - by_hand) > 0.02


def test_vm_balances_currents_with_unequal_exponents():
    n, p = fit("n", 0.18, 1.4, 130e-6), fit("p", -0.16, 1.7, 120e-6)
    vm = switching.solve_vm(n, 2.85, p, 2.06, VDD)
    assert n.current(vm, 2.85) == pytest.approx(p.current(VDD - vm, 2.06), rel=1e-6)


def test_no_switching_point_fails():
    with pytest.raises(AcsentError, match="no switching point"):
        switching.solve_vm(fit("n", 0.4, 1.5, 1e-4), 1, fit("p", -0.35, 1.5, 1e-4), 1, VDD)


# switching net

def test_xnor2_pin_when_not_b():
    assert net_of("XNOR2xp5_ASAP7_75t_R", "A", "Y", {"B": 0}) == "A"


def test_xnor2_internal_net_when_b():
    assert net_of("XNOR2xp5_ASAP7_75t_R", "A", "Y", {"B": 1}) == "N_M1_d"


def test_fax1_a_to_sn():
    for level in (0, 1):
        assert net_of("FAx1_ASAP7_75t_R", "A", "SN", {"B": level, "CI": level}) == "A"
    assert net_of("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}) == "CON"


def test_fax1_from_con():
    assert net_of("FAx1_ASAP7_75t_L", "CON", "SN", {"A": 1, "B": 0, "CI": 1}) == "CON"


def test_bufx8_internal_net():
    assert net_of("BUFx8_ASAP7_75t_SL", "A", "Y", {}) == "N_M0_d"


# folded widths

def test_aoi211_b_folds_a_three_stack():
    logic = cell_logic("AOI211xp5_ASAP7_75t_R")
    device_set = synthetic_devices()
    predicted = switching.predict(logic, *arc_state(logic, "B", "Y", {"A1": 1, "A2": 0, "C": 0}), device_set)
    assert predicted.net == "B"
    assert predicted.n_width == pytest.approx(2.0)
    assert predicted.p_width == pytest.approx(0.69 * 3)
    expected = switching.solve_vm(device_set.fits["n"], 2.0, device_set.fits["p"], 0.69 * 3, VDD)
    assert predicted.vm == pytest.approx(expected)


def test_aoi211_c_sits_at_the_rail_under_two_devices():
    logic = cell_logic("AOI211xp5_ASAP7_75t_R")
    predicted = switching.predict(logic, *arc_state(logic, "C", "Y", {"A1": 1, "A2": 0, "B": 0}),
                                  synthetic_devices())
    assert predicted.p_width == pytest.approx(0.86 * 3)


def test_parallel_on_devices_count_as_a_fraction_of_a_device():
    logic = cell_logic("AOI211xp5_ASAP7_75t_R")
    device_set = synthetic_devices()
    predicted = switching.predict(logic, *arc_state(logic, "B", "Y", {"A1": 0, "A2": 0, "C": 0}), device_set)
    # C below at 3 fins is one device, A1 and A2 above at 6 fins are half of one
    assert predicted.p_width == pytest.approx(3 * device_set.fold_factor("p", 1, 0.5))
    assert device_set.fold_factor("p", 1, 0.5) == pytest.approx(1 / (0.5 / 0.72 + 0.5 / 0.69))


def test_maji_drops_devices_cut_off_by_an_off_device():
    logic = cell_logic("MAJIxp5_ASAP7_75t_R")
    predicted = switching.predict(logic, *arc_state(logic, "B", "Y", {"A": 0, "C": 1}), synthetic_devices())
    # B switches above C in the pull-down and at VDD below A in the pull-up. B and C behind the off A are a dead end.
    assert predicted.n_width == pytest.approx(0.70 * 3)
    assert predicted.p_width == pytest.approx(0.93 * 3)


def test_branching_network_fails():
    stage = Stage(0, ["X", "Y", "Z"], ["Y"], ["A", "B"], pull_down=[
        Transistor("M0", "n", "Y", "A", "X", 1, "nmos_rvt"),
        Transistor("M1", "n", "X", "B", "VSS", 1, "nmos_rvt"),
        Transistor("M2", "n", "X", "B", "Z", 1, "nmos_rvt"),
        Transistor("M3", "n", "Z", "B", "VSS", 1, "nmos_rvt")])
    kinds = {"M0": switching.SWITCHING, "M1": switching.ON, "M2": switching.ON, "M3": switching.ON}
    with pytest.raises(AcsentError, match="branches at"):
        switching.conducting_chains("bridge", stage, "n", "Y", kinds, lambda device: 1.0)


def test_xnor2_partial_device_at_the_upstream_vm():
    logic = cell_logic("XNOR2xp5_ASAP7_75t_R")
    device_set = synthetic_devices()
    arc, state = arc_state(logic, "A", "Y", {"B": 1})
    predicted = switching.predict(logic, arc, state, device_set)
    before, after = reference.end_states(logic, arc, state)
    upstream = switching.predict_stage("XNOR2", device_set, switching.driving_stage(logic, "N_M1_d"), "N_M1_d",
                                       before, after, logic)
    assert upstream.net == "A"
    assert predicted.partial == {"A": upstream.vm}
    # N_M1_d switches above B in parallel with A, which conducts its share of an on device
    lower = 3 + 3 * upstream.vm / VDD
    assert predicted.n_width == pytest.approx(3 * device_set.fold_factor("n", 3 / lower, 0))
    assert predicted.p_width == pytest.approx(3.0)


# crossing finder

def inverter_sweep(vm, points=71):
    # a straight transfer curve of gain -8 between the rails, which meets the pin exactly at vm
    sweep = np.linspace(0, VDD, points)
    return sweep, np.clip(vm - 8 * (sweep - vm), 0, VDD), sweep


def test_crossing_of_a_known_curve():
    sweep, output, pin = inverter_sweep(0.3337)
    vm, bracket, move = reference.find_crossing(sweep, output, pin)
    assert vm == pytest.approx(0.3337, abs=1e-12)
    assert bracket == pytest.approx((0.33, 0.34))
    assert move == pytest.approx(0.08)
    # the larger move is taken whichever curve makes it
    vm, _, move = reference.find_crossing(sweep, pin, output)
    assert vm == pytest.approx(0.3337, abs=1e-12)
    assert move == pytest.approx(0.08)


def test_crossing_of_straight_lines_is_exact():
    sweep = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    vm, _, _ = reference.find_crossing(sweep, 0.5 - sweep, 0.25 * sweep + 0.05)
    assert vm == pytest.approx(0.25 * 0.36 + 0.05, abs=1e-12)


@pytest.mark.parametrize("measured, within", [(0.3651, False), (0.3649, True), (0.3349, False), (0.3351, True)])
def test_bound_just_past_and_just_inside(measured, within):
    vm, _, _ = reference.find_crossing(*inverter_sweep(measured))
    assert vm == pytest.approx(measured, abs=1e-12)
    assert switching.within_bound((0.350 - vm) * 1e3) is within


def test_sweep_with_no_crossing_fails():
    sweep = np.linspace(0, VDD, 11)
    with pytest.raises(SimulationError, match="0 times"):
        reference.find_crossing(sweep, sweep + 0.01, sweep)


def test_sweep_with_several_crossings_fails():
    sweep = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(SimulationError, match="4 times"):
        reference.find_crossing(sweep, [0.2, 0.05, 0.3, 0.25, 0.5], sweep)


@pytest.mark.parametrize("sweep, output, pin", [
    ([], [], []),
    ([0.0, 0.1], [0.7], [0.0, 0.1]),
    ([0.0, 0.1, 0.2], [0.7, float("nan"), 0.0], [0.0, 0.1, 0.2]),
    ([0.0, 0.2, 0.1], [0.7, 0.1, 0.0], [0.0, 0.2, 0.1]),
    ([[0.0, 0.1]], [[0.7, 0.0]], [[0.0, 0.1]]),
])
def test_garbled_sweep_fails(sweep, output, pin):
    with pytest.raises(SimulationError):
        reference.find_crossing(sweep, output, pin)


# verdict

def row(cell, error_mv, flavour="R"):
    return {"cell": cell, "arc": "A->Y", "when": "always", "error_mv": error_mv, "flavour": flavour}


def test_worst_row_in_both_orders():
    first, second = row("X", -9.0), row("Y", 5.0)
    assert switching.worst_row([first, second]) is first
    assert switching.worst_row([second, first]) is first
    with pytest.raises(AcsentError):
        switching.worst_row([])


def test_worst_table_per_flavour():
    lines = switching.worst_table([row("X", 2.0, "L"), row("Y", -3.0, "L"), row("Z", 1.0, "R")], ["R", "L"])
    assert lines[2] == "| R | 1 | +1.0 | Z A->Y always |"
    assert lines[3] == "| L | 2 | -3.0 | Y A->Y always |"


def test_verdict():
    lines, status = switching.verdict([row("X", 14.9), row("Y", -15.0)])
    assert status == 0 and lines[0].startswith("PASS")
    lines, status = switching.verdict([row("X", 14.9), row("Y", -15.1)])
    assert status == 1 and "VM bound missed" in lines[0] and lines[1] == "- Y A->Y always: -15.1 mV"
    lines, status = switching.verdict([])
    assert status == 1 and "VM bound missed" in lines[0]


# cell list

def test_cell_list(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[library]\ncells = ["INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_SL"]\n')
    assert switching.chosen_cells([], ["SL"], limits) == ["INVx1_ASAP7_75t_SL"]
    assert switching.chosen_cells(["BUFx8"], ["R", "L"], limits) == ["BUFx8_ASAP7_75t_R", "BUFx8_ASAP7_75t_L"]
    with pytest.raises(AcsentError, match="not among"):
        switching.chosen_cells(["BUFx8_ASAP7_75t_SL"], ["R"], limits)
    with pytest.raises(AcsentError, match="not an ASAP7"):
        switching.chosen_cells(["INVx1_ASAP7_75t_nokit"], ["R"], limits)
    limits.write_text("[library\ncells = [")
    with pytest.raises(AcsentError, match="no \\[library\\] cells"):
        switching.chosen_cells([], ["R"], limits)
    with pytest.raises(AcsentError, match="no \\[library\\] cells"):
        switching.chosen_cells([], ["R"], tmp_path / "missing.toml")


# one cell in ngspice

SECOND_DECK = """* second simulation of {cell} switching voltage
.include {models}
{netlist}
.temp 25
vdd VDD 0 0.7
vss VSS 0 0
vin A 0 0
xdut {ports} {cell}
.dc vin 0.3 0.4 0.0001
.meas dc vm find v(a) when v(y)=v(a)
.end
"""


def test_inverter_against_a_second_simulation(tmp_path):
    cell = "INVx1_ASAP7_75t_R"
    build = tmp_path / "build"
    run = subprocess.run([sys.executable, "-m", "acsent.switching", "--check", cell, "--flavours", "R",
                          "--build", str(build)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert run.stdout.splitlines()[0].startswith("# Switching voltage check, `python -m acsent.switching --check")
    assert "PASS: all 1 arc-states within 15 mV" in run.stdout
    fragment = json.loads((build / "vm" / f"{cell}.json").read_text())
    (state,) = fragment["arc_states"]
    assert state["net"] == "A" and state["within"]

    cell_netlist = netlist.read_cell(cell)
    deck = SECOND_DECK.format(cell=cell, models=Corner().models, netlist=netlist.simulation_copy(cell_netlist),
                              ports=" ".join(cell_netlist.ports))
    (tmp_path / "vm.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
    second = subprocess.run(["ngspice", "-b", "vm.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = [line.split("=")[1] for line in second.stdout.splitlines() if line.strip().startswith("vm ")]
    assert len(found) == 1, second.stdout[-2000:]
    assert state["measured_mv"] == pytest.approx(float(found[0]) * 1e3, abs=0.05)
    assert abs(state["predicted_mv"] - state["measured_mv"]) <= 15


def test_sweeps_in_workers_match_the_sweeps_in_process(tmp_path, session):
    from acsent import cache as results
    # NAND2xp5 switches at its related pin in both states, so the decks need no device fits
    cell = "NAND2xp5_ASAP7_75t_R"
    cell_netlist = read_cell(cell)
    logic = derive_logic(topology(cell_netlist))
    decks = [reference.render_cell_deck(cell_netlist, logic, arc, state, arc.pin, Corner())
             for arc in derive_arcs(logic) for state in arc.states]
    # a build folder named from the project root, as make names it, which the workers must not take as theirs
    build = os.path.relpath(tmp_path / "workers", os.getcwd())
    swept = switching.sweep_in_workers(decks, Corner(), build, 2)
    cached = reference.ReferenceBench(session, results.Cache(os.path.join(build, "cache")), Corner())
    alone = reference.ReferenceBench(session, results.Cache(str(tmp_path / "alone" / "cache")), Corner())
    assert len(decks) == 2
    for deck in decks:
        assert cached.measure(deck) == alone.measure(deck)
    # each deck takes three sweeps or more, and none is run again from the workers' cache
    assert swept == alone.sweeps and swept >= 6 and cached.sweeps == 0


def test_a_sweep_that_fails_in_a_worker_names_its_deck(tmp_path):
    from acsent.reference import CellDeck
    broken = CellDeck("INVx1_ASAP7_75t_R", "A->Y", "always", "* broken\nq_bad 1 2\n.end", "v(a)", "v(y)", "v(a)")
    with pytest.raises(SimulationError, match="DC sweep of INVx1_ASAP7_75t_R A->Y always"):
        switching.sweep_in_workers([broken], Corner(), str(tmp_path), 1)
