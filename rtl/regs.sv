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
  input  shift_t      shift_new,
  input  logic [15:0] fine_new,
  input  logic        gain_we,
  input  logic [15:0] gain_new,
  input  logic        fresh_start,   // every level back to its pre-trim values
  input  logic        stepup_we,
  input  logic        stepdn_we,
  input  logic [9:0]  step_new,
  input  logic        store,         // the running level's fine, band and drift
  input  logic [15:0] store_fine,
  input  logic [4:0]  store_band,
  input  logic signed [15:0] store_drift,

  // one level's registers: the level to load while one is loaded (ln), else the running one
  input  logic [2:0]  ln,
  output logic [4:0]  sel_band,
  output logic [15:0] sel_fine,
  output shift_t      sel_shift,
  output logic [15:0] sel_gain,
  output logic [9:0]  sel_stepup,
  output logic [9:0]  sel_stepdn,
  output logic signed [15:0] sel_drift,
  output logic        gain_set,      // LGAIN of level lv is not 0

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
  input  shift_t      shifts,
  input  state_t      state
);
  logic [2:0]  index, sel;
  logic        lol_sticky, ctl_we, ctl_clk;
  logic [4:0]  lband   [8];
  logic [15:0] lfine   [8];
  shift_t      lshift  [8];
  logic [15:0] lgain   [8];
  logic [9:0]  lstepup [8];
  logic [9:0]  lstepdn [8];
  logic [15:0] ldrift  [8];
  logic [7:0]  gain_nz;
  logic [15:0] port_gain;
  logic        port_shift_ok;

  // a written shift pair must keep g = alpha G within 0.4 (1638 in Q12) once G is known
  assign port_gain     = lgain[index];
  assign port_shift_ok = port_gain == 16'd0 || alpha_times(SHIFT_W'(reg_wdata), port_gain) <= 16'd1638;

  always_comb sel   = (state == S_IDLE || state == S_WALK || state == S_LOAD) ? ln : lv;
  assign sel_band   = lband[sel];
  assign sel_fine   = lfine[sel];
  assign sel_shift  = lshift[sel];
  assign sel_gain   = lgain[sel];
  assign sel_stepup = lstepup[sel];
  assign sel_stepdn = lstepdn[sel];
  assign sel_drift  = ldrift[sel];
  assign gain_set   = gain_nz[lv];

  // control
  assign ctl_we = reg_we && reg_addr <= 4'd2 || lol || level_we || !rst_n;

  clock_gate u_ctl_gate (.clk(clk), .en(ctl_we), .gclk(ctl_clk));

  always_ff @(posedge ctl_clk or negedge rst_n)
    if (!rst_n) begin
      req_level  <= '0;
      index      <= '0;
      en         <= 1'b0;
      hold       <= 1'b0;
      bypass     <= 1'b0;
      restore    <= 1'b0;
      track      <= 1'b1;
      fstep      <= 1'b1;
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
          default: ;
        endcase
      end
      if (lol) lol_sticky <= 1'b1;
      if (level_we) req_level <= level_new;
    end

  // level registers, each field behind its own clock gate; the logic's writes win over the port's
  for (genvar i = 0; i < 8; i++) begin : g_level
    logic own, port;
    logic we_band, we_fine, we_shift, we_gain, we_up, we_dn, we_drift;
    logic [4:0]  d_band;
    logic [15:0] d_fine, d_gain, d_drift;
    shift_t      d_shift;
    logic [9:0]  d_up, d_dn;

    assign own  = lv == 3'(i);
    assign port = reg_we && index == 3'(i);

    assign we_band  = port && reg_addr == 4'd3 || own && (band_we || store);
    assign we_fine  = port && reg_addr == 4'd4 || own && (cal_we || store);
    assign we_shift = port && reg_addr == 4'd5 && port_shift_ok || own && cal_we || fresh_start;
    assign we_gain  = port && reg_addr == 4'd7 || own && gain_we || fresh_start;
    assign we_up    = port && reg_addr == 4'd8 || own && stepup_we || fresh_start;
    assign we_dn    = port && reg_addr == 4'd9 || own && stepdn_we || fresh_start;
    assign we_drift = port && reg_addr == 4'd10 || own && (cal_we || store) || fresh_start;

    always_comb begin
      d_band  = reg_wdata[4:0];
      d_fine  = reg_wdata;
      d_shift = SHIFT_W'(reg_wdata);
      d_gain  = reg_wdata;
      d_up    = reg_wdata[9:0];
      d_dn    = reg_wdata[9:0];
      d_drift = reg_wdata;
      if (own && band_we) d_band = band_new;
      if (own && cal_we) begin
        d_fine  = fine_new;
        d_shift = shift_new;
        d_drift = '0;
      end
      if (own && gain_we) d_gain = gain_new;
      if (own && stepup_we) d_up = step_new;
      if (own && stepdn_we) d_dn = step_new;
      if (own && store) begin
        d_band  = store_band;
        d_fine  = store_fine;
        d_drift = store_drift;
      end
      if (fresh_start) begin
        d_shift = PRE_SHIFT;
        d_gain  = '0;
        d_up    = STEP_DEFAULT;
        d_dn    = STEP_DEFAULT;
        d_drift = '0;
      end
    end

    gated_reg #(.W(5), .RESET(5'd16)) u_band (.clk(clk), .rst_n(rst_n), .we(we_band), .d(d_band),
                                              .q(lband[i]));
    gated_reg #(.W(16), .RESET(16'h8000)) u_fine (.clk(clk), .rst_n(rst_n), .we(we_fine),
                                                  .d(d_fine), .q(lfine[i]));
    gated_reg #(.W(SHIFT_W), .RESET(PRE_SHIFT)) u_shift (.clk(clk), .rst_n(rst_n), .we(we_shift),
                                                          .d(d_shift), .q(lshift[i]));
    gated_reg #(.W(17), .RESET('0)) u_gain (.clk(clk), .rst_n(rst_n), .we(we_gain),
                                            .d({d_gain != 16'd0, d_gain}),
                                            .q({gain_nz[i], lgain[i]}));
    gated_reg #(.W(10), .RESET(STEP_DEFAULT)) u_up (.clk(clk), .rst_n(rst_n), .we(we_up),
                                                    .d(d_up), .q(lstepup[i]));
    gated_reg #(.W(10), .RESET(STEP_DEFAULT)) u_dn (.clk(clk), .rst_n(rst_n), .we(we_dn),
                                                    .d(d_dn), .q(lstepdn[i]));
    gated_reg #(.W(16), .RESET('0)) u_drift (.clk(clk), .rst_n(rst_n), .we(we_drift),
                                             .d(d_drift), .q(ldrift[i]));
  end

  always_comb
    case (reg_addr)
      4'd0:    reg_rdata = {7'd0, fstep, track, restore, bypass, hold, en, req_level};
      4'd1:    reg_rdata = {fail, lv, wide, lol_sticky, cal_fail, busy, lock};
      4'd2:    reg_rdata = {13'd0, index};
      4'd3:    reg_rdata = {11'd0, lband[index]};
      4'd4:    reg_rdata = lfine[index];
      4'd5:    reg_rdata = 16'(lshift[index]);
      4'd6:    reg_rdata = 16'(4'd8 + {1'b0, index});
      4'd7:    reg_rdata = port_gain;
      4'd8:    reg_rdata = {6'd0, lstepup[index]};
      4'd9:    reg_rdata = {6'd0, lstepdn[index]};
      4'd10:   reg_rdata = ldrift[index];
      4'd11:   reg_rdata = acc_live;
      4'd12:   reg_rdata = g_now;
      4'd13:   reg_rdata = r_inv;
      4'd14:   reg_rdata = 16'(shifts);
      default: reg_rdata = {8'd0, lv, state};
    endcase
endmodule
