import os

import pytest

from acsent import characterise, cli, corners, design, liberty, paths
from acsent.errors import AcsentError
from acsent.simulate import Corner

SAMPLE = "liberty/acsent_R_tt.lib"


@pytest.mark.parametrize("name, process, vdd, temp", [("tt", "TT", 0.7, 25.0), ("ss", "SS", 0.63, 100.0),
                                                       ("ff", "FF", 0.77, 0.0)])
def test_each_corner_has_its_models_supply_and_temperature(name, process, vdd, temp):
    corner = corners.corner_named(name)
    assert (corner.process, corner.vdd, corner.temp) == (process, vdd, temp)
    assert os.path.basename(corner.models) == f"7nm_{process}.pm" and os.path.exists(corner.models)


def test_unknown_corner_fails():
    with pytest.raises(AcsentError, match="unknown corner 'sf': the kit has tt, ss, ff"):
        corners.corner_named("sf")
    with pytest.raises(SystemExit) as leaving:
        cli.main(["lib", "--corner", "sf", "INVx1"])
    assert leaving.value.code == 2


@pytest.mark.parametrize("process", ["TT", "SS", "FF"])
def test_the_shipped_header_of_each_corner_gives_that_corner(process):
    header = liberty.shipped_header("R", process)
    corner = corners.corner_of_header(header, header["path"])
    assert corner.process == process
    characterise.check_corner(header, corner)


def test_a_header_that_is_no_corner_or_garbled_fails():
    header = dict(liberty.shipped_header("R", "SS"))
    # the slow corner's supply at the typical corner's temperature, and the other way round
    for voltage, temperature in ((0.63, 25), (0.7, 100)):
        with pytest.raises(AcsentError, match="are no corner of the kit"):
            corners.corner_of_header({**header, "nom_voltage": voltage, "nom_temperature": temperature}, "x.lib")
    # just past the rounding the match allows
    with pytest.raises(AcsentError, match="no corner"):
        corners.corner_of_header({**header, "nom_voltage": 0.63 + 1e-6}, "x.lib")
    for garbled in ({k: v for k, v in header.items() if k != "nom_voltage"}, {**header, "nom_temperature": "hot"}):
        with pytest.raises(AcsentError, match="no readable nom_voltage and nom_temperature"):
            corners.corner_of_header(garbled, "x.lib")


def test_a_corner_whose_header_disagrees_is_refused():
    with pytest.raises(AcsentError, match="but corner ss is 0.7 V, 25.0 C"):
        characterise.corner_thresholds("R", Corner("ss", "SS", 0.7, 25.0))


def test_the_slow_corner_deck_by_hand():
    """The deck of INVx1 at SS holds the SS models, 100 C and a 0.63 V supply, and TT's deck does not."""
    slow = characterise.state_deck("INVx1_ASAP7_75t_R", "A", "Y", {}, corners.corner_named("ss"))
    typical = characterise.state_deck("INVx1_ASAP7_75t_R", "A", "Y", {}, corners.corner_named("tt"))
    assert ".temp 100\n" in slow.text and "vdd VDD 0 0.63\n" in slow.text and "7nm_SS.pm" in slow.text
    assert ".temp 25\n" in typical.text and "vdd VDD 0 0.7\n" in typical.text and "7nm_SS.pm" not in typical.text


def test_corner_data_stays_apart_from_the_typical_corner():
    assert corners.data_folder("build", corners.corner_named("tt"), "keys") == os.path.join("build", "keys")
    assert corners.data_folder("build", corners.corner_named("ss"), os.path.join("release", "json")) == \
        os.path.join("build", "corners", "ss", "release", "json")


def test_paths_take_the_corner_from_the_library(tmp_path):
    assert design.library_corner(SAMPLE).name == "tt"
    with open(SAMPLE) as handle:
        text = handle.read()
    fast = tmp_path / "acsent_R_ff.lib"
    fast.write_text(text.replace("nom_temperature : 25;", "nom_temperature : 0;")
                    .replace("nom_voltage : 0.7;", "nom_voltage : 0.77;"))
    assert design.library_corner(str(fast)).name == "ff"
    wrong = tmp_path / "acsent_R_xx.lib"
    wrong.write_text(text.replace("nom_voltage : 0.7;", "nom_voltage : 0.8;"))
    with pytest.raises(AcsentError, match="0.8 V and 25 C are no corner of the kit"):
        design.library_corner(str(wrong))


def test_the_paths_report_names_the_corners_of_its_libraries():
    text, _ = paths.report([], "acsent paths", 1.0, 0, corners=("ss", "ff", "ss"))
    assert text.startswith("# Timed paths at SS and FF\n")
    text, _ = paths.report([], "acsent paths", 1.0, 0)
    assert text.startswith("# Timed paths at TT\n")
