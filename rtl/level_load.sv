`timescale 1ns / 1ps
// a level's integrator on loading: its stored fine plus the drift since it was stored, by
// N / 15. A start or restore moves at most one band; a level change walks the band (S_WALK, a
// compare and a step a band) until the integrator lies inside the drift window.
module level_load
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  state_t      state,
  input  logic        first_load,
  input  logic        leaving,       // a level change begins
  input  logic [2:0]  ln,            // the level to load
  input  logic [4:0]  lband_ln,
  input  logic [15:0] lfine_ln,
  input  shift_t      lshift_ln,
  input  logic [9:0]  lstepup_ln,
  input  logic [9:0]  lstepdn_ln,
  input  logic signed [15:0] ldrift_ln,
  input  logic signed [15:0] acc_live,
  input  logic [15:0] r_inv,
  input  shift_t      pair,          // the ladder's pair for the level to load
  output logic signed [IW-1:0] i_new,
  output logic signed [IW-1:0] i_load,   // i_new clamped
  output logic signed [IW-1:0] off_new,  // the band offset, already in i_new
  output logic [4:0]  b_new,
  output shift_t      shifts_new,
  output logic        walk_done
);
  // The drift d in fine codes at N = 15 (Q2) scales by N / 15 = K / 4096, where
  // K = 2185 + 273 ln = 273 N + 1, in three stages on one three-input adder:
  //   phase 1   mul = 273 d                          acc = d
  //   phase 2   acc = d + ln[0] mul + 2 ln[1] mul
  //   phase 3   acc = (acc >>> 2) + ln[2] mul + 2 mul    floor(d K / 4)
  // so acc[25:10] is floor(d K / 4096) exactly. The walk steps acc by a band's offset, and the
  // stored fine joins in the side adder.
  logic signed [25:0] acc, x, y, z, sum;
  logic signed [24:0] mul;
  logic [1:0]         phase;
  logic [4:0]         walk_b, b_step;
  logic               acc_we, acc_clk, mul_clk;
  logic signed [15:0] side, side_x, side_y;
  logic               side_carry, drift_now;
  logic [9:0]         step;
  logic               first_high, first_low, walk_high, walk_low, walking, high, low;
  logic               step_high, step_low;
  logic signed [13:0] walk_at;

  assign walking   = state == S_WALK;
  assign drift_now = walking && phase == 2'd1;

  // a start moves one band on its stored fine, a level change on the scaled integrator
  assign first_high = lfine_ln[15:7] > 9'(DRIFT_HIGH) && lband_ln != 5'd31;
  assign first_low  = lfine_ln[15:7] < 9'(DRIFT_LOW) && lband_ln != 5'd0;
  assign walk_at    = side[15:2];
  assign walk_high  = walk_at > 14'(DRIFT_HIGH) && walk_b != 5'd31;
  assign walk_low   = walk_at < 14'(DRIFT_LOW) && walk_b != 5'd0;
  assign walk_done  = walking && phase == 2'd0 && !step_high && !step_low && !walk_high && !walk_low;

  // a walk compares on one cycle and steps on the next, so that the compare does not reach the
  // main adder in the same cycle
  assign high   = first_load ? first_high : step_high;
  assign low    = first_load ? first_low : step_low;
  assign step   = high ? ~lstepup_ln : lstepdn_ln;
  assign b_step = (first_load ? lband_ln : walk_b) + (high ? 5'd1 : 5'd31);

  // side adder: the drift difference, then the stored fine on the scaled drift or on a start's
  // band offset
  always_comb begin
    side_x     = 16'(lfine_ln[15:5]);
    side_y     = acc[25:10];
    side_carry = 1'b0;
    if (drift_now) begin
      side_x     = acc_live;
      side_y     = ~ldrift_ln;
      side_carry = 1'b1;
    end else if (first_load) begin
      side_y     = (high || low) ? {{4{high}}, step, {2{high}}} : '0;
      side_carry = high;
    end
  end
  assign side = side_x + side_y + 16'(side_carry);

  // main adder, by phase. A walk step's carry enters at bit 12, above the fraction it leaves.
  always_comb begin
    x      = acc;
    y      = {{4{high}}, step, 12'd0};
    z      = 26'(high) <<< 12;
    acc_we = walking && (step_high || step_low);
    case (phase)
      2'd1: begin
        x     = 26'(side);
        y     = 26'(side) <<< 4;
        z     = 26'(side) <<< 8;
      end
      2'd2: begin
        y     = ln[0] ? 26'(mul) : '0;
        z     = ln[1] ? 26'(mul) <<< 1 : '0;
      end
      2'd3: begin
        x     = acc >>> 2;
        y     = ln[2] ? 26'(mul) : '0;
        z     = 26'(mul) <<< 1;
      end
      default: ;
    endcase
    if (phase != 2'd0) acc_we = walking;
  end
  assign sum = x + y + z;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= '0;
      walk_b    <= '0;
      step_high <= 1'b0;
      step_low  <= 1'b0;
    end else begin
      if (leaving) phase <= 2'd1;
      else if (walking && phase != 2'd0) phase <= phase + 2'd1;

      step_high <= 1'b0;
      step_low  <= 1'b0;
      if (drift_now) walk_b <= lband_ln;
      else if (walking && phase == 2'd0) begin
        if (step_high || step_low) walk_b <= b_step;
        else begin
          step_high <= walk_high;
          step_low  <= walk_low;
        end
      end
    end

  clock_gate u_acc_gate (.clk(clk), .en(acc_we || !rst_n), .gclk(acc_clk));
  clock_gate u_mul_gate (.clk(clk), .en(drift_now || !rst_n), .gclk(mul_clk));

  always_ff @(posedge acc_clk or negedge rst_n)
    if (!rst_n)         acc <= '0;
    else if (drift_now) acc <= 26'(side);
    else                acc <= sum;

  always_ff @(posedge mul_clk or negedge rst_n)
    if (!rst_n) mul <= '0;
    else        mul <= 25'(sum);

  // the loaded integrator, the band offset included
  always_comb begin
    i_new = {side, lfine_ln[4:0], 9'd0};
    if (side < 0)                 i_load = '0;
    else if (side[14:11] != 4'd0) i_load = I_LIMIT;
    else                          i_load = i_new;
    off_new    = '0;
    b_new      = (first_load && (high || low)) ? b_step : first_load ? lband_ln : walk_b;
    shifts_new = (r_inv == 16'd4096) ? lshift_ln : pair;
  end
endmodule
