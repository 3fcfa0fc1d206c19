import gzip
import os
import re

import numpy as np
import pytest

from acsent import design_power, liberty
from acsent.design import read_netlist
from acsent.errors import AcsentError, SimulationError
from acsent.measure import PICO, START, Thresholds
from acsent.simulate import Corner
from acsent.sta import run_sta, section, sta_sections
from acsent.vcd import crossings, identifier, toggle_counts, vcd_text

REPORT = """acsent power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Combinational        4.243599e-06 1.944137e-05 8.414762e-10 2.368581e-05 100.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.243599e-06 1.944137e-05 8.414762e-10 2.368581e-05 100.0%
                            17.9%        82.1%         0.0%
acsent instances
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 5.129110e-07 2.026024e-06 6.847894e-11 2.539003e-06 _26_
 9.614791e-08 1.287422e-06 2.725840e-11 1.383597e-06 _11_
"""
ACTIVITY = ["Annotated 62 pin activities.", "vcd            62", "unannotated     0"]


def two_nets():
    """Net a rises, falls and rises again across half of 0.7 V; net b dips to 0.4 V and comes back."""
    time = np.array([0.0, 100.0, 200.0, 300.0, 400.0, 500.0]) * PICO
    a = np.array([0.0, 0.7, 0.7, 0.0, 0.7, 0.7])
    b = np.array([0.7, 0.7, 0.4, 0.7, 0.7, 0.7])
    return time, a, b


def test_vcd_of_two_nets_by_hand(tmp_path):
    time, a, b = two_nets()
    start, stop = 20 * PICO, 480 * PICO
    found = {name: crossings(time - start, wave, 0.35, 0.0, stop - start) for name, wave in (("a", a), ("b", b))}
    # a crosses 0.35 V at 50, 250 and 350 ps, 30, 230 and 330 ps after the start
    assert found["a"][0] == 0 and [value for _, value in found["a"][1]] == [1, 0, 1]
    assert [moment / PICO for moment, _ in found["a"][1]] == pytest.approx([30.0, 230.0, 330.0])
    assert found["b"] == (1, [])
    initial = {net: value for net, (value, _) in found.items()}
    text = vcd_text("cell", ["a", "b"], [("u1", {"A": "a", "Y": "b"})], initial,
                    {net: changes for net, (_, changes) in found.items()}, stop - start)
    assert toggle_counts(text) == {"!": 3, '"': 0}
    assert "$scope module cell $end" in text and "$scope module u1 $end\n$var wire 1 ! A $end" in text
    assert "#30000\n1!" in text and "#330000\n1!\n#460000\n" in text and text.endswith("#460000\n")


def test_a_glitch_across_half_the_supply_is_two_toggles():
    time = np.array([0.0, 10.0, 12.0, 14.0, 30.0]) * PICO
    initial, changes = crossings(time, np.array([0.0, 0.0, 0.5, 0.0, 0.0]), 0.35, 0.0, 30 * PICO)
    assert initial == 0 and [value for _, value in changes] == [1, 0]
    with pytest.raises(AcsentError, match="not inside the waveform"):
        crossings(time, np.zeros(5), 0.35, 0.0, 40 * PICO)


def test_identifier_codes_are_distinct():
    codes = [identifier(number) for number in range(20000)]
    assert len(set(codes)) == len(codes) and codes[0] == "!" and codes[93] == "~" and codes[94] == "!!"
    assert all(33 <= ord(character) <= 126 for code in codes for character in code)


def test_a_vcd_with_an_unknown_net_or_time_fails():
    instances = [("u1", {"A": "a", "Y": "b"})]
    with pytest.raises(AcsentError, match="no starting value of the net b"):
        vcd_text("cell", ["a", "b"], instances, {"a": 0}, {}, 1e-9)
    with pytest.raises(AcsentError, match="not a net of cell"):
        vcd_text("cell", ["a", "b"], instances, {"a": 0, "b": 1}, {"c": [(1e-10, 1)]}, 1e-9)
    with pytest.raises(AcsentError, match="outside the dump"):
        vcd_text("cell", ["a", "b"], instances, {"a": 0, "b": 1}, {"a": [(2e-9, 1)]}, 1e-9)


