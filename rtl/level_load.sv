`timescale 1ns / 1ps
// a level's integrator on loading: its stored fine plus the drift since it was stored, by
// N / 15. A start or restore moves at most one band; a level change walks the band (S_WALK,
// one band a cycle) until the integrator lies inside the drift window.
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
  output logic signed [IW-1:0] i_load,   // i_new clamped, less the band offset
  output logic signed [IW-1:0] off_new,
  output logic [4:0]  b_new,
  output shift_t      shifts_new,
  output logic        walk_done
);
  logic signed [IW-1:0] i_raw, walk_i, walk_off, walk_at;
  logic [4:0]           walk_b;
  logic                 walk_go, walk_high, walk_low;
  logic signed [15:0]   dacc;
  logic signed [29:0]   dacc_273, dacc_n;

  // the drift since the level was stored, by N / 15 = (2185 + 273 ln) / 4096 in shifts and adds
  assign dacc     = acc_live - ldrift_ln;
  assign dacc_273 = (30'(dacc) <<< 8) + (30'(dacc) <<< 4) + 30'(dacc);
  assign dacc_n   = (30'(dacc) <<< 11) + (30'(dacc) <<< 7) + (30'(dacc) <<< 3) + 30'(dacc)
                    + (ln[0] ? dacc_273 : '0) + (ln[1] ? dacc_273 <<< 1 : '0)
                    + (ln[2] ? dacc_273 <<< 2 : '0);

  always_comb begin
    i_raw = $signed(IW'({1'b0, lfine_ln})) <<< (FRAC - 7);
    if (!first_load) i_raw = i_raw + ($signed(IW'(dacc_n >>> 12)) <<< (FRAC - 2));
    i_new   = i_raw;
    b_new   = lband_ln;
    off_new = '0;
    if (!first_load) begin
      i_new   = walk_i;
      b_new   = walk_b;
      off_new = walk_off;
    end else if ((i_raw >>> FRAC) > IW'(DRIFT_HIGH) && lband_ln != 5'd31) begin
      b_new   = lband_ln + 5'd1;
      off_new = $signed(IW'(lstepup_ln)) <<< FRAC;
    end else if ((i_raw >>> FRAC) < IW'(DRIFT_LOW) && lband_ln != 5'd0) begin
      b_new   = lband_ln - 5'd1;
      off_new = -($signed(IW'(lstepdn_ln)) <<< FRAC);
    end
    i_load     = clamp_i(i_new - off_new);
    shifts_new = (r_inv == 16'd4096) ? lshift_ln : pair;
  end

  assign walk_at   = (walk_i - walk_off) >>> FRAC;
  assign walk_high = walk_at > IW'(DRIFT_HIGH) && walk_b != 5'd31;
  assign walk_low  = walk_at < IW'(DRIFT_LOW) && walk_b != 5'd0;
  assign walk_done = state == S_WALK && !walk_go && !walk_high && !walk_low;

  // the new level's band, one step a cycle, before its p goes out
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      walk_i   <= '0;
      walk_off <= '0;
      walk_b   <= '0;
      walk_go  <= 1'b0;
    end else begin
      if (leaving) walk_go <= 1'b1;
      if (state == S_WALK) begin
        if (walk_go) begin
          walk_i   <= i_raw;
          walk_b   <= lband_ln;
          walk_off <= '0;
          walk_go  <= 1'b0;
        end else if (walk_high) begin
          walk_b   <= walk_b + 5'd1;
          walk_off <= walk_off + ($signed(IW'(lstepup_ln)) <<< FRAC);
        end else if (walk_low) begin
          walk_b   <= walk_b - 5'd1;
          walk_off <= walk_off - ($signed(IW'(lstepdn_ln)) <<< FRAC);
        end
      end
    end
endmodule
