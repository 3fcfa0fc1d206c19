import pytest

from acsent import paths
from acsent.errors import AcsentError

STA_OUTPUT = """
                             68.503   data arrival time
                             73.300   data arrival time
                             68.510   data arrival time
"""


def test_sta_arrivals_are_read_in_order():
    assert paths.parse_sta(STA_OUTPUT) == {"rise": 68.503, "fall": 73.300, "rise_after_sdf": 68.510}


def test_sta_warning_or_missing_section_fails():
    with pytest.raises(AcsentError, match="Warning 191"):
        paths.parse_sta(STA_OUTPUT + "Warning 191: chain.sdf line 56, IOPATH A1 -> Y not found.\n")
    with pytest.raises(AcsentError, match="2 arrival times"):
        paths.parse_sta("\n".join(STA_OUTPUT.splitlines()[:3]))
    with pytest.raises(AcsentError):
        paths.parse_sta(STA_OUTPUT, returncode=1)


def timed(rise, fall, after=None):
    return {"rise": rise, "fall": fall, "rise_after_sdf": rise if after is None else after}


def test_bound_just_inside_and_just_past():
    simulated = {"rise": 100.0, "fall": 200.0}
    assert paths.judge(timed(109.99, 200.0), simulated)[1]
    assert not paths.judge(timed(110.01, 200.0), simulated)[1]
    assert not paths.judge(timed(100.0, 179.9), simulated)[1]
    assert paths.judge(timed(100.0, 180.1), simulated)[1]


def test_sdf_read_back_must_keep_the_delay():
    simulated = {"rise": 100.0, "fall": 200.0}
    assert paths.judge(timed(100.0, 200.0, 100.005), simulated)[2]
    assert not paths.judge(timed(100.0, 200.0, 100.5), simulated)[2]


def test_netlist_reading(tmp_path):
    instances = paths.read_instances("sta/chain.v")
    assert [i[0] for i in instances] == ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "OAI22xp5_ASAP7_75t_R",
                                         "BUFx8_ASAP7_75t_R"]
    assert instances[2][2] == {"A1": "n2", "A2": "a2", "B1": "b1", "B2": "b2", "Y": "n3"}
    garbled = tmp_path / "bad.v"
    garbled.write_text("module bad (a);\n input a;\n INVx1_ASAP7_75t_R u1 .A(a);\nendmodule\n")
    with pytest.raises(AcsentError, match="cannot read"):
        paths.read_instances(str(garbled))
    with pytest.raises(AcsentError, match="not found"):
        paths.read_instances(str(tmp_path / "absent.v"))
