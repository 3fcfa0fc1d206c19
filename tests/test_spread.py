import json

import pytest

from acsent import spread
from acsent.errors import AcsentError


def cell_json(cell, zeta_rise, zeta_fall):
    rows = lambda zeta: [{"slew_ps": 5.0, "zeta_ps_per_ff": 1.0}, {"slew_ps": 20.0, "zeta_ps_per_ff": zeta}]
    return {"cell": cell, "arcs": [{"pin": "A", "output": "Y", "states": [
        {"when": "", "linear": {"cell_rise": rows(zeta_rise), "cell_fall": rows(zeta_fall)}}]}]}


def write(folder, data):
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))


def test_spread_by_hand_in_either_order():
    assert spread.spread_ratio([6.0, 5.0, 4.0]) == pytest.approx(1.5)
    assert spread.spread_ratio([4.0, 5.0, 6.0]) == pytest.approx(1.5)
    assert spread.spread_ratio([5.0, 4.0, 6.0]) == pytest.approx(1.5)
    with pytest.raises(AcsentError):
        spread.spread_ratio([5.0])
    with pytest.raises(AcsentError, match="not all positive"):
        spread.spread_ratio([5.0, 0.0, 6.0])


def test_largest_spreads_name_each_cell_once_in_either_order():
    rows = [("A", "p", "y", "", "cell_rise", [], 1.2), ("B", "p", "y", "", "cell_rise", [], 1.9),
            ("A", "p", "y", "", "cell_fall", [], 1.7), ("C", "p", "y", "", "cell_fall", [], 1.1),
            ("D", "p", "y", "", "cell_fall", [], 1.05)]
    for order in (rows, rows[::-1]):
        assert [(r[0], r[-1]) for r in spread.largest_spreads(order)] == [("B", 1.9), ("A", 1.7), ("C", 1.1)]


def test_table_from_the_three_flavours(tmp_path):
    for flavour, rise, fall in (("R", 6.0, 3.0), ("L", 5.0, 3.0), ("SL", 4.0, 3.3)):
        write(tmp_path, cell_json(f"INVx1_ASAP7_75t_{flavour}", rise, fall))
    write(tmp_path, cell_json("NAND2xp5_ASAP7_75t_R", 7.0, 7.0))
    table, left = spread.spread_table(spread.read_models(str(tmp_path)), 20.0)
    assert [(r[4], r[5], round(r[6], 6)) for r in table] == [
        ("cell_fall", [3.0, 3.0, 3.3], 1.1), ("cell_rise", [6.0, 5.0, 4.0], 1.5)]
    assert left == [("NAND2xp5", ["L", "SL"])]


def test_missing_row_or_garbled_json_fails(tmp_path):
    data = cell_json("INVx1_ASAP7_75t_R", 6.0, 3.0)
    with pytest.raises(AcsentError, match="no cell_rise row at 40 ps"):
        spread.zeta_rows(data, 40.0)
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(AcsentError, match="not a per-cell JSON"):
        spread.read_models(str(tmp_path))
    with pytest.raises(AcsentError, match="no per-cell JSON"):
        spread.read_models(str(tmp_path / "empty"))


def test_zeta_curves_and_plot(tmp_path):
    for flavour, rise in (("R", 6.0), ("L", 5.0), ("SL", 4.0)):
        write(tmp_path, cell_json(f"INVx1_ASAP7_75t_{flavour}", rise, 3.0))
    models = spread.read_models(str(tmp_path))
    curves = spread.zeta_against_slew(models, "INVx1", "A", "Y", "", "cell_rise")
    assert curves["L"] == ([5.0, 20.0], [1.0, 5.0])
    with pytest.raises(AcsentError, match="no B->Y state"):
        spread.zeta_against_slew(models, "INVx1", "B", "Y", "", "cell_rise")
    path = tmp_path / "zeta.png"
    spread.plot_curves([("INVx1", "A", "Y", "", "cell_rise")], models, str(path), "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
