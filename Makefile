# ivage: extraction, states, one target per arc, Liberty per cell and one library per corner

PYTHON ?= python3
VENV := .venv
IVAGE := $(VENV)/bin/python -m ivage
LAUNCH ?=

# Every ivage command writes under BUILD. Simulation results go to IVAGE_CACHE where it is set, and
# otherwise to the user's cache folder ($XDG_CACHE_HOME/ivage, else $HOME/.cache/ivage), which every
# checkout, commit and signoff fault copy of this user shares.
BUILD ?= build
export IVAGE_BUILD := $(BUILD)

# cells and corners built so far, and the CI sample
CELLS ?= sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__maj3_1 \
	sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__a222oi_1
CORNERS ?= tt_025C_1v80 tt_025C_1v80_nbti_1y_sp50 tt_025C_1v80_nbti_3y_sp50 tt_025C_1v80_nbti_10y_sp50 \
	tt_025C_1v80_nbti_10y_dc tt_100C_1v80 tt_100C_1v80_nbti_10y_sp50 tt_100C_1v80_nbti_10y_dc \
	ss_100C_1v60 ss_100C_1v60_nbti_10y_sp50 ss_100C_1v60_nbti_10y_dc ff_n40C_1v95 ff_n40C_1v95_nbti_10y_sp50 \
	tt_125C_1v80 tt_125C_1v80_nbti_10y_sp50 tt_n40C_1v80 tt_n40C_1v80_nbti_10y_sp50 \
	tt_150C_1v80 tt_150C_1v80_nbti_10y_dc
SAMPLE_CELLS := sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__fa_1
SAMPLE_CORNERS := tt_025C_1v80 tt_025C_1v80_nbti_10y_sp50
# the nineteen corners of the release set, listed in signoff/release.toml and signoff/release_*.toml
RELEASE_CORNERS := tt_025C_1v80 tt_025C_1v80_nbti_1y_sp50 tt_025C_1v80_nbti_3y_sp50 \
	tt_025C_1v80_nbti_10y_sp50 tt_025C_1v80_nbti_10y_dc tt_100C_1v80 tt_100C_1v80_nbti_10y_sp50 \
	tt_100C_1v80_nbti_10y_dc ss_100C_1v60 ss_100C_1v60_nbti_10y_sp50 ss_100C_1v60_nbti_10y_dc \
	ff_n40C_1v95 ff_n40C_1v95_nbti_10y_sp50 tt_125C_1v80 tt_125C_1v80_nbti_10y_sp50 tt_n40C_1v80 \
	tt_n40C_1v80_nbti_10y_sp50 tt_150C_1v80 tt_150C_1v80_nbti_10y_dc

# Cells whose models miss are still characterised but left out of the written library:
# LEFT_OUT at every corner, LEFT_OUT_CORNER at one. Each has a row with its measured error
# in signoff/pending. An aged corner holds the cells of its fresh partner's library, no more, and
# characterises only those.
LEFT_OUT ?=
LEFT_OUT_ss_100C_1v60 ?= sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1
LEFT_OUT_ff_n40C_1v95 ?= sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__mux2i_2 \
	sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__a222oi_1
lib_cells = $(filter-out $(LEFT_OUT) $(LEFT_OUT_$(1)) $(LEFT_OUT_$(call operating_point,$(1))),$(CELLS))
corner_cells = $(if $(findstring _nbti_,$(1)),$(call lib_cells,$(1)),$(CELLS))

LIBS := $(CORNERS:%=$(BUILD)/lib/%.lib)
JOBS ?= $(shell nproc)

.PHONY: all venv peer-venv peer peer-probe sample study map check-aging derate path playback ring fit-test check-ring bench release test clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: $(LIBS)

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# CharLib and PySpice for `make peer`, apart from .venv because charlib 1.0.0 pins numpy below 2
PEER_VENV := .venv-peer
peer-venv: $(PEER_VENV)/ready

$(PEER_VENV)/ready: peer-requirements.txt
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install -q -r peer-requirements.txt
	touch $@

