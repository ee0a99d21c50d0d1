`timescale 1ns / 1ps
// the wrapper's preset start: band 20, fine 250 + 20 at N = 15, fb 300 ps late at the first
// active rise; checks the codes before it, the first move and lock. The restore's request
// leaves on the refb of rise 8 and lands on the third eoc after it, band and the integrator an
// eoc later; with eoc about 1 ns ahead of each rise here, the first code the filter acts on is
// that of rise 12. At rise 200 the presets
// switch to 600 MHz (N = 12, band 14, fine 100), which the wrapper writes as a level change
// (the transistor level change run uses the same path): p must follow within sixteen rises and the
// error end under 50 ps. The new level's integrator takes the running level's drift since the
// restore (-20 codes here: the start was 20 codes off), so the change swings to about 490 ps.
module tb_cosim;
  parameter real LSB = 14.0;
  localparam int FIRST_ACTIVE_RISE = 12;
  logic ref_clk = 0, rst_n = 0;
  logic eoc, lead;
  logic [31:0] q;
  logic [2:0] p;
  logic [4:0] band;
  logic [8:0] fine;
  int code;
  real err_ps;
  logic [54:0] din;
  logic [20:0] dout;
  int rise = -1, failures = 0, lock_rise = -1;
  real err_min = 0.0;

  localparam logic [2:0] P0 = 3'd7;
  localparam logic [4:0] B0 = 5'd20;
  localparam logic [8:0] F0 = 9'd270;
  localparam int CHANGE_RISE = 200;
  logic [2:0] p_set = P0;
  logic [4:0] b_set = B0;
  logic [8:0] f_set = F0;
  int p_rise = -1;
  real err_end = 0.0;

  always_comb begin
    din = '0;
    din[0] = !ref_clk;
    din[1] = rst_n;
    din[2] = eoc;
    din[3] = lead;
    din[35:4] = q;
    din[40:38] = p_set;
    din[45:41] = b_set;
    din[54:46] = f_set;
  end

  coqtile_cosim dut (.din_hi(din[54:32]), .din_lo(din[31:0]), .dout(dout));
  assign p = dout[2:0];
  assign band = dout[7:3];
  assign fine = dout[16:8];

  // 750 MHz at band 20 fine 250 with these constants
  plant #(.F_BASE(300.0e6), .F_BAND(20.0e6), .STEP_CODES(100.0), .LSB_PS(LSB),
          .E0_PS(300.0), .K0(FIRST_ACTIVE_RISE)) u_plant (
    .ref_clk(ref_clk), .p(p), .band(band), .fine(fine), .eoc(eoc), .lead(lead), .q(q),
    .code(code), .err_ps(err_ps));

  initial begin
    #3 rst_n = 1;
  end
  initial begin
    #10;
    forever begin ref_clk = 1; #10; ref_clk = 0; #10; end
  end

  always @(posedge ref_clk) begin
    rise++;
    #9.5;
    if (rise < FIRST_ACTIVE_RISE + 1 && (p != P0 || band != B0 || fine != F0)) begin
      failures++;
      $display("# rise %0d: codes %0d %0d %0d moved before the first active rise", rise, p, band, fine);
    end
    if (rise >= FIRST_ACTIVE_RISE && err_ps < err_min) err_min = err_ps;
    if (dout[19] && lock_rise < 0) lock_rise = rise;
    if (rise > CHANGE_RISE && p == 3'd4 && p_rise < 0) p_rise = rise;
    if (rise > 480 && (err_ps > err_end || -err_ps > err_end)) err_end = err_ps < 0 ? -err_ps : err_ps;
    if ($test$plusargs("trace"))
      $display("rise %0d code %0d err %0.1f fine %0d wide %0d lock %0d", rise, code, err_ps, fine, dout[20], dout[19]);
  end

  // the integrator holds the restored fine until the eoc ahead of rise FIRST_ACTIVE_RISE + 1,
  // which acts on the code of rise FIRST_ACTIVE_RISE; the DCO's fine moves on the same eoc
  int moved_rise = -1, dco_rise = -1;
  logic restored = 1'b0;
  logic [8:0] dco_fine;
  always @(posedge ref_clk) begin
    #10.5;
    if (dut.u_logic.u_filter.integ == (64'(F0) <<< coqtile_pkg::FRAC)) restored = 1'b1;
    else if (restored && moved_rise < 0) moved_rise = rise;
  end

  always @(posedge ref_clk)
    if (dco_rise < 0 && fine != F0) begin
      dco_rise = rise;
      dco_fine = fine;
    end

  initial begin
    wait (rise == FIRST_ACTIVE_RISE + 5);
    #1;
    if (moved_rise != FIRST_ACTIVE_RISE + 1) begin
      failures++;
      $display("# the integrator first moved on rise %0d", moved_rise);
    end
    if (dco_rise != FIRST_ACTIVE_RISE + 1) begin
      failures++;
      $display("# the DCO's fine first moved at rise %0d to %0d", dco_rise, dco_fine);
    end
    wait (rise == 200);
    #1;
    if (lock_rise < 0) begin failures++; $display("# no lock in 200 cycles"); end
    if (!dout[20] == 1'b0) begin failures++; $display("# still wide gear at rise 200"); end
    $display("lock_rise = %0d", lock_rise);
    $display("largest_undershoot_ps = %0.1f", err_min);
    // the level change: presets switched 6 ns after rise CHANGE_RISE, 4 ns before refb rises
    #5;
    p_set = 3'd4;
    b_set = 5'd14;
    f_set = 9'd100;
    wait (rise == 500);
    #1;
    if (p != 3'd4) begin failures++; $display("# p %0d after the level change, 4 wanted", p); end
    // five writes, the walk and the load's request through three eoc
    if (p_rise < 0 || p_rise > CHANGE_RISE + 16) begin
      failures++;
      $display("# p reached 4 at rise %0d, the presets switched after rise %0d", p_rise, CHANGE_RISE);
    end
    if (!dout[19]) begin failures++; $display("# no lock flag at rise 500"); end
    if (err_end > 50.0) begin failures++; $display("# error %0.1f ps over rises 481-500", err_end); end
    $display("level_change_p_rise = %0d (presets switched after rise %0d)", p_rise, CHANGE_RISE);
    $display("level_change_error_end_ps = %0.1f", err_end);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
