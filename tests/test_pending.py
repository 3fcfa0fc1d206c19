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


def test_cells_left_out_must_be_listed():
    from acsent.pending import present_key, unlisted
    key = present_key("FAx1_ASAP7_75t_R")
    assert key == "acsent:liberty:FAx1_ASAP7_75t_R/tt/present"
    assert unlisted(["FAx1_ASAP7_75t_R"], [], []) == ([key], [])
    assert unlisted(["FAx1_ASAP7_75t_R"], [], [(key, "moved by the load on CON")]) == ([], [])
    # a row of a cell that was written must go
    assert unlisted([], ["FAx1_ASAP7_75t_R"], [(key, "old")]) == ([], [key])
    # rows of cells not characterised in this run, or of another corner, are left alone
    assert unlisted([], ["INVx1_ASAP7_75t_R"], [(key, "old")]) == ([], [])
    assert unlisted(["FAx1_ASAP7_75t_R"], [], [(key, "old")], "ss") == ([present_key("FAx1_ASAP7_75t_R", "ss")], [])


def test_listed_line_rows_must_stand_on_the_list_and_go_when_the_range_grows():
    from acsent.pending import line_key, unlisted_lines
    key = line_key("INVx1_ASAP7_75t_R", "A", "Y", {}, "cell_rise", 320.0)
    assert key == "acsent-own:line:INVx1_ASAP7_75t_R/A->Y/always/rise/320ps"
    cells = {"INVx1_ASAP7_75t_R"}
    assert unlisted_lines({key: "2 grid loads"}, cells, []) == ([key], [])
    assert unlisted_lines({key: "2 grid loads"}, cells, [(key, "2 grid loads")]) == ([], [])
    assert unlisted_lines({}, cells, [(key, "old")]) == ([], [key])
    # rows of cells not run here, and rows of another check, are left alone
    assert unlisted_lines({}, {"NAND2xp5_ASAP7_75t_R"}, [(key, "old")]) == ([], [])
    assert unlisted_lines({}, cells, [("acsent-own:line:load_range", "not built")]) == ([], [])
