import os
import re

import pytest

from acsent import design, parasitics, path_decks, paths, sta
from acsent.simulate import Corner
from acsent.arcs import derive_arcs, moves_port
from acsent.errors import AcsentError
from acsent.logic import derive_logic
from acsent.measure import Thresholds
from acsent.netlist import Topology, Transistor


@pytest.fixture
def worst(cases):
    with open(os.path.join(cases, "sta_worst.txt")) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def small():
    netlist = design.read_netlist(os.path.join(os.path.dirname(__file__), "cases", "sensitise.v"))
    cells = design.cell_logic(instance.cell for instance in netlist.instances)
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    return netlist, functions


def timed_path(launch, output, stages, arrival=100.0):
    return sta.TimedPath(launch, output, stages, arrival, "rise", "rise")


def test_sta_report_is_read(worst):
    sections = sta.sta_sections(worst)
    found = sta.parse_paths(sta.section(sections, "worst"))
    assert [(p.launch, p.output, p.arrival) for p in found] == [("in", "out", 74.283), ("b", "out", 66.736)]
    assert found[0].stages == [("u1", "A", "Y"), ("u2", "A", "Y"), ("u3", "A1", "Y"), ("u4", "A", "Y")]
    assert (found[0].launch_edge, found[0].output_edge) == ("fall", "rise")
    assert found[1].through() == ["u2/B", "u2/Y", "u3/A1", "u3/Y", "u4/A", "u4/Y"]
    before = sta.parse_arrivals(sections, "before")
    assert before["u2/Y"] == {"rise_min": 12.611, "rise_max": 18.989, "fall_min": 12.024, "fall_max": 19.572}
    change, pin, key = sta.sdf_change(before, sta.parse_arrivals(sections, "after"))
    assert change == pytest.approx(0.001) and (pin, key) == ("out", "fall_max")


def test_sta_warning_fails(worst):
    with pytest.raises(AcsentError, match="Warning 191"):
        sta.sta_sections(worst + "Warning 191: adder4.sdf line 56, IOPATH A1 -> Y not found.\n")
    with pytest.raises(AcsentError):
        sta.sta_sections(worst, returncode=1)


def test_missing_section_fails(worst):
    sections = sta.sta_sections(worst.replace("acsent worst\n", "acsent other\n"))
    with pytest.raises(AcsentError, match="0 sections 'worst'"):
        sta.section(sections, "worst")
    cut = sta.sta_sections(worst[:worst.index("acsent arrival after")])
    with pytest.raises(AcsentError, match="no arrivals after"):
        sta.parse_arrivals(cut, "after")
    with pytest.raises(AcsentError, match="before any report"):
        sta.sta_sections("OpenSTA 3.1.0\n" + worst)


def test_unparsed_or_empty_report_fails(worst):
    lines = sta.section(sta.sta_sections(worst), "worst")
    garbled = lines[:12] + ["  12.5 u2/Y (NAND2xp5_ASAP7_75t_R) slew 3"] + lines[12:]
    with pytest.raises(AcsentError, match="not read"):
        sta.parse_paths(garbled)
    with pytest.raises(AcsentError, match="no path"):
        sta.parse_paths(["No paths found."])
    with pytest.raises(AcsentError, match="no arrival time"):
        sta.parse_paths(lines[:15])
    with pytest.raises(AcsentError, match="cannot read the arrivals"):
        sta.parse_arrivals([("arrival before u1/A", [" r 0.000:0.000 f INF:INF"])], "before")


def test_worst_paths_keep_the_slowest_of_each_pin_sequence():
    slow, fast, other = (timed_path("a", "y", [("u1", "A", "Y")], arrival) for arrival in (30.0, 20.0, 25.0))
    other.launch = "b"
    for order in ([slow, fast, other], [fast, other, slow]):
        kept = sta.worst_paths(order, count=5, reported=10)
        assert [(p.launch, p.arrival) for p in kept] == [("a", 30.0), ("b", 25.0)]
    assert [p.arrival for p in sta.worst_paths([fast, other, slow], count=1, reported=10)] == [30.0]
    with pytest.raises(AcsentError, match="only 2 pin sequences"):
        sta.worst_paths([slow, fast, other], count=5, reported=3)
    with pytest.raises(AcsentError, match="no path"):
        sta.worst_paths([])


