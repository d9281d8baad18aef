PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/installed
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup sim test lg-sweep drift crossings signoff results clean

all: test

# PYTHON ENVIRONMENT
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet numpy scipy matplotlib pytest
	$(PY) -m pip install --quiet --no-deps -e .
	touch $(STAMP)

setup: $(STAMP)

# WHOLE VCO AT TT
sim: $(STAMP)
	signoff sim signoff/cunris.toml nominal --corner tt

# TRIM AND MEASUREMENT TESTS
test: $(STAMP)
	$(PY) -m pytest -q tests

# LONGER SWEEPS, RECORDED UNDER doc/
lg-sweep: $(STAMP)
	$(PY) scripts/lg_sweep.py

drift: $(STAMP)
	$(PY) scripts/drift.py

crossings: $(STAMP)
	$(PY) scripts/crossings.py

# SIGN-OFF OF EVERY CONFIGURATION
signoff: $(STAMP)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# README TABLES FROM THE LAST WHOLE RUN
results: $(STAMP)
	$(PY) scripts/results_table.py build/signoff/cunris

clean:
	rm -rf build
