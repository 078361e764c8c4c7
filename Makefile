# polnyq: plan, netlists and GDS of every cell, merged into one library

VENV ?= .venv
BASE_PYTHON ?= python3
PYTHON ?= $(VENV)/bin/python
SPEC ?= specs/integrator.toml
CELLS = caparray
SOURCES = $(shell find polnyq -name '*.py' -o -name '*.j2')

PLAN = build/plan/integrator.json
NETLISTS = $(CELLS:%=build/netlist/%.spice)
GDS = $(CELLS:%=build/gds/%.gds)

all: netlists gds build/gds/integrator.gds

$(VENV)/bin/python:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'

plan: $(PLAN)
$(PLAN): $(SPEC) $(SOURCES) | $(PYTHON)
	$(PYTHON) -m polnyq plan $(SPEC) -o $@

netlists: $(NETLISTS)
$(NETLISTS) &: $(PLAN)
	$(PYTHON) -m polnyq netlist $(PLAN) -o build/netlist

gds: $(GDS)
$(GDS) &: $(PLAN)
	$(PYTHON) -m polnyq layout $(PLAN) -o build/gds

build/gds/integrator.gds: $(GDS)
	$(PYTHON) -m polnyq merge $@ $(GDS)

check-rings: build/gds/caparray.gds
	$(PYTHON) -m polnyq check-rings build/gds/caparray.gds caparray

test: all | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/integrator.toml

clean:
	rm -rf build

.PHONY: all plan netlists gds check-rings test signoff clean
