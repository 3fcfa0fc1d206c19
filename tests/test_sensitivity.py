import json
import re
import subprocess

import numpy as np
import pytest

from acsent import characterise, netlist, sensitivity
from acsent.arcs import Arc, State
from acsent.characterise import ArcModel, Characteriser
from acsent.errors import AcsentError
from acsent.simulate import Corner, osdi_path

CELL = "INVx1_ASAP7_75t_R"
POINT = (20.0, 5.76)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """Nominal and shifted runs of the inverter at its reference point, in worker processes."""
    build = tmp_path_factory.mktemp("build")
    characteriser = Characteriser(Corner(), 1, str(build), progress=False)
    characteriser.thresholds = characterise.corner_thresholds("R", Corner())
    pairs = sensitivity.prepare_pairs(characteriser, [CELL])
    sensitivity.run_pairs(characteriser, pairs)
    return build, sensitivity.sensitivity_rows(pairs)


def cell_json(cell, fits):
    """A per-cell JSON with one state and fit rows at 5 ps and 20 ps; fits maps edge to (zeta, d0) at 20 ps."""
    linear = {edge: [{"slew_ps": 5.0, "zeta_ps_per_ff": 1.0, "d0_ps": 1.0},
                     {"slew_ps": 20.0, "zeta_ps_per_ff": zeta, "d0_ps": d0}] for edge, (zeta, d0) in fits.items()}
    return {"cell": cell, "arcs": [{"pin": "A", "output": "Y", "states": [
        {"when": "", "whole_row_line": linear}]}]}


def test_load_budget_by_hand_with_the_papers_numbers():
    # sigma 10.61 ps, zeta 10.92 ps/fF and n = 3 give C_NEG = -2.915 fF
    assert sensitivity.load_budget(3.0, 10.61, 10.92) == pytest.approx(2.915, abs=0.001)
    # a target of 102.4 ps with no intercept leaves 9.377 fF less 2.915 fF
    assert sensitivity.largest_load(102.4, 0.0, 10.92, 3.0, 10.61) == pytest.approx(6.4625, abs=0.001)
    assert sensitivity.largest_load(102.4, 20.0, 10.92, 3.0, 10.61) == pytest.approx(4.631, abs=0.001)
    for zeta in (0.0, -1.0, float("nan")):
        with pytest.raises(AcsentError, match="not positive"):
            sensitivity.load_budget(3.0, 10.61, zeta)


def test_n_from_the_yield_target():
    assert sensitivity.yield_sigmas(0.9987) == pytest.approx(3.0, abs=0.02)
    assert sensitivity.yield_sigmas(0.841345) == pytest.approx(1.0, abs=1e-4)
    assert sensitivity.yield_sigmas(0.5) == 0.0
    for bad in (0.4, 1.0, 99.87, float("nan")):
        with pytest.raises(AcsentError, match="not between"):
            sensitivity.yield_sigmas(bad)


NETLIST = """* N0 in a comment is no device
.subckt INV VDD VSS A Y
N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
n1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
r1 A A1 0.05
c1 Y VSS 1e-17
.ends
vdd VDD 0 0.7
xdut VDD VSS A Y INV
.nodeset v(xdut.Y)=0.7
"""


def test_delvtrand_on_every_device_once_and_nothing_else():
    text = sensitivity.shifted_text(NETLIST, -0.01)
    before, after = NETLIST.split("\n"), text.split("\n")
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [(line, line + " delvtrand=-0.01") for line in before if line.startswith(("N", "n"))]
    assert len(changed) == 2
    with pytest.raises(AcsentError, match="already sets delvtrand"):
        sensitivity.shifted_text(text, -0.01)
    with pytest.raises(AcsentError, match="no device line"):
        sensitivity.shifted_text("* title\nvdd VDD 0 0.7\n", -0.01)


