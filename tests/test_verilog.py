import os
import re
import subprocess

import numpy as np
import pytest

from acsent import liberty, verilog
from acsent.errors import AcsentError

SAMPLE = os.path.join(os.path.dirname(__file__), "..", "liberty", "acsent_R_tt.lib")

NAND2 = """`timescale 1ps/1ps

`celldefine
module NAND2xp5_ASAP7_75t_R (Y, A, B);
  output Y;
  input A, B;

  assign Y = ~A | ~B;

  // delays are cell_rise and cell_fall at the first index point (5 ps, 0.36 fF)
  specify
    (A => Y) = (11.5, 9.125);
    (B => Y) = (12.25, 10.5);
  endspecify
endmodule
`endcelldefine
"""

XNOR2 = """`timescale 1ps/1ps

`celldefine
module XNOR2xp5_ASAP7_75t_R (Y, A, B);
  output Y;
  input A, B;

  assign Y = (~A & ~B) | (A & B);

  // delays are cell_rise and cell_fall at the first index point (10 ps, 0.72 fF)
  specify
    if (~B) (A => Y) = (13.125, 11.875);
    if (B) (A => Y) = (17.5, 18.25);
    if (~A) (B => Y) = (13.5, 11.25);
    if (A) (B => Y) = (17.0, 19.0);
  endspecify
endmodule
`endcelldefine
"""


@pytest.fixture
def case(cases):
    return os.path.join(cases, "verilog_models.lib")


def test_case_values_all_differ(case):
    library = liberty.read_library(case)
    values = [v for cell in library.cells.values() for timing in cell.timing
              for _, _, table in timing.tables.values() for v in np.ravel(table)]
    assert len(values) == 48 and len(set(values)) == 48


def test_models_of_the_case(case, tmp_path):
    assert verilog.main([case, "--out", str(tmp_path)]) == 0
    assert (tmp_path / "NAND2xp5_ASAP7_75t_R.v").read_text() == NAND2
    assert (tmp_path / "XNOR2xp5_ASAP7_75t_R.v").read_text() == XNOR2


def test_delay_is_the_first_table_entry(case):
    library = liberty.read_library(case)
    cell = library.cells["XNOR2xp5_ASAP7_75t_R"]
    paths = verilog.cell_paths(library, cell, verilog.derived_logic(cell))
    when_b = next(p for p in paths if p.pin == "A" and p.side == {"B": 1})
    # A when B: cell_rise rows (17.5, 23.0) and (26.5, 31.75), cell_fall rows (18.25, 24.0) and (28.5, 33.0),
    # so the first slew and first load give 17.5 ps rising and 18.25 ps falling
    assert (when_b.rise, when_b.fall, when_b.point) == (17.5, 18.25, (10.0, 0.72))


def test_nanosecond_library_is_scaled(case, tmp_path):
    scaled = tmp_path / "ns.lib"
    with open(case) as handle:
        scaled.write_text(handle.read().replace('"1ps"', '"1ns"'))
    library = liberty.read_library(str(scaled))
    cell = library.cells["NAND2xp5_ASAP7_75t_R"]
    paths = verilog.cell_paths(library, cell, verilog.derived_logic(cell))
    assert (paths[0].rise, paths[0].fall) == (11500.0, 9125.0)


def test_function_unlike_the_netlist_fails(case, tmp_path):
    wrong = tmp_path / "wrong.lib"
    with open(case) as handle:
        wrong.write_text(handle.read().replace('"!A + !B"', '"!A * !B"'))
    with pytest.raises(AcsentError, match="function of Y differs from the netlist's at A=0 B=1"):
        verilog.library_models(str(wrong))


def test_garbled_and_missing_liberty_fail(cases, tmp_path):
    with pytest.raises(AcsentError, match="does not parse"):
        verilog.library_models(os.path.join(cases, "garbled.lib"))
    with pytest.raises(AcsentError, match="not found"):
        verilog.library_models(str(tmp_path / "absent.lib"))
    assert verilog.main([str(tmp_path / "absent.lib"), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_sample_library_default_groups_get_no_path():
    models = verilog.library_models(SAMPLE)
    # FAx1 is left out of the sample whole, so it has no model
    assert len(models) == 7 and "FAx1_ASAP7_75t_R" not in models
    majority = models["MAJIxp5_ASAP7_75t_R"]
    assert majority.count("if (") == 6 and majority.count("=>") == 6
    assert "(A => Y) = (" in models["INVx1_ASAP7_75t_R"] and "if (" not in models["INVx1_ASAP7_75t_R"]


def test_default_group_without_every_state_fails(case, tmp_path):
    partial = tmp_path / "partial.lib"
    with open(case) as handle:
        partial.write_text(handle.read().replace('        when : "(B)";\n', ""))
    with pytest.raises(AcsentError, match="XNOR2xp5_ASAP7_75t_R A->Y: a default group, but not a when group"):
        verilog.library_models(str(partial))


DFFHQN = """`timescale 1ps/1ps

`celldefine
module DFFHQNx1_ASAP7_75t_R (QN, CLK, D);
  output QN;
  input CLK, D;

  reg IQ, IQN;

  always @(posedge CLK) begin
    IQ <= ~D;
    IQN <= D;
  end

  assign QN = IQ;

  // delays are cell_rise and cell_fall at the first index point (10 ps, 0.72 fF)
  // limits are rise_constraint and fall_constraint at the first index point (5 ps, 5 ps), in each arc's first group
  specify
    (posedge CLK => (QN : D)) = (24.5, 22.25);
    $width(posedge CLK, 31.5);
    $width(negedge CLK, 27.25);
    $setuphold(posedge CLK, posedge D, 8.25, -2.5);
    $setuphold(posedge CLK, negedge D, 9.75, 3.5);
  endspecify
endmodule
`endcelldefine
"""


@pytest.fixture
def sequential(cases):
    return os.path.join(cases, "sequential_models.lib")


@pytest.fixture
def written(sequential, tmp_path):
    out = tmp_path / "models"
    assert verilog.main([sequential, "--out", str(out)]) == 0
    return out


def simulate(written, tmp_path, body):
    # each bench sets its inputs at 1 ps and not at 0, because an always @* block first runs on a change
    bench = tmp_path / "bench.v"
    bench.write_text(f"`timescale 1ps/1ps\nmodule bench;\n{body}\nendmodule\n")
    program = tmp_path / "bench.vvp"
    models = [str(model) for model in written.glob("*.v")]
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(program), str(bench), *models], check=True,
                   capture_output=True)
    return subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout.split()


