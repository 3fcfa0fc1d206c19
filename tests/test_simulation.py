import json
import os
import re
import subprocess
from dataclasses import replace

import pytest

from acsent import cli, measure, netlist, ngspice
from acsent.characterise import state_deck
from acsent.errors import AcsentError, SimulationError
from acsent.linear import fit_row
from acsent.measure import Thresholds
from acsent.simulate import ArcBench, Corner, osdi_path

CELL = "OAI22xp5_ASAP7_75t_R"




def oai22_deck():
    return state_deck(CELL, "A1", "Y", {"A2": 0, "B1": 1, "B2": 1}, Corner())


@pytest.fixture(scope="module")
def bench(session):
    return ArcBench(session, oai22_deck(), Thresholds())


def test_step_convergence(bench, monkeypatch):
    for slew, load in ((5, 0.36), (320, 0.36), (5, 23.04), (320, 23.04)):
        normal = bench.run(slew, load)
        monkeypatch.setattr(measure, "STEPS_PER_TRANSITION", 4 * measure.STEPS_PER_TRANSITION)
        monkeypatch.setattr(measure, "ACCEPTED_STEPS", 4 * measure.ACCEPTED_STEPS)
        fine = bench.run(slew, load)
        monkeypatch.undo()
        assert fine["step_ps"] < normal["step_ps"] / 3
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            difference = abs(normal[name] - fine[name])
            assert difference <= max(0.002 * fine[name], 0.1), (slew, load, name, normal[name], fine[name])


def rss_megabytes():
    with open("/proc/self/statm") as handle:
        return int(handle.read().split()[1]) * os.sysconf("SC_PAGE_SIZE") / 2**20


def test_session_memory_flat(bench):
    for _ in range(10):
        bench.run(20, 1.44)
    before = rss_megabytes()
    for _ in range(100):
        bench.run(20, 1.44)
    assert rss_megabytes() - before < 20


def test_zeta_against_two_direct_runs(bench):
    loads = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
    row = [bench.run(5, c) for c in loads]
    low, high = bench.run(5, 1.44), bench.run(5, 11.52)
    for edge in ("cell_rise", "cell_fall"):
        fit = fit_row(loads, [r[edge] for r in row])
        by_hand = (high[edge] - low[edge]) / (11.52 - 1.44)
        assert fit["zeta_ps_per_ff"] == pytest.approx(by_hand, rel=0.1), edge
        assert fit["d0_ps"] == pytest.approx(low[edge] - by_hand * 1.44, rel=0.1), edge
    rise = fit_row(loads, [r["cell_rise"] for r in row])["zeta_ps_per_ff"]
    fall = fit_row(loads, [r["cell_fall"] for r in row])["zeta_ps_per_ff"]
    # the series pull-up is the slower edge, so a swapped edge cannot pass the bound above
    assert rise > 1.2 * fall


MEASURE_DECK = """* second simulation of {cell} A1 falling Y, batch ngspice with .meas
.include {models}
{netlist}
.temp 25
.option noinit method=gear chgtol=1e-16
vdd VDD 0 0.7
vss VSS 0 0
va2 A2 0 0
vb1 B1 0 0.7
vb2 B2 0 0.7
va1 A1 0 pwl(0 0 5p 0 {ramp_end}p 0.7)
xdut {ports} {cell}
cload Y 0 {load}f
.tran 0.05p {stop}p 0 0.05p
.meas tran delay trig v(a1) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran slew trig v(y) val=0.63 fall=1 targ v(y) val=0.07 fall=1
.meas tran charge integ i(va1) from=5p to={ramp_end}p
.end
"""


