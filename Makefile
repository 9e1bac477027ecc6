# ---------------------------------------------------------------------------
# Makefile   CRILA build targets
# ---------------------------------------------------------------------------

BUILD   := build
YOSYS   ?= yosys
PYTHON  ?= python3

.PHONY: all sequencer clean
.DELETE_ON_ERROR:

all: sequencer

# Sequencer netlist
sequencer: $(BUILD)/crila_sequencer.sp

$(BUILD)/sequencer/crila_sequencer.json: rtl/crila_sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p $(BUILD)/sequencer
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/sequencer/synth.log -c scripts/synth_sequencer.tcl

$(BUILD)/crila_sequencer.sp: $(BUILD)/sequencer/crila_sequencer.json scripts/json_to_spice.py
	$(PYTHON) scripts/json_to_spice.py $< $@

clean:
	rm -rf $(BUILD)
