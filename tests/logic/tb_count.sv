`timescale 1ns / 1ps
// eoc counter: gate open W reference cycles, eoc at a known rate; the count read through the
// synchronisers must be W f_eoc / f_ref within one count, in both orders of the rates
module tb_count;
  logic        clk = 1'b0, eoc = 1'b0, rst_n = 1'b0, gate = 1'b0;
  logic [15:0] count;
  int          failures = 0;
  real         t_eoc = 20.0;

  eoc_count u_count (.clk(clk), .rst_clk_n(rst_n), .eoc(eoc), .rst_eoc_n(rst_n), .gate(gate),
                     .count(count));

  always #10 clk = !clk;
  initial begin
    #3.3;
    forever begin
      eoc = 1'b1;
      #(t_eoc / 2.0);
      eoc = 1'b0;
      #(t_eoc / 2.0);
    end
  end

  task automatic measure(input int w, input real ratio);
    real want;
    t_eoc = 20.0 / ratio;
    repeat (8) @(posedge clk);
    gate = 1'b1;
    repeat (w) @(posedge clk);
    gate = 1'b0;
    repeat (16) @(posedge clk);
    want = w * ratio;
    if (count - want > 1.01 || want - count > 1.01) begin
      failures++;
      $display("# %0d cycles at eoc / ref = %0.4f: count %0d, expected %0.1f", w, ratio, count, want);
    end
  endtask

  initial begin
    #25 rst_n = 1'b1;
    measure(64, 1.0);
    measure(64, 1.5);
    measure(64, 0.62);
    measure(2048, 1.0);
    measure(2048, 1.0 + 1.0 / 2048.0 * 3.0);
    measure(2048, 1.0 - 1.0 / 2048.0 * 3.0);
    measure(8192, 1.04);
    measure(8192, 0.96);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
