# ivage: extraction, states, one target per arc, Liberty per cell and one library per corner

PYTHON ?= python3
VENV := .venv
IVAGE := $(VENV)/bin/python -m ivage
LAUNCH ?=

# cells and corners built so far
CELLS ?= sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor3_4
CORNERS ?= tt_025C_1v80

# Cells whose models miss are still characterised but left out of the written library.
# Each has a row with its measured error in signoff/pending.
LEFT_OUT ?= sky130_fd_sc_hd__nor3_4
LIB_CELLS = $(filter-out $(LEFT_OUT),$(CELLS))

LIBS := $(CORNERS:%=build/lib/%.lib)
JOBS ?= $(shell nproc)

.PHONY: all venv sample map test clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: $(LIBS)

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build/extracted/%.spice: | $(VENV)/ready
	$(LAUNCH) $(IVAGE) extract $*

build/states/%.json build/states/%.mk &: build/extracted/%.spice
	$(LAUNCH) $(IVAGE) states $*

# build/netlists/CORNER/CELL.spice
build/netlists/%.spice: build/extracted/$$(notdir $$*).spice
	$(LAUNCH) $(IVAGE) age $(notdir $*) $(patsubst %/,%,$(dir $*))

build/lib/%.lib: $$(foreach cell,$$(CELLS),build/cells/$$*/$$(cell).lib)
	$(LAUNCH) $(IVAGE) merge $* $(LIB_CELLS)

# per-arc targets, written by the States stage
include $(CELLS:%=build/states/%.mk)

sample: $(LIBS)

map: $(LIBS)
	$(LAUNCH) $(IVAGE) map $(LIBS)

# the CI sample is rebuilt from extraction on; simulation results stay cached under build/cache
test: $(VENV)/ready
	.ci/step pytest $(VENV)/bin/python -m pytest -q tests
	rm -rf build/extracted build/states build/netlists build/arcs build/cells build/lib build/map
	.ci/step sample $(MAKE) --no-print-directory -j $(JOBS) sample
	.ci/step map $(MAKE) --no-print-directory map
	.ci/step pending $(VENV)/bin/python -m ivage.checks.pending signoff/pending
	.ci/step signoff signoff run signoff/ivage.toml

clean:
	rm -rf build
