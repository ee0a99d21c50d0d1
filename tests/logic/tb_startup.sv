`timescale 1ns / 1ps
// start-up from en = 1 against the behavioural plant: band and fine search, lock, gain trim and
// band steps at every level, then lock at level 7 and level changes 7 -> 4 -> 7
module tb_startup;
  parameter real LSB = 10.0;
  localparam real F_BASE = 330.0e6, F_BAND = 16.0e6, STEP = 256.0;

  logic        ref_clk = 1'b0, rst_n = 1'b1;
  logic        eoc, lead;
  logic [31:0] q;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic [2:0]  p;
  logic [4:0]  band;
  logic [8:0]  fine;
  logic        tdc_en, clk_en, lock, busy, cal_fail, wide;
  int          code, failures = 0, rise = 0;
  real         err_ps;

  coqtile_logic dut (.clk(!ref_clk), .*);

  plant #(.F_BASE(F_BASE), .F_BAND(F_BAND), .STEP_CODES(STEP), .LSB_PS(LSB), .E0_PS(0.0),
          .K0(20)) u_plant (
    .ref_clk(ref_clk), .p(p), .band(band), .fine(fine), .eoc(eoc), .lead(lead), .q(q),
    .code(code), .err_ps(err_ps));

  initial begin
    #10;
    forever begin ref_clk = 1'b1; #10; ref_clk = 1'b0; #10; end
  end
  always @(posedge ref_clk) rise++;

  always @(dut.state, dut.u_search.cph)
    if ($test$plusargs("trace"))
      $display("rise %0d: state %0d count phase %0d level %0d band %0d fine %0d count %0d", rise,
               dut.state, dut.u_search.cph, dut.lv, dut.s_band, dut.s_fine, dut.count);

  // the port is driven half a cycle from the logic's clock (refb)
  task automatic write(input logic [3:0] a, input logic [15:0] d);
    @(posedge ref_clk);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(posedge ref_clk);
    reg_we    = 1'b0;
  endtask

  // the address at ref's rise, the data registered at the logic's clock (ref's fall)
  task automatic read(input logic [3:0] a, output logic [15:0] d);
    @(posedge ref_clk);
    reg_addr = a;
    @(negedge ref_clk);
    #1 d = reg_rdata;
  endtask

  function automatic real g_true(input int l);
    real f, kf;
    f  = (8 + l) * 50.0e6;
    kf = F_BAND / STEP;
    return (8 + l) * kf / (f * f * LSB * 1.0e-12);
  endfunction

  logic [15:0] v;
  real         fine_ideal, g_meas, alpha, g;
  int          t0;

  initial begin
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write(4'd0, 16'h0088 | 16'd7);   // level 7, en, track
    wait (clk_en === 1'b1 && busy === 1'b0 || rise > 700000);
    $display("# start-up ended at rise %0d (%0.2f ms)", rise, rise * 20.0e-6);
    if (!clk_en) begin failures++; $display("# clk_en never rose"); end

    for (int l = 0; l < 8; l++) begin
      write(4'd2, 16'(l));
      read(4'd3, v);
      fine_ideal = ((8 + l) * 50.0e6 - F_BASE - F_BAND * v) / F_BAND * STEP;
      read(4'd4, v);
      $display("level %0d: band %0d fine %0.2f (ideal %0.2f)", l, dut.u_regs.lband[l], v / 128.0, fine_ideal);
      if (v / 128.0 - fine_ideal > 1.0 || fine_ideal - v / 128.0 > 1.0) begin
        failures++;
        $display("# level %0d: stored fine %0.2f, ideal %0.2f", l, v / 128.0, fine_ideal);
      end
      read(4'd7, v);
      g_meas = v / 4096.0;
      read(4'd5, v);
      // alpha = 2^-a +- 2^-b +- 2^-c of {c_neg, c, b_neg, b, a}; b = 15 and c = 0 drop a term
      alpha = 2.0 ** (-real'(v[3:0]));
      if (v[7:4] != 4'd15) alpha = alpha + (v[8] ? -1.0 : 1.0) * 2.0 ** (-real'(v[7:4]));
      if (v[12:9] != 4'd0) alpha = alpha + (v[13] ? -1.0 : 1.0) * 2.0 ** (-real'(v[12:9]));
      g = alpha * g_true(l);
      $display("level %0d: G %0.3f (true %0.3f), shifts %0d %s%0d %s%0d, narrow g %0.3f, steps %0d %0d",
               l, g_meas, g_true(l), v[3:0], v[8] ? "-" : "+", v[7:4], v[13] ? "-" : "+", v[12:9], g,
               dut.u_regs.lstepup[l], dut.u_regs.lstepdn[l]);
      if (g_meas / g_true(l) > 1.1 || g_meas / g_true(l) < 0.9) begin
        failures++;
        $display("# level %0d: measured G off by more than 10 %%", l);
      end
      if (g < 0.12 || g > 0.20) begin
        failures++;
        $display("# level %0d: narrow g %0.3f outside 0.12-0.20", l, g);
      end
      if (dut.u_regs.lstepup[l] < 253 || dut.u_regs.lstepup[l] > 259 || dut.u_regs.lstepdn[l] < 253 || dut.u_regs.lstepdn[l] > 259) begin
        failures++;
        $display("# level %0d: band steps %0d %0d, true 256", l, dut.u_regs.lstepup[l], dut.u_regs.lstepdn[l]);
      end
    end
    read(4'd1, v);
    if (v[15:8] != 8'd0) begin failures++; $display("# cal_fail %b", v[15:8]); end

    // level changes
    for (int k = 0; k < 2; k++) begin
      t0 = rise;
      write(4'd0, 16'h0088 | ((k == 0) ? 16'd4 : 16'd7));
      @(posedge ref_clk);
      wait (busy === 1'b0 && lock === 1'b1 || rise > t0 + 2000);
      $display("# level change to %0d: settled after %0d cycles, wide %0d", (k == 0) ? 4 : 7, rise - t0, wide);
      if (rise > t0 + 200) begin failures++; $display("# level change too slow"); end
      repeat (300) @(posedge ref_clk);
    end
    read(4'd1, v);
    if (v[3]) begin failures++; $display("# sticky loss of lock set"); end

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