def test_power_report_is_read():
    sections = sta_sections(REPORT)
    total = design_power.parse_power(section(sections, "power"))["Total"]
    assert (total.internal, total.switching, total.leakage, total.total) == (4.243599e-06, 1.944137e-05,
                                                                             8.414762e-10, 2.368581e-05)
    instances = design_power.parse_instance_power(section(sections, "instances"))
    assert list(instances) == ["_26_", "_11_"] and instances["_11_"].total == 1.383597e-06
    assert design_power.parse_activity(ACTIVITY) == (62, {"vcd": 62, "unannotated": 0})


def test_an_unparsed_power_line_fails():
    lines = section(sta_sections(REPORT), "power")
    for garbled in ("Combinational        4.243599e-06 1.944137e-05 8.414762e-10 100.0%",
                    "Glitch               0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%",
                    "Total                4.243599e-06 1.944137e-05 8.414762e-10 2.368581e-05",
                    "Warning: no activity"):
        with pytest.raises(AcsentError, match="not read"):
            design_power.parse_power(lines[:5] + [garbled] + lines[5:])
    with pytest.raises(AcsentError, match="Total twice"):
        design_power.parse_power(lines + lines[-3:-1])
    instances = section(sta_sections(REPORT), "instances")
    with pytest.raises(AcsentError, match="not read"):
        design_power.parse_instance_power(instances + [" 5.1e-07 2.0e-06 6.8e-11 _27_"])
    for garbled in (ACTIVITY + ["Warning 1451: problem parsing bus a."], ["vcd 62"] + ACTIVITY,
                    ["Annotated sixty-two pin activities."] + ACTIVITY[1:]):
        with pytest.raises(AcsentError, match="not read"):
            design_power.parse_activity(garbled)


def test_a_missing_report_section_fails():
    cut = sta_sections(REPORT[:REPORT.index("acsent instances")])
    with pytest.raises(AcsentError, match="0 sections 'instances'"):
        section(cut, "instances")
    with pytest.raises(AcsentError, match="0 sections 'activity'"):
        section(cut, "activity")
    lines = section(cut, "power")
    with pytest.raises(AcsentError, match="no Total row"):
        design_power.parse_power([line for line in lines if not line.startswith("Total")])
    with pytest.raises(AcsentError, match="power of no instance"):
        design_power.parse_instance_power(lines[:3])
    with pytest.raises(AcsentError, match="no count of annotated"):
        design_power.parse_activity([])
    with pytest.raises(AcsentError, match="no count of unannotated"):
        design_power.parse_activity(ACTIVITY[:2])


def test_bounds_just_inside_and_just_past():
    for bound in (design_power.CELL_PERCENT, design_power.DESIGN_PERCENT):
        assert design_power.judge(100.0 + bound - 0.01, 100.0, bound)[1]
        assert not design_power.judge(100.0 + bound + 0.01, 100.0, bound)[1]
        assert design_power.judge(100.0 - bound + 0.01, 100.0, bound)[1]
        assert not design_power.judge(100.0 - bound - 0.01, 100.0, bound)[1]
    assert design_power.judge(105.0, 100.0, 5.0)[0] == pytest.approx(5.0)


def made_check(kind, reported, simulated, tmp_path):
    path = tmp_path / "cell.v"
    path.write_text("module cell (A, Y);\n  input A;\n  output Y;\n  INVx1_ASAP7_75t_R u1 (.A(A), .Y(Y));\nendmodule\n")
    check = design_power.Check("lib", ["lib"], "tt", kind, "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R at 0.72 fF",
                               read_netlist(str(path)), 20.0, 0.72, 4000.0)
    check.sta = design_power.Power(0.0, 0.0, 0.0, reported)
    check.simulated = {"power": simulated, "timepoints": 1}
    return check


def test_each_kind_is_held_to_its_own_bound(tmp_path):
    assert design_power.failures([made_check("cell", 1.049, 1.0, tmp_path)]) == []
    assert "+5.10 %, bound 5 %" in design_power.failures([made_check("cell", 1.051, 1.0, tmp_path)])[0]
    assert design_power.failures([made_check("design", 1.099, 1.0, tmp_path)]) == []
    assert "-10.10 %, bound 10 %" in design_power.failures([made_check("design", 0.899, 1.0, tmp_path)])[0]
    unsimulated = made_check("cell", 1.0, 1.0, tmp_path)
    unsimulated.simulated = None
    assert "not simulated" in design_power.failures([unsimulated])[0]


