import collections
import os

import numpy as np
import pytest

from acsent import design, mapping, path_decks, registered, sta
from acsent.errors import AcsentError
from acsent.measure import PICO, Thresholds
from acsent.simulate import Corner

CASES = os.path.join(os.path.dirname(__file__), "cases")
SAMPLE = os.path.join(os.path.dirname(__file__), "..", "liberty", "acsent_R_tt.lib")
FLIP_FLOP = "DFFHQNx1_ASAP7_75t_R"


def library_text(name="registers.lib"):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def without(text, start, stop="\n      }\n"):
    """The text with the group that begins at start left out."""
    begin = text.index(start)
    return text[:begin] + text[text.index(stop, begin) + len(stop):]


def flip_flops_only(tmp_path):
    """The flip-flop of registers.lib under the header of the R sample, a library of registers to stand beside it."""
    text, sample = library_text(), open(SAMPLE).read()
    templates = text[text.index("  lu_table_template"):text.index("  cell (INVx1_ASAP7_75t_R)")]
    flip_flop = text[text.index(f"  cell ({FLIP_FLOP})"):]
    header = sample[:sample.index("  cell (")].replace("library (acsent_R_tt)", "library (acsent_sequential_R_tt)")
    path = tmp_path / "acsent_sequential_R_tt.lib"
    path.write_text(header + templates + flip_flop)
    return str(path)


def scanned(library, tmp_path):
    sections = sta.run_sta("registered.tcl", {
        "ACSENT_LIB": str(library), "ACSENT_NETLIST": os.path.join(CASES, "registers.v"), "ACSENT_TOP": "registers",
        "ACSENT_SLEW": "20", "ACSENT_LOAD": "2.88", "ACSENT_CLOCK": "clk", "ACSENT_PERIOD": "500",
        "ACSENT_PATHS": "5"})
    outcome = registered.Outcome(str(library), str(library))
    lines = sta.section(sections, "startpoints")
    outcome.scan, outcome.unconstrained = sta.parse_startpoints(lines), sta.unconstrained_endpoints(lines)
    return outcome, sections


def test_registered_design_passes_the_scan(tmp_path):
    # r1/QN and r2/QN are startpoints that the clock launches, d is a port
    outcome, sections = scanned(os.path.join(CASES, "registers.lib"), tmp_path)
    assert outcome.scan == (3, []) and outcome.unconstrained == []
    assert registered.scan_failures(outcome) == []
    path, = sta.parse_register_paths(sta.section(sections, "registers"))
    assert (path.clock_pin, path.launch, path.output, path.stages) == ("r1/CLK", "r1/QN", "r2/D", [("u1", "A", "Y")])
    assert (path.arrival, path.required, path.setup, path.slack) == (40.0, 491.0, 9.0, 451.0)


def test_inverter_without_its_arc_fails_on_the_capturing_data_pin(tmp_path):
    library = tmp_path / "registers.lib"
    library.write_text(without(library_text(), '      timing () {\n        related_pin : "A";'))
    outcome, _ = scanned(library, tmp_path)
    # no path reaches r2/D, and get_fanin still names u1/Y, whose cell has no arc into it, as its startpoint
    assert outcome.scan == (4, [("r2/D", "u1/Y")]) and outcome.unconstrained == ["u1/A", "r2/D"]
    found = registered.scan_failures(outcome)
    assert f"FAIL {outcome.label}: the endpoint r2/D is unconstrained, as no clocked path reaches it" in found
    assert len(found) == 3 and "start at the cell pin u1/Y" in found[0]


def test_unclocked_register_output_is_a_cell_pin_start():
    lines = ["endpoints 2", "endpoint r2/D worst r1/QN", "start r1/CLK register r1/QN", "endpoint q worst r2/QN",
             "start r2/CLK register r2/QN clock clk"]
    assert sta.parse_startpoints(lines) == (2, [("r2/D", "r1/QN")])
    lines = ["endpoints 2", "endpoint r2/D unconstrained", "start u1/Y pin", "endpoint q worst r2/QN",
             "start r2/CLK register r2/QN clock clk"]
    assert sta.parse_startpoints(lines) == (2, [("r2/D", "u1/Y")])
    assert sta.unconstrained_endpoints(lines) == ["r2/D"]
    with pytest.raises(AcsentError, match="get_fanin does not list"):
        sta.parse_startpoints(["endpoints 1", "endpoint r2/D worst r3/QN", "start r1/CLK register r1/QN clock clk"])
    with pytest.raises(AcsentError, match="not read"):
        sta.parse_startpoints(["endpoints 1", "endpoint r2/D worst r1/QN", "start r1/CLK register r1/QN clk"])


