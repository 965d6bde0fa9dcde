# ---------------------------------------------------------------------------
# conftest.py: the installed kit and its OpenRCX rules
# ---------------------------------------------------------------------------

import pytest

from enfringe.kit import load
from enfringe.rc.openrcx import read_rules, rules_path


@pytest.fixture(scope="session")
def sky130():
    return load("sky130A")


@pytest.fixture(scope="session")
def nom(sky130):
    return read_rules(rules_path(sky130, "nom"))
