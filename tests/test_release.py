import hashlib
import json
import shutil

import pytest

from acsent.errors import AcsentError
from acsent.grid import TABLES
from acsent.linear import DELAYS, load_range
from acsent.release import assemble, read_cell_json, verify
from test_liberty import made_up_leakage

SAMPLE = "liberty/acsent_R_tt.lib"
CELLS = ["AOI211xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R",
         "NAND2xp5_ASAP7_75t_R", "OAI22xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"]


# cells the sample leaves out whole, with the reason their JSON gives
LEFT_OUT = {"FAx1_ASAP7_75t_R": ["CI->SN (!A * B) cell_fall moves by 542.7 ps on 139.1 ps"]}


def row(slew):
    return {"slew_ps": slew, "d0_ps": 8.0, "zeta_ps_per_ff": 3.5, "zeta_stderr_ps_per_ff": 0.01,
            "max_residual_ps": 0.2, "max_residual_load_ff": 0.72}


def range_row(slew):
    return {"slew_ps": slew, **load_range([0.72, 1.44], [10.0, 12.5]), "grid_ps": [10.0, 12.5], "check_ps": []}


def cell_json(cell, left_out=()):
    return {"cell": cell, "corner": "tt", "functions": {"Y": "!A"}, "area": 0.044,
            "stages": [{"nets": ["Y"], "outputs": ["Y"], "gates": ["A"], "pull_down": ["M0"], "pull_up": ["M1"]}],
            "capacitance": {"A": {"rise": 0.5, "fall": 0.45}},
            "leakage": [{"when": "(!A * Y)", "side": {"A": 0}, "current_a": 5e-11, "power_w": 3.5e-11},
                        {"when": "(A * !Y)", "side": {"A": 1}, "current_a": 5.4e-11, "power_w": 3.78e-11}],
            "liberty": {"written": not left_out, "left_out": list(left_out)},
            "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate", "index_1": [5.0, 10.0],
                      "index_2": [0.72, 1.44], "worst_interpolation_miss": {"fails": False},
                      "grid_at_axis_limit": False, "kit_grid_only": False, "written": True, "from_output": False,
                      "states": [{"when": "", "sense": "negative_unate", "side": {},
                                  "whole_row_line": {name: [row(5.0), row(10.0)] for name in TABLES},
                                  "load_range": {name: [range_row(5.0), range_row(10.0)] for name in DELAYS}}]}]}


def vm_record(cell):
    return {"cell": cell, "command": "python -m acsent.switching --check", "bound_mv": 15.0, "devices": {"flavour": "R"},
            "arc_states": [{"arc": "A->Y", "when": "always", "net": "Y", "predicted_mv": 350.0,
                            "measured_mv": 352.0, "error_mv": -2.0}]}


@pytest.fixture
def pack(tmp_path):
    folder, findings, switching = tmp_path / "release", tmp_path / "findings", tmp_path / "vm"
    for path in (folder / "json", findings, switching):
        path.mkdir(parents=True)
    for cell in CELLS:
        (folder / "json" / f"{cell}.json").write_text(json.dumps(cell_json(cell, LEFT_OUT.get(cell, ()))))
        (findings / f"{cell}.txt").write_text(f"# {cell}\nno findings\n")
        (switching / f"{cell}.json").write_text(json.dumps(vm_record(cell)))
    pending = tmp_path / "pending"
    pending.write_text("acsent:liberty:FAx1_ASAP7_75t_L/tt/present not characterised\n")
    return folder, str(pending), str(findings), str(switching)


def build(pack, libraries=(SAMPLE,)):
    folder, pending, findings, switching = pack
    return assemble(list(libraries), str(folder), pending, "acsent release", "abc1234", findings, switching)


def test_manifest_holds_hashes_and_the_pending_count(pack):
    folder, pending, _, _ = pack
    manifest = build(pack)
    assert manifest["cells"] == [cell for cell in CELLS if cell not in LEFT_OUT] + sorted(LEFT_OUT)
    assert manifest["left_out"] == sorted(LEFT_OUT)
    assert (folder / "findings" / "FAx1_ASAP7_75t_R.txt").read_text().endswith(
        "not in the Liberty: CI->SN (!A * B) cell_fall moves by 542.7 ps on 139.1 ps\n")
    assert manifest["pending_rows"] == 1 and manifest["status"].startswith("not signed off")
    expected = hashlib.sha256(b"# INVx1_ASAP7_75t_R\nno findings\n").hexdigest()
    assert manifest["files"]["findings/INVx1_ASAP7_75t_R.txt"] == expected
    assert "lib/acsent_R_tt.lib" in manifest["files"]
    assert json.loads((folder / "manifest.json").read_text())["commit"] == "abc1234"
    data = read_cell_json(str(folder / "json" / "INVx1_ASAP7_75t_R.json"))
    assert data["switching_voltage"]["arc_states"][0]["error_mv"] == -2.0
    assert verify(str(folder)) == len(manifest["files"])
    with open(pending, "w") as handle:
        handle.write("")
    assert build(pack)["pending_rows"] == 0


