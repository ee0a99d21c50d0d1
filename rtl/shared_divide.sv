`timescale 1ns / 1ps
// The one serial datapath on clk: unsigned num / den, one quotient bit a clock, for the trim,
// the step search and the tracking ratio in turn, and a times unsigned b / 4096, one bit of b a
// clock, for the tracking's scaling of alpha and the drift's scaling by 15 / N. Both shift q
// left and share r, den and the adder. A division pre-empts a product and the scaling pre-empts
// the drift's, whose requester starts it again once the datapath is free.
module shared_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trim_start,
  input  logic [31:0] trim_num,
  input  logic [23:0] trim_den,
  input  logic        search_start,
  input  logic [31:0] search_num,
  input  logic [23:0] search_den,
  input  logic        track_start,
  input  logic [31:0] track_num,
  input  logic [23:0] track_den,
  output logic        ready,
  output logic [15:0] quotient,     // saturated at 16 bits, valid with ready

  input  logic        scale_start,
  input  logic [15:0] scale_a,
  input  logic [12:0] scale_b,
  output logic        scale_done,   // one cycle, with scaled
  output logic [15:0] scaled,       // saturated

  input  logic        mul_start,
  input  logic signed [17:0] mul_a,
  input  logic [12:0] mul_b,
  output logic        mul_free,     // no division under way or starting
  output logic        mul_busy,
  output logic        mul_done,     // one cycle, with product
  output logic signed [15:0] product  // a b / 4096, low 16 bits
);
  logic [16:0] q;
  logic [23:0] r, den;
  logic [5:0]  k;
  logic        dividing, scaling, done, any_div, go_scale, go_mul, gclk, load_clk;
  logic [24:0] x, y;
  logic [25:0] sum;
  logic        ge;
  logic [12:0] b_rev;
  logic [31:0] num;

  assign any_div  = trim_start || search_start || track_start;
  assign num      = trim_start ? trim_num : search_start ? search_num : track_num;
  assign go_scale = scale_start && !any_div && !(dividing && k != 6'd0);
  assign mul_free = !any_div && !scale_start && !((dividing || scaling) && k != 6'd0);
  assign go_mul   = mul_start && mul_free;
  assign mul_busy = !dividing && !scaling && k != 6'd0;
  assign ready    = done && dividing;
  assign quotient = q[16] ? 16'hffff : q[15:0];
  assign product  = {r[14:0], q[0]};
  assign scaled   = (r[23:15] != '0) ? 16'hffff : {r[14:0], q[0]};

  always_comb for (int i = 0; i < 13; i++) b_rev[i] = go_scale ? scale_b[12 - i] : mul_b[12 - i];

  // one adder: r_shift - den for a division, r + a for a set bit of b
  assign x   = dividing ? {r, q[16]} : {r[23], r};
  assign y   = dividing ? ~{1'b0, den} : (q[16] ? {den[23], den} : '0);
  assign sum = {1'b0, x} + {1'b0, y} + 26'(dividing);
  assign ge  = sum[25];

  clock_gate u_gate (.clk(clk), .gclk(gclk),
                     .en(any_div || go_scale || go_mul || k != 6'd0 || mul_done || scale_done
                         || !rst_n));

  // The remainder starts from num[31:17], so 17 steps give the quotient's bits 16 .. 0, and bit
  // 16 set saturates it (num >= den 2^16, den = 0 too; a larger num[31:17] sets it as well).
  // The division waits 16 cycles first, so its result comes as many cycles after the start as
  // the 32 steps of the full width took.
  // the divisor or multiplicand, clocked only at a start
  clock_gate u_load_gate (.clk(clk), .en(any_div || go_scale || go_mul || !rst_n), .gclk(load_clk));

  always_ff @(posedge load_clk or negedge rst_n)
    if (!rst_n)       den <= '0;
    else if (any_div) den <= trim_start ? trim_den : search_start ? search_den : track_den;
    else              den <= go_scale ? {8'd0, scale_a} : 24'(mul_a);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      q        <= '0;
      r        <= '0;
      k        <= '0;
      dividing   <= 1'b0;
      scaling    <= 1'b0;
      done       <= 1'b0;
      mul_done   <= 1'b0;
      scale_done <= 1'b0;
    end else begin
      mul_done   <= 1'b0;
      scale_done <= 1'b0;
      if (any_div) begin
        r        <= {9'd0, num[31:17]};
        q        <= num[16:0];
        k        <= 6'd33;
        dividing <= 1'b1;
        scaling  <= 1'b0;
        done     <= 1'b0;
      end else if (go_scale || go_mul) begin
        // b bit-reversed at the top of q, lsb first
        q        <= {b_rev, 4'd0};
        r        <= '0;
        k        <= 6'd13;
        dividing <= 1'b0;
        scaling  <= go_scale;
        done     <= 1'b0;
      end else if (k != 6'd0) begin
        k <= k - 6'd1;
        if (k == 6'd1) begin
          done       <= 1'b1;
          mul_done   <= !dividing && !scaling;
          scale_done <= scaling;
        end
        if (!dividing) begin
          r <= sum[24:1];
          q <= {q[15:0], sum[0]};
        end else if (k <= 6'd17) begin
          r <= ge ? sum[23:0] : x[23:0];
          q <= {q[15:0], ge};
        end
      end
    end
endmodule
