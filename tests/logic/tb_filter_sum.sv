`timescale 1ns / 1ps
// the late sums and the integrator against plain arithmetic on random codes and shift words
module tb_filter_sum;
  import coqtile_pkg::*;
  localparam int SW = 27;
  logic signed [6:0] e2; logic fstep, wide; logic [2:0][3:0] amount, amount_step; logic [2:0] neg, off;
  logic signed [SW-1:0] r_run, r_step, sum, base_next, rentry; logic [8:0] fpp; logic [8:0] fine_next; logic rail;
  filter_sum #(.SW(SW)) dut (.e2(e2), .fstep_now(fstep), .amount(amount), .amount_step(amount_step), .neg(neg), .off(off), .r_run(r_run), .r_entry(r_step), .fix(1'b0), .r_fix('0), .sum(sum), .base_next(base_next), .fine_next(fine_next), .rail(rail));
  // the integrator on the edge after: R then, and the base that edge formed beside fine's sum;
  // the step's R from the fine of two edges back less one and a half times R - base
  logic fix; logic signed [EW-1:0] integ, inext; logic signed [SW-1:0] rfix; longint exp_r;
  filter_integ #(.SW(SW)) di (.integ(integ), .r_prev(r_run), .r_step(base_next), .wide(wide), .fix(fix), .fine_pp(fpp), .integ_next(inext), .r_fix(rfix), .r_entry(rentry));
  int fails = 0;
  initial begin
    for (int it = 0; it < 50000; it++) begin
      longint exp_s, exp_b, t, fi, exp_i, exp_e; int s[3]; bit ng[3], of[3];
      e2 = $urandom_range(0, 64) - 32; fstep = $urandom_range(0,1); wide = $urandom_range(0,1);
      r_run = $urandom_range(0, 33600000) - 65536; r_step = $urandom_range(0, 33600000) - 65536;
      exp_s = fstep ? r_step : r_run; exp_b = r_run;
      for (int k = 0; k < 3; k++) begin
        s[k] = $urandom_range(0, 12); ng[k] = (k > 0) ? $urandom_range(0,1) : 0; of[k] = s[k] > 9 || $urandom_range(0,5) == 0;
        amount[k] = 9 - s[k] + wide; amount_step[k] = 11 - s[k] + wide; off[k] = of[k]; neg[k] = ng[k] && !of[k];
        if (!of[k]) begin
          t = longint'(e2) <<< (15 - s[k] + wide + 2*fstep);
          exp_s += ng[k] ? -t : t;
          t = longint'(e2) <<< (15 - s[k] + wide);
          exp_b -= 2 * (ng[k] ? -t : t);
        end
      end
      // integrator: beta e2 from the term's shifts, or at the edge after a step the wide P and the half taken out
      fix = fstep && wide; integ = $urandom_range(0, 33554431); fpp = $urandom_range(0, 511);
      exp_i = integ;
      for (int k = 0; k < 3; k++)
        if (!of[k]) begin
          t = longint'(e2) <<< (fix ? 16 - s[k] : wide ? 12 - s[k] : 9 - s[k]);
          if (ng[k] ^ fix) exp_i -= t; else exp_i += t;
        end
      exp_r = exp_i;
      if (fix) exp_i -= 32768;
      if (exp_i < 0) exp_i = 0; if (exp_i > 512*65536-1) exp_i = 512*65536-1;
      #1;
      if (sum !== exp_s[SW-1:0]) begin fails++; if (fails < 10) $display("sum %0d exp %0d e2 %0d fstep %0d", sum, exp_s, e2, fstep); end
      if (!fstep && base_next !== exp_b[SW-1:0]) begin fails++; if (fails < 10) $display("base %0d exp %0d", base_next, exp_b); end
      if (fix && rfix !== exp_r[SW-1:0]) begin fails++; if (fails < 10) $display("r_fix %0d exp %0d", rfix, exp_r); end
      exp_e = (longint'(fpp) <<< 16) + 32768 + 3 * (longint'(base_next) - longint'(r_run)) / 2;
      if (rentry !== exp_e[SW-1:0]) begin fails++; if (fails < 10) $display("r_entry %0d exp %0d", rentry, exp_e); end
      if ((!fstep || wide) && inext !== exp_i[EW-1:0]) begin fails++; if (fails < 10) $display("integ %0d exp %0d", inext, exp_i); end
    end
    $display("# 50000 random codes, shift words and registers");
    $display("failures = %0d", fails);
    $finish;
  end
endmodule
