`timescale 1ns / 1ps
// trim arithmetic: the ladder's rungs, its steps, and the shared serial datapath
module tb_trim;
  import coqtile_pkg::*;

  int failures = 0;

  function automatic real alpha_r(input shift_t s);
    real a;
    a = 2.0 ** (-real'(s[3:0]));
    if (s[7:4] != SH_OFF) a = a + (s[8] ? -1.0 : 1.0) * 2.0 ** (-real'(s[7:4]));
    if (s[12:9] != 4'd0)  a = a + (s[13] ? -1.0 : 1.0) * 2.0 ** (-real'(s[12:9]));
    return a;
  endfunction

  task automatic expect_alpha(input real alpha, input real want);
    shift_t s;
    s = shifts_for(16'($rtoi(alpha * 4096.0 + 0.5)));
    if (alpha_r(s) != want) begin
      failures++;
      $display("# alpha %0.5f: rung %0.5f (word %h), expected %0.5f", alpha, alpha_r(s), s, want);
    end
  endtask

  // the shared datapath
  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, ready, mul_start = 1'b0;
  logic        mul_free, mul_busy, mul_done;
  logic [31:0] num;
  logic [23:0] den;
  logic [15:0] quotient;
  logic signed [17:0] mul_a;
  logic [12:0] mul_b;
  logic signed [15:0] product;
  logic        scale_start = 1'b0, scale_done;
  logic [15:0] scale_a, scaled;
  logic [12:0] scale_b;

  shared_divide u_div (
    .clk(clk), .rst_n(rst_n), .trim_start(start), .trim_num(num), .trim_den(den),
    .search_start(1'b0), .search_num('0), .search_den('0), .track_start(1'b0),
    .track_num('0), .track_den('0), .ready(ready), .quotient(quotient),
    .scale_start(scale_start), .scale_a(scale_a), .scale_b(scale_b), .scale_done(scale_done),
    .scaled(scaled),
    .mul_start(mul_start), .mul_a(mul_a), .mul_b(mul_b), .mul_free(mul_free),
    .mul_busy(mul_busy), .mul_done(mul_done), .product(product)
  );
  always #5 clk = !clk;

  task automatic divide(input logic [31:0] n, input logic [23:0] d, input logic [15:0] want);
    @(negedge clk);
    num   = n;
    den   = d;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (ready);
    #1;
    if (quotient != want) begin
      failures++;
      $display("# %0d / %0d = %0d, expected %0d", n, d, quotient, want);
    end
  endtask

  task automatic multiply(input logic signed [17:0] a, input logic [12:0] b);
    logic signed [31:0] want;
    want = (32'(a) * $signed({19'd0, b})) >>> 12;
    @(negedge clk);
    mul_a     = a;
    mul_b     = b;
    mul_start = 1'b1;
    @(negedge clk);
    mul_start = 1'b0;
    wait (mul_done);
    #1;
    if (product != 16'(want)) begin
      failures++;
      $display("# %0d x %0d / 4096 = %0d, expected %0d", a, b, product, 16'(want));
    end
  endtask

  // the tracking's scaling of alpha: r x alpha_of, as alpha_times gives it
  task automatic scale(input logic [15:0] r, input shift_t s);
    logic [15:0] want;
    want = alpha_times(s, r);
    if (32'(r) * 32'(alpha_of(s)) >= 32'd65536 * 32'd4096) want = 16'hffff;
    @(negedge clk);
    scale_a     = r;
    scale_b     = 13'(alpha_of(s));
    scale_start = 1'b1;
    @(negedge clk);
    scale_start = 1'b0;
    wait (scale_done);
    #1;
    if (scaled != want) begin
      failures++;
      $display("# %0d x alpha %0d / 4096 = %0d, expected %0d", r, alpha_of(s), scaled, want);
    end
  endtask

  initial begin
    real prev, step_max;
    int  seed = 7;

    // rungs come back exactly, other values go to the nearer rung
    expect_alpha(0.375, 0.375);
    expect_alpha(0.15625, 0.15625);
    expect_alpha(1.125, 1.125);
    expect_alpha(0.0625, 0.0625);
    expect_alpha(0.53125, 0.53125);
    expect_alpha(23.0 / 64.0, 23.0 / 64.0);        // 2^-2 + 2^-3 - 2^-6
    expect_alpha(27.0 / 128.0, 27.0 / 128.0);      // 2^-2 - 2^-5 - 2^-7
    expect_alpha(31.0 / 256.0, 31.0 / 256.0);      // 2^-3 - 2^-8
    expect_alpha(0.15, 0.1484375);                 // 1.2 of 2^-3: 1.1875
    expect_alpha(0.29, 0.296875);                  // 1.16 of 2^-2: 1.1875
    expect_alpha(0.33, 0.328125);                  // 1.32 of 2^-2: 1.3125
    expect_alpha(0.2475, 0.25);                    // 0.99 of 2^-2: the octave above
    expect_alpha(1.6, 1.625);                      // the top rung
    expect_alpha(3.0, 1.625);
    expect_alpha(0.02, 0.03125);                   // the bottom rung, A1_MAX

    // every alpha from 2^-5 to the top lands within half a step, and the rungs climb by at most
    // 1/16
    prev = 0.0;
    step_max = 0.0;
    for (int i = 128; i <= 6656; i++) begin
      real got;
      got = alpha_r(shifts_for(16'(i)));
      if (got / (i / 4096.0) > 1.0 + 1.0 / 30.0 || got / (i / 4096.0) < 1.0 - 1.0 / 30.0) begin
        failures++;
        $display("# alpha %0.5f -> %0.5f", i / 4096.0, got);
      end
      if (got < prev) begin
        failures++;
        $display("# rung %0.5f below %0.5f at alpha %0.5f", got, prev, i / 4096.0);
      end
      if (prev > 0.0 && got / prev - 1.0 > step_max) step_max = got / prev - 1.0;
      prev = got;
    end
    $display("# ladder: largest step %0.4f", step_max);
    if (step_max > 1.0 / 16.0) failures++;

    // alpha_of in Q12 against the real sum, three signed terms with shifts up to 12
    for (int n = 0; n < 2000; n++) begin
      shift_t s;
      real    want;
      s = shift_t'($urandom(seed));
      seed++;
      if (s[3:0] > 4'd12) s[3:0] = 4'd12;
      if (s[7:4] > 4'd12 && s[7:4] != SH_OFF) s[7:4] = 4'd12;
      if (s[12:9] > 4'd12) s[12:9] = 4'd12;
      want = alpha_r(s) * 4096.0;
      if (want < 0.0) want = 0.0;
      if (alpha_of(s) - want > 1.0 || want - alpha_of(s) > 1.0) begin
        failures++;
        $display("# alpha_of(%h) = %0d, expected %0.1f", s, alpha_of(s), want);
      end
    end

    // from every rung a step up raises alpha and a step down lowers it, except at the ends, and
    // the step back returns
    for (int a = 0; a <= int'(A1_MAX); a++)
      for (int j = 0; j < 16; j++) begin
        shift_t s, u, w;
        if (a == 0 && j > int'(J_TOP)) continue;
        s = rung(4'(a), 4'(j));
        u = shift_step(s, 1'b1);
        w = shift_step(s, 1'b0);
        if (!(a == 0 && j == int'(J_TOP)) && !(alpha_r(u) > alpha_r(s))
            || !(a == int'(A1_MAX) && j == 0) && !(alpha_r(w) < alpha_r(s))) begin
          failures++;
          $display("# step from %0.5f: up %0.5f, down %0.5f", alpha_r(s), alpha_r(u), alpha_r(w));
        end
        if (!(a == 0 && j == int'(J_TOP)) && shift_step(u, 1'b0) != s) begin
          failures++;
          $display("# step up and down from %0.5f gave %0.5f", alpha_r(s),
                   alpha_r(shift_step(u, 1'b0)));
        end
        if (shifts_for(alpha_of(s)) != s) begin
          failures++;
          $display("# rung %0.5f not its own nearest", alpha_r(s));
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
    divide(32'd65535 * 32'd1000 + 32'd999, 24'd1000, 16'd65535);
    divide(32'd65536 * 32'd1000, 24'd1000, 16'hffff);
    for (int n = 0; n < 300; n++) begin
      logic [31:0] a, x, y;
      logic [23:0] b;
      x = $urandom(seed);
      y = $urandom(seed);
      a = x >> (y % 24);
      b = 24'($urandom(seed) >> ((y >> 8) % 30));
      seed++;
      divide(a, b, (b == 0 || a / b > 32'd65535) ? 16'hffff : 16'(a / b));
    end

    // the drift's products, signed a
    multiply(18'sd1000, 13'd7680);
    multiply(-18'sd1000, 13'd6827);
    multiply(18'sd131071, 13'd4096);
    multiply(-18'sd131072, 13'd4389);
    multiply(18'sd3, 13'd4726);
    for (int n = 0; n < 50; n++) begin
      logic [31:0] x;
      x = $urandom(seed);
      multiply(18'(x), 13'(x >> 18));
      seed++;
    end

    for (int n = 0; n < 200; n++) begin
      logic [31:0] x;
      shift_t      s;
      x = $urandom(seed);
      seed++;
      s = rung(4'(x % 6), 4'(x >> 8));
      if (x % 6 == 0 && 4'(x >> 8) > J_TOP) s = rung(4'd0, J_TOP);
      scale(16'(x >> 12), s);
    end

    // a division pre-empts a product, which then never reports
    @(negedge clk);
    mul_a     = 18'sd500;
    mul_b     = 13'd5000;
    mul_start = 1'b1;
    @(negedge clk);
    mul_start = 1'b0;
    repeat (3) @(negedge clk);
    fork
      divide(32'd1000, 24'd10, 16'd100);
      begin
        repeat (40) begin
          @(posedge clk);
          if (mul_done) begin
            failures++;
            $display("# a pre-empted product reported done");
          end
        end
      end
    join

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