def test_annotation_short_of_the_pins_fails(tmp_path):
    check = made_check("design", 1.0, 1.0, tmp_path)
    assert check.pins == 4
    assert design_power.annotation_problems(4, {"vcd": 4, "unannotated": 0}, check.pins) == []
    for annotated, origins in ((3, {"vcd": 3, "unannotated": 0}), (0, {"unannotated": 4}),
                               (4, {"vcd": 4, "unannotated": 1})):
        check.problems = design_power.annotation_problems(annotated, origins, check.pins)
        assert check.problems and design_power.failures([check])[0].startswith("FAIL lib INVx1_ASAP7_75t_R")


def test_smallest_and_largest_load_in_either_order():
    assert design_power.extreme_loads([0.72, 5.76, 46.08]) == [0.72, 46.08]
    assert design_power.extreme_loads([46.08, 5.76, 0.72]) == [0.72, 46.08]
    with pytest.raises(AcsentError, match="no load"):
        design_power.extreme_loads([])


def sta_check(cases, tmp_path, top="cell"):
    """The hand-made inverter library in OpenSTA with a VCD of two edges, its scope named top."""
    check = made_check("design", 1.0, 1.0, tmp_path)
    check.libraries = [os.path.join(cases, "power_inverter.lib")]
    check.vcd = str(tmp_path / "cell.vcd")
    check.period_ps = 500.0
    changes = {"A": [(100 * PICO, 1), (300 * PICO, 0)], "Y": [(110 * PICO, 0), (310 * PICO, 1)]}
    (tmp_path / "cell.vcd").write_text(vcd_text(top, ["A", "Y"], [("u1", {"A": "A", "Y": "Y"})], {"A": 0, "Y": 1},
                                                changes, 1000 * PICO))
    return check


def test_opensta_annotates_every_pin_only_with_the_scope_of_the_vcd(cases, tmp_path):
    check = sta_check(cases, tmp_path)
    sections = run_sta("power.tcl", design_power.power_environment(check))
    assert design_power.parse_activity(section(sections, "activity")) == (4, {"vcd": 4, "unannotated": 0})
    # two edges of the input in 1000 ps: 0.16 fJ of internal energy and 0.72 fF charged once, in 1 ns
    total = design_power.parse_power(section(sections, "power"))["Total"]
    assert total.internal == pytest.approx(0.16e-15 / 1e-9, rel=1e-5)
    assert total.switching == pytest.approx(0.72e-15 * 0.49 / 1e-9, rel=1e-5)
    wrong = sta_check(cases, tmp_path, top="bench")
    sections = run_sta("power.tcl", design_power.power_environment(wrong))
    annotated, origins = design_power.parse_activity(section(sections, "activity"))
    assert annotated == 0 and design_power.annotation_problems(annotated, origins, wrong.pins)


def test_stated_activity_against_a_hand_calculation(cases, tmp_path):
    check = sta_check(cases, tmp_path)
    check.kind, check.period_ps = "cell", 4000.0
    design_power.time_power(check)
    # 0.11 fJ as the output rises and 0.05 fJ as it falls at 20 ps, once each in 4 ns, and half the time in each state
    assert check.sta.internal == pytest.approx(0.16e-15 / 4e-9, rel=1e-5)
    assert check.sta.switching == pytest.approx(0.72e-15 * 0.49 / 4e-9, rel=1e-5)
    assert check.sta.leakage == pytest.approx(50e-12, rel=1e-5)