def test_against_a_second_simulation(bench, tmp_path):
    slew, load = 40.0, 2.88
    ours = bench.run(slew, load)
    cell_netlist = netlist.read_cell(CELL)
    deck = MEASURE_DECK.format(cell=CELL, models=Corner().models, netlist=netlist.simulation_copy(cell_netlist),
                               ramp_end=5 + slew / 0.8, stop=600, load=load, ports=" ".join(cell_netlist.ports))
    (tmp_path / "measure.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in ("delay", "slew", "charge") and words[1] == "=":
            figures[words[0]] = float(words[2])
    assert set(figures) == {"delay", "slew", "charge"}, run.stdout[-2000:]
    assert ours["cell_fall"] == pytest.approx(figures["delay"] * 1e12, rel=0.005, abs=0.1)
    assert ours["fall_transition"] == pytest.approx(figures["slew"] * 1e12, rel=0.005, abs=0.1)
    capacitance = -figures["charge"] / 0.7 * 1e15
    assert ours["rise_capacitance"] == pytest.approx(capacitance, rel=0.02)


def assert_nothing_left(build, out):
    """No library and no arc figures in the cache. The leakage operating points, which ran before the arcs and
    succeeded, stay cached for the rerun."""
    assert not os.path.exists(out)
    cache = os.path.join(build, "cache")
    left = [os.path.join(folder, f) for folder, _, files in os.walk(cache) for f in files] if os.path.exists(cache) else []
    kept = []
    for path in left:
        with open(path) as handle:
            kept.append(sorted(json.load(handle)))
    assert all(keys == ["current_a"] for keys in kept), kept


def test_run_that_does_not_converge(tmp_path, monkeypatch):
    from acsent import characterise
    original = characterise.render_arc_deck

    def failing(*args, **kwargs):
        deck = original(*args, **kwargs)
        # tolerances no solver can meet, so every pass stalls with timestep too small
        deck.text = deck.text.replace(".option noinit", ".option noinit reltol=1e-12 abstol=1e-30 vntol=1e-30")
        return deck

    monkeypatch.setattr(characterise, "render_arc_deck", failing)
    build, out = str(tmp_path / "build"), str(tmp_path / "lib" / "out.lib")
    with pytest.raises(SimulationError, match="no settled, step-converged run"):
        cli.run_library(["INVx1_ASAP7_75t_R"], "R", Corner(), 1, build, out)
    assert_nothing_left(build, out)


class MissingModels(Corner):
    @property
    def models(self):
        return os.path.join(os.path.dirname(super().models), "7nm_NOKIT.pm")


def test_missing_model_file(tmp_path):
    build, out = str(tmp_path / "build"), str(tmp_path / "out.lib")
    with pytest.raises(AcsentError, match="7nm_NOKIT.pm: not found|model file not found"):
        cli.run_library(["INVx1_ASAP7_75t_R"], "R", MissingModels(), 1, build, out)
    assert_nothing_left(build, out)


def test_unknown_cell_and_garbled_netlist(tmp_path, monkeypatch, cases):
    build, out = str(tmp_path / "build"), str(tmp_path / "out.lib")
    with pytest.raises(AcsentError, match="no such subcircuit"):
        cli.run_library(["NOSUCHx1_ASAP7_75t_R"], "R", Corner(), 1, build, out)
    assert_nothing_left(build, out)
    monkeypatch.setattr(netlist, "kit_netlist", lambda cell, kind="sp": os.path.join(cases, "garbled.sp"))
    with pytest.raises(AcsentError, match="needs drain, gate, source, bulk and model"):
        cli.run_library(["INVx1_ASAP7_75t_R"], "R", Corner(), 1, build, out)
    assert_nothing_left(build, out)


@pytest.mark.parametrize("cell, pin, output, side, point", [
    ("OAI22xp5_ASAP7_75t_R", "A1", "Y", {"A2": 0, "B1": 1, "B2": 1}, (40, 2.88)),
    ("BUFx8_ASAP7_75t_R", "A", "Y", {}, (40, 46.08)),
    ("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 1}, (80, 5.76)),
])
def test_step_control_against_a_tenth_of_the_cap(session, monkeypatch, cell, pin, output, side, point):
    """One point of a single-stage, a two-stage and a multi-stage cell: 0.5 % on delay, 1 % on transition, against
    a run under ngspice's default truncation tolerances with a cap of 1/400 of the output transition, a tenth of the
    1/40 cap that served before truncation-error control."""
    built = ArcBench(session, state_deck(cell, pin, output, side, Corner()), Thresholds()).run(*point)
    session.remove_circuit()
    reference = ArcBench(session, state_deck(cell, pin, output, side, Corner(), options=""), Thresholds())
    monkeypatch.setattr(measure, "STEPS_PER_TRANSITION", 400)
    monkeypatch.setattr(measure, "ACCEPTED_STEPS", 320)
    fine = reference.run(*point)
    monkeypatch.undo()
    session.remove_circuit()
    assert fine["step_ps"] <= built["step_ps"] / 50
    for name, share in (("cell_rise", 0.005), ("cell_fall", 0.005), ("rise_transition", 0.01),
                        ("fall_transition", 0.01)):
        assert abs(built[name] - fine[name]) <= share * abs(fine[name]), (name, built[name], fine[name])


@pytest.mark.parametrize("cell, pin, output, side", [
    ("BUFx8_ASAP7_75t_R", "A", "Y", {}),
    ("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}),
])
def test_pin_charge_of_a_grid_run_against_a_fine_step(session, monkeypatch, cell, pin, output, side):
    """At 10 ps and 5.76 fF the integrated pin charge of a grid run against a run whose step is a hundredth of the
    transition: within 0.5 %. The sampled current summed by the trapezoid rule missed BUFx8 A falling by 7 %."""
    bench = ArcBench(session, state_deck(cell, pin, output, side, Corner()), Thresholds())
    grid_run = bench.run(10.0, 5.76)
    monkeypatch.setattr(measure, "STEPS_PER_TRANSITION", 100)
    monkeypatch.setattr(measure, "ACCEPTED_STEPS", 80)
    fine = bench.run(10.0, 5.76)
    monkeypatch.undo()
    session.remove_circuit()
    assert fine["step_ps"] <= grid_run["step_ps"] / 15
    for name in ("rise_capacitance", "fall_capacitance"):
        assert grid_run[name] == pytest.approx(fine[name], rel=0.005), name


class Recorder:
    """A session stand-in that keeps the commands it is given."""

    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_every_output_of_fax1_carries_the_same_load():
    deck = state_deck("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}, Corner())
    assert deck.loads == ("c_load_con", "c_load_sn") and deck.outputs == ("CON", "SN")
    assert "\nc_load_con CON 0 1f\n" in deck.text and "\nc_load_sn SN 0 1f\n" in deck.text
    bench = ArcBench.__new__(ArcBench)
    bench.session, bench.deck, bench.thresholds = Recorder(), deck, Thresholds()
    with pytest.raises(AttributeError, match="transient"):
        # the stand-in has no transient, so the pass stops after setting the point up
        bench._pass(20e-12, 2.88e-15, 1e-12, 100e-12, {"CON": 1.0})
    assert bench.session.commands[:2] == ["alter c_load_con 3.880000e-15", "alter c_load_sn 2.880000e-15"]
    single = state_deck("INVx1_ASAP7_75t_R", "A", "Y", {}, Corner())
    assert single.loads == ("c_load_y",) and single.outputs == ("Y",)


def test_arcs_that_share_a_stimulus_share_the_deck():
    """A to CON and A to SN with B=1 and CI=0: one circuit, both outputs measured. With B=CI only SN switches."""
    con = state_deck("FAx1_ASAP7_75t_R", "A", "CON", {"B": 1, "CI": 0}, Corner())
    sn = state_deck("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}, Corner())
    assert con.text == sn.text and con.outputs == sn.outputs == ("CON", "SN")
    assert (con.output, sn.output) == ("CON", "SN") and con.initial == {"CON": 0.7, "SN": 0.0}
    alone = state_deck("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 1}, Corner())
    assert alone.outputs == ("SN",) and alone.loads == ("c_load_con", "c_load_sn")


def test_shared_stimulus_against_separate_runs(session):
    """FAx1 A with B=1 and CI=0: the run that measures CON and SN gives each output's figures within 0.2 % of a
    run that measures that output alone, whose step follows that output's transition only."""
    deck = state_deck("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}, Corner())
    bench = ArcBench(session, deck, Thresholds())
    shared = bench.run(20.0, 2.88)
    separate = {}
    for output in ("CON", "SN"):
        bench.deck = replace(deck, output=output, outputs=(output,))
        separate[output] = bench.run(20.0, 2.88)
    session.remove_circuit()
    for output in ("CON", "SN"):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert shared["outputs"][output][name] == pytest.approx(separate[output][name], rel=0.002), (output, name)
    assert shared["cell_rise"] == shared["outputs"]["SN"]["cell_rise"]


def test_port_deck_drives_con_and_loads_sn_only():
    """CON to SN with A=1, B=0, CI=0: a source on CON overrides its stage; SN is the one output measured."""
    deck = state_deck("FAx1_ASAP7_75t_R", "CON", "SN", {"A": 1, "B": 0, "CI": 0}, Corner())
    assert deck.pin == "CON" and deck.outputs == ("SN",) and deck.loaded == ("SN",)
    assert "\nv_pin CON 0 pwl(0 0 1n 0)\n" in deck.text and "c_load_con" not in deck.text
    # the SN stage reads the sum as A*B*CI + (A+B+CI)*CON, so with CON forced low the sum is low and SN starts high
    assert deck.initial == {"SN": 0.7}


def test_port_delay_against_the_waveforms_by_hand(session):
    """FAx1 A falling with B=0 and CI=1 ends in (!A * !B * CI), where CON rises and SN falls: the CON to SN delay
    from the run's figures against the two 50 % crossings read off the saved waveforms."""
    from acsent.characterise import port_delay
    from acsent.logic import derive_logic
    from acsent.netlist import read_cell, topology
    logic = derive_logic(topology(read_cell("FAx1_ASAP7_75t_R")))
    deck = state_deck("FAx1_ASAP7_75t_R", "A", "SN", {"B": 0, "CI": 1}, Corner())
    bench = ArcBench(session, deck, Thresholds())
    saved = {}
    transient = session.transient

    def keep(step, stop, probes):
        saved.update(transient(step, stop, probes))
        return saved
    session.transient = keep
    try:
        figures = bench.run(10.0, 5.76)
    finally:
        session.transient = transient
        session.remove_circuit()
    edge, transition, delay = port_delay(logic, "CON", "SN", {"A": 0, "B": 0, "CI": 1}, figures["outputs"])
    assert edge == "fall" and transition == figures["outputs"]["CON"]["rise_transition"]
    time = saved["time"]
    second = time[-1] / 2
    con = measure.crossing(time, saved["v(con)"], 0.35, True, second)
    sn = measure.crossing(time, saved["v(sn)"], 0.35, False, second)
    assert delay == pytest.approx((sn - con) * 1e12, abs=0.05)
    # the other edges give another figure, so a swapped edge would show
    assert abs(figures["outputs"]["SN"]["cell_rise"] - figures["outputs"]["CON"]["cell_fall"] - delay) > 2.0


EXTRA_DECK = """* the extra load as a fixed capacitor on CON
c_extra CON 0 {extra}f
.end
"""


def test_extra_load_against_a_second_simulation(session):
    """CI to SN with A=1, B=0 at 10 ps and 2.88 fF: the run with CON at the top of its range (46.08 fF) against a
    second circuit that carries the extra load as a capacitor of its own, and the range's change against a hand
    difference of the two ends."""
    from acsent.characterise import range_change
    deck = state_deck("FAx1_ASAP7_75t_R", "CI", "SN", {"A": 1, "B": 0}, Corner())
    bench = ArcBench(session, deck, Thresholds())
    low = bench.run(10.0, 2.88, extra_ff={"CON": 0.72 - 2.88})
    high = bench.run(10.0, 2.88, extra_ff={"CON": 46.08 - 2.88})
    session.remove_circuit()
    second = ArcBench(session, replace(deck, text=deck.text.replace(".end\n", EXTRA_DECK.format(extra=43.2))),
                      Thresholds()).run(10.0, 2.88)
    session.remove_circuit()
    change = range_change(low, high, 0.72, 46.08)
    for name in ("cell_rise", "cell_fall"):
        assert high[name] == pytest.approx(second[name], rel=0.002), name
        # CON switches here, so its load slows SN by far more than the 2 ps bound
        assert high[name] - low[name] > 50.0, name
        by_hand = high[name] - low[name]
        assert change["change_ps"][name] == pytest.approx(by_hand, rel=1e-12)
        assert change["sensitivity_ps_per_ff"][name] == pytest.approx(by_hand / 45.36, rel=1e-12)
        assert change["sensitivity_ps_per_ff"][name] != pytest.approx(by_hand / 46.08, rel=0.01)


def test_extra_load_on_an_output_without_a_load_fails(session):
    deck = state_deck("FAx1_ASAP7_75t_R", "CON", "SN", {"A": 1, "B": 0, "CI": 0}, Corner())
    bench = ArcBench(session, deck, Thresholds())
    with pytest.raises(AcsentError, match="CON carries no load"):
        bench.run(10.0, 2.88, extra_ff={"CON": 1.0})
    session.remove_circuit()


def test_settled_text_replaces_the_nodesets_before_the_end():
    from acsent.simulate import settled_text
    text = "* deck\nr1 a b 1\n.nodeset v(xdut.n1)=0.7\n.end"
    settled = settled_text(text, {"xdut.n1": 0.6999, "a": 0.0})
    assert settled.split("\n") == ["* deck", "r1 a b 1", ".nodeset v(a)=0", ".nodeset v(xdut.n1)=0.6999", ".end"]
    with pytest.raises(ValueError):
        settled_text("* deck\nr1 a b 1", {"a": 0.0})


def test_settled_deck_against_a_second_simulation(session):
    """FAx1 CI to SN with A=1 and B=1, whose operating point from the switch-level nodesets takes Newton's method past
    a thousand iterations: the figures after settling match the deck as rendered within 0.3 %, and the operating
    point of each settled run takes a few iterations."""
    deck = state_deck("FAx1_ASAP7_75t_R", "CI", "SN", {"A": 1, "B": 1}, Corner())
    bench = ArcBench(session, deck, Thresholds())
    session.command("op")
    rendered_iterations = int(session.command("rusage totiter")[0].split("=")[1])
    session.destroy_plots()
    rendered = bench.run(20.0, 2.88)
    text = bench.settle()
    assert bench.settle() is text and ".nodeset v(con)=" in text.lower()
    session.command("op")
    settled_iterations = int(session.command("rusage totiter")[0].split("=")[1])
    session.destroy_plots()
    settled = bench.run(20.0, 2.88)
    session.remove_circuit()
    assert rendered_iterations > 500 and settled_iterations < 50
    assert deck.outputs == ("SN",)
    for output in deck.outputs:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert settled["outputs"][output][name] == pytest.approx(rendered["outputs"][output][name], rel=0.003)


def test_a_measurement_that_raises_in_a_worker_is_one_line_with_the_deck_named(tmp_path, monkeypatch, capsys):
    from acsent import characterise
    original = characterise.render_arc_deck

    def no_fins(*args, **kwargs):
        deck = original(*args, **kwargs)
        # the first guess of the step divides by the drive's fins, so the worker's measurement divides by zero
        deck.drive_fins = 0
        return deck

    monkeypatch.setattr(characterise, "render_arc_deck", no_fins)
    build, out = tmp_path / "build", tmp_path / "out.lib"
    assert cli.main(["lib", "INVx1_ASAP7_75t_R", "--workers", "1", "--build", str(build), "--out", str(out)]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    message = [line for line in lines if not line.startswith("  ")]
    assert len(message) == 1, lines
    match = re.fullmatch(r"acsent: (\w+) (\w+)->(\w+) (\S+) at [^,]+ ps [^,]+ fF.*, deck (\S+\.sp): "
                         r"ZeroDivisionError: float division by zero", message[0])
    assert match, message[0]
    cell, pin, _, when, path = match.groups()
    with open(path) as handle:
        text = handle.read()
    assert text.startswith(f"* stimulus {cell} {pin} when {when}") and text.rstrip().endswith(".end")
    assert_nothing_left(str(build), str(out))



@pytest.mark.parametrize("count", [ngspice.SAVES_A_LINE, ngspice.SAVES_A_LINE + 1, 400])
def test_a_transient_keeps_every_probe_of_a_long_list(session, count):
    """A ladder of resistors with a probe on each node: one save of 400 names kept only the first 113."""
    nodes = [f"n_ladder{index}" for index in range(count + 1)]
    text = "* ladder\nv1 n_ladder0 0 0.7\n" + "\n".join(
        f"r{index} {first} {second} 1k" for index, (first, second) in enumerate(zip(nodes, nodes[1:]))) + \
        f"\nr_end {nodes[-1]} 0 1k\n.end\n"
    session.load_circuit(text)
    try:
        waves = session.transient(1e-12, 1e-11, [f"v({node})" for node in nodes[1:]])
    finally:
        session.remove_circuit()
    # the ladder divides 0.7 V over its count + 1 resistors
    assert waves[f"v({nodes[-1]})"][-1] == pytest.approx(0.7 / (count + 1), rel=1e-6)
    assert len(waves) == count + 1
