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
  logic [9:0]  lstepup [8];
  logic [9:0]  lstepdn [8];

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

  // port write strobes
  logic [10:3] port_we;

  for (genvar a = 3; a <= 10; a++) begin : g_port_we
    assign port_we[a] = reg_we && reg_addr == 4'(a);
  end

  // a written shift word is held one clk and checked from registers, which keeps the check off
  // the port's set-up path; a logic write of the same level's shifts on the write's edge drops it
  logic        shift_pending, shift_hold_we, shift_hold_clk, shift_ok;
  shift_t      shift_word;
  logic [15:0] port_gain;
  logic [16:0] port_gain_nz;

  assign shift_hold_we = port_we[5] || shift_pending || !rst_n;

  clock_gate u_shift_gate (.clk(clk), .en(shift_hold_we), .gclk(shift_hold_clk));

  always_ff @(posedge shift_hold_clk or negedge rst_n)
    if (!rst_n) begin
      shift_pending <= 1'b0;
      shift_word    <= '0;
    end else begin
      shift_pending <= port_we[5] && !fresh_start && !(cal_we && lv == index);
      shift_word    <= SHIFT_W'(reg_wdata);
    end

  // g = alpha G within 0.4 (1638 in Q12): the sign of t0 + t1 + t2 - 1639 x 2^12 over the three
  // shifted copies of G, as two carry-save rows and one add. Each term drops its 3 lowest bits,
  // which refuses exactly the same words for every G up to 8191 (2.0); a larger G is checked as
  // 8191.
  localparam logic [24:0] CHECK_LIMIT = -25'(1639 << 9);

  logic [12:0] check_gain;
  logic [24:0] term [3];
  logic [24:0] row_sum, row_carry, last_sum, last_carry, check_sum;

  assign check_gain = |port_gain[15:13] ? 13'h1fff : port_gain[12:0];

  for (genvar k = 0; k < 3; k++) begin : g_term
    logic [24:0] shifted;

    assign shifted = (term_shift(shift_word, k) > 4'd12) ? '0
                   : 25'({check_gain, 9'd0} >> term_shift(shift_word, k));
    assign term[k] = term_neg(shift_word, k) ? ~shifted : shifted;
  end

  // the negated terms' ones enter at the carry rows' free bit 0
  assign row_sum    = term[0] ^ term[1] ^ term[2];
  assign row_carry  = {term[0][23:0] & term[1][23:0] | term[0][23:0] & term[2][23:0]
                       | term[1][23:0] & term[2][23:0], term_neg(shift_word, 1)};
  assign last_sum   = row_sum ^ row_carry ^ CHECK_LIMIT;
  assign last_carry = {row_sum[23:0] & row_carry[23:0] | row_sum[23:0] & CHECK_LIMIT[23:0]
                       | row_carry[23:0] & CHECK_LIMIT[23:0], term_neg(shift_word, 2)};
  assign check_sum  = last_sum + last_carry;

  assign shift_ok = !port_gain_nz[16] || check_sum[24];

  // shared write data: a logic write takes its field on every level for that edge
  logic        logic_band_we, logic_fine_we, logic_drift_we;
  logic [4:0]  d_band;
  logic [15:0] d_fine, d_gain, d_drift;
  shift_t      d_shift;
  logic [9:0]  d_up, d_dn;

  assign logic_band_we  = band_we || store;
  assign logic_fine_we  = cal_we || store;
  assign logic_drift_we = cal_we || store;

  assign d_band  = store ? store_band : band_we ? band_new : reg_wdata[4:0];
  assign d_fine  = store ? store_fine : cal_we ? fine_new : reg_wdata;
  assign d_shift = fresh_start ? PRE_SHIFT : cal_we ? shift_new : shift_word;
  assign d_gain  = fresh_start ? 16'd0 : gain_we ? gain_new : reg_wdata;
  assign d_up    = fresh_start ? STEP_DEFAULT : stepup_we ? step_new : reg_wdata[9:0];
  assign d_dn    = fresh_start ? STEP_DEFAULT : stepdn_we ? step_new : reg_wdata[9:0];
  assign d_drift = fresh_start || !store && cal_we ? 16'd0 : store ? store_drift : reg_wdata;

  // write enables, a level and field
  logic [7:0] we_band, we_fine, we_shift, we_gain, we_up, we_dn, we_drift;

  for (genvar i = 0; i < 8; i++) begin : g_level
    logic own, port;

    assign own  = lv == 3'(i);
    assign port = index == 3'(i);

    assign we_band[i]  = logic_band_we ? own : port && port_we[3];
    assign we_fine[i]  = logic_fine_we ? own : port && port_we[4];
    assign we_shift[i] = fresh_start || (cal_we ? own : port && shift_pending && shift_ok);
    assign we_gain[i]  = fresh_start || (gain_we ? own : port && port_we[7]);
    assign we_up[i]    = fresh_start || (stepup_we ? own : port && port_we[8]);
    assign we_dn[i]    = fresh_start || (stepdn_we ? own : port && port_we[9]);
    assign we_drift[i] = fresh_start || (logic_drift_we ? own : port && port_we[10]);
  end

  // level registers, one column a field, read at sel by the logic and at index by the port
  logic [7:0][4:0]  band_q;
  logic [7:0][16:0] gain_q;
  logic [7:0][9:0]  up_q, dn_q;
  logic [4:0]       port_band;
  logic [15:0]      port_fine, port_drift;
  shift_t           port_shift;
  logic [16:0]      sel_gain_nz;
  logic [9:0]       port_up, port_dn;

  always_comb sel = (state == S_IDLE || state == S_WALK || state == S_LOAD) ? ln : lv;

  level_column #(.W(5), .RESET(5'd16)) u_band (
    .clk(clk), .rst_n(rst_n), .we(we_band), .d(d_band), .q(band_q), .sel(sel), .q_sel(sel_band),
    .index(index), .q_index(port_band));
  level_column #(.W(16), .RESET(16'h8000)) u_fine (
    .clk(clk), .rst_n(rst_n), .we(we_fine), .d(d_fine), .q(), .sel(sel), .q_sel(sel_fine),
    .index(index), .q_index(port_fine));
  level_column #(.W(SHIFT_W), .RESET(PRE_SHIFT)) u_shift (
    .clk(clk), .rst_n(rst_n), .we(we_shift), .d(d_shift), .q(), .sel(sel), .q_sel(sel_shift),
    .index(index), .q_index(port_shift));
  level_column #(.W(17), .RESET('0)) u_gain (
    .clk(clk), .rst_n(rst_n), .we(we_gain), .d({d_gain != 16'd0, d_gain}), .q(gain_q), .sel(sel),
    .q_sel(sel_gain_nz), .index(index), .q_index(port_gain_nz));
  level_column #(.W(10), .RESET(STEP_DEFAULT)) u_up (
    .clk(clk), .rst_n(rst_n), .we(we_up), .d(d_up), .q(up_q), .sel(sel), .q_sel(sel_stepup),
    .index(index), .q_index(port_up));
  level_column #(.W(10), .RESET(STEP_DEFAULT)) u_dn (
    .clk(clk), .rst_n(rst_n), .we(we_dn), .d(d_dn), .q(dn_q), .sel(sel), .q_sel(sel_stepdn),
    .index(index), .q_index(port_dn));
  level_column #(.W(16), .RESET('0)) u_drift (
    .clk(clk), .rst_n(rst_n), .we(we_drift), .d(d_drift), .q(), .sel(sel), .q_sel(sel_drift),
    .index(index), .q_index(port_drift));

  logic [7:0] gain_nz;

  assign sel_gain  = sel_gain_nz[15:0];
  assign port_gain = port_gain_nz[15:0];

  // level views, read by the start-up testbench
  for (genvar i = 0; i < 8; i++) begin : g_view
    assign lband[i]   = band_q[i];
    assign lstepup[i] = up_q[i];
    assign lstepdn[i] = dn_q[i];
    assign gain_nz[i] = gain_q[i][16];
  end

  assign gain_set = gain_nz[lv];

  // register port read, registered at refb's rise: reg_addr sampled there as the writes are, the
  // data then valid well before the next rise of ref_in, where the reader takes it. The port's
  // pins see only this register, not the level columns' read muxes behind INDEX
  logic [15:0] rdata_d;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= rdata_d;

  always_comb
    case (reg_addr)
      4'd0:    rdata_d = {7'd0, fstep, track, restore, bypass, hold, en, req_level};
      4'd1:    rdata_d = {fail, lv, wide, lol_sticky, cal_fail, busy, lock};
      4'd2:    rdata_d = {13'd0, index};
      4'd3:    rdata_d = {11'd0, port_band};
      4'd4:    rdata_d = port_fine;
      4'd5:    rdata_d = 16'(port_shift);
      4'd6:    rdata_d = 16'(4'd8 + {1'b0, index});
      4'd7:    rdata_d = port_gain;
      4'd8:    rdata_d = {6'd0, port_up};
      4'd9:    rdata_d = {6'd0, port_dn};
      4'd10:   rdata_d = port_drift;
      4'd11:   rdata_d = acc_live;
      4'd12:   rdata_d = g_now;
      4'd13:   rdata_d = r_inv;
      4'd14:   rdata_d = 16'(shifts);
      default: rdata_d = {8'd0, lv, state};
    endcase
endmodule
