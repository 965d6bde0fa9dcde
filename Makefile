# ---------------------------------------------------------------------------
# Makefile: environment, flow, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

# CI passes --scope ci, which takes the fixed samples named in ci/samples.toml
RUN_ARGS ?=

# one test file a worker, each worker a job pool of one
TEST_WORKERS ?= $(shell nproc)

.PHONY: run test signoff clean

$(VENV)/.ready: pyproject.toml ci/constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -c ci/constraints.txt -e '.[test]'
	touch $@

run: $(VENV)/.ready
	$(PY) -m enfringe.cli run $(RUN_ARGS)

test: $(VENV)/.ready
	$(PY) -m pytest -q -n $(TEST_WORKERS) --dist loadfile

signoff: run
	signoff run signoff/enfringe.toml

clean:
	rm -rf build