def test_sdf_change_takes_the_largest_in_either_order():
    before = {"u1/Y": {"rise_max": 10.0, "fall_max": 12.0}, "u2/Y": {"rise_max": 20.0, "fall_max": 22.0}}
    first = {"u1/Y": {"rise_max": 10.5, "fall_max": 12.0}, "u2/Y": {"rise_max": 20.0, "fall_max": 22.2}}
    second = {"u1/Y": {"rise_max": 10.2, "fall_max": 12.0}, "u2/Y": {"rise_max": 20.0, "fall_max": 22.5}}
    assert sta.sdf_change(before, first) == (pytest.approx(0.5), "u1/Y", "rise_max")
    assert sta.sdf_change(before, second) == (pytest.approx(0.5), "u2/Y", "fall_max")
    with pytest.raises(AcsentError, match="different pins"):
        sta.sdf_change(before, {"u1/Y": before["u1/Y"]})


@pytest.mark.parametrize("bound", [paths.PATH_PERCENT, paths.CLASS_PERCENT])
def test_bound_just_inside_and_just_past(bound):
    assert paths.judge(100.0 + bound - 0.01, 100.0, bound)[2]
    assert not paths.judge(100.0 + bound + 0.01, 100.0, bound)[2]
    assert paths.judge(100.0 - bound + 0.01, 100.0, bound)[2]
    assert not paths.judge(100.0 - bound - 0.01, 100.0, bound)[2]
    error, share, _ = paths.judge(105.0, 100.0, bound)
    assert (error, share) == (pytest.approx(5.0), pytest.approx(5.0))


def outcome_with(shares):
    outcome = paths.Outcome(paths.Design("lib", "acsent_R_tt", "adder4", "adder4.v", 2.88))
    for number, (rise, fall) in enumerate(shares, 1):
        check = paths.Check(number, timed_path("a", "y", [("u1", "A", "Y")]))
        check.timed = {"rise": (100.0 + rise, "rise"), "fall": (100.0 + fall, "fall")}
        check.simulated = {"delays": {"rise": 100.0, "fall": 100.0}, "timepoints": 1}
        outcome.checks.append(check)
    outcome.scan = (1, [])
    return outcome


def test_largest_error_in_either_order():
    assert paths.largest_error([outcome_with([(3.0, -8.0), (5.0, 1.0)])])[1:] == ("acsent_R_tt adder4", 1, "fall")
    assert paths.largest_error([outcome_with([(5.0, 1.0), (3.0, -8.0)])])[1:] == ("acsent_R_tt adder4", 2, "fall")
    assert paths.largest_error([outcome_with([(9.0, 1.0), (3.0, -8.0)])])[1:] == ("acsent_R_tt adder4", 1, "rise")


def test_a_chain_of_the_class_past_the_gate_fails_past_its_own_bound():
    outcome = outcome_with([(3.0, -19.9), (20.1, 1.0)])
    outcome.design.bound = paths.CLASS_PERCENT
    for check in outcome.checks:
        check.bound = paths.CLASS_PERCENT
        check.any_state = {edge: check.timed[edge][0] for edge in check.timed}
    outcome.sdf = (0.0, "", "", 10)
    found = paths.failures(outcome)
    assert len(found) == 1 and "rise launch edge: +20.10 % against ngspice, bound 20 %" in found[0]
    text, passed = paths.report([outcome], "acsent paths --class", 1.0, 2)
    assert not passed and "judged against the bound of their class, 20 %" in text


def test_the_class_past_the_gate_is_timed_at_its_own_ramps_and_bound(tmp_path):
    library = tmp_path / "acsent_R_tt.lib"
    library.write_text("library (acsent_R_tt) {\n  cell (INVx1_ASAP7_75t_R) {\n  }\n}\n")
    gate = paths.library_designs(str(library), str(tmp_path), [], ("inverters_fanout4",))
    past = paths.library_designs(str(library), str(tmp_path), [], ("inverters_fanout4", "inverters_fanout16"),
                                 past_gate=True)
    assert [(d.slew_ps, d.bound) for d in gate] == [(10.0, 10.0), (150.0, 10.0)]
    assert [(d.name, d.slew_ps, d.bound) for d in past] == [
        ("inverters_fanout4", 320.0, 20.0), *(("inverters_fanout16", slew, 20.0) for slew in (10.0, 150.0, 320.0))]
    with pytest.raises(AcsentError, match="timed only with --class"):
        paths.library_designs(str(library), str(tmp_path), [], ("inverters_fanout16",))
    with pytest.raises(AcsentError, match="no design of the class past the gate"):
        paths.library_designs(str(library), str(tmp_path), [], ("chain",), past_gate=True)


def test_a_miss_or_a_missing_run_fails():
    outcome = outcome_with([(3.0, -10.5)])
    outcome.sdf = (0.0, "", "", 10)
    found = paths.failures(outcome)
    assert len(found) == 1 and "fall launch edge: -10.50 %" in found[0]
    outcome.checks[0].simulated = None
    assert "not simulated" in paths.failures(outcome)[0]
    outcome.sdf = None
    assert any("no SDF round trip" in line for line in paths.failures(outcome))


