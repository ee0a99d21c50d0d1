# logic: the DCO started at code 0 instead of the preset

Run: benches/loop_behav.sp (first runs), Verilated logic through d_cosim.

Seen: fine, band and p stayed 0 from t = 0 until the first eoc after reset release; the DCO ran
at band 0 fine 0 (300 MHz), and the +300 ps start became several nanoseconds.

Cause: the output registers were reset asynchronously to the preset inputs (an asynchronous
load). In simulation such a flop samples the preset only on the reset edge: at t = 0 the bridges
had not yet delivered the presets (20 ps), and Verilator starts every flop at 0 with rst_n
already low, so no reset edge ran at all.

Fix: every flop now resets to a constant 0 (the gear flop is stored as `narrow`). The outputs are
`use_c ? register : preset`, where use_c (eoc domain, reset 0) rises on the first eoc that finds
the clk-domain codes valid (tdc_en); the clk-domain codes load the presets on the first clk after
release. During reset and until then the outputs follow the presets as levels, as the hardware
does, and there are no asynchronous-load flops left for synthesis.
