`timescale 1ns / 1ps
// coqtile_logic through reset with every input driven: output bits that are X or Z, over
// every read address, during reset and after its release
module tb_reset;
  logic        clk = 1'b0, eoc = 1'b0, rst_n = 1'b1, lead = 1'b0;
  logic [31:0] q = 32'h0000_ffff;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [2:0]  p;
  logic [4:0]  band;
  logic [8:0]  fine;
  logic        tdc_en, clk_en, lock, busy, cal_fail, wide;
  int          unknown = 0, checks = 0;

  coqtile_logic dut (.*);

  always #10 clk = !clk;
  initial begin
    #3.7;
    forever #13.3 eoc = !eoc;
  end

  task automatic check(input string when_seen);
    logic [38:0] outs;
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #0.1;
      outs = {reg_rdata, p, band, fine, tdc_en, clk_en, lock, busy, cal_fail, wide};
      checks++;
      for (int i = 0; i < 39; i++)
        if (outs[i] === 1'bx || outs[i] === 1'bz) begin
          unknown++;
          $display("# %s: address %0d, output bit %0d unknown", when_seen, a, i);
        end
    end
    reg_addr = '0;
  endtask

  // asynchronous assert before the first clock edge, so that no flop relies on a clock to reset
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 check("in reset");
    #200 check("in reset, clocks running");
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 check("after release");
    repeat (8) @(posedge eoc);
    #1 check("after release, eoc synchronised");
    $display("# %0d checks of 39 output bits", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