def test_a_path_through_an_arc_from_an_output_port_is_read():
    points = [("ci (in)", "rise"), ("u3/CI (FAx1_ASAP7_75t_R)", "rise"), ("u3/CON (FAx1_ASAP7_75t_R)", "fall"),
              ("u3/SN (FAx1_ASAP7_75t_R)", "rise"), ("v3/A (INVx1_ASAP7_75t_R)", "rise"),
              ("v3/Y (INVx1_ASAP7_75t_R)", "fall"), ("s[3] (out)", "fall")]
    path = sta.path_from_points("ci", "s[3]", points, 172.1)
    assert path.stages == [("u3", "CI", "CON"), ("u3", "CON", "SN"), ("v3", "A", "Y")]
    assert path.through() == ["u3/CI", "u3/CON", "u3/SN", "v3/A", "v3/Y"]
    with pytest.raises(AcsentError, match="does not run from port to port"):
        sta.path_from_points("ci", "s[3]", points[:2] + points[-1:], 172.1)


def test_a_scratch_study_reports_misses_and_warnings_without_failing():
    outcome = outcome_with([(3.0, -20.8)])
    outcome.sdf = (0.0, "", "", 10)
    outcome.checks[0].state = {"b": 1}
    outcome.checks[0].any_state = {"rise": 103.0, "fall": 79.2}
    outcome.warnings = [f"Warning 1212: {os.path.abspath('lib')} line 9, timing group from output port.",
                        f"Warning 1212: {os.path.abspath('lib')} line 9, timing group from output port."]
    assert paths.failures(outcome, judged=False) == []
    text, passed = paths.report([outcome], "python -m acsent.paths --study", 1.0, 1, study=True)
    assert passed and text.startswith("# Study")
    assert "-20.80 |" in text and "OpenSTA printed 2 warnings:" in text
    assert "- Warning 1212: lib line 9, timing group from output port. (2 times)" in text
    # judged, the same miss fails
    assert "fall launch edge: -20.80 %" in paths.failures(outcome)[0]
    # a study still fails on what cannot run
    outcome.checks[0].simulated = None
    assert "not simulated" in paths.failures(outcome, judged=False)[0]


def test_warnings_are_split_from_the_output():
    kept, output, errors = sta.split_warnings("acsent worst\nWarning 1212: a.lib line 9, CON.\n",
                                              "Warning 1212: a.lib line 12, CON.\nError: no such pin\n")
    assert kept == ["Warning 1212: a.lib line 9, CON.", "Warning 1212: a.lib line 12, CON."]
    assert output == "acsent worst" and errors == "Error: no such pin"


SCAN = ["endpoints 2", "endpoint y worst c", "start c port", "start u1/SN pin", "endpoint co worst a", "start a port"]


def startpoint_design(cases, top):
    return paths.Design(os.path.join(cases, "startpoints.lib"), "startpoints", top,
                        os.path.join(cases, "startpoints.v"), 2.88)


def test_path_from_a_cell_pin_fails_naming_it(cases, tmp_path):
    # u1/SN has a function and no timing group, and its path into y is not the worst one, which starts at c
    timed = startpoint_design(cases, "cell_pin_start")
    outcome = paths.prepare(timed, Corner(), None, str(tmp_path))
    assert outcome.scan == (1, [("y", "u1/SN")]) and not outcome.checks and outcome.sdf[0] == 0.0
    assert paths.failures(outcome) == [f"FAIL startpoints cell_pin_start: paths to y start at the cell pin u1/SN, "
                                       f"not at a port, on {timed.library}"]
    text, passed = paths.report([outcome], "acsent paths", 1.0, 0)
    assert not passed and "Startpoints scanned at every endpoint (1): paths start at the cell pins u1/SN." in text


def test_every_startpoint_a_port_passes(cases, tmp_path):
    timed = startpoint_design(cases, "port_starts")
    sections = sta.run_sta("worst.tcl", {
        "ACSENT_LIB": timed.library, "ACSENT_NETLIST": timed.netlist, "ACSENT_TOP": timed.name,
        "ACSENT_SLEW": "20", "ACSENT_LOAD": "2.88", "ACSENT_PATHS": str(sta.REPORTED_PATHS),
        "ACSENT_SDF": str(tmp_path / "port_starts.sdf")})
    outcome = paths.Outcome(timed, sdf=(0.0, "", "", 1))
    outcome.scan = sta.parse_startpoints(sta.section(sections, "startpoints"))
    assert outcome.scan == (1, []) and paths.failures(outcome) == []
    assert {path.launch for path in sta.parse_paths(sta.section(sections, "worst"))} == {"a", "b", "c"}
    text, passed = paths.report([outcome], "acsent paths", 1.0, 0)
    assert passed and "Startpoints scanned at every endpoint (1): every one a port." in text