$(BUILD)/extracted/%.spice: | $(VENV)/ready
	$(LAUNCH) $(IVAGE) extract $*

# netlist variants of the extraction study
STUDY_VARIANTS := flow nrd0 nodiffr uniform rc c
define variant_rule
$(BUILD)/extracted/$(1)/%.spice: | $(VENV)/ready
	$$(LAUNCH) $$(IVAGE) extract $$* --parasitics $(1)
endef
$(foreach variant,$(filter-out rc,$(STUDY_VARIANTS)),$(eval $(call variant_rule,$(variant))))

$(BUILD)/states/%.json $(BUILD)/states/%.mk &: $(BUILD)/extracted/%.spice
	$(LAUNCH) $(IVAGE) states $*

# CORNER/CELL paths: the corner, its operating point and its profile
corner_of = $(patsubst %/,%,$(dir $(1)))
operating_point = $(firstword $(subst _nbti_, ,$(1)))
profile_of = $(lastword $(subst _, ,$(1)))

# $(BUILD)/states/bias/OPERATING_POINT/CELL.json
$(BUILD)/states/bias/%.json: $(BUILD)/extracted/$$(notdir $$*).spice $(BUILD)/states/$$(notdir $$*).json
	$(LAUNCH) $(IVAGE) states $(notdir $*) --corner $(call corner_of,$*)

# $(BUILD)/stress/CORNER/CELL.csv
$(BUILD)/stress/%.csv: $(BUILD)/states/bias/$$(call operating_point,$$(call corner_of,$$*))/$$(notdir $$*).json \
		corners/nbti.toml corners/$$(call profile_of,$$(call corner_of,$$*)).toml
	$(LAUNCH) $(IVAGE) stress $(notdir $*) $(call corner_of,$*)

# $(BUILD)/netlists/CORNER/CELL.spice, aged where the corner names a stress
$(BUILD)/netlists/%.spice: $(BUILD)/extracted/$$(notdir $$*).spice $$(if $$(findstring _nbti_,$$*),$(BUILD)/stress/$$*.csv)
	$(LAUNCH) $(IVAGE) age $(notdir $*) $(call corner_of,$*)

$(BUILD)/lib/%.lib: $$(foreach cell,$$(call corner_cells,$$*),$(BUILD)/cells/$$*/$$(cell).lib)
	$(LAUNCH) $(IVAGE) merge $* $(call lib_cells,$*)

# per-arc targets, written by the States stage
# Goals that build no arc skip them, because make would otherwise extract every cell and run
# States before it starts (the planted faults run check-aging in fresh copies five times).
NO_ARC_GOALS := bench check-aging ring fit-test check-ring venv peer-venv test clean
ifneq ($(MAKECMDGOALS),)
ifeq ($(filter-out $(NO_ARC_GOALS),$(MAKECMDGOALS)),)
SKIP_ARCS := 1
endif
endif
ifndef SKIP_ARCS
include $(CELLS:%=$(BUILD)/states/%.mk)

# An aged arc starts from the final grid of its fresh partner. These rules name the partner as a
# prerequisite and take their recipe from the pattern rules of the States files, which make cannot
# chain into themselves.
define partner_rule
$(BUILD)/arcs/$(1)/$(2)/$(3).json: $(BUILD)/arcs/$(call operating_point,$(1))/$(2)/$(3).json
endef
$(foreach corner,$(CORNERS),$(if $(findstring _nbti_,$(corner)),$(foreach cell,$(call corner_cells,$(corner)),\
	$(foreach arc,$(ARCS_$(cell)),$(eval $(call partner_rule,$(corner),$(cell),$(arc)))))))
endif

sample: $(LIBS)

# $(BUILD)/study/VARIANT/CELL/ARC.json, each arc on the kit grid
path_word = $(word $(1),$(subst /, ,$(2)))
variant_netlist = $(BUILD)/extracted/$(if $(filter rc,$(1)),,$(1)/)$(2).spice
$(BUILD)/study/%.json: $$(call variant_netlist,$$(call path_word,1,$$*),$$(call path_word,2,$$*)) \
		$(BUILD)/states/$$(call path_word,2,$$*).json
	$(LAUNCH) $(IVAGE) study $(call path_word,2,$*) $(call path_word,1,$*) $(call path_word,3,$*)

