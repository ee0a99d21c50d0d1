`timescale 1ns / 1ps
// The integrator on the registered code, I[n+1] = I[n] + beta e[n-1], register to register. The
// edge before left R and the step's base R - 2 alpha e, so their difference is twice its
// proportional term, whose low bits are zero below every shift the integrator takes: beta e is
// R >> k less base >> k exactly. The edge after a frequency step takes the step's 2 Pn(e), an
// eighth of the difference then, and the half back out instead, and gives fine's sum its R.
// The step's own R comes from here too: the code pair's slope was made by the fine set two edges
// before the step (an edge reads the code of the fb before it, and its fine runs from the next
// fb), so the base is that fine, fine_pp, less 6 Pn(e[n-1]), one and a half times the wide
// difference R - base the edge before left.
module filter_integ
  import coqtile_pkg::*;
#(
  parameter int SW = 27
) (
  input  logic signed [EW-1:0] integ,
  input  logic signed [SW-1:0] r_prev,   // R on the edge before
  input  logic signed [SW-1:0] r_step,   // the base that edge formed
  input  logic                 wide,     // the gear on the edge before
  input  logic                 fix,
  input  logic [8:0]           fine_pp,  // the fine the DCO ran on between the last two codes
  output logic signed [EW-1:0] integ_next,
  output logic signed [SW-1:0] r_fix,     // R for fine's sum on the edge after a step
  output logic signed [SW-1:0] r_entry    // R for fine's sum on the step's edge
);
  localparam logic signed [SW-1:0] HALF  = SW'(1) <<< (FRAC - 1);
  localparam logic signed [SW-1:0] LIMIT = (SW'(512) <<< FRAC) - 1;

  // P on 2e is 2^(15 - a) narrow, 2^(16 - a) wide, and at the step four times wide
  logic signed [SW-1:0] up, down, raw;

  always_comb begin
    if (fix) begin
      up   = r_step >>> 3;
      down = r_prev >>> 3;
    end else if (wide) begin
      up   = r_prev >>> 5;
      down = r_step >>> 5;
    end else begin
      up   = r_prev >>> 7;
      down = r_step >>> 7;
    end
    raw = SW'(integ) + up - down - (fix ? HALF : '0);
    integ_next = raw < 0 ? '0 : raw > LIMIT ? EW'(LIMIT) : EW'(raw);
  end

  // after a step the integrator holds the step's sum, half included: R for fine's sum on the
  // next edge, on its own carry-save row and prefix carry with fixed shifts, because it feeds
  // fine's sum within the cycle
  logic [SW-1:0] fs, fc, fix_high;

  always_comb begin
    fs = SW'(integ) ^ SW'(r_step >>> 3) ^ ~SW'(r_prev >>> 3);
    fc = ((SW'(integ) & SW'(r_step >>> 3)) | (SW'(integ) & ~SW'(r_prev >>> 3))
          | (SW'(r_step >>> 3) & ~SW'(r_prev >>> 3))) << 1;
  end

  prefix_add #(.W(SW)) u_fix (.a(fs), .b(fc), .cin(1'b1), .sum(fix_high));

  assign r_fix = fix_high;

  // r_entry = fine_pp + half + (r_step - r_prev) + (r_step >>> 1) - (r_prev >>> 1): R - base is
  // 4 Pn(e[n-1]) with its low seven bits zero, so the halves are exact. Three carry-save rows
  // from registers, the two negations' ones in the rows' free carry slots; off the code path,
  // it settles within the eoc period before the step's code arrives
  logic [SW-1:0] e_a, e_b, e_c, e_d, e_e, es1, ec1, es2, ec2, es3, ec3, entry_high;

  always_comb begin
    e_a = (SW'(fine_pp) << FRAC) | SW'(HALF);
    e_b = SW'(r_step);
    e_c = ~SW'(r_prev);
    e_d = SW'(r_step >>> 1);
    e_e = ~SW'(r_prev >>> 1);
    es1 = e_a ^ e_b ^ e_c;
    ec1 = (((e_a & e_b) | (e_a & e_c) | (e_b & e_c)) << 1) | SW'(1);
    es2 = es1 ^ ec1 ^ e_d;
    ec2 = (((es1 & ec1) | (es1 & e_d) | (ec1 & e_d)) << 1) | SW'(1);
    es3 = es2 ^ ec2 ^ e_e;
    ec3 = ((es2 & ec2) | (es2 & e_e) | (ec2 & e_e)) << 1;
  end

  prefix_add #(.W(SW)) u_entry (.a(es3), .b(ec3), .cin(1'b0), .sum(entry_high));

  assign r_entry = entry_high;
endmodule
