import json

import pytest

from acsent import histograms
from acsent.errors import AcsentError
from acsent.unseen import BINS, bin_counts, bin_labels, write_rows


def test_a_value_just_past_each_edge_lands_in_the_next_bin():
    for index, edge in enumerate(BINS):
        counts = bin_counts([edge * (1 - 1e-9), edge * (1 + 1e-9)])
        assert counts[index] == 1 and counts[index + 1] == 1, edge
        # an error's sign does not move its bin
        assert bin_counts([-edge * (1 + 1e-9)])[index + 1] == 1
    assert bin_counts([0.0])[0] == 1
    assert bin_counts([1e6])[-1] == 1
    assert len(bin_labels()) == len(BINS) + 1 and bin_labels()[-1] == "10 % and over"


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(AcsentError, match="cannot be binned"):
        bin_counts([float("nan")])


def test_cell_medians_pick_the_largest_in_either_order():
    pairs = [("A_ASAP7_75t_R", 1.0), ("A_ASAP7_75t_R", -3.0), ("A_ASAP7_75t_R", 2.0), ("B_ASAP7_75t_R", 2.5)]
    for order in (pairs, pairs[::-1]):
        assert histograms.cell_medians(order) == [("B_ASAP7_75t_R", 2.5), ("A_ASAP7_75t_R", 2.0)]


REFERENCE_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def reference_row(cell, error):
    return f"{cell},A-Y,combinational,cell_rise,0 0,{100 + error},100\n"


def test_garbled_or_missing_reference_fails(tmp_path):
    with pytest.raises(AcsentError, match="No such file"):
        histograms.read_reference(str(tmp_path / "absent.csv"))
    path = tmp_path / "reference.csv"
    path.write_text(REFERENCE_HEADER)
    with pytest.raises(AcsentError, match="no rows"):
        histograms.read_reference(str(path))
    path.write_text(REFERENCE_HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,lots,10\n")
    with pytest.raises(AcsentError, match="reference.csv:2: not a reference row"):
        histograms.read_reference(str(path))
    path.write_text(REFERENCE_HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10,0\n")
    with pytest.raises(AcsentError, match="kit value of 0 ps"):
        histograms.read_reference(str(path))


def test_reference_error_by_hand(tmp_path):
    path = tmp_path / "reference.csv"
    # 9.02406 ps written against 8.74396 ps in the kit is +3.2034 %; the sign follows the written value
    path.write_text(REFERENCE_HEADER + "AOI211xp5_ASAP7_75t_L,A1-Y,combinational,cell_fall,0 0,9.02406,8.74396\n"
                    + "AOI211xp5_ASAP7_75t_L,A1-Y,combinational,cell_fall,0 1,8.74396,9.02406\n")
    path.write_text(path.read_text() + "AOI211xp5_ASAP7_75t_L,A1-Y,combinational,cell_fall,6 0,-0.45,-0.5\n")
    (first, high), (_, low), (_, negative) = histograms.read_reference(str(path))
    assert first == "AOI211xp5_ASAP7_75t_L"
    assert high == pytest.approx(3.2034, abs=1e-4) and low == pytest.approx(-3.1039, abs=1e-4)
    # -0.45 ps against -0.5 ps is 0.05 ps later, +10 % of the kit value's magnitude
    assert negative == pytest.approx(10.0)


def test_report_from_made_up_rows(tmp_path):
    unseen = tmp_path / "unseen"
    rows = lambda cell, error: {"cell": cell, "arc": "A->Y", "when": "default", "table": "cell_rise", "slew": 7.0,
                                "load": 1.1, "model_ps": 10.0 + error / 10, "direct_ps": 10.0, "error_ps": error / 10,
                                "error_pct": error}
    for flavour in ("R", "L", "SL"):
        cell = f"INVx1_ASAP7_75t_{flavour}"
        write_rows(str(unseen / f"{flavour}.json"), [rows(cell, 0.3), rows(cell, -1.5)], flavour, "acsent unseen",
                   "abc1234", "lib", [rows(cell, 2.5), rows(cell, -0.7), rows(cell, 4.2)])
    reference = tmp_path / "reference.csv"
    reference.write_text(REFERENCE_HEADER + "".join(reference_row(f"INVx1_ASAP7_75t_{f}", e) for f in ("R", "L", "SL")
                                                      for e in (1.0, -4.0, 6.0)))
    histograms.report(str(unseen), str(reference), str(tmp_path), "test")
    text = (tmp_path / "unseen_tt.md").read_text()
    assert "median |error| 4.00 %" in text and "over all three flavours: 4.00 % of 9 figures" in text
    assert "(-1.50 %, -0.150 ps)" in text
    # the line's worst of its three figures, 4.2 %
    assert "Worst point of the line, as the largest share of its bound: INVx1_ASAP7_75t_R A->Y default cell_rise at " \
           "7.0 ps, 1.1 fF: 10.420 ps against 10.000 ps (+4.20 %, +0.420 ps)" in text
    assert "3 figures inside both rows' ranges" in text
    assert (tmp_path / "unseen_SL_tt.png").read_bytes()[:4] == b"\x89PNG"
    (unseen / "L.json").write_text(json.dumps({"rows": []}))
    with pytest.raises(AcsentError, match="L.json: not the rows"):
        histograms.report(str(unseen), str(reference), str(tmp_path), "test")
    write_rows(str(unseen / "L.json"), [rows("INVx1_ASAP7_75t_L", 0.3)], "L", "acsent unseen", "abc1234", "lib")
    with pytest.raises(AcsentError, match="L.json: no rows of the line"):
        histograms.report(str(unseen), str(reference), str(tmp_path), "test")
