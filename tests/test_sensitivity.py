import importlib.util
import itertools
import json
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from acsent import characterise, netlist, sensitivity
from acsent.arcs import Arc, State
from acsent.characterise import ArcModel, Characteriser
from acsent.errors import AcsentError
from acsent.simulate import Corner, osdi_path

CELL = "INVx1_ASAP7_75t_R"
POINT = (20.0, 5.76)
FAULTS = os.path.join(os.path.dirname(__file__), "faults")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """Nominal, common-shift and per-device runs of the inverter at its reference point, in worker processes."""
    build = tmp_path_factory.mktemp("build")
    characteriser = Characteriser(Corner(), 1, str(build), progress=False)
    characteriser.thresholds = characterise.corner_thresholds("R", Corner())
    runs = sensitivity.prepare_runs(characteriser, [CELL], sensitivity.SHIFT_MV)
    sensitivity.run_states(characteriser, runs)
    return build, sensitivity.state_rows(runs, sensitivity.SHIFT_MV, sensitivity.AVT_MV_UM, 3.0)


def range_row(slew, line, low=0.72, high=46.08):
    d0, zeta = line if line else (None, None)
    return {"slew_ps": slew, "d0_ps": d0, "zeta_ps_per_ff": zeta, "low_ff": low, "high_ff": high}


def cell_json(cell, lines, low=0.72):
    """A per-cell JSON with one state and load-range rows at 5 ps and 20 ps; lines maps edge to (d0, zeta) at 20 ps."""
    ranges = {edge: [range_row(5.0, (1.0, 1.0)), range_row(20.0, line, low)] for edge, line in lines.items()}
    return {"cell": cell, "arcs": [{"pin": "A", "output": "Y", "states": [{"when": "", "load_range": ranges}]}]}


def test_device_sigma_of_one_and_three_fins_by_hand():
    # 1 mV um over sqrt(0.0705 um by 0.020 um) = 26.63 mV, and three fins divide it by sqrt(3)
    assert sensitivity.device_sigma_mv(1) == pytest.approx(26.631, abs=0.001)
    assert sensitivity.device_sigma_mv(1) / sensitivity.device_sigma_mv(3) == pytest.approx(math.sqrt(3))
    assert sensitivity.device_sigma_mv(3, avt_mv_um=2.0) == pytest.approx(2 * 26.631 / math.sqrt(3), abs=0.001)
    with pytest.raises(AcsentError, match="0 fins"):
        sensitivity.device_sigma_mv(0)


def test_root_sum_of_squares_and_failing_shifts_by_hand():
    sensitivities, sigmas = [0.1, -0.05, 0.2], [20.0, 10.0, 5.0]
    # 2.0, -0.5 and 1.0 ps: sqrt(4 + 0.25 + 1) = 2.2913 ps
    assert sensitivity.delay_sigma(sensitivities, sigmas) == pytest.approx(math.sqrt(5.25))
    shifts = sensitivity.failing_shifts(3.0, sensitivities, sigmas)
    # 3 * 400 * 0.1 / 2.2913, 3 * 100 * -0.05 / 2.2913, 3 * 25 * 0.2 / 2.2913
    assert shifts == pytest.approx([120 / math.sqrt(5.25), -15 / math.sqrt(5.25), 15 / math.sqrt(5.25)])
    # the failing shifts move the delay by n sigma
    assert sum(s * d for s, d in zip(sensitivities, shifts)) == pytest.approx(3.0 * math.sqrt(5.25))
    # a sensitivity of the other sign turns its device's shift round and leaves sigma as it is
    turned = [0.1, 0.05, 0.2]
    assert sensitivity.delay_sigma(turned, sigmas) == pytest.approx(math.sqrt(5.25))
    assert sensitivity.failing_shifts(3.0, turned, sigmas)[1] == pytest.approx(15 / math.sqrt(5.25))
    with pytest.raises(AcsentError, match="no failing direction"):
        sensitivity.failing_shifts(3.0, [0.0, 0.0], [1.0, 1.0])
    with pytest.raises(AcsentError, match="one sensitivity and one sigma"):
        sensitivity.delay_sigma([0.1], [1.0, 2.0])
    with pytest.raises(AcsentError, match="not a number"):
        sensitivity.delay_sigma([float("nan")], [1.0])


