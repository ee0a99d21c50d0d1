`timescale 1ns / 1ps
module regs
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // control fields
  output logic [2:0]  req_level,
  output logic        en,
  output logic        hold,
  output logic        bypass,
  output logic        restore,
  output logic        track,
  output logic        fstep,

  // writes from the sequencer, trim and tracking, to level lv unless stated
  input  logic [2:0]  lv,
  input  logic        level_we,      // req_level from the start-up's end
  input  logic [2:0]  level_new,
  input  logic        band_we,
  input  logic [4:0]  band_new,
  input  logic        cal_we,        // shifts and fine from the trim, drift cleared
  input  logic [7:0]  shift_new,
  input  logic [15:0] fine_new,
  input  logic        gain_we,
  input  logic [15:0] gain_new,
  input  logic        gain_clear,    // every level
  input  logic        stepup_we,
  input  logic        stepdn_we,
  input  logic [9:0]  step_new,
  input  logic        store,         // the running level's fine, band and drift
  input  logic [15:0] store_fine,
  input  logic [4:0]  store_band,
  input  logic signed [15:0] store_drift,

  // level lv and level ln
  input  logic [2:0]  ln,
  output logic [4:0]  lband_lv,
  output logic [15:0] lfine_lv,
  output logic [7:0]  lshift_lv,
  output logic [15:0] lgain_lv,
  output logic [9:0]  lstepup_lv,
  output logic [9:0]  lstepdn_lv,
  output logic [4:0]  lband_ln,
  output logic [15:0] lfine_ln,
  output logic [7:0]  lshift_ln,
  output logic [9:0]  lstepup_ln,
  output logic [9:0]  lstepdn_ln,
  output logic signed [15:0] ldrift_ln,

  // status read back
  input  logic [7:0]  fail,
  input  logic        lol,
  input  logic        lock,
  input  logic        busy,
  input  logic        cal_fail,
  input  logic        wide,
  input  logic signed [15:0] acc_live,
  input  logic [15:0] g_now,
  input  logic [15:0] r_inv,
  input  logic [7:0]  shifts,
  input  state_t      state
);
  logic [2:0]  index;
  logic        lol_sticky;
  logic [4:0]  lband   [8];
  logic [15:0] lfine   [8];
  logic [7:0]  lshift  [8];
  logic [15:0] lgain   [8];
  logic [9:0]  lstepup [8];
  logic [9:0]  lstepdn [8];
  logic [15:0] ldrift  [8];

  assign lband_lv   = lband[lv];
  assign lfine_lv   = lfine[lv];
  assign lshift_lv  = lshift[lv];
  assign lgain_lv   = lgain[lv];
  assign lstepup_lv = lstepup[lv];
  assign lstepdn_lv = lstepdn[lv];
  assign lband_ln   = lband[ln];
  assign lfine_ln   = lfine[ln];
  assign lshift_ln  = lshift[ln];
  assign lstepup_ln = lstepup[ln];
  assign lstepdn_ln = lstepdn[ln];
  assign ldrift_ln  = ldrift[ln];

  // the logic's own writes win over the port's
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req_level <= '0;
      index     <= '0;
      en        <= 1'b0;
      hold      <= 1'b0;
      bypass    <= 1'b0;
      restore   <= 1'b0;
      track     <= 1'b1;
      fstep     <= 1'b1;
      for (int i = 0; i < 8; i++) begin
        lband[i]   <= 5'd16;
        lfine[i]   <= 16'h8000;
        lshift[i]  <= {PRE_A2, PRE_A1};
        lgain[i]   <= '0;
        lstepup[i] <= STEP_DEFAULT;
        lstepdn[i] <= STEP_DEFAULT;
        ldrift[i]  <= '0;
      end
      lol_sticky <= 1'b0;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          4'd0: begin
            {fstep, track, restore, bypass, hold, en} <= reg_wdata[8:3];
            if (!fail[reg_wdata[2:0]]) req_level <= reg_wdata[2:0];
          end
          4'd1: if (reg_wdata[3]) lol_sticky <= 1'b0;
          4'd2: index <= reg_wdata[2:0];
          4'd3: lband[index] <= reg_wdata[4:0];
          4'd4: lfine[index] <= reg_wdata;
          4'd5: lshift[index] <= reg_wdata[7:0];
          4'd7: lgain[index] <= reg_wdata;
          4'd8: lstepup[index] <= reg_wdata[9:0];
          4'd9: lstepdn[index] <= reg_wdata[9:0];
          4'd10: ldrift[index] <= reg_wdata;
          default: ;
        endcase
      end
      if (lol) lol_sticky <= 1'b1;

      if (level_we) req_level <= level_new;
      if (band_we) lband[lv] <= band_new;
      if (cal_we) begin
        lshift[lv] <= shift_new;
        lfine[lv]  <= fine_new;
        ldrift[lv] <= '0;
      end
      if (gain_clear)
        for (int i = 0; i < 8; i++) lgain[i] <= '0;
      if (gain_we) lgain[lv] <= gain_new;
      if (stepup_we) lstepup[lv] <= step_new;
      if (stepdn_we) lstepdn[lv] <= step_new;
      if (store) begin
        lfine[lv]  <= store_fine;
        lband[lv]  <= store_band;
        ldrift[lv] <= store_drift;
      end
    end

  always_comb
    case (reg_addr)
      4'd0:    reg_rdata = {7'd0, fstep, track, restore, bypass, hold, en, req_level};
      4'd1:    reg_rdata = {fail, lv, wide, lol_sticky, cal_fail, busy, lock};
      4'd2:    reg_rdata = {13'd0, index};
      4'd3:    reg_rdata = {11'd0, lband[index]};
      4'd4:    reg_rdata = lfine[index];
      4'd5:    reg_rdata = {8'd0, lshift[index]};
      4'd6:    reg_rdata = 16'(4'd8 + {1'b0, index});
      4'd7:    reg_rdata = lgain[index];
      4'd8:    reg_rdata = {6'd0, lstepup[index]};
      4'd9:    reg_rdata = {6'd0, lstepdn[index]};
      4'd10:   reg_rdata = ldrift[index];
      4'd11:   reg_rdata = acc_live;
      4'd12:   reg_rdata = g_now;
      4'd13:   reg_rdata = r_inv;
      4'd14:   reg_rdata = {8'd0, shifts};
      default: reg_rdata = {8'd0, lv, state};
    endcase
endmodule
