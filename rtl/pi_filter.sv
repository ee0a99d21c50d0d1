`timescale 1ns / 1ps
// PI filter, one update a reference cycle:
//   I += beta*e (fraction kept), fine = clamp(round(I + alpha*e), 0, 511),
// with alpha, beta shift sums 2^-s1 + 2^-s2 (SH_OFF drops a term), e = e2/2 codes.
module pi_filter
  import coqtile_pkg::*;
#(
  parameter logic [4:0] NA1 = NARROW_A1,
  parameter logic [4:0] NA2 = NARROW_A2,
  parameter logic [4:0] NB1 = NARROW_B1,
  parameter logic [4:0] NB2 = NARROW_B2,
  parameter logic [4:0] WA1 = WIDE_A1,
  parameter logic [4:0] WA2 = WIDE_A2,
  parameter logic [4:0] WB1 = WIDE_B1,
  parameter logic [4:0] WB2 = WIDE_B2
) (
  input  logic              clk,
  input  logic              rst_n,   // asynchronous assert, synchronised release
  input  logic              upd,     // take this cycle's error
  input  logic              load,    // integrator and fine to the preset (loop not running)
  input  logic              wide,    // 1: acquisition gains
  input  logic signed [6:0] e2,      // error in half codes
  input  logic [8:0]        preset,  // fine preset
  output logic [8:0]        fine
);
  // 1 sign + 11 integer + FRAC fraction bits: holds 0..511 plus the largest P and carry.
  localparam int W = 12 + FRAC;
  localparam logic signed [W-1:0] I_MAX = (W'(512) <<< FRAC) - 1;
  localparam logic signed [W-1:0] HALF = W'(1) <<< (FRAC - 1);

  logic signed [W-1:0] i_q, i_d, e_fx, p_fx, b_fx, sum, fine_i;
  logic signed [W-1:0] preset_fx;

  // e in fixed point: e2/2 * 2^FRAC (exact).
  assign e_fx = W'(e2) <<< (FRAC - 1);
  assign preset_fx = {{(W-9-FRAC){1'b0}}, preset, {FRAC{1'b0}}};

  function automatic logic signed [W-1:0] term(input logic signed [W-1:0] x,
                                               input logic [4:0] sh);
    // if/else, not ?: with '0, which would make the shift unsigned (logical)
    if (sh == SH_OFF) term = '0;
    else              term = x >>> sh;
  endfunction

  always_comb begin
    p_fx = wide ? term(e_fx, WA1) + term(e_fx, WA2) : term(e_fx, NA1) + term(e_fx, NA2);
    b_fx = wide ? term(e_fx, WB1) + term(e_fx, WB2) : term(e_fx, NB1) + term(e_fx, NB2);
    // Integrator held inside the fine span (no wind-up).
    i_d = i_q + b_fx;
    if (i_d < 0)          i_d = '0;
    else if (i_d > I_MAX) i_d = I_MAX;
    // Round half up, then clamp to the code span.
    sum    = i_d + p_fx + HALF;
    fine_i = sum >>> FRAC;
    if (fine_i < 0)              fine_i = '0;
    else if (fine_i > W'(511))   fine_i = W'(511);
  end

  // Constant reset; `load` seeds the preset before the loop runs (the reset value of the
  // codes seen by the DCO is the preset, selected in coqtile_logic).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      i_q  <= '0;
      fine <= '0;
    end else if (load) begin
      i_q  <= preset_fx;
      fine <= preset;
    end else if (upd) begin
      i_q  <= i_d;
      fine <= fine_i[8:0];
    end
endmodule
