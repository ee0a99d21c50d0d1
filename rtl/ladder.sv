`timescale 1ns / 1ps
// the nearest rung to alpha: the divider's quotient in the trim's last state, or the tracking's
// scaled alpha from the shared datapath
module ladder
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  state_t      state,
  input  logic [15:0] div_q,
  input  logic        scale_done,
  input  logic [15:0] scaled,
  output logic [15:0] alpha,
  output shift_t      pair
);
  logic gclk;

  clock_gate u_gate (.clk(clk), .en(state == S_TRIM_ALPHA || scale_done || !rst_n), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) alpha <= '0;
    else        alpha <= (state == S_TRIM_ALPHA) ? div_q : scaled;

  assign pair = shifts_for(alpha);
endmodule