def test_garbled_or_missing_scan_fails(worst):
    assert sta.parse_startpoints(SCAN) == (2, [("y", "u1/SN")])
    with pytest.raises(AcsentError, match="0 sections 'startpoints'"):
        sta.section(sta.sta_sections(worst), "startpoints")
    for lines, message in ((SCAN[:3] + ["start u1/SN internal pin"] + SCAN[4:], "not read"),
                           (SCAN[1:], "not read"),
                           (["start c port"] + SCAN, "not read"),
                           (SCAN[:4], "1 of 2 endpoints"),
                           (SCAN + SCAN[1:3], "endpoint y twice"),
                           ([], "no endpoint"),
                           (["endpoints 0"], "no endpoint"),
                           (["endpoints 1", "endpoint y"], "no path to the endpoint y"),
                           (["endpoints 1", "endpoint y worst c"], "no startpoint of y"),
                           (["endpoints 1", "endpoint y worst u1/SN", "start c port"], "get_fanin does not list")):
        with pytest.raises(AcsentError, match=message):
            sta.parse_startpoints(lines)
    outcome = paths.Outcome(paths.Design("lib", "acsent_R_tt", "adder4", "adder4.v", 2.88), sdf=(0.0, "", "", 1))
    assert paths.failures(outcome) == ["FAIL acsent_R_tt adder4: no startpoint scan"]


def test_sensitising_state_follows_the_path(small):
    netlist, functions = small
    through_nand = timed_path("a", "y", [("u1", "A", "Y"), ("u2", "A", "Y"), ("u3", "A", "Y")])
    assert design.sensitising_state(netlist, functions, through_nand) == {"b": 1, "c": 1, "e": 0}


def test_off_path_pin_that_can_glitch_is_refused(small):
    # e=0 moves w statically, but u7's other pin m then follows a and can glitch, so only e=1 is taken
    netlist, functions = small
    reconvergent = timed_path("a", "w", [("u1", "A", "Y"), ("u7", "A", "Y")])
    assert design.sensitising_state(netlist, functions, reconvergent) == {"b": 0, "c": 0, "e": 1}


def test_path_with_no_sensitising_state_fails(small):
    netlist, functions = small
    constant = timed_path("a", "z", [("u1", "A", "Y"), ("u4", "B", "Y")])
    with pytest.raises(AcsentError, match="no state of the side inputs sensitises a to z"):
        design.sensitising_state(netlist, functions, constant)
    astray = timed_path("a", "y", [("u2", "A", "Y"), ("u3", "A", "Y")])
    with pytest.raises(AcsentError, match="not on net a"):
        design.sensitising_state(netlist, functions, astray)


def test_spef_net_against_a_hand_calculation(small, cases):
    netlist, functions = small
    wire = parasitics.read_wire_model(os.path.join(cases, "platform"))
    assert (wire.layer, wire.ohm_per_micron, wire.ff_per_micron) == ("M2", 50.0, 0.2)
    text = parasitics.spef_text(netlist, parasitics.wire_parasitics(netlist, functions, wire), wire)
    # n1 drives u2/A, u4/B and u7/A: 30 um of wire, 30 um * 50 ohm/um and 30 um * 0.2 fF/um
    net = text[text.index("*D_NET n1 "):]
    net = net[:net.index("*END")]
    assert "*D_NET n1 6.000000" in net and "1 n1:1 6.000000" in net and "1 u1:Y n1:1 1500.000000" in net
    assert re.findall(r"\*I (\S+) I", net) == ["u2:A", "u4:B", "u7:A"]
    output = text[text.index("*D_NET y "):]
    assert "*P y O" in output[:output.index("*END")] and "1 u3:Y y:1 500.000000" in output


def test_installed_platform_wire_model():
    wire = parasitics.read_wire_model()
    assert (wire.layer, wire.ohm_per_micron, wire.ff_per_micron) == ("M2", pytest.approx(46.2311), 0.184542)