def test_missing_parts_fail(pack, tmp_path):
    folder = pack[0]
    (folder / "json" / "AOI211xp5_ASAP7_75t_R.json").unlink()
    with pytest.raises(AcsentError, match="the release lacks json/AOI211xp5_ASAP7_75t_R.json"):
        build(pack)
    with pytest.raises(AcsentError, match="Liberty not found"):
        build(pack, [str(tmp_path / "absent.lib")])
    shutil.copyfile("tests/cases/garbled.lib", tmp_path / "garbled.lib")
    with pytest.raises(AcsentError, match="does not parse"):
        build(pack, [str(tmp_path / "garbled.lib")])


def test_garbled_or_truncated_cell_json_fails(pack):
    folder = pack[0]
    path = folder / "json" / "INVx1_ASAP7_75t_R.json"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(AcsentError, match="INVx1_ASAP7_75t_R.json: not readable JSON"):
        build(pack)
    broken = cell_json("INVx1_ASAP7_75t_R")
    broken["arcs"][0]["states"][0]["whole_row_line"]["cell_rise"][0]["zeta_ps_per_ff"] = "fast"
    path.write_text(json.dumps(broken))
    with pytest.raises(AcsentError, match="schema at arcs/0/states/0/whole_row_line/cell_rise/0/zeta_ps_per_ff"):
        build(pack)
    del broken["capacitance"]
    path.write_text(json.dumps(broken))
    with pytest.raises(AcsentError, match="'capacitance' is a required property"):
        build(pack)


def test_a_row_without_its_range_or_with_a_garbled_one_fails_the_schema():
    from acsent.release import check_cell_json
    check_cell_json(cell_json("INVx1_ASAP7_75t_R"), "made-up INVx1")
    broken = cell_json("INVx1_ASAP7_75t_R")
    del broken["arcs"][0]["states"][0]["load_range"]["cell_fall"][1]["low_ff"]
    with pytest.raises(AcsentError, match="schema at arcs/0/states/0/load_range/cell_fall/1: 'low_ff' is a required"):
        check_cell_json(broken, "made-up INVx1")
    broken = cell_json("INVx1_ASAP7_75t_R")
    broken["arcs"][0]["states"][0]["load_range"]["cell_rise"][0]["high_ff"] = "largest"
    with pytest.raises(AcsentError, match="schema at arcs/0/states/0/load_range/cell_rise/0/high_ff"):
        check_cell_json(broken, "made-up INVx1")
    broken = cell_json("INVx1_ASAP7_75t_R")
    del broken["arcs"][0]["states"][0]["load_range"]
    with pytest.raises(AcsentError, match="'load_range' is a required property"):
        check_cell_json(broken, "made-up INVx1")
    broken = cell_json("INVx1_ASAP7_75t_R")
    broken["arcs"][0]["states"][0]["load_range"]["cell_rise"][0]["check_ps"] = [[2.0]]
    with pytest.raises(AcsentError, match="load_range/cell_rise/0/check_ps/0"):
        check_cell_json(broken, "made-up INVx1")


def test_findings_of_a_cell_not_characterised_fail(pack):
    folder = pack[0]
    (folder / "findings").mkdir()
    (folder / "findings" / "FAx1_ASAP7_75t_L.txt").write_text("# FAx1_ASAP7_75t_L\n")
    with pytest.raises(AcsentError, match="findings/FAx1_ASAP7_75t_L.txt belong to no cell of the libraries"):
        build(pack)


def test_the_json_must_agree_with_the_libraries_on_presence(pack):
    folder = pack[0]
    (folder / "json" / "FAx1_ASAP7_75t_R.json").write_text(json.dumps(cell_json("FAx1_ASAP7_75t_R")))
    with pytest.raises(AcsentError, match="json/FAx1_ASAP7_75t_R.json belong to no cell of the libraries"):
        build(pack)
    (folder / "json" / "FAx1_ASAP7_75t_R.json").write_text(json.dumps(cell_json("FAx1_ASAP7_75t_R", ["moved"])))
    (folder / "json" / "INVx1_ASAP7_75t_R.json").write_text(json.dumps(cell_json("INVx1_ASAP7_75t_R", ["moved"])))
    with pytest.raises(AcsentError, match="INVx1_ASAP7_75t_R.json: the JSON says the cell is not in the Liberty, "
                                          "and the libraries hold it"):
        build(pack)


def test_a_changed_liberty_no_longer_matches_its_manifest(pack):
    folder = pack[0]
    build(pack)
    library = folder / "lib" / "acsent_R_tt.lib"
    library.write_text(library.read_text().replace("0.", "1.", 1))
    with pytest.raises(AcsentError, match="lib/acsent_R_tt.lib no longer matches its hash in the manifest"):
        verify(str(folder))
    (folder / "lib" / "extra.lib").write_text("")
    with pytest.raises(AcsentError, match="extra.lib is not in the manifest"):
        verify(str(folder))
    (folder / "manifest.json").write_text("{")
    with pytest.raises(AcsentError, match="no manifest of file hashes"):
        verify(str(folder))


