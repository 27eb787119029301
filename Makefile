# flop-slack job control. Every recipe that runs ngspice is prefixed with $(RUN), so a
# cluster run sets RUN="srun -n1 -c1".

RUN ?=
BUILD := build
# the Python side reads the same build folder
export FLOP_SLACK_BUILD = $(BUILD)
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
FLOP := $(PYTHON) -m flop_slack.cli

SAMPLE_CVS := tt_1v80 tt_0v80
# further cvs with their own targets for a voltage sweep, outside `sample`
SWEEP_CVS ?=
# WARM=1 seeds each constraint and pulse part from the same part at the cv 0.1 V above
# (flop_slack/seed.py). That record is read when it is there and is never a prerequisite.
# `cells` and `ci-sample` clear it, so the committed samples and CI's run cold.
WARM ?=
CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtp_1 \
	sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__clkbuf_4 \
	sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__inv_1 \
	sky130_fd_sc_hd__nand2_1
SAMPLE_CELLS := $(CELLS)
EXTRACTED := $(CELLS)
PINCAP_CV := tt_1v80

# Each cell's parts, and those whose tables the unseen-point check runs on, as
# flop_slack/cells.py lists them (tests/test_cells.py holds the two equal).
PARTS_sky130_fd_sc_hd__dfxtp_1 := nldm setup_rise setup_fall hold_rise hold_fall pulse_clk pins
UNSEEN_sky130_fd_sc_hd__dfxtp_1 := setup_rise setup_fall hold_rise hold_fall pulse_clk
PARTS_sky130_fd_sc_hd__dfrtp_2 := nldm clear setup_rise setup_fall hold_rise hold_fall \
	recovery_rise removal_rise pulse_clk pulse_reset pins
UNSEEN_sky130_fd_sc_hd__dfrtp_2 := setup_rise setup_fall hold_rise hold_fall recovery_rise \
	removal_rise pulse_clk pulse_reset
PARTS_sky130_fd_sc_hd__dlxtp_1 := nldm data setup_rise setup_fall hold_rise hold_fall pulse_gate pins
UNSEEN_sky130_fd_sc_hd__dlxtp_1 := setup_rise setup_fall hold_rise hold_fall pulse_gate
PARTS_sky130_fd_sc_hd__sdfxtp_1 := nldm D_setup_rise D_setup_fall D_hold_rise D_hold_fall \
	SCD_setup_rise SCD_setup_fall SCD_hold_rise SCD_hold_fall SCE_setup_rise SCE_setup_fall \
	SCE_hold_rise SCE_hold_fall pulse_clk pins
UNSEEN_sky130_fd_sc_hd__sdfxtp_1 := D_setup_rise D_setup_fall D_hold_rise D_hold_fall \
	SCD_setup_rise SCD_setup_fall SCD_hold_rise SCD_hold_fall SCE_setup_rise SCE_setup_fall \
	SCE_hold_rise SCE_hold_fall pulse_clk
PARTS_sky130_fd_sc_hd__edfxtp_1 := nldm D_setup_rise D_setup_fall D_hold_rise D_hold_fall \
	DE_setup_rise DE_setup_fall DE_hold_rise DE_hold_fall pulse_clk pins
UNSEEN_sky130_fd_sc_hd__edfxtp_1 := D_setup_rise D_setup_fall D_hold_rise D_hold_fall \
	DE_setup_rise DE_setup_fall DE_hold_rise DE_hold_fall pulse_clk
# combinational cells: an arc a part, and no constraint tables
PARTS_sky130_fd_sc_hd__clkbuf_4 := arc_A pins
PARTS_sky130_fd_sc_hd__mux2_2 := arc_A0 arc_A1 arc_S_positive arc_S_negative pins
PARTS_sky130_fd_sc_hd__a21oi_1 := arc_A1 arc_A2 arc_B1 pins
PARTS_sky130_fd_sc_hd__inv_1 := arc_A pins
PARTS_sky130_fd_sc_hd__nand2_1 := arc_A arc_B pins