def test_flip_flop_model(written):
    # min_pulse_width has a group when D and one when !D, and the first, when D, gives 31.5 and 27.25
    assert (written / "DFFHQNx1_ASAP7_75t_R.v").read_text() == DFFHQN


def test_sequential_models_compile(written):
    files = sorted(map(str, written.glob("*.v")))
    assert len(files) == 3
    subprocess.run(["iverilog", "-g2012", "-o", os.devnull, *files], check=True, capture_output=True)
    subprocess.run(["yosys", "-q", "-p", f"read_verilog {' '.join(files)}"], check=True, capture_output=True)


def test_flip_flop_captures_on_the_rising_edge(written, tmp_path):
    # D is captured inverted at each rising edge, and held while D moves and at the falling edge
    levels = simulate(written, tmp_path, """
  reg CLK, D;
  wire QN;
  DFFHQNx1_ASAP7_75t_R dut (.QN(QN), .CLK(CLK), .D(D));
  initial begin
    #1 CLK = 0; D = 1;
    #100 $display("%b", QN); CLK = 1;
    #100 $display("%b", QN); D = 0;
    #100 $display("%b", QN); CLK = 0;
    #100 $display("%b", QN); CLK = 1;
    #100 $display("%b", QN);
  end""")
    assert levels == ["x", "0", "0", "0", "1"]


def test_latch_is_transparent_while_enabled(written, tmp_path):
    levels = simulate(written, tmp_path, """
  reg CLK, D;
  wire Q;
  DHLx1_ASAP7_75t_R dut (.Q(Q), .CLK(CLK), .D(D));
  initial begin
    #1 CLK = 1; D = 1;
    #100 $display("%b", Q); D = 0;
    #100 $display("%b", Q); CLK = 0;
    #100 $display("%b", Q); D = 1;
    #100 $display("%b", Q); CLK = 1;
    #100 $display("%b", Q);
  end""")
    assert levels == ["1", "0", "0", "0", "1"]


def test_release_of_clear_leaves_preset(written, tmp_path):
    # both active give QN 0 (clear_preset_var1 L); releasing SETN leaves the preset, and an edge while the clear is
    # active stores nothing
    levels = simulate(written, tmp_path, """
  reg CLK, D, RESETN, SETN;
  wire QN;
  DFFASRHQNx1_ASAP7_75t_R dut (.QN(QN), .CLK(CLK), .D(D), .RESETN(RESETN), .SETN(SETN));
  initial begin
    #1 CLK = 0; D = 1; RESETN = 0; SETN = 0;
    #100 $display("%b", QN); SETN = 1;
    #100 $display("%b", QN); RESETN = 1;
    #100 $display("%b", QN); CLK = 1;
    #100 $display("%b", QN); CLK = 0; D = 0; SETN = 0;
    #100 $display("%b", QN); CLK = 1;
    #100 $display("%b", QN);
  end""")
    assert levels == ["0", "1", "1", "0", "0", "0"]


@pytest.mark.parametrize("old, new, message", [
    ('next_state : "!D"', 'next_state : "!E"',
     "DFFHQNx1_ASAP7_75t_R: next_state '!E' names E, which is not an input pin"),
    ('clocked_on : "CLK";', "", "DFFHQNx1_ASAP7_75t_R: the ff group has no clocked_on"),
    ('next_state : "!D"', 'next_state : "D"',
     "DFFHQNx1_ASAP7_75t_R: Liberty next_state 'D' through the function of QN differs from the netlist's at D=0"),
    ('enable : "CLK"', 'enable : "!CLK"', "DHLx1_ASAP7_75t_R: Liberty enable '!CLK' differs from the netlist's 'CLK'"),
    ('clear : "!SETN";\n      preset : "!RESETN";', 'clear : "!RESETN";\n      preset : "!SETN";',
     "DFFASRHQNx1_ASAP7_75t_R: Liberty clear and preset differ from the netlist's at CLK=0 D=0 RESETN=0 SETN=1"),
])
def test_garbled_or_unlike_group_fails(sequential, tmp_path, old, new, message):
    changed = tmp_path / "changed.lib"
    with open(sequential) as handle:
        content = handle.read()
    # the first cell holding old is the one named
    changed.write_text(content.replace(old, new, 1))
    with pytest.raises(AcsentError, match=re.escape(message)):
        verilog.library_models(str(changed))
