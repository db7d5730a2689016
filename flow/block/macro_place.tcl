# Place the column of slices exactly at the core's right edge, on the row/site grid: the
# instances of $::env(SLICE_INSTANCES), bottom to top, each right-aligned to the core edge
# (its 3.3 V side faces out), unmirrored (R0), abutting. A slice is two rows (VSS-VDD-VSS).
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set rows [$block getRows]
set row0 [lindex $rows 0]
set site [$row0 getSite]
set site_w [$site getWidth]
set row_h [$site getHeight]
set ylo [$core yMin]
foreach r $rows {
  set ylo [expr {min($ylo, [lindex [$r getOrigin] 1])}]
}
set xlo [lindex [$row0 getOrigin] 0]
set y $ylo
foreach name $::env(SLICE_INSTANCES) {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    utl::error FLW 903 "slice instance $name is not in the netlist"
  }
  set master [$inst getMaster]
  set w [$master getWidth]
  set h [$master getHeight]
  if { $h != 2 * $row_h } {
    utl::error FLW 901 "[$master getName] height [expr {$h / double($dbu)}] is not two rows"
  }
  if { $w % $site_w != 0 } {
    utl::warn FLW 902 "[$master getName] width [expr {$w / double($dbu)}] is not a whole number of sites"
  }
  set nsites [expr {([$core xMax] - $w - $xlo) / $site_w}]
  set x [expr {$xlo + $nsites * $site_w}]
  place_macro -macro_name $name -location [list [expr {$x / double($dbu)}] [expr {$y / double($dbu)}]] \
    -orientation R0 -exact
  puts "ls_block: $name at ([expr {$x / double($dbu)}], [expr {$y / double($dbu)}]) R0"
  set y [expr {$y + $h}]
}
