# coqtile review table

The findings of the design review of the plan (R1-R10, the design review of the architecture)
and what in this project shows each fixed; "open" says what is missing. The cases of the second
review of the plan are in doc/design_review.rst. Runs named here: "CI run" is `.ci/run` on a clean
clone of commit 0df6d40, read from its bench logs (it was stopped before its end, see the
README); "settle", "tran10" and "whole" are the loop bench's runs (benches/run.py), all on the
schematic.

| finding | what shows it | status |
|---|---|---|
| R1 loop gains ignored the loop delay | rtl/pi_filter.sv and rtl/coqtile_pkg.sv: narrow g 0.15 (beta/alpha 2^-6), wide g 0.29 (2^-4), from the gain measured at tt (G = 0.39); gear down after 8 in-range cycles (rtl/coqtile_logic.sv). The settle run acquires in wide gear and tracks in narrow. | open: the model's -3 dB, peaking and pole radius per gear, and the logic bench's gear-down case, wait for the model and the logic bench |
| R2 gain trim measured 1/alpha | - | open: gain trim not built |
| R3 TDC zero offset by the stop tree | tdc_split drives start through a copy of the stop tree with dummy clock loads, plus a trim load for the comparators' decision delay; the tdc bench prints zero_ps: 2.4 ps (tt), -26.4 ps (ss), 8.8 ps (ff), CI run | open at ss: -26.4 ps against the 15 ps target (static error row still met, see README) |
| R4 loop bench start and windows | benches/run.py: wide-gear start from preset fine + 20 codes and fb late (+300 ps planned; the settle runs measured +355 to +472 ps at the first comparison, as the receiver's delay is estimated there), first comparison counted from the logic's first update; the step at cycle 90 counts only if lock held the 32 cycles before it (`step_counted`); windows 140-160; lock cycle printed | done in settle (CI run); the whole run covers 75 cycles only (pending whole-loop-165) |
| R5 level change restored mid-code fine | - | open: register block and level change not built |
| R6 level change stepped the phase | p, band and fine registered on eoc (rtl/coqtile_logic.sv); eoc is the end of count before the retime flop (doc/failures/divider-eoc-race.md) | open: a p registered on eoc k sets the count after next, so a level change must load p one eoc ahead; no level-change run yet |
| R7 drift and re-search on the running clock | clk_out behind the kit clock gate (outbuf) until the logic's first lock (clk_en) | open: drift re-centring not built |
| R8 TDC step had no room at ss | minimum-length line, ladder segments of ~370 ohm; step 13.2 / 17.5 / 10.5 ps and span 180 / 261 / 132 ps at tt / ss / ff (CI run) | schematic rows met; missing codes open (1 at ss, 1 in 3 of 10 tt mismatch samples); the extracted stage waits for the layout |
| R9 DCO top band margin | floorplan wire loads of 0.45 of each node's device capacitance in dco_ring; ss top 1296 MHz against the 850 MHz target (CI run) | met on the schematic |
| R10 CI time | settle + tran10 in CI, whole loop by `make loop` | open: about an hour a corner (doc/failures/loop-run-time.md) |
