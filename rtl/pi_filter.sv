`timescale 1ns / 1ps
module pi_filter
  import coqtile_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 upd,
  input  logic                 load,
  input  logic signed [IW-1:0] load_value,
  input  logic                 wide,
  input  logic [3:0]           a1,        // narrow alpha = 2^-a1 + 2^-a2
  input  logic [3:0]           a2,
  input  logic signed [6:0]    e2,        // half codes
  output logic signed [IW-1:0] integ,
  output logic [8:0]           fine
);
  localparam logic signed [IW-1:0] I_MAX = (IW'(512) <<< FRAC) - 1;
  localparam logic signed [IW-1:0] HALF  = IW'(1) <<< (FRAC - 1);

  logic signed [IW-1:0] e_fx, p_fx, b_fx, i_d, sum, fine_i, load_i;
  logic [4:0]           sp1, sp2, si1, si2;

  // 2e in fixed point, so that the wide gear's 2^(1 - a) is a plain right shift by a
  assign e_fx = IW'(e2) <<< FRAC;

  function automatic logic signed [IW-1:0] term(input logic signed [IW-1:0] x,
                                                input logic [3:0] a, input logic [4:0] sh);
    // if/else: a ?: with '0 would make the shift logical
    if (a == SH_OFF) term = '0;
    else             term = x >>> sh;
  endfunction

  // shifts on 2e: narrow P a + 1, wide P a, narrow I a + 7, wide I a + 4
  always_comb begin
    sp1 = wide ? {1'b0, a1} : {1'b0, a1} + 5'd1;
    sp2 = wide ? {1'b0, a2} : {1'b0, a2} + 5'd1;
    si1 = wide ? {1'b0, a1} + 5'd4 : {1'b0, a1} + 5'd7;
    si2 = wide ? {1'b0, a2} + 5'd4 : {1'b0, a2} + 5'd7;
    p_fx = term(e_fx, a1, sp1) + term(e_fx, a2, sp2);
    b_fx = term(e_fx, a1, si1) + term(e_fx, a2, si2);

    i_d = integ + b_fx;
    if (i_d < 0)          i_d = '0;
    else if (i_d > I_MAX) i_d = I_MAX;

    sum    = i_d + p_fx + HALF;
    fine_i = sum >>> FRAC;
    if (fine_i < 0)             fine_i = '0;
    else if (fine_i > IW'(511)) fine_i = IW'(511);

    load_i = (load_value + HALF) >>> FRAC;
    if (load_i < 0)             load_i = '0;
    else if (load_i > IW'(511)) load_i = IW'(511);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= '0;
      fine  <= '0;
    end else if (load) begin
      integ <= load_value;
      fine  <= load_i[8:0];
    end else if (upd) begin
      integ <= i_d;
      fine  <= fine_i[8:0];
    end
endmodule
