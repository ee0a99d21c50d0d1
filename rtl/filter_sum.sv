`timescale 1ns / 1ps
// The eoc side's sums. Only e2 and the step's select arrive late: every other operand comes
// from registers and is summed beforehand, so the code passes a shift (an and-or on a one-hot
// select), one carry-save stage, a prefix carry and the clamp.
module filter_sum
  import coqtile_pkg::*;
(
  input  logic signed [6:0]    e2,
  input  logic                 fstep_now,
  input  logic signed [6:0]    e2_prev,
  input  logic [8:0]           fine_prev,
  input  logic signed [EW-1:0] integ,
  input  logic                 fstep_fix,
  input  logic [3:0]           a1,
  input  logic [3:0]           a2,
  input  logic                 wide,
  input  logic                 dither_on,
  input  logic                 dsq,
  output logic signed [IW-1:0] i_base,
  output logic signed [IW-1:0] i_run,
  output logic signed [IW-1:0] i_next,
  output logic [8:0]           fine_run
);
  // |I + P| < 2^27 for any register contents, so 28 bits hold every sum exactly
  localparam int SW = 28;
  // scale positions: x 2^(m - 5), m = 0 .. 23
  localparam int SM = 24;

  function automatic logic signed [SW-1:0] scale(input logic signed [12:0] x,
                                                 input logic [SM-1:0] hot);
    logic signed [SW-1:0] r, xs, t;
    r  = '0;
    xs = SW'(x);
    for (int m = 0; m < SM; m++) begin
      // the shift on its own line: beside the unsigned mask it would be logical
      t = m < 5 ? xs >>> (5 - m) : xs <<< (m - 5);
      r |= t & {SW{hot[m]}};
    end
    return r;
  endfunction

  // one-hot shift of a term, empty for a dropped term
  function automatic logic [SM-1:0] at(input logic [3:0] a, input logic [5:0] m);
    at = (a == SH_OFF) ? '0 : SM'(1) << m;
  endfunction

  // P on 2e: narrow 2^(15 - a), wide 2^(16 - a), and at the step (wide) 8 narrow, which is the
  // wide scale on 4e; I on 2e: narrow 2^(9 - a), wide 2^(12 - a), floored a term at a time, and
  // at the step P, the wide scale on 64e. The step's select so moves the code, not the selects.
  logic [SM-1:0]        hp1, hp2, hb1, hb2;
  logic signed [12:0]   e2_b;
  logic signed [8:0]    e2_p;

  always_comb begin
    hp1  = at(a1, 6'd20 - 6'(a1) + 6'(wide));
    hp2  = at(a2, 6'd20 - 6'(a2) + 6'(wide));
    hb1  = at(a1, (wide ? 6'd17 : 6'd14) - 6'(a1));
    hb2  = at(a2, (wide ? 6'd17 : 6'd14) - 6'(a2));
    e2_p = fstep_now ? 9'(e2) <<< 2 : 9'(e2);
    e2_b = fstep_now ? 13'(e2) <<< 6 : 13'(e2);
  end

  // from registers: the narrow P of the code before, the step's base and the integrator with the
  // step's correction, each with the rounding half and the dither
  logic signed [SW-1:0] pn_prev, base, i_reg, dith, x_step, x_run;

  always_comb begin
    pn_prev = scale(13'(e2_prev), at(a1, 6'd20 - 6'(a1)))
              + scale(13'(e2_prev), at(a2, 6'd20 - 6'(a2)));
    base    = (SW'(fine_prev) <<< FRAC) - (pn_prev <<< 2) - (pn_prev <<< 1);
    i_reg   = fstep_fix ? SW'(integ) - (pn_prev <<< 1) : SW'(integ);
    dith    = !dither_on ? '0 : dsq ? (SW'(1) <<< FRAC) : -(SW'(1) <<< FRAC);
    x_step  = base + dith + (SW'(1) <<< (FRAC - 1));
    x_run   = i_reg + dith + (SW'(1) <<< (FRAC - 1));
  end

  // late: the code's terms on one carry-save stage and a prefix carry
  // the fraction of the fine sum only carries
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [SW-1:0] sum_fine;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [SW-1:0] sum_integ;
  logic signed [SW-FRAC-1:0] top;

  always_comb begin
    sum_fine  = (fstep_now ? x_step : x_run) + scale(13'(e2_p), hp1) + scale(13'(e2_p), hp2);
    sum_integ = (fstep_now ? base : i_reg) + scale(e2_b, hb1) + scale(e2_b, hb2);
    top       = sum_fine[SW-1:FRAC];
    fine_run  = top[SW-FRAC-1] ? 9'd0 : |top[SW-FRAC-2:9] ? 9'd511 : top[8:0];
    i_base    = IW'(base);
    i_run     = IW'(i_reg);
    i_next    = clamp_i(IW'(sum_integ));
  end
endmodule
