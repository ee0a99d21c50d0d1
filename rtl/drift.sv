`timescale 1ns / 1ps
module drift
  import coqtile_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        startup_done,
  input  logic        in_run,        // state S_RUN
  input  logic        watch,         // loop closed and settled
  input  logic        lock,
  input  logic        sat,
  input  logic        lead,
  input  logic        fresh,
  input  logic        blocked,       // a level change or another request first
  input  logic signed [IW-1:0] integ,
  input  logic [2:0]  lv,
  input  logic [4:0]  run_band,
  input  logic [15:0] lfine_lv,
  input  logic [9:0]  lstepup_lv,
  input  logic [9:0]  lstepdn_lv,
  input  logic        bypass_now,    // restart from the level's registers
  input  logic        load,
  input  logic signed [IW-1:0] load_value,   // the load's integrator, held by the request
  input  logic signed [15:0]   load_acc,
  input  logic        mul_free,      // the shared datapath takes a product
  input  logic        mul_busy,
  input  logic        mul_done,
  input  logic signed [15:0]   product,
  output logic        mul_start,
  output logic signed [17:0]   mul_a,
  output logic [12:0] mul_b,
  output logic        step,
  output logic        up,
  output logic signed [15:0] acc_live,
  output logic        acc_current    // acc_live shows the integrator since the last request
);
  logic signed [IW-1:0] i_base, moved;
  // whole codes: every band offset is a sum of steps
  logic signed [IW-FRAC-1:0] band_offset;
  logic signed [15:0]   acc_base;
  logic [3:0]           dwell;
  logic                 out_high, out_low, window, armed, pending, cancel, start, done;
  logic                 clean, load_d;

  assign out_high = (integ >>> FRAC) > IW'(DRIFT_HIGH) && run_band != 5'd31;
  assign out_low  = (integ >>> FRAC) < IW'(DRIFT_LOW) && run_band != 5'd0;
  assign up       = out_high;
  // out of lock too, when the code is saturated with the sign that pushes fine further out
  // (an abrupt drift beyond the band's span, design review F9)
  assign window   = in_run && watch && fresh && (lock || sat && (out_high && lead || out_low && !lead));
  assign step     = window && (out_high || out_low) && armed && dwell == 4'(DRIFT_DWELL - 1)
                    && !blocked;

  // hysteresis: after a step, fine must come back inside 96..415 before the next one
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) armed <= 1'b1;
    else if (step) armed <= 1'b0;
    else if ((integ >>> FRAC) >= IW'(DRIFT_LOW + 32) && (integ >>> FRAC) <= IW'(DRIFT_HIGH - 32))
      armed <= 1'b1;

  // accumulator: fine codes at N = 15, 2 fraction bits (+-8192 codes), scaled by 15 / N
  // serially from the latest snapshot on the shared datapath; a load or bypass drops a product
  // under way, and a division or the tracking's scaling pre-empts it
  assign moved     = integ + {band_offset, FRAC'(0)} - i_base;
  assign cancel    = load || load_d || bypass_now || !startup_done;
  assign start     = fresh && !mul_busy && mul_free && !cancel;
  assign done      = mul_done;
  assign mul_start = start;
  assign mul_a     = 18'(moved >>> (FRAC - 2));
  assign mul_b     = to15(lv);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc_live    <= '0;
      dwell       <= '0;
      pending     <= 1'b0;
      clean       <= 1'b0;
      acc_current <= 1'b0;
      load_d      <= 1'b0;
    end else begin
      load_d <= load;

      // a level change waits for a product of a snapshot that no request has outdated
      if (start) clean <= 1'b1;
      if (!fresh || cancel) begin
        clean       <= 1'b0;
        acc_current <= 1'b0;
      end else if (done && pending && clean) acc_current <= 1'b1;

      if (start) pending <= 1'b1;
      else if (cancel || done) pending <= 1'b0;
      if (!startup_done) acc_live <= '0;
      else if (done && pending && !cancel) acc_live <= acc_base + product;

      // a band step once fine has stayed outside DRIFT_LOW..DRIFT_HIGH
      if (window) begin
        if (out_high || out_low) dwell <= dwell + 4'd1;
        else                     dwell <= '0;
      end
      if (step || load) dwell <= '0;
    end

  // the base of the product, each part clocked only when it is written: on a band step, a
  // bypass or a load, and from the request's registered value a cycle after the load (the
  // integrator loaded, which is the level's less its band offset)
  logic base_clk, offset_clk, acc_clk;

  clock_gate u_gate (.clk(clk), .en(bypass_now || load_d || !rst_n), .gclk(base_clk));
  clock_gate u_offset_gate (.clk(clk), .en(step || bypass_now || load_d || !rst_n),
                            .gclk(offset_clk));
  clock_gate u_acc_gate (.clk(clk), .en(bypass_now || load || !rst_n), .gclk(acc_clk));

  always_ff @(posedge base_clk or negedge rst_n)
    if (!rst_n)          i_base <= '0;
    else if (bypass_now) i_base <= $signed(IW'({1'b0, lfine_lv})) <<< (FRAC - 7);
    else                 i_base <= load_value;

  always_ff @(posedge offset_clk or negedge rst_n)
    if (!rst_n)                    band_offset <= '0;
    else if (bypass_now || load_d) band_offset <= '0;
    else if (out_high)             band_offset <= band_offset + $signed((IW-FRAC)'(lstepup_lv));
    else                           band_offset <= band_offset - $signed((IW-FRAC)'(lstepdn_lv));

  always_ff @(posedge acc_clk or negedge rst_n)
    if (!rst_n)          acc_base <= '0;
    else if (bypass_now) acc_base <= acc_live;
    else                 acc_base <= load_acc;
endmodule
