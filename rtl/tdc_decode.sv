`timescale 1ns / 1ps
module tdc_decode #(
  // 1: a binary search on the filtered code, five muxes deep, for the eoc side's cycle; it reads
  // a clean thermometer as the count does and lands inside any bubble the filter leaves
  parameter bit SEARCH = 1'b0
) (
  input  logic [31:0]       q,
  input  logic              lead,  // 1: ref rose first (fb late, e > 0)
  output logic              sat,   // c = 0 or c = 32
  output logic signed [6:0] e2,    // error in half codes: 2c - 31, or +-32 saturated
  output logic [5:0]        code
);
  logic [33:0] qx;  // qx[i+1] = q[i]
  logic [31:0] qm;
  logic [5:0]  c;   // 0..32
  logic [5:0]  count;
  logic [4:0]  found;
  logic [1:0]  s1 [16];
  logic [2:0]  s2 [8];
  logic [3:0]  s3 [4];
  logic [4:0]  s4 [2];

  assign qx = {1'b0, q, 1'b1};

  // bubbles: majority of three neighbours
  always_comb
    for (int i = 0; i < 32; i++)
      qm[i] = (qx[i] & qx[i+1]) | (qx[i] & qx[i+2]) | (qx[i+1] & qx[i+2]);

  // ones counted in a tree of five levels
  always_comb begin
    for (int i = 0; i < 16; i++) s1[i] = {1'b0, qm[2*i]} + {1'b0, qm[2*i+1]};
    for (int i = 0; i < 8; i++)  s2[i] = {1'b0, s1[2*i]} + {1'b0, s1[2*i+1]};
    for (int i = 0; i < 4; i++)  s3[i] = {1'b0, s2[2*i]} + {1'b0, s2[2*i+1]};
    for (int i = 0; i < 2; i++)  s4[i] = {1'b0, s3[2*i]} + {1'b0, s3[2*i+1]};
    count = {1'b0, s4[0]} + {1'b0, s4[1]};
  end

  // binary search, high bit first: each bit reads the tap halfway into what the bits above left
  always_comb begin
    found[4] = qm[15];
    found[3] = qm[{found[4], 4'b0111}];
    found[2] = qm[{found[4:3], 3'b011}];
    found[1] = qm[{found[4:2], 2'b01}];
    found[0] = qm[{found[4:1], 1'b0}];
  end

  assign c = !SEARCH ? count : qm[31] ? 6'd32 : {1'b0, found};

  assign code = c;
  assign sat = (c == 6'd0) || (c == 6'd32);
  // e = 0 falls on threshold 16: the error is c - 15.5, saturated +-16 codes by the PFD's sign
  assign e2  = sat ? (lead ? 7'sd32 : -7'sd32) : $signed({c, 1'b0}) - 7'sd31;
endmodule
