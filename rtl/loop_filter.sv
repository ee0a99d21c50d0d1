`timescale 1ns / 1ps
// The eoc side: the PI filter on the fb-synchronous TDC code, the codes p, band and fine, the
// frequency step at range entry and the tracking dither with its correlation sums.
//   fine[n] = clamp(I[n] + alpha e[n]),  I[n+1] = I[n] + beta e[n-1]
module loop_filter
  import coqtile_pkg::*;
(
  input  logic                 eoc,
  input  logic                 rst_n,
  input  logic [31:0]          q,
  input  logic                 lead,

  // requests, held still around apply
  input  logic                 apply,
  input  logic [1:0]           x_op,
  input  logic [1:0]           x_mode,
  input  logic [2:0]           x_p,
  input  logic [4:0]           x_band,
  input  logic [8:0]           x_fine,
  input  logic signed [IW-1:0] x_value,
  input  shift_t               x_shifts,
  input  logic                 x_allow,     // through two eoc flops, not the word
  input  logic                 x_fstep_arm,
  input  logic                 x_entry,
  input  logic                 x_dither,
  input  logic                 x_rearm,
  input  logic                 x_track_clear,

  output logic [2:0]           p,
  output logic [4:0]           band,
  output logic [8:0]           fine,
  output logic                 wide,
  output logic signed [EW-1:0] integ,
  output logic signed [23:0]   sum_e,
  output logic signed [23:0]   sum_u,
  output logic                 track_done
);
  localparam int SW = 27;
  localparam logic signed [SW-1:0] HALF = SW'(1) <<< (FRAC - 1);
  localparam logic signed [SW-1:0] ONE  = SW'(1) <<< FRAC;

  logic [1:0]           mode;
  shift_t               shifts;
  logic                 fstep_arm, fstep_done, dither_on, rearm_seen, clear_seen;
  logic                 lead_meta, lead_sync, sat_prev, lead_eff;
  logic                 sat;
  logic signed [6:0]    e2, e2_prev;
  logic [5:0]           code;
  logic [1:0]           sat_hist;

  // the PFD's sign matters only while saturated, when fb may sit at any phase
  always_ff @(posedge eoc or negedge rst_n)
    if (!rst_n) begin
      lead_meta <= 1'b0;
      lead_sync <= 1'b0;
      sat_prev  <= 1'b1;
    end else begin
      lead_meta <= lead;
      lead_sync <= lead_meta;
      sat_prev  <= sat;
    end

  // the first saturated code after one in range left the range on the side its thermometer
  // shows, which the synchronised sign learns two eoc later
  assign lead_eff = sat_prev ? lead_sync : q[31];

  tdc_decode #(.SEARCH(1'b1)) u_dec (.q(q), .lead(lead_eff), .sat(sat), .e2(e2), .code(code));

  function automatic logic [8:0] round_fine(input logic signed [SW-1:0] x);
    logic signed [SW-1:0] r;
    r = (x + HALF) >>> FRAC;
    if (r < 0)              round_fine = 9'd0;
    else if (r > SW'(511))  round_fine = 9'd511;
    else                    round_fine = r[8:0];
  endfunction

  // Frequency step at range entry, on the second code in range after a saturated one. The
  // integrator becomes the fine the DCO ran on between the two codes, fine_pp of two edges back,
  // plus their slope divided by G = 0.164 / alpha (6 alpha), and P acts on top: fine = base +
  // 8 Pn(e), base = fine_pp - 6 Pn(e_prev). The integrator takes fine's unclamped sum, and the
  // next edge takes 2 Pn(e) and the half back out.
  logic                 fstep_now, fstep_ok, wide_prev, rail_prev, rail;
  logic                 fstep_fix /* verilator public_flat_rd */;
  logic signed [SW-1:0] r_run, r_prev, r_step, r_fix, r_entry, sum, base_next;
  logic [8:0]           fine_next;
  logic [8:0]           u_hist [DITHER_LAG];   // fine of the edges before, newest first
  logic signed [EW-1:0] integ_run, integ_step;
  logic                 dsq, sat_fast;
  logic [5:0]           tap;
  logic [2:0][3:0]      amount, amount_step;

  // the step's places, two up, settle from registers long before the code
  always_comb
    for (int k = 0; k < 3; k++) amount_step[k] = amount[k] + 4'd2;
  logic [2:0]           neg, off;

  function automatic logic maj(input logic a, input logic b, input logic c);
    return (a & b) | (a & c) | (b & c);
  endfunction

  // the decode's saturation read from its five search taps and the top one, so the step's
  // select does not wait for the search
  assign tap = {q[30] & q[31], maj(q[14], q[15], q[16]), maj(q[6], q[7], q[8]),
                maj(q[2], q[3], q[4]), maj(q[0], q[1], q[2]), q[0] | q[1]};
  assign sat_fast  = tap[5] || !(|tap[4:0]);
  // the base is good only if the edge before ran wide; no step on an edge that takes a word, so
  // that the word's fields stay off the code path
  assign fstep_ok  = fstep_arm && wide && wide_prev && !fstep_done && mode == M_RUN
                     && !sat_hist[0] && sat_hist[1] && !apply;
  assign fstep_now = fstep_ok && !sat_fast;

  filter_sum #(.SW(SW)) u_sum (
    .e2(e2), .fstep_now(fstep_now), .amount(amount), .amount_step(amount_step), .neg(neg), .off(off), .r_run(r_run),
    .r_entry(r_entry), .fix(fstep_fix), .r_fix(r_fix), .sum(sum), .base_next(base_next), .fine_next(fine_next), .rail(rail)
  );

  filter_integ #(.SW(SW)) u_integ (
    .integ(integ), .r_prev(r_prev), .r_step(r_step), .wide(wide_prev), .fix(fstep_fix),
    .fine_pp(u_hist[0]), .integ_next(integ_run), .r_fix(r_fix), .r_entry(r_entry)
  );

  assign integ_step = sum[SW-1] ? '0 : |sum[SW-2:FRAC+9] ? EW'(I_LIMIT) : EW'(sum);

  // the shift amounts, signs and drops for the next edge's sum, from the word in force then
  shift_t shifts_d;
  logic   wide_d, restart;

  assign shifts_d = apply ? x_shifts : shifts;


  // A load's band and integrator follow its p by P_LEAD = 1 eoc, read from the word, which the
  // handshake holds until two refb edges after its apply.
  logic                 load_next;
  logic signed [EW-1:0] load_value, step_value;
  logic signed [SW-1:0] step_sum;

  // a band step adds whole codes to the integrator
  always_comb begin
    step_sum   = SW'(integ) + (SW'(x_value >>> FRAC) <<< FRAC);
    step_value = step_sum < 0 ? '0 : step_sum > SW'(I_LIMIT) ? EW'(I_LIMIT) : EW'(step_sum);
    load_value = EW'(clamp_i(x_value));
  end

  // the integrator this edge leaves, and R for the next, in every case but the step
  logic signed [EW-1:0] integ_d;
  logic                 word_now, run_now, dither_d, dsq_d;

  // a load, a band step or open codes take this edge from the running filter
  assign word_now = apply && (x_op != OP_CTL || x_mode == M_OPEN);
  assign run_now  = mode == M_RUN && !(apply && x_mode != M_RUN) && !word_now && !load_next;
  assign dither_d = apply ? x_dither : dither_on;
  // gear: any word but a plain control word, a rearm or a stopped loop starts it wide
  assign restart = apply && (x_op != OP_CTL || x_mode != M_RUN || x_rearm != rearm_seen)
                   || load_next || mode != M_RUN;

  gear u_gear (.eoc(eoc), .rst_n(rst_n), .run(run_now), .restart(restart),
               .allow(x_allow), .sat(sat), .e2(e2), .wide(wide), .wide_next(wide_d));
  assign dsq_d    = !dsq;

  always_comb
    if (apply && x_op == OP_STEP) integ_d = step_value;
    else if (!word_now && load_next) integ_d = load_value;
    else if (run_now)             integ_d = integ_run;
    else                          integ_d = integ;

  // fine but the running filter's; both roundings ahead of x_op's select, off the word's path
  logic [8:0] fine_other, fine_step, fine_load;
  assign fine_step = round_fine(SW'(step_value));
  assign fine_load = round_fine(SW'(load_value));

  always_comb
    if (apply && x_op == OP_STEP)                            fine_other = fine_step;
    else if (!word_now && load_next)                         fine_other = fine_load;
    else if (apply && x_mode == M_OPEN && x_op == OP_CTL)    fine_other = x_fine;
    else                                                     fine_other = fine;

  // tracking: the code's first difference against the dither applied DITHER_LAG eoc before it
  logic [DITHER_LAG:0]  d_hist, on_hist;
  logic signed [6:0]    e2_rr;
  logic                 sat_rr, run_r;
  logic [14:0]          track_n;
  logic signed [7:0]    de2;

  // e2_prev and sat_prev hold the code of the eoc before
  assign de2 = 8'(e2_prev) - 8'(e2_rr);

  always_ff @(posedge eoc or negedge rst_n)
    if (!rst_n) begin
      mode        <= M_HOLD;
      shifts      <= PRE_SHIFT;
      wide_prev   <= 1'b1;
      fstep_arm   <= 1'b0;
      fstep_done  <= 1'b0;
      dither_on   <= 1'b0;
      rearm_seen  <= 1'b0;
      clear_seen  <= 1'b0;
      p           <= '0;
      band        <= '0;
      fine        <= '0;
      integ       <= '0;
      r_run       <= HALF;
      r_step      <= HALF;
      r_prev      <= HALF;
      rail_prev   <= 1'b0;
      sat_hist    <= '0;
      e2_prev     <= '0;
      fstep_fix   <= 1'b0;
      amount      <= '0;
      neg         <= '0;
      off         <= '1;
      load_next   <= 1'b0;
      dsq         <= 1'b0;
      d_hist      <= '0;
      on_hist     <= '0;
      for (int i = 0; i < DITHER_LAG; i++) u_hist[i] <= '0;
      e2_rr       <= '0;
      sat_rr      <= 1'b1;
      run_r       <= 1'b0;
      track_n     <= '0;
      sum_e       <= '0;
      sum_u       <= '0;
      track_done  <= 1'b0;
    end else begin
      fstep_fix <= 1'b0;
      load_next <= 1'b0;
      e2_prev   <= e2;
      dsq       <= dsq_d;
      wide_prev <= wide;
      rail_prev <= rail;
      r_step    <= base_next;
      r_prev    <= r_run;

      // the next edge's shift selects: a shift above 9 drops its term
      for (int k = 0; k < 3; k++) begin
        amount[k]      <= 4'd9 - term_shift(shifts_d, k) + 4'(wide_d);
        off[k]    <= term_shift(shifts_d, k) > 4'd9;
        neg[k]    <= term_neg(shifts_d, k) && term_shift(shifts_d, k) <= 4'd9;
      end

      if (apply) begin
        mode      <= x_mode;
        shifts    <= x_shifts;
        fstep_arm <= x_fstep_arm;
        dither_on <= x_dither;
        if (x_rearm != rearm_seen) fstep_done <= 1'b0;
        rearm_seen <= x_rearm;
      end

      integ <= fstep_now ? integ_step : integ_d;
      r_run <= fstep_now ? sum : SW'(integ_d) + HALF + (!dither_d ? '0 : dsq_d ? ONE : -ONE);

      fine <= run_now ? fine_next : fine_other;

      // a control word leaves the running filter alone
      if (apply && x_op == OP_LOAD) begin
        p          <= x_p;
        load_next  <= 1'b1;
      end else if (apply && x_op == OP_STEP) begin
        band <= x_band;
      end else if (apply && x_mode == M_OPEN) begin
        p    <= x_p;
        band <= x_band;
      end else if (load_next) begin
        band     <= x_band;
        // a start's first two codes set the frequency as a range entry does
        sat_hist <= {1'b0, x_entry};
      end else if (run_now) begin
        // an edge that takes a word takes no step, and an entry waiting for its step keeps
        // waiting through it: the next pair is in range too, and its base is again the fine of
        // two edges back
        if (!(apply && !sat && !sat_hist[0] && sat_hist[1])) sat_hist <= {sat_hist[0], sat};
        if (fstep_now) begin
          fstep_done <= 1'b1;
          fstep_fix  <= 1'b1;
        end
      end

      // correlation sums, an eoc behind the code; paused through saturated codes
      d_hist  <= {d_hist[DITHER_LAG-1:0], dsq};
      on_hist <= {on_hist[DITHER_LAG-1:0], dither_on && run_now && !fstep_now};
      u_hist[0] <= fine;
      for (int i = 1; i < DITHER_LAG; i++) u_hist[i] <= u_hist[i-1];
      e2_rr  <= e2_prev;
      sat_rr <= sat_prev;
      run_r  <= run_now && !fstep_now;
      if (apply && x_track_clear != clear_seen || load_next) begin
        sum_e      <= '0;
        sum_u      <= '0;
        track_n    <= '0;
        track_done <= 1'b0;
      end else if (!track_done && &on_hist && run_r && !sat_prev && !sat_rr) begin
        sum_e   <= d_hist[DITHER_LAG] ? sum_e + 24'(de2) : sum_e - 24'(de2);
        sum_u   <= d_hist[DITHER_LAG] ? sum_u + 24'({1'b0, u_hist[DITHER_LAG-1]})
                                      : sum_u - 24'({1'b0, u_hist[DITHER_LAG-1]});
        track_n <= track_n + 15'd1;
        if (track_n == 15'(TRACK_CYCLES - 1)) track_done <= 1'b1;
      end
      if (apply) clear_seen <= x_track_clear;
    end
endmodule
