`timescale 1ns / 1ps
// trim arithmetic: ladder selection of the shifts, ladder steps, and the serial divider
module tb_trim;
  import coqtile_pkg::*;

  int failures = 0;

  function automatic real alpha_r(input logic [7:0] s);
    return ((s[3:0] == SH_OFF) ? 0.0 : 2.0 ** (-real'(s[3:0])))
           + ((s[7:4] == SH_OFF) ? 0.0 : 2.0 ** (-real'(s[7:4])));
  endfunction

  task automatic expect_pair(input real alpha, input logic [3:0] a1, input logic [3:0] a2);
    logic [7:0] s;
    s = shifts_for(16'($rtoi(alpha * 4096.0 + 0.5)));
    if (s != {a2, a1}) begin
      failures++;
      $display("# alpha %0.4f: shifts %0d %0d, expected %0d %0d", alpha, s[3:0], s[7:4], a1, a2);
    end
  endtask

  // divider
  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, done;
  logic [31:0] num;
  logic [23:0] den;
  logic [15:0] quotient;
  seq_divide u_div (.*);
  always #5 clk = !clk;

  task automatic divide(input logic [31:0] n, input logic [23:0] d, input logic [15:0] want);
    @(negedge clk);
    num   = n;
    den   = d;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (done);
    #1;
    if (quotient != want) begin
      failures++;
      $display("# %0d / %0d = %0d, expected %0d", n, d, quotient, want);
    end
  endtask

  initial begin
    // ladder values come back exactly
    expect_pair(0.375, 4'd2, 4'd3);
    expect_pair(0.15625, 4'd3, 4'd5);
    expect_pair(1.125, 4'd0, 4'd3);
    expect_pair(0.0625, 4'd4, SH_OFF);
    expect_pair(0.53125, 4'd1, 4'd5);
    // between rungs: the nearer in ratio
    expect_pair(0.15, 4'd3, 4'd5);      // 1.2: 1.25 is nearer than 1.125
    expect_pair(0.29, 4'd2, 4'd5);      // 1.16: 1.125
    expect_pair(0.33, 4'd2, 4'd4);      // 1.32: 1.25
    expect_pair(0.22, 4'd2, SH_OFF);    // 0.88 of 0.25 is nearer 0.25 than 0.1875
    expect_pair(1.6, 4'd0, 4'd1);       // above the top rung: 1.5

    // every alpha from 0.035 to 1.5 lands within the ladder's half step (a1 stops at A1_MAX,
    // 2^-5, below G's range of 0.1-1.1)
    for (int i = 0; i <= 300; i++) begin
      real a, got;
      a   = 0.035 * (1.5 / 0.035) ** (i / 300.0);
      got = alpha_r(shifts_for(16'($rtoi(a * 4096.0 + 0.5))));

      if (got / a > 1.16 || got / a < 0.86) begin
        failures++;
        $display("# alpha %0.4f -> %0.4f", a, got);
      end
    end

    // alpha_of in Q12 against the real sum, shifts up to 12
    for (int a1 = 0; a1 <= 12; a1++)
      for (int a2 = 0; a2 <= 15; a2++) begin
        real want;
        want = alpha_r({4'(a2), 4'(a1)}) * 4096.0;
        if (a2 != 13 && a2 != 14 && (alpha_of(SHIFT_W'({4'(a2), 4'(a1)})) - want > 1.0 || want - alpha_of(SHIFT_W'({4'(a2), 4'(a1)})) > 1.0)) begin
          failures++;
          $display("# alpha_of(%0d, %0d) = %0d, expected %0.1f", a1, a2, alpha_of(SHIFT_W'({4'(a2), 4'(a1)})), want);
        end
      end

    // a step up then down returns; up raises alpha, down lowers it (a1 below A1_MAX, where
    // the ladder still has a rung below)
    for (int a1 = 0; a1 < int'(A1_MAX); a1++)
      for (int d = 1; d <= 5; d++) begin
        logic [7:0] s, u, w;
        s = {(d == 5) ? SH_OFF : 4'(a1 + d), 4'(a1)};
        u = shift_step(s, 1'b1);
        w = shift_step(s, 1'b0);
        if (a1 > 0 && !(alpha_r(u) > alpha_r(s)) || !(alpha_r(w) < alpha_r(s))) begin
          failures++;
          $display("# step from %0d %0d: up %0d %0d, down %0d %0d", s[3:0], s[7:4], u[3:0],
                   u[7:4], w[3:0], w[7:4]);
        end
        if (a1 > 0 && shift_step(u, 1'b0) != s) begin
          failures++;
          $display("# step up and down from %0d %0d gave %0d %0d", s[3:0], s[7:4],
                   shift_step(u, 1'b0) & 8'h0f, shift_step(u, 1'b0) >> 4);
        end
      end

    #12 rst_n = 1'b1;
    // G from Tu = 20, Td = 30, D = 2: 5 (1/20 + 1/30) / 2 = 0.2083 -> 853
    divide(32'd20480 * 32'd50, 24'd2 * 24'd20 * 24'd30, 16'd853);
    // alpha for G = 0.2083: 0.15 / G = 0.72 -> 2949
    divide(32'd2516582, 24'd853, 16'd2950);
    divide(32'd1000, 24'd0, 16'hffff);
    divide(32'h7fff_ffff, 24'd1, 16'hffff);
    divide(32'd65535, 24'd1, 16'd65535);
    divide(32'd7, 24'd8, 16'd0);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
