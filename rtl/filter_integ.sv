`timescale 1ns / 1ps
// The integrator on the registered code, I[n+1] = I[n] + beta e[n-1], register to register. The
// edge before left R and the step's base R - 2 alpha e, so their difference is twice its
// proportional term, whose low bits are zero below every shift the integrator takes: beta e is
// R >> k less base >> k exactly. The edge after a frequency step takes the step's 2 Pn(e), an
// eighth of the difference then, and the half back out instead, and gives fine's sum its R.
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
  output logic signed [EW-1:0] integ_next,
  output logic signed [SW-1:0] r_fix      // R for fine's sum on the edge after a step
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
endmodule
