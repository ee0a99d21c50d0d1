`timescale 1ns / 1ps
module clock_gate (
  input  logic clk,
  input  logic en,
  output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_gate (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_latched;

  // en passes while clk is low, so gclk never carries a shortened pulse
  always_latch
    if (!clk) en_latched = en;

  assign gclk = clk & en_latched;
`endif
endmodule