@pytest.fixture
def report_text():
    with open(os.path.join(CASES, "sta_registers.txt")) as handle:
        return handle.read()


def test_missing_or_garbled_register_report_fails(report_text):
    lines = sta.section(sta.sta_sections(report_text), "registers")
    with pytest.raises(AcsentError, match="0 sections 'registers'"):
        sta.section(sta.sta_sections(report_text.replace("acsent registers\n", "acsent other\n")), "registers")
    arrival = next(index for index, line in enumerate(lines) if "data arrival time" in line)
    for broken, message in ((lines[:arrival] + ["  12.5 u1/Y slew 3"] + lines[arrival:], "not read"),
                            (lines[:-4], "has no slack"),
                            ([line for line in lines if "library setup time" not in line], "lacks its setup"),
                            ([line.replace("rising edge-triggered flip-flop", "input port") for line in lines],
                             "not at an edge-triggered flip-flop"),
                            ([line for line in lines if "r1/QN" not in line], "from register to register"),
                            (["No paths found."], "no path")):
        with pytest.raises(AcsentError, match=message):
            sta.parse_register_paths(broken)


def register_path(output, arrival):
    return sta.RegisterPath("clk", "rise", "r1/CLK", "r1/QN", output, [("u1", "A", "Y")], arrival, "rise", "fall",
                            491.0, 9.0, 491.0 - arrival)


def test_worst_register_path_in_either_order():
    slow, fast = register_path("r2/D", 41.5), register_path("r3/D", 40.0)
    for order in ([slow, fast], [fast, slow]):
        assert [path.output for path in sta.worst_paths(order, count=1, reported=10)] == ["r2/D"]


def outcome_with(rise, fall):
    outcome = registered.Outcome("acsent_R_tt.lib", "acsent_sequential_R_tt.lib",
                                 mapping.Outcome("acsent_R_tt.lib", "pipeline", collections.Counter(), "equal"),
                                 scan=(3, []))
    check = registered.RegisterCheck(1, register_path("r2/D", 100.0), "INVx1 A", {"n3": 1})
    check.timed = {"rise": (100.0 + rise, "fall"), "fall": (100.0 + fall, "rise")}
    check.any_state = {"rise": 100.0 + rise, "fall": 100.0 + fall}
    check.required = {"rise": (491.0, 391.0), "fall": (490.0, 390.0)}
    check.simulated = {"delays": {"rise": 100.0, "fall": 100.0}, "timepoints": 1}
    outcome.checks.append(check)
    return outcome


def test_just_past_the_bound_fails():
    assert registered.failures(outcome_with(9.99, -9.99)) == []
    found = registered.failures(outcome_with(10.01, -3.0))
    assert len(found) == 1 and found[0].endswith("rise launch edge: +10.01 % against ngspice, bound 10 %")
    text, passed = registered.report([outcome_with(2.0, -10.01)], "python -m acsent.registered", 1.0, 1, 500.0)
    assert not passed and "fall launch edge: -10.01 %" in text
    assert "| 491.000 | 391.000 |" in text and "Largest error 10.01 %" in text
    outcome = outcome_with(1.0, 1.0)
    outcome.checks[0].simulated = None
    assert registered.failures(outcome)[0].endswith("not simulated")


@pytest.mark.parametrize("returncode, console, log, message", [
    (0, [], "no result line", "did not finish"),
    (0, [], "Found 3 $equiv cells in equiv:\nEquivalence successfully proven!", "fewer than their 5 output bits"),
    (1, ["ERROR: crashed"], "Found 10 $equiv cells in equiv:", "did not finish"),
    (0, ["Warning: something"], "Found 10 $equiv cells in equiv:\nEquivalence successfully proven!",
     "did not finish"),
])
def test_undecided_or_unread_equivalence_fails(returncode, console, log, message):
    with pytest.raises(AcsentError, match=message):
        mapping.equivalence_result(returncode, console, log, 5)


