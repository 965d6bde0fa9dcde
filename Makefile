# ---------------------------------------------------------------------------
# Makefile: environment, flow, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

# CI passes --solver-scope ci, which solves a fixed list of families only, and
# --stage-lengths ci, which keeps two of the four stage lengths
RUN_ARGS ?=

.PHONY: run test signoff clean

$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

run: $(VENV)/.ready
	$(PY) -m enfringe.cli run $(RUN_ARGS)

test: $(VENV)/.ready
	$(PY) -m pytest -q

signoff: run
	signoff run signoff/enfringe.toml

clean:
	rm -rf build
