import json

import pytest

from acsent import spread
from acsent.errors import AcsentError


LOADS = [1.0, 2.0, 4.0, 8.0]


def row(slew, zeta, low=1.0, bend=0.0):
    """A row on 10 + zeta C, except bend ps added at the smallest load, with its range from low fF."""
    values = [10.0 + zeta * c for c in LOADS]
    values[0] += bend
    return {"slew_ps": slew, "low_ff": low, "high_ff": 8.0, "d0_ps": 10.0, "zeta_ps_per_ff": zeta, "grid_ps": values}


def cell_json(cell, zeta_rise, zeta_fall, low=1.0, bend=0.0):
    rows = lambda zeta: [row(5.0, 1.0), row(20.0, zeta, low, bend)]
    return {"cell": cell, "arcs": [{"pin": "A", "output": "Y", "index_2": LOADS, "states": [
        {"when": "", "load_range": {"cell_rise": rows(zeta_rise), "cell_fall": rows(zeta_fall)}}]}]}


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
    table, left, narrow = spread.spread_table(spread.read_models(str(tmp_path)), 20.0)
    assert [(r[4], r[5], [round(v, 9) for v in r[6]], round(r[7], 6)) for r in table] == [
        ("cell_fall", (1.0, 8.0), [3.0, 3.0, 3.3], 1.1), ("cell_rise", (1.0, 8.0), [6.0, 5.0, 4.0], 1.5)]
    assert left == [("NAND2xp5", ["L", "SL"])] and narrow == []


def test_zeta_is_refitted_over_the_common_range(tmp_path):
    # R bends by 3 ps at 1 fF, but its range and the common one start at 2 fF, where every row is straight
    write(tmp_path, cell_json("INVx1_ASAP7_75t_R", 6.0, 3.0, low=2.0, bend=3.0))
    write(tmp_path, cell_json("INVx1_ASAP7_75t_L", 5.0, 3.0))
    write(tmp_path, cell_json("INVx1_ASAP7_75t_SL", 4.0, 3.0))
    table, _, _ = spread.spread_table(spread.read_models(str(tmp_path)), 20.0)
    rise = [r for r in table if r[4] == "cell_rise"][0]
    assert rise[5] == (2.0, 8.0) and rise[6] == [pytest.approx(6.0), pytest.approx(5.0), pytest.approx(4.0)]
    # over the whole row R's zeta would be pulled down by the bend
    assert spread.linear.line_fit(LOADS, row(20.0, 6.0, bend=3.0)["grid_ps"])["zeta_ps_per_ff"] < 5.8


def test_rows_with_no_common_range_are_named(tmp_path):
    write(tmp_path, cell_json("INVx1_ASAP7_75t_R", 6.0, 3.0, low=8.0))
    write(tmp_path, cell_json("INVx1_ASAP7_75t_L", 5.0, 3.0))
    data = cell_json("INVx1_ASAP7_75t_SL", 4.0, 3.0)
    data["arcs"][0]["states"][0]["load_range"]["cell_fall"][1]["d0_ps"] = None
    write(tmp_path, data)
    table, _, narrow = spread.spread_table(spread.read_models(str(tmp_path)), 20.0)
    assert table == [] and narrow == [("INVx1", "A", "Y", "", "cell_fall"), ("INVx1", "A", "Y", "", "cell_rise")]


def test_missing_row_or_garbled_json_fails(tmp_path):
    data = cell_json("INVx1_ASAP7_75t_R", 6.0, 3.0)
    with pytest.raises(AcsentError, match="no cell_rise row at 40 ps"):
        spread.range_rows(data, 40.0)
    del data["arcs"][0]["states"][0]["load_range"]
    with pytest.raises(AcsentError, match="no load ranges"):
        spread.range_rows(data, 20.0)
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
    assert curves["L"][0] == [5.0, 20.0] and curves["L"][1] == [pytest.approx(1.0), pytest.approx(5.0)]
    with pytest.raises(AcsentError, match="no B->Y state"):
        spread.zeta_against_slew(models, "INVx1", "B", "Y", "", "cell_rise")
    path = tmp_path / "zeta.png"
    spread.plot_curves([("INVx1", "A", "Y", "", "cell_rise")], models, str(path), "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
