PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
STAMP := $(VENV)/installed
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup sim test lg-sweep drift crossings step-study signoff results datasheet layout extract layout-png clean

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
sim: extract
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

step-study: extract
	$(PY) scripts/step_study.py

# SIGN-OFF OF EVERY CONFIGURATION
signoff: $(STAMP)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# README TABLES FROM THE LAST WHOLE RUN
results: $(STAMP)
	$(PY) scripts/results_table.py build/signoff/cunris

datasheet: $(STAMP)
	$(PY) scripts/datasheet.py build/signoff/cunris

# DRAWN CORE
# Magic writes no EXTBlock over rppd, so it is added to the GDS afterwards.
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/core_layout.tcl < /dev/null
	klayout -b -r scripts/core_extblock.py -rd gds=build/layout/core.gds

# The extracted core as signoff/cunris.toml simulates it. The kit's RF-mode
# MOS costs CPU per instance, so parallel fingers are merged back into one
# device with m, as the schematic has them.
extract: layout $(STAMP)
	signoff extract signoff/core.toml core
	$(PY) scripts/core_reduce.py build/extracted/core.spice build/extracted/core_reduced.spice

# doc/core_layout.png is generated from the drawn core
layout-png: layout
	klayout -b -r scripts/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

clean:
	rm -rf build
