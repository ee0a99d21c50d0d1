`timescale 1ns / 1ps
// p, band and fine from clk to the eoc registers: a timed path from the clk registers behind
// p_d, band_d and fine_d while the code is in range, otherwise a toggle handshake through two
// eoc flops
module code_cross (
  input  logic       clk,
  input  logic       rst_clk_n,
  input  logic       eoc,
  input  logic       rst_eoc_n,
  input  logic       direct,
  input  logic [2:0] p_d,
  input  logic [4:0] band_d,
  input  logic [8:0] fine_d,
  output logic [2:0] p_x,        // the codes offered to the eoc side
  output logic [4:0] band_x,
  output logic [8:0] fine_x,
  output logic       busy,       // a handshake is under way
  output logic [2:0] p,
  output logic [4:0] band,
  output logic [8:0] fine
);
  logic       direct_x, req, ack1, ack2;
  logic       req1, req2, req3;
  logic       change;

  assign change = {p_d, band_d, fine_d} != {p_x, band_x, fine_x};
  assign busy   = req != ack2;

  // clk side: codes held still while a request is open
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      p_x      <= '0;
      band_x   <= '0;
      fine_x   <= '0;
      direct_x <= 1'b0;
      req      <= 1'b0;
      ack1     <= 1'b0;
      ack2     <= 1'b0;
    end else begin
      ack1     <= req3;
      ack2     <= ack1;
      direct_x <= direct;
      if (direct) begin
        p_x    <= p_d;
        band_x <= band_d;
        fine_x <= fine_d;
      end else if (!busy && change) begin
        p_x    <= p_d;
        band_x <= band_d;
        fine_x <= fine_d;
        req    <= !req;
      end
    end

  // eoc side: direct_x and p_d, band_d, fine_d are a timed path; req through two flops
  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      req1 <= 1'b0;
      req2 <= 1'b0;
      req3 <= 1'b0;
      p    <= '0;
      band <= '0;
      fine <= '0;
    end else begin
      req1 <= req;
      req2 <= req1;
      req3 <= req2;
      if (direct_x) begin
        p    <= p_d;
        band <= band_d;
        fine <= fine_d;
      end else if (req2 != req3) begin
        p    <= p_x;
        band <= band_x;
        fine <= fine_x;
      end
    end
endmodule
