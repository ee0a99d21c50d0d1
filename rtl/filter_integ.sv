`timescale 1ns / 1ps
// The integrator on the registered code, I[n+1] = I[n] + beta e[n-1], and R = I + half + dither
// for the next edge, register to register. The edge after a frequency step takes the step's
// 2 Pn(e) and the half back out of the integrator instead.
module filter_integ
  import coqtile_pkg::*;
#(
  parameter int SW = 27
) (
  input  logic signed [EW-1:0] integ,
  input  logic signed [6:0]    e2_prev,
  input  shift_t               shifts,
  input  logic                 wide,
  input  logic                 fix,
  output logic signed [EW-1:0] integ_next
);
  localparam logic signed [SW-1:0] HALF = SW'(1) <<< (FRAC - 1);
  localparam logic signed [SW-1:0] LIMIT = (SW'(512) <<< FRAC) - 1;

  function automatic logic [2*SW-1:0] csa(input logic [SW-1:0] a, input logic [SW-1:0] b,
                                          input logic [SW-1:0] c);
    return {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  // I on 2e: narrow 2^(9 - a), wide 2^(12 - a); the fix is the wide P, 2^(16 - a), negated
  logic [2:0][SW-1:0] x;
  logic [2:0]         inv;
  logic [4:0]         amount;

  // a shift above 9 drops its term
  always_comb
    for (int k = 0; k < 3; k++) begin
      amount = 5'd9 - 5'(term_shift(shifts, k)) + (fix ? 5'd7 : wide ? 5'd3 : 5'd0);
      inv[k] = (term_neg(shifts, k) ^ fix) && term_shift(shifts, k) <= 4'd9;
      x[k]   = SW'(e2_prev) <<< amount;
      if (term_shift(shifts, k) > 4'd9) x[k] = '0;
      if (inv[k]) x[k] = ~x[k];
    end

  logic [SW-1:0] s1, c1, s2, c2;
  logic signed [SW-1:0] raw;

  always_comb begin
    {c1, s1} = csa(SW'(integ), x[0], x[1]);
    c1[0] = inv[0];
    {c2, s2} = csa(s1, c1, x[2]);
    c2[0] = inv[1];
    raw = $signed(s2) + $signed(c2) + SW'(inv[2])
          - (fix ? HALF : '0);
    integ_next = raw < 0 ? '0 : raw > LIMIT ? EW'(LIMIT) : EW'(raw);
  end
endmodule
