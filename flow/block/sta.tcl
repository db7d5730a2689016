# OpenSTA sign-off of the routed ls_block at one corner: routed netlist + SPEF + the SDC the
# flow wrote (the plan's, from spec/signoff.toml, with propagated clocks) + that corner's
# Liberty (kit stdcell and the slices'). Env: STA_LIBS (space-separated), STA_DIR (ORFS
# results dir), STA_SLICE_ARCS (every slice arc, inst/related:inst/pin), STA_HV_INPUTS (the
# 3.3 V input ports: on a slice input of the VDDH domain; may be empty), STA_LATCHES (every
# latch slice, inst/data_in:inst/enable:inst/output; may be empty), STA_CELL_EARLY (the SDC's
# early cell derate, for the latch D->Q min bound below).
#
# Latches (a positive level latch clocked, through the clock slice, by clk): OpenSTA captures
# the counter's data, launched at clk's rising edge, in the window that the same rising edge
# opens at the latch's enable and the falling edge closes (no multicycle: the latch holds
# the bit from clk's fall). Data that arrives after the opening borrows time; the latch path's
# slack is then 0 and the setup_falling check is the margin to the closing edge:
# slack + max time borrow - actual time borrow (OpenSTA's Time Borrowing Information, whose
# max borrow is the pulse width minus the latency difference and the library setup time).
# hold_falling is checked against the falling edge (the next cycle's data must not pass
# before the latch has closed), min_pulse_width on the enable's high pulse.
# A latch's D->Q arc: OpenSTA propagates it only on max paths, and only for data that
# arrives while the latch is open (then Q's arrival is D's plus the arc, as with the latch
# held open). Its max path is taken in a transparent run (set_case_analysis 1 on every latch
# enable, last), which times it whether or not the clocked run's data borrows (that run's
# path through it, if any, is printed beside it); its min side is the bound Q can change no
# earlier than: the enable's min CLK->Q path with the arc's least D->Q delay in place of
# CLK->Q's largest (over their rise/fall arcs, from report_dcalc, early derated):
# hold_slack(CLK->Q) + early * (min D->Q - max CLK->Q).
# A slice arc on no data path (the clock slice: clk -> the latches' 3.3 V enable) is timed
# through the clock paths of the latch checks: its pins on the capture clock path of a latch
# setup check (slack: that check's margin to the closing edge) and of a hold check.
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
# the report of one command as a string (OpenSTA's own figures, read by regexp)
proc report_text { args } {
  sta::redirect_string_begin
  {*}$args
  return [sta::redirect_string_end]
}
proc pin_names { path } {
  return [lmap p [$path pins] { get_full_name $p }]
}
# the delays (ns, not derated) of the arcs from one pin to another, in the min or max
# analysis
proc arc_delays { from to minmax } {
  set text [report_text report_dcalc -from [get_pins $from] -to [get_pins $to] -$minmax \
              -digits 6]
  set vals {}
  foreach {_ v} [regexp -all -inline {Delay = (\S+)} $text] { lappend vals $v }
  return $vals
}
# The latch checks (clocked): setup_falling and hold_falling at D against the enable, the
# enable's min_pulse_width; slacks in ns. setup_close / hold_slack / clk_setup / clk_hold
# keep each latch's figures and capture clock paths for the clock slice's arcs below.
set latch_d {}
foreach latch $::env(STA_LATCHES) {
  lassign [split $latch :] d en q
  lappend latch_d $d
  set max [find_timing_paths -to [get_pins $d] -path_delay max]
  set pe [lindex $max 0]
  if { [llength $max] == 0 || ![$pe is_latch_check] } {
    puts "STA-CHECK setup_falling $d $en: untimed"
  } else {
    set slack [get_property $pe slack]
    set edge [$pe target_clk_edge]
    set open "[get_name [$edge clock]] [$edge transition] [format %.6f [expr {[$edge time] * 1e9}]]"
    set clk_setup($d) [pin_names [$pe target_clk_path]]
    set text [report_text report_checks -to [get_pins $d] -path_delay max -digits 6]
    if { [regexp {max time borrow\s+(\S+)} $text -> mb]
         && [regexp {actual time borrow\s+(\S+)} $text -> ab] } {
      set setup_close($d) [format %.6f [expr {$slack + $mb - $ab}]]
      puts "STA-CHECK setup_falling $d $en: slack $setup_close($d) path_slack $slack\
        borrow $ab max_borrow $mb open_edge $open"
    } else {
      puts "STA-CHECK setup_falling $d $en: untimed (no time borrowing information)"
    }
  }
  set min [find_timing_paths -to [get_pins $d] -path_delay min]
  set pe [lindex $min 0]
  if { [llength $min] == 0 } {
    puts "STA-CHECK hold_falling $d $en: untimed"
  } else {
    set hold_slack($d) [get_property $pe slack]
    set edge [$pe target_clk_edge]
    set clk_hold($d) [pin_names [$pe target_clk_path]]
    puts "STA-CHECK hold_falling $d $en: slack $hold_slack($d)\
      edge [get_name [$edge clock]] [$edge transition] [format %.6f [expr {[$edge time] * 1e9}]]"
  }
  foreach kind {setup hold} {
    set var clk_$kind
    if { [info exists ${var}($d)] } {
      puts "STA-CLKPATH $kind $d: [join [set ${var}($d)]]"
    }
  }
  set text [report_text report_check_types -min_pulse_width -verbose \
              -net [get_nets -of_objects [get_pins $en]] -max_count 1000]
  set mpw ""
  foreach block [lrange [split [string map [list "Pin: " \x01] $text] \x01] 1 end] {
    if { [lindex [split $block \n] 0] == $en } {
      regexp {(\S+)\s+slack} $block -> mpw
    }
  }
  if { $mpw == "" } {
    puts "STA-CHECK min_pulse_width $en $en: untimed"
  } else {
    puts "STA-CHECK min_pulse_width $en $en: slack $mpw"
  }
}
# Every slice arc must be timed: a max and a min path through its related pin and then its
# output (slacks in ns). A latch's D->Q arc and an arc on no data path: the head's comment.
set dq_arcs {}
foreach arc $::env(STA_SLICE_ARCS) {
  lassign [split $arc :] from to
  set through [list -through [get_pins $from] -through [get_pins $to]]
  set max [path_slack {*}$through -path_delay max]
  set min [path_slack {*}$through -path_delay min]
  set latch ""
  foreach l $::env(STA_LATCHES) {
    lassign [split $l :] d en q
    if { $from == $d && $to == $q } { set latch $l }
  }
  if { $latch != "" } {
    lassign [split $latch :] d en q
    set cq_hold [path_slack -through [get_pins $en] -through [get_pins $q] -path_delay min]
    set dqs [arc_delays $d $q min]
    set cqs [arc_delays $en $q min]
    if { $cq_hold == "" || $dqs == {} || $cqs == {} } {
      set min ""
    } else {
      set dq [::tcl::mathfunc::min {*}$dqs]
      set cq [::tcl::mathfunc::max {*}$cqs]
      set min [format %.6f [expr {$cq_hold + $::env(STA_CELL_EARLY) * ($dq - $cq)}]]
      puts "STA-DQMIN $arc: hold_slack $min CLK->Q hold_slack $cq_hold D->Q min $dq of\
        [join $dqs ,] CLK->Q max $cq of [join $cqs ,] early $::env(STA_CELL_EARLY)"
    }
    # the max side after the transparent run (below)
    lappend dq_arcs [list $arc $max $min]
    continue
  }
  if { $max == "" && $min == "" } {
    set on_setup {}
    set on_hold {}
    foreach d $latch_d {
      if { [info exists setup_close($d)] && [lsearch -exact $clk_setup($d) $from] >= 0
           && [lsearch -exact $clk_setup($d) $to] >= 0 } {
        lappend on_setup $d
        lappend max $setup_close($d)
      }
      if { [info exists hold_slack($d)] && [lsearch -exact $clk_hold($d) $from] >= 0
           && [lsearch -exact $clk_hold($d) $to] >= 0 } {
        lappend on_hold $d
        lappend min $hold_slack($d)
      }
    }
    if { $max != "" && $min != "" } {
      set max [::tcl::mathfunc::min {*}$max]
      set min [::tcl::mathfunc::min {*}$min]
      puts "STA-ARC-VIA $arc: clock path of the latch checks: setup [join $on_setup], hold\
        [join $on_hold]"
    }
  }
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
# The latches' D->Q max paths with every latch enable held at 1 (the head's comment).
if { $dq_arcs != {} } {
  foreach latch $::env(STA_LATCHES) {
    lassign [split $latch :] d en q
    set_case_analysis 1 [get_pins $en]
  }
  foreach item $dq_arcs {
    lassign $item arc clocked min
    lassign [split $arc :] from to
    set open [path_slack -through [get_pins $from] -through [get_pins $to] -path_delay max]
    if { $open == "" || $min == "" } {
      puts "STA-ARC $arc: untimed"
      continue
    }
    set clocked [expr {$clocked == "" ? "none" : $clocked}]
    puts "STA-ARC-VIA $arc: max transparent (the clocked run's $clocked);\
      min bound from the enable's CLK->Q path"
    puts "STA-ARC $arc: slack $open hold_slack $min"
  }
  report_checks -through [get_pins [lindex [split [lindex $dq_arcs 0 0] :] 0]] \
    -path_delay max -format full_clock_expanded
}
exit
