`timescale 1ns / 1ps
// the word the eoc side should hold, and loads and band steps as events, sent through xfer
module request
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  state_t      state,
  input  logic        hold,
  input  logic        bypass,
  input  logic [2:0]  lv,
  input  logic [2:0]  run_p,
  input  logic [4:0]  run_band,
  input  logic [4:0]  s_band,
  input  logic [8:0]  s_fine,
  input  logic [8:0]  trim_fine,
  input  logic [4:0]  lband_lv,
  input  logic [15:0] lfine_lv,
  input  shift_t      shifts,
  input  logic        fstep_arm,
  input  logic        dither,
  input  logic        track_clear,
  input  logic        rearm,          // ld_restart or loss of lock

  // events: a search's lock, a trim's relock, bypass ending, a drift step, a level load
  input  logic        found,
  input  logic signed [IW-1:0] found_value,
  input  logic        trim_retry,
  input  logic signed [IW-1:0] trim_value,
  input  logic        bypass_end,
  input  logic        drift_step,
  input  logic        drift_up,
  input  logic [9:0]  lstepup_lv,
  input  logic [9:0]  lstepdn_lv,
  input  logic        do_load,
  input  logic        first_load,
  input  logic [2:0]  ln_eff,
  input  logic [4:0]  b_new,
  input  logic signed [IW-1:0] i_load,
  output logic        ev_free,

  // xfer's clk side
  input  logic        x_busy,
  input  logic [1:0]  x_mode,
  input  logic [2:0]  x_p,
  input  logic [4:0]  x_band,
  input  logic [8:0]  x_fine,
  input  shift_t      x_shifts,
  input  logic        x_fstep_arm,
  input  logic        x_dither,
  input  logic        x_rearm,
  input  logic        x_track_clear,
  output logic        send,
  output logic [1:0]  op,
  output logic [1:0]  mode,
  output logic [2:0]  p,
  output logic [4:0]  band,
  output logic [8:0]  fine,
  output logic signed [IW-1:0] value,
  output logic        entry,
  output logic        rearm_w,        // the word's rearm: the toggle with this cycle's rearm in it
  output logic        x_idle          // nothing on its way to the eoc side
);
  logic       ev_pending, ctl_differs, rearm_t;
  logic [1:0] ev_op;
  logic [2:0] ev_p, w_p;
  logic [4:0] ev_band, w_band;
  logic [8:0] w_fine;
  logic       ev_set, ev_entry_new;
  logic [1:0] ev_op_new;
  logic [2:0] ev_p_new;
  logic [4:0] ev_band_new;
  logic signed [IW-1:0] ev_value_new;

  // the later event takes precedence
  always_comb begin
    ev_set       = 1'b1;
    ev_op_new    = OP_LOAD;
    ev_p_new     = run_p;
    ev_band_new  = run_band;
    ev_value_new = trim_value;
    ev_entry_new = 1'b0;
    if (do_load) begin
      ev_p_new     = ln_eff;
      ev_band_new  = b_new;
      ev_value_new = i_load;
      ev_entry_new = first_load;
    end else if (drift_step) begin
      ev_op_new    = OP_STEP;
      ev_band_new  = drift_up ? run_band + 5'd1 : run_band - 5'd1;
      ev_value_new = drift_up ? -($signed(IW'(lstepup_lv)) <<< FRAC)
                              : $signed(IW'(lstepdn_lv)) <<< FRAC;
    end else if (bypass_end) begin
      ev_p_new     = lv;
      ev_band_new  = lband_lv;
      ev_value_new = $signed(IW'({1'b0, lfine_lv})) <<< (FRAC - 7);
    end else if (!trim_retry) begin
      ev_set       = found;
      ev_p_new     = lv;
      ev_band_new  = s_band;
      ev_value_new = found_value;
    end
  end

  always_comb begin
    mode   = M_RUN;
    w_p    = run_p;
    w_band = run_band;
    w_fine = '0;
    case (state)
      S_IDLE, S_FAIL, S_LOAD, S_WALK: mode = M_HOLD;
      S_BIAS, S_BAND, S_BAND_PICK, S_FINE, S_STEP, S_STEP_UP, S_STEP_DN, S_NEXT: begin
        mode   = M_OPEN;
        w_p    = lv;
        w_band = s_band;
        w_fine = s_fine;
      end
      S_TRIM, S_TRIM_G, S_TRIM_ALPHA: begin
        mode   = M_OPEN;
        w_fine = trim_fine;
      end
      S_RUN:
        if (hold) mode = M_HOLD;
        else if (bypass) begin
          mode   = M_OPEN;
          w_p    = lv;
          w_band = lband_lv;
          w_fine = lfine_lv[15:7];
        end
      default: ;
    endcase
  end

  // a request goes whenever the eoc side's word differs from the wanted one, loads and steps first
  assign ctl_differs = x_mode != mode || x_shifts != shifts
                       || x_fstep_arm != fstep_arm || x_dither != dither
                       || x_rearm != rearm_w || x_track_clear != track_clear
                       || (mode == M_OPEN && {x_p, x_band, x_fine} != {w_p, w_band, w_fine});
  assign send    = !x_busy && (ev_pending || ctl_differs);
  assign ev_free = !ev_pending;
  // a load, a band step or a relock takes its rearm in its own word: the rearm pulses in the
  // cycle the event first waits to be sent, so the word carries the toggle that pulse makes, and
  // no control word follows it to the eoc side, where it would land on the range entry's pair
  assign rearm_w = rearm_t ^ rearm;
  assign x_idle  = !x_busy && !ctl_differs && ev_free;
  assign op      = ev_pending ? ev_op : OP_CTL;
  assign p       = ev_pending ? ev_p : w_p;
  assign band    = ev_pending ? ev_band : w_band;
  assign fine    = w_fine;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ev_pending <= 1'b0;
      rearm_t    <= 1'b0;
    end else begin
      if (ev_set)                 ev_pending <= 1'b1;
      else if (send && ev_pending) ev_pending <= 1'b0;
      if (rearm) rearm_t <= !rearm_t;
    end

  // the event's word, clocked only when an event is taken. Its value fits 27 bits: a load is at
  // most the eoc integrator's 26 bits and a band step at most 1023 codes.
  logic                 ev_clk;
  logic signed [26:0]   ev_value;

  clock_gate u_gate (.clk(clk), .en(ev_set || !rst_n), .gclk(ev_clk));

  always_ff @(posedge ev_clk or negedge rst_n)
    if (!rst_n) begin
      ev_op    <= OP_CTL;
      ev_p     <= '0;
      ev_band  <= '0;
      ev_value <= '0;
      entry    <= 1'b0;
    end else begin
      ev_op    <= ev_op_new;
      ev_p     <= ev_p_new;
      ev_band  <= ev_band_new;
      ev_value <= 27'(ev_value_new);
      entry    <= ev_entry_new;
    end

  assign value = IW'(ev_value);
endmodule