def test_a_library_without_power_groups_fails(cases, tmp_path):
    library = os.path.join(cases, "power_inverter.lib")
    design_power.require_power(["INVx1_ASAP7_75t_R"], [library], "TT")
    text = open(library).read()
    bare = tmp_path / "bare.lib"
    bare.write_text(re.sub(r"      internal_power \(\) \{.*?\n      \}\n", "", text, flags=re.S))
    with pytest.raises(AcsentError, match="no internal_power group on Y"):
        design_power.require_power(["INVx1_ASAP7_75t_R"], [str(bare)], "TT")
    quiet = tmp_path / "quiet.lib"
    quiet.write_text(re.sub(r"    leakage_power \(\) \{.*?\n    \}\n", "", text, flags=re.S)
                     .replace("    cell_leakage_power : 50;\n", ""))
    with pytest.raises(AcsentError, match="neither leakage_power nor cell_leakage_power"):
        design_power.require_power(["INVx1_ASAP7_75t_R"], [str(quiet)], "TT")
    with pytest.raises(AcsentError, match="not found"):
        design_power.require_power(["INVx1_ASAP7_75t_R"], [str(tmp_path / "absent.lib")], "TT")


def test_supply_charge_adds_back_the_drain():
    # a constant 2 uA into 1 pF with 1 Gohm across it, from the operating point of 0.5 uA
    time = np.linspace(0.0, 20e-9, 2001)
    farads, ohms = design_power.SUPPLY_FARADS, design_power.SUPPLY_OHMS
    settled, current = 0.5e-6 * ohms, 2e-6
    integrator = current * ohms + (settled - current * ohms) * np.exp(-time / (ohms * farads))
    assert design_power.supply_charge(time, integrator, (5e-9, 15e-9)) == pytest.approx(current * 10e-9, rel=1e-6)


class SupplySession:
    """A session whose nets sit at the levels a deck expects and whose supply integrator charges at a set current."""

    def __init__(self, current, late=None):
        self.current, self.late = current, late

    def load_osdi(self, path):
        pass

    def load_circuit(self, text):
        pass

    def remove_circuit(self):
        pass

    def transient(self, step, stop, probes):
        time = np.linspace(0.0, stop, 20001)
        waves = {"time": time, "v(q_supply)": self.current * time / design_power.SUPPLY_FARADS}
        waves["v(n_a)"] = np.interp(time, [0.0, 500 * PICO, 520 * PICO, 1.0], [0.0, 0.0, 0.7, 0.7])
        # y follows 10 ps later, or a set time later still
        delay = 10 * PICO + (self.late or 0.0)
        waves["v(n_y)"] = np.interp(time, [0.0, 500 * PICO + delay, 520 * PICO + delay, 1.0],
                                    [0.7, 0.7, 0.0, 0.0])
        return {name: waves[name] for name in ("time", *probes)}


def supply_deck():
    expected = [{"n_a": 0, "n_y": 1}, {"n_a": 1, "n_y": 0}]
    return design_power.PowerDeck("buffer", "* buffer\n.end", 0.7, 1000 * PICO, 1, {"a": "n_a", "y": "n_y"},
                                  expected, 1)


def test_supply_power_and_changes_of_a_run():
    # the window opens START after zero, so a sum of the integrator's ends in place of their difference shows
    result = design_power.run_deck(SupplySession(3e-6), supply_deck())
    assert START > 0 and result["power"] == pytest.approx(0.7 * 3e-6, rel=1e-3)
    assert result["seconds"] == pytest.approx(1000 * PICO)
    assert result["changes"]["a"][0] == 0 and result["changes"]["y"][0] == 1
    assert result["changes"]["a"][1][0][0] == pytest.approx(510 * PICO - START)
    assert result["changes"]["y"][1][0][0] == pytest.approx(520 * PICO - START)


def test_a_net_that_has_not_settled_fails():
    with pytest.raises(SimulationError, match="n_y not settled at 1005 ps, the end of vector 1"):
        design_power.run_deck(SupplySession(3e-6, late=600 * PICO), supply_deck())


def test_square_wave_deck(tmp_path):
    netlist = read_netlist(design_power.cell_netlist("INVx1_ASAP7_75t_R", str(tmp_path)))
    cells = design_power.cell_logic(instance.cell for instance in netlist.instances)
    deck = design_power.render_power_deck("inverter", netlist, cells, design_power.square_wave(netlist.inputs, 2),
                                          Corner(), Thresholds(), 20.0, 0.72, 2000 * PICO)
    assert deck.vectors == 4 and deck.window == pytest.approx((START, START + 8000 * PICO))
    assert [state["n_y"] for state in deck.expected] == [1, 0, 1, 0, 1]
    # the full ramp is 20 ps over the 80 % between the slew thresholds
    assert "+ 0.000000e+00 0 5.000000e-12 0 3.000000e-11 0.7 2.005000e-09 0.7" in deck.text
    assert "c_load_n_y n_y 0 0.72f" in deck.text and ".nodeset v(n_y)=0.7" in deck.text