# What the characterisation parts are made from, and what the library step adds. Both
# lists are the inputs whose SHA-256 each per-cell library records (flop_slack/provenance.py);
# the command line, gates, merge and result tables are not among them.
SOURCES := $(addprefix flop_slack/,__init__.py bench.py bisect.py cells.py characterise.py config.py \
	constraint.py delay.py flop.py function.py kit.py latch.py logic.py measure.py pulse.py seed.py \
	stimulus.py table.py unseen.py) $(wildcard flop_slack/spice/*.py \
	flop_slack/decks/*.sp) flop_slack/liberty/__init__.py flop_slack/liberty/shipped.py \
	config/cells.toml config/corners.toml
LIBRARY_SOURCES := flop_slack/library.py flop_slack/liberty/writer.py flop_slack/provenance.py

EXTRACT_SOURCES := flop_slack/extract.py flop_slack/kit.py flop_slack/templates/extract.tcl

corner_of = $(firstword $(subst _, ,$(1)))

.PHONY: sample cells ci-sample subset-libraries samples test libraries extract check-unseen check-limits check-pending check-pincap \
	check-mapping check-states committed-states \
	check-inputs clean
.SECONDARY:
.DELETE_ON_ERROR:

sample: libraries check-unseen check-limits check-pending check-mapping check-states \
	$(if $(filter $(PINCAP_CV),$(SAMPLE_CVS)),check-pincap)

# every cell at every sample cv, outside CI
cells:
	$(MAKE) sample SAMPLE_CELLS="$(CELLS)" WARM=

# The CI subset: the parts that .ci/run rebuilds at CI_CV, chosen by measured cost so that
# CI ends within 45 minutes on 2 cores (doc/results.rst). It holds the clear, recovery,
# removal, latch setup, latch hold and GATE pulse-width groups, edfxtp_1's DE setup group
# (both pass rules over two side states) and the arcs of the two support cells, so that
# Yosys can map onto the rebuilt library. The clear arc's and the support cells' tables give
# the kit comparison at tt_1v80. A constraint group needs both of its parts.
CI_CV := tt_1v80
CI_CELLS := sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__edfxtp_1 \
	sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
CI_PARTS_sky130_fd_sc_hd__dfrtp_2 := clear recovery_rise removal_rise pins
CI_PARTS_sky130_fd_sc_hd__dlxtp_1 := setup_rise setup_fall hold_rise hold_fall pulse_gate pins
CI_PARTS_sky130_fd_sc_hd__edfxtp_1 := DE_setup_rise DE_setup_fall pins
CI_PARTS_sky130_fd_sc_hd__inv_1 := arc_A pins
CI_PARTS_sky130_fd_sc_hd__nand2_1 := arc_A arc_B pins
ci_overrides = $(foreach cell,$(CI_CELLS),PARTS_$(cell)="$(CI_PARTS_$(cell))" \
	UNSEEN_$(cell)="$(filter $(UNSEEN_$(cell)),$(CI_PARTS_$(cell)))")

# Its own build folder keeps its records and libraries apart from a full run's, whose part
# lists differ. It simulates the committed netlists, which make check-inputs holds to a fresh
# extraction, because Magic moves the sixth digit between extractions and a refinement
# midpoint at its limit then comes and goes between CI runs.
ci-sample: | $(SETUP)
	rm -rf $(BUILD)/ci/extract
	mkdir -p $(BUILD)/ci/extract
	cp $(foreach cell,$(sort $(CI_CELLS) sky130_fd_sc_hd__inv_1),samples/netlists/$(cell).spice) \
		$(BUILD)/ci/extract/
	$(MAKE) sample BUILD=$(BUILD)/ci SAMPLE_CVS=$(CI_CV) SAMPLE_CELLS="$(CI_CELLS)" WARM= \
		$(ci_overrides)

# the subset's libraries from the records of a full run, committed under samples/subset/
subset-libraries: $(foreach cell,$(CI_CELLS),$(BUILD)/char/$(CI_CV)/$(cell).json \
		$(BUILD)/char/$(CI_CV)/$(cell).unseen.json) | $(SETUP)
	$(foreach cell,$(CI_CELLS),\
		$(FLOP) merge $(cell) $(CI_CV) --name subset --parts $(CI_PARTS_$(cell)) && \
		$(FLOP) merge-unseen $(cell) $(CI_CV) --name subset \
			--parts $(filter $(UNSEEN_$(cell)),$(CI_PARTS_$(cell))) && \
		$(FLOP) liberty $(cell) $(CI_CV) --name subset &&) true

test: $(SETUP)
	$(PYTHON) -m pytest -q

$(SETUP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

libraries: $(foreach cv,$(SAMPLE_CVS),$(BUILD)/lib/$(cv).lib)

extract: $(foreach cell,$(EXTRACTED),$(BUILD)/extract/$(cell).spice)

$(BUILD)/extract/%.spice: $(EXTRACT_SOURCES) | $(SETUP)
	$(PYTHON) -m flop_slack.extract $* --out $(BUILD)/extract

$(BUILD)/char/%/fo4.json: $(BUILD)/extract/sky130_fd_sc_hd__inv_1.spice $(SOURCES) | $(SETUP)
	$(RUN) $(FLOP) fo4 $*

# One target per cv, cell and part; the slew index scales with FO4 at 1.80 V of the corner,
# and every part's load index ends at the cell's own top load. The part rules are static
# pattern rules over the part lists, because with a plain pattern make 4.4 takes a missing
# CELL.PART.unseen.json for a part named PART.unseen and characterises it.
define cell_rules
$(foreach part,$(UNSEEN_$(2)),$(BUILD)/char/$(1)/$(2).$(part).unseen.json): \
		$(BUILD)/char/$(1)/$(2).%.unseen.json: $(BUILD)/char/$(1)/$(2).%.json
	$$(RUN) $$(FLOP) unseen $(2) $(1) $$*

$(BUILD)/char/$(1)/$(2).load.json: $(BUILD)/extract/$(2).spice $(BUILD)/char/$(1)/fo4.json \
		$(BUILD)/char/$(call corner_of,$(1))_1v80/fo4.json $(SOURCES)
	$$(RUN) $$(FLOP) load $(2) $(1)

$(foreach part,$(PARTS_$(2)),$(BUILD)/char/$(1)/$(2).$(part).json): \
		$(BUILD)/char/$(1)/$(2).%.json: $(BUILD)/char/$(1)/$(2).load.json
	$$(RUN) $$(FLOP) characterise $(2) $(1) $$* $$(if $$(filter 1,$$(WARM)),--warm)

$(BUILD)/char/$(1)/$(2).json: $(foreach part,load $(PARTS_$(2)),$(BUILD)/char/$(1)/$(2).$(part).json)
	$$(FLOP) merge $(2) $(1) --parts $(PARTS_$(2))

# a combinational cell has no unseen parts, so this rule needs the venv of its own
$(BUILD)/char/$(1)/$(2).unseen.json: $(foreach part,$(UNSEEN_$(2)),$(BUILD)/char/$(1)/$(2).$(part).unseen.json) \
		| $(SETUP)
	$$(FLOP) merge-unseen $(2) $(1) --parts $(UNSEEN_$(2))

# every side state of the cell's written groups that stand for two or more, at their grid
# nodes; with STATES_LIB set, against the per-cell libraries in that folder
$(BUILD)/states/$(1)/$(2).json: $(if $(STATES_LIB),$(BUILD)/char/$(1)/$(2).load.json,$(BUILD)/lib/$(1)/$(2).json)
	$$(RUN) $$(FLOP) states $(2) $(1) $(if $(STATES_LIB),--library $(STATES_LIB)/$(1)/$(2).lib)

# the cell's own library and its outcome; the outcome is the target, as a cell left out
# has no library
$(BUILD)/lib/$(1)/$(2).json: $(BUILD)/char/$(1)/$(2).json $(BUILD)/char/$(1)/$(2).unseen.json \
		$(LIBRARY_SOURCES)
	$$(FLOP) liberty $(2) $(1)
endef

define cv_rules
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(1),$(cell))))
$(BUILD)/lib/$(1).lib: $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/lib/$(1)/$(cell).json) FORCE
	$$(FLOP) merge-liberty $(1) $(SAMPLE_CELLS)
endef

$(foreach cv,$(SAMPLE_CVS) $(filter-out $(SAMPLE_CVS),$(SWEEP_CVS)),$(eval $(call cv_rules,$(cv))))

check-unseen: libraries | $(SETUP)
	$(FLOP) check-unseen $(SAMPLE_CVS)

check-limits: libraries | $(SETUP)
	$(RUN) $(FLOP) check-limits $(SAMPLE_CVS)

check-pending: libraries | $(SETUP)
	$(FLOP) check-pending $(SAMPLE_CVS)

# The cells whose groups stand for two or more side states, as flop_slack/states.py finds
# them (tests/test_states_check.py holds the two equal)
STATE_CELLS := sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 \
	sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__a21oi_1
STATES_LIB ?=
checked_states = $(filter $(STATE_CELLS),$(SAMPLE_CELLS))

# every side state against the written groups; a miss stands in signoff/pending
check-states: $(foreach cv,$(SAMPLE_CVS),$(foreach cell,$(checked_states),$(BUILD)/states/$(cv)/$(cell).json)) | $(SETUP)
	$(FLOP) check-states $(SAMPLE_CVS) --cells $(checked_states)

# the same check on the committed samples, simulated on the netlists they were made from
committed-states: | $(SETUP)
	rm -rf $(BUILD)/committed/extract
	mkdir -p $(BUILD)/committed/extract
	cp samples/netlists/*.spice $(BUILD)/committed/extract/
	$(MAKE) check-states BUILD=$(BUILD)/committed STATES_LIB=samples

# Yosys maps a counter onto each written library and Icarus compares it with the RTL
check-mapping: libraries | $(SETUP)
	$(FLOP) check-mapping $(foreach cv,$(SAMPLE_CVS),$(BUILD)/lib/$(cv).lib)

# After `make cells` and `make subset-libraries`: the files to commit under samples/, with
# the netlists they were made from
samples:
	mkdir -p $(foreach cv,$(SAMPLE_CVS),samples/$(cv)) samples/subset/$(CI_CV) samples/netlists
	$(foreach cv,$(SAMPLE_CVS),cp $(BUILD)/lib/$(cv)/*.lib samples/$(cv)/ &&) true
	cp $(BUILD)/lib/subset/$(CI_CV)/*.lib samples/subset/$(CI_CV)/
	cp $(foreach cell,$(EXTRACTED),$(BUILD)/extract/$(cell).spice) samples/netlists/

# committed per-cell libraries against the tree they were made from, and the committed
# CI subset against the full libraries
check-inputs: extract | $(SETUP)
	$(FLOP) check-inputs $(wildcard samples/tt_*/*.lib samples/subset/*/*.lib)
	$(FLOP) check-subset --full samples $(wildcard samples/subset/*/*.lib)

