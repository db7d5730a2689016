// ls_dlat_x1: 1.2 V to 3.3 V level shifter slice, a D latch transparent while CLK is high, Q = IQ.
// specify delays from the typ Liberty (cell_rise/cell_fall at input slew 0.2 ns, load 0.02 pF);
// timing checks from its constraint tables at D and CLK slew 0.2 ns.
`timescale 1ns/1ps
`celldefine
module ls_dlat_x1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VDDH,
  inout VSS,
`endif
  input D,
  input CLK,
  output Q
);
  // Timing checks (ns), declared once for the specify block and the procedural checks below.
  parameter real SETUP_RISE = 0.4453;  // setup_falling, D rising
  parameter real SETUP_FALL = 1.1484;  // setup_falling, D falling
  parameter real HOLD_RISE = -0.3438;   // hold_falling, D rising
  parameter real HOLD_FALL = -1.0156;   // hold_falling, D falling
  parameter real MPW = 0.4375;         // min_pulse_width, CLK high
  // D reaches the cell's latch through the level converter, so a D edge up to -HOLD
  // before CLK falls (HOLD < 0) arrives after the latch closed and is not stored. The model
  // delays D by -HOLD (0 for HOLD >= 0) into D_late, the latch's data: an edge after
  // close + HOLD reaches the latch closed, one before close - SETUP (SETUP >= -HOLD) reaches it
  // open, as in the cell; edges in between are the checks' window, where IQ goes x. The delay
  // ends before the D -> Q path delay, which counts from D's edge.
  localparam real LATE_RISE = HOLD_RISE < 0.0 ? -HOLD_RISE : 0.0;
  localparam real LATE_FALL = HOLD_FALL < 0.0 ? -HOLD_FALL : 0.0;
  reg IQ, notifier;
  wire D_late;
  real t_open, t_close;  // last CLK rise and fall
  real t_rise, t_fall;   // last D rise and fall, each noted LATE_RISE / LATE_FALL after it
  initial begin
    t_open = -1.0e9;
    t_close = -1.0e9;
    t_rise = -1.0e9;
    t_fall = -1.0e9;
  end
  assign #(LATE_RISE, LATE_FALL) D_late = D;
  always @(CLK or D_late)
    if (CLK === 1'b1) IQ = D_late;
    else if (CLK !== 1'b0 && IQ !== D_late) IQ = 1'bx;
  // Icarus Verilog does not run the specify timing checks: these flag the same windows and
  // pulse, setting IQ to x as a notifier would.
  always @(posedge CLK) t_open = $realtime;
  always @(posedge D) t_rise <= #(LATE_RISE) $realtime;
  always @(negedge D) t_fall <= #(LATE_FALL) $realtime;
  // At the close: a D edge in [close - SETUP, close + min(HOLD, 0)] (t_rise is the last rise
  // no later than close + HOLD when HOLD < 0), or a high pulse of CLK narrower than MPW.
  always @(negedge CLK) begin
    t_close = $realtime;
    if (t_rise >= t_close - SETUP_RISE || t_fall >= t_close - SETUP_FALL || t_close - t_open < MPW)
      IQ <= 1'bx;
  end
  // After the close (HOLD > 0): a D edge in (close, close + HOLD].
  always @(posedge D) if (CLK === 1'b0 && $realtime - t_close <= HOLD_RISE) IQ <= 1'bx;
  always @(negedge D) if (CLK === 1'b0 && $realtime - t_close <= HOLD_FALL) IQ <= 1'bx;
  // A simulator that runs the timing checks flags through the notifier as well.
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;
  specify
    (D => Q) = (1.0355, 1.4138);
    (posedge CLK => (Q +: D)) = (0.8523, 0.6573);
    $setuphold(negedge CLK, posedge D, SETUP_RISE, HOLD_RISE, notifier);
    $setuphold(negedge CLK, negedge D, SETUP_FALL, HOLD_FALL, notifier);
    $width(posedge CLK, MPW, 0, notifier);
  endspecify
endmodule
`endcelldefine
