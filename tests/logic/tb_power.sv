`timescale 1ns / 1ps
// activity for the flow's power report: a restore start at 750 MHz (N = 15) to lock, then a
// level change to 600 MHz and back. +vcd=FILE names the dump and +part=lock or +part=change
// picks the window it holds. Ports only, so the same bench runs the RTL or a gate netlist.
module tb_power;
  localparam real F_BASE = 330.0e6, F_BAND = 16.0e6, STEP = 256.0, LSB = 11.0;
  localparam int LOCK_LIMIT = 3000;      // cycles allowed for each lock
  localparam int SETTLE = 500;           // cycles in lock before the lock window
  localparam int LOCK_WINDOW = 2000;
  localparam int CHANGE_SETTLE = 200;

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
  int          code, rise = 0, t_change;
  real         err_ps;
  string       vcd, part;

  logic [2:0]  p_plant;
  logic [4:0]  band_plant;
  logic [8:0]  fine_plant;

  coqtile_logic dut (.clk(!ref_clk), .*);

  // a gate netlist's codes stay unknown until its reset has passed the flops, and the plant
  // counts its first fb from them at 0.05 ns
  assign p_plant    = $isunknown(p) ? '0 : p;
  assign band_plant = $isunknown(band) ? '0 : band;
  assign fine_plant = $isunknown(fine) ? '0 : fine;

  // a few picoseconds of white jitter, so the code moves in lock as it does in the loop
  plant #(.F_BASE(F_BASE), .F_BAND(F_BAND), .STEP_CODES(STEP), .LSB_PS(LSB), .E0_PS(40.0),
          .K0(12), .JITTER_PS(5.0)) u_plant (
    .ref_clk(ref_clk), .p(p_plant), .band(band_plant), .fine(fine_plant), .eoc(eoc), .lead(lead),
    .q(q), .code(code), .err_ps(err_ps));

  initial begin
    #10;
    forever begin ref_clk = 1'b1; #10; ref_clk = 1'b0; #10; end
  end
  always @(posedge ref_clk) rise++;

  task automatic write(input logic [3:0] a, input logic [15:0] d);
    @(posedge ref_clk);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(posedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic wait_lock(input string what);
    int t0;
    t0 = rise;
    repeat (4) @(posedge ref_clk);
    while (!(lock === 1'b1 && busy === 1'b0) && rise < t0 + LOCK_LIMIT) @(posedge ref_clk);
    if (rise >= t0 + LOCK_LIMIT) begin
      $display("# %s: no lock in %0d cycles", what, LOCK_LIMIT);
      $fatal(1);
    end
    $display("# %s: locked after %0d cycles", what, rise - t0);
  endtask

  // a level's codes for the plant at its frequency, fine near mid-range, G from its constants
  task automatic set_level(input int level, input real alpha, input logic [7:0] shifts);
    real f, g;
    int  band_set, fine_set;
    f = (8 + level) * 50.0e6;
    band_set = $rtoi($floor((f - F_BASE) / F_BAND - 0.5));
    fine_set = $rtoi(((f - F_BASE) / F_BAND - band_set) * STEP);
    g = (8 + level) * (F_BAND / STEP) / (f * f * LSB * 1.0e-12);
    write(4'd2, 16'(level));
    write(4'd3, 16'(band_set));
    write(4'd4, 16'(fine_set) << 7);
    write(4'd5, {8'd0, shifts});
    write(4'd7, 16'($rtoi(g * 4096.0)));
    $display("# level %0d: band %0d, fine %0d, G %0.3f, g %0.3f", level, band_set, fine_set, g,
             g * alpha);
  endtask

  task automatic dump(input string name);
    if (part == name) begin
      $dumpfile(vcd);
      $dumpvars(2, dut);
      $display("power_window = %s %0.1f", name, $realtime);
    end
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "power.vcd";
    if (!$value$plusargs("part=%s", part)) part = "lock";
    if (part != "lock" && part != "change") begin
      $display("# +part=%s: lock or change wanted", part);
      $fatal(1);
    end

    #0.01 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // 750 MHz with alpha 1, 600 MHz with alpha 0.75; a restore start at 750 MHz
    set_level(4, 0.75, {4'd2, 4'd1});
    set_level(7, 1.0, {4'd15, 4'd0});
    write(4'd0, 16'h01c8 | 16'd7);
    wait_lock("restore at 750 MHz");
    repeat (SETTLE) @(posedge ref_clk);
    if (lock !== 1'b1) begin $display("# lock lost before the lock window"); $fatal(1); end
    dump("lock");
    repeat (LOCK_WINDOW) @(posedge ref_clk);
    if (lock !== 1'b1) begin $display("# lock lost in the lock window"); $fatal(1); end
    if (part == "lock") begin
      $dumpflush;
      $display("power_window_end = lock %0.1f %0d", $realtime, LOCK_WINDOW);
      $finish;
    end

    // the change window holds both changes, each to lock, busy low and the new p, and
    // CHANGE_SETTLE cycles after
    dump("change");
    t_change = rise;
    for (int k = 0; k < 2; k++) begin
      logic [2:0] level;
      int t0;
      level = (k == 0) ? 3'd4 : 3'd7;
      t0 = rise;
      write(4'd0, 16'h01c8 | 16'(level));
      while (!(lock === 1'b1 && busy === 1'b0 && p === level) && rise < t0 + LOCK_LIMIT)
        @(posedge ref_clk);
      if (rise >= t0 + LOCK_LIMIT) begin
        $display("# level change to %0d: lock %b busy %b p %0d after %0d cycles", level, lock, busy,
                 p, LOCK_LIMIT);
        $fatal(1);
      end
      $display("# level change to %0d: settled after %0d cycles", level, rise - t0);
      repeat (CHANGE_SETTLE) @(posedge ref_clk);
    end
    $dumpflush;
    $display("power_window_end = change %0.1f %0d", $realtime, rise - t_change);
    $finish;
  end
endmodule
