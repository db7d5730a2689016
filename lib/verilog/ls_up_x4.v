// ls_up_x4: 1.2 V to 3.3 V level shifter slice, X = A.
// specify delays from the typ Liberty (cell_rise/cell_fall at input slew 0.1 ns, load 0.08 pF).
`timescale 1ns/1ps
`celldefine
module ls_up_x4 (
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
    (A => X) = (0.4422, 0.9084);
  endspecify
endmodule
`endcelldefine