def test_netlist_reading(tmp_path):
    mapped = tmp_path / "mapped.v"
    mapped.write_text("module top(a, y);\n  input [1:0] a;\n  wire [1:0] a;\n  output y;\n  wire y;\n"
                      "  NAND2xp5_ASAP7_75t_R _3_ (\n    .A(a[1]),\n    .B(a[0]),\n    .Y(y)\n  );\nendmodule\n")
    netlist = design.read_netlist(str(mapped))
    assert (netlist.inputs, netlist.outputs) == (["a[1]", "a[0]"], ["y"])
    assert netlist.instances[0].pins == {"A": "a[1]", "B": "a[0]", "Y": "y"}
    for statement in ("assign y = a[0];", "INVx1_ASAP7_75t_R u1 .A(a[0]);", "INVx1_ASAP7_75t_R u1 (.A(2'b01), .Y(y));"):
        garbled = tmp_path / "garbled.v"
        garbled.write_text(f"module top(a, y);\n input [1:0] a;\n output y;\n {statement}\nendmodule\n")
        with pytest.raises(AcsentError, match="cannot read"):
            design.read_netlist(str(garbled))
    with pytest.raises(AcsentError, match="not found"):
        design.read_netlist(str(tmp_path / "absent.v"))


def test_spice_names_stay_distinct():
    assert path_decks.spice_names(["a[1]", "a_1_", "A[1]", "vdd"]) == {"a[1]": "a_1_", "a_1_": "a_1__2",
                                                                        "A[1]": "a_1__3", "vdd": "vdd_2"}


def test_case_analysis_script():
    check = paths.Check(2, timed_path("b[0]", "cout", [("_16_", "B", "Y"), ("_23_", "C", "Y")]),
                        state={"a[0]": 1, "cin": 0, "b[1]": 1})
    text = sta.cases_tcl([check])
    assert "set_case_analysis 0 [get_ports {cin}]\nset_case_analysis 1 [get_ports {a[0] b[1]}]" in text
    assert text.count("report_checks -rise_from [get_ports {b[0]}] -through [get_pins {_16_/B}]") == 2
    assert text.index('puts "acsent path 2 fall any"') < text.index("set_case_analysis")
    assert "unset_case_analysis [get_ports {a[0] cin b[1]}]" in text


def test_stale_or_foreign_mapping_is_refused(tmp_path):
    library = tmp_path / "acsent_R_tt.lib"
    library.write_text("library (acsent_R_tt) {\n  cell (INVx1_ASAP7_75t_R) {\n  }\n}\n")
    folder = tmp_path / "build" / "mapping" / "acsent_R_tt" / "adder4"
    folder.mkdir(parents=True)
    (folder / "adder4.v").write_text("module adder4(); endmodule\n")
    (folder / "map.ys").write_text("# map adder4 onto /elsewhere/acsent_R_tt.lib\n")
    with pytest.raises(AcsentError, match="was mapped onto /elsewhere"):
        design.mapped_netlist(str(library), "acsent_R_tt", "adder4", str(tmp_path / "build"))
    (folder / "map.ys").write_text(f"# map adder4 onto {library}\n")
    os.utime(folder / "adder4.v", (0, 0))
    with pytest.raises(AcsentError, match="older than"):
        design.mapped_netlist(str(library), "acsent_R_tt", "adder4", str(tmp_path / "build"))
    assert design.library_flavour(str(library)) == "R"


def test_path_deck_holds_the_spef_wires(small, cases):
    netlist, functions = small
    cells = design.cell_logic(instance.cell for instance in netlist.instances)
    wire = parasitics.read_wire_model(os.path.join(cases, "platform"))
    path = timed_path("a", "y", [("u1", "A", "Y"), ("u2", "A", "Y"), ("u3", "A", "Y")])
    state = {"b": 1, "c": 1, "e": 0}
    deck = path_decks.render_path_deck(netlist, cells, design.instance_order(netlist, functions), path, state,
                                       Corner(), Thresholds(), 20.0, 2.88, 100e-12,
                                       parasitics.wire_parasitics(netlist, functions, wire))
    lines = deck.text.splitlines()
    assert "r_n_n1 n_n1 n_n1_far 1500" in lines and "c_n_n1 n_n1_far 0 6f" in lines
    assert "c_load_n_y n_y_far 0 2.88f" in lines and "v_n_b n_b 0 0.7" in lines and "v_n_e n_e 0 0" in lines
    nand = next(line for line in lines if line.startswith("xu2 ")).split()
    assert {"n_n1_far", "n_b_far", "n_n2"} <= set(nand) and "n_n1" not in nand
    assert (deck.launch, deck.output, deck.output_rises) == ("n_a", "n_y_far", False)
    assert deck.start["n_n1_far"] == 1 and deck.switched["n_n1_far"] == 0


