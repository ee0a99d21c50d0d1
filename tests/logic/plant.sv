`timescale 1ns / 1ps
// behavioural DCO, divider and TDC for the logic's testbenches
//   f = scale (F_BASE + F_BAND (band + fine / STEP_CODES)), fb every N DCO periods, eoc one period
//   before fb, the TDC code and lead valid 9 ns after ref's rise; band and fine registered on
//   eoc k set the count that fb k starts, p the count after it (P_LATCH = 1)
module plant #(
  parameter real F_BASE     = 330.0e6,
  parameter real F_BAND     = 16.0e6,
  parameter real STEP_CODES = 256.0,
  parameter real LSB_PS     = 14.0,
  parameter real E0_PS      = 300.0,   // fb's first error against ref rise K0
  parameter int  K0         = 8,
  parameter real T_FIRST    = 10.0,    // ns, ref rise 0
  parameter int  P_LATCH    = 1,
  parameter real JITTER_PS  = 0.0      // rms, white, added to each measured error
) (
  input  logic       ref_clk,
  input  logic [2:0] p,
  input  logic [4:0] band,
  input  logic [8:0] fine,
  output logic       eoc,
  output logic       lead,
  output logic [31:0] q,
  output int         code,
  output real        err_ps
);
  real t_fb, t_fb_prev, t_ref;
  real scale = 1.0;          // drift, set by the testbench
  real lsb = LSB_PS;         // TDC step, set by the testbench
  real freq;
  int  n;
  logic [2:0] p_late;
  int         seed = 7;

  function automatic real f_of(input logic [4:0] b, input logic [8:0] f);
    return scale * (F_BASE + F_BAND * (real'(b) + real'(f) / STEP_CODES));
  endfunction

  initial begin
    eoc = 0; lead = 0; q = '0; code = 0; err_ps = 0.0;
    t_fb_prev = -1.0e9;
    // first fb placed E0_PS after ref rise K0, counting back with the start codes
    #0.05;
    freq = f_of(band, fine);
    n = 8 + p;
    p_late = p;
    t_fb = T_FIRST + 20.0 * K0 + E0_PS * 1.0e-3;
    while (t_fb - n * 1.0e9 / freq > 1.0) t_fb = t_fb - n * 1.0e9 / freq;
    forever begin
      #(t_fb - 1.0e9 / freq - $realtime);
      eoc = 1;
      #(0.5e9 / freq);
      eoc = 0;
      #(t_fb - $realtime);
      t_fb_prev = t_fb;
      freq = f_of(band, fine);
      n = 8 + ((P_LATCH == 0) ? p : p_late);
      p_late = p;
      t_fb = t_fb + n * 1.0e9 / freq;
    end
  end

  always @(posedge ref_clk) begin
    t_ref = $realtime;
    #9.0;
    begin
      real e;
      real t_near;
      t_near = (t_fb_prev > t_ref - 10.0) ? t_fb_prev : t_fb;
      e = (t_near - t_ref) * 1.0e3 + JITTER_PS * $dist_normal(seed, 0, 1000) / 1000.0;
      err_ps = e;
      code = $floor(e / lsb) + 16;
      if (code < 0) code = 0;
      if (code > 32) code = 32;
      lead = (e > 0.0);
      for (int k = 0; k < 32; k++) q[k] = (code >= k + 1);
    end
  end
endmodule