def test_edge_sensitivities_by_hand():
    nominal = {"cell_rise": 30.0, "cell_fall": 20.0}
    moved = [{"cell_rise": 31.0, "cell_fall": 19.5}, {"cell_rise": 30.0, "cell_fall": 20.3}]
    assert sensitivity.edge_sensitivities(nominal, moved, 10.0) == {
        "cell_rise": [pytest.approx(0.1), pytest.approx(0.0)], "cell_fall": [pytest.approx(-0.05), pytest.approx(0.03)]}


def test_load_budget_by_hand_with_the_papers_numbers():
    # sigma 10.61 ps, zeta 10.92 ps/fF and n = 3 give C_NEG = -2.915 fF
    assert sensitivity.load_budget(3.0, 10.61, 10.92) == pytest.approx(2.915, abs=0.001)
    # a target of 102.4 ps with no intercept leaves 9.377 fF less 2.915 fF
    assert sensitivity.largest_load(102.4, 0.0, 10.92, 3.0, 10.61) == pytest.approx(6.4625, abs=0.001)
    assert sensitivity.largest_load(102.4, 20.0, 10.92, 3.0, 10.61) == pytest.approx(4.631, abs=0.001)
    for zeta in (0.0, -1.0, float("nan")):
        with pytest.raises(AcsentError, match="not positive"):
            sensitivity.load_budget(3.0, 10.61, zeta)


def test_n_from_the_yield_target():
    assert sensitivity.yield_sigmas(0.9987) == pytest.approx(3.0, abs=0.02)
    assert sensitivity.yield_sigmas(0.841345) == pytest.approx(1.0, abs=1e-4)
    assert sensitivity.yield_sigmas(0.5) == 0.0
    for bad in (0.4, 1.0, 99.87, float("nan")):
        with pytest.raises(AcsentError, match="not between"):
            sensitivity.yield_sigmas(bad)


def secant(target, delay, start=1.0, low=0.5, high=8.0):
    """The search's loads and result on a delay that is a function of load."""
    search = sensitivity.Secant(target, start, 4.0, low, high)
    while not search.done:
        search.tell(delay(search.next_load()))
    return search


def test_a_step_just_past_the_tolerance_takes_another_run():
    # 10 + 4 C: at the start of 1 fF the delay is 14 ps; 0.5 % of the target is the tolerance
    inside = secant(14.0 * 1.0049, lambda c: 10 + 4 * c)
    assert len(inside.tried) == 1 and inside.load == 1.0
    past = secant(14.0 * 1.0051, lambda c: 10 + 4 * c)
    assert len(past.tried) == 2 and past.load == pytest.approx(1.0 + 14 * 0.0051 / 4)
    # a curved delay takes secant steps, each a run, and ends within the tolerance
    curved = secant(30.0, lambda c: 10 + 4 * c + 0.3 * c * c)
    assert 2 < len(curved.tried) <= sensitivity.SECANT_RUNS
    assert 10 + 4 * curved.load + 0.3 * curved.load ** 2 == pytest.approx(30.0, rel=0.005)


def test_a_target_no_load_inside_the_range_reaches_fails_with_a_clear_error():
    with pytest.raises(sensitivity.Unreached, match="not reached inside the load range: 12.000 ps at its lowest "
                                                    "load, 0.5 fF"):
        secant(11.0, lambda c: 10 + 4 * c)
    with pytest.raises(sensitivity.Unreached, match="at its highest load, 8 fF"):
        secant(60.0, lambda c: 10 + 4 * c)
    # a delay that steps 1 ps over and under the target at each run never settles
    delays = itertools.cycle([31.0, 29.0])
    with pytest.raises(sensitivity.Unreached, match="not within 0.5 % after 8 runs"):
        secant(30.0, lambda c: next(delays), start=4.0)
    with pytest.raises(AcsentError, match="positive slope"):
        sensitivity.Secant(10.0, 1.0, 0.0, 0.5, 8.0)


