// Reference model: rtl/loop_filter.sv as of commit 688e1ae, renamed loop_filter_ref, for tb_filter_equiv.sv
// The eoc side: the PI filter on the fb-synchronous TDC code, the codes p, band and fine, the
// frequency step at range entry and the tracking dither with its correlation sums.
//   fine[n] = clamp(I[n] + alpha e[n]),  I[n+1] = I[n] + beta e[n]
module loop_filter_ref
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
  input  logic [7:0]           x_shifts,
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
  localparam logic signed [IW-1:0] I_MAX = (IW'(512) <<< FRAC) - 1;
  localparam logic signed [IW-1:0] HALF  = IW'(1) <<< (FRAC - 1);

  logic [1:0]           mode;
  logic [3:0]           a1, a2;
  logic                 wide, fstep_arm, fstep_done, dither_on, rearm_seen, clear_seen;
  logic                 lead_meta, lead_sync, sat_prev, lead_eff;
  logic                 sat;
  logic signed [6:0]    e2, e2_prev;
  logic [5:0]           code;
  logic [1:0]           sat_hist;
  logic [8:0]           fine_prev;
  logic signed [6:0]    e2_r;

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

  tdc_decode_ref u_dec (.q(q), .lead(lead_eff), .sat(sat), .e2(e2), .code(code));

  function automatic logic signed [IW-1:0] clamp_i(input logic signed [IW-1:0] x);
    if (x < 0)          clamp_i = '0;
    else if (x > I_MAX) clamp_i = I_MAX;
    else                clamp_i = x;
  endfunction

  function automatic logic [8:0] round_fine(input logic signed [IW-1:0] x);
    logic signed [IW-1:0] r;
    r = (x + HALF) >>> FRAC;
    if (r < 0)              round_fine = 9'd0;
    else if (r > IW'(511))  round_fine = 9'd511;
    else                    round_fine = r[8:0];
  endfunction

  function automatic logic signed [IW-1:0] term(input logic signed [IW-1:0] x,
                                                input logic [3:0] a, input logic [4:0] sh);
    // if/else: a ?: with '0 would make the shift logical
    if (a == SH_OFF) term = '0;
    else             term = x >>> sh;
  endfunction

  // frequency step at range entry, on the second code in range after a saturated one: the
  // integrator becomes the fine the DCO ran on between the two codes plus their slope divided by
  // G = 0.164 / alpha (6 alpha), and P acts on top, so fine = base + 8 Pn(e) with
  // base = fine_prev - 6 Pn(e_prev) from registers (Pn the narrow alpha times e). The next eoc
  // takes the 2 Pn(e) of P back out of the integrator.
  logic                 fstep_now, fstep_fix;
  logic signed [IW-1:0] base, fix;

  function automatic logic signed [IW-1:0] narrow(input logic signed [6:0] x, input int up,
                                                  input logic [3:0] b1, input logic [3:0] b2);
    logic signed [IW-1:0] x_fx;
    x_fx   = (IW'(x) <<< FRAC) <<< up;
    narrow = term(x_fx, b1, {1'b0, b1} + 5'd1) + term(x_fx, b2, {1'b0, b2} + 5'd1);
  endfunction

  always_comb begin
    base = ($signed(IW'({1'b0, fine_prev})) <<< FRAC) - narrow(e2_prev, 2, a1, a2)
           - narrow(e2_prev, 1, a1, a2);
    fix  = narrow(e2_r, 1, a1, a2);
  end

  // proportional and integral terms on 2e: narrow P a + 1, wide P a, narrow I a + 7, wide I a + 4
  logic signed [IW-1:0] e_fx, p_fx, b_fx, i_now, i_next, fine_sum, dith_fx;
  logic [4:0]           sp1, sp2, si1, si2;
  logic                 dsq;

  assign fstep_now = fstep_arm && wide && !fstep_done && mode == M_RUN && !sat && !sat_hist[0]
                     && sat_hist[1];

  always_comb begin
    e_fx = fstep_now ? (IW'(e2) <<< (FRAC + 3)) : (IW'(e2) <<< FRAC);
    sp1  = wide && !fstep_now ? {1'b0, a1} : {1'b0, a1} + 5'd1;
    sp2  = wide && !fstep_now ? {1'b0, a2} : {1'b0, a2} + 5'd1;
    si1  = wide ? {1'b0, a1} + 5'd4 : {1'b0, a1} + 5'd7;
    si2  = wide ? {1'b0, a2} + 5'd4 : {1'b0, a2} + 5'd7;
    p_fx = term(e_fx, a1, sp1) + term(e_fx, a2, sp2);
    b_fx = term(IW'(e2) <<< FRAC, a1, si1) + term(IW'(e2) <<< FRAC, a2, si2);
    i_now    = fstep_now ? base : fstep_fix ? IW'(integ) - fix : IW'(integ);
    i_next   = fstep_now ? clamp_i(base + p_fx) : clamp_i(i_now + b_fx);
    dith_fx  = !dither_on ? '0 : dsq ? (IW'(1) <<< FRAC) : -(IW'(1) <<< FRAC);
    fine_sum = i_now + p_fx + dith_fx;
  end

  // a load's band and integrator follow its p by P_LEAD = 1 eoc
  logic                 load_next, load_entry;
  logic [4:0]           load_band;
  logic signed [IW-1:0] load_value, step_value;

  assign step_value = clamp_i(i_now + x_value);

  // tracking: the code's first difference against the dither applied DITHER_LAG eoc before it
  logic [DITHER_LAG:0]  d_hist, on_hist;
  logic [8:0]           u_hist [DITHER_LAG];
  logic signed [6:0]    e2_rr;
  logic                 sat_r, sat_rr, run_r;
  logic [14:0]          track_n;
  logic signed [7:0]    de2;

  assign de2 = 8'(e2_r) - 8'(e2_rr);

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
      e2_r        <= '0;
      e2_rr       <= '0;
      sat_r       <= 1'b1;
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
        {a2, a1}  <= x_shifts;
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
        integ <= EW'(step_value);
        fine  <= round_fine(step_value);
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
        fine     <= round_fine(fine_sum);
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
      e2_r   <= e2;
      e2_rr  <= e2_r;
      sat_r  <= sat;
      sat_rr <= sat_r;
      run_r  <= mode == M_RUN && !load_next && !fstep_now && !(apply && x_op != OP_CTL);
      if (apply && x_track_clear != clear_seen || load_next) begin
        sum_e      <= '0;
        sum_u      <= '0;
        track_n    <= '0;
        track_done <= 1'b0;
      end else if (!track_done && &on_hist && run_r && !sat_r && !sat_rr) begin
        sum_e   <= d_hist[DITHER_LAG] ? sum_e + 24'(de2) : sum_e - 24'(de2);
        sum_u   <= d_hist[DITHER_LAG] ? sum_u + 24'({1'b0, u_hist[DITHER_LAG-1]})
                                      : sum_u - 24'({1'b0, u_hist[DITHER_LAG-1]});
        track_n <= track_n + 15'd1;
        if (track_n == 15'(TRACK_CYCLES - 1)) track_done <= 1'b1;
      end
      if (apply) clear_seen <= x_track_clear;
    end
endmodule
