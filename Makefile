# ---------------------------------------------------------------------------
# Makefile   CRILA build, main job and tests
# ---------------------------------------------------------------------------
# make function   builds the sequencer and runs the function bench at typical
# make check      builds everything and runs the measurement tests and the
#                 whole sign-off of each configuration (what .ci/run calls)

BUILD   := build
YOSYS   ?= yosys
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer function test signoff check clean
.DELETE_ON_ERROR:

all: sequencer

# Sequencer netlist of kit cells, synthesised from the RTL
sequencer: $(BUILD)/crila_sequencer.sp

$(BUILD)/sequencer/crila_sequencer.json: rtl/crila_sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p $(BUILD)/sequencer
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/sequencer/synth.log -c scripts/synth_sequencer.tcl

$(BUILD)/crila_sequencer.sp: $(BUILD)/sequencer/crila_sequencer.json scripts/json_to_spice.py
	$(PYTHON) scripts/json_to_spice.py $< $@

# Main job: the whole macro woken by its sequencer, sensor bench, code 7
function: sequencer
	$(SIGNOFF) sim signoff/crila.toml function --corner tt_27C_1v80

# Known-answer tests of the benches' own measurements
test:
	$(PYTHON) tests/measurements.py

# Whole sign-off of each configuration; signoff exits 1 on FAIL, 2 on ERROR
signoff: sequencer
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
