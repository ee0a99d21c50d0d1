`timescale 1ns / 1ps
module lock_detect
  import coqtile_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              valid,         // the loop acted on this cycle's code
  input  logic signed [6:0] e2,
  input  logic              sat,
  input  logic              exempt,        // level change, band step, hold, bypass
  input  logic              restart,       // back to wide gear, settling counted again
  input  logic              allow_narrow,  // shifts trimmed (or restored)
  input  logic              clear_lock,
  output logic              wide,
  output logic              settled,
  output logic              locked,
  output logic              locking,       // lock is set at this edge
  output logic              lol
);
  logic       inr, narrow;
  logic [5:0] run;
  logic [2:0] satrun;
  logic       lol_now;
  logic       far, far_prev, far_sign;

  assign inr = !sat && (e2 <= 7'(INRANGE_E2)) && (e2 >= -7'(INRANGE_E2));
  // a supply ramp of 5 % in 10 us drives the narrow gear's error past RAMP_E2 within about
  // 20 cycles; the bandwidth rows' modulation of six steps peaks near 11 codes
  assign far = !sat && (e2 >= 7'(RAMP_E2) || e2 <= -7'(RAMP_E2));
  assign lol_now = valid && sat && satrun == 3'(LOL_CYCLES - 1) && !exempt && locked;
  assign locking = !restart && valid && inr && run == 6'(LOCK_CYCLES - 1) && !clear_lock;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      satrun  <= '0;
      narrow  <= 1'b0;
      settled <= 1'b0;
      locked  <= 1'b0;
      lol     <= 1'b0;
      far_prev <= 1'b0;
      far_sign <= 1'b0;
    end else begin
      lol <= lol_now;
      if (restart) begin
        run     <= '0;
        satrun  <= '0;
        narrow  <= 1'b0;
        settled <= 1'b0;
      end else if (valid) begin
        run    <= !inr ? '0 : (run == 6'(LOCK_CYCLES)) ? run : run + 6'd1;
        satrun <= !sat ? '0 : (satrun == 3'(LOL_CYCLES)) ? satrun : satrun + 3'd1;
        if (inr && run == 6'(GEAR_CYCLES - 1)) begin
          settled <= 1'b1;
          if (allow_narrow) narrow <= 1'b1;
        end
        if (inr && run == 6'(LOCK_CYCLES - 1)) locked <= 1'b1;
        // two far codes of one sign in a row: wide gear until the code settles again
        far_prev <= far;
        far_sign <= e2[6];
        if (far && far_prev && far_sign == e2[6]) narrow <= 1'b0;
        if (lol_now) begin
          narrow  <= 1'b0;
          settled <= 1'b0;
        end
      end
      if (!allow_narrow) narrow <= 1'b0;
      if (lol_now || clear_lock) locked <= 1'b0;
    end

  assign wide = !narrow;
endmodule
