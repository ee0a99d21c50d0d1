`timescale 1ns / 1ps
// The nearest rung to alpha, which is the divider's quotient in the trim's last state and
// otherwise the selected level's alpha scaled by the tracking ratio: the level to load in S_WALK
// and S_LOAD, and the running level's when the tracking asks. The shift word and alpha are
// registered in turn, so the pair follows a change of the selection by two cycles.
module ladder
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  state_t      state,
  input  logic        refresh,
  input  logic [15:0] div_q,
  input  shift_t      shift,         // the level registers' selected LSHIFT
  input  logic [15:0] r_inv,
  output logic [15:0] alpha,
  output shift_t      pair
);
  shift_t shift_r;
  logic   gclk;

  clock_gate u_gate (.clk(clk), .gclk(gclk),
                     .en(refresh || state == S_TRIM_ALPHA || state == S_WALK || state == S_LOAD || !rst_n));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      shift_r <= PRE_SHIFT;
      alpha   <= '0;
    end else begin
      shift_r <= shift;
      alpha   <= (state == S_TRIM_ALPHA) ? div_q : alpha_times(shift_r, r_inv);
    end

  assign pair = shifts_for(alpha);
endmodule