STUDY_ARCS = $(foreach variant,$(STUDY_VARIANTS),$(foreach cell,$(CELLS),\
	$(foreach arc,$(ARCS_$(cell)),$(BUILD)/study/$(variant)/$(cell)/$(arc).json)))

study: $$(STUDY_ARCS)
	$(IVAGE) study --devices
	$(IVAGE) study --report

# The ss and ff misses: every arc of the product's netlists on the kit grid at both corners, with the
# combined models and with the kit's original corner models, in $(BUILD)/study/rc/CORNER/MODELS/CELL/ARC.json.
# The rules are explicit, so they win over the variants' pattern rule above, which also matches these paths.
CAUSE_CORNERS := ss_100C_1v60 ff_n40C_1v95
CAUSE_MODELS := combined original
define cause_rule
$(BUILD)/study/rc/$(1)/$(2)/$(3)/$(4).json: $(BUILD)/extracted/$(3).spice $(BUILD)/states/$(3).json
	$$(LAUNCH) $$(IVAGE) study $(3) rc $(4) --corner $(1) --models $(2)
endef
CAUSE_ARCS := $(foreach corner,$(CAUSE_CORNERS),$(foreach models,$(CAUSE_MODELS),$(foreach cell,$(CELLS),\
	$(foreach arc,$(ARCS_$(cell)),$(BUILD)/study/rc/$(corner)/$(models)/$(cell)/$(arc).json))))
$(foreach corner,$(CAUSE_CORNERS),$(foreach models,$(CAUSE_MODELS),$(foreach cell,$(CELLS),\
	$(foreach arc,$(ARCS_$(cell)),$(eval $(call cause_rule,$(corner),$(models),$(cell),$(arc)))))))

.PHONY: study-corners
study-corners: $(CAUSE_ARCS)
	$(IVAGE) study --corners-report

map: $(LIBS)
	$(LAUNCH) $(IVAGE) map $(LIBS)

check-aging: | $(VENV)/ready
	$(IVAGE) check aging

# the derate report of every aged corner of CORNERS against its fresh partner, in $(BUILD)/reports
AGED_CORNERS = $(foreach corner,$(CORNERS),$(if $(findstring _nbti_,$(corner)),$(corner)))
derate: $$(foreach corner,$$(AGED_CORNERS),$(BUILD)/lib/$$(corner).lib $(BUILD)/lib/$$(call operating_point,$$(corner)).lib)
	$(LAUNCH) $(IVAGE) derate $(AGED_CORNERS)

# The adder's late and early paths in OpenSTA against the same netlist of extracted cells in ngspice, at the
# sample's aged corner and its fresh partner. The adder is mapped once, onto the fresh library, and timed with
# both. One target per corner, so the two corners' ngspice runs go in parallel.
PATH_CORNERS := tt_025C_1v80 tt_025C_1v80_nbti_10y_sp50
PATH_DESIGN := designs/adder4.v

# $(BUILD)/map/sky130_fd_sc_hd__OPERATING_POINT/adder4.json, written beside the Verilog netlist
$(BUILD)/map/sky130_fd_sc_hd__%/adder4.json: $(BUILD)/lib/%.lib
	$(LAUNCH) $(IVAGE) map $< --design $(PATH_DESIGN)

$(BUILD)/path/%.json: $(BUILD)/lib/%.lib $(BUILD)/map/sky130_fd_sc_hd__$$(call operating_point,$$*)/adder4.json \
		sta/adder4.sdc sta/path.tcl
	$(LAUNCH) $(IVAGE) path $*

