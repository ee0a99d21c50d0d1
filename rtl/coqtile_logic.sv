`timescale 1ns / 1ps
// coqtile loop logic: TDC decode, PI filter in two gears, lock, output registers.
// Two clock domains:
//   clk (refb, ref's fall): the TDC code is held by then; filter and lock run here.
//   eoc (divider end of count, ~1 DCO period before fb's rise): p, band and fine are
//   registered here, so the divider and DCO change together at one DCO edge. The clk-domain
//   values settle >= 7 ns before eoc (half a reference cycle, less eoc's lead), a timed
//   crossing with no synchroniser.
module coqtile_logic (
  input  logic        clk,          // refb
  input  logic        rst_n,        // asynchronous assert; release synchronised per domain
  input  logic        eoc,
  input  logic        lead,         // 1: ref rose first (fb late)
  input  logic [31:0] q,            // TDC thermometer
  input  logic        hold,         // filter frozen, codes held
  input  logic        bypass,       // loop open, codes from the presets
  input  logic [2:0]  p_preset,
  input  logic [4:0]  band_preset,
  input  logic [8:0]  fine_preset,
  output logic [2:0]  p,            // eoc domain (presets until the loop's codes are valid)
  output logic [4:0]  band,         // eoc domain
  output logic [8:0]  fine,         // eoc domain
  output logic        tdc_en,
  output logic        clk_en,       // output clock enable: high from first lock
  output logic        locked,
  output logic        wide          // 1: acquisition gear
);
  logic              rst_clk_n, rst_eoc_n;
  logic              sat;
  logic signed [6:0] e2;
  logic [8:0]        fine_c, fine_q;
  logic [4:0]        band_c, band_q;
  logic [2:0]        p_c, p_q;
  logic              use_c;

  rst_sync u_rs_clk (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_clk_n));
  rst_sync u_rs_eoc (.clk(eoc), .rst_n(rst_n), .rst_n_sync(rst_eoc_n));

  // TDC on at the first clk after reset release; the clk-domain codes hold the presets from
  // that edge, and a code is a measurement once tdc_en was high at ref's rise (next clk on).
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) tdc_en <= 1'b0;
    else            tdc_en <= 1'b1;

  tdc_decode u_dec (.q(q), .lead(lead), .sat(sat), .e2(e2));

  lock_detect u_lock (
    .clk(clk), .rst_n(rst_clk_n), .valid(tdc_en), .open(bypass),
    .e2(e2), .sat(sat), .wide(wide), .locked(locked), .clk_en(clk_en)
  );

  pi_filter u_pi (
    .clk(clk), .rst_n(rst_clk_n), .upd(tdc_en && !hold), .load(bypass || !tdc_en),
    .wide(wide), .e2(e2), .preset(fine_preset), .fine(fine_c)
  );

  // Level codes: the presets, timed in the clk domain.
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      p_c    <= '0;
      band_c <= '0;
    end else begin
      p_c    <= p_preset;
      band_c <= band_preset;
    end

  // Output registers on eoc. Until the first eoc that finds the clk-domain codes valid
  // (tdc_en, set >= 7 ns before), and whenever reset is asserted, the outputs are the
  // presets, so the DCO and divider start there. use_c and the registers change on the
  // same eoc edge, when the registers take values equal to the presets.
  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      use_c  <= 1'b0;
      p_q    <= '0;
      band_q <= '0;
      fine_q <= '0;
    end else begin
      use_c  <= tdc_en;
      p_q    <= p_c;
      band_q <= band_c;
      fine_q <= fine_c;
    end

  assign p    = use_c ? p_q    : p_preset;
  assign band = use_c ? band_q : band_preset;
  assign fine = use_c ? fine_q : fine_preset;
endmodule
