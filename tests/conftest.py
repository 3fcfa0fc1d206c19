import os

import pytest

from acsent.ngspice import Session

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def session():
    """One libngspice session for every test of the process: a second session after a closed one loses the
    OSDI models, because the library keeps them as global state."""
    opened = Session()
    yield opened
    opened.close()


def made_up(cell):
    """The logic and arc models of a cell, with figures linear in slew and load at every point of a 3 by 3 grid."""
    from acsent.arcs import derive_arcs
    from acsent.characterise import ArcModel
    from acsent.logic import derive_logic
    from acsent.netlist import read_cell, topology
    logic = derive_logic(topology(read_cell(cell)))
    slews, loads = [5.0, 10.0, 20.0], [0.72, 1.44, 2.88]
    models = []
    for arc in derive_arcs(logic):
        model = ArcModel(arc, [None] * len(arc.states), slews, loads)
        for index in range(len(arc.states)):
            model.results[index] = {(s, c): {"cell_rise": 5 + s / 10 + 4 * c, "cell_fall": 4 + s / 10 + 3 * c,
                                             "rise_transition": 3 + s / 5 + 6 * c, "fall_transition": 3 + s / 5 + 5 * c,
                                             "rise_capacitance": 0.5, "fall_capacitance": 0.45,
                                             "rise_edge_capacitance": 0.6, "fall_edge_capacitance": 0.55,
                                             "rise_power": 0.2 + s / 1000 + c / 100, "fall_power": -0.05 + s / 2000}
                                    for s in slews for c in loads}
        model.worst_miss = {"fails": False}
        models.append(model)
    return logic, models


@pytest.fixture
def made_up_models():
    return made_up