def test_equivalence_read():
    log = "Found 10 $equiv cells in equiv:\n  Of those cells 10 are proven and 0 are unproven.\n" \
          "  Equivalence successfully proven!\n"
    assert mapping.equivalence_result(0, [], log, 5) == "equal"
    failed = ["ERROR: Found 5 unproven $equiv cells in 'equiv_status -assert'."]
    assert mapping.equivalence_result(1, failed, log.replace("  Equivalence successfully proven!\n", ""), 5) == \
        "not proved"


def test_libraries_are_paired_by_flavour_and_corner(tmp_path):
    sequential = flip_flops_only(tmp_path)
    assert registered.pairs([sequential, SAMPLE]) == [(SAMPLE, sequential)]
    with pytest.raises(AcsentError, match="R at tt has one only"):
        registered.pairs([SAMPLE])
    with pytest.raises(AcsentError, match="are both for R at tt"):
        registered.pairs([SAMPLE, sequential, sequential])
    assert registered.main([SAMPLE, "--build", str(tmp_path)]) == 1


def test_pipeline_maps_and_proves_and_a_rewired_register_fails(tmp_path):
    sequential = flip_flops_only(tmp_path)
    outcome, = mapping.map_registered(SAMPLE, sequential, str(tmp_path / "good"))
    assert (outcome.proof, outcome.problems) == ("equal", []) and outcome.cells[FLIP_FLOP] == 14
    assert not any(kind.startswith("$") for kind in outcome.cells)
    # a[0] loaded into the register of a[1]
    netlist = tmp_path / "good" / "pipeline" / "pipeline.v"
    rewired = tmp_path / "rewired.v"
    rewired.write_text(netlist.read_text().replace(".D(a[0])", ".D(a[1])", 1))
    models = [str(path) for path in (tmp_path / "good" / "verilog").iterdir()]
    rtl = [os.path.join(mapping.SCRIPTS, source) for source in mapping.REGISTERED[0][1]]
    (tmp_path / "proof").mkdir()
    assert mapping.prove(rtl, "pipeline", str(rewired), models, str(tmp_path / "proof"), 5) == "not proved"


@pytest.fixture(scope="module")
def two_registers():
    netlist = design.read_netlist(os.path.join(CASES, "registers.v"))
    registers, logic, cells, clock = design.registered_netlist(netlist, {FLIP_FLOP})
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    return netlist, registers, logic, cells, clock, functions


def test_registers_are_loaded_from_the_ports(two_registers):
    netlist, registers, logic, cells, clock, functions = two_registers
    assert clock == "clk" and [r.instance.name for r in registers] == ["r1", "r2"]
    assert logic.inputs == ["d", "n1", "q"] and [i.name for i in logic.instances] == ["u1"]
    order = design.instance_order(logic, functions)
    # QN stores the complement of D, so d=1 loads n1=0, and the inverter then gives r2 a 1 to store as q=0
    assert design.loading_inputs(registers, logic, order, functions, {"n1": 0}, {}) == {"d": 1}
    assert design.steady_state(registers, logic, order, functions, {"d": 1}) == {"n1": 0, "q": 0}
    with pytest.raises(AcsentError, match="no value of the input ports loads"):
        design.loading_inputs(registers, logic, order, functions, {"q": 1}, {})
    assert design.fan_in(logic, functions, "n2").inputs == ["n1"]


def test_register_deck_holds_the_registers(two_registers):
    netlist, registers, logic, cells, clock, functions = two_registers
    order = design.instance_order(logic, functions)
    cells = {**cells, FLIP_FLOP: (registers[0].netlist, registers[0].storage)}
    check = registered.RegisterCheck(1, register_path("r2/D", 40.0), "INVx1 A", {})
    deck = registered.plan_deck(check, netlist, cells, registers, logic, order, functions, "n1", "n2", clock,
                                Corner(), Thresholds(), 100 * PICO)
    lines = deck.text.splitlines()
    assert "v_n_d n_d 0 pwl(0 0.7 1n 0.7)" in lines and "v_launch n_clk 0 pwl(0 0 1n 0)" in lines
    assert any(line.startswith(".ic v(xr1.") for line in lines) and any(line.startswith(".ic v(xr2.") for line in lines)
    assert not any(line.startswith(".nodeset v(xr1.") for line in lines)
    assert deck.inputs == {"n_d": (1, 0)} and (deck.launch_rises, deck.output_rises) == (True, False)
    assert [deck.expected[name]["n_n1"] for name in path_decks.REGISTER_CHECKS] == [0, 0, 1, 0]
    assert [deck.expected[name]["n_n2"] for name in path_decks.REGISTER_CHECKS] == [1, 1, 0, 1]
    assert [deck.expected[name]["n_q"] for name in path_decks.REGISTER_CHECKS] == [0, 0, 0, 1]


