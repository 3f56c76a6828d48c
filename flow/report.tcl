# Final slack of the routed sequencer

# Run by flow/run.sh with RESULTS_DIR, SLOW_LIB and FAST_LIB set.
set results $::env(RESULTS_DIR)

# Database, Liberty, constraints and parasitics
# One nominal extraction from the flow serves both corners.
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation

# Every endpoint timed
sta::with_output_to_variable text { check_setup -verbose }
if {[string trim $text] ne ""} {
  puts $text
  error "check_setup reports untimed or unclocked points"
}

# Worst slack at each corner
proc slack {corner side} {
  set value [worst_slack -corner $corner -$side]
  # No timed path at all reads as an infinite slack
  if {![string is double -strict $value] || abs($value) > 1e3} {
    error "no $side slack at corner $corner (read $value)"
  }
  return $value
}
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [slack $corner max]
  set corner_hold [slack $corner min]
  lappend setup $corner_setup
  lappend hold $corner_hold
  puts [format "corner %s: setup slack %.4f ns, hold slack %.4f ns" $corner $corner_setup $corner_hold]
}

# Worst paths, for the log
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "worst setup slack: %.4f ns" [tcl::mathfunc::min {*}$setup]]
puts [format "worst hold slack: %.4f ns" [tcl::mathfunc::min {*}$hold]]
