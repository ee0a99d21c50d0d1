`timescale 1ns / 1ps
// eoc edges counted while a clk-domain gate is open; the gate enters and the count leaves
// through two-flop synchronisers, so the count is read once it has stood still
module eoc_count (
  input  logic        clk,
  input  logic        rst_clk_n,
  input  logic        eoc,
  input  logic        rst_eoc_n,
  input  logic        gate,
  output logic [15:0] count
);
  logic        g1, g2, g3;
  logic [15:0] n, s1;

  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      g1 <= 1'b0;
      g2 <= 1'b0;
      g3 <= 1'b0;
      n  <= '0;
    end else begin
      g1 <= gate;
      g2 <= g1;
      g3 <= g2;
      if (g2) n <= g3 ? ((n == 16'hffff) ? n : n + 16'd1) : 16'd1;
    end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      s1    <= '0;
      count <= '0;
    end else begin
      s1    <= n;
      count <= s1;
    end
endmodule
