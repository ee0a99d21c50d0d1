# model: a level change loads a false frequency step

**Seen.** `coqtile_model --tables tests/cases/tables_tt.txt --from 600 --to 750`: the new codes
load correctly (band 10, fine 156 on the first count of N = 15), the TDC reads code 9 and then
24, and the next cycle fine jumps to 288 (about 26 MHz high). The loop then slips cycles and
settles only after 3 us at tt. At ss every change of the row's pair took 6.4-8.2 us, and at ff
600 -> 750 had not settled after 600 cycles. With CTRL bit 8 (fstep) cleared, the same change
settles under 50 ps about 15 cycles after the load.

**Cause.** The frequency step at range entry fired on the first two in-range codes after a level
load, because the saturation history was set while the loop was not running (load state). The
codes' slope it read was the phase transient of the load itself. Over the first count the DCO
follows its code with the 1.8 ns settling time, which lags the phase by about
0.27 DCO cycles (Delta f x tau, 360 ps at 750 MHz) less the early part of the previous count.

**Fix.** In the logic (failure note "logic: the frequency step fired after level changes"): only
codes measured while the loop runs count as saturated, and the step is kept out of level changes
and band steps until the loop has settled. The same command now settles 600 -> 750 in 0.21 us at
tt, 0.13 us at ss and 0.63 us at ff, and `--from 750 --to 600` in 0.21, 0.93 and 0.67 us (model,
provisional tables).
