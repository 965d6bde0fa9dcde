# ---------------------------------------------------------------------------
# conftest.py: the installed kit and its OpenRCX rules
# ---------------------------------------------------------------------------

import os

import pytest

from enfringe.kit import load
from enfringe.rc.openrcx import read_rules, rules_path


# Under pytest-xdist each worker holds one core, so its job pools take one worker
# where a test names no count of its own.
if os.environ.get("PYTEST_XDIST_WORKER"):
    os.environ.setdefault("ENFRINGE_JOBS", "1")


@pytest.fixture(scope="session")
def sky130():
    return load("sky130A")


@pytest.fixture(scope="session")
def nom(sky130):
    return read_rules(rules_path(sky130, "nom"))
