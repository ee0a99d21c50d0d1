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
  typedef enum logic [4:0] {
    S_IDLE, S_BIAS, S_BAND, S_BAND_PICK, S_FINE, S_LOCK, S_TRIM, S_TRIM_G, S_TRIM_ALPHA,
    S_STEP, S_STEP_UP, S_STEP_DN, S_NEXT, S_LOAD, S_RUN, S_FAIL, S_WALK
  } state_t;

  typedef enum logic [2:0] {C_SET, C_WAIT, C_SETTLE, C_GATE, C_DRAIN, C_DONE} count_t;

  localparam logic signed [IW-1:0] I_MAX = (IW'(512) <<< FRAC) - 1;
  localparam logic signed [IW-1:0] HALF  = IW'(1) <<< (FRAC - 1);

  logic rst_clk_n, rst_eoc_n;

  rst_sync u_rs_clk (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_clk_n));
  rst_sync u_rs_eoc (.clk(eoc), .rst_n(rst_n), .rst_n_sync(rst_eoc_n));

  // register fields
  logic [2:0]  req_level, index;
  logic        en, hold, bypass, restore, track, fstep;
  logic [4:0]  lband   [8];
  logic [15:0] lfine   [8];
  logic [7:0]  lshift  [8];
  logic [15:0] lgain   [8];
  logic [9:0]  lstepup [8];
  logic [9:0]  lstepdn [8];
  logic [15:0] ldrift  [8];
  logic [7:0]  fail;
  logic        lol_sticky;

  // sequencer
  state_t      state;
  count_t      cph;
  logic [15:0] timer;
  logic [2:0]  lv, ln;       // level calibrated or running, level to load
  logic        first_load;
  logic [2:0]  bit_n;
  logic [3:0]  fbit;
  logic [4:0]  s_band, b_acc;
  logic [8:0]  s_fine, f_acc;
  logic [15:0] c_lo, ca, cb, cc, cd, ce, cf;
  logic [2:0]  step_k;
  logic        gate;
  logic [15:0] count;
  logic        startup_done, first_lock, lock_timed;

  // loop
  logic              sat, loop_run;
  logic signed [6:0] e2;
  logic [5:0]        code;
  logic [31:0]       q_r;
  logic              lead_r;
  logic [2:0]        run_p;
  logic [4:0]        run_band;
  logic [8:0]        trim_fine;
  logic [3:0]        eff_a1, eff_a2;
  logic signed [IW-1:0] integ;
  logic              ld_restart, ld_clear, settled, lol, settling, changing;
  logic              allow_narrow;
  logic              do_load, lc_request, quiet, locking, drift_armed;

  // requests to the eoc side: what it should hold, and loads and band steps as events
  logic [1:0]        w_mode;
  logic [2:0]        w_p;
  logic [4:0]        w_band;
  logic [8:0]        w_fine;
  logic              rearm_t, clear_t, bypass_prev;
  logic [1:0]        ev_op;
  logic              ev_pending, ev_entry, ev_free, send, ctl_differs, x_busy, fresh;
  logic [2:0]        ev_p;
  logic [4:0]        ev_band;
  logic signed [IW-1:0] ev_value;
  logic signed [EW-1:0] snap_integ;
  logic signed [23:0]   snap_sum_e, snap_sum_u;
  logic              snap_done, snap_clear_seen;

  // a level's load
  logic [2:0]           ln_eff;
  logic signed [15:0]   dacc;
  logic signed [31:0]   dacc_n;
  logic signed [IW-1:0] i_raw, i_new, i_new_c, off_new;
  logic [4:0]           b_new;
  logic signed [IW-1:0] walk_i, walk_off;
  logic [4:0]           walk_b;
  logic                 walk_go;
  logic [15:0]          alpha_scaled;
  logic [7:0]           shifts_new;

  // gain trim
  logic [3:0]        trim_d;
  logic              trim_dir, trim_started;
  logic [5:0]        trim_c;
  logic [7:0]        trim_t, trim_up;
  logic signed [IW-1:0] i_locked;
  logic [8:0]        trim_f;

  // drift
  logic signed [15:0] acc_base, acc_live;
  logic signed [IW-1:0] i_base, band_offset;
  logic [3:0]         dwell;

  // tracking trim
  logic              dith_on;
  logic [10:0]       dith_wait;
  logic [15:0]       g_now, r_inv;
  logic [1:0]        tph;

  // divider
  logic        div_start, div_done;
  logic [31:0] div_num;
  logic [23:0] div_den;
  logic [15:0] div_q;

  seq_divide u_div (.clk(clk), .rst_n(rst_clk_n), .start(div_start), .num(div_num),
                    .den(div_den), .done(div_done), .quotient(div_q));

  // 15 / N and N / 15 in Q12
  function automatic logic [12:0] to15(input logic [2:0] l);
    case (l)
      3'd0: to15 = 13'd7680;
      3'd1: to15 = 13'd6827;
      3'd2: to15 = 13'd6144;
      3'd3: to15 = 13'd5585;
      3'd4: to15 = 13'd5120;
      3'd5: to15 = 13'd4726;
      3'd6: to15 = 13'd4389;
      default: to15 = 13'd4096;
    endcase
  endfunction

  function automatic logic [12:0] from15(input logic [2:0] l);
    case (l)
      3'd0: from15 = 13'd2185;
      3'd1: from15 = 13'd2458;
      3'd2: from15 = 13'd2731;
      3'd3: from15 = 13'd3004;
      3'd4: from15 = 13'd3277;
      3'd5: from15 = 13'd3550;
      3'd6: from15 = 13'd3823;
      default: from15 = 13'd4096;
    endcase
  endfunction

  function automatic logic signed [IW-1:0] clamp_i(input logic signed [IW-1:0] x);
    if (x < 0)          clamp_i = '0;
    else if (x > I_MAX) clamp_i = I_MAX;
    else                clamp_i = x;
  endfunction

  function automatic logic [8:0] fine_add(input logic [8:0] f, input int d);
    int x;
    x = int'(f) + d;
    if (x < 0)        fine_add = 9'd0;
    else if (x > 511) fine_add = 9'd511;
    else              fine_add = 9'(x);
  endfunction

  // nearest level with a good calibration
  function automatic logic [2:0] good_level(input logic [2:0] want, input logic [7:0] bad);
    logic [2:0] best;
    int         gap;
    best = want;
    gap = 99;
    for (int i = 7; i >= 0; i--)
      if (!bad[i] && ((i > int'(want)) ? i - int'(want) : int'(want) - i) <= gap) begin
        best = 3'(i);
        gap = (i > int'(want)) ? i - int'(want) : int'(want) - i;
      end
    return best;
  endfunction

  // the code as refb reads it: captured with no logic before the register, decoded after
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      tdc_en <= 1'b0;
      q_r    <= '0;
      lead_r <= 1'b0;
    end else begin
      tdc_en <= en;
      q_r    <= q;
      lead_r <= lead;
    end

  tdc_decode u_dec (.q(q_r), .lead(lead_r), .sat(sat), .e2(e2), .code(code));

  assign loop_run = (state == S_LOCK) || (state == S_RUN && !hold && !bypass);

  // the eoc side
  logic                 apply, x_wide, x_fstep_arm, x_entry, x_dither, x_rearm, x_track_clear;
  logic [1:0]           x_op, x_mode;
  logic [2:0]           x_p /* verilator public_flat_rd */;
  logic [4:0]           x_band /* verilator public_flat_rd */;
  logic [8:0]           x_fine;
  logic signed [IW-1:0] x_value;
  logic [7:0]           x_shifts;
  logic signed [EW-1:0] e_integ;
  logic signed [23:0]   e_sum_e, e_sum_u;
  logic                 e_track_done;

  xfer u_xfer (
    .clk(clk), .rst_clk_n(rst_clk_n), .eoc(eoc), .rst_eoc_n(rst_eoc_n),
    .send(send), .op(ev_pending ? ev_op : OP_CTL), .mode(w_mode),
    .p(ev_pending ? ev_p : w_p), .band(ev_pending ? ev_band : w_band), .fine(w_fine),
    .value(ev_value), .shifts({eff_a2, eff_a1}), .wide(wide), .fstep_arm(fstep && !quiet),
    .entry(ev_entry), .dither(dith_on), .rearm(rearm_t), .track_clear(clear_t),
    .busy(x_busy), .fresh(fresh), .integ(snap_integ), .sum_e(snap_sum_e), .sum_u(snap_sum_u),
    .track_done(snap_done), .track_seen(snap_clear_seen),
    .apply(apply), .x_op(x_op), .x_mode(x_mode), .x_p(x_p), .x_band(x_band), .x_fine(x_fine),
    .x_value(x_value), .x_shifts(x_shifts), .x_wide(x_wide), .x_fstep_arm(x_fstep_arm),
    .x_entry(x_entry), .x_dither(x_dither), .x_rearm(x_rearm), .x_track_clear(x_track_clear),
    .e_integ(e_integ), .e_sum_e(e_sum_e), .e_sum_u(e_sum_u), .e_track_done(e_track_done)
  );

  loop_filter u_filter (
    .eoc(eoc), .rst_n(rst_eoc_n), .q(q), .lead(lead),
    .apply(apply), .x_op(x_op), .x_mode(x_mode), .x_p(x_p), .x_band(x_band), .x_fine(x_fine),
    .x_value(x_value), .x_shifts(x_shifts), .x_wide(x_wide), .x_fstep_arm(x_fstep_arm),
    .x_entry(x_entry), .x_dither(x_dither), .x_rearm(x_rearm), .x_track_clear(x_track_clear),
    .p(p), .band(band), .fine(fine), .integ(e_integ), .sum_e(e_sum_e), .sum_u(e_sum_u),
    .track_done(e_track_done)
  );

  assign integ = IW'(snap_integ);

  eoc_count u_count (.clk(clk), .rst_clk_n(rst_clk_n), .eoc(eoc), .rst_eoc_n(rst_eoc_n),
                     .gate(gate), .count(count));

  assign allow_narrow = lgain[lv] != 16'd0 || restore;

  lock_detect u_lock (
    .clk(clk), .rst_n(rst_clk_n), .valid(loop_run), .e2(e2), .sat(sat),
    .exempt(settling || state != S_RUN), .restart(ld_restart),
    .allow_narrow(allow_narrow), .clear_lock(ld_clear), .wide(wide), .settled(settled),
    .locked(lock), .locking(locking), .lol(lol)
  );

  // what the eoc side should hold
  always_comb begin
    w_mode = M_RUN;
    w_p    = run_p;
    w_band = run_band;
    w_fine = '0;
    case (state)
      S_IDLE, S_FAIL, S_LOAD, S_WALK: w_mode = M_HOLD;
      S_BIAS, S_BAND, S_BAND_PICK, S_FINE, S_STEP, S_STEP_UP, S_STEP_DN, S_NEXT: begin
        w_mode = M_OPEN;
        w_p    = lv;
        w_band = s_band;
        w_fine = s_fine;
      end
      S_TRIM, S_TRIM_G, S_TRIM_ALPHA: begin
        w_mode = M_OPEN;
        w_fine = trim_fine;
      end
      S_RUN:
        if (hold) w_mode = M_HOLD;
        else if (bypass) begin
          w_mode = M_OPEN;
          w_p    = lv;
          w_band = lband[lv];
          w_fine = lfine[lv][15:7];
        end
      default: ;
    endcase
  end

  // a request goes whenever the eoc side's word differs from the wanted one, loads and steps first
  assign ctl_differs = x_mode != w_mode || x_shifts != {eff_a2, eff_a1} || x_wide != wide
                       || x_fstep_arm != (fstep && !quiet) || x_dither != dith_on
                       || x_rearm != rearm_t || x_track_clear != clear_t
                       || (w_mode == M_OPEN && {x_p, x_band, x_fine} != {w_p, w_band, w_fine});
  assign send    = !x_busy && (ev_pending || ctl_differs);
  assign ev_free = !ev_pending;

  assign trim_fine = trim_dir ? fine_add(trim_f, -int'(trim_d)) : fine_add(trim_f, int'(trim_d));

  // drift accumulator: fine codes at N = 15, 2 fraction bits (+-8192 codes)
  logic signed [IW-1:0] moved;
  logic signed [31:0]   moved15;
  logic signed [17:0]   moved_q2;
  always_comb begin
    moved    = integ + band_offset - i_base;
    moved_q2 = 18'(moved >>> (FRAC - 2));
    moved15  = 32'(moved_q2) * $signed({19'd0, to15(lv)});
  end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n)                 acc_live <= '0;
    else if (!startup_done)         acc_live <= '0;
    else if (fresh)                 acc_live <= acc_base + 16'(moved15 >>> 12);

  // a level's integrator on loading: its stored fine plus the drift since it was stored,
  // by N / 15. A start or restore moves at most one band; a level change walks the band
  // (S_WALK, one band a cycle) until the integrator lies inside the drift window.

  assign ln_eff = (state == S_IDLE) ? req_level : ln;

  always_comb begin
    dacc    = first_load ? 16'sd0 : acc_live - ldrift[ln_eff];
    dacc_n  = 32'(dacc) * $signed({19'd0, from15(ln_eff)});
    i_raw   = ($signed(IW'({1'b0, lfine[ln_eff]})) <<< (FRAC - 7))
              + ($signed(IW'(dacc_n >>> 12)) <<< (FRAC - 2));
    i_new   = i_raw;
    b_new   = lband[ln_eff];
    off_new = '0;
    if (!first_load) begin
      i_new   = walk_i;
      b_new   = walk_b;
      off_new = walk_off;
    end else if ((i_raw >>> FRAC) > IW'(DRIFT_HIGH) && lband[ln_eff] != 5'd31) begin
      b_new   = lband[ln_eff] + 5'd1;
      off_new = $signed(IW'(lstepup[ln_eff])) <<< FRAC;
    end else if ((i_raw >>> FRAC) < IW'(DRIFT_LOW) && lband[ln_eff] != 5'd0) begin
      b_new   = lband[ln_eff] - 5'd1;
      off_new = -($signed(IW'(lstepdn[ln_eff])) <<< FRAC);
    end
    i_new_c = clamp_i(i_new - off_new);

    alpha_scaled = 16'((32'(alpha_of(lshift[ln_eff][3:0], lshift[ln_eff][7:4]))
                        * 32'(r_inv)) >> 12);
    shifts_new   = (r_inv == 16'd4096) ? lshift[ln_eff] : shifts_for(alpha_scaled);
  end

  // load of a level (restore start, end of start-up, level change)
  assign lc_request = state == S_RUN && en && req_level != lv && !fail[req_level] && !hold
                      && !bypass && fresh && ev_free;
  assign do_load = ev_free && (state == S_IDLE && en && restore || state == S_LOAD);

  logic [7:0] track_target;
  logic [15:0] r_next;

  // drift window
  logic out_high, out_low, drift_window, drift_step;
  assign out_high     = (integ >>> FRAC) > IW'(DRIFT_HIGH) && run_band != 5'd31;
  assign out_low      = (integ >>> FRAC) < IW'(DRIFT_LOW) && run_band != 5'd0;
  // out of lock too, when the code is saturated with the sign that pushes fine further out
  // (an abrupt drift beyond the band's span, design review F9)
  assign drift_window = state == S_RUN && loop_run && !settling && fresh
                        && (lock || sat && (out_high && lead_r || out_low && !lead_r));
  assign drift_step   = drift_window && (out_high || out_low) && drift_armed
                        && dwell == 4'(DRIFT_DWELL - 1) && !lc_request && ev_free;

  // hysteresis: after a step, fine must come back inside 96..415 before the next one
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) drift_armed <= 1'b1;
    else if (drift_step) drift_armed <= 1'b0;
    else if ((integ >>> FRAC) >= IW'(DRIFT_LOW + 32) && (integ >>> FRAC) <= IW'(DRIFT_HIGH - 32))
      drift_armed <= 1'b1;

  // sequencer and registers
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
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
      fail          <= '0;
      lol_sticky    <= 1'b0;
      state         <= S_IDLE;
      cph           <= C_SET;
      timer         <= '0;
      lv            <= '0;
      ln            <= '0;
      bit_n         <= '0;
      fbit          <= '0;
      s_band        <= '0;
      s_fine        <= '0;
      b_acc         <= '0;
      f_acc         <= '0;
      c_lo          <= '0;
      ca            <= '0;
      cb            <= '0;
      cc            <= '0;
      cd            <= '0;
      ce            <= '0;
      cf            <= '0;
      step_k        <= '0;
      gate          <= 1'b0;
      startup_done  <= 1'b0;
      first_lock    <= 1'b0;
      lock_timed    <= 1'b0;
      clk_en        <= 1'b0;
      run_p         <= '0;
      run_band      <= '0;
      eff_a1        <= PRE_A1;
      eff_a2        <= PRE_A2;
      ev_pending    <= 1'b0;
      ev_op         <= OP_CTL;
      ev_p          <= '0;
      ev_band       <= '0;
      ev_value      <= '0;
      ev_entry      <= 1'b0;
      rearm_t       <= 1'b0;
      clear_t       <= 1'b0;
      bypass_prev   <= 1'b0;
      ld_restart    <= 1'b0;
      ld_clear      <= 1'b0;
      settling      <= 1'b0;
      changing      <= 1'b0;
      quiet         <= 1'b0;
      trim_d        <= 4'd1;
      trim_dir      <= 1'b0;
      trim_started  <= 1'b0;
      trim_c        <= '0;
      trim_t        <= '0;
      trim_up       <= '0;
      trim_f        <= '0;
      i_locked      <= '0;
      acc_base      <= '0;
      walk_i        <= '0;
      walk_off      <= '0;
      walk_b        <= '0;
      walk_go       <= 1'b0;
      i_base        <= '0;
      band_offset   <= '0;
      dwell         <= '0;
      first_load    <= 1'b1;
      dith_on       <= 1'b0;
      dith_wait     <= '0;
      tph           <= '0;
      g_now         <= '0;
      r_inv         <= 16'd4096;
      div_start     <= 1'b0;
      div_num       <= '0;
      div_den       <= '0;
    end else begin
      if (send && ev_pending) ev_pending <= 1'b0;
      if (ld_restart || lol) rearm_t <= !rearm_t;
      bypass_prev <= bypass && state == S_RUN;
      ld_restart <= 1'b0;
      ld_clear   <= 1'b0;
      div_start  <= 1'b0;

      // register port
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
      if ((lock || locking) && state == S_RUN && !first_lock) begin
        first_lock <= 1'b1;
        clk_en     <= 1'b1;
      end

      // settling: level change, band step, hold or bypass, until the code has settled
      if (state == S_RUN && (hold || bypass)) settling <= 1'b1;
      if (settling && settled && !hold && !bypass && !ld_restart && state == S_RUN) begin
        settling <= 1'b0;
        changing <= 1'b0;
        quiet    <= 1'b0;
      end

      // count phases of the band, fine and step searches
      if (state == S_BAND || state == S_BAND_PICK || state == S_FINE || state == S_STEP) begin
        case (cph)
          C_WAIT: if (!x_busy && !ctl_differs && ev_free) begin
            cph   <= C_SETTLE;
            timer <= '0;
          end
          C_SETTLE: begin
            timer <= timer + 16'd1;
            if (timer == 16'(COUNT_SETTLE - 1)) begin
              cph   <= C_GATE;
              timer <= '0;
              gate  <= 1'b1;
            end
          end
          C_GATE: begin
            timer <= timer + 16'd1;
            if (state == S_FINE ? timer == 16'(FINE_CYCLES - 1)
                : state == S_STEP ? timer == 16'(STEP_CYCLES - 1)
                : timer == 16'(BAND_CYCLES - 1)) begin
              cph   <= C_DRAIN;
              timer <= '0;
              gate  <= 1'b0;
            end
          end
          C_DRAIN: begin
            timer <= timer + 16'd1;
            if (timer == 16'(COUNT_DRAIN - 1)) cph <= C_DONE;
          end
          default: ;
        endcase
      end

      case (state)
        S_IDLE: begin
          clk_en     <= 1'b0;
          first_lock <= 1'b0;
          first_load <= 1'b1;
          if (en && !restore) begin
            lv           <= '0;
            fail         <= '0;
            for (int i = 0; i < 8; i++) lgain[i] <= '0;
            startup_done <= 1'b0;
            state        <= S_BIAS;
            timer        <= '0;
          end
        end

        S_BIAS: begin
          s_band <= 5'd0;
          s_fine <= 9'd256;
          timer  <= timer + 16'd1;
          if (timer == 16'(BIAS_CYCLES - 1)) begin
            state <= S_BAND;
            cph   <= C_SET;
            b_acc <= '0;
            bit_n <= 3'd4;
          end
        end

        // binary search on band at mid fine: eoc counted over 64 cycles against 64
        S_BAND:
          if (cph == C_SET) begin
            s_band <= b_acc | (5'd1 << bit_n);
            s_fine <= 9'd256;
            cph    <= C_WAIT;
          end else if (cph == C_DONE) begin
            if (count <= 16'(BAND_CYCLES)) b_acc <= s_band;
            cph <= C_SET;
            if (bit_n == 3'd0) begin
              state  <= S_BAND_PICK;
              step_k <= 3'd0;
            end else bit_n <= bit_n - 3'd1;
          end

        // the nearer of the band found and the one above it
        S_BAND_PICK:
          if (cph == C_SET) begin
            s_band <= (step_k == 3'd0) ? b_acc : b_acc + 5'd1;
            cph    <= C_WAIT;
          end else if (cph == C_DONE) begin
            cph <= C_SET;
            if (step_k == 3'd0 && b_acc != 5'd31 && count <= 16'(BAND_CYCLES)) begin
              c_lo   <= count;
              step_k <= 3'd1;
            end else begin
              if (step_k == 3'd1 && (count < 16'(BAND_CYCLES)
                  || count - 16'(BAND_CYCLES) < 16'(BAND_CYCLES) - c_lo))
                s_band <= b_acc + 5'd1;
              else
                s_band <= b_acc;
              state <= S_FINE;
              f_acc <= '0;
              fbit  <= 4'd8;
            end
          end

        // binary search on fine: counts of FINE_CYCLES against FINE_CYCLES
        S_FINE:
          if (cph == C_SET) begin
            s_fine <= f_acc | 9'(1 << fbit);
            cph    <= C_WAIT;
          end else if (cph == C_DONE) begin
            cph <= C_SET;
            if (count <= 16'(FINE_CYCLES)) f_acc <= s_fine;
            if (fbit == 4'd0) begin
              lband[lv] <= s_band;
              if ((s_band == 5'd0 || s_band == 5'd31)
                  && ((count <= 16'(FINE_CYCLES) ? s_fine : f_acc) == 9'd511
                      || (count <= 16'(FINE_CYCLES) ? s_fine : f_acc) == 9'd0)) begin
                fail[lv] <= 1'b1;
                state    <= S_NEXT;
              end else begin
                run_p        <= lv;
                run_band     <= s_band;
                ev_pending   <= 1'b1;
                ev_op        <= OP_LOAD;
                ev_p         <= lv;
                ev_band      <= s_band;
                ev_entry     <= 1'b0;
                ev_value     <= clamp_i(IW'({1'b0, (count <= 16'(FINE_CYCLES) ? s_fine : f_acc)})
                                        + IW'(1) <<< FRAC);
                ld_restart   <= 1'b1;
                ld_clear     <= 1'b1;
                eff_a1       <= lshift[lv][3:0];
                eff_a2       <= lshift[lv][7:4];
                trim_d       <= 4'd1;
                timer        <= '0;
                state        <= S_LOCK;
              end
            end else fbit <= fbit - 4'd1;
          end

        // lock in wide gear from the counted fine
        S_LOCK: begin
          timer <= timer + 16'd1;
          if (lock && !ld_restart && !ld_clear && fresh) begin
            state        <= S_TRIM;
            ld_clear     <= 1'b1;
            i_locked     <= integ;
            trim_f       <= 9'((integ + HALF) >>> FRAC);
            trim_dir     <= 1'b0;
            trim_started <= 1'b0;
            trim_c       <= code;
            trim_t       <= '0;
          end else if (timer == 16'(LOCK_TIMEOUT)) begin
            fail[lv] <= 1'b1;
            state    <= S_NEXT;
          end
        end

        // gain trim: loop open, fine at its locked value +D, then -D, 10 codes timed each way
        S_TRIM: begin
          trim_t <= trim_t + 8'd1;
          // a run's first change counts only once its fine is on the DCO
          if (!trim_started && (x_busy || ctl_differs || !ev_free)) begin
            trim_c <= code;
            trim_t <= '0;
          end else if (!trim_started) begin
            if (!sat && (trim_dir ? code > trim_c : code < trim_c)) begin
              trim_started <= 1'b1;
              trim_c       <= code;
              trim_t       <= '0;
            end
          end else if (!sat && (trim_dir ? code >= trim_c + 6'(TRIM_CODES)
                                         : code + 6'(TRIM_CODES) <= trim_c)) begin
            if (!trim_dir) begin
              trim_up      <= trim_t + 8'd1;
              trim_dir     <= 1'b1;
              trim_started <= 1'b0;
              trim_c       <= code;
              trim_t       <= '0;
            end else begin
              // G = 5 (1/Tu + 1/Td) / D, Q12
              div_num   <= 32'd20480 * (32'(trim_up) + 32'(trim_t) + 32'd1);
              div_den   <= 24'(trim_d) * 24'(trim_up) * (24'(trim_t) + 24'd1);
              div_start <= 1'b1;
              state     <= S_TRIM_G;
            end
          end
          // the turn reaches the DCO a few cycles late, so the code may saturate between
          // the runs; inside a run it may not
          if (sat && trim_started || trim_t == 8'(TRIM_MAX)) begin
            if (trim_d == 4'(TRIM_D_MAX)) begin
              fail[lv] <= 1'b1;
              state    <= S_NEXT;
            end else begin
              // too slow or out of range: relock and trim with twice the step
              trim_d       <= trim_d << 1;
              ev_pending   <= 1'b1;
              ev_op        <= OP_LOAD;
              ev_p         <= run_p;
              ev_band      <= run_band;
              ev_entry     <= 1'b0;
              ev_value     <= i_locked;
              ld_restart   <= 1'b1;
              ld_clear     <= 1'b1;
              timer        <= '0;
              state        <= S_LOCK;
            end
          end
        end

        S_TRIM_G:
          if (div_done && !div_start) begin
            lgain[lv] <= div_q;
            div_num   <= 32'd2516582;    // 0.15 in Q24
            div_den   <= {8'd0, div_q};
            div_start <= 1'b1;
            state     <= S_TRIM_ALPHA;
          end

        S_TRIM_ALPHA:
          if (div_done && !div_start) begin
            lshift[lv] <= shifts_for(div_q);
            lfine[lv]  <= 16'(clamp_i(i_locked) >>> (FRAC - 7));
            ldrift[lv] <= '0;
            state      <= S_STEP;
            cph        <= C_SET;
            step_k     <= 3'd0;
          end

        // band steps where they are taken: counts at (b, 447), (b + 1, 191), (b + 1, 319), and
        // at (b, 64), (b - 1, 320), (b - 1, 192)
        S_STEP:
          if (cph == C_SET) begin
            if (step_k == 3'd0 && run_band == 5'd31) step_k <= 3'd3;
            else if (step_k == 3'd3 && run_band == 5'd0) state <= S_STEP_UP;
            else begin
              case (step_k)
                3'd0: begin s_band <= run_band;        s_fine <= 9'(DRIFT_HIGH); end
                3'd1: begin s_band <= run_band + 5'd1; s_fine <= 9'(DRIFT_HIGH - 256); end
                3'd2: begin s_band <= run_band + 5'd1; s_fine <= 9'(DRIFT_HIGH - 128); end
                3'd3: begin s_band <= run_band;        s_fine <= 9'(DRIFT_LOW); end
                3'd4: begin s_band <= run_band - 5'd1; s_fine <= 9'(DRIFT_LOW + 256); end
                default: begin s_band <= run_band - 5'd1; s_fine <= 9'(DRIFT_LOW + 128); end
              endcase
              cph <= C_WAIT;
            end
          end else if (cph == C_DONE) begin
            cph <= C_SET;
            case (step_k)
              3'd0: ca <= count;
              3'd1: cb <= count;
              3'd2: cc <= count;
              3'd3: cd <= count;
              3'd4: ce <= count;
              default: cf <= count;
            endcase
            if (step_k == 3'd5 || step_k == 3'd2 && run_band == 5'd0) state <= S_STEP_UP;
            else step_k <= step_k + 3'd1;
          end

        // up: band + 1 meets (b, 447) at 191 + 128 (ca - cb) / (cc - cb)
        S_STEP_UP:
          if (cph == C_SET) begin
            div_num   <= {9'd0, (ca > cb) ? ca - cb : cb - ca, 7'd0};
            div_den   <= {8'd0, (cc > cb) ? cc - cb : cb - cc};
            div_start <= 1'b1;
            cph       <= C_WAIT;
          end else if (div_done && !div_start) begin
            if (run_band != 5'd31 && cc > cb && div_q < ((ca > cb) ? 16'd256 : 16'd768))
              lstepup[lv] <= (ca > cb) ? 10'd256 - div_q[9:0] : 10'd256 + div_q[9:0];
            div_num   <= {9'd0, (cd > cf) ? cd - cf : cf - cd, 7'd0};
            div_den   <= {8'd0, (ce > cf) ? ce - cf : cf - ce};
            div_start <= 1'b1;
            state     <= S_STEP_DN;
          end

        // down: band - 1 meets (b, 64) at 192 + 128 (cd - cf) / (ce - cf)
        S_STEP_DN:
          if (div_done && !div_start) begin
            if (run_band != 5'd0 && ce > cf && div_q < ((cd > cf) ? 16'd896 : 16'd128))
              lstepdn[lv] <= (cd > cf) ? 10'd128 + div_q[9:0] : 10'd128 - div_q[9:0];
            state <= S_NEXT;
          end

        S_NEXT: begin
          cph <= C_SET;
          if (lv == 3'd7) begin
            if (fail == 8'hff) state <= S_FAIL;
            else begin
              ln        <= good_level(req_level, fail);
              req_level <= good_level(req_level, fail);
              timer     <= '0;
              state     <= S_LOAD;
            end
          end else begin
            lv    <= lv + 3'd1;
            state <= S_BAND;
            b_acc <= '0;
            bit_n <= 3'd4;
          end
        end

        // p first; band, fine and shifts P_LEAD crossings later (do_load)
        S_LOAD: ;

        S_RUN: begin
          // a start that never locks flags its level
          if (lock_timed) begin
            timer <= timer + 16'd1;
            if (lock) lock_timed <= 1'b0;
            else if (timer == 16'(LOCK_TIMEOUT)) begin
              fail[lv]   <= 1'b1;
              lock_timed <= 1'b0;
            end
          end

          // bypass: the loop restarts from the level's registers when it ends
          if (bypass) begin
            ld_clear     <= 1'b1;
            ld_restart   <= 1'b1;
            run_band     <= lband[lv];
            i_base       <= $signed(IW'({1'b0, lfine[lv]})) <<< (FRAC - 7);
            band_offset  <= '0;
            acc_base     <= acc_live;
          end else if (hold) ld_restart <= 1'b1;

          // the loop starts again from the level's registers when bypass ends
          if (bypass_prev && !bypass && !hold) begin
            ev_pending <= 1'b1;
            ev_op      <= OP_LOAD;
            ev_p       <= lv;
            ev_band    <= lband[lv];
            ev_entry   <= 1'b0;
            ev_value   <= $signed(IW'({1'b0, lfine[lv]})) <<< (FRAC - 7);
          end

          // drift: a band step once fine has stayed outside DRIFT_LOW..DRIFT_HIGH
          if (drift_window) begin
            if (out_high || out_low) dwell <= dwell + 4'd1;
            else                     dwell <= '0;
          end
          if (drift_step) begin
            dwell      <= '0;
            ld_restart <= 1'b1;
            settling   <= 1'b1;
            quiet      <= 1'b1;
            ev_pending  <= 1'b1;
            ev_op       <= OP_STEP;
            ev_p        <= run_p;
            ev_entry    <= 1'b0;
            if (out_high) begin
              run_band    <= run_band + 5'd1;
              band_offset <= band_offset + ($signed(IW'(lstepup[lv])) <<< FRAC);
              ev_band     <= run_band + 5'd1;
              ev_value    <= -($signed(IW'(lstepup[lv])) <<< FRAC);
            end else begin
              run_band    <= run_band - 5'd1;
              band_offset <= band_offset - ($signed(IW'(lstepdn[lv])) <<< FRAC);
              ev_band     <= run_band - 5'd1;
              ev_value    <= $signed(IW'(lstepdn[lv])) <<< FRAC;
            end
          end

          // level change: store the running level, then load the new one
          if (lc_request) begin
            lfine[lv]  <= 16'(clamp_i(integ) >>> (FRAC - 7));
            lband[lv]  <= run_band;
            ldrift[lv] <= acc_live;
            ln         <= req_level;
            walk_go    <= 1'b1;
            dith_on    <= 1'b0;
            state      <= S_WALK;
          end else
            dith_on <= track && lock && !wide && !settling && loop_run && dith_wait[10];

          // the square wave waits 1024 settled cycles, so that it stays out of the settling
          // of a level change or band step
          if (!lock || settling || ld_restart) dith_wait <= '0;
          else if (!dith_wait[10])             dith_wait <= dith_wait + 11'd1;

          // tracking trim: the eoc side correlates the code's first difference with the
          // square wave DITHER_LAG eoc back, and the applied fine with it. The sums pause
          // (not restart) through band steps and saturated codes, so that a block completes
          // while the tile warms; a level load clears them.
          case (tph)
            2'd0:
              if (snap_done && snap_clear_seen == clear_t && fresh) tph <= 2'd1;
            2'd1: begin
              div_num   <= (snap_sum_e < 0 && snap_sum_u > 0) ? 32'(-snap_sum_e) << 11 : 32'd0;
              div_den   <= snap_sum_u;
              div_start <= 1'b1;
              tph       <= 2'd2;
            end
            2'd2:
              if (div_done && !div_start) begin
                clear_t <= !clear_t;
                tph     <= 2'd0;
                if (div_q != 16'd0 && div_q != 16'hffff) begin
                  g_now <= div_q;
                  if (lgain[lv] == 16'd0) lgain[lv] <= div_q;
                  else begin
                    div_num   <= {4'd0, lgain[lv], 12'd0};
                    div_den   <= {8'd0, div_q};
                    div_start <= 1'b1;
                    tph       <= 2'd3;
                  end
                end
              end
            default:
              // the ratio scales every level's shifts; the running level's move a step
              if (div_done && !div_start) begin
                r_inv <= r_next;
                if (alpha_of(track_target[3:0], track_target[7:4]) > alpha_of(eff_a1, eff_a2))
                  {eff_a2, eff_a1} <= shift_step({eff_a2, eff_a1}, 1'b1);
                else if (alpha_of(track_target[3:0], track_target[7:4])
                         < alpha_of(eff_a1, eff_a2))
                  {eff_a2, eff_a1} <= shift_step({eff_a2, eff_a1}, 1'b0);
                tph <= 2'd0;
              end
          endcase
        end

        S_FAIL: ;

        // the new level's band, one step a cycle, before its p goes out
        S_WALK:
          if (walk_go) begin
            walk_i   <= i_raw;
            walk_b   <= lband[ln];
            walk_off <= '0;
            walk_go  <= 1'b0;
          end else if (((walk_i - walk_off) >>> FRAC) > IW'(DRIFT_HIGH) && walk_b != 5'd31) begin
            walk_b   <= walk_b + 5'd1;
            walk_off <= walk_off + ($signed(IW'(lstepup[ln])) <<< FRAC);
          end else if (((walk_i - walk_off) >>> FRAC) < IW'(DRIFT_LOW) && walk_b != 5'd0) begin
            walk_b   <= walk_b - 5'd1;
            walk_off <= walk_off - ($signed(IW'(lstepdn[ln])) <<< FRAC);
          end else begin
            run_p <= ln;
            timer <= '0;
            state <= S_LOAD;
          end

        default: state <= S_IDLE;
      endcase

      // level load
      if (do_load) begin
        ev_pending   <= 1'b1;
        ev_op        <= OP_LOAD;
        ev_p         <= ln_eff;
        ev_band      <= b_new;
        ev_value     <= i_new_c;
        ev_entry     <= first_load;
        lv           <= ln_eff;
        ln           <= ln_eff;
        run_p        <= ln_eff;
        run_band     <= b_new;
        i_base       <= i_new;
        band_offset  <= off_new;
        acc_base     <= first_load ? ldrift[ln_eff] : acc_live;
        eff_a1       <= shifts_new[3:0];
        eff_a2       <= shifts_new[7:4];
        ld_restart   <= 1'b1;
        settling     <= 1'b1;
        changing     <= 1'b1;
        quiet        <= !first_load;
        ld_clear     <= first_load;
        startup_done <= 1'b1;
        first_load   <= 1'b0;
        lock_timed   <= first_load;
        timer        <= '0;
        dwell        <= '0;
        tph          <= '0;
        state        <= S_RUN;
      end

      // the loop leaves its level: the integrator goes back to the level's registers
      if (!en && state != S_IDLE) begin
        state <= S_IDLE;
        gate  <= 1'b0;
        if (state == S_RUN && !bypass) begin
          lfine[lv]  <= 16'(clamp_i(integ) >>> (FRAC - 7));
          lband[lv]  <= run_band;
          ldrift[lv] <= acc_live;
        end
      end
    end

  // tracking ratio with hysteresis, and the running level's shifts it calls for
  always_comb begin
    r_next = r_inv;
    if (div_q > r_inv + (r_inv >> 3) || div_q + (r_inv >> 3) < r_inv) r_next = div_q;
    track_target = shifts_for(16'((32'(alpha_of(lshift[lv][3:0], lshift[lv][7:4]))
                                   * 32'(r_next)) >> 12));
  end

  assign busy     = !(state == S_IDLE || state == S_RUN || state == S_FAIL) || changing;
  assign cal_fail = fail[lv];

  // read port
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
      4'd14:   reg_rdata = {8'd0, eff_a2, eff_a1};
      default: reg_rdata = {8'd0, lv, state};
    endcase
endmodule
