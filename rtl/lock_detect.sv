`timescale 1ns / 1ps
// Lock and loss of lock from the refb code. The gear is the eoc side's, seen through two flops;
// once the shifts allow the narrow gear, lock waits for it to be in force.
module lock_detect
  import coqtile_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              valid,         // the loop acted on this cycle's code
  input  logic signed [6:0] e2,
  input  logic              sat,
  input  logic              exempt,        // level change, band step, hold, bypass
  input  logic              restart,       // settling counted again
  input  logic              allow_narrow,  // shifts trimmed (or restored)
  input  logic              wide,
  input  logic              clear_lock,
  output logic              settled,
  output logic              locked,
  output logic              locking,       // lock is set at this edge
  output logic              lol
);
  logic       inr;
  logic [5:0] run;
  logic [2:0] satrun;
  logic       lol_now;

  assign inr = !sat && (e2 <= 7'(INRANGE_E2)) && (e2 >= -7'(INRANGE_E2));
  assign lol_now = valid && sat && satrun == 3'(LOL_CYCLES - 1) && !exempt && locked;
  assign locking = !restart && valid && inr && run >= 6'(LOCK_CYCLES - 1) && !locked && !clear_lock
                   && (!allow_narrow || !wide);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      satrun  <= '0;
      settled <= 1'b0;
      locked  <= 1'b0;
      lol     <= 1'b0;
    end else begin
      lol <= lol_now;
      if (restart) begin
        run     <= '0;
        satrun  <= '0;
        settled <= 1'b0;
      end else if (valid) begin
        run    <= !inr ? '0 : (run == 6'(LOCK_CYCLES)) ? run : run + 6'd1;
        satrun <= !sat ? '0 : (satrun == 3'(LOL_CYCLES)) ? satrun : satrun + 3'd1;
        if (inr && run == 6'(GEAR_CYCLES - 1)) settled <= 1'b1;
        if (locking) locked <= 1'b1;
        if (lol_now) settled <= 1'b0;
      end
      if (lol_now || clear_lock) locked <= 1'b0;
    end
endmodule
