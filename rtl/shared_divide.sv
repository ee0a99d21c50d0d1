`timescale 1ns / 1ps
// the trim, the step search and the tracking ratio take the divider in turn, by state
module shared_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trim_start,
  input  logic [31:0] trim_num,
  input  logic [23:0] trim_den,
  input  logic        search_start,
  input  logic [31:0] search_num,
  input  logic [23:0] search_den,
  input  logic        track_start,
  input  logic [31:0] track_num,
  input  logic [23:0] track_den,
  output logic        ready,
  output logic [15:0] quotient
);
  logic        start, done;
  logic [31:0] num;
  logic [23:0] den;
  logic        any_start, gclk;

  assign any_start = trim_start || search_start || track_start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start <= 1'b0;
    else        start <= any_start;

  clock_gate u_gate (.clk(clk), .en(any_start || !rst_n), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      num <= '0;
      den <= '0;
    end else begin
      if (trim_start) begin
        num <= trim_num;
        den <= trim_den;
      end else if (search_start) begin
        num <= search_num;
        den <= search_den;
      end else if (track_start) begin
        num <= track_num;
        den <= track_den;
      end
    end

  seq_divide u_div (.clk(clk), .rst_n(rst_n), .start(start), .num(num), .den(den),
                    .done(done), .quotient(quotient));

  assign ready = done && !start;
endmodule
