`timescale 1ns / 1ps
// The eoc side: the PI filter on the fb-synchronous TDC code, the codes p, band and fine, the
// frequency step at range entry and the tracking dither with its correlation sums.
//   fine[n] = clamp(I[n] + alpha e[n]),  I[n+1] = I[n] + beta e[n]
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
  input  logic                 x_wide,
  input  logic                 x_fstep_arm,
  input  logic                 x_entry,
  input  logic                 x_dither,
  input  logic                 x_rearm,
  input  logic                 x_track_clear,

  output logic [2:0]           p,
  output logic [4:0]           band,
  output logic [8:0]           fine,
  output logic signed [EW-1:0] integ,
  output logic signed [23:0]   sum_e,
  output logic signed [23:0]   sum_u,
  output logic                 track_done
);
  logic [1:0]           mode;
  logic [3:0]           a1, a2;
  logic                 wide, fstep_arm, fstep_done, dither_on, rearm_seen, clear_seen;
  logic                 lead_meta, lead_sync, sat_prev, lead_eff;
  logic                 sat;
  logic signed [6:0]    e2, e2_prev;
  logic [5:0]           code;
  logic [1:0]           sat_hist;
  logic [8:0]           fine_prev;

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

  function automatic logic [8:0] round_fine(input logic signed [IW-1:0] x);
    logic signed [IW-1:0] r;
    r = (x + I_HALF) >>> FRAC;
    if (r < 0)              round_fine = 9'd0;
    else if (r > IW'(511))  round_fine = 9'd511;
    else                    round_fine = r[8:0];
  endfunction

  // frequency step at range entry, on the second code in range after a saturated one: the
  // integrator becomes the fine the DCO ran on between the two codes plus their slope divided by
  // G = 0.164 / alpha (6 alpha), and P acts on top, so fine = base + 8 Pn(e) with
  // base = fine_prev - 6 Pn(e_prev) from registers (Pn the narrow alpha times e). The next eoc
  // takes the 2 Pn(e) of P back out of the integrator.
  logic                 fstep_now, fstep_fix;
  logic signed [IW-1:0] i_base, i_run, i_next;
  logic [8:0]           fine_run;
  logic                 dsq, sat_fast;
  logic [5:0]           tap;

  function automatic logic maj(input logic a, input logic b, input logic c);
    return (a & b) | (a & c) | (b & c);
  endfunction

  // the decode's saturation read from its five search taps and the top one, so the step's
  // select does not wait for the search
  assign tap = {q[30] & q[31], maj(q[14], q[15], q[16]), maj(q[6], q[7], q[8]),
                maj(q[2], q[3], q[4]), maj(q[0], q[1], q[2]), q[0] | q[1]};
  assign sat_fast  = tap[5] || !(|tap[4:0]);
  assign fstep_now = fstep_arm && wide && !fstep_done && mode == M_RUN && !sat_fast
                     && !sat_hist[0] && sat_hist[1];

  filter_sum u_sum (
    .e2(e2), .fstep_now(fstep_now), .e2_prev(e2_prev), .fine_prev(fine_prev), .integ(integ),
    .fstep_fix(fstep_fix), .a1(a1), .a2(a2), .wide(wide), .dither_on(dither_on), .dsq(dsq),
    .i_base(i_base), .i_run(i_run), .i_next(i_next), .fine_run(fine_run)
  );

  // a load's band and integrator follow its p by P_LEAD = 1 eoc
  logic                 load_next, load_entry;
  logic [4:0]           load_band;
  logic signed [IW-1:0] load_value, step_base, step_run;
  logic signed [EW-1:0] step_value;
  logic [8:0]           step_fine;

  // a band step adds to the integrator the loop would read: both are formed before the code
  always_comb begin
    step_base  = clamp_i(i_base + x_value);
    step_run   = clamp_i(i_run + x_value);
    step_value = EW'(fstep_now ? step_base : step_run);
    step_fine  = fstep_now ? round_fine(step_base) : round_fine(step_run);
  end

  // tracking: the code's first difference against the dither applied DITHER_LAG eoc before it
  logic [DITHER_LAG:0]  d_hist, on_hist;
  logic [8:0]           u_hist [DITHER_LAG];
  logic signed [6:0]    e2_rr;
  logic                 sat_rr, run_r;
  logic [14:0]          track_n;
  logic signed [7:0]    de2;

  // e2_prev and sat_prev hold the code of the eoc before
  assign de2 = 8'(e2_prev) - 8'(e2_rr);

  always_ff @(posedge eoc or negedge rst_n)
    if (!rst_n) begin
      mode        <= M_HOLD;
      a1          <= PRE_A1;
      a2          <= PRE_A2;
      wide        <= 1'b1;
      fstep_arm   <= 1'b0;
      fstep_done  <= 1'b0;
      dither_on   <= 1'b0;
      rearm_seen  <= 1'b0;
      clear_seen  <= 1'b0;
      p           <= '0;
      band        <= '0;
      fine        <= '0;
      integ       <= '0;
      sat_hist    <= '0;
      e2_prev     <= '0;
      fstep_fix   <= 1'b0;
      fine_prev   <= '0;
      load_next   <= 1'b0;
      load_entry  <= 1'b0;
      load_band   <= '0;
      load_value  <= '0;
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
      fine_prev <= fine;
      dsq       <= !dsq;

      if (apply) begin
        mode      <= x_mode;
        {a2, a1}  <= x_shifts[7:0];
        wide      <= x_wide;
        fstep_arm <= x_fstep_arm;
        dither_on <= x_dither;
        if (x_rearm != rearm_seen) fstep_done <= 1'b0;
        rearm_seen <= x_rearm;
      end

      // a control word leaves the running filter alone
      if (apply && x_op == OP_LOAD) begin
        p          <= x_p;
        load_next  <= 1'b1;
        load_entry <= x_entry;
        load_band  <= x_band;
        load_value <= clamp_i(x_value);
      end else if (apply && x_op == OP_STEP) begin
        band  <= x_band;
        integ <= step_value;
        fine  <= step_fine;
      end else if (apply && x_mode == M_OPEN) begin
        p    <= x_p;
        band <= x_band;
        fine <= x_fine;
      end else if (load_next) begin
        band     <= load_band;
        integ    <= EW'(load_value);
        fine     <= round_fine(load_value);
        // a start's first two codes set the frequency as a range entry does
        sat_hist <= {1'b0, load_entry};
      end else if (mode == M_RUN && !(apply && x_mode != M_RUN)) begin
        integ    <= EW'(i_next);
        fine     <= fine_run;
        sat_hist <= {sat_hist[0], sat};
        if (fstep_now) begin
          fstep_done <= 1'b1;
          fstep_fix  <= 1'b1;
        end
      end

      // correlation sums, an eoc behind the code; paused through saturated codes
      d_hist  <= {d_hist[DITHER_LAG-1:0], dsq};
      on_hist <= {on_hist[DITHER_LAG-1:0], dither_on && mode == M_RUN && !load_next && !fstep_now
                                           && !(apply && x_op != OP_CTL)};
      u_hist[0] <= fine;
      for (int i = 1; i < DITHER_LAG; i++) u_hist[i] <= u_hist[i-1];
      e2_rr  <= e2_prev;
      sat_rr <= sat_prev;
      run_r  <= mode == M_RUN && !load_next && !fstep_now && !(apply && x_op != OP_CTL);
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