def test_sensitivity_by_hand_per_edge():
    arc = Arc("A", "Y", [State({}, "negative_unate")])
    nominal = ArcModel(arc, [None], [20.0], [5.76])
    shifted = ArcModel(arc, [None], [20.0], [5.76])
    nominal.results = {0: {POINT: {"cell_rise": 30.0, "cell_fall": 20.0}}}
    shifted.results = {0: {POINT: {"cell_rise": 31.0, "cell_fall": 19.5}}}
    nominal.keys = shifted.keys = {0: {POINT: "key"}}
    rows = sensitivity.sensitivity_rows([(CELL, nominal, shifted, POINT)])
    # 1 ps and -0.5 ps over a 10 mV raise
    assert [(r["edge"], r["sensitivity_ps_per_mv"]) for r in rows] == [("cell_rise", 0.1), ("cell_fall", -0.05)]
    shifted.results = {0: {POINT: {"cell_rise": 30.0, "cell_fall": 19.5}}}
    with pytest.raises(AcsentError, match="did not apply"):
        sensitivity.sensitivity_rows([(CELL, nominal, shifted, POINT)])


def test_budget_row_by_hand():
    row = {"cell": CELL, "pin": "A", "output": "Y", "when": "", "edge": "cell_fall", "slew_ps": 20.0,
           "load_ff": 5.76, "nominal_ps": 28.0, "shifted_ps": 28.8, "sensitivity_ps_per_mv": -0.08, "key": "k"}
    result = sensitivity.budget_row(row, (3.4, 8.3, {"20 ps, 5.76 fF": "k"}), 3.0)
    sigma = 0.08 * sensitivity.SIGMA_VTH * 1e3
    assert sensitivity.SIGMA_VTH == pytest.approx(0.0266, abs=0.0001)
    assert result["sigma_ps"] == pytest.approx(sigma)
    assert result["budget_ff"] == pytest.approx(3 * sigma / 3.4)
    assert result["largest_load_ff"] == pytest.approx((28.0 - 8.3 - 3 * sigma) / 3.4)
    assert result["fit_residual_ps"] == pytest.approx(28.0 - 8.3 - 3.4 * 5.76)
    assert result["nominal_is_grid_point"]
    assert not sensitivity.budget_row(row, (3.4, 8.3, {}), 3.0)["nominal_is_grid_point"]


def test_largest_picks_in_either_order():
    small = {"sensitivity_ps_per_mv": 0.09, "budget_pct": 40.0}
    large = {"sensitivity_ps_per_mv": -0.12, "budget_pct": 35.0}
    for rows in ([small, large], [large, small]):
        assert sensitivity.largest_sensitivity(rows) is large
        assert sensitivity.largest_budget(rows) is small
    with pytest.raises(AcsentError):
        sensitivity.largest_sensitivity([])


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(AcsentError, match="per-cell JSON not found"):
        sensitivity.read_cell_json(str(tmp_path), CELL)
    (tmp_path / f"{CELL}.json").write_text("{not json")
    with pytest.raises(AcsentError, match="not a per-cell JSON"):
        sensitivity.read_cell_json(str(tmp_path), CELL)
    (tmp_path / f"{CELL}.json").write_text(json.dumps(cell_json("INVx1_ASAP7_75t_L", {"cell_rise": (4, 8)})))
    with pytest.raises(AcsentError, match="holds INVx1_ASAP7_75t_L"):
        sensitivity.read_cell_json(str(tmp_path), CELL)

    data = cell_json(CELL, {"cell_rise": (4.0, 8.0)})
    assert sensitivity.fit_row(data, "A", "Y", "", "cell_rise", 20.0) == (4.0, 8.0)
    with pytest.raises(AcsentError, match="no cell_rise fit row at 40 ps"):
        sensitivity.fit_row(data, "A", "Y", "", "cell_rise", 40.0)
    with pytest.raises(AcsentError, match="garbled cell_fall fit"):
        sensitivity.fit_row(data, "A", "Y", "", "cell_fall", 20.0)
    with pytest.raises(AcsentError, match="not in the per-cell JSON"):
        sensitivity.fit_row(data, "B", "Y", "", "cell_rise", 20.0)
    data["arcs"][0]["states"][0]["whole_row_line"]["cell_rise"][1]["d0_ps"] = "eight"
    with pytest.raises(AcsentError, match="garbled cell_rise fit"):
        sensitivity.fit_row(data, "A", "Y", "", "cell_rise", 20.0)


