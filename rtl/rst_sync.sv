`timescale 1ns / 1ps
module rst_sync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_n_sync  // released on clk
);
  logic [1:0] s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) s <= 2'b00;
    else        s <= {s[0], 1'b1};
  assign rst_n_sync = s[1];
endmodule
