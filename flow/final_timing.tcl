# ---------------------------------------------------------------------------
# final_timing.tcl   Derated slack and antennas of the final database
# ---------------------------------------------------------------------------

read_db $::env(FINAL_DB)

# Corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(FINAL_SDC)
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# The flow's SDC holds the derate already. It is set again here so that the
# figures carry it whatever write_sdc kept.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Paths
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -violators
report_tns -digits 3

# Figures
# A slack beyond any clock period means that nothing was timed, and is
# printed as a word so that the figure fails.
proc print_slack {name value} {
  if {abs($value) > 1e6} {
    puts "$name = untimed"
  } else {
    puts [format "%s = %.3f" $name $value]
  }
}

puts "antenna_violations = [check_antennas]"

foreach corner {slow fast} {
  print_slack setup_slack_${corner}_ns [sta::worst_slack -max -corner $corner]
  print_slack hold_slack_${corner}_ns  [sta::worst_slack -min -corner $corner]
}

set instances 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"} {
    incr instances
  }
}
puts "cell_count = $instances"
