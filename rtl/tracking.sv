`timescale 1ns / 1ps
module tracking
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        in_run,         // state S_RUN
  input  logic        fresh_start,    // a start-up without restore, which trims afresh
  input  logic        leaving,        // a level change begins
  input  logic        load,           // a level is loaded
  input  logic        track,
  input  logic        lock,
  input  logic        wide,
  input  logic        settling,
  input  logic        loop_run,
  input  logic        restart,        // ld_restart
  input  logic        fresh,
  input  logic        snap_done,
  input  logic        snap_clear_seen,
  input  logic signed [23:0] snap_sum_e,
  input  logic signed [23:0] snap_sum_u,
  input  logic [15:0] lgain_lv,
  input  shift_t      lshift_lv,
  input  logic [15:0] alpha,          // the ladder's alpha_trim x r_inv, and its pair
  input  shift_t      pair,
  input  shift_t      shifts,         // the running level's
  input  logic        scale_done,
  input  logic        div_ready,
  input  logic [15:0] div_q,
  output logic        div_start,
  output logic [31:0] div_num,
  output logic [23:0] div_den,

  output logic        dith_on,
  output logic        clear_t,
  output logic [15:0] g_now,
  output logic [15:0] r_inv,
  output logic        scale_start,
  output logic [15:0] scale_a,
  output logic [12:0] scale_b,
  output logic        gain_we,
  output logic        step_up,
  output logic        step_dn
);
  logic [2:0]  tph;
  logic [2:0]  walked;
  logic [10:0] dith_wait;
  logic [15:0] r_next, alpha_now;
  shift_t      alpha_in, shift_trim;
  logic        ratio_ok, ratio_done, moved, go_up, go_dn, up_r, dn_r, gclk, g_clk, shift_clk;

  // tracking ratio with hysteresis: a new ratio more than 1/8 from the one in force
  logic signed [16:0] r_diff;
  logic [16:0]        r_dist;

  assign r_diff = $signed({1'b0, div_q}) - $signed({1'b0, r_inv});
  assign r_dist = r_diff < 0 ? 17'(-r_diff) : 17'(r_diff);
  assign r_next = (r_dist > 17'(r_inv >> 3)) ? div_q : r_inv;

  // The running level's alpha_trim x r_inv on the shared datapath after a new ratio and after a
  // load, and the running shifts moved to the ladder's rung for it a rung every other cycle (the
  // direction registered between). A level is so loaded with its stored shifts and scaled about
  // 16 cycles later.
  assign alpha_in    = (tph == 3'd4) ? shift_trim : shifts;
  assign alpha_now   = alpha_of(alpha_in);
  assign scale_start = in_run && tph == 3'd4;
  assign scale_a     = r_inv;
  assign scale_b     = (alpha_now > 16'd8191) ? 13'd8191 : alpha_now[12:0];
  assign moved       = in_run && tph == 3'd6 && pair != shifts && walked != 3'(TRACK_RUNGS);

  assign ratio_ok   = in_run && tph == 3'd2 && div_ready && div_q != 16'd0 && div_q != 16'hffff;
  assign ratio_done = in_run && tph == 3'd3 && div_ready;
  assign gain_we    = ratio_ok && lgain_lv == 16'd0;
  assign go_up      = moved && alpha > alpha_now;
  assign go_dn      = moved && alpha < alpha_now;
  assign step_up    = in_run && tph == 3'd7 && up_r;
  assign step_dn    = in_run && tph == 3'd7 && dn_r;

  always_comb begin
    div_start = 1'b0;
    div_num   = (snap_sum_e < 0 && snap_sum_u > 0) ? 32'(-snap_sum_e) << 11 : 32'd0;
    div_den   = snap_sum_u;
    if (in_run && tph == 3'd1) div_start = 1'b1;
    if (ratio_ok && lgain_lv != 16'd0) begin
      div_num   = {4'd0, lgain_lv, 12'd0};
      div_den   = {8'd0, div_q};
      div_start = 1'b1;
    end
  end

  // the eoc side correlates the code's first difference with the dither DITHER_LAG eoc back,
  // and the applied fine with it. The sums pause (not restart) through band steps and
  // saturated codes, so that a block completes while the tile warms; a level load clears them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tph       <= '0;
      walked    <= '0;
      up_r      <= 1'b0;
      dn_r      <= 1'b0;
      dith_on   <= 1'b0;
      dith_wait <= '0;
      clear_t   <= 1'b0;
    end else begin
      if (in_run) begin
        if (leaving) dith_on <= 1'b0;
        else         dith_on <= track && lock && !wide && !settling && loop_run && dith_wait[10];

        // the dither waits 1024 settled cycles, so that it stays out of the settling of a level
        // change or band step
        if (!lock || settling || restart) dith_wait <= '0;
        else if (!dith_wait[10])          dith_wait <= dith_wait + 11'd1;

        up_r <= go_up;
        dn_r <= go_dn;
        case (tph)
          3'd0: if (snap_done && snap_clear_seen == clear_t && fresh) tph <= 3'd1;
          3'd1: tph <= 3'd2;
          3'd2:
            if (div_ready) begin
              clear_t <= !clear_t;
              tph     <= 3'd0;
              if (ratio_ok && lgain_lv != 16'd0) tph <= 3'd3;
            end
          // the ratio scales every level's shifts
          3'd3: if (div_ready) tph <= 3'd4;
          3'd4: begin
            tph    <= 3'd5;
            walked <= '0;
          end
          3'd5: if (scale_done) tph <= 3'd6;
          3'd6: tph <= 3'd7;
          default: begin
            tph <= (up_r || dn_r) ? 3'd6 : 3'd0;
            if (up_r || dn_r) walked <= walked + 3'd1;
          end
        endcase
      end
      if (load) tph <= (r_inv != 16'd4096) ? 3'd4 : 3'd0;
    end

  // the estimate, the ratio and the level's stored shifts it scales, each clocked only when it
  // is written
  clock_gate u_gate (.clk(clk), .en(ratio_done || fresh_start || !rst_n), .gclk(gclk));
  clock_gate u_g_gate (.clk(clk), .en(ratio_ok || !rst_n), .gclk(g_clk));
  clock_gate u_shift_gate (.clk(clk), .en(ratio_done || load || !rst_n), .gclk(shift_clk));

  always_ff @(posedge g_clk or negedge rst_n)
    if (!rst_n) g_now <= '0;
    else        g_now <= div_q;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)           r_inv <= 16'd4096;
    else if (fresh_start) r_inv <= 16'd4096;
    else                  r_inv <= r_next;

  always_ff @(posedge shift_clk or negedge rst_n)
    if (!rst_n) shift_trim <= PRE_SHIFT;
    else        shift_trim <= lshift_lv;
endmodule
