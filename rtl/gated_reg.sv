`timescale 1ns / 1ps
// a register clocked only on the edges it is written
module gated_reg #(
  parameter int           W     = 8,
  parameter logic [W-1:0] RESET = '0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         we,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic gclk;

  // open in reset too: a simulator that starts with rst_n already low sees no negedge, and the
  // register would keep its initial value
  clock_gate u_gate (.clk(clk), .en(we || !rst_n), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) q <= RESET;
    else        q <= d;
endmodule
