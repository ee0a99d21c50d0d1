`timescale 1ns / 1ps
// loop_filter against the reference model on random codes, requests and states. The eoc side's
// decode searches the filtered thermometer where the reference counts its ones, so the model is
// given the word itself wherever its count equals the search, and otherwise the clean code the
// search found with bit 31 kept (the first saturated code reads it).
module tb_filter_equiv #(
  parameter int CYCLES = 2_000_000
);
  import coqtile_pkg::*;


  logic                 eoc = 1'b0, rst_n = 1'b0;
  logic [31:0]          q, q_ref;
  logic                 lead;
  logic                 apply;
  logic [1:0]           x_op, x_mode;
  logic [2:0]           x_p;
  logic [4:0]           x_band;
  logic [8:0]           x_fine;
  logic signed [IW-1:0] x_value;
  logic [7:0]           x_shifts;
  logic                 x_wide, x_fstep_arm, x_entry, x_dither, x_rearm, x_track_clear;

  logic [2:0]           p [2];
  logic [4:0]           band [2];
  logic [8:0]           fine [2];
  logic signed [EW-1:0] integ [2];
  logic signed [23:0]   sum_e [2], sum_u [2];
  logic                 track_done [2];

  loop_filter dut (
    .eoc, .rst_n, .q, .lead, .apply, .x_op, .x_mode, .x_p, .x_band, .x_fine, .x_value,
    .x_shifts, .x_wide, .x_fstep_arm, .x_entry, .x_dither, .x_rearm, .x_track_clear,
    .p(p[0]), .band(band[0]), .fine(fine[0]), .integ(integ[0]), .sum_e(sum_e[0]),
    .sum_u(sum_u[0]), .track_done(track_done[0])
  );

  loop_filter_ref ref_model (
    .eoc, .rst_n, .q(q_ref), .lead, .apply, .x_op, .x_mode, .x_p, .x_band, .x_fine, .x_value,
    .x_shifts, .x_wide, .x_fstep_arm, .x_entry, .x_dither, .x_rearm, .x_track_clear,
    .p(p[1]), .band(band[1]), .fine(fine[1]), .integ(integ[1]), .sum_e(sum_e[1]),
    .sum_u(sum_u[1]), .track_done(track_done[1])
  );

  logic [5:0] count;

  tdc_decode_ref u_count (.q(q), .lead(1'b0), .sat(), .e2(), .code(count));

  // the clean code of what the search reads, with bit 31 as given
  function automatic logic [31:0] clean(input logic [5:0] c, input logic top);
    if (c == 6'd32)     clean = '1;
    else if (c == 6'd0) clean = {top, 31'd0};
    else                clean = (32'd1 << c) - 32'd1;
  endfunction

  // codes: mostly a thermometer near the middle, some with bubbles, some random words
  function automatic logic [31:0] code_word(input int unsigned r, input int span);
    int          c;
    logic [31:0] w;
    c = 16 + int'($urandom_range(2 * span)) - span;
    if (c < 0)  c = 0;
    if (c > 32) c = 32;
    w = c == 32 ? '1 : (32'd1 << c) - 32'd1;
    case (r % 8)
      0: w = $urandom;
      1, 2: w ^= $urandom & $urandom & $urandom;
      3: w ^= 32'd3 << $urandom_range(30);
      default: ;
    endcase
    return w;
  endfunction

  int unsigned errors = 0, differ = 0, run_cycles = 0, steps = 0;
  int          span = 4;
  logic [7:0]  shifts;

  function automatic logic [3:0] shift_draw();
    int unsigned r;
    r = $urandom_range(15);
    return r < 12 ? 4'($urandom_range(9)) : r < 14 ? SH_OFF : 4'($urandom_range(15));
  endfunction

  initial begin
    {apply, x_op, x_mode, x_p, x_band, x_fine, x_value, x_shifts} = '0;
    {x_wide, x_fstep_arm, x_entry, x_dither, x_rearm, x_track_clear} = '0;
    q = '0;
    lead = 1'b0;
    #3 rst_n = 1'b1;
    for (int n = 0; n < CYCLES; n++) begin
      #5;
      if (n % 4096 == 0) span = int'($urandom_range(16));
      q    = code_word($urandom, span);
      lead = $urandom;
      // requests: mostly the loop running, now and then a load, a band step or a mode change
      apply = $urandom_range(15) == 0;
      if (apply) begin
        x_op          = $urandom_range(7) == 0 ? OP_LOAD : $urandom_range(7) == 0 ? OP_STEP
                        : $urandom_range(3) == 0 ? 2'($urandom) : OP_CTL;
        x_mode        = $urandom_range(7) == 0 ? 2'($urandom) : M_RUN;
        x_p           = $urandom;
        x_band        = $urandom;
        x_fine        = $urandom;
        x_value       = $urandom_range(3) == 0 ? IW'($signed($urandom))
                        : IW'($urandom_range(600)) <<< FRAC;
        x_value      += IW'($urandom_range(65535)) - ($urandom_range(1) ? IW'(0) : IW'(600) <<< FRAC);
        x_shifts      = {shift_draw(), shift_draw()};
        x_wide        = $urandom;
        x_fstep_arm   = $urandom_range(3) != 0;
        x_entry       = $urandom;
        x_dither      = $urandom;
        x_rearm       = $urandom;
        x_track_clear = $urandom_range(31) == 0 ? !x_track_clear : x_track_clear;
      end
      #1;
      q_ref = count == dut.code ? q : clean(dut.code, q[31]);
      if (count != dut.code) differ++;
      if (dut.mode == M_RUN) run_cycles++;
      if (dut.fstep_now) steps++;
      #4 eoc = 1'b1;
      #1;
      if (p[0] !== p[1] || band[0] !== band[1] || fine[0] !== fine[1] || integ[0] !== integ[1]
          || sum_e[0] !== sum_e[1] || sum_u[0] !== sum_u[1] || track_done[0] !== track_done[1])
      begin
        errors++;
        if (errors <= 10)
          $display("mismatch at eoc %0d: p %0d/%0d band %0d/%0d fine %0d/%0d integ %0d/%0d sum_e %0d/%0d sum_u %0d/%0d",
                   n, p[0], p[1], band[0], band[1], fine[0], fine[1], integ[0], integ[1],
                   sum_e[0], sum_e[1], sum_u[0], sum_u[1]);
      end
      #4 eoc = 1'b0;
    end
    $display("eoc %0d, running %0d, frequency steps %0d, codes the count reads otherwise %0d",
             CYCLES, run_cycles, steps, differ);
    $display("failures = %0d", errors);
    $finish;
  end
endmodule
