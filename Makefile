# arraysizer: `make` builds every view from source; `make test` runs the tests, then
# `signoff run` for every block. Run from the project's root.
VENV ?= .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(abspath $(VENV))/bin/python,python3)
# signoff's post scripts call python3: the venv's comes first.
export PATH := $(if $(wildcard $(VENV)/bin/python),$(abspath $(VENV))/bin:,)$(PATH)
BLOCKS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

.PHONY: all build views unit check-tool signoff test clean

all: build

build:
	$(PYTHON) -m arraysizer build targets/chip1.toml

# Copies the built schematic views over the committed ones (signoff's rebuilt check
# holds them equal).
views: build
	cp build/exccii/exccii.spice cells/exccii.spice

unit:
	$(PYTHON) -m pytest -q tests

# The amplifier's closed forms against an ngspice run of an EXCCII macromodel.
check-tool:
	$(PYTHON) -m arraysizer.model.crosscheck

signoff: build
	@set -e; for b in $(BLOCKS); do echo "== signoff run signoff/$$b.toml"; \
	  signoff run signoff/$$b.toml; done

test: unit check-tool signoff

clean:
	rm -rf build