def test_tied_inputs_join_their_rails(cases):
    """u1 is a NAND with A tied high, so n1 follows a inverted; u2 has B tied low, so y holds 1 whatever a does."""
    netlist = design.read_netlist(os.path.join(cases, "tied.v"))
    assert netlist.inputs == ["a"] and netlist.instance("u1").pins["A"] == "1'b1"
    cells = design.cell_logic(instance.cell for instance in netlist.instances)
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    order = design.instance_order(netlist, functions)
    assert [design.evaluate(order, functions, {"a": bit})["z"] for bit in (0, 1)] == [0, 1]
    assert design.evaluate(order, functions, {"a": 0})["y"] == 1 == design.evaluate(order, functions, {"a": 1})["y"]
    path = timed_path("a", "z", [("u1", "B", "Y"), ("u3", "A", "Y")])
    assert design.sensitising_state(netlist, functions, path, order) == {}
    with pytest.raises(AcsentError, match="no state of the side inputs sensitises a to y"):
        design.sensitising_state(netlist, functions, timed_path("a", "y", [("u1", "B", "Y"), ("u2", "A", "Y")]), order)
    deck = path_decks.render_path_deck(netlist, cells, order, path, {}, Corner(), Thresholds(), 20.0, 0.0, 100e-12)
    lines = deck.text.splitlines()
    assert {"VDD", "n_a"} <= set(next(line for line in lines if line.startswith("xu1 ")).split())
    assert {"VSS", "n_n1"} <= set(next(line for line in lines if line.startswith("xu2 ")).split())
    # no source, probe, nodeset or load for a tied net, and no load line at 0 fF
    assert not any("1'b" in line or "c_load" in line for line in lines)
    assert "VDD" not in deck.start and "VSS" not in deck.start
    # a tied pin has no wire in the SPEF
    wire = parasitics.read_wire_model(os.path.join(cases, "platform"))
    nets = parasitics.wire_parasitics(netlist, functions, wire)
    assert set(nets) == {"a", "n1", "y", "z"}


def test_a_cell_that_drives_a_constant_is_refused(tmp_path):
    path = tmp_path / "driven.v"
    path.write_text("module driven (a, y);\n  input a;\n  output y;\n"
                    "  INVx1_ASAP7_75t_R u1 (.A(a), .Y(1'b0));\n  INVx1_ASAP7_75t_R u2 (.A(a), .Y(y));\nendmodule\n")
    netlist = design.read_netlist(str(path))
    functions = {cell: logic for cell, (_, logic) in design.cell_logic(["INVx1_ASAP7_75t_R"]).items()}
    with pytest.raises(AcsentError, match="u1/Y drives the constant 1'b0"):
        design.instance_order(netlist, functions)


@pytest.fixture(scope="module")
def carry():
    netlist = design.read_netlist(os.path.join(os.path.dirname(__file__), "cases", "fax1_chain.v"))
    cells = design.cell_logic(instance.cell for instance in netlist.instances)
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    return netlist, cells, functions


def test_carry_chain_netlist_is_read(carry):
    netlist, _, functions = carry
    assert netlist.inputs[-1] == "ci" and netlist.outputs == ["s[3]", "s[2]", "s[1]", "s[0]", "co"]
    assert netlist.instance("u1").pins == {"A": "a[1]", "B": "b[1]", "CI": "con[1]", "CON": "con[2]", "SN": "sn[1]"}
    order = [instance.name for instance in design.instance_order(netlist, functions)]
    assert order.index("u0") < order.index("u1") < order.index("u2") < order.index("u3")
    nets = parasitics.net_connections(netlist, functions)
    assert nets["con[1]"] == {"driver": ("u0", "CON"), "loads": [("u1", "CI")]}
    assert nets["sn[0]"] == {"driver": ("u0", "SN"), "loads": [("v0", "A")]}
    assert nets["co"] == {"driver": ("u3", "CON"), "loads": [(None, "co")]}


def test_carry_into_sn_is_sensitised_where_it_also_switches_con(carry):
    # counting order would give a[1]=b[1]=0 first, where u1's CON stays put; the state taken moves it too
    netlist, _, functions = carry
    path = timed_path("ci", "s[1]", [("u0", "CI", "CON"), ("u1", "CI", "SN"), ("v1", "A", "Y")])
    state = design.sensitising_state(netlist, functions, path)
    assert state == {"a[3]": 0, "a[2]": 0, "a[1]": 0, "a[0]": 0, "b[3]": 0, "b[2]": 0, "b[1]": 1, "b[0]": 1}
    carried = timed_path("ci", "co", [("u0", "CI", "CON"), ("u1", "CI", "CON"), ("u2", "CI", "CON"),
                                      ("u3", "CI", "CON")])
    assert design.sensitising_state(netlist, functions, carried) == {
        "a[3]": 0, "a[2]": 0, "a[1]": 0, "a[0]": 0, "b[3]": 1, "b[2]": 1, "b[1]": 1, "b[0]": 1}


