`timescale 1ns / 1ps
// running loop against the plant, restored at level 7: hold, bypass, tracking trim after a gain
// change, a slow drift through a band step, a level change after it, an abrupt phase jump
// (loss of lock and relock without a search); then a start-up with level 7 out of reach
module tb_run;
  localparam real F_BASE = 330.0e6, F_BAND = 16.0e6, STEP = 256.0, LSB = 10.0;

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
  real         err_ps, err_max = 0.0, half = 10.0;
  logic        watch = 1'b0;

  coqtile_logic dut (.clk(!ref_clk), .*);

  plant #(.F_BASE(F_BASE), .F_BAND(F_BAND), .STEP_CODES(STEP), .LSB_PS(LSB), .E0_PS(40.0),
          .K0(12), .JITTER_PS(6.0)) u_plant (
    .ref_clk(ref_clk), .p(p), .band(band), .fine(fine), .eoc(eoc), .lead(lead), .q(q),
    .code(code), .err_ps(err_ps));

  initial begin
    #10;
    forever begin ref_clk = 1'b1; #10; ref_clk = 1'b0; #(half); half = 10.0; end
  end
  always @(posedge ref_clk) begin
    rise++;
    #9.5;
    if (watch && (err_ps > err_max || -err_ps > err_max)) err_max = (err_ps > 0.0) ? err_ps : -err_ps;
  end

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

  task automatic fail(input string what);
    failures++;
    $display("# %s", what);
  endtask

  // lock flagged, the change over, and the error within 50 ps from then on (checked by watch)
  task automatic wait_lock(input int limit, input string what);
    int t0;
    t0 = rise;
    repeat (3) @(posedge ref_clk);
    wait (lock === 1'b1 && busy === 1'b0 && dut.settling === 1'b0 || rise > t0 + limit);
    if (rise > t0 + limit) fail({what, ": no lock"});
    else $display("# %s: locked and settled after %0d cycles", what, rise - t0);
  endtask

  function automatic real g_true(input int l);
    real f, kf;
    f  = (8 + l) * 50.0e6;
    kf = u_plant.scale * F_BAND / STEP;
    return (8 + l) * kf / (f * f * u_plant.lsb * 1.0e-12);
  endfunction

  // alpha = 2^-a +- 2^-b +- 2^-c of {c_neg, c, b_neg, b, a}; b = 15 and c = 0 drop a term
  function automatic real alpha_r(input logic [13:0] s);
    real a;
    a = 2.0 ** (-real'(s[3:0]));
    if (s[7:4] != 4'd15) a = a + (s[8] ? -1.0 : 1.0) * 2.0 ** (-real'(s[7:4]));
    if (s[12:9] != 4'd0) a = a + (s[13] ? -1.0 : 1.0) * 2.0 ** (-real'(s[12:9]));
    return a;
  endfunction

  logic [15:0] v;
  logic [4:0]  b0;
  logic [8:0]  f0;
  real         g;

  initial begin
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // levels 6 and 7 from the plant's ideal codes, trimmed shifts alpha = 1 and 0.75
    write(4'd2, 16'd7);
    write(4'd3, 16'd25);
    write(4'd4, 16'(320 << 7));
    write(4'd5, {8'd0, 4'd15, 4'd0});
    write(4'd7, 16'($rtoi(g_true(7) * 4096.0)));
    write(4'd2, 16'd6);
    write(4'd3, 16'd22);
    write(4'd4, 16'(288 << 7));
    write(4'd5, {8'd0, 4'd2, 4'd1});
    write(4'd7, 16'($rtoi(g_true(6) * 4096.0)));
    write(4'd0, 16'h01c8 | 16'd7);            // restore, track, fstep, level 7
    wait_lock(300, "restore at level 7");
    repeat (2) @(posedge ref_clk);
    if (!clk_en) fail("clk_en low after lock");

    // hold: codes held once the request has crossed, no loss of lock flagged
    write(4'd0, 16'h01d8 | 16'd7);
    repeat (4) @(posedge ref_clk);
    b0 = band;
    f0 = fine;
    repeat (120) begin
      @(posedge ref_clk);
      if (band != b0 || fine != f0) fail("codes moved in hold");
    end
    write(4'd0, 16'h01c8 | 16'd7);
    wait_lock(400, "hold released");

    // bypass: band and fine from the level's registers
    write(4'd2, 16'd7);
    read(4'd4, v);
    write(4'd4, 16'(300 << 7));
    write(4'd0, 16'h01e8 | 16'd7);
    repeat (10) @(posedge ref_clk);
    if (fine != 9'd300 || band != 5'd25) fail("bypass did not drive LBAND and LFINE");
    write(4'd4, v);
    write(4'd0, 16'h01c8 | 16'd7);
    wait_lock(600, "bypass ended");
    read(4'd1, v);
    if (v[3]) fail("loss of lock flagged in hold or bypass");

    // tracking trim: the TDC step falls to 2/3, G rises 1.5 times
    u_plant.lsb = LSB * 2.0 / 3.0;
    repeat (3 * 16500) @(posedge ref_clk);
    read(4'd13, v);
    $display("# tracking ratio %0.3f (expected 0.667)", v / 4096.0);
    if (v / 4096.0 > 0.73 || v / 4096.0 < 0.6) fail("tracking ratio off");
    read(4'd14, v);
    g = alpha_r(v[13:0]) * g_true(7);
    $display("# tracking: shifts %0d %s%0d %s%0d, narrow g %0.3f", v[3:0], v[8] ? "-" : "+", v[7:4],
             v[13] ? "-" : "+", v[12:9], g);
    if (g < 0.12 || g > 0.20) fail("narrow g outside 0.12-0.20 after tracking");

    // slow drift of -4 % over 40000 cycles: one band step, lock held, error within 50 ps
    b0 = band;
    watch = 1'b1;
    err_max = 0.0;
    for (int i = 1; i <= 400; i++) begin
      u_plant.scale = 1.0 - 0.04 * i / 400.0;
      repeat (100) @(posedge ref_clk);
    end
    watch = 1'b0;
    read(4'd11, v);
    $display("# drift: band %0d -> %0d, largest error %0.1f ps, DRIFT %0.1f codes", b0, band,
             err_max, $signed(v) / 4.0);
    if (band < b0 + 5'd1 || dut.integ >>> coqtile_pkg::FRAC > 447 || dut.integ >>> coqtile_pkg::FRAC < 64)
      fail("the drift did not end inside the window by band steps");
    if (err_max > 50.0) fail("error above 50 ps through the drift");
    if (!lock) fail("lock lost in the drift");

    // level change after the drift: 7 -> 6 and back
    for (int k = 0; k < 2; k++) begin
      int t0, t_ok;
      t0 = rise;
      t_ok = rise;
      write(4'd0, 16'h01c8 | ((k == 0) ? 16'd6 : 16'd7));
      repeat (400) begin
        @(posedge ref_clk);
        #9.5;
        if (err_ps > 50.0 || err_ps < -50.0) t_ok = rise;
      end
      $display("# level change %s after the drift: within 50 ps from cycle %0d", (k == 0) ? "7 -> 6" : "6 -> 7", t_ok - t0);
      if (t_ok - t0 > 200) fail("level change took more than 200 cycles (4 us)");
    end
    read(4'd1, v);
    if (v[3]) fail("loss of lock flagged in the drift or the level changes");

    // a 3 ns phase jump: loss of lock flagged, relock with no search. half is set in ref's high
    // phase, so that the low phase after it is the long one
    @(posedge ref_clk);
    half = 13.0;
    repeat (6) @(posedge ref_clk);
    read(4'd1, v);
    if (!v[3]) fail("no loss of lock after the phase jump");
    write(4'd1, 16'h0008);
    wait_lock(600, "relock after the phase jump");
    read(4'd15, v);
    if (v[4:0] != 5'd14) fail("sequencer left RUN after the loss of lock");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