def test_random_vectors_are_fixed_by_the_seed():
    first = design_power.random_vectors(["a", "b", "c"], 40, 1)
    assert first == design_power.random_vectors(["a", "b", "c"], 40, 1) and len(first) == 41
    assert first != design_power.random_vectors(["a", "b", "c"], 40, 2)
    assert {value for vector in first for value in vector.values()} == {0, 1}


def kit_inverter(tmp_path, extra=None):
    """The kit's INVx1_ASAP7_75t_R alone, with the load's C times VDD squared added to its VSS fall_power if asked."""
    path = next(path for path in liberty.shipped_libraries("R") if "INVBUF" in path)
    with gzip.open(path, "rt") as handle:
        text = handle.read()
    first = text.index("  cell (")
    start = text.index("  cell (INVx1_ASAP7_75t_R)")
    body = text[start:liberty.group_span(text, start)]
    if extra:
        group = body.index("related_pg_pin : VSS;", body.index("internal_power"))
        fall = body.index("fall_power", group)
        values = body.index("values", fall)
        end = body.index(");", values)
        loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', body[fall:]).group(1).split(",")]
        rows = re.findall(r'"([^"]+)"', body[values:end])
        rows = [", ".join(f"{float(value) + extra * load:g}" for value, load in zip(row.split(","), loads))
                for row in rows]
        body = body[:values] + "values (" + ", ".join(f'"{row}"' for row in rows) + body[end:]
    library = tmp_path / ("inverter_vss.lib" if extra else "inverter.lib")
    library.write_text(text[:first] + body + "\n}\n")
    return str(library)


def test_a_load_discharge_left_in_the_vss_group_is_caught(session, tmp_path):
    corner = Corner()
    outcomes = {}
    for extra in (None, corner.vdd ** 2):
        library = kit_inverter(tmp_path, extra)
        checks = design_power.cell_checks(library, [library], "R", corner, Thresholds(), str(tmp_path / "cell"))
        for check in checks:
            check.simulated = design_power.run_deck(session, check.deck)
            design_power.time_power(check)
        outcomes[extra] = [check.error() for check in checks]
    assert all(within for _, within in outcomes[None])
    assert not any(within for _, within in outcomes[corner.vdd ** 2])


def test_report_gives_the_parts_and_fails_a_miss(tmp_path):
    inside, past = made_check("cell", 1.04e-6, 1e-6, tmp_path), made_check("design", 1.2e-6, 1e-6, tmp_path)
    inside.sta = design_power.Power(0.3e-6, 0.74e-6, 1e-11, 1.04e-6)
    past.annotated, past.toggles = 4, 12
    text, passed = design_power.report([inside, past], "python -m acsent.design_power lib", 1.0)
    assert not passed and text.startswith("# Design power at TT")
    assert "| lib | INVx1_ASAP7_75t_R | 20 | 0.72 | 4000 | 0.3 | 0.74 | 1e-05 | 1.04 | 1 | +4.00 |" in text
    assert "| lib | INVx1_ASAP7_75t_R at 0.72 fF | 4 of 4 | 12 | 0 | 0 | 0 | 1.2 | 1 | +20.00 |" in text
    assert text.splitlines()[-1] == "FAIL lib INVx1_ASAP7_75t_R at 0.72 fF: OpenSTA 1.2 uW against ngspice 1 uW, " \
                                    "+20.00 %, bound 10 %"
    text, passed = design_power.report([inside], "python -m acsent.design_power lib", 1.0)
    assert passed and text.splitlines()[-1].startswith("PASS")
    text, passed = design_power.report([], "python -m acsent.design_power", 1.0, problems=["absent.lib: not found"])
    assert not passed and "FAIL absent.lib: not found" in text