def test_command_fails_on_missing_json(tmp_path, capsys):
    status = sensitivity.main([CELL, "--flavours", "R", "--build", str(tmp_path), "--json", str(tmp_path / "none")])
    assert status == 1
    assert "per-cell JSON not found" in capsys.readouterr().err


DEVICE_DECK = """* delvtrand against gate drive, one n and one p device
.include {models}
.temp 25
vg g 0 0
egp gp 0 vdd g 1
vdd vdd 0 0.7
vn0 dn0 0 0.7
vn1 dn1 0 0.7
vp0 dp0 0 0
vp1 dp1 0 0
nn0 dn0 g 0 0 nmos_{kind} L=2e-08 nfin=1
nn1 dn1 g 0 0 nmos_{kind} L=2e-08 nfin=1 delvtrand={delvtrand}
np0 dp0 gp vdd vdd pmos_{kind} L=2e-08 nfin=1
np1 dp1 gp vdd vdd pmos_{kind} L=2e-08 nfin=1 delvtrand={delvtrand}
.control
dc vg 0 0.7 0.005
let n0 = 0 - i(vn0)
let n1 = 0 - i(vn1)
let p0 = i(vp0)
let p1 = i(vp1)
wrdata currents.txt n0 n1 p0 p1
.endc
.end
"""


