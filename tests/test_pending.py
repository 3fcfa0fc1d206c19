import pytest

from acsent.errors import AcsentError
from acsent.pending import accuracy_rows, main, read_rows


def test_rows_of_the_committed_list_have_their_form():
    with open("signoff/pending") as handle:
        rows = read_rows(handle.read())
    assert rows
    for key, reason in rows:
        name = key.split(":")[0]
        assert name in ("acsent", "acsent-own")
        assert reason.strip()
    assert accuracy_rows(rows) == []


@pytest.mark.parametrize("key", ["acsent:arcs:INVx1_ASAP7_75t_R/tt", "acsent:reference:tt",
                                 "acsent-own:unseen:R", "acsent-own:paths:chain"])
def test_accuracy_rows_are_found(key):
    assert accuracy_rows([(key, "reason")]) == [key]


def test_every_item_of_the_arcs_check_is_an_accuracy_row():
    assert accuracy_rows([("acsent:arcs:BUFx8_ASAP7_75t_R/tt/capacitance/A", "tool: reason")]) == [
        "acsent:arcs:BUFx8_ASAP7_75t_R/tt/capacitance/A"]
    assert accuracy_rows([("acsent:arcs:BUFx8_ASAP7_75t_R/tt/cell_rise/A", "reason")]) == [
        "acsent:arcs:BUFx8_ASAP7_75t_R/tt/cell_rise/A"]
    assert accuracy_rows([("acsent:arcs:BUFx8_ASAP7_75t_R/tt", "reason")]) == ["acsent:arcs:BUFx8_ASAP7_75t_R/tt"]


def test_other_rows_pass():
    assert accuracy_rows([("acsent:liberty:FAx1_ASAP7_75t_R/tt/present", "not built"),
                          ("acsent-own:vm:OAI22xp5_ASAP7_75t_SL/A1", "18 mV")]) == []


def test_garbled_row_fails():
    with pytest.raises(AcsentError, match="pending line 2"):
        read_rows("acsent:liberty:X/tt/present reason\nno-key-here\n")
    with pytest.raises(AcsentError):
        read_rows("acsent:liberty:X/tt/present\n")


def test_missing_list_fails(tmp_path):
    assert main(str(tmp_path / "absent")) == 1
    listed = tmp_path / "pending"
    listed.write_text("acsent:arcs:INVx1_ASAP7_75t_R/tt off by 6 %\n")
    assert main(str(listed)) == 1


def test_left_out_arcs_must_be_listed():
    from acsent.pending import left_out_key, unlisted
    key = left_out_key("OAI22xp5_ASAP7_75t_R", "A1", "Y")
    assert key == "acsent-own:left_out:OAI22xp5_ASAP7_75t_R/A1/Y"
    assert unlisted([key], [], {"OAI22xp5_ASAP7_75t_R"}) == ([key], [])
    assert unlisted([key], [(key, "cell_fall misses by 3.1 ps")], {"OAI22xp5_ASAP7_75t_R"}) == ([], [])
    # a row whose arc is written again must go
    assert unlisted([], [(key, "old")], {"OAI22xp5_ASAP7_75t_R"}) == ([], [key])
    # rows of cells not characterised in this run are left alone
    assert unlisted([], [(key, "old")], {"INVx1_ASAP7_75t_R"}) == ([], [])


def test_pending_rows_leave_out_only_arcs_that_switch_a_driving_output(capsys):
    from types import SimpleNamespace

    from acsent.cli import left_out_arcs
    from acsent.logic import derive_logic
    from acsent.netlist import read_cell, topology
    from acsent.pending import left_out_key, unlisted
    cell = "FAx1_ASAP7_75t_R"
    logic = derive_logic(topology(read_cell(cell)))
    arc = lambda pin, output, fails=False: SimpleNamespace(arc=SimpleNamespace(pin=pin, output=output),
                                                           worst_miss={"fails": fails, "table": "cell_rise",
                                                                       "error_ps": 2.5, "error_pct": 6.1,
                                                                       "slew": 20.0, "load": 2.88},
                                                           left_out="")
    arcs = [arc("A", "SN"), arc("A", "CON"), arc("B", "SN", fails=True), arc("CI", "SN")]
    rows = [(left_out_key(cell, "A", "SN"), "path 1 at +14.2 %"), (left_out_key(cell, "A", "CON"), "old")]
    left_out = left_out_arcs([SimpleNamespace(cell=cell, logic=logic, arcs=arcs)], rows)
    assert left_out == [left_out_key(cell, "A", "SN"), left_out_key(cell, "B", "SN")]
    assert [a.left_out for a in arcs] == ["path 1 at +14.2 %", "", "", ""]
    assert "left out as the pending list holds it: path 1 at +14.2 %" in capsys.readouterr().err
    # a row of an arc with no such state still stands against a written arc, and the failing arc needs its row
    assert unlisted(left_out, rows, {cell}) == ([left_out_key(cell, "B", "SN")], [left_out_key(cell, "A", "CON")])
