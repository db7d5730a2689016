// ls_dn_x1: 3.3 V to 1.2 V level shifter slice, X = A.
// specify delays from the typ Liberty (cell_rise/cell_fall at input slew 0.1 ns, load 0.02 pF).
`timescale 1ns/1ps
`celldefine
module ls_dn_x1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input A,
  output X
);
  assign X = A;
  specify
    (A => X) = (0.2414, 0.7369);
  endspecify
endmodule
`endcelldefine