FORCE:

# the pins of each sample cell whose capacitance gets the equal-delay check at PINCAP_CV
PINCAP_PINS_sky130_fd_sc_hd__dfxtp_1 := D CLK
PINCAP_PINS_sky130_fd_sc_hd__dfrtp_2 := RESET_B
PINCAP_PINS_sky130_fd_sc_hd__dlxtp_1 := GATE
PINCAP_PINS_sky130_fd_sc_hd__sdfxtp_1 := SCE
PINCAP_PINS_sky130_fd_sc_hd__edfxtp_1 := DE
PINCAP_PINS_sky130_fd_sc_hd__clkbuf_4 := A
PINCAP_PINS_sky130_fd_sc_hd__mux2_2 := S
PINCAP_PINS_sky130_fd_sc_hd__a21oi_1 := B1
PINCAP_PINS_sky130_fd_sc_hd__inv_1 := A
PINCAP_PINS_sky130_fd_sc_hd__nand2_1 := B

check-pincap: $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/char/$(PINCAP_CV)/$(cell).json) \
		$(BUILD)/extract/sky130_fd_sc_hd__inv_1.spice | $(SETUP)
	$(foreach cell,$(SAMPLE_CELLS),$(foreach pin,$(or $(PINCAP_PINS_$(cell)),$(error no pin of $(cell) \
		to check at $(PINCAP_CV))),$(RUN) $(FLOP) check-pincap $(cell) $(pin) $(PINCAP_CV) &&)) true

clean:
	rm -rf $(BUILD) $(VENV)
