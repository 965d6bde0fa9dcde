# ---------------------------------------------------------------------------
# Makefile: environment, flow, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

# RUN_FLAGS=--sampled solves every fourth settling series at ss and ff (CI)
RUN_FLAGS ?=

.PHONY: run test signoff clean

$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

run: $(VENV)/.ready
	$(PY) -m enfringe.cli run $(RUN_FLAGS)

test: $(VENV)/.ready
	$(PY) -m pytest -q

signoff: run
	signoff run signoff/enfringe.toml

clean:
	rm -rf build