# the short paths into fanouts of real input pins, at the same corners
FANOUT_INPUTS := sta/fanout.toml $(wildcard sta/fanout/*.sdc designs/fanout/*.v) sta/path.tcl
$(BUILD)/path/fanout/%.json: $(BUILD)/lib/%.lib $(FANOUT_INPUTS)
	$(LAUNCH) $(IVAGE) path --fanout $*

path: $(PATH_CORNERS:%=$(BUILD)/path/%.json) $(PATH_CORNERS:%=$(BUILD)/path/fanout/%.json)
	$(IVAGE) path --report $(PATH_CORNERS)

# the fresh library plus the derate Tcl against the aged library, at every aged corner of CORNERS, after
# the derate report has written the Tcl; the adder is played back where the fresh library holds fa_1
PATH_CELL := sky130_fd_sc_hd__fa_1
playback: derate $$(foreach corner,$$(AGED_CORNERS),$$(if $$(filter $(PATH_CELL),$$(call lib_cells,$$(call operating_point,$$(corner)))),\
		$(BUILD)/map/sky130_fd_sc_hd__$$(call operating_point,$$(corner))/adder4.json))
	$(IVAGE) playback $(AGED_CORNERS)

# The ring of clkinv_8 at every stress year of each operating point, and each point's sensitivity curve,
# one ngspice run a target. `ivage ring` then writes the table, the curve and the plot from the cache.
# The curve's point at 0 mV runs the fresh ring's deck, so it has no target of its own.
RING_CELL := sky130_fd_sc_hd__clkinv_8
RING_POINTS := tt_025C_1v80 tt_125C_1v80
RING_YEARS := 0p1 0p3 1 3 10
RING_SHIFTS_MV := 37.5 75 112.5 150 187.5 225 262.5 300
RING_CORNERS := $(RING_POINTS) $(foreach point,$(RING_POINTS),$(foreach years,$(RING_YEARS),$(point)_nbti_$(years)y_sp50))
RING_RUNS := $(RING_CORNERS:%=$(BUILD)/ring/runs/%.json) \
	$(foreach point,$(RING_POINTS),$(RING_SHIFTS_MV:%=$(BUILD)/ring/curve/$(point)/%mV.json))

$(BUILD)/ring/runs/%.json: $(BUILD)/netlists/%/$(RING_CELL).spice
	$(LAUNCH) $(IVAGE) ring --corner $*

# $(BUILD)/ring/curve/OPERATING_POINT/SHIFTmV.json
$(BUILD)/ring/curve/%mV.json: $(BUILD)/extracted/$(RING_CELL).spice
	$(LAUNCH) $(IVAGE) ring --curve $(call corner_of,$*) --shift $(notdir $*)

$(BUILD)/ring/frequency.csv: $(RING_RUNS)
	$(LAUNCH) $(IVAGE) ring

ring: $(BUILD)/ring/frequency.csv

fit-test: $(BUILD)/ring/frequency.csv
	$(LAUNCH) $(IVAGE) fit --test

# the ring against the Liberty of clkinv_8 at the sample's aged corner and its fresh partner
check-ring: $(BUILD)/ring/frequency.csv
	$(IVAGE) check ring tt_025C_1v80_nbti_10y_sp50

# CharLib on the fresh extracted netlists of PEER_CELLS at tt_025C_1v80, one target per job (an output, a side
# state of each of its pins and a slew row of the kit grid), each job running CharLib and then our deck on the
# same points; then the gap arc by arc and the cost of each. PEER_SUBGRID picks the kit grid's slew and load
# indices (0,6:0,6 is its corners); empty runs the whole grid. `make peer-probe` adds the direct runs of both
# decks at the worst point of each cell and table (one target per cell), and writes the report again.
PEER_CELLS ?= $(CELLS)
PEER_SUBGRID ?=
PEER_CORNER := tt_025C_1v80
PEER_INPUTS = $(foreach cell,$(PEER_CELLS),$(BUILD)/netlists/$(PEER_CORNER)/$(cell).spice $(BUILD)/states/$(cell).json)
peer: $(PEER_VENV)/ready $$(PEER_INPUTS) $(BUILD)/lib/$(PEER_CORNER).lib
	$(IVAGE) peer plan $(PEER_CELLS) $(if $(PEER_SUBGRID),--subgrid $(PEER_SUBGRID))
	$(MAKE) --no-print-directory -f $(BUILD)/peer/jobs.mk -j $(JOBS) IVAGE="$(IVAGE)" LAUNCH="$(LAUNCH)"
	$(IVAGE) peer report

PEER_PROBES := $(PEER_CELLS:%=peer-probe-%)
peer-probe: $(PEER_PROBES)
	$(IVAGE) peer report

peer-probe-%: $(PEER_VENV)/ready
	$(IVAGE) peer probe $*

# one fresh corner of all CELLS from an empty cache, with its CPU and points per arc
BENCH_CORNER ?= ss_100C_1v60
bench: | $(VENV)/ready
	$(IVAGE) bench $(BENCH_CORNER) --build $(BUILD)/bench --jobs $(JOBS)

# The CI sample is rebuilt from extraction on, ahead of pytest, whose runs of the same cells then
# read its points from the cache. pytest writes in a build folder of its own, so that nothing it
# writes reaches the libraries that signoff reads. The timed paths and the open list come last and
# both run before the recipe fails on either, so that a missed path still shows every other step.
test: $(VENV)/ready $(PEER_VENV)/ready
	rm -rf $(BUILD)/peer $(BUILD)/extracted $(BUILD)/states $(BUILD)/stress $(BUILD)/vth0 $(BUILD)/netlists $(BUILD)/arcs $(BUILD)/cells $(BUILD)/lib $(BUILD)/map $(BUILD)/ring $(BUILD)/path $(BUILD)/playback $(BUILD)/sta $(BUILD)/pytest
	.ci/step sample $(MAKE) --no-print-directory -j $(JOBS) sample ring CELLS="$(SAMPLE_CELLS)" CORNERS="$(SAMPLE_CORNERS)"
	.ci/step pytest env IVAGE_BUILD=$(BUILD)/pytest $(VENV)/bin/python -m pytest -q --durations=25 tests
	.ci/step map $(MAKE) --no-print-directory map CELLS="$(SAMPLE_CELLS)" CORNERS="$(SAMPLE_CORNERS)"
	.ci/step check-aging $(MAKE) --no-print-directory check-aging
	.ci/step derate $(MAKE) --no-print-directory derate CELLS="$(SAMPLE_CELLS)" CORNERS="$(SAMPLE_CORNERS)"
	.ci/step check-derate $(IVAGE) check derate $(filter %_nbti_10y_sp50,$(SAMPLE_CORNERS))
	.ci/step playback $(IVAGE) playback $(filter %_nbti_10y_sp50,$(SAMPLE_CORNERS))
	.ci/step check-ring $(MAKE) --no-print-directory check-ring
	.ci/step fit-test $(MAKE) --no-print-directory fit-test
	.ci/step peer $(MAKE) --no-print-directory peer PEER_CELLS=sky130_fd_sc_hd__clkinv_8 PEER_SUBGRID=0,6:0,6 \
		CELLS="$(SAMPLE_CELLS)" CORNERS="$(SAMPLE_CORNERS)"
	.ci/step signoff signoff run signoff/ivage.toml
	.ci/step path $(MAKE) --no-print-directory -k -j $(JOBS) path CELLS="$(SAMPLE_CELLS)" CORNERS="$(SAMPLE_CORNERS)"; \
	path=$$?; .ci/step pending $(VENV)/bin/python -m ivage.checks.pending signoff/pending; \
	pending=$$?; test $$path = 0 && test $$pending = 0

# the release set of nineteen corners, signed off outside CI, with the ring checked against both of its
# ten-year libraries. A corner that writes fewer cells than the rest has its own configuration, because
# signoff judges every listed cell at every corner.
release: $(RELEASE_CORNERS:%=$(BUILD)/lib/%.lib) ring
	$(MAKE) --no-print-directory playback CORNERS="$(RELEASE_CORNERS)"
	$(IVAGE) check ring tt_025C_1v80_nbti_10y_sp50
	$(IVAGE) check ring tt_125C_1v80_nbti_10y_sp50
	signoff run signoff/release_ss_100C_1v60.toml
	signoff run signoff/release_ff_n40C_1v95.toml
	signoff run signoff/release.toml

clean:
	rm -rf $(BUILD)
