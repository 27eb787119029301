# flop-slack job control. Every recipe that runs ngspice is prefixed with $(RUN), so a
# cluster run sets RUN="srun -n1 -c1".

RUN ?=
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
FLOP := $(PYTHON) -m flop_slack.cli

SAMPLE_CVS := tt_1v80 tt_0v80
SAMPLE_FLOPS := sky130_fd_sc_hd__dfxtp_1
EXTRACTED := sky130_fd_sc_hd__inv_1 $(SAMPLE_FLOPS)
CONSTRAINT_PARTS := setup_rise setup_fall hold_rise hold_fall
PARTS := nldm $(CONSTRAINT_PARTS) pins
PINCAP_CV := tt_1v80

SOURCES := $(wildcard flop_slack/*.py flop_slack/*/*.py flop_slack/decks/*.sp flop_slack/templates/*) \
	config/cells.toml config/corners.toml

EXTRACT_SOURCES := flop_slack/extract.py flop_slack/kit.py flop_slack/templates/extract.tcl

corner_of = $(firstword $(subst _, ,$(1)))

.PHONY: sample test libraries extract check-unseen check-limits check-pending check-pincap clean
.SECONDARY:
.DELETE_ON_ERROR:

sample: libraries check-unseen check-limits check-pending check-pincap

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

# one target per cv, cell and part; the slew index scales with FO4 at 1.80 V of the corner,
# and every part's load index ends at the cell's own top load
define cell_rules
$(BUILD)/char/$(1)/$(2).%.unseen.json: $(BUILD)/char/$(1)/$(2).%.json
	$$(RUN) $$(FLOP) unseen $(2) $(1) $$*

$(BUILD)/char/$(1)/$(2).load.json: $(BUILD)/extract/$(2).spice $(BUILD)/char/$(1)/fo4.json \
		$(BUILD)/char/$(call corner_of,$(1))_1v80/fo4.json $(SOURCES)
	$$(RUN) $$(FLOP) load $(2) $(1)

$(BUILD)/char/$(1)/$(2).%.json: $(BUILD)/char/$(1)/$(2).load.json
	$$(RUN) $$(FLOP) characterise $(2) $(1) $$*

$(BUILD)/char/$(1)/$(2).json: $(foreach part,load $(PARTS),$(BUILD)/char/$(1)/$(2).$(part).json)
	$$(FLOP) merge $(2) $(1)

$(BUILD)/char/$(1)/$(2).unseen.json: $(foreach part,$(CONSTRAINT_PARTS),$(BUILD)/char/$(1)/$(2).$(part).unseen.json)
	$$(FLOP) merge-unseen $(2) $(1)
endef

define cv_rules
$(foreach cell,$(SAMPLE_FLOPS),$(eval $(call cell_rules,$(1),$(cell))))
$(BUILD)/lib/$(1).lib: $(foreach cell,$(SAMPLE_FLOPS),$(BUILD)/char/$(1)/$(cell).json $(BUILD)/char/$(1)/$(cell).unseen.json)
	$$(FLOP) liberty $(1) $(SAMPLE_FLOPS)
endef

$(foreach cv,$(SAMPLE_CVS),$(eval $(call cv_rules,$(cv))))

check-unseen: libraries | $(SETUP)
	$(FLOP) check-unseen $(SAMPLE_CVS)

check-limits: libraries | $(SETUP)
	$(RUN) $(FLOP) check-limits $(SAMPLE_CVS)

check-pending: libraries | $(SETUP)
	$(FLOP) check-pending $(SAMPLE_CVS)

check-pincap: $(BUILD)/char/$(PINCAP_CV)/sky130_fd_sc_hd__dfxtp_1.json $(BUILD)/extract/sky130_fd_sc_hd__inv_1.spice | $(SETUP)
	$(RUN) $(FLOP) check-pincap sky130_fd_sc_hd__dfxtp_1 D $(PINCAP_CV)
	$(RUN) $(FLOP) check-pincap sky130_fd_sc_hd__dfxtp_1 CLK $(PINCAP_CV)

clean:
	rm -rf $(BUILD) $(VENV)
