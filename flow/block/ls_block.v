// boundary-slice demo block: a 5-bit 1.2 V counter and a column of nine slices. Up: four
// ls_up_x1 and, for the heavier q_hv[4] (the spec's hv_output_load_x4_pf), one ls_up_x4
// carry the counter to 3.3 V. Down: one ls_dn_x1 brings the 3.3 V input en_hv to the
// counter's 1.2 V enable. Latched: a second ls_up_x4 (ls_clk) makes the 3.3 V clock clk_hv
// from the core clock, and two ls_dlat_x1 latch counter bits 0 and 1 into the 3.3 V domain
// (q_lat_hv[1:0]): transparent while clk is high, holding from its falling edge.
// The core is as tall as the column (flow/block/plan.py floorplan(): nine two-row slices,
// eighteen rows): the column runs from the core's bottom edge to its top edge, beside the
// rows, as the template intends (no core cell sits above or below a slice).
// q_hv[i] is the 3.3 V copy of counter bit i (slice X outputs straight to top-level pins);
// en_hv is a 3.3 V input port straight to a slice A input (its SDC: the spec's
// hv_input_transition_ns and input delay). Ports on a slice's 3.3 V pin sit on the right.
// clk_hv is a 3.3 V net (on VDDH pins: ls_clk/X, the latches' CLK): dont_touch, never
// buffered by the core's 1.2 V cells, clock tree synthesis included.
module ls_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en_hv,
    output wire [4:0] q_hv,
    output wire [1:0] q_lat_hv
);
  wire       en;          // 1.2 V enable, from the down shifter
  wire       clk_hv;      // 3.3 V clock of the latches, from ls_clk
  reg  [4:0] cnt;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) cnt <= 5'd0;
    else if (en) cnt <= cnt + 5'd1;

  // Every instance of a registry cell (cells/*.recipe) joins the column, bottom to top in
  // this order (plan.py, macro_place.tcl).
  ls_up_x1 ls0 (.A(cnt[0]), .X(q_hv[0]));
  ls_up_x1 ls1 (.A(cnt[1]), .X(q_hv[1]));
  ls_up_x1 ls2 (.A(cnt[2]), .X(q_hv[2]));
  ls_up_x1 ls3 (.A(cnt[3]), .X(q_hv[3]));
  ls_up_x4 ls4 (.A(cnt[4]), .X(q_hv[4]));
  ls_dn_x1 ls_en (.A(en_hv), .X(en));
  ls_up_x4 ls_clk (.A(clk), .X(clk_hv));
  ls_dlat_x1 lat0 (.D(cnt[0]), .CLK(clk_hv), .Q(q_lat_hv[0]));
  ls_dlat_x1 lat1 (.D(cnt[1]), .CLK(clk_hv), .Q(q_lat_hv[1]));
endmodule
