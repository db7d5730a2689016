# Nets on a slice's 3.3 V pin (BLOCK_HV_NETS from the plan via run_block.py: slice X outputs
# of an up shifter, the A input of a down shifter, a latch's Q and the latches' 3.3 V clock
# from the clock slice's X to their CLK) are 3.3 V: no 1.2 V buffer may ever be put
# on them, from the floorplan's buffer removal on (io.tcl marks them again).
# (brackets escaped: get_nets takes a pattern, and q_hv[0] is a bus bit, not a set)
foreach net $::env(BLOCK_HV_NETS) {
  set_dont_touch [get_nets [string map {[ \\[ ] \\]} $net]]
}