def test_a_library_that_times_con_to_sn_needs_con_held_on_a_direct_arc(carry):
    # in the kit's form CI to SN is timed only where CON holds, so u1's A must equal its B
    netlist, _, functions = carry
    path = timed_path("ci", "s[1]", [("u0", "CI", "CON"), ("u1", "CI", "SN"), ("v1", "A", "Y")])
    state = design.sensitising_state(netlist, functions, path, held={"FAx1_ASAP7_75t_R"})
    assert state == {"a[3]": 0, "a[2]": 0, "a[1]": 0, "a[0]": 0, "b[3]": 0, "b[2]": 0, "b[1]": 0, "b[0]": 1}


def test_cells_with_groups_from_an_output_port_are_found(cases):
    assert design.port_timed_cells(os.path.join(cases, "startpoints.lib")) == set()
    assert design.port_timed_cells(os.path.join(cases, "port_timed.lib")) == {"FAx1_ASAP7_75t_R"}
    with pytest.raises(AcsentError, match="Liberty not found"):
        design.port_timed_cells(os.path.join(cases, "absent.lib"))


def test_a_path_through_con_to_sn_is_sensitised_with_its_entry_free(carry):
    # u1's CI is on the path into its CON, so it may move while the CON to SN stage is checked
    netlist, _, functions = carry
    path = timed_path("ci", "s[1]", [("u0", "CI", "CON"), ("u1", "CI", "CON"), ("u1", "CON", "SN"),
                                     ("v1", "A", "Y")])
    state = design.sensitising_state(netlist, functions, path)
    assert state == {"a[3]": 0, "a[2]": 0, "a[1]": 0, "a[0]": 0, "b[3]": 0, "b[2]": 0, "b[1]": 1, "b[0]": 1}


def test_spef_and_deck_name_both_outputs(carry, cases):
    netlist, cells, functions = carry
    wire = parasitics.read_wire_model(os.path.join(cases, "platform"))
    wires = parasitics.wire_parasitics(netlist, functions, wire)
    text = parasitics.spef_text(netlist, wires, wire)
    nets = {block.split()[0]: block for block in text.split("*D_NET ")[1:]}
    assert "*I u1:CON O" in nets["con[2]"] and "*I u2:CI I" in nets["con[2]"]
    assert "*I u1:SN O" in nets["sn[1]"] and "1 u1:SN sn[1]:1 500.000000" in nets["sn[1]"]
    assert "*I u3:CON O" in nets["co"] and "*P co O" in nets["co"]
    path = timed_path("ci", "s[1]", [("u0", "CI", "CON"), ("u1", "CI", "SN"), ("v1", "A", "Y")])
    order = design.instance_order(netlist, functions)
    state = design.sensitising_state(netlist, functions, path)
    deck = path_decks.render_path_deck(netlist, cells, order, path, state, Corner(), Thresholds(), 20.0, 2.88, 100e-12,
                                       wires)
    stage = next(line for line in deck.text.splitlines() if line.startswith("xu1 ")).split()
    assert {"n_con_1__far", "n_con_2_", "n_sn_1_"} <= set(stage)
    assert deck.switched["n_con_2__far"] != deck.start["n_con_2__far"]


def two_output_logic():
    # Y1 = !A and Y2 = !(Y1 * B): Y2's stage has the output port Y1 as a gate
    devices = [("p1", "p", "Y1", "A", "VDD"), ("n1", "n", "Y1", "A", "VSS"),
               ("p2", "p", "Y2", "Y1", "VDD"), ("p3", "p", "Y2", "B", "VDD"),
               ("n2", "n", "Y2", "Y1", "mid"), ("n3", "n", "mid", "B", "VSS")]
    transistors = [Transistor(name, polarity, drain, gate, source, 1, f"{polarity}mos_rvt")
                   for name, polarity, drain, gate, source in devices]
    return derive_logic(Topology("two", ["A", "B", "Y1", "Y2", "VDD", "VSS"], ["A", "B"], ["Y1", "Y2"], transistors))


def moving_states(logic, output):
    """(pin, when) of every state of an arc into output in which the pin also moves a port driving output's stage."""
    return sorted((arc.pin, state.when) for arc in derive_arcs(logic) if arc.output == output and not arc.from_output
                  for state in arc.states for port in logic.driven_by_output(output)
                  if moves_port(logic, arc.pin, state, port))


