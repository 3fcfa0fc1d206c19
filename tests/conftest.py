import os

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def cases():
    return CASES
