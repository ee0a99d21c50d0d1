`timescale 1ns / 1ps
module tdc_decode (
  input  logic [31:0]       q,
  input  logic              lead,  // 1: ref rose first (fb late, e > 0)
  output logic              sat,   // c = 0 or c = 32
  output logic signed [6:0] e2,    // error in half codes: 2c - 31, or +-32 saturated
  output logic [5:0]        code
);
  logic [33:0] qx;  // qx[i+1] = q[i]
  logic [31:0] qm;
  logic [5:0]  c;   // ones after bubble correction, 0..32

  assign qx = {1'b0, q, 1'b1};

  // bubbles: majority of three neighbours
  always_comb begin
    for (int i = 0; i < 32; i++)
      qm[i] = (qx[i] & qx[i+1]) | (qx[i] & qx[i+2]) | (qx[i+1] & qx[i+2]);
    c = 6'd0;
    for (int i = 0; i < 32; i++)
      c = c + {5'd0, qm[i]};
  end

  assign code = c;
  assign sat = (c == 6'd0) || (c == 6'd32);
  // e = 0 falls on threshold 16: the error is c - 15.5, saturated +-16 codes by the PFD's sign
  assign e2  = sat ? (lead ? 7'sd32 : -7'sd32) : $signed({c, 1'b0}) - 7'sd31;
endmodule
