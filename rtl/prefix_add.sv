`timescale 1ns / 1ps
// a + b + cin as a Kogge-Stone tree, written out so that synthesis keeps its depth
module prefix_add #(
  parameter int W = 21
) (
  input  logic [W-1:0] a,
  input  logic [W-1:0] b,
  input  logic         cin,
  output logic [W-1:0] sum
);
  localparam int LEVELS = $clog2(W);

  logic [W-1:0] p;
  logic [W-1:0] g [LEVELS+1];
  logic [W-1:0] t [LEVELS+1];

  // carry-in folded into bit 0's generate
  always_comb begin
    p    = a ^ b;
    g[0] = a & b;
    g[0][0] = (a[0] & b[0]) | (p[0] & cin);
    t[0] = p;
    t[0][0] = 1'b0;
    for (int l = 0; l < LEVELS; l++)
      for (int i = 0; i < W; i++)
        if (i >= (1 << l)) begin
          g[l+1][i] = g[l][i] | (t[l][i] & g[l][i - (1 << l)]);
          t[l+1][i] = t[l][i] & t[l][i - (1 << l)];
        end else begin
          g[l+1][i] = g[l][i];
          t[l+1][i] = t[l][i];
        end
    sum = p ^ {g[LEVELS][W-2:0], cin};
  end
endmodule
