`timescale 1ns / 1ps
// unsigned num / den, one quotient bit a clock; the quotient saturates at 16 bits and is
// valid from done until the next start (den = 0 gives all ones)
module seq_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [31:0] num,
  input  logic [23:0] den,
  output logic        done,
  output logic [15:0] quotient
);
  logic [31:0] q;
  logic [23:0] r;
  logic [24:0] r_shift;
  logic [5:0]  k;
  logic        gclk;

  clock_gate u_gate (.clk(clk), .en(start || k != 6'd0 || !rst_n), .gclk(gclk));

  assign r_shift  = {r, q[31]};
  assign quotient = (q[31:16] != 16'd0) ? 16'hffff : q[15:0];

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      q    <= '0;
      r    <= '0;
      k    <= '0;
      done <= 1'b0;
    end else if (start) begin
      q    <= num;
      r    <= '0;
      k    <= 6'd32;
      done <= 1'b0;
    end else if (k != 6'd0) begin
      if (r_shift >= {1'b0, den}) begin
        r <= 24'(r_shift - {1'b0, den});
        q <= {q[30:0], 1'b1};
      end else begin
        r <= r_shift[23:0];
        q <= {q[30:0], 1'b0};
      end
      k <= k - 6'd1;
      if (k == 6'd1) done <= 1'b1;
    end
endmodule
