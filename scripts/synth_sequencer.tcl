# ---------------------------------------------------------------------------
# synth_sequencer.tcl   Sequencer synthesis onto sky130_fd_sc_hd
# ---------------------------------------------------------------------------
# Run from the project root: TMPDIR=/tmp yosys -c scripts/synth_sequencer.tcl

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/sequencer/crila_sequencer.json
file mkdir [file dirname $output]

# Read
read_liberty -lib $liberty
read_slang rtl/crila_sequencer.sv --top crila_sequencer
hierarchy -check -top crila_sequencer

# Generic synthesis
synth -top crila_sequencer -flatten

# Map to kit cells
# The low-power cells carry isolation and keeper functions, so they are kept out.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# A port tied straight to another port gets a buffer, because a SPICE
# subcircuit cannot join two of its own pins.
insbuf -buf sky130_fd_sc_hd__buf_2 A X

# Clock buffers
# The bench clock has 20 ns edges. Fed straight to the flops, such an edge
# leaves master and slave open together and counts are lost, so two kit clock
# buffers sharpen it first. Synthesis dropped the Liberty cells, so they are
# read again to mark the flops' clock pins.
read_liberty -lib $liberty
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__*df*/CLK
clkbufmap -inpad sky130_fd_sc_hd__clkbuf_1 X:A -buf sky130_fd_sc_hd__clkbuf_2 X:A crila_sequencer

# Check
check -assert -noinit
stat -liberty $liberty

# Write
select crila_sequencer
write_json -selected $output