def binomial_tail(samples, share, counts):
    return sum(math.comb(samples, k) * share ** k * (1 - share) ** (samples - k) for k in counts)


def test_binomial_interval_against_a_sum_of_the_distribution():
    share = 0.97725
    low, high = sensitivity.binomial_interval(500, share)
    assert low < 500 * share < high
    # each tail outside the interval holds at most half a per cent, and one count further in holds more
    assert binomial_tail(500, share, range(0, low)) <= 0.005 < binomial_tail(500, share, range(0, low + 1))
    assert binomial_tail(500, share, range(high + 1, 501)) <= 0.005 < binomial_tail(500, share, range(high, 501))


def test_sigma_check_just_inside_and_past_ten_per_cent_either_way():
    samples = [-1.0, 1.0]  # sample sigma sqrt(2)
    sigma = math.sqrt(2)
    assert sensitivity.sigma_check(samples, sigma / 1.0999)[2]
    assert not sensitivity.sigma_check(samples, sigma / 1.1001)[2]
    assert sensitivity.sigma_check(samples, sigma / 0.9001)[2]
    assert not sensitivity.sigma_check(samples, sigma / 0.8999)[2]


def test_missing_or_garbled_monte_carlo_output_fails():
    for bad in ([1.0], [], [1.0, float("nan")], [1.0, float("inf")]):
        with pytest.raises(AcsentError, match="fewer than two delays, or one that is not a number"):
            sensitivity.sigma_check(bad, 1.0)
    with pytest.raises(AcsentError, match="not positive"):
        sensitivity.sigma_check([1.0, 2.0], 0.0)


def test_samples_are_fixed_by_the_seed_and_scaled_by_each_sigma():
    first = sensitivity.sample_shifts([20.0, 5.0], 4000, 7)
    assert np.array_equal(first, sensitivity.sample_shifts([20.0, 5.0], 4000, 7))
    assert not np.array_equal(first, sensitivity.sample_shifts([20.0, 5.0], 4000, 8))
    assert np.std(first, axis=0) == pytest.approx([20.0, 5.0], rel=0.05)


NETLIST = """* N0 in a comment is no device
.subckt INV VDD VSS A Y
N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
n1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
r1 A A1 0.05
c1 Y VSS 1e-17
.ends
vdd VDD 0 0.7
xdut VDD VSS A Y INV
.nodeset v(xdut.Y)=0.7
"""


def test_delvtrand_on_every_device_or_on_one_and_nothing_else():
    text = sensitivity.shifted_text(NETLIST, -0.01)
    before, after = NETLIST.split("\n"), text.split("\n")
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [(line, line + " delvtrand=-0.01") for line in before if line.startswith(("N", "n"))]
    one = sensitivity.shifted_text(NETLIST, {"n1": -0.02})
    assert [line for line in one.split("\n") if "delvtrand" in line] == [
        "n1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2 delvtrand=-0.02"]
    assert sensitivity.deck_devices(NETLIST) == [("N0", 3), ("n1", 2)]
    with pytest.raises(AcsentError, match="already sets delvtrand"):
        sensitivity.shifted_text(text, -0.01)
    with pytest.raises(AcsentError, match="no device line for N7"):
        sensitivity.shifted_text(NETLIST, {"N7": -0.01})
    with pytest.raises(AcsentError, match="no device line"):
        sensitivity.shifted_text("* title\nvdd VDD 0 0.7\n", -0.01)
    with pytest.raises(AcsentError, match="device N0 has no nfin"):
        sensitivity.deck_devices("N0 Y A VSS VSS nmos_rvt L=2e-08\n")
    # a raise of the threshold is a negative delvtrand
    assert sensitivity.delvtrand(10.0) == -0.01


def made_up_run(nominal, common, moved, written=True):
    """A StateRun of one state and two devices (3 and 1 fins) with the given figures at POINT."""
    arc = Arc("A", "Y", [State({}, "negative_unate")])
    def model(figures):
        made = ArcModel(arc, [None], [POINT[0]], [POINT[1]])
        made.results = {0: {POINT: figures}}
        made.keys = {0: {POINT: "key"}}
        return made
    return sensitivity.StateRun(CELL, model(nominal), 0, POINT, [("N0", 3), ("N1", 1)], model(common),
                                {"N0": model(moved[0]), "N1": model(moved[1])}, written)