class ClockedSession:
    """A session in which a data net follows the clock's rising edges by set delays, falling at the first
    launching edge and rising at the second."""

    def __init__(self, first, second, vdd=0.7):
        self.first, self.second, self.vdd = first, second, vdd
        self.waves = {}

    def load_osdi(self, path):
        pass

    def load_circuit(self, text):
        pass

    def remove_circuit(self):
        pass

    def command(self, text):
        name = text.split("@", 1)[1].split("[", 1)[0]
        values = [float(word) for word in text.split("= [", 1)[1].strip(" ]").split()]
        self.waves[name] = (values[0::2], values[1::2])

    def transient(self, step, stop, probes):
        time = np.linspace(0.0, stop, 400001)
        clock = np.interp(time, *self.waves["v_launch"])
        edges = self.waves["v_launch"][0]
        # the clock's rising ramps start at corners 1, 5 and 9
        first, second = edges[5], edges[9]
        data = np.where(time < first + self.first, self.vdd, np.where(time < second + self.second, 0.0, self.vdd))
        return {"time": time, "v(n_clk)": clock, "v(n_d)": data}


def test_register_arrival_against_a_hand_calculation():
    deck = path_decks.RegisterDeck("two registers", "* deck\n.end", "n_clk", 1, "n_d", {},
                                   {"loaded": {"n_d": 1}, "first": {"n_d": 1}, "second": {"n_d": 0}, "end": {"n_d": 1}},
                                   True, False, 20.0, 100 * PICO, 0.7, Thresholds(), 3)
    result = path_decks.run_registered_deck(ClockedSession(30 * PICO, 45 * PICO), deck)
    # the clock's ramp reaches half the supply 12.5 ps after it starts, so the delays are 17.5 ps and 32.5 ps
    assert result["delays"]["rise"] == pytest.approx(17.5, abs=1e-3)
    assert result["delays"]["fall"] == pytest.approx(32.5, abs=1e-3)


def test_two_registers_at_transistor_level(two_registers, session):
    netlist, registers, logic, cells, clock, functions = two_registers
    order = design.instance_order(logic, functions)
    cells = {**cells, FLIP_FLOP: (registers[0].netlist, registers[0].storage)}
    check = registered.RegisterCheck(1, register_path("r2/D", 40.0), "INVx1 A", {})
    deck = registered.plan_deck(check, netlist, cells, registers, logic, order, functions, "n1", "n2", clock,
                                Corner(), Thresholds(), 100 * PICO)
    result = path_decks.run_registered_deck(session, deck)
    # clock to QN and one inverter, settled within the first half periods of 100 ps
    assert all(20.0 < delay < 100.0 for delay in result["delays"].values())
    assert result["timepoints"] < 2000


@pytest.mark.parametrize("change, message", [
    (("acsent registers\n", "acsent other\n"), "0 sections 'registers'"),
    (("endpoint r1/D worst d\n", "endpoint r1/D worst d slack 3\n"), "startpoint line that is not read"),
])
def test_missing_or_garbled_section_fails_the_design(tmp_path, monkeypatch, report_text, change, message):
    # the pipeline is mapped and proved, and OpenSTA's report, here that of the two registers, is then read
    garbled = sta.sta_sections(report_text.replace(*change))
    monkeypatch.setattr(registered, "run_sta", lambda script, environment: garbled)
    outcome = registered.prepare(SAMPLE, flip_flops_only(tmp_path), str(tmp_path), Corner(), Thresholds(), 500.0, 1)
    assert outcome.mapped.passed and message in outcome.problems[0]
    text, passed = registered.report([outcome], "python -m acsent.registered", 1.0, 0, 500.0)
    assert not passed and f"FAIL {outcome.label}: " in text
