`timescale 1ns / 1ps
// The eoc side's late sums, the only logic between the code and the eoc registers. fine's sum is
// S = R + alpha e[n] on three signed shifted terms of e2, and the frequency step's base for the
// next edge, R - 2 alpha e[n], comes from the same shifted terms. Every other operand (R, the
// base, the shift amounts, signs and drops) is a register.
module filter_sum
  import coqtile_pkg::*;
#(
  parameter int SW = 27
) (
  input  logic signed [6:0]    e2,
  input  logic                 fstep_now,
  input  logic [2:0][3:0]      amount,    // each term's position above bit 6, 0 .. 10
  input  logic [2:0][3:0]      amount_step,  // the same two places up, for the step
  input  logic [2:0]           neg,
  input  logic [2:0]           off,
  input  logic signed [SW-1:0] r_run,     // I + half + dither
  input  logic signed [SW-1:0] r_entry,   // the step's base + half
  input  logic                 fix,       // the edge after a step
  input  logic signed [SW-1:0] r_fix,     // R on that edge, from the integrator's sum
  output logic signed [SW-1:0] sum,
  output logic signed [SW-1:0] base_next,
  output logic [8:0]           fine_next,
  output logic                 rail      // sum outside the fine code's range
);
  // terms sit at bit 6 and up: the narrow P of one code is 2^(15 - a) for a <= 9
  localparam int LO = 6;

  function automatic logic [2*SW-1:0] csa(input logic [SW-1:0] a, input logic [SW-1:0] b,
                                          input logic [SW-1:0] c);
    return {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  // at the step the code counts four times, two more places on the registered amounts, which
  // settle before the code
  logic [2:0][SW-1:0]   x, t, u;
  logic [2:0][3:0]      place;

  // e2 shifted by its place; a dropped term is cleared in the first level's selects
  function automatic logic [SW-1:0] shifted(input logic signed [6:0] e, input logic [3:0] at,
                                            input logic drop);
    logic [SW-1:0] v;
    logic          one, none;
    one  = at[0] & !drop;
    none = !at[0] & !drop;
    v = ({SW{one}} & (SW'(e) << 1)) | ({SW{none}} & SW'(e));
    if (at[1]) v = v << 2;
    if (at[2]) v = v << 4;
    if (at[3]) v = v << 8;
    return v;
  endfunction

  always_comb begin
    for (int k = 0; k < 3; k++) begin
      place[k] = fstep_now ? amount_step[k] : amount[k];
      x[k] = shifted(e2, place[k], off[k]);
      t[k] = (neg[k] ? ~x[k] : x[k]) << LO;
      u[k] = off[k] ? '0 : (neg[k] ? x[k] : ~x[k]) << (LO + 1);
    end
  end

  // fine: two carry-save rows, then the prefix carry from bit 6; a negated term's +1 rides in a
  // free carry slot at bit 6
  logic [SW-1:0] s1, c1, s2, c2, high;
  logic [SW-1:0] r;

  always_comb begin
    r = fstep_now ? r_entry : fix ? r_fix : r_run;
    {c1, s1} = csa(r, t[0], t[1]);
    c1[LO] = neg[0] & !off[0];
    {c2, s2} = csa(s1, c1, t[2]);
    c2[LO] = neg[1] & !off[1];
  end

  prefix_add #(.W(SW - LO)) u_add (.a(s2[SW-1:LO]), .b(c2[SW-1:LO]), .cin(neg[2] & !off[2]),
                                   .sum(high[SW-1:LO]));

  assign high[LO-1:0] = s2[LO-1:0];
  assign sum = high;

  // the clamp reads the integer part's top bits
  logic signed [SW-FRAC-1:0] top;
  assign top       = sum[SW-1:FRAC];
  assign rail      = top[SW-FRAC-1] || |top[SW-FRAC-2:9];
  assign fine_next = top[SW-FRAC-1] ? 9'd0 : |top[SW-FRAC-2:9] ? 9'd511 : top[8:0];

  // base for a step on the next code: R - 2 alpha e in wide gear, which is fine's sum less 6 Pn
  logic [SW-1:0] bs1, bc1, bs2, bc2, bhigh;

  always_comb begin
    {bc1, bs1} = csa(r_run, u[0], u[1]);
    bc1[LO+1] = !neg[0] & !off[0];
    {bc2, bs2} = csa(bs1, bc1, u[2]);
    bc2[LO+1] = !neg[1] & !off[1];
  end

  prefix_add #(.W(SW - LO - 1)) u_base (.a(bs2[SW-1:LO+1]), .b(bc2[SW-1:LO+1]),
                                        .cin(!neg[2] & !off[2]), .sum(bhigh[SW-1:LO+1]));

  assign bhigh[LO:0] = bs2[LO:0];
  assign base_next = bhigh;
endmodule
