`timescale 1ns / 1ps
module search
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  state_t      state,
  input  logic        en,
  input  logic [2:0]  lv,
  input  logic [4:0]  run_band,
  input  logic [15:0] count,
  input  logic        x_idle,       // the codes asked for are on the DCO
  input  logic        step_begin,   // from the trim's last division
  input  logic        div_ready,
  input  logic [15:0] div_q,
  output logic        div_start,
  output logic [31:0] div_num,
  output logic [23:0] div_den,

  output logic        go,
  output state_t      next,
  output logic        found,        // fine counted, value holds the integrator to load
  output logic        failed,
  output logic signed [IW-1:0] value,
  output logic        band_we,
  output logic        stepup_we,
  output logic        stepdn_we,
  output logic [9:0]  step_new,
  output logic        gate,
  output logic [4:0]  s_band,
  output logic [8:0]  s_fine
);
  // k: in BAND and FINE {-, started, kept}, in BAND_PICK {-, second, kept}, in STEP the count
  count_t      cph;
  logic [12:0] timer;
  logic [2:0]  k;
  logic        up_pos, up_ok, over;
  logic        in_bias, in_band, in_pick, in_fine, in_step, in_up, in_dn, counted;
  logic        at_set, at_done, phase_end, timing, jump, swap, up_start, up_done;
  logic        below, sat, near, pick_more, band_end, fine_end;
  logic        band_we_own, fine_we, a_we, b_we, a_diff;
  logic [4:0]  band_d, band_trial;
  logic [8:0]  fine_d, f_best;
  logic [13:0] held_a, held_b, a_d, magnitude;
  logic [13:0] minuend, diff;
  logic        active, gclk;

  assign in_bias = state == S_BIAS;
  assign in_band = state == S_BAND;
  assign in_pick = state == S_BAND_PICK;
  assign in_fine = state == S_FINE;
  assign in_step = state == S_STEP;
  assign in_up   = state == S_STEP_UP;
  assign in_dn   = state == S_STEP_DN;
  assign counted = in_band || in_pick || in_fine || in_step;
  assign at_set  = cph == C_SET;
  assign at_done = cph == C_DONE;

  // the count against its own length: not above means the DCO is not fast
  assign below     = count <= 16'(in_fine ? FINE_CYCLES : BAND_CYCLES);
  assign sat       = count[15:14] != 2'd0 || &count[13:0];
  assign near      = 17'(count) + 17'(held_a[6:0]) < 17'(BAND_CYCLES << 1);
  assign pick_more = !k[1] && s_band != 5'd31 && below;
  assign band_end  = in_band && at_done && s_band[0];
  assign fine_end  = in_fine && at_done && s_fine[0];

  assign f_best  = {s_fine[8:1], below};
  assign failed  = fine_end && (s_band == 5'd0 || s_band == 5'd31)
                   && (f_best == 9'd511 || f_best == 9'd0);
  assign found   = fine_end && !failed;
  assign band_we = fine_end;
  assign value   = clamp_i(IW'({1'b0, f_best}) + IW'(1) <<< FRAC);

  // phase ends: gate lengths are powers of two and the timer starts every phase at 0
  always_comb
    case (cph)
      C_SETTLE: phase_end = &timer[1:0];
      C_GATE:   phase_end = in_fine ? &timer[10:0] : in_step ? &timer[12:0] : &timer[5:0];
      C_DRAIN:  phase_end = &timer[3:0];
      default:  phase_end = 1'b0;
    endcase

  assign timing = in_bias || in_up && !at_set
                  || counted && (cph == C_SETTLE || cph == C_GATE || cph == C_DRAIN) && !phase_end;

  // step counts, two registers and one subtractor (diff = minuend - held_a):
  //   up:   Ca; Cb - Ca to b and Cb to a; Cc - Cb to a
  //   down: Cd; Ce - Cd to b; Cf - Cd to a; then (swap) Ce - Cf to a and Cf - Cd to b
  // so the divider always takes |held_b| over held_a. The up division runs while the down
  // counts are made (no other user divides in STEP); its quotient stays in the divider until
  // the down division starts, 34 cycles into STEP_UP as the divider alone would take.
  // Differences are kept modulo 2^14, exact within +-8,191: on the DCO tables the step counts
  // lie in 5,187-10,706 and the differences within +-773. A count that saturates (16,383, twice
  // the target) keeps its half of the steps from being written.
  assign jump       = in_step && at_set && k == 3'd0 && run_band == 5'd31;
  assign swap       = in_up && at_set;
  assign up_start   = at_set && k == 3'd3 && run_band != 5'd31 && (in_step || in_up);
  assign up_done    = in_up && !at_set && timer[5:0] == 6'd33;
  assign minuend    = swap ? held_b : count[13:0];
  assign diff       = minuend - held_a;
  assign a_we       = in_pick && at_done && pick_more || in_step && at_done && k != 3'd4 || swap;
  assign b_we       = in_step && at_done && (k == 3'd1 || k == 3'd4) || swap;
  assign a_diff     = in_step && (k == 3'd2 || k == 3'd5) || swap;
  assign a_d        = a_diff ? diff : count[13:0];

  gated_reg #(.W(14)) u_held_a (.clk(gclk), .rst_n(rst_n), .we(a_we), .d(a_d), .q(held_a));
  gated_reg #(.W(14)) u_held_b (.clk(gclk), .rst_n(rst_n), .we(b_we),
                                .d(swap ? held_a : diff), .q(held_b));

  assign magnitude = held_b[13] ? -held_b : held_b;
  assign div_num   = {11'd0, magnitude, 7'd0};
  assign div_den   = {10'd0, held_a};
  assign div_start = up_start || up_done;

  // step sizes: up, band + 1 meets (b, 447) at 191 + 128 (Ca - Cb) / (Cc - Cb); down, band - 1
  // meets (b, 64) at 192 + 128 (Cd - Cf) / (Ce - Cf)
  assign stepup_we = up_done && up_ok && run_band != 5'd31
                     && div_q < (up_pos ? 16'd256 : 16'd768);
  assign stepdn_we = in_dn && div_ready && !held_a[13] && !over && run_band != 5'd0
                     && div_q < (held_b[13] ? 16'd896 : 16'd128);
  assign step_new  = in_up ? (up_pos ? 10'd256 - div_q[9:0] : 10'd256 + div_q[9:0])
                           : (held_b[13] ? 10'd128 + div_q[9:0] : 10'd128 - div_q[9:0]);

  // next is read only with go
  always_comb begin
    go   = 1'b0;
    next = S_NEXT;
    case (state)
      S_BIAS:      begin go = &timer[7:0];  next = S_BAND; end
      S_BAND:      begin go = band_end;     next = S_BAND_PICK; end
      S_BAND_PICK: begin go = at_done && !pick_more; next = S_FINE; end
      S_FINE:      begin go = fine_end;     next = state_t'(failed ? S_NEXT : S_LOCK); end
      S_STEP: begin
        go   = at_done && (k == 3'd5 || k == 3'd2 && run_band == 5'd0);
        next = S_STEP_UP;
      end
      S_STEP_UP:   begin go = up_done;      next = S_STEP_DN; end
      S_STEP_DN:   go = div_ready;
      default: ;
    endcase
  end

  // next bit of a binary search: the bit tried is the lowest one set
  function automatic logic [8:0] trial(input logic [8:0] s, input logic kept);
    logic [8:0] tried;
    tried = s & (~s + 9'd1);
    return (kept ? s : s & ~tried) | (tried >> 1);
  endfunction

  // codes: BAND_PICK's first count takes the band search's last bit, STEP's third and sixth
  // counts keep the band of the count before
  assign band_trial  = 5'(trial({4'd0, s_band}, k[0]));
  assign band_we_own = in_bias || at_set && (in_band || in_pick
                                             || in_step && !jump && k != 3'd2 && k != 3'd5)
                       || in_pick && at_done && k[1] && !near;
  always_comb
    if (in_bias)
      band_d = 5'd0;
    else if (in_band && !k[1])
      band_d = 5'd16;
    else if (in_band || in_pick && at_set && !k[1])
      band_d = band_trial;
    else if (in_step && (k == 3'd0 || k == 3'd3))
      band_d = run_band;
    else if (in_pick && at_done || in_step && k == 3'd4)
      band_d = s_band - 5'd1;
    else
      band_d = s_band + 5'd1;

  // band steps where they are taken: counts at (b, 447), (b + 1, 191), (b + 1, 319), and
  // at (b, 64), (b - 1, 320), (b - 1, 192)
  assign fine_we = in_bias || at_set && (in_band || in_fine || in_step && !jump);
  always_comb
    if (in_fine && k[1])
      fine_d = trial(s_fine, k[0]);
    else if (in_step)
      case (k)
        3'd0:    fine_d = 9'(DRIFT_HIGH);
        3'd1:    fine_d = 9'(DRIFT_HIGH - 256);
        3'd2:    fine_d = 9'(DRIFT_HIGH - 128);
        3'd3:    fine_d = 9'(DRIFT_LOW);
        3'd4:    fine_d = 9'(DRIFT_LOW + 256);
        default: fine_d = 9'(DRIFT_LOW + 128);
      endcase
    else
      fine_d = 9'd256;

  gated_reg #(.W(5)) u_band (.clk(gclk), .rst_n(rst_n), .we(band_we_own), .d(band_d), .q(s_band));
  gated_reg #(.W(9)) u_fine (.clk(gclk), .rst_n(rst_n), .we(fine_we), .d(fine_d), .q(s_fine));

  // clocked through the start-up's counted states only, and to close the gate on a disable
  always_comb
    active = state == S_IDLE || in_bias || counted || in_up || in_dn || state == S_NEXT
             || step_begin || !en;

  clock_gate u_gate (.clk(clk), .en(active || !rst_n), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      cph    <= C_SET;
      timer  <= '0;
      gate   <= 1'b0;
      k      <= '0;
      up_pos <= 1'b0;
      up_ok  <= 1'b0;
      over   <= 1'b0;
    end else begin
      timer <= timing ? timer + 13'd1 : '0;

      // count phases
      if (counted)
        case (cph)
          C_WAIT:   if (x_idle) cph <= C_SETTLE;
          C_SETTLE: if (phase_end) begin cph <= C_GATE; gate <= 1'b1; end
          C_GATE:   if (phase_end) begin cph <= C_DRAIN; gate <= 1'b0; end
          C_DRAIN:  if (phase_end) cph <= C_DONE;
          default: ;
        endcase

      case (state)
        S_BIAS:
          if (&timer[7:0]) begin
            cph <= C_SET;
            k   <= '0;
          end

        // binary search on band at mid fine: eoc counted over 64 cycles against 64
        S_BAND:
          if (at_set) begin
            k[1] <= 1'b1;
            cph  <= C_WAIT;
          end else if (at_done) begin
            cph  <= C_SET;
            k[0] <= below;
            if (band_end) k[1] <= 1'b0;
          end

        // the nearer of the band found and the one above it
        S_BAND_PICK:
          if (at_set) cph <= C_WAIT;
          else if (at_done) begin
            cph <= C_SET;
            k   <= pick_more ? 3'b010 : 3'b000;
          end

        // binary search on fine: counts of FINE_CYCLES against FINE_CYCLES
        S_FINE:
          if (at_set) begin
            k[1] <= 1'b1;
            cph  <= C_WAIT;
          end else if (at_done) begin
            cph  <= C_SET;
            k[0] <= below;
          end

        S_STEP:
          if (jump) k <= 3'd3;
          else if (at_set) cph <= C_WAIT;
          else if (at_done) begin
            cph <= C_SET;
            if (sat) over <= 1'b1;
            if (k != 3'd5) k <= k + 3'd1;
          end

        S_STEP_UP:
          if (at_set) cph <= C_WAIT;

        S_NEXT: begin
          cph <= C_SET;
          k   <= '0;
        end

        default: ;
      endcase

      if (up_start) begin
        up_pos <= held_b[13];
        up_ok  <= !held_a[13] && !over;
        over   <= 1'b0;
      end
      if (step_begin) begin
        cph  <= C_SET;
        k    <= '0;
        over <= 1'b0;
      end
      if (!en && state != S_IDLE) gate <= 1'b0;
    end
endmodule