def test_state_rows_by_hand_per_edge():
    run = made_up_run({"cell_rise": 30.0, "cell_fall": 20.0}, {"cell_rise": 31.2, "cell_fall": 19.4},
                      [{"cell_rise": 31.0, "cell_fall": 19.5}, {"cell_rise": 30.2, "cell_fall": 19.9}])
    rows = {row["edge"]: row for row in sensitivity.state_rows([run], 10.0, 1.0, 3.0)}
    g3, g1 = 26.631 / math.sqrt(3), 26.631
    # rise: 0.1 and 0.02 ps/mV on 15.38 and 26.63 mV; fall: -0.05 and -0.01
    assert rows["cell_rise"]["sensitivity_ps_per_mv"] == pytest.approx(0.12)
    assert rows["cell_rise"]["sigma_ps"] == pytest.approx(math.hypot(0.1 * g3, 0.02 * g1), rel=1e-4)
    assert rows["cell_fall"]["sigma_ps"] == pytest.approx(math.hypot(0.05 * g3, 0.01 * g1), rel=1e-4)
    assert [d["nfin"] for d in rows["cell_fall"]["devices"]] == [3, 1]
    assert rows["cell_fall"]["devices"][0]["failing_shift_mv"] < 0
    unmoved = made_up_run({"cell_rise": 30.0, "cell_fall": 20.0}, {"cell_rise": 30.0, "cell_fall": 19.4},
                          [{"cell_rise": 31.0, "cell_fall": 19.5}, {"cell_rise": 30.2, "cell_fall": 19.9}])
    with pytest.raises(AcsentError, match="did not apply"):
        sensitivity.state_rows([unmoved], 10.0, 1.0, 3.0)


def test_budget_rows_released_listed_or_left_out():
    run = made_up_run({"cell_rise": 30.0, "cell_fall": 20.0}, {"cell_rise": 31.2, "cell_fall": 19.4},
                      [{"cell_rise": 31.0, "cell_fall": 19.5}, {"cell_rise": 30.2, "cell_fall": 19.9}])
    rows = sensitivity.state_rows([run], 10.0, 1.0, 3.0)
    data = {CELL: cell_json(CELL, {"cell_rise": (8.5, 4.0), "cell_fall": None}, low=1.44)}
    found = {row["edge"]: row for row in sensitivity.budget_rows(rows, data, 3.0)}
    rise = found["cell_rise"]
    assert rise["budget_ff"] == pytest.approx(3 * rise["sigma_ps"] / 4.0)
    assert rise["linear_largest_load_ff"] == pytest.approx((30.0 - 8.5 - 3 * rise["sigma_ps"]) / 4.0)
    assert rise["status"] == "played back" and rise["range_ff"] == [1.44, 46.08]
    assert found["cell_fall"]["status"] == "listed" and "no line" in found["cell_fall"]["reason"]
    # a largest load below the range is listed
    data = {CELL: cell_json(CELL, {"cell_rise": (8.5, 4.0), "cell_fall": (8.5, 4.0)}, low=5.2)}
    rows = sensitivity.budget_rows(sensitivity.state_rows([run], 10.0, 1.0, 3.0), data, 3.0)
    assert rows[0]["status"] == "listed" and "outside the line's load range, 5.2 to 46.08 fF" in rows[0]["reason"]
    # a line that does not rise with load gives no budget
    data = {CELL: cell_json(CELL, {"cell_rise": (8.5, -0.1), "cell_fall": (8.5, 0.0)})}
    rows = sensitivity.budget_rows(sensitivity.state_rows([run], 10.0, 1.0, 3.0), data, 3.0)
    assert [row["status"] for row in rows] == ["listed", "listed"] and "give no budget" in rows[1]["reason"]
    # a cell left out of the Liberty gets its budget, marked as not released
    kept = made_up_run({"cell_rise": 30.0, "cell_fall": 20.0}, {"cell_rise": 31.2, "cell_fall": 19.4},
                       [{"cell_rise": 31.0, "cell_fall": 19.5}, {"cell_rise": 30.2, "cell_fall": 19.9}], written=False)
    data = {CELL: cell_json(CELL, {"cell_rise": (8.5, 4.0), "cell_fall": (8.5, 4.0)})}
    rows = sensitivity.budget_rows(sensitivity.state_rows([kept], 10.0, 1.0, 3.0), data, 3.0)
    assert {row["status"] for row in rows} == {"left out"} and "equal loads" in rows[0]["reason"]


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(AcsentError, match="per-cell JSON not found"):
        sensitivity.read_cell_json(str(tmp_path), CELL)
    (tmp_path / f"{CELL}.json").write_text("{not json")
    with pytest.raises(AcsentError, match="not a per-cell JSON"):
        sensitivity.read_cell_json(str(tmp_path), CELL)
    (tmp_path / f"{CELL}.json").write_text(json.dumps(cell_json("INVx1_ASAP7_75t_L", {"cell_rise": (8, 4)})))
    with pytest.raises(AcsentError, match="holds INVx1_ASAP7_75t_L"):
        sensitivity.read_cell_json(str(tmp_path), CELL)
    data = cell_json(CELL, {"cell_rise": (8.0, 4.0)})
    assert sensitivity.range_line(data, "A", "Y", "", "cell_rise", 20.0) == ((8.0, 4.0), (0.72, 46.08))
    with pytest.raises(AcsentError, match="no cell_rise load range at 40 ps"):
        sensitivity.range_line(data, "A", "Y", "", "cell_rise", 40.0)
    with pytest.raises(AcsentError, match="garbled cell_fall load range"):
        sensitivity.range_line(data, "A", "Y", "", "cell_fall", 20.0)
    with pytest.raises(AcsentError, match="not in the per-cell JSON"):
        sensitivity.range_line(data, "B", "Y", "", "cell_rise", 20.0)
    data["arcs"][0]["states"][0]["load_range"]["cell_rise"][1]["d0_ps"] = "eight"
    with pytest.raises(AcsentError, match="garbled cell_rise load range"):
        sensitivity.range_line(data, "A", "Y", "", "cell_rise", 20.0)


