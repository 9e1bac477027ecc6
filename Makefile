# ---------------------------------------------------------------------------
# Makefile   CRILA build, main job and tests
# ---------------------------------------------------------------------------
# make function   builds the sequencer and runs the function bench at typical
# make crossings  runs each block's shortest bench at the crossing corners
# make check      builds everything and runs the measurement tests and the
#                 whole sign-off of each configuration (what .ci/run calls)

BUILD   := build
NGSPICE ?= ngspice
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer layout function test signoff check crossings clean
.DELETE_ON_ERROR:

all: sequencer

# Sequencer logic for d_cosim, compiled by Verilator through ngspice's vlnggen
SEQUENCER_RTL := rtl/crila_sequencer_cosim.v rtl/crila_sequencer.sv

sequencer: $(BUILD)/sequencer/crila_sequencer_cosim.so

$(BUILD)/sequencer/crila_sequencer_cosim.so: $(SEQUENCER_RTL)
	rm -rf $(BUILD)/sequencer && mkdir -p $(BUILD)/sequencer
	cd $(BUILD)/sequencer && $(NGSPICE) vlnggen $(abspath $(SEQUENCER_RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(BUILD)/sequencer/vlnggen.log; echo "error: vlnggen made no $@"; exit 1; }

# Drawn blocks: each scripts/draw_CELL.tcl places the kit's generated devices
# and wires them. signoff runs no antenna rules, so every drawn cell also
# passes Magic's antennacheck here, and a violation fails the build.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst scripts/draw_%.tcl,crila_%,$(wildcard scripts/draw_*.tcl))

# The layouts are named as targets, so make keeps them as results rather
# than deleting them as intermediates of the antenna stamps.
layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%.antenna)

$(BUILD)/layout/crila_%.gds: scripts/draw_%.tcl
	rm -f $@ && mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/draw_$*.log 2>&1
	@grep -q "^crila_$*:" $(BUILD)/layout/draw_$*.log && test -f $@ \
	  || { grep -i "error" $(BUILD)/layout/draw_$*.log | tail -5; echo "error: magic drew no $@"; exit 1; }

$(BUILD)/layout/%.antenna: $(BUILD)/layout/%.gds scripts/antenna_check.sh
	bash scripts/antenna_check.sh $< $* > $@.tmp && mv $@.tmp $@ && cat $@

# Main job: the whole macro woken by its sequencer, sensor bench, code 7
function: sequencer layout
	$(SIGNOFF) sim signoff/crila.toml function --corner tt_27C_1v80

# Known-answer tests of the benches' own measurements, the wire loads'
# inner nets, the model's arithmetic, the sequencer and the antenna check
test:
	$(PYTHON) tests/measurements.py
	$(PYTHON) tests/loads_paths.py
	$(PYTHON) tests/model_figures.py
	bash tests/sequencer.sh
	bash tests/antenna.sh

# Shortest bench of each block at the crossing corners, outside CI
crossings: sequencer
	bash scripts/crossings.sh

# Sequencer through the OpenROAD flow and its gate-level bench, alone
.PHONY: flow
flow:
	rm -rf $(BUILD)/flow
	$(SIGNOFF) sim signoff/crila.toml flow --out $(BUILD)/flow

# Whole sign-off of each configuration; signoff exits 1 on FAIL, 2 on ERROR
signoff: sequencer layout
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

check: sequencer test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
