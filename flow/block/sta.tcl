# OpenSTA sign-off of the routed ls_block at one corner: routed netlist + SPEF + the SDC the
# flow wrote (the plan's, from spec/signoff.toml, with propagated clocks) + that corner's
# Liberty (kit stdcell and the slices'). Env: STA_LIBS (space-separated), STA_DIR (ORFS
# results dir), STA_SLICE_ARCS (every slice arc, inst/related:inst/pin).
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
  puts "STA-LIB $lib"
}
read_verilog $::env(STA_DIR)/6_final.v
link_design ls_block
read_sdc $::env(STA_DIR)/6_final.sdc
read_spef $::env(STA_DIR)/6_final.spef

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
  -generated_clocks
puts "== end check_setup"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -format full_clock_expanded
# every slice arc must be timed: a max path through its related pin and then its output
foreach arc $::env(STA_SLICE_ARCS) {
  lassign [split $arc :] from to
  set paths [find_timing_paths -through [get_pins $from] -through [get_pins $to] -path_delay max]
  if { [llength $paths] == 0 } {
    puts "STA-ARC $arc: untimed"
  } else {
    puts "STA-ARC $arc: slack [get_property [lindex $paths 0] slack]"
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "STA-SUMMARY wns_max [sta::worst_slack_cmd max]"
puts "STA-SUMMARY wns_min [sta::worst_slack_cmd min]"
puts "STA-SUMMARY slew_violations [sta::max_slew_violation_count]"
puts "STA-SUMMARY cap_violations [sta::max_capacitance_violation_count]"
puts "STA-SUMMARY fanout_violations [sta::max_fanout_violation_count]"
exit
