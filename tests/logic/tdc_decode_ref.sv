// Reference model: rtl/tdc_decode.sv as of commit 688e1ae, renamed tdc_decode_ref, for tb_filter_equiv.sv
module tdc_decode_ref (
  input  logic [31:0]       q,
  input  logic              lead,  // 1: ref rose first (fb late, e > 0)
  output logic              sat,   // c = 0 or c = 32
  output logic signed [6:0] e2,    // error in half codes: 2c - 31, or +-32 saturated
  output logic [5:0]        code
);
  logic [33:0] qx;  // qx[i+1] = q[i]
  logic [31:0] qm;
  logic [5:0]  c;   // ones after bubble correction, 0..32
  logic [1:0]  s1 [16];
  logic [2:0]  s2 [8];
  logic [3:0]  s3 [4];
  logic [4:0]  s4 [2];

  assign qx = {1'b0, q, 1'b1};

  // bubbles: majority of three neighbours
  always_comb
    for (int i = 0; i < 32; i++)
      qm[i] = (qx[i] & qx[i+1]) | (qx[i] & qx[i+2]) | (qx[i+1] & qx[i+2]);

  // ones counted in a tree of five levels, not a running sum 32 adders deep, because the code
  // has about 5 ns before refb
  always_comb begin
    for (int i = 0; i < 16; i++) s1[i] = {1'b0, qm[2*i]} + {1'b0, qm[2*i+1]};
    for (int i = 0; i < 8; i++)  s2[i] = {1'b0, s1[2*i]} + {1'b0, s1[2*i+1]};
    for (int i = 0; i < 4; i++)  s3[i] = {1'b0, s2[2*i]} + {1'b0, s2[2*i+1]};
    for (int i = 0; i < 2; i++)  s4[i] = {1'b0, s3[2*i]} + {1'b0, s3[2*i+1]};
    c = {1'b0, s4[0]} + {1'b0, s4[1]};
  end

  assign code = c;
  assign sat = (c == 6'd0) || (c == 6'd32);
  // e = 0 falls on threshold 16: the error is c - 15.5, saturated +-16 codes by the PFD's sign
  assign e2  = sat ? (lead ? 7'sd32 : -7'sd32) : $signed({c, 1'b0}) - 7'sd31;
endmodule
