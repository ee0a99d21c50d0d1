`timescale 1ns / 1ps
package coqtile_pkg;

  // integrator fraction bits: exact for e = 0.5 code through the longest beta shift (9 + 7)
  localparam int FRAC = 16;
  // 14 integer bits on the clk side: the band offset of a drift of many bands (about 290 codes
  // a band); the eoc integrator holds 10
  localparam int IW   = 14 + FRAC;
  localparam int EW   = 10 + FRAC;

  // alpha's shifts: G spans 0.1-1.1 codes a fine code, so a1 needs 0-3; a2 is a1 + 1 .. a1 + 4
  localparam logic [3:0] A1_MAX = 4'd5;
  localparam logic [3:0] A2_MAX = 4'd9;

  // requests from clk to eoc
  localparam logic [1:0] OP_CTL  = 2'd0;
  localparam logic [1:0] OP_LOAD = 2'd1;
  localparam logic [1:0] OP_STEP = 2'd2;

  // eoc side's mode: codes frozen, codes as requested, loop closed
  localparam logic [1:0] M_HOLD = 2'd0;
  localparam logic [1:0] M_OPEN = 2'd1;
  localparam logic [1:0] M_RUN  = 2'd2;

  // a fine code loaded on eoc m sets the count from fb m to fb m + 1, whose code the eoc side
  // reads at m + 2 against the one read at m + 1
  localparam int DITHER_LAG = 2;

  // alpha = 2^-a +- 2^-b +- 2^-c, as {c_neg, c, b_neg, b, a}. b = SH_OFF drops the second
  // term and c = 0 the third, so an eight-bit pair {b, a} written as before keeps its meaning
  localparam int SHIFT_W = 14;
  typedef logic [SHIFT_W-1:0] shift_t;
  localparam logic [3:0] SH_OFF = 4'd15;

  // pre-trim shifts, sized for the largest G (ff, level 0, G = 1.0): narrow alpha 2^-3 + 2^-5
  localparam logic [3:0] PRE_A1 = 4'd3;
  localparam logic [3:0] PRE_A2 = 4'd5;
  localparam shift_t     PRE_SHIFT = SHIFT_W'({PRE_A2, PRE_A1});

  // windows in half codes: |c - 15.5| <= 2 is |e2| <= 4
  localparam int INRANGE_E2  = 4;
  // 32, not 8: the wide integrator (slowest pole 13 cycles) settles a band step's frequency
  // error before the narrow gear, 8 times slower, takes over
  localparam int GEAR_CYCLES = 32;
  localparam int LOCK_CYCLES = 32;
  localparam int LOL_CYCLES  = 4;
  // wide gear on a frequency ramp: |c - 15.5| >= 12 twice in a row with one sign
  localparam int RAMP_E2     = 24;

  // start-up counts, reference cycles
  localparam int BIAS_CYCLES   = 256;
  localparam int BAND_CYCLES   = 64;
  localparam int FINE_CYCLES   = 2048;
  localparam int STEP_CYCLES   = 8192;
  localparam int COUNT_SETTLE  = 4;      // after the codes have crossed, before the gate opens
  localparam int COUNT_DRAIN   = 16;     // after the gate closes, before the count is read

  // a start-up lock slower than this flags the level; worst start estimated at ~940 cycles
  // (ss, level 7, G = 0.13, random phase, pre-trim shifts)
  localparam int LOCK_TIMEOUT  = 4096;

  // gain trim: 10 codes of motion, D from 1 doubling up to 8, 24 cycles at most a run. Over
  // longer runs the DCO's flicker moves the phase by codes and the trim by up to 2x.
  localparam int TRIM_CODES    = 10;
  localparam int TRIM_MAX      = 24;
  localparam int TRIM_D_MAX    = 8;
  localparam int TRIM_PAIRS    = 4;

  // tracking trim: square wave half period and correlation block, reference cycles
  localparam int TRACK_HALF    = 1;
  localparam int TRACK_CYCLES  = 16384;

  // drift window for the integer fine code, and its dwell before a band step
  localparam int DRIFT_LOW     = 64;
  localparam int DRIFT_HIGH    = 447;
  localparam int DRIFT_DWELL   = 8;

  // eoc counts by which p leads band and fine in a level change (divider p-step record)
  localparam int P_LEAD        = 1;

  // band step reset value, fine codes
  localparam logic [9:0] STEP_DEFAULT = 10'd256;

  // sequencer states; the codes are read back in SEQ
  typedef enum logic [4:0] {
    S_IDLE, S_BIAS, S_BAND, S_BAND_PICK, S_FINE, S_LOCK, S_TRIM, S_TRIM_G, S_TRIM_ALPHA,
    S_STEP, S_STEP_UP, S_STEP_DN, S_NEXT, S_LOAD, S_RUN, S_FAIL, S_WALK
  } state_t;

  // phases of a counted search step
  typedef enum logic [2:0] {C_SET, C_WAIT, C_SETTLE, C_GATE, C_DRAIN, C_DONE} count_t;

  localparam logic signed [IW-1:0] I_LIMIT = (IW'(512) <<< FRAC) - 1;
  localparam logic signed [IW-1:0] I_HALF  = IW'(1) <<< (FRAC - 1);

  function automatic logic signed [IW-1:0] clamp_i(input logic signed [IW-1:0] x);
    if (x < 0)            clamp_i = '0;
    else if (x > I_LIMIT) clamp_i = I_LIMIT;
    else                  clamp_i = x;
  endfunction

  // 15 / N in Q12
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

  // a shift word's three terms, each a shift and a sign; off terms shift by SH_OFF
  function automatic logic [3:0] term_shift(input shift_t s, input int k);
    case (k)
      0:       term_shift = s[3:0];
      1:       term_shift = s[7:4];
      default: term_shift = (s[12:9] == 4'd0) ? SH_OFF : s[12:9];
    endcase
  endfunction

  function automatic logic term_neg(input shift_t s, input int k);
    term_neg = (k == 1) ? s[8] : (k == 2) ? s[13] : 1'b0;
  endfunction

  // alpha of a shift word, Q12
  function automatic logic [15:0] alpha_of(input shift_t s);
    logic signed [17:0] a;
    a = '0;
    for (int k = 0; k < 3; k++)
      if (term_shift(s, k) != SH_OFF)
        a = term_neg(s, k) ? a - 18'(16'd4096 >> term_shift(s, k)) : a + 18'(16'd4096 >> term_shift(s, k));
    return (a < 0) ? 16'd0 : 16'(a);
  endfunction

  // r (Q12) times the alpha of a shift word, Q12, as shifts and adds
  function automatic logic [15:0] alpha_times(input shift_t s, input logic [15:0] r);
    logic signed [33:0] a, t;
    a = '0;
    for (int k = 0; k < 3; k++) begin
      t = (term_shift(s, k) > 4'd12) ? 34'd0 : (34'(r) << (4'd12 - term_shift(s, k)));
      a = term_neg(s, k) ? a - t : a + t;
    end
    return (a < 0) ? 16'd0 : 16'(a >>> 12);
  endfunction

  // nearest shift pair on the ladder 1, 1.0625, 1.125, 1.25, 1.5 an octave (alpha in Q12)
  function automatic shift_t shifts_for(input logic [15:0] alpha);
    logic [5:0]  below;
    logic [6:0]  m;
    int          k;
    logic [3:0]  a1, a2;
    k = 0;
    for (int i = 0; i < 16; i++) if (alpha[i]) k = i;
    below = 6'((alpha << (15 - k)) >> 9);
    m = {1'b1, below};
    if (alpha == 16'd0 || k < 12 - 5) begin
      a1 = A1_MAX;
      a2 = SH_OFF;
    end else if (k > 12) begin
      a1 = 4'd0;
      a2 = 4'd1;
    end else begin
      a1 = 4'(12 - k);
      if (m < 7'd66)       a2 = SH_OFF;
      else if (m < 7'd70)  a2 = a1 + 4'd4;
      else if (m < 7'd76)  a2 = a1 + 4'd3;
      else if (m < 7'd88)  a2 = a1 + 4'd2;
      else if (m < 7'd111) a2 = a1 + 4'd1;
      else if (a1 == 4'd0) a2 = 4'd1;
      else begin
        a1 = a1 - 4'd1;
        a2 = SH_OFF;
      end
      if (a1 > A1_MAX) begin
        a1 = A1_MAX;
        a2 = SH_OFF;
      end
      if (a2 != SH_OFF && a2 > A2_MAX) a2 = SH_OFF;
    end
    return SHIFT_W'({a2, a1});
  endfunction

  // one ladder step up (larger alpha) or down
  function automatic shift_t shift_step(input shift_t s, input logic up);
    logic [3:0] a1, a2, d;
    a1 = s[3:0];
    a2 = s[7:4];
    d  = (a2 == SH_OFF || a2 < a1 || a2 - a1 > 4'd4) ? 4'd5 : a2 - a1;
    if (up) begin
      if (d == 4'd5)             a2 = a1 + 4'd4;
      else if (d > 4'd1)         a2 = a2 - 4'd1;
      else if (a1 != 4'd0) begin a1 = a1 - 4'd1; a2 = SH_OFF; end
    end else begin
      if (d == 4'd5) begin
        if (a1 < A1_MAX) begin a1 = a1 + 4'd1; a2 = a1 + 4'd1; end
      end else if (d < 4'd4)     a2 = a2 + 4'd1;
      else                       a2 = SH_OFF;
    end
    if (a2 != SH_OFF && a2 > A2_MAX) a2 = SH_OFF;
    return SHIFT_W'({a2, a1});
  endfunction

endpackage
