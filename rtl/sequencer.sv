`timescale 1ns / 1ps
module sequencer
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        hold,
  input  logic        bypass,
  input  logic        restore,
  input  logic [2:0]  req_level,
  input  logic        lock,
  input  logic        locking,
  input  logic        settled,
  input  logic        fresh,
  input  logic        acc_current,
  input  logic        ev_free,
  input  logic signed [IW-1:0] integ,
  input  logic signed [15:0]   acc_live,

  // the running level's registers, and the drift stored with the level to load
  input  logic [4:0]  lband_lv,
  input  shift_t      lshift_lv,
  input  logic        gain_set,
  input  logic signed [15:0] ldrift_ln,

  // searches, trim, drift, tracking and the level load
  input  logic        search_go,
  input  state_t      search_next,
  input  logic        found,
  input  logic        search_failed,
  input  logic [4:0]  s_band,
  input  logic        trim_entry,
  input  logic        trim_go,
  input  state_t      trim_next,
  input  logic        trim_failed,
  input  logic        trim_retry,
  input  logic        drift_step,
  input  logic        drift_up,
  input  logic        track_up,
  input  logic        track_dn,
  input  logic [4:0]  b_new,
  input  shift_t      shifts_new,
  input  logic        walk_done,

  output state_t      state,
  output logic [2:0]  lv,
  output logic [2:0]  ln_eff,
  output logic [2:0]  run_p,
  output logic [4:0]  run_band,
  output shift_t      shifts,
  output logic [7:0]  fail,
  output logic        ld_restart,
  output logic        ld_clear,
  output logic        unlock,        // lock cleared at this edge
  output logic        settling,
  output logic        quiet,
  output logic        first_load,
  output logic        startup_done,
  output logic        loop_run,
  output logic        exempt,
  output logic        allow_narrow,
  output logic        lc_request,
  output logic        do_load,
  output logic        bypass_now,
  output logic        bypass_end,
  output logic signed [15:0] load_acc,
  output logic        level_we,
  output logic [2:0]  level_new,
  output logic        gain_clear,
  output logic        store,
  output logic [15:0] store_fine,
  output logic        clk_en,
  output logic        busy,
  output logic        cal_fail
);
  logic [12:0] timer;
  logic [2:0]  ln;
  logic        first_lock, lock_timed, changing, bypass_prev;

  // nearest level with a good calibration, the lower one on a tie: every distance is tried at
  // once and the nearest hit wins
  function automatic logic [2:0] good_level(input logic [2:0] want, input logic [7:0] bad);
    logic [2:0] best;
    logic       hit;
    logic [3:0] lo, hi;
    best  = want;
    hit   = 1'b0;
    for (int d = 0; d < 8; d++) begin
      lo = {1'b0, want} - 4'(d);
      hi = {1'b0, want} + 4'(d);
      if (!hit && !lo[3] && !bad[lo[2:0]]) begin
        best  = lo[2:0];
        hit   = 1'b1;
      end else if (!hit && !hi[3] && !bad[hi[2:0]]) begin
        best  = hi[2:0];
        hit   = 1'b1;
      end
    end
    return best;
  endfunction

  assign ln_eff       = (state == S_IDLE) ? req_level : ln;
  assign loop_run     = (state == S_LOCK) || (state == S_RUN && !hold && !bypass);
  assign exempt       = settling || state != S_RUN;
  assign allow_narrow = gain_set || restore;
  assign busy         = !(state == S_IDLE || state == S_RUN || state == S_FAIL) || changing;
  assign cal_fail     = fail[lv];
  assign bypass_now   = state == S_RUN && bypass;
  assign bypass_end   = state == S_RUN && bypass_prev && !bypass && !hold;
  assign load_acc     = first_load ? ldrift_ln : acc_live;
  assign gain_clear   = state == S_IDLE && en && !restore;

  // lock is left to the detector once the loop stops, holds or opens
  assign unlock = ld_clear || !en || state == S_RUN && (hold || bypass);
  assign level_we     = state == S_NEXT && lv == 3'd7 && fail != 8'hff;
  assign level_new    = good_level(req_level, fail);

  // a level change stores the running level first, as does a disable
  assign lc_request = state == S_RUN && en && req_level != lv && !fail[req_level] && !hold
                      && !bypass && fresh && acc_current && ev_free;
  assign do_load    = ev_free && (state == S_IDLE && en && restore || state == S_LOAD);
  assign store      = lc_request || !en && state == S_RUN && !bypass;
  assign store_fine = 16'(clamp_i(integ) >>> (FRAC - 7));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= S_IDLE;
      timer        <= '0;
      lv           <= '0;
      ln           <= '0;
      fail         <= '0;
      first_load   <= 1'b1;
      startup_done <= 1'b0;
      first_lock   <= 1'b0;
      lock_timed   <= 1'b0;
      clk_en       <= 1'b0;
      run_p        <= '0;
      run_band     <= '0;
      shifts       <= PRE_SHIFT;
      ld_restart   <= 1'b0;
      ld_clear     <= 1'b0;
      settling     <= 1'b0;
      changing     <= 1'b0;
      quiet        <= 1'b0;
      bypass_prev  <= 1'b0;
    end else begin
      bypass_prev <= bypass && state == S_RUN;
      ld_restart  <= 1'b0;
      ld_clear    <= 1'b0;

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

      case (state)
        S_IDLE: begin
          clk_en     <= 1'b0;
          first_lock <= 1'b0;
          first_load <= 1'b1;
          if (en && !restore) begin
            lv           <= '0;
            fail         <= '0;
            startup_done <= 1'b0;
            state        <= S_BIAS;
            timer        <= '0;
          end
        end

        S_BIAS, S_BAND, S_BAND_PICK, S_FINE, S_STEP, S_STEP_UP, S_STEP_DN: begin
          if (search_go) state <= search_next;
          if (search_failed) fail[lv] <= 1'b1;
          if (found) begin
            run_p      <= lv;
            run_band   <= s_band;
            ld_restart <= 1'b1;
            ld_clear   <= 1'b1;
            shifts     <= lshift_lv;
            timer      <= '0;
          end
        end

        // lock in wide gear from the counted fine
        S_LOCK: begin
          timer <= timer + 13'd1;
          if (trim_entry) begin
            state    <= S_TRIM;
            ld_clear <= 1'b1;
          end else if (timer == 13'(LOCK_TIMEOUT)) begin
            fail[lv] <= 1'b1;
            state    <= S_NEXT;
          end
        end

        S_TRIM, S_TRIM_G, S_TRIM_ALPHA: begin
          if (trim_go) state <= trim_next;
          if (trim_failed) fail[lv] <= 1'b1;
          if (trim_retry) begin
            ld_restart <= 1'b1;
            ld_clear   <= 1'b1;
            timer      <= '0;
          end
        end

        S_NEXT:
          if (lv == 3'd7) begin
            if (fail == 8'hff) state <= S_FAIL;
            else begin
              ln    <= level_new;
              timer <= '0;
              state <= S_LOAD;
            end
          end else begin
            lv    <= lv + 3'd1;
            state <= S_BAND;
          end

        // p first; band, fine and shifts P_LEAD crossings later (do_load)
        S_LOAD: ;

        S_RUN: begin
          // a start that never locks flags its level
          if (lock_timed) begin
            timer <= timer + 13'd1;
            if (lock) lock_timed <= 1'b0;
            else if (timer == 13'(LOCK_TIMEOUT)) begin
              fail[lv]   <= 1'b1;
              lock_timed <= 1'b0;
            end
          end

          // bypass: the loop restarts from the level's registers when it ends
          if (bypass) begin
            ld_clear   <= 1'b1;
            ld_restart <= 1'b1;
            run_band   <= lband_lv;
          end else if (hold) ld_restart <= 1'b1;

          if (drift_step) begin
            ld_restart <= 1'b1;
            settling   <= 1'b1;
            quiet      <= 1'b1;
            run_band   <= drift_up ? run_band + 5'd1 : run_band - 5'd1;
          end

          if (lc_request) begin
            ln    <= req_level;
            state <= S_WALK;
          end

          if (track_up)      shifts <= shift_step(shifts, 1'b1);
          else if (track_dn) shifts <= shift_step(shifts, 1'b0);
        end

        S_FAIL: ;

        S_WALK:
          if (walk_done) begin
            run_p <= ln;
            timer <= '0;
            state <= S_LOAD;
          end

        default: state <= S_IDLE;
      endcase

      if (do_load) begin
        lv           <= ln_eff;
        ln           <= ln_eff;
        run_p        <= ln_eff;
        run_band     <= b_new;
        shifts       <= shifts_new;
        ld_restart   <= 1'b1;
        settling     <= 1'b1;
        changing     <= 1'b1;
        quiet        <= !first_load;
        ld_clear     <= first_load;
        startup_done <= 1'b1;
        first_load   <= 1'b0;
        lock_timed   <= first_load;
        timer        <= '0;
        state        <= S_RUN;
      end

      // the loop leaves its level: the integrator goes back to the level's registers (store)
      if (!en && state != S_IDLE) state <= S_IDLE;
    end
endmodule
