# OpenSTA sign-off of the routed ls_block at one corner: routed netlist + SPEF + the SDC the
# flow wrote (the plan's, from spec/signoff.toml, with propagated clocks) + that corner's
# Liberty (kit stdcell and the slices'). Env: STA_LIBS (space-separated), STA_DIR (ORFS
# results dir), STA_SLICE_ARCS (every slice arc, inst/related:inst/pin), STA_HV_INPUTS (the
# 3.3 V input ports: on a slice input of the VDDH domain; may be empty).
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
# Path ends from find_timing_paths live until the next search: read each one's properties
# before searching again (a stale one crashes sta).
proc path_slack { args } {
  set paths [find_timing_paths {*}$args]
  if { [llength $paths] == 0 } { return "" }
  return [get_property [lindex $paths 0] slack]
}
# every slice arc must be timed: a max and a min path through its related pin and then its
# output (slacks in ns)
foreach arc $::env(STA_SLICE_ARCS) {
  lassign [split $arc :] from to
  set through [list -through [get_pins $from] -through [get_pins $to]]
  set max [path_slack {*}$through -path_delay max]
  set min [path_slack {*}$through -path_delay min]
  if { $max == "" || $min == "" } {
    puts "STA-ARC $arc: untimed"
  } else {
    puts "STA-ARC $arc: slack $max hold_slack $min"
  }
}
# each 3.3 V input port: the transition STA gives it (the SDC's set_input_transition, ns), the
# worst setup and hold paths that start there, and the pins of the setup path
foreach name $::env(STA_HV_INPUTS) {
  set port [get_ports [string map {[ \\[ ] \\]} $name]]
  set slews {}
  foreach prop {slew_max_rise slew_max_fall slew_min_rise slew_min_fall} {
    lappend slews $prop [get_property $port $prop]
  }
  set min [find_timing_paths -from $port -path_delay min]
  if { [llength $min] == 0 } {
    puts "STA-HVIN $name: untimed $slews"
    continue
  }
  set hold "hold_slack [get_property [lindex $min 0] slack]\
    to [get_full_name [get_property [lindex $min 0] endpoint]]"
  set max [find_timing_paths -from $port -path_delay max]
  if { [llength $max] == 0 } {
    puts "STA-HVIN $name: untimed $slews"
    continue
  }
  set pmax [lindex $max 0]
  set pins {}
  foreach pt [get_property $pmax points] {
    lappend pins [get_full_name [get_property $pt pin]]
  }
  puts "STA-HVIN $name: $slews slack [get_property $pmax slack]\
    to [get_full_name [get_property $pmax endpoint]] $hold"
  puts "STA-HVIN-PATH $name: [join $pins]"
  report_checks -from $port -path_delay max -format full_clock_expanded \
    -fields {slew cap input_pins}
  report_checks -from $port -path_delay min -format full_clock_expanded -fields {slew}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "STA-SUMMARY wns_max [sta::worst_slack_cmd max]"
puts "STA-SUMMARY wns_min [sta::worst_slack_cmd min]"
puts "STA-SUMMARY slew_violations [sta::max_slew_violation_count]"
puts "STA-SUMMARY cap_violations [sta::max_capacitance_violation_count]"
puts "STA-SUMMARY fanout_violations [sta::max_fanout_violation_count]"
exit
