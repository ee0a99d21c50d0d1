`timescale 1ns / 1ps
package coqtile_pkg;

  // integrator fraction bits: exact for e = 0.5 code through the longest beta shift (9 + 7)
  localparam int FRAC = 16;
  // 14 integer bits on the clk side: the band offset of a drift of many bands (about 290 codes
  // a band); the eoc integrator holds 10
  localparam int IW   = 14 + FRAC;
  localparam int EW   = 10 + FRAC;

  // alpha's first shift: G spans 0.1-1.1 codes a fine code, so it needs 0-3; the other terms
  // lie within A1_MAX + 4
  localparam logic [3:0] A1_MAX = 4'd5;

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
  // rungs the running shifts may move a block: a block's estimate scatters by about 15 % (more
  // under a reference modulation), and four rungs of 1/16, about the earlier ladder's step, follow a
  // warming tile with room
  localparam int TRACK_RUNGS   = 4;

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

  // The ladder: 2^-a (1 + j/16) for every octave a = 0 .. A1_MAX, j = 0 .. 15, and j <= 10 in
  // the top octave (1.625; j = 11 would need a first term of 2). Rungs with j >= 11 but 12 take
  // the form 2^-(a-1) - ..., the rest add terms within a + 4.
  localparam logic [3:0] J_TOP = 4'd10;

  function automatic shift_t rung(input logic [3:0] a, input logic [3:0] j);
    logic [3:0] f, b, c;
    logic       bn, cn;
    f  = a;
    b  = SH_OFF;
    c  = 4'd0;
    bn = 1'b0;
    cn = 1'b0;
    case (j)
      4'd1:  b = a + 4'd4;
      4'd2:  b = a + 4'd3;
      4'd3:  begin b = a + 4'd3; c = a + 4'd4; end
      4'd4:  b = a + 4'd2;
      4'd5:  begin b = a + 4'd2; c = a + 4'd4; end
      4'd6:  begin b = a + 4'd2; c = a + 4'd3; end
      4'd7:  begin b = a + 4'd1; c = a + 4'd4; cn = 1'b1; end
      4'd8:  b = a + 4'd1;
      4'd9:  begin b = a + 4'd1; c = a + 4'd4; end
      4'd10: begin b = a + 4'd1; c = a + 4'd3; end
      4'd11: begin f = a - 4'd1; b = a + 4'd2; bn = 1'b1; c = a + 4'd4; cn = 1'b1; end
      4'd12: begin b = a + 4'd1; c = a + 4'd2; end
      4'd13: begin f = a - 4'd1; b = a + 4'd3; bn = 1'b1; c = a + 4'd4; cn = 1'b1; end
      4'd14: begin f = a - 4'd1; b = a + 4'd3; bn = 1'b1; end
      4'd15: begin f = a - 4'd1; b = a + 4'd4; bn = 1'b1; end
      default: ;
    endcase
    return {cn, c, bn, b, f};
  endfunction

  // nearest rung to alpha (Q12), from the six bits below its leading one; only the octaves
  // 2^-5 .. 2^0 need them, below is the bottom rung and above the top
  function automatic shift_t shifts_for(input logic [15:0] alpha);
    logic [5:0] below;
    logic [4:0] j;
    logic [3:0] a;
    if (alpha[15:13] != '0) return rung(4'd0, J_TOP);
    casez (alpha[12:7])
      6'b1?????: begin a = 4'd0; below = alpha[11:6]; end
      6'b01????: begin a = 4'd1; below = alpha[10:5]; end
      6'b001???: begin a = 4'd2; below = alpha[9:4]; end
      6'b0001??: begin a = 4'd3; below = alpha[8:3]; end
      6'b00001?: begin a = 4'd4; below = alpha[7:2]; end
      6'b000001: begin a = 4'd5; below = alpha[6:1]; end
      default:   return rung(A1_MAX, 4'd0);
    endcase
    j = 5'((7'(below) + 7'd2) >> 2);
    if (j == 5'd16) begin
      if (a == 4'd0) return rung(4'd0, J_TOP);
      j = '0;
      a = a - 4'd1;
    end
    if (a == 4'd0 && j > 5'(J_TOP)) return rung(4'd0, J_TOP);
    return rung(a, 4'(j));
  endfunction

  // one rung up (larger alpha) or down. The rung is read from the word's pattern; a word off
  // the ladder counts as its first term alone.
  function automatic shift_t shift_step(input shift_t s, input logic up);
    logic [3:0] f, db, dc;
    logic       bn, cn, boff, coff;
    logic [4:0] a, j;
    f    = s[3:0];
    db   = s[7:4] - f;
    dc   = s[12:9] - f;
    bn   = s[8];
    cn   = s[13];
    boff = s[7:4] == SH_OFF;
    coff = s[12:9] == 4'd0;
    a    = {1'b0, f};
    j    = '0;
    if (!boff && !bn)
      case (db)
        4'd1:
          if (coff)                j = 5'd8;
          else if (dc == 4'd4)     j = cn ? 5'd7 : 5'd9;
          else if (dc == 4'd3)     j = cn ? 5'd8 : 5'd10;
          else if (dc == 4'd2)     j = cn ? 5'd8 : 5'd12;
          else                     j = 5'd8;
        4'd2:
          if (!coff && !cn && dc == 4'd4)      j = 5'd5;
          else if (!coff && !cn && dc == 4'd3) j = 5'd6;
          else                                 j = 5'd4;
        4'd3:   j = (!coff && !cn && dc == 4'd4) ? 5'd3 : 5'd2;
        4'd4:   j = 5'd1;
        default: ;
      endcase
    else if (!boff) begin
      a = a + 5'd1;
      if (db == 4'd3 && !coff && cn && dc == 4'd5)      j = 5'd11;
      else if (db == 4'd4 && !coff && cn && dc == 4'd5) j = 5'd13;
      else if (db == 4'd4 && coff)                      j = 5'd14;
      else if (db == 4'd5 && coff)                      j = 5'd15;
      else                                              a = {1'b0, f};
    end
    if (a > {1'b0, A1_MAX}) begin
      a = {1'b0, A1_MAX};
      j = '0;
    end

    if (up) begin
      if (j == 5'd15) begin
        a = a - 5'd1;
        j = '0;
      end else if (a != 5'd0 || j < 5'(J_TOP)) j = j + 5'd1;
    end else begin
      if (j != 5'd0)                   j = j - 5'd1;
      else if (a != {1'b0, A1_MAX}) begin a = a + 5'd1; j = 5'd15; end
    end
    return rung(4'(a), 4'(j));
  endfunction

endpackage
