# ---------------------------------------------------------------------------
# conftest.py: the installed kit and its OpenRCX rules
# ---------------------------------------------------------------------------

import os

# Under pytest-xdist each worker holds one core, so its job pools take one worker where
# a test names no count of its own, and BLAS one thread: OpenBLAS threads spin while they
# wait, and a second one a worker doubled the CPU time of the suite on 2 cores.
if os.environ.get("PYTEST_XDIST_WORKER"):
    os.environ.setdefault("ENFRINGE_JOBS", "1")
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")

import pytest  # noqa: E402

from enfringe.kit import load  # noqa: E402
from enfringe.rc.openrcx import read_rules, rules_path  # noqa: E402


@pytest.fixture(scope="session")
def sky130():
    return load("sky130A")


@pytest.fixture(scope="session")
def nom(sky130):
    return read_rules(rules_path(sky130, "nom"))


# the longest files start first, so that neither worker ends alone on one of them
LONGEST_FIRST = ("test_wide_buses.py", "test_cells_ngspice.py", "test_stage.py", "test_flow.py")


def pytest_collection_modifyitems(items):
    rank = {name: number for number, name in enumerate(LONGEST_FIRST)}
    items.sort(key=lambda item: rank.get(item.path.name, len(rank)))
