`timescale 1ns / 1ps
// the package's ladder on its own, for the logic bench's scan
module ladder_scan
  import coqtile_pkg::*;
(
  input  logic [15:0] alpha,
  output shift_t      pair,
  output logic [15:0] rung_alpha
);
  assign pair       = shifts_for(alpha);
  assign rung_alpha = alpha_of(pair);
endmodule
