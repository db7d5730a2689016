# Block pins from the plan (flow/block/plan.py io_pins via run_block.py): the 1.2 V ports on
# the left (core side), the 3.3 V ports (any port on a slice pin of the VDDH domain: an up
# shifter's output, a down shifter's input) on the right, next to the slice column at the
# core's right edge.
# Env: BLOCK_LEFT_PINS, BLOCK_RIGHT_PINS, BLOCK_HV_NETS (the nets on a slice's 3.3 V pin, the
# latches' 3.3 V clock among them: no port, dont_touch all the same).
set_io_pin_constraint -pin_names $::env(BLOCK_LEFT_PINS) -region left:*
set_io_pin_constraint -pin_names $::env(BLOCK_RIGHT_PINS) -region right:*
# A 3.3 V net: no 1.2 V buffer may ever be put on it.
# (brackets escaped: get_nets takes a pattern, and q_hv[0] is a bus bit, not a set)
foreach net $::env(BLOCK_HV_NETS) {
  set_dont_touch [get_nets [string map {[ \\[ ] \\]} $net]]
}
