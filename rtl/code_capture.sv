`timescale 1ns / 1ps
// the code as refb reads it: captured with no logic before the register, decoded after
module code_capture (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  input  logic [31:0]       q,
  input  logic              lead,
  output logic              tdc_en,
  output logic              lead_r,
  output logic              sat,
  output logic signed [6:0] e2,
  output logic [5:0]        code
);
  logic [31:0] q_r;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tdc_en <= 1'b0;
      q_r    <= '0;
      lead_r <= 1'b0;
    end else begin
      tdc_en <= en;
      q_r    <= q;
      lead_r <= lead;
    end

  tdc_decode u_dec (.q(q_r), .lead(lead_r), .sat(sat), .e2(e2), .code(code));
endmodule
