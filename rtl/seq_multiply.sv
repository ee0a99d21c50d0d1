`timescale 1ns / 1ps
// signed a times unsigned b, one bit of b a clock from its lsb; done pulses when the product is
// valid, and it stays until the next start
module seq_multiply #(
  parameter int AW = 16,
  parameter int BW = 13
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic signed [AW-1:0]     a,
  input  logic [BW-1:0]            b,
  output logic                     busy,
  output logic                     done,
  output logic signed [AW+BW:0]    product
);
  logic signed [AW-1:0] a_r;
  logic signed [AW:0]   high;
  logic [BW-1:0]        low;
  logic signed [AW+1:0] sum;
  logic [$clog2(BW+1)-1:0] k;
  logic                 gclk;

  clock_gate u_gate (.clk(clk), .en(start || k != '0 || done || !rst_n), .gclk(gclk));

  assign sum     = (AW+2)'(high) + (low[0] ? (AW+2)'(a_r) : '0);
  assign product = {high, low};
  assign busy    = k != '0;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      a_r  <= '0;
      high <= '0;
      low  <= '0;
      k    <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        a_r  <= a;
        high <= '0;
        low  <= b;
        k    <= ($clog2(BW+1))'(BW);
      end else if (k != '0) begin
        high <= (AW+1)'(sum >>> 1);
        low  <= {sum[0], low[BW-1:1]};
        k    <= k - 1'b1;
        if (k == 1) done <= 1'b1;
      end
    end
endmodule
