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
  count_t      cph;
  logic [12:0] timer;
  logic [2:0]  bit_n, step_k;
  logic [3:0]  fbit;
  logic [4:0]  b_acc;
  logic [8:0]  f_acc, f_best;
  logic [15:0] c_lo, ca, cb, cc, cd, ce, cf;
  logic        below, fine_end, active, gclk;

  // the count against its own length: not above means the DCO is not fast
  assign below    = count <= 16'(state == S_FINE ? FINE_CYCLES : BAND_CYCLES);
  assign f_best   = below ? s_fine : f_acc;
  assign fine_end = state == S_FINE && cph == C_DONE && fbit == 4'd0;
  assign failed   = fine_end && (s_band == 5'd0 || s_band == 5'd31)
                    && (f_best == 9'd511 || f_best == 9'd0);
  assign found    = fine_end && !failed;
  assign band_we  = fine_end;
  assign value    = clamp_i(IW'({1'b0, f_best}) + IW'(1) <<< FRAC);

  // step sizes: up, band + 1 meets (b, 447) at 191 + 128 (ca - cb) / (cc - cb); down, band - 1
  // meets (b, 64) at 192 + 128 (cd - cf) / (ce - cf)
  assign stepup_we = state == S_STEP_UP && cph != C_SET && div_ready && run_band != 5'd31
                     && cc > cb && div_q < ((ca > cb) ? 16'd256 : 16'd768);
  assign stepdn_we = state == S_STEP_DN && div_ready && run_band != 5'd0 && ce > cf
                     && div_q < ((cd > cf) ? 16'd896 : 16'd128);
  assign step_new  = (state == S_STEP_UP)
                     ? ((ca > cb) ? 10'd256 - div_q[9:0] : 10'd256 + div_q[9:0])
                     : ((cd > cf) ? 10'd128 + div_q[9:0] : 10'd128 - div_q[9:0]);

  always_comb begin
    go        = 1'b0;
    next      = state;
    div_start = 1'b0;
    div_num   = {9'd0, (ca > cb) ? ca - cb : cb - ca, 7'd0};
    div_den   = {8'd0, (cc > cb) ? cc - cb : cb - cc};
    case (state)
      S_BIAS:
        if (timer == 13'(BIAS_CYCLES - 1)) begin go = 1'b1; next = S_BAND; end
      S_BAND:
        if (cph == C_DONE && bit_n == 3'd0) begin go = 1'b1; next = S_BAND_PICK; end
      S_BAND_PICK:
        if (cph == C_DONE && !(step_k == 3'd0 && b_acc != 5'd31 && below)) begin
          go   = 1'b1;
          next = S_FINE;
        end
      S_FINE:
        if (fine_end) begin go = 1'b1; next = state_t'(failed ? S_NEXT : S_LOCK); end
      S_STEP:
        if (cph == C_SET && step_k == 3'd3 && run_band == 5'd0
            || cph == C_DONE && (step_k == 3'd5 || step_k == 3'd2 && run_band == 5'd0)) begin
          go   = 1'b1;
          next = S_STEP_UP;
        end
      S_STEP_UP:
        if (cph == C_SET) div_start = 1'b1;
        else if (div_ready) begin
          div_num   = {9'd0, (cd > cf) ? cd - cf : cf - cd, 7'd0};
          div_den   = {8'd0, (ce > cf) ? ce - cf : cf - ce};
          div_start = 1'b1;
          go        = 1'b1;
          next      = S_STEP_DN;
        end
      S_STEP_DN:
        if (div_ready) begin go = 1'b1; next = S_NEXT; end
      default: ;
    endcase
  end

  // clocked through the start-up's counted states only, and to close the gate on a disable
  always_comb
    active = state == S_IDLE || state == S_BIAS || state == S_BAND || state == S_BAND_PICK
             || state == S_FINE || state == S_STEP || state == S_STEP_UP || state == S_STEP_DN
             || state == S_NEXT || step_begin || !en;

  clock_gate u_gate (.clk(clk), .en(active || !rst_n), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      cph    <= C_SET;
      timer  <= '0;
      gate   <= 1'b0;
      bit_n  <= '0;
      fbit   <= '0;
      s_band <= '0;
      s_fine <= '0;
      b_acc  <= '0;
      f_acc  <= '0;
      c_lo   <= '0;
      ca     <= '0;
      cb     <= '0;
      cc     <= '0;
      cd     <= '0;
      ce     <= '0;
      cf     <= '0;
      step_k <= '0;
    end else begin
      // count phases
      if (state == S_BAND || state == S_BAND_PICK || state == S_FINE || state == S_STEP) begin
        case (cph)
          C_WAIT: if (x_idle) begin
            cph   <= C_SETTLE;
            timer <= '0;
          end
          C_SETTLE: begin
            timer <= timer + 13'd1;
            if (timer == 13'(COUNT_SETTLE - 1)) begin
              cph   <= C_GATE;
              timer <= '0;
              gate  <= 1'b1;
            end
          end
          C_GATE: begin
            timer <= timer + 13'd1;
            if (state == S_FINE ? timer == 13'(FINE_CYCLES - 1)
                : state == S_STEP ? timer == 13'(STEP_CYCLES - 1)
                : timer == 13'(BAND_CYCLES - 1)) begin
              cph   <= C_DRAIN;
              timer <= '0;
              gate  <= 1'b0;
            end
          end
          C_DRAIN: begin
            timer <= timer + 13'd1;
            if (timer == 13'(COUNT_DRAIN - 1)) cph <= C_DONE;
          end
          default: ;
        endcase
      end

      case (state)
        S_IDLE: timer <= '0;

        S_BIAS: begin
          s_band <= 5'd0;
          s_fine <= 9'd256;
          timer  <= timer + 13'd1;
          if (timer == 13'(BIAS_CYCLES - 1)) begin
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
            if (below) b_acc <= s_band;
            cph <= C_SET;
            if (bit_n == 3'd0) step_k <= 3'd0;
            else bit_n <= bit_n - 3'd1;
          end

        // the nearer of the band found and the one above it
        S_BAND_PICK:
          if (cph == C_SET) begin
            s_band <= (step_k == 3'd0) ? b_acc : b_acc + 5'd1;
            cph    <= C_WAIT;
          end else if (cph == C_DONE) begin
            cph <= C_SET;
            if (step_k == 3'd0 && b_acc != 5'd31 && below) begin
              c_lo   <= count;
              step_k <= 3'd1;
            end else begin
              if (step_k == 3'd1 && (count < 16'(BAND_CYCLES)
                  || count - 16'(BAND_CYCLES) < 16'(BAND_CYCLES) - c_lo))
                s_band <= b_acc + 5'd1;
              else
                s_band <= b_acc;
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
            if (below) f_acc <= s_fine;
            if (fbit != 4'd0) fbit <= fbit - 4'd1;
          end

        // band steps where they are taken: counts at (b, 447), (b + 1, 191), (b + 1, 319), and
        // at (b, 64), (b - 1, 320), (b - 1, 192)
        S_STEP:
          if (cph == C_SET) begin
            if (step_k == 3'd0 && run_band == 5'd31) step_k <= 3'd3;
            else if (!(step_k == 3'd3 && run_band == 5'd0)) begin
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
            if (!(step_k == 3'd5 || step_k == 3'd2 && run_band == 5'd0)) step_k <= step_k + 3'd1;
          end

        S_STEP_UP:
          if (cph == C_SET) cph <= C_WAIT;

        S_NEXT: begin
          cph <= C_SET;
          if (lv != 3'd7) begin
            b_acc <= '0;
            bit_n <= 3'd4;
          end
        end

        default: ;
      endcase

      if (step_begin) begin
        cph    <= C_SET;
        step_k <= 3'd0;
      end
      if (!en && state != S_IDLE) gate <= 1'b0;
    end
endmodule
