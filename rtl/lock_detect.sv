`timescale 1ns / 1ps
// Gear and lock from the TDC code, once a reference cycle.
//   in range: |c - 15.5| <= 2; gear down after GEAR_CYCLES in range in a row,
//   lock after LOCK_CYCLES in a row; lock drops (and the gear goes wide again)
//   after LOL_CYCLES saturated in a row. clk_en rises at first lock and stays.
module lock_detect
  import coqtile_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,   // asynchronous assert, synchronised release
  input  logic              valid,   // this cycle's code is a measurement
  input  logic              open,    // loop open (bypass): no gear or lock
  input  logic signed [6:0] e2,
  input  logic              sat,
  output logic              wide,
  output logic              locked,
  output logic              clk_en
);
  logic       inr;
  logic       narrow;  // stored inverted so that every reset value is 0
  logic [5:0] run;     // in-range cycles in a row, saturating at LOCK_CYCLES
  logic [2:0] satrun;  // saturated cycles in a row, saturating at LOL_CYCLES

  assign inr = !sat && (e2 <= 7'(INRANGE_E2)) && (e2 >= -7'(INRANGE_E2));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run    <= '0;
      satrun <= '0;
      narrow <= 1'b0;
      locked <= 1'b0;
      clk_en <= 1'b0;
    end else if (open) begin
      run    <= '0;
      satrun <= '0;
      narrow <= 1'b0;
      locked <= 1'b0;
    end else if (valid) begin
      run    <= !inr ? '0 : (run == 6'(LOCK_CYCLES)) ? run : run + 6'd1;
      satrun <= !sat ? '0 : (satrun == 3'(LOL_CYCLES)) ? satrun : satrun + 3'd1;
      if (inr && run == 6'(GEAR_CYCLES - 1)) narrow <= 1'b1;
      if (inr && run == 6'(LOCK_CYCLES - 1)) begin
        locked <= 1'b1;
        clk_en <= 1'b1;
      end
      if (sat && satrun == 3'(LOL_CYCLES - 1)) begin
        locked <= 1'b0;
        narrow <= 1'b0;
      end
    end

  assign wide = !narrow;
endmodule
