# ---------------------------------------------------------------------------
# constraint.sdc   Timing constraints of crila_sequencer
# ---------------------------------------------------------------------------

current_design crila_sequencer

# Clock
set period_ns 1000.0
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# Ports
# pd is asynchronous to clk and meets the synchroniser and every clear pin.
# It gets the same port budget as the outputs so its recovery and removal
# arcs stay timed. dual and the gain bits are static levels, but they get the
# same budget too, so the combinational gain-to-gainq paths are timed rather
# than left unconstrained.
set io_ns [expr {$period_ns * 0.2}]
set inputs  [get_ports {pd dual gain2 gain1 gain0}]
set outputs [get_ports {bias_en cm_en ready bias_en_q cm_en_q gainq2 gainq1 gainq0}]
set_input_delay  $io_ns -clock clk $inputs
set_output_delay $io_ns -clock clk $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# The dual latch is opened by pd, which is no clock, so its D pin and its
# paths to bias_en_q, cm_en_q and the Q gain bits are untimed. dual may move
# only while pd is high, and the latch is closed for the whole awake time.

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
