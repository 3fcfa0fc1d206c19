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
