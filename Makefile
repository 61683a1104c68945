# arraysizer: `make` builds every view from source; `make test` runs the tests, then
# `signoff run` for every block. Run from the project's root.
VENV ?= .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(abspath $(VENV))/bin/python,python3)
# signoff's post scripts call python3: the venv's comes first.
export PATH := $(if $(wildcard $(VENV)/bin/python),$(abspath $(VENV))/bin:,)$(PATH)
BLOCKS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

.PHONY: all build views cmia-views layouts datasheet unit check-tool rules signoff test clean
MADE := build/.made
SOURCES := targets/chip1.toml $(wildcard signoff/*.toml) $(wildcard cells/*.spice) \
  $(shell find arraysizer -name '*.py') \
  $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*)

all: build

# The tool's sizing, views and layout; then signoff's extraction, from which the tool
# adds its post-layout predictions (design review DR6) to build/exccii/sizing.json. Only a
# changed targets file, limits file, committed netlist, generator or kit model runs it again.
build: $(MADE)

$(MADE): $(SOURCES)
	$(PYTHON) -m arraysizer build targets/chip1.toml
	signoff extract signoff/exccii.toml
	$(PYTHON) -m arraysizer postlayout
	touch $@

# Copies the built schematic views over the committed ones (signoff's rebuilt check
# holds them equal). Extraction checks the layout against the committed netlist, so a
# changed design takes this step before `make build`.
views:
	rm -f $(MADE)
	$(PYTHON) -m arraysizer build targets/chip1.toml --no-layout
	cp build/exccii/exccii.spice build/exccii/exccii_zplus.spice \
	  build/exccii/exccii_zminus.spice build/exccii/exccii.sch build/exccii/exccii.sym cells/
	cp build/cmia/cmia.spice build/cmia/cmia.sch build/cmia/cmia.sym \
	  build/cmia/exccii_zminus.sym build/cmia/exccii_zplus.sym cells/

# The amplifier's netlist again from the last build's sizing records, with no simulation
# (the cascode_removed fault's build).
cmia-views:
	rm -f $(MADE)
	$(PYTHON) -m arraysizer netlist
	cp build/cmia/cmia.spice cells/

# The conveyor layouts again from the last build's netlists, with no simulation (the
# guard_ring_deleted fault's build).
layouts:
	rm -f $(MADE)
	$(PYTHON) -m arraysizer layout

# The conveyor datasheet, doc/exccii.md, from the last signoff run.
datasheet:
	$(PYTHON) -m arraysizer.views.datasheet

unit:
	$(PYTHON) -m pytest -q tests

# The amplifier's closed forms against an ngspice run of an EXCCII macromodel.
check-tool:
	$(PYTHON) -m arraysizer.model.crosscheck

# The project's own layout rules on every layout that the build draws.
rules: build
	@set -e; layouts=$$(ls build/gds/*.gds 2>/dev/null || true); \
	  test -n "$$layouts" || { echo "rules: no layout in build/gds"; exit 1; }; \
	  for g in $$layouts; do for rule in wide_spacing guard_rings latchup; do \
	    $(PYTHON) rules/$$rule.py $$g; done; done

# The test run's datasheet goes to build/datasheet/; only `make datasheet` writes doc/.
signoff: build
	$(PYTHON) -m arraysizer.views.datasheet --note-commit
	@set -e; for b in $(BLOCKS); do echo "== signoff run signoff/$$b.toml"; \
	  signoff run signoff/$$b.toml; done
	$(PYTHON) -m arraysizer.views.datasheet --out build/datasheet

test: unit check-tool rules signoff

clean:
	rm -rf build