@pytest.mark.parametrize("kind", ["rvt", "lvt", "slvt"])
def test_delvtrand_raises_the_threshold_of_n_and_p_alike(tmp_path, kind):
    deck = DEVICE_DECK.format(models=Corner().models, delvtrand=sensitivity.DELVTRAND, kind=kind)
    (tmp_path / "device.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "device.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    table = np.loadtxt(tmp_path / "currents.txt")
    drive = table[:, 0]
    for nominal, shifted in ((1, 3), (5, 7)):
        for gate in (0.2, 0.35, 0.5):
            current = np.interp(gate, drive, np.abs(table[:, shifted]))
            needed = np.interp(np.log(current), np.log(np.abs(table[:, nominal])), drive)
            # the nominal device carries the shifted device's current at VTH_SHIFT less gate drive
            assert gate - needed == pytest.approx(sensitivity.VTH_SHIFT, abs=2e-4), (nominal, gate)


SECOND_DECK = """* second simulation of {cell} A to Y at 20 ps and 5.76 fF
.include {models}
{netlist}
.temp 25
.option noinit method=gear
vdd VDD 0 0.7
vss VSS 0 0
va A 0 pwl(0 0 5p 0 30p 0.7 300p 0.7 325p 0)
xdut {ports} {cell}
cload Y 0 5.76f
.tran 0.05p 600p 0 0.05p
.meas tran cell_fall trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran cell_rise trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
.end
"""


def second_delays(folder, text, ports):
    (folder / "arc.sp").write_text(SECOND_DECK.format(cell=CELL, models=Corner().models, netlist=text, ports=ports))
    (folder / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "arc.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    delays = {}
    for line in run.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in sensitivity.EDGES and words[1] == "=":
            delays[words[0]] = float(words[2]) * 1e12
    assert set(delays) == set(sensitivity.EDGES), run.stdout[-2000:]
    return delays


def test_sensitivity_against_a_second_simulation(inverter, tmp_path):
    _, rows = inverter
    cell_netlist = netlist.read_cell(CELL)
    text = netlist.simulation_copy(cell_netlist)
    # a threshold raise of 10 mV is delvtrand = -0.01 on each device line, added by a regex of its own
    shifted = re.sub(r"(?m)^(N\S* .*)$", r"\1 delvtrand=-0.01", text)
    assert shifted.count("delvtrand") == 2
    ports = " ".join(cell_netlist.ports)
    nominal, moved = second_delays(tmp_path, text, ports), second_delays(tmp_path, shifted, ports)
    ours = {row["edge"]: row for row in rows}
    assert set(ours) == set(sensitivity.EDGES)
    for edge in sensitivity.EDGES:
        assert (ours[edge]["slew_ps"], ours[edge]["load_ff"]) == POINT
        second = (moved[edge] - nominal[edge]) / 10
        assert ours[edge]["sensitivity_ps_per_mv"] == pytest.approx(second, rel=0.03), edge
        assert ours[edge]["nominal_ps"] == pytest.approx(nominal[edge], rel=0.005)
    # the edges differ by more than the tolerance, so a swapped edge cannot pass
    rise, fall = (ours[edge]["sensitivity_ps_per_mv"] for edge in sensitivity.EDGES)
    assert rise > 1.1 * fall > 0


def test_report_and_fragment(inverter, tmp_path, capsys):
    build, rows = inverter
    ours = {row["edge"]: row for row in rows}
    folder = tmp_path / "json"
    folder.mkdir()
    (build / "keys").mkdir(exist_ok=True)
    keys = {"cell": CELL, "arcs": {"A->Y": {"always": {"20 ps, 5.76 fF": ours["cell_rise"]["key"]}}}}
    (build / "keys" / f"{CELL}.json").write_text(json.dumps(keys))
    (folder / f"{CELL}.json").write_text(json.dumps(cell_json(CELL, {"cell_rise": (4.0, 8.5), "cell_fall": (3.4, 8.3)})))
    status = sensitivity.main([CELL, "--flavours", "R", "--build", str(build), "--json", str(folder),
                               "--workers", "1"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines()[0].startswith("# Vth sensitivity and load budget, `python -m acsent.sensitivity ")
    assert "## R" in out
    fragment = json.loads((build / "release" / "budget" / f"{CELL}.json").read_text())
    n = fragment["n"]
    assert n == pytest.approx(3.0, abs=0.02)
    by_edge = {row["edge"]: row for row in fragment["rows"]}
    for edge, zeta, d0 in (("cell_rise", 4.0, 8.5), ("cell_fall", 3.4, 8.3)):
        row = by_edge[edge]
        sigma = abs(ours[edge]["sensitivity_ps_per_mv"]) * 26.63
        assert row["sigma_ps"] == pytest.approx(sigma, rel=1e-3)
        assert row["budget_ff"] == pytest.approx(n * sigma / zeta, rel=1e-3)
        assert row["largest_load_ff"] == pytest.approx((ours[edge]["nominal_ps"] - d0 - n * sigma) / zeta, rel=1e-3)
    # the rise and fall runs are one run, so both edges carry the key the key manifest names
    assert by_edge["cell_rise"]["nominal_is_grid_point"] and by_edge["cell_fall"]["nominal_is_grid_point"]


def test_missing_or_garbled_key_manifest_fails(tmp_path):
    with pytest.raises(AcsentError, match="no key manifest of INVx1_ASAP7_75t_R"):
        sensitivity.read_key_manifest(str(tmp_path), "INVx1_ASAP7_75t_R")
    (tmp_path / "keys").mkdir()
    (tmp_path / "keys" / "INVx1_ASAP7_75t_R.json").write_text('{"cell": "INVx1_ASAP7_75t_R", "ar')
    with pytest.raises(AcsentError, match="no key manifest"):
        sensitivity.read_key_manifest(str(tmp_path), "INVx1_ASAP7_75t_R")
    (tmp_path / "keys" / "INVx1_ASAP7_75t_R.json").write_text(json.dumps({"arcs": {"A->Y": {"always": {"k": "v"}}}}))
    manifest = sensitivity.read_key_manifest(str(tmp_path), "INVx1_ASAP7_75t_R")
    assert sensitivity.state_keys(manifest, "INVx1_ASAP7_75t_R", "A", "Y", "") == {"k": "v"}
    with pytest.raises(AcsentError, match="no cache keys of INVx1_ASAP7_75t_R B->Y always"):
        sensitivity.state_keys(manifest, "INVx1_ASAP7_75t_R", "B", "Y", "")
