`timescale 1ns / 1ps
// eoc edges counted while a clk-domain gate is open; the gate enters through a two-flop
// synchroniser. The count leaves through one clk register with no logic before it, because it
// is read only after it has stood still for COUNT_DRAIN cycles. 14 bits hold the longest count,
// STEP_CYCLES at up to twice the level's frequency, and the counter saturates there.
module eoc_count (
  input  logic        clk,
  input  logic        rst_clk_n,
  input  logic        eoc,
  input  logic        rst_eoc_n,
  input  logic        gate,
  output logic [15:0] count
);
  logic        g1, g2, g3, geoc;
  logic [13:0] n, s1;

  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      g1 <= 1'b0;
      g2 <= 1'b0;
      g3 <= 1'b0;
    end else begin
      g1 <= gate;
      g2 <= g1;
      g3 <= g2;
    end

  // the counter is clocked only while the synchronised gate is open
  clock_gate u_gate (.clk(eoc), .en(g2 || !rst_eoc_n), .gclk(geoc));

  always_ff @(posedge geoc or negedge rst_eoc_n)
    if (!rst_eoc_n) n <= '0;
    else            n <= g3 ? ((&n) ? n : n + 14'd1) : 14'd1;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) s1 <= '0;
    else            s1 <= n;

  assign count = {2'd0, s1};
endmodule
