`timescale 1ns / 1ps
// The gear, decided on the eoc side from the code it filters: narrow after GEAR_CYCLES codes in
// a row with |c - 15.5| <= 2 once the shifts are trimmed, wide again on a ramp (two far codes of
// one sign), on LOL_CYCLES saturated codes and on every restart.
module gear
  import coqtile_pkg::*;
(
  input  logic              eoc,
  input  logic              rst_n,
  input  logic              run,       // the loop acts on this edge's code
  input  logic              restart,   // a load, a band step, a mode change or a rearm
  input  logic              allow,     // shifts trimmed or restored
  input  logic              sat,
  input  logic signed [6:0] e2,
  output logic              wide,
  output logic              wide_next
);
  logic       narrow, narrow_next, inr, far, far_prev, far_sign;
  logic [5:0] count;
  logic [2:0] satrun;

  assign inr = !sat && (e2 <= 7'(INRANGE_E2)) && (e2 >= -7'(INRANGE_E2));
  // a supply ramp of 5 % in 10 us drives the narrow gear's error past RAMP_E2 within about
  // 20 cycles; the bandwidth rows' modulation of six steps peaks near 11 codes
  assign far = !sat && (e2 >= 7'(RAMP_E2) || e2 <= -7'(RAMP_E2));

  always_comb begin
    narrow_next = narrow;
    if (run) begin
      if (inr && count == 6'(GEAR_CYCLES - 1)) narrow_next = 1'b1;
      if (far && far_prev && far_sign == e2[6]) narrow_next = 1'b0;
      if (sat && satrun == 3'(LOL_CYCLES - 1)) narrow_next = 1'b0;
    end
    if (restart || !allow) narrow_next = 1'b0;
  end

  assign wide      = !narrow;
  assign wide_next = !narrow_next;

  always_ff @(posedge eoc or negedge rst_n)
    if (!rst_n) begin
      narrow   <= 1'b0;
      count    <= '0;
      satrun   <= '0;
      far_prev <= 1'b0;
      far_sign <= 1'b0;
    end else begin
      narrow <= narrow_next;
      if (restart) begin
        count    <= '0;
        satrun   <= '0;
        far_prev <= 1'b0;
      end else if (run) begin
        count    <= !inr ? '0 : (count == 6'(GEAR_CYCLES)) ? count : count + 6'd1;
        satrun   <= !sat ? '0 : (satrun == 3'(LOL_CYCLES)) ? satrun : satrun + 3'd1;
        far_prev <= far;
        far_sign <= e2[6];
      end
    end
endmodule
