`timescale 1ns / 1ps
module coqtile_logic
  import coqtile_pkg::*;
(
  input  logic        clk,        // refb: ref's fall
  input  logic        rst_n,      // asynchronous assert, synchronised release
  input  logic        eoc,        // divider end of count
  input  logic        lead,       // PFD sign: 1 when ref rose first (fb late)
  input  logic [31:0] q,          // TDC thermometer (q[k-1] = 1 when code >= k)
  input  logic        reg_we,     // register port, timed to clk
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [2:0]  p,          // eoc domain: N = 8 + 4 p2 + 2 p1 + p0
  output logic [4:0]  band,       // eoc domain
  output logic [8:0]  fine,       // eoc domain
  output logic        tdc_en,
  output logic        clk_en,     // clk_out's gate: high from first lock, low in any search
  output logic        lock,
  output logic        busy,       // start-up or a level change under way
  output logic        cal_fail,
  output logic        wide        // acquisition gear
);
  logic rst_clk_n, rst_eoc_n;

  rst_sync u_rs_clk (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_clk_n));
  rst_sync u_rs_eoc (.clk(eoc), .rst_n(rst_n), .rst_n_sync(rst_eoc_n));

  // register fields
  logic [2:0]  req_level, lv, ln_eff, level_new;
  logic        en, hold, bypass, restore, track, fstep;
  logic [4:0]  sel_band;
  logic [15:0] sel_fine, sel_gain;
  shift_t      sel_shift, pair;
  logic [9:0]  sel_stepup, sel_stepdn, step_new;
  logic signed [15:0] sel_drift, acc_live, load_acc;
  logic               acc_current, gain_set;
  logic [7:0]  fail;
  shift_t      cal_shift;
  logic [15:0] cal_fine, store_fine;
  logic        level_we, band_we, cal_we, gain_clear, stepup_we, stepdn_we, store;
  logic        trim_gain_we, track_gain_we;

  // sequencer
  state_t      state, search_next, trim_next;
  logic [2:0]  run_p;
  logic [4:0]  run_band, s_band, b_new;
  logic [8:0]  s_fine, trim_fine;
  shift_t      shifts, shifts_new;
  logic        search_go, found, search_failed, trim_entry, trim_go, trim_failed, trim_retry;
  logic        step_begin, walk_done, first_load, startup_done, do_load, lc_request;
  logic        bypass_now, bypass_end, loop_run, exempt, allow_narrow, quiet, settling, unlock;
  logic        gate;
  logic [15:0] count;
  logic signed [IW-1:0] found_value, trim_value, i_new, i_load, off_new;

  // loop
  logic              sat, lead_r;
  logic signed [6:0] e2;
  logic [5:0]        code;
  logic signed [IW-1:0] integ;
  logic              ld_restart, ld_clear, settled, lol, locking;
  logic              drift_step, drift_up, track_up, track_dn, dith_on, clear_t;
  logic [15:0]       g_now, r_inv, ladder_alpha, scaled, scale_a;
  logic [12:0]       scale_b;
  logic              scale_start, scale_done;

  // requests to the eoc side
  logic              send, entry, rearm_w, ev_free, x_idle, x_busy, fresh;
  logic [1:0]        op, mode;
  logic [2:0]        req_p;
  logic [4:0]        req_band;
  logic [8:0]        req_fine;
  logic signed [IW-1:0] value;
  logic signed [EW-1:0] snap_integ;
  logic signed [23:0]   snap_sum_e, snap_sum_u;
  logic              snap_done, snap_clear_seen;

  // the eoc side
  logic                 apply, x_allow, e_wide, x_fstep_arm, x_entry, x_dither, x_rearm, x_track_clear;
  logic [1:0]           x_op, x_mode;
  logic [2:0]           x_p /* verilator public_flat_rd */;
  logic [4:0]           x_band /* verilator public_flat_rd */;
  logic [8:0]           x_fine;
  logic signed [IW-1:0] x_value;
  shift_t               x_shifts;
  logic signed [EW-1:0] e_integ /* verilator public_flat_rd */;
  logic signed [23:0]   e_sum_e, e_sum_u;
  logic                 e_track_done;

  // divider
  logic        div_ready, trim_div, search_div, track_div;
  logic [31:0] trim_num, search_num, track_num;
  logic [23:0] trim_den, search_den, track_den;
  logic [15:0] div_q;
  logic        mul_start, mul_free, mul_busy, mul_done;
  logic signed [17:0] mul_a;
  logic [12:0] mul_b;
  logic signed [15:0] product;

  code_capture u_code (.clk(clk), .rst_n(rst_clk_n), .en(en), .q(q), .lead(lead),
                       .tdc_en(tdc_en), .lead_r(lead_r), .sat(sat), .e2(e2), .code(code));

  regs u_regs (
    .clk(clk), .rst_n(rst_clk_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .req_level(req_level), .en(en), .hold(hold), .bypass(bypass),
    .restore(restore), .track(track), .fstep(fstep), .lv(lv), .level_we(level_we),
    .level_new(level_new), .band_we(band_we), .band_new(s_band), .cal_we(cal_we),
    .shift_new(cal_shift), .fine_new(cal_fine), .gain_we(trim_gain_we || track_gain_we),
    .gain_new(div_q), .fresh_start(gain_clear), .stepup_we(stepup_we), .stepdn_we(stepdn_we),
    .step_new(step_new), .store(store), .store_fine(store_fine), .store_band(run_band),
    .store_drift(acc_live), .ln(ln_eff), .sel_band(sel_band), .sel_fine(sel_fine),
    .sel_shift(sel_shift), .sel_gain(sel_gain), .sel_stepup(sel_stepup),
    .sel_stepdn(sel_stepdn), .sel_drift(sel_drift), .gain_set(gain_set), .fail(fail),
    .lol(lol), .lock(lock), .busy(busy), .cal_fail(cal_fail), .wide(wide),
    .acc_live(acc_live), .g_now(g_now), .r_inv(r_inv), .shifts(shifts), .state(state)
  );

  sequencer u_seq (
    .clk(clk), .rst_n(rst_clk_n), .en(en), .hold(hold), .bypass(bypass), .restore(restore),
    .req_level(req_level), .lock(lock), .locking(locking), .settled(settled), .fresh(fresh), .acc_current(acc_current),
    .ev_free(ev_free), .integ(integ), .acc_live(acc_live), .lband_lv(sel_band),
    .lshift_lv(sel_shift), .gain_set(gain_set), .ldrift_ln(sel_drift),
    .search_go(search_go), .search_next(search_next), .found(found),
    .search_failed(search_failed), .s_band(s_band), .trim_entry(trim_entry),
    .trim_go(trim_go), .trim_next(trim_next), .trim_failed(trim_failed),
    .trim_retry(trim_retry), .drift_step(drift_step), .drift_up(drift_up),
    .track_up(track_up), .track_dn(track_dn), .b_new(b_new), .shifts_new(shifts_new),
    .walk_done(walk_done), .state(state), .lv(lv), .ln_eff(ln_eff), .run_p(run_p),
    .run_band(run_band), .shifts(shifts), .fail(fail), .ld_restart(ld_restart),
    .ld_clear(ld_clear), .unlock(unlock), .settling(settling), .quiet(quiet), .first_load(first_load),
    .startup_done(startup_done), .loop_run(loop_run), .exempt(exempt),
    .allow_narrow(allow_narrow), .lc_request(lc_request), .do_load(do_load),
    .bypass_now(bypass_now), .bypass_end(bypass_end), .load_acc(load_acc),
    .level_we(level_we), .level_new(level_new), .gain_clear(gain_clear), .store(store),
    .store_fine(store_fine), .clk_en(clk_en), .busy(busy), .cal_fail(cal_fail)
  );

  search u_search (
    .clk(clk), .rst_n(rst_clk_n), .state(state), .en(en), .lv(lv), .run_band(run_band),
    .count(count), .x_idle(x_idle), .step_begin(step_begin), .div_ready(div_ready),
    .div_q(div_q), .div_start(search_div), .div_num(search_num), .div_den(search_den),
    .go(search_go), .next(search_next), .found(found), .failed(search_failed),
    .value(found_value), .band_we(band_we), .stepup_we(stepup_we), .stepdn_we(stepdn_we),
    .step_new(step_new), .gate(gate), .s_band(s_band), .s_fine(s_fine)
  );

  gain_trim u_trim (
    .clk(clk), .rst_n(rst_clk_n), .state(state), .restart(found), .lock(lock), .fresh(fresh),
    .loading(ld_restart || ld_clear), .integ(integ), .sat(sat), .code(code),
    .x_moving(!x_idle), .div_ready(div_ready), .div_q(div_q), .pair(pair), .div_start(trim_div),
    .div_num(trim_num), .div_den(trim_den), .entry(trim_entry), .go(trim_go),
    .next(trim_next), .failed(trim_failed), .retry(trim_retry), .value(trim_value),
    .trim_fine(trim_fine), .gain_we(trim_gain_we), .cal_we(cal_we), .shift_new(cal_shift),
    .fine_new(cal_fine), .step_begin(step_begin)
  );

  tracking u_track (
    .clk(clk), .rst_n(rst_clk_n), .in_run(state == S_RUN), .fresh_start(gain_clear),
    .leaving(lc_request),
    .load(do_load), .track(track), .lock(lock), .wide(wide), .settling(settling),
    .loop_run(loop_run), .restart(ld_restart), .fresh(fresh), .snap_done(snap_done),
    .snap_clear_seen(snap_clear_seen), .snap_sum_e(snap_sum_e), .snap_sum_u(snap_sum_u),
    .lgain_lv(sel_gain), .lshift_lv(sel_shift), .alpha(ladder_alpha), .pair(pair), .shifts(shifts),
    .scale_done(scale_done), .div_ready(div_ready),
    .div_q(div_q), .div_start(track_div), .div_num(track_num), .div_den(track_den),
    .dith_on(dith_on), .clear_t(clear_t), .g_now(g_now), .r_inv(r_inv), .scale_start(scale_start),
    .scale_a(scale_a), .scale_b(scale_b),
    .gain_we(track_gain_we), .step_up(track_up), .step_dn(track_dn)
  );

  drift u_drift (
    .clk(clk), .rst_n(rst_clk_n), .startup_done(startup_done), .in_run(state == S_RUN),
    .watch(loop_run && !settling), .lock(lock), .sat(sat), .lead(lead_r), .fresh(fresh),
    .blocked(lc_request || !ev_free), .integ(integ), .lv(lv), .run_band(run_band),
    .lfine_lv(sel_fine), .lstepup_lv(sel_stepup), .lstepdn_lv(sel_stepdn),
    .bypass_now(bypass_now), .load(do_load), .load_value(value),
    .load_acc(load_acc), .mul_free(mul_free), .mul_busy(mul_busy), .mul_done(mul_done),
    .product(product), .mul_start(mul_start), .mul_a(mul_a), .mul_b(mul_b), .step(drift_step),
    .up(drift_up), .acc_live(acc_live), .acc_current(acc_current)
  );

  // a level loads its stored shifts, which the tracking then scales by its ratio
  level_load u_load (
    .clk(clk), .rst_n(rst_clk_n), .state(state), .first_load(first_load),
    .leaving(lc_request), .ln(ln_eff), .lband_ln(sel_band), .lfine_ln(sel_fine),
    .lshift_ln(sel_shift), .lstepup_ln(sel_stepup), .lstepdn_ln(sel_stepdn),
    .ldrift_ln(sel_drift), .acc_live(acc_live), .r_inv(r_inv), .pair(sel_shift), .i_new(i_new),
    .i_load(i_load), .off_new(off_new), .b_new(b_new), .shifts_new(shifts_new),
    .walk_done(walk_done)
  );

  ladder u_ladder (.clk(clk), .rst_n(rst_clk_n), .state(state), .div_q(div_q),
                   .scale_done(scale_done), .scaled(scaled), .alpha(ladder_alpha), .pair(pair));

  shared_divide u_div (
    .clk(clk), .rst_n(rst_clk_n), .trim_start(trim_div), .trim_num(trim_num),
    .trim_den(trim_den), .search_start(search_div), .search_num(search_num),
    .search_den(search_den), .track_start(track_div), .track_num(track_num),
    .track_den(track_den), .ready(div_ready), .quotient(div_q), .scale_start(scale_start),
    .scale_a(scale_a), .scale_b(scale_b), .scale_done(scale_done), .scaled(scaled),
    .mul_start(mul_start),
    .mul_a(mul_a), .mul_b(mul_b), .mul_free(mul_free), .mul_busy(mul_busy), .mul_done(mul_done),
    .product(product)
  );

  request u_req (
    .clk(clk), .rst_n(rst_clk_n), .state(state), .hold(hold), .bypass(bypass), .lv(lv),
    .run_p(run_p), .run_band(run_band), .s_band(s_band), .s_fine(s_fine),
    .trim_fine(trim_fine), .lband_lv(sel_band), .lfine_lv(sel_fine), .shifts(shifts),
    .fstep_arm(fstep && !quiet), .dither(dith_on), .track_clear(clear_t),
    .rearm(ld_restart || lol), .found(found), .found_value(found_value),
    .trim_retry(trim_retry), .trim_value(trim_value), .bypass_end(bypass_end),
    .drift_step(drift_step), .drift_up(drift_up), .lstepup_lv(sel_stepup),
    .lstepdn_lv(sel_stepdn), .do_load(do_load), .first_load(first_load), .ln_eff(ln_eff),
    .b_new(b_new), .i_load(i_load), .ev_free(ev_free), .x_busy(x_busy), .x_mode(x_mode),
    .x_p(x_p), .x_band(x_band), .x_fine(x_fine), .x_shifts(x_shifts),
    .x_fstep_arm(x_fstep_arm), .x_dither(x_dither), .x_rearm(x_rearm),
    .x_track_clear(x_track_clear), .send(send), .op(op), .mode(mode), .p(req_p),
    .band(req_band), .fine(req_fine), .value(value), .entry(entry), .rearm_w(rearm_w),
    .x_idle(x_idle)
  );

  xfer u_xfer (
    .clk(clk), .rst_clk_n(rst_clk_n), .eoc(eoc), .rst_eoc_n(rst_eoc_n),
    .send(send), .op(op), .mode(mode), .p(req_p), .band(req_band), .fine(req_fine),
    .value(value), .shifts(shifts), .allow(allow_narrow), .fstep_arm(fstep && !quiet),
    .entry(entry), .dither(dith_on), .rearm(rearm_w), .track_clear(clear_t),
    .busy(x_busy), .fresh(fresh), .integ(snap_integ), .sum_e(snap_sum_e), .sum_u(snap_sum_u),
    .track_done(snap_done), .track_seen(snap_clear_seen), .wide(wide),
    .apply(apply), .x_op(x_op), .x_mode(x_mode), .x_p(x_p), .x_band(x_band), .x_fine(x_fine),
    .x_value(x_value), .x_shifts(x_shifts), .x_allow(x_allow), .x_fstep_arm(x_fstep_arm),
    .x_entry(x_entry), .x_dither(x_dither), .x_rearm(x_rearm), .x_track_clear(x_track_clear),
    .e_integ(e_integ), .e_sum_e(e_sum_e), .e_sum_u(e_sum_u), .e_track_done(e_track_done),
    .e_wide(e_wide)
  );

  loop_filter u_filter (
    .eoc(eoc), .rst_n(rst_eoc_n), .q(q), .lead(lead),
    .apply(apply), .x_op(x_op), .x_mode(x_mode), .x_p(x_p), .x_band(x_band), .x_fine(x_fine),
    .x_value(x_value), .x_shifts(x_shifts), .x_allow(x_allow), .x_fstep_arm(x_fstep_arm),
    .x_entry(x_entry), .x_dither(x_dither), .x_rearm(x_rearm), .x_track_clear(x_track_clear),
    .p(p), .band(band), .fine(fine), .wide(e_wide), .integ(e_integ), .sum_e(e_sum_e),
    .sum_u(e_sum_u), .track_done(e_track_done)
  );

  assign integ = IW'(snap_integ);

  eoc_count u_count (.clk(clk), .rst_clk_n(rst_clk_n), .eoc(eoc), .rst_eoc_n(rst_eoc_n),
                     .gate(gate), .count(count));

  lock_detect u_lock (
    .clk(clk), .rst_n(rst_clk_n), .valid(loop_run), .e2(e2), .sat(sat), .exempt(exempt),
    .restart(ld_restart), .allow_narrow(allow_narrow), .clear_lock(unlock), .wide(wide),
    .settled(settled), .locked(lock), .locking(locking), .lol(lol)
  );
endmodule