def test_command_fails_on_missing_json_or_a_bad_option(tmp_path, capsys):
    status = sensitivity.main([CELL, "--flavours", "R", "--build", str(tmp_path), "--json", str(tmp_path / "none")])
    assert status == 1
    assert "per-cell JSON not found" in capsys.readouterr().err
    assert sensitivity.main([CELL, "--flavours", "R", "--shift-mv", "0"]) == 1
    assert "must be positive" in capsys.readouterr().err
    assert sensitivity.main([CELL, "--flavours", "R", "--samples", "1"]) == 1
    assert "give no sigma" in capsys.readouterr().err


def patched(tmp_path, name):
    """acsent/sensitivity.py with a fault of tests/faults applied, loaded as a module of its own."""
    copy = tmp_path / "acsent"
    copy.mkdir()
    shutil.copy(sensitivity.__file__, copy / "sensitivity.py")
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(FAULTS, f"{name}.patch")], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location(f"patched_{name}", copy / "sensitivity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_swapped_edge_fault_gives_each_edge_the_others_sensitivities(tmp_path):
    module = patched(tmp_path, "swapped_sensitivity_edges")
    nominal = {"cell_rise": 30.0, "cell_fall": 20.0}
    moved = [{"cell_rise": 31.0, "cell_fall": 19.5}]
    right = sensitivity.edge_sensitivities(nominal, moved, 10.0)
    wrong = module.edge_sensitivities(nominal, moved, 10.0)
    assert wrong == {"cell_rise": right["cell_fall"], "cell_fall": right["cell_rise"]}
    # a sample sigma 1.5 times the root sum of squares it is held to, sqrt(2) ps, is far outside 10 %
    assert sensitivity.sigma_check([-1.5, 1.5], math.sqrt(2))[1] == pytest.approx(0.5)


def test_the_flipped_shift_fault_speeds_the_delay_up(tmp_path):
    module = patched(tmp_path, "flipped_failing_shift")
    sensitivities, sigmas = [0.1, -0.05, 0.2], [20.0, 10.0, 5.0]
    right = sensitivity.failing_shifts(2.0, sensitivities, sigmas)
    wrong = module.failing_shifts(2.0, sensitivities, sigmas)
    assert wrong == pytest.approx([-shift for shift in right])
    assert sum(s * d for s, d in zip(sensitivities, wrong)) == pytest.approx(-2.0 * math.sqrt(5.25))


DEVICE_DECK = """* delvtrand against gate drive, one n and one p device
.include {models}
.temp 25
vg g 0 0
egp gp 0 vdd g 1
vdd vdd 0 0.7
vn0 dn0 0 0.7
vn1 dn1 0 0.7
vp0 dp0 0 0
vp1 dp1 0 0
nn0 dn0 g 0 0 nmos_{kind} L=2e-08 nfin=1
nn1 dn1 g 0 0 nmos_{kind} L=2e-08 nfin=1 delvtrand={delvtrand}
np0 dp0 gp vdd vdd pmos_{kind} L=2e-08 nfin=1
np1 dp1 gp vdd vdd pmos_{kind} L=2e-08 nfin=1 delvtrand={delvtrand}
.control
dc vg 0 0.7 0.005
let n0 = 0 - i(vn0)
let n1 = 0 - i(vn1)
let p0 = i(vp0)
let p1 = i(vp1)
wrdata currents.txt n0 n1 p0 p1
.endc
.end
"""


@pytest.mark.parametrize("kind", ["rvt", "lvt", "slvt"])
def test_delvtrand_raises_the_threshold_of_n_and_p_alike(tmp_path, kind):
    deck = DEVICE_DECK.format(models=Corner().models, delvtrand=sensitivity.delvtrand(sensitivity.SHIFT_MV), kind=kind)
    (tmp_path / "device.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "device.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    table = np.loadtxt(tmp_path / "currents.txt")
    drive = table[:, 0]
    for nominal, shifted in ((1, 3), (5, 7)):
        for gate in (0.2, 0.35, 0.5):
            current = np.interp(gate, drive, np.abs(table[:, shifted]))
            needed = np.interp(np.log(current), np.log(np.abs(table[:, nominal])), drive)
            # the nominal device carries the shifted device's current at VTH_SHIFT less gate drive
            assert gate - needed == pytest.approx(sensitivity.SHIFT_MV * 1e-3, abs=2e-4), (nominal, gate)


SECOND_DECK = """* second simulation of {cell} A to Y at 20 ps and 5.76 fF
.include {models}
{netlist}
.temp 25
.option noinit method=gear
vdd VDD 0 0.7
vss VSS 0 0
va A 0 pwl(0 0 5p 0 30p 0.7 300p 0.7 325p 0)
xdut {ports} {cell}
cload Y 0 5.76f
.tran 0.05p 600p 0 0.05p
.meas tran cell_fall trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran cell_rise trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
.end
"""


def second_delays(folder, text, ports):
    (folder / "arc.sp").write_text(SECOND_DECK.format(cell=CELL, models=Corner().models, netlist=text, ports=ports))
    (folder / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "arc.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    delays = {}
    for line in run.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in sensitivity.EDGES and words[1] == "=":
            delays[words[0]] = float(words[2]) * 1e12
    assert set(delays) == set(sensitivity.EDGES), run.stdout[-2000:]
    return delays


def test_sensitivity_against_a_second_simulation(inverter, tmp_path):
    _, rows = inverter
    cell_netlist = netlist.read_cell(CELL)
    text = netlist.simulation_copy(cell_netlist)
    # a threshold raise of 10 mV is delvtrand = -0.01 on each device line, added by a regex of its own
    shifted = re.sub(r"(?m)^(N\S* .*)$", r"\1 delvtrand=-0.01", text)
    assert shifted.count("delvtrand") == 2
    ports = " ".join(cell_netlist.ports)
    nominal, moved = second_delays(tmp_path, text, ports), second_delays(tmp_path, shifted, ports)
    ours = {row["edge"]: row for row in rows}
    assert set(ours) == set(sensitivity.EDGES)
    for edge in sensitivity.EDGES:
        assert (ours[edge]["slew_ps"], ours[edge]["load_ff"]) == POINT
        second = (moved[edge] - nominal[edge]) / 10
        assert ours[edge]["sensitivity_ps_per_mv"] == pytest.approx(second, rel=0.03), edge
        assert ours[edge]["nominal_ps"] == pytest.approx(nominal[edge], rel=0.005)
        # each device on its own adds up to the common shift, within the curvature of 10 mV
        assert sum(d["sensitivity_ps_per_mv"] for d in ours[edge]["devices"]) == pytest.approx(
            ours[edge]["sensitivity_ps_per_mv"], rel=0.05)
    # the edges differ by more than the tolerance, so a swapped edge cannot pass
    rise, fall = (ours[edge]["sensitivity_ps_per_mv"] for edge in sensitivity.EDGES)
    assert rise > 1.1 * fall > 0
    # the rising output moves with the p device, the falling one with the n device (M0 is n, M1 is p)
    by_device = {d["device"]: d["sensitivity_ps_per_mv"] for d in ours["cell_rise"]["devices"]}
    assert by_device["N1"] > 5 * abs(by_device["N0"])


def test_report_and_fragment(inverter, tmp_path, capsys):
    build, rows = inverter
    ours = {row["edge"]: row for row in rows}
    folder = tmp_path / "json"
    folder.mkdir()
    (build / "keys").mkdir(exist_ok=True)
    keys = {"cell": CELL, "arcs": {"A->Y": {"always": {"20 ps, 5.76 fF": ours["cell_rise"]["key"]}}}}
    (build / "keys" / f"{CELL}.json").write_text(json.dumps(keys))
    lines = {"cell_rise": (ours["cell_rise"]["nominal_ps"] - 4.0 * 5.76, 4.0),
             "cell_fall": (ours["cell_fall"]["nominal_ps"] - 3.4 * 5.76, 3.4)}
    (folder / f"{CELL}.json").write_text(json.dumps(cell_json(CELL, lines)))
    pending = tmp_path / "pending"
    pending.write_text("")
    status = sensitivity.main([CELL, "--flavours", "R", "--build", str(build), "--json", str(folder),
                               "--workers", "1", "--pending", str(pending), "--avt", "1.5"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines()[0].startswith("# Vth sensitivity and load budget, `python -m acsent.sensitivity ")
    assert out.splitlines()[0].endswith("shift 10 mV, A_VT 1.5 mV um")
    fragment = json.loads((build / "release" / "budget" / f"{CELL}.json").read_text())
    assert (fragment["shift_mv"], fragment["avt_mv_um"]) == (10.0, 1.5)
    n = fragment["n"]
    by_edge = {row["edge"]: row for row in fragment["rows"]}
    for edge, zeta in (("cell_rise", 4.0), ("cell_fall", 3.4)):
        row = by_edge[edge]
        # sigma scales with A_VT, and the INVx1 devices have 3 fins each
        sigma = 1.5 * math.hypot(*(d["sensitivity_ps_per_mv"] * 26.631 / math.sqrt(3) for d in row["devices"]))
        assert row["sigma_ps"] == pytest.approx(sigma, rel=1e-3)
        assert row["budget_ff"] == pytest.approx(n * sigma / zeta, rel=1e-3)
        assert row["linear_largest_load_ff"] == pytest.approx(5.76 - n * sigma / zeta, rel=1e-3)
        # the played-back load gives the target within 0.5 %, and the linear figure's error is reported in ps and fF
        assert row["status"] == "played back" and row["played_largest_load_ff"] < 5.76
        assert row["linear_error_ff"] == pytest.approx(row["linear_largest_load_ff"] - row["played_largest_load_ff"])
    assert by_edge["cell_rise"]["nominal_is_grid_point"] and by_edge["cell_fall"]["nominal_is_grid_point"]


def test_missing_or_garbled_key_manifest_fails(tmp_path):
    with pytest.raises(AcsentError, match="no key manifest of INVx1_ASAP7_75t_R"):
        sensitivity.read_key_manifest(str(tmp_path), "INVx1_ASAP7_75t_R")
    (tmp_path / "keys").mkdir()
    (tmp_path / "keys" / "INVx1_ASAP7_75t_R.json").write_text('{"cell": "INVx1_ASAP7_75t_R", "ar')
    with pytest.raises(AcsentError, match="no key manifest"):
        sensitivity.read_key_manifest(str(tmp_path), "INVx1_ASAP7_75t_R")
    (tmp_path / "keys" / "INVx1_ASAP7_75t_R.json").write_text(json.dumps({"arcs": {"A->Y": {"always": {"k": "v"}}}}))
    manifest = sensitivity.read_key_manifest(str(tmp_path), "INVx1_ASAP7_75t_R")
    assert sensitivity.state_keys(manifest, "INVx1_ASAP7_75t_R", "A", "Y", "") == {"k": "v"}
    with pytest.raises(AcsentError, match="no cache keys of INVx1_ASAP7_75t_R B->Y always"):
        sensitivity.state_keys(manifest, "INVx1_ASAP7_75t_R", "B", "Y", "")


class Fake:
    """run_points of a characteriser, from a table of each device's delay change by load."""

    def __init__(self, change):
        self.change = change

    def run_points(self, requests):
        for model, index, point in requests:
            rise, fall = self.change.get(model.decks[0], {}).get(point[1], (0.0, 0.0))
            model.results.setdefault(index, {})[point] = {"cell_rise": 30.0 + rise, "cell_fall": 20.0 + fall}


def fake_run(name, change, ratio_at_reference):
    """A state of two 1-fin devices whose first moves only the rise and second only the fall, by load."""
    arc = Arc("A", "Y", [State({}, "negative_unate")])
    loads = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
    def model(deck):
        return ArcModel(arc, [deck], [20.0], loads)
    run = sensitivity.StateRun(name, model(f"{name} nominal"), 0, (20.0, 4.0), [("N0", 1), ("N1", 1)], None,
                               {"N0": model(f"{name} N0"), "N1": model(f"{name} N1")}, True)
    rows = [{"run": run, "edge": "cell_rise", "sigma_ps": ratio_at_reference},
            {"run": run, "edge": "cell_fall", "sigma_ps": 1.0}]
    table = {f"{name} N0": {load: (rise, 0.0) for load, (rise, _) in change.items()},
             f"{name} N1": {load: (0.0, fall) for load, (_, fall) in change.items()}}
    return rows, table


def test_the_monte_carlo_point_is_the_smallest_load_past_the_ratio_in_either_order():
    # first passes 1.5 at 8 fF (1.6), second at 4 fF (1.52): the smaller load wins although its ratio is smaller
    first, first_table = fake_run("first", {4.0: (1.4, 1.0), 8.0: (1.6, 1.0), 16.0: (1.7, 1.0)}, 1.4)
    second, second_table = fake_run("second", {4.0: (1.52, 1.0), 8.0: (1.55, 1.0), 16.0: (1.6, 1.0)}, 1.3)
    fake = Fake({**first_table, **second_table})
    for rows in (first + second, second + first):
        run, point, ratio, (best, best_run) = sensitivity.monte_carlo_point(fake, rows, 10.0, 1.0)
        assert (run.cell, point, ratio) == ("second", (20.0, 4.0), pytest.approx(1.52))
        # the largest ratio at the reference load, from the rows
        assert (best, best_run.cell) == (1.4, "first")
    # at equal loads the larger ratio wins, in either order
    third, third_table = fake_run("third", {4.0: (1.58, 1.0), 8.0: (1.6, 1.0), 16.0: (1.6, 1.0)}, 1.2)
    fake = Fake({**second_table, **third_table})
    for rows in (second + third, third + second):
        assert sensitivity.monte_carlo_point(fake, rows, 10.0, 1.0)[0].cell == "third"
    # no state past the ratio at any load: the point is still returned, with its ratio under 1.5
    low, low_table = fake_run("low", {4.0: (1.2, 1.0), 8.0: (1.3, 1.0), 16.0: (1.4, 1.0)}, 1.2)
    assert sensitivity.monte_carlo_point(Fake(low_table), low, 10.0, 1.0)[2] == pytest.approx(1.2)
