import os

from acsent.errors import AcsentError
from acsent.simulate import Corner

# the kit's three corners: its ngspice model files 7nm_TT, 7nm_SS and 7nm_FF, at the shipped Liberty's conditions
CORNERS = {
    "tt": Corner("tt", "TT", 0.7, 25.0),
    "ss": Corner("ss", "SS", 0.63, 100.0),
    "ff": Corner("ff", "FF", 0.77, 0.0),
}


def corner_named(name):
    if name not in CORNERS:
        raise AcsentError(f"unknown corner {name!r}: the kit has {', '.join(CORNERS)}")
    return CORNERS[name]


def corner_of_header(header, path):
    """The corner whose supply and temperature a Liberty header's nominal conditions give."""
    try:
        voltage, temperature = float(header["nom_voltage"]), float(header["nom_temperature"])
    except (KeyError, TypeError, ValueError) as error:
        raise AcsentError(f"{path}: no readable nom_voltage and nom_temperature ({type(error).__name__}: {error})")
    for corner in CORNERS.values():
        if abs(corner.vdd - voltage) < 1e-9 and abs(corner.temp - temperature) < 1e-9:
            return corner
    raise AcsentError(f"{path}: {voltage:g} V and {temperature:g} C are no corner of the kit")


def data_folder(build, corner, folder):
    """A folder of per-cell data: BUILD/FOLDER at TT, as before corners came, and BUILD/corners/CORNER/FOLDER at
    the others, so that a corner never overwrites TT's JSON or the release pack."""
    return os.path.join(build, folder) if corner.name == "tt" else os.path.join(build, "corners", corner.name, folder)
