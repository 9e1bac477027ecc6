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
# arcs stay timed.
set io_ns [expr {$period_ns * 0.2}]
set_input_delay  $io_ns -clock clk [get_ports pd]
set_output_delay $io_ns -clock clk [get_ports {bias_en cm_en ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd}]
set_load 0.02 [get_ports {bias_en cm_en ready}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
