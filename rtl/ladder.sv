`timescale 1ns / 1ps
// the nearest ladder pair, shared by the trim (from the divider's alpha), the tracking ratio
// (running level, r_next) and a level load (level to load, r_inv); they never overlap
module ladder
  import coqtile_pkg::*;
(
  input  state_t      state,
  input  logic [15:0] div_q,
  input  shift_t      shift,         // the level registers' selected LSHIFT
  input  logic [15:0] r_next,
  input  logic [15:0] r_inv,
  output shift_t      pair
);
  logic [15:0] alpha;

  always_comb
    case (state)
      S_TRIM_ALPHA: alpha = div_q;
      S_RUN:        alpha = alpha_times(shift, r_next);
      default:      alpha = alpha_times(shift, r_inv);
    endcase

  assign pair = shifts_for(alpha);
endmodule