def test_states_in_which_an_input_also_moves_a_driving_port(carry):
    _, _, functions = carry
    adder = next(logic for cell, logic in functions.items() if cell.startswith("FAx1"))
    assert moving_states(adder, "SN") == [("A", "(!B * CI)"), ("A", "(B * !CI)"), ("B", "(!A * CI)"),
                                          ("B", "(A * !CI)"), ("CI", "(!A * B)"), ("CI", "(A * !B)")]
    inverter = next(logic for cell, logic in functions.items() if cell.startswith("INVx1"))
    assert moving_states(inverter, "Y") == []
    # B reaches Y2 only while A holds Y1 high, so B never moves Y1 and its arc holds for any load on Y1
    assert moving_states(two_output_logic(), "Y2") == [("A", "(B)")]


def test_library_without_fax1_needs_its_pending_row(tmp_path):
    library = tmp_path / "acsent_L_tt.lib"
    library.write_text("library (acsent_L_tt) {\n  cell (INVx1_ASAP7_75t_L) {\n  }\n}\n")
    key = "acsent:liberty:FAx1_ASAP7_75t_L/tt/present"
    noted, = paths.library_designs(str(library), str(tmp_path), [(key, "not characterised yet")], ("fax1_chain",))
    assert "holds no FAx1_ASAP7_75t_L" in noted.untimed and "not characterised yet" in noted.untimed
    text, passed = paths.report([paths.Outcome(noted, untimed=noted.untimed)], "acsent paths", 1.0, 0)
    assert passed and "Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_L" in text
    failed, = paths.library_designs(str(library), str(tmp_path), [], ("fax1_chain",))
    assert not failed.untimed and f"has no row {key}" in failed.problems[0]
    text, passed = paths.report([paths.Outcome(failed, problems=failed.problems)], "acsent paths", 1.0, 0)
    assert not passed and "FAIL acsent_L_tt fax1_chain:" in text


class EdgeSession:
    """A session whose output follows the launch edge by a set delay, rising and falling."""

    def __init__(self, rise_delay, fall_delay, vdd=0.7):
        self.rise_delay, self.fall_delay, self.vdd = rise_delay, fall_delay, vdd
        self.corners = None

    def load_osdi(self, path):
        pass

    def load_circuit(self, text):
        pass

    def remove_circuit(self):
        pass

    def command(self, text):
        values = [float(word) for word in text.split("[", 2)[2].strip(" ]").split()]
        self.corners = (values[0::2], values[1::2])

    def transient(self, step, stop, probes):
        import numpy as np
        time = np.linspace(0.0, stop, 200001)
        launch = np.interp(time, *self.corners)
        second = self.corners[0][3]
        rising = np.interp(time - self.rise_delay, *self.corners)
        falling = np.interp(time - self.fall_delay, *self.corners)
        output = np.where(time < second + self.fall_delay / 2, rising, falling)
        return {"time": time, "v(n_a)": launch, "v(n_y)": output}


def test_path_delay_against_a_hand_calculation():
    from acsent.measure import PICO, Thresholds
    deck = path_decks.PathDeck("buffer a to y", "* buffer\n.end", "n_a", "n_y", True, {"n_a": 0, "n_y": 0},
                               {"n_a": 1, "n_y": 1}, 20.0, 100 * PICO, 0.7, Thresholds(), 1)
    result = path_decks.run_deck(EdgeSession(7 * PICO, 11 * PICO), deck)
    # the launch edge crosses half the supply 17.5 ps after the run starts, so an error in sign or edge shows
    assert result["delays"]["rise"] == pytest.approx(7.0, abs=1e-3)
    assert result["delays"]["fall"] == pytest.approx(11.0, abs=1e-3)


def test_a_study_names_scratch_libraries_only_where_it_holds_them():
    plain = outcome_with([(1.0, 1.0)])
    scratch = outcome_with([(1.0, 1.0)])
    scratch.design = paths.Design(os.path.join("build", "scratch", "acsent_R_tt_kit_form.lib"), "acsent_R_tt_kit_form",
                                  "fax1_chain", "fax1_chain.v", 2.88)
    for outcome in (plain, scratch):
        outcome.sdf = (0.0, "", "", 10)
        outcome.checks[0].state = {"b": 1}
        outcome.checks[0].any_state = {"rise": 101.0, "fall": 101.0}
        outcome.warnings = []
    texts = {name: paths.report([outcome], "python -m acsent.paths --study", 1.0, 1, study=True)[0]
             for name, outcome in (("plain", plain), ("scratch", scratch))}
    assert ["under build/scratch" in text for text in texts.values()] == [False, True]