def test_the_written_json_follows_the_schema(made_up_models):
    """cell_json of a NAND2xp5 model with made-up figures at every grid point, against the schema."""
    import jsonschema
    from acsent.characterise import CellModel, cell_json as written_json, input_capacitance
    from acsent.release import cell_schema
    from acsent.simulate import Corner
    logic, models = made_up_models("NAND2xp5_ASAP7_75t_R")
    cell = CellModel("NAND2xp5_ASAP7_75t_R", logic, models, 0.0875, input_capacitance(logic, models),
                     leakage=made_up_leakage(logic))
    data = json.loads(json.dumps(written_json(cell, Corner())))
    jsonschema.validate(data, cell_schema())
    assert data["arcs"][0]["states"][0]["whole_row_line"]["cell_rise"][0]["zeta_ps_per_ff"] == pytest.approx(4.0)
    assert len(data["leakage"]) == 4 and data["arcs"][0]["states"][0]["energy_fj"]["rise_power"][0][0] == \
        pytest.approx(0.2 + 5 / 1000 + 0.72 / 100)
    assert "deck_keys" not in json.dumps(data)
    del data["arcs"][0]["states"][0]["whole_row_line"]["fall_transition"]
    with pytest.raises(jsonschema.ValidationError):
        jsonschema.validate(data, cell_schema())


def test_the_json_of_a_cell_with_an_output_port_follows_the_schema(made_up_models):
    """FAx1 with made-up figures: the CON to SN states keep the tables of their one edge, the SN arcs their delay
    change per fF on CON, and the port check its figures; a port state without its edge's table is refused."""
    import jsonschema
    from acsent.characterise import (CellModel, cell_json as written_json, input_capacitance, other_output_effect,
                                     range_change)
    from acsent.release import cell_schema
    from acsent.simulate import Corner
    logic, models = made_up_models("FAx1_ASAP7_75t_R")
    for model in models:
        arc = model.arc
        for index in range(len(arc.states)):
            if not arc.from_output:
                model.other_loads[index] = [{"output": "CON" if arc.output == "SN" else "SN", "slew_ps": 10.0,
                                             "load_ff": 1.44, "delay_ps": {"cell_rise": 30.0, "cell_fall": 28.0},
                                             "range_ff": [0.72, 2.88],
                                             **range_change({"cell_rise": 23.2, "cell_fall": 19.6},
                                                            {"cell_rise": 43.7, "cell_fall": 44.7}, 0.72, 2.88)}]
        if arc.from_output:
            model.port_check = {"when": arc.states[0].when, "pin": "A", "slew_ps": 10.0, "load_ff": 1.44, "edge": "fall",
                                "port_transition_ps": 60.0, "run_delay_ps": 40.0, "table_delay_ps": 39.0,
                                "error_pct": -2.5}
    cell = CellModel("FAx1_ASAP7_75t_R", logic, models, 0.2, input_capacitance(logic, models),
                     other_output_effect(models), leakage=made_up_leakage(logic))
    data = json.loads(json.dumps(written_json(cell, Corner())))
    jsonschema.validate(data, cell_schema())
    assert not data["liberty"]["written"] and "as the load on SN moves" in data["liberty"]["left_out"][0]
    port = next(a for a in data["arcs"] if a["from_output"])
    assert (port["pin"], port["output"], len(port["states"])) == ("CON", "SN", 6)
    falling = next(s for s in port["states"] if s["when"] == "(!A * !B * CI)")
    assert falling["timing_type"] == "combinational_fall" and set(falling["tables"]) == {"cell_fall", "fall_transition"}
    assert port["primary_input_check"]["error_pct"] == -2.5
    sn = next(a for a in data["arcs"] if (a["pin"], a["output"]) == ("A", "SN"))
    assert sn["states"][1]["other_output_loads"][0]["output"] == "CON"
    del falling["whole_row_line"]["cell_fall"]
    with pytest.raises(jsonschema.ValidationError):
        jsonschema.validate(data, cell_schema())


def test_a_garbled_switching_voltage_record_fails(pack):
    switching = pack[3]
    with open(f"{switching}/INVx1_ASAP7_75t_R.json", "w") as handle:
        handle.write('{"cell": "INVx1_ASAP7_75t_R", "devic')
    with pytest.raises(AcsentError, match="INVx1_ASAP7_75t_R.json: no switching-voltage record of INVx1_ASAP7_75t_R"):
        build(pack)
    with open(f"{switching}/INVx1_ASAP7_75t_R.json", "w") as handle:
        handle.write(json.dumps({**vm_record("NAND2xp5_ASAP7_75t_R")}))
    with pytest.raises(AcsentError, match="it holds NAND2xp5_ASAP7_75t_R"):
        build(pack)
