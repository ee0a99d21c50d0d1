`timescale 1ns / 1ps
module gain_trim
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  state_t      state,
  input  logic        restart,      // a start-up lock begins from the counted fine
  input  logic        lock,
  input  logic        fresh,
  input  logic        loading,      // ld_restart or ld_clear
  input  logic signed [IW-1:0] integ,
  input  logic        sat,
  input  logic [5:0]  code,
  input  logic        x_moving,     // codes or a load still on their way to the DCO
  input  logic        div_ready,
  input  logic [15:0] div_q,
  input  shift_t      pair,         // the ladder's pair for div_q
  output logic        div_start,
  output logic [31:0] div_num,
  output logic [23:0] div_den,

  output logic        entry,        // S_LOCK to S_TRIM
  output logic        go,
  output state_t      next,
  output logic        failed,
  output logic        retry,        // relock from value, with twice the step
  output logic signed [IW-1:0] value,
  output logic [8:0]  trim_fine,
  output logic        gain_we,
  output logic        cal_we,
  output shift_t      shift_new,
  output logic [15:0] fine_new,
  output logic        step_begin
);
  logic [3:0]  trim_d;
  logic        trim_dir, trim_started, reached, give_up;
  logic [5:0]  trim_c;
  // widths from the limits: a run's count stops at TRIM_MAX, so a way's sum over TRIM_PAIRS runs
  // and the product of the two sums fit TW, SW and 2 SW bits
  localparam int TW = $clog2(TRIM_MAX + 2);
  localparam int SW = $clog2(TRIM_PAIRS * (TRIM_MAX + 1) + 1);

  logic [TW-1:0] trim_t;
  logic [8:0]  trim_f;
  logic signed [EW-1:0] i_locked;
  // TRIM_PAIRS pairs of runs: the times summed each way, and their product kept by adding the
  // other way's sum at every counted cycle
  logic [1:0]  pairs;
  logic [SW-1:0]   sum_up, sum_dn, other;
  logic [TW-1:0]   run_t;
  logic [2*SW-1:0] prod, prod_end;
  logic [SW:0]     sum_t;
  logic [2*SW+2:0] den;
  logic        gclk, entry_clk, active, more;
  logic        pick;
  logic signed [10:0] moved_fine;

  assign moved_fine = 11'(trim_f) + (trim_dir ? -11'(trim_d) : 11'(trim_d));
  assign trim_fine  = moved_fine < 0 ? 9'd0 : moved_fine > 11'sd511 ? 9'd511 : 9'(moved_fine);
  assign value     = IW'(i_locked);
  assign fine_new  = 16'(clamp_i(value) >>> (FRAC - 7));

  assign entry   = state == S_LOCK && lock && !loading && fresh;
  assign reached = trim_started && !sat && (trim_dir ? code >= trim_c + 6'(TRIM_CODES)
                                                     : code + 6'(TRIM_CODES) <= trim_c);
  // the turn reaches the DCO a few cycles late, so the code may saturate between the runs;
  // inside a run it may not
  assign give_up = state == S_TRIM && (sat && trim_started || trim_t == TW'(TRIM_MAX));
  assign failed  = give_up && trim_d == 4'(TRIM_D_MAX);
  assign retry   = give_up && trim_d != 4'(TRIM_D_MAX);

  // the DCO's flicker moves the phase by codes over a run, so the rates are read over four
  // pairs: G = 5 (4/sum_up + 4/sum_dn) / D = 20 (sum_up + sum_dn) / (D sum_up sum_dn), Q12,
  // with D a power of two
  assign more     = pairs != 2'(TRIM_PAIRS - 1);
  assign run_t    = trim_t + 1'b1;
  assign other    = trim_dir ? sum_up : sum_dn;
  assign prod_end = prod + (2*SW)'(other);
  assign sum_t    = (SW+1)'(sum_up) + (SW+1)'(sum_dn) + (SW+1)'(run_t);
  always_comb
    case (trim_d)
      4'd8:    den = {prod_end, 3'd0};
      4'd4:    den = {1'b0, prod_end, 2'd0};
      4'd2:    den = {2'd0, prod_end, 1'd0};
      default: den = {3'd0, prod_end};
    endcase

  always_comb begin
    go        = 1'b0;
    next      = state;
    div_start = 1'b0;
    div_num   = (32'(sum_t) << 16) + (32'(sum_t) << 14);
    div_den   = 24'(den);
    gain_we   = 1'b0;
    cal_we    = 1'b0;
    case (state)
      S_LOCK: if (entry) begin go = 1'b1; next = S_TRIM; end
      S_TRIM: begin
        if (reached && trim_dir && !more) begin
          div_start = 1'b1;
          go        = 1'b1;
          next      = S_TRIM_G;
        end
        if (give_up) begin
          go   = 1'b1;
          next = state_t'(failed ? S_NEXT : S_LOCK);
        end
      end
      S_TRIM_G:
        if (div_ready) begin
          gain_we   = 1'b1;
          div_num   = 32'd2516582;    // 0.15 in Q24
          div_den   = {8'd0, div_q};
          div_start = 1'b1;
          go        = 1'b1;
          next      = S_TRIM_ALPHA;
        end
      // the ladder's pair follows the quotient by a cycle
      S_TRIM_ALPHA:
        if (div_ready && pick) begin
          cal_we = 1'b1;
          go     = 1'b1;
          next   = S_STEP;
        end
      default: ;
    endcase
  end
  assign step_begin = cal_we;
  assign shift_new  = pair;

  // clocked while it locks and trims, and to reset its step for a new level
  always_comb active = state == S_LOCK || state == S_TRIM || state == S_TRIM_ALPHA || restart;

  clock_gate u_gate (.clk(clk), .en(active || !rst_n), .gclk(gclk));

  // the locked integrator, clocked only at the entry
  clock_gate u_entry_gate (.clk(clk), .en(entry || !rst_n), .gclk(entry_clk));

  always_ff @(posedge entry_clk or negedge rst_n)
    if (!rst_n) begin
      trim_f   <= '0;
      i_locked <= '0;
    end else begin
      i_locked <= EW'(integ);
      trim_f   <= 9'((integ + I_HALF) >>> FRAC);
    end

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      trim_d       <= 4'd1;
      trim_dir     <= 1'b0;
      trim_started <= 1'b0;
      trim_c       <= '0;
      trim_t       <= '0;
      pairs        <= '0;
      sum_up       <= '0;
      sum_dn       <= '0;
      prod         <= '0;
      pick         <= '0;
    end else begin
      if (restart) trim_d <= 4'd1;

      if (entry) begin
        trim_dir     <= 1'b0;
        trim_started <= 1'b0;
        trim_c       <= code;
        trim_t       <= '0;
        pairs        <= '0;
        sum_up       <= '0;
        sum_dn       <= '0;
        prod         <= '0;
        pick         <= '0;
      end

      if (state == S_TRIM_ALPHA && div_ready) pick <= 1'b1;

      // loop open, fine at its locked value +D, then -D, 10 codes timed each way
      if (state == S_TRIM) begin
        trim_t <= trim_t + 1'b1;
        if (trim_started) prod <= prod_end;
        // a run's first change counts only once its fine is on the DCO
        if (!trim_started && x_moving) begin
          trim_c <= code;
          trim_t <= '0;
        end else if (!trim_started) begin
          if (!sat && (trim_dir ? code > trim_c : code < trim_c)) begin
            trim_started <= 1'b1;
            trim_c       <= code;
            trim_t       <= '0;
          end
        end else if (reached) begin
          // the next run starts from where this one left the code
          if (trim_dir) begin
            sum_dn <= sum_dn + SW'(run_t);
            pairs  <= pairs + 2'd1;
          end else sum_up <= sum_up + SW'(run_t);
          trim_dir     <= !trim_dir;
          trim_started <= 1'b0;
          trim_c       <= code;
          trim_t       <= '0;
        end
        // too slow or out of range: relock and trim with twice the step
        if (retry) trim_d <= trim_d << 1;
      end
    end
endmodule
