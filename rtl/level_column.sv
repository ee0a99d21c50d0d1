`timescale 1ns / 1ps
// one field of every level, each register clocked only on the edges it is written
module level_column #(
  parameter int           W     = 8,
  parameter logic [W-1:0] RESET = '0,
  parameter int           N     = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [N-1:0]         we,
  input  logic [W-1:0]         d,
  output logic [N-1:0][W-1:0]  q,
  input  logic [$clog2(N)-1:0] sel,
  output logic [W-1:0]         q_sel,
  input  logic [$clog2(N)-1:0] index,
  output logic [W-1:0]         q_index
);
  for (genvar i = 0; i < N; i++) begin : g_entry
    logic         gclk;
    logic [W-1:0] value;

    // open in reset too: a simulator that starts with rst_n already low sees no negedge, and the
    // register would keep its initial value
    clock_gate u_gate (.clk(clk), .en(we[i] || !rst_n), .gclk(gclk));

    always_ff @(posedge gclk or negedge rst_n)
      if (!rst_n) value <= RESET;
      else        value <= d;

    assign q[i] = value;
  end

  assign q_sel   = q[sel];
  assign q_index = q[index];
endmodule
