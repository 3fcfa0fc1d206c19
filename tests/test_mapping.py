import json
import os

import pytest

from acsent import liberty, mapping, verilog
from acsent.errors import AcsentError
from acsent.liberty import group_span

SAMPLE = os.path.join(os.path.dirname(__file__), "..", "liberty", "acsent_R_tt.lib")
ADDER = (("adder4", "adder4.v"),)

RTL = """module pick (a, b, c, y);
  input a, b, c;
  output y;
  assign y = (a ~^ b) & c;
endmodule
"""

NETLIST = """module pick (a, b, c, y);
  input a, b, c;
  output y;
  wire same, low;
  XNOR2xp5_ASAP7_75t_R u1 (.A(a), .B(b), .Y(same));
  NAND2xp5_ASAP7_75t_R u2 (.A(same), .B(c), .Y(low));
  INVx1_ASAP7_75t_R u3 (.A(low), .Y(y));
endmodule
"""


def without_cell(text, cell):
    start = text.index(f"  cell ({cell})")
    return text[:start] + text[group_span(text, start) + 1:]


def sample_text():
    with open(SAMPLE) as handle:
        return handle.read()


def test_sample_library_maps_and_proves(tmp_path):
    outcomes = mapping.map_library(SAMPLE, str(tmp_path / "R"))
    assert [(o.design, o.proof, o.problems) for o in outcomes] == [("adder4", "equal", []), ("control", "equal", [])]
    assert not any(kind.startswith("$") for o in outcomes for kind in o.cells)


def test_library_without_nand2_fails_with_its_name(tmp_path):
    library = tmp_path / "acsent_R_tt.lib"
    library.write_text(without_cell(sample_text(), "NAND2xp5_ASAP7_75t_R"))
    outcome, = mapping.map_library(str(library), str(tmp_path / "R"), ADDER)
    assert outcome.proof == "not run" and not outcome.passed
    assert outcome.problems == [f"{library} holds no two-input NAND, without which ABC cannot map onto the "
                                f"library (doc/design_review.rst, DR2 and CF3)"]


def test_library_without_a_buffer_fails_before_abc(tmp_path):
    """INVx1, NAND2xp5 and XNOR2xp5 alone stop ABC's &nf with status B, which names nothing."""
    library = tmp_path / "acsent_R_tt.lib"
    text = sample_text()
    for cell in ("AOI211xp5", "OAI22xp5", "MAJIxp5", "FAx1", "BUFx8"):
        if f"  cell ({cell}_ASAP7_75t_R)" in text:
            text = without_cell(text, f"{cell}_ASAP7_75t_R")
    library.write_text(text)
    outcome, = mapping.map_library(str(library), str(tmp_path / "R"), ADDER)
    assert outcome.proof == "not run" and not outcome.passed
    assert outcome.problems == [f"{library} holds no buffer, without which ABC cannot map onto the library "
                                f"(doc/design_review.rst, DR2 and CF3)"]


def test_rewritten_library_does_not_map_onto_the_removed_cell(tmp_path):
    library = tmp_path / "lib" / "acsent_R_tt.lib"
    library.parent.mkdir()
    library.write_text(sample_text())
    first, = mapping.map_library(str(library), str(tmp_path / "R"), ADDER)
    assert first.passed and "MAJIxp5_ASAP7_75t_R" in first.cells

    # same path and same time, which is all that Yosys keys its cached library on
    stamp = os.stat(library)
    library.write_text(without_cell(sample_text(), "MAJIxp5_ASAP7_75t_R"))
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    second, = mapping.map_library(str(library), str(tmp_path / "R"), ADDER)
    assert second.passed and "MAJIxp5_ASAP7_75t_R" not in second.cells


def test_swapped_gate_fails_the_proof(tmp_path):
    models = verilog.save(verilog.library_models(SAMPLE), str(tmp_path / "verilog"))
    rtl, good, bad = tmp_path / "pick.v", tmp_path / "good.v", tmp_path / "bad.v"
    rtl.write_text(RTL)
    good.write_text(NETLIST)
    bad.write_text(NETLIST.replace("XNOR2xp5_ASAP7_75t_R u1", "NAND2xp5_ASAP7_75t_R u1"))
    for netlist, expected in ((good, "equal"), (bad, "not equal")):
        folder = tmp_path / netlist.stem
        folder.mkdir()
        assert mapping.prove(str(rtl), "pick", str(netlist), models, str(folder)) == expected


def test_unmapped_and_constant_cells_fail(tmp_path):
    library = liberty.read_library(SAMPLE)
    netlist = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]},
                  "z": {"direction": "output", "bits": [2]}},
        "cells": {"u1": {"type": "$_AND_", "connections": {"A": [2], "B": [2], "Y": [4]}},
                  "u2": {"type": "NAND2xp5_ASAP7_75t_R", "connections": {"A": [2], "B": ["1"], "Y": [3]}}}}}}
    path = tmp_path / "top.json"
    path.write_text(json.dumps(netlist))
    counts, problems = mapping.used_cells(str(path), "top", library)
    assert counts == {"$_AND_": 1, "NAND2xp5_ASAP7_75t_R": 1}
    assert problems == ["u1 is $_AND_, which is not a cell of the library",
                        "output z[0] is wired straight to input a with no cell between",
                        "u2.B is tied to the constant 1, and the library has no tie cell"]


@pytest.mark.parametrize("returncode, console, log", [
    (0, [], "no result line"),
    (0, ["Warning: something"], mapping.SUCCESS),
    (1, ["ERROR: crashed"], ""),
    (0, [], f"{mapping.SUCCESS}\n{mapping.SUCCESS}"),
])
def test_undecided_or_unread_proof_fails(returncode, console, log):
    with pytest.raises(AcsentError, match="did not finish"):
        mapping.proof_result(returncode, console, log)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AcsentError, match="yosys not found"):
        mapping.run_yosys("", str(tmp_path), "map")


def test_missing_library_fails_the_command(tmp_path, capsys):
    assert mapping.main([str(tmp_path / "acsent_R_tt.lib"), "--build", str(tmp_path)]) == 1
    report = capsys.readouterr().out
    assert report.splitlines()[0].startswith(f"# Yosys mapping, made by `python -m acsent.mapping "
                                             f"{tmp_path}/acsent_R_tt.lib --build {tmp_path}` at commit ")
    assert f"FAIL {tmp_path}/acsent_R_tt.lib adder4: {tmp_path}/acsent_R_tt.lib: Liberty not found" in report


def test_swapped_cell_patch_fails_the_proof(tmp_path):
    """tests/faults/swapped_mapped_cell.patch on a copy: both mapped designs of the sample fail their proof."""
    import shutil
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for folder in ("acsent", "yosys"):
        shutil.copytree(os.path.join(root, folder), tmp_path / folder)
    (tmp_path / "liberty").mkdir()
    shutil.copyfile(SAMPLE, tmp_path / "liberty" / "acsent_R_tt.lib")
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(root, "tests", "faults", "swapped_mapped_cell.patch")],
                   cwd=tmp_path, check=True)
    run = subprocess.run([sys.executable, "-m", "acsent.mapping", "liberty/acsent_R_tt.lib", "--build", "build"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=600,
                         env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert run.returncode == 1
    assert "FAIL liberty/acsent_R_tt.lib adder4: the mapped netlist is not equal to its RTL" in run.stdout
