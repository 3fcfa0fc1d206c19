import os

import pytest

from acsent import newcell
from acsent.cli import main
from acsent.errors import AcsentError
from acsent.simulate import Corner

CASES = os.path.join(os.path.dirname(__file__), "cases")
INV = os.path.join(CASES, "INVn2p3_ASAP7_75t_R.sp")
NAND = os.path.join(CASES, "nand2_n3p3.sp")
COPY = os.path.join(CASES, "BUFx8copy_ASAP7_75t_R.sp")
LEF = os.path.join(CASES, "new_cells.lef")


def models():
    return newcell.model_names(Corner().models)


@pytest.mark.parametrize("argv, message", [
    (["--netlist", NAND, "--flavour", "R", "INVn2p3_ASAP7_75t_R"], "INVn2p3_ASAP7_75t_R: in none of"),
    (["--netlist", os.path.join(CASES, "new_missing_child.sp")],
     "new_missing_child.sp: instance x_PM_INVmissing_ASAP7_75t_R%Y of INVmissing_ASAP7_75t_R names subcircuit "
     "PM_INVmissing_ASAP7_75t_R%Y, which the file does not hold"),
    (["--netlist", os.path.join(CASES, "new_unknown_model.sp")],
     "new_unknown_model.sp: transistor M0 of INVunknown_ASAP7_75t_R uses device model nmos_fast, which the kit's "
     "models do not define"),
    (["--netlist", LEF], "new_cells.lef: not a SPICE netlist: it holds no .subckt"),
    (["--netlist", os.path.join(CASES, "absent.sp")], "absent.sp: netlist not found"),
    (["--netlist", NAND], "nand2_n3p3: the name does not follow the kit's pattern"),
    (["--netlist", INV, "--flavour", "L"], "the name gives flavour R, but --flavour is L"),
])
def test_bad_input_fails_with_its_message_and_writes_nothing(tmp_path, capsys, argv, message):
    build = tmp_path / "build"
    assert main(["lib", "--build", str(build), "--workers", "1", "--area", "0.05", *argv]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not (build / "lib").exists() and not (build / "cache").exists() and not (build / "new").exists()


def test_a_cell_without_area_or_in_no_lef_fails_with_its_name(tmp_path, capsys):
    assert main(["lib", "--build", str(tmp_path), "--netlist", INV]) == 1
    assert "INVn2p3_ASAP7_75t_R: no area: give --lef FILE or --area" in capsys.readouterr().err
    other = tmp_path / "other.lef"
    other.write_text(open(LEF).read().replace("INVn2p3_ASAP7_75t_R", "INVother_ASAP7_75t_R"))
    with pytest.raises(AcsentError, match=f"INVn2p3_ASAP7_75t_R: not in {other}"):
        newcell.new_cells([INV], [], None, lef=str(other))
    with pytest.raises(AcsentError, match="not positive"):
        newcell.new_cells([INV], [], None, area=0.0)
    # the LEF's own figure: 0.162 by 0.27 um
    assert newcell.new_cells([INV], [], None, lef=LEF)[0].area == pytest.approx(0.04374)


def test_the_files_name_their_cells_and_a_cell_in_two_files_fails():
    found = newcell.new_cells([INV, NAND, COPY], [], "R", need_area=False)
    assert [(c.name, c.flavour) for c in found] == [("INVn2p3_ASAP7_75t_R", "R"), ("nand2_n3p3", "R"),
                                                    ("BUFx8copy_ASAP7_75t_R", "R")]
    with pytest.raises(AcsentError, match="nand2_n3p3: in .* and .*; name one file"):
        newcell.new_cells([NAND, NAND], [], "R", need_area=False)
    # the parasitic subcircuits are read with the cell, and are not cells of their own
    assert newcell.top_cells(COPY) == ["BUFx8copy_ASAP7_75t_R"]
    assert len(newcell.read_cell_file("BUFx8copy_ASAP7_75t_R", COPY, models()).children) == 3


def test_the_nearer_drive_wins_and_a_tie_goes_to_the_larger_in_either_order():
    small, large, far = ("SMALL", (2, 2)), ("LARGE", (3, 3)), ("FAR", (9, 9))
    for order in ([small, large, far], [far, large, small]):
        assert newcell.nearest_drive((3, 2), order) == large
        assert newcell.nearest_drive((2, 2), order) == small
    # equal drives at equal distance go to the first name
    assert newcell.nearest_drive((3, 3), [("B", (3, 3)), ("A", (3, 3))])[0] == "A"
    with pytest.raises(AcsentError, match="no shipped cell"):
        newcell.nearest_drive((3, 3), [])


def test_a_cell_with_no_output_stage_fails():
    with pytest.raises(AcsentError, match="CELL: no stage drives an output"):
        newcell.output_drive(newcell.StagesOnly("CELL", ["Y"], []))


def test_a_new_inverter_takes_the_grid_of_the_nearest_drive():
    from acsent.logic import derive_logic
    from acsent.netlist import topology
    logic = derive_logic(topology(newcell.read_cell_file("INVn2p3_ASAP7_75t_R", INV, models())))
    # 3 pull-up and 2 pull-down fins: INVxp67 (2, 2) and INVx1 and AND3x1 (3, 3) lie one fin away, and the
    # larger drive wins, then the first name
    assert newcell.output_drive(logic) == (3, 2)
    slews, loads, chosen = newcell.grid_from_drive(logic, "R")
    assert chosen["cell"] == "AND3x1_ASAP7_75t_R" and "3 pull-up and 2 pull-down fins" in chosen["reason"]
    assert len(slews) == 7 and len(loads) == 7


def test_the_renamed_copy_gives_the_kit_cells_figures(session):
    """The key covers the deck text, which holds the cell's name, so the copy's keys differ; its figures do not."""
    from acsent.characterise import Characteriser, state_deck
    from acsent.measure import Thresholds
    from acsent.simulate import ArcBench
    kit = state_deck("BUFx8_ASAP7_75t_R", "A", "Y", {}, Corner())
    copy = state_deck("BUFx8copy_ASAP7_75t_R", "A", "Y", {}, Corner(),
                      netlist=newcell.read_cell_file("BUFx8copy_ASAP7_75t_R", COPY, models()))
    assert copy.text.replace("BUFx8copy_ASAP7_75t_R", "BUFx8_ASAP7_75t_R") == kit.text
    characteriser = Characteriser(Corner(), 1, "unused")
    point = {"slew": 20.0, "load": 11.52}
    assert characteriser.key(kit, point) != characteriser.key(copy, point)
    figures = []
    for deck in (kit, copy):
        figures.append(ArcBench(session, deck, Thresholds()).run(20.0, 11.52))
        session.remove_circuit()
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert figures[1][name] == pytest.approx(figures[0][name], rel=1e-9)


def tables(values):
    return {("A", "Y", ""): {"cell_rise": ([5.0, 10.0], [1.0, 2.0], values)}}


def test_same_tables_just_past_the_bound_and_in_either_order():
    base = [[10.0, 20.0], [30.0, 40.0]]
    inside = [[10.0, 20.0], [30.0, 40.0399]]
    past = [[10.0, 20.0], [30.0, 40.0401]]
    assert newcell.same_tables(tables(inside), tables(base))[2]
    assert not newcell.same_tables(tables(past), tables(base))[2]
    # the worst of two unequal differences, in either order
    two = [[10.001, 20.0], [30.0, 40.02]]
    for first, second in ((two, base), (base, two)):
        worst = newcell.same_tables(tables(first), tables(second))[1]
        assert (worst[2], worst[3]) == (10.0, 2.0)


def test_same_tables_on_grids_that_share_part_of_their_points():
    first = {("A", "Y", ""): {"cell_rise": ([5.0, 10.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])}}
    second = {("A", "Y", ""): {"cell_rise": ([5.0, 7.5, 10.0], [1.0, 4.0], [[10.0, 99.0], [1.0, 2.0], [30.0, 3.0]])}}
    rows, _, within = newcell.same_tables(first, second)
    assert [(r[2], r[3]) for r in rows] == [(5.0, 1.0), (10.0, 1.0)] and within
    with pytest.raises(AcsentError, match="share no point"):
        newcell.same_tables(first, {("A", "Y", ""): {"cell_rise": ([6.0, 7.0], [3.0, 4.0], [[1, 2], [3, 4]])}})
    with pytest.raises(AcsentError, match="different timing groups"):
        newcell.same_tables(first, {("B", "Y", ""): first[("A", "Y", "")]})


def test_same_tables_of_a_missing_cell_or_library_fails(tmp_path, capsys):
    sample = "liberty/acsent_R_tt.lib"
    assert newcell.main(["--same", sample, "BUFx8copy_ASAP7_75t_R", sample, "BUFx8_ASAP7_75t_R"]) == 1
    assert "holds no cell BUFx8copy_ASAP7_75t_R" in capsys.readouterr().err
    assert newcell.main(["--same", str(tmp_path / "absent.lib"), "A", sample, "BUFx8_ASAP7_75t_R"]) == 1
    assert newcell.main(["--same", sample, "BUFx8_ASAP7_75t_R", sample, "BUFx8_ASAP7_75t_R"]) == 0


def test_compare_of_a_new_cell_gives_its_derived_logic_as_findings(tmp_path, capsys):
    assert main(["compare", "--netlist", NAND, "--flavour", "R", "--findings", str(tmp_path)]) == 0
    text = (tmp_path / "nand2_n3p3.txt").read_text()
    assert "nand2_n3p3 shipped cell: acsent derived from its netlist, kit none (the shipped Liberty does not hold " \
           "the cell, so there is nothing to compare)" in text
    assert "function of Y: acsent !A + !B" in text and "arc A->Y [(B)]: acsent negative_unate combinational" in text


def test_a_cdl_file_reads_to_the_same_logic_and_arcs_as_the_spice_file():
    from acsent.arcs import derive_arcs
    from acsent.logic import derive_logic
    from acsent.netlist import topology
    found = []
    for path in (NAND, os.path.join(CASES, "nand2_n3p3.cdl")):
        logic = derive_logic(topology(newcell.read_cell_file("nand2_n3p3", path, models())))
        found.append((logic.inputs, logic.outputs, logic.truth_table("Y"),
                      [(a.name, a.sense, [(s.side, s.sense) for s in a.states]) for a in derive_arcs(logic)]))
    assert found[0] == found[1]
    assert newcell.output_drive(derive_logic(topology(newcell.read_cell_file(
        "nand2_n3p3", os.path.join(CASES, "nand2_n3p3.cdl"), models())))) == (6, 3)


def test_cells_of_two_flavours_make_no_one_library():
    assert newcell.one_flavour([newcell.NewCell("A", "a.sp", "R"), newcell.NewCell("B", "b.sp", "R")]) == "R"
    for order in (["R", "SL"], ["SL", "R"]):
        with pytest.raises(AcsentError, match="flavours R, SL; a library holds one"):
            newcell.one_flavour([newcell.NewCell(f"C{i}", "c.sp", f) for i, f in enumerate(order)])
    with pytest.raises(AcsentError, match="flavours none"):
        newcell.one_flavour([])
