`timescale 1ns / 1ps
// d_cosim wrapper: one input vector and one output vector at the deck (vlnggen reorders ports).
// din:  [0] clk (refb)  [1] rst_n  [2] eoc  [3] lead  [35:4] q[31:0]  [36] hold  [37] bypass
//       [40:38] p_preset  [45:41] band_preset  [54:46] fine_preset
// dout: [2:0] p  [7:3] band  [16:8] fine  [17] tdc_en  [18] clk_en  [19] locked  [20] wide
// din arrives as din_hi = din[54:32] and din_lo = din[31:0]: ngspice's Verilator shim sets and
// reads port bits with a 32-bit (1 << i), so a port wider than 32 bits aliases its upper bits.
// d_cosim fills ports in order, MSB first, so the deck still lists d_din54 ... d_din0.
module coqtile_cosim (
  input  logic [22:0] din_hi,
  input  logic [31:0] din_lo,
  output logic [20:0] dout
);
  logic [54:0] din;
  assign din = {din_hi, din_lo};

  wire clk   = din[0];  // clocks through named wires
  wire eoc   = din[2];
  wire rst_n = din[1];

  coqtile_logic u_logic (
    .clk(clk), .rst_n(rst_n), .eoc(eoc), .lead(din[3]), .q(din[35:4]),
    .hold(din[36]), .bypass(din[37]),
    .p_preset(din[40:38]), .band_preset(din[45:41]), .fine_preset(din[54:46]),
    .p(dout[2:0]), .band(dout[7:3]), .fine(dout[16:8]), .tdc_en(dout[17]),
    .clk_en(dout[18]), .locked(dout[19]), .wide(dout[20])
  );
endmodule
