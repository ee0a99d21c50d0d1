# coqtile

coqtile is an all-digital PLL hard macro on SKY130 (sky130A, 1.8 V devices) that clocks one
processor tile. It locks to a 50 MHz reference and gives 400 to 750 MHz in 50 MHz levels
(N = 8..15). Its detector is a local passive interpolation TDC whose first delay stage is a
tri-state inverter. The oscillator is a three-stage current-starved ring with binary band and
fine legs, and the loop filter is a proportional-integral filter in SystemVerilog with two gears.
The analog blocks are hand-written SPICE subcircuits on the kit's devices, one block to a file
in `cells/`. The logic is in `rtl/`, and the benches are in `benches/`.

```
 ref_in -[ref_rx]-+- ref --+-[tdc_split + copy of stop tree]- start/startb -[tdc_line: 2 x 8 coupled stages,
                  |        |                                               stage 1 tri-state, 4 res_high_po
                  |        +-[pfd: 2 kit DFFs, reset delay, sign DFF]      taps a stage = 32 tap pairs]
                  |                 ^            | lead                              | tp/tn
                  +- refb (logic clock)          v                                   v
                                   fb --+-[tdc_stop: 4-stage replica + tree]--> 32 x [tdc_comp]
                                   ^    |                                             | q[31:0]
   [divider: TSPC 2/3, 2/3, 2/3, retime] -- eoc --> logic (rtl/, PI filter) <--------+
                  ^                                   | p, band, fine (registered on eoc)
                  |                                   v
   [dco_bias: beta multiplier] -> [dco_ring: 3 starved stages, 32 bands, 512 fine] --+-[outbuf + clock gate]-> clk_out
```

## Results

Every figure below comes from a simulation of the schematic (first-cut transistors with
estimated wire loads; nothing is drawn or extracted yet). "CI run" is `.ci/run` on a clean clone
of commit 0df6d40, read from its bench logs (build/signoff/coqtile/spec/*/CORNER/): that run was
stopped before its end because the ff tran10 deck hung on its operating point
(doc/failures/loop-op-ff.md, fixed since). "whole run" is `make loop CORNER=tt CYCLES=75`,
recorded in runs/loop-tt-75.txt. The limits are the locked ones. A miss is listed in
signoff/pending.

| row | limit | tt | ss | ff | run, kind |
|---|---|---|---|---|---|
| DCO lowest frequency (dco_fmin) | <= 390 MHz | 207.2 | 237.0 | 198.4 | CI run, dco bench, schematic |
| DCO highest frequency (dco_fmax) | >= 770 MHz | 1474.8 | 1295.7 | 1788.0 | CI run, dco bench, schematic |
| DCO band overlap (dco_overlap) | >= 25 % | 56.7 | 64.5 | 48.4 | CI run, dco bench, schematic |
| DCO fine step near 750 MHz | 150-250 kHz (target) | 201.5 | 201.2 | 213.7 | CI run, dco bench, schematic |
| TDC step (tdc_step) | <= 30 ps at ss | 13.2 | 17.5 | 10.5 | CI run, tdc bench, schematic |
| TDC span, smaller side (tdc_span) | >= 100 ps at ff | 180 | 261 | 132 | CI run, tdc bench, schematic |
| TDC zero offset | within 15 ps (target, R3) | 2.4 | **-26.4** | 8.8 | CI run, tdc bench, schematic |
| TDC missing codes, nominal (tdc_missing_codes_corners) | 0 | 0 | **1** | 0 | CI run, tdc bench, schematic |
| TDC missing codes, 10 mismatch samples at tt (tdc_missing_codes) | 0 in every sample | **1 in 3 samples** | | | CI run, tdc bench, schematic |
| loop locked (lock_tt, lock: settle and tran10 both) | locked | 1, lock cycle 36 | 1, lock cycle 38 | 1 | CI run, settle: behavioural DCO and divider fitted to the corner, receiver, PFD, TDC and logic boundary on transistors |
| static phase error, cycles 140-160 (static_phase_error) | <= 50 ps | 3.2 | 8.3 | 14.2 | CI run, settle, schematic |
| 100 ps reference step at cycle 90: peak error, cycles back within 2 steps | - | 96 ps, 7 | 95 ps, 9 | 109 ps, 8 | CI run, settle, schematic |
| ten cycles on transistors from lock: N = 15 each cycle, correction of the right sign | - | yes, yes | yes, yes | yes, yes | CI run, tran10 (ff: rerun*), schematic |
| reference spur (ref_spur), DCO output, 10 cycles | <= -35 dBc | -61.0 | -46.9 | -55.6 | CI run, tran10 (ff: rerun*), schematic |
| power (power), clk_out's gate still closed | <= 70 mW at tt | 3.6 | | | CI run, tran10, schematic |
| whole transistor loop, 75 cycles (make loop) | locked | 1, lock cycle 27 | | | whole run, schematic |
| whole loop: static error, spur, worst spur over its last 20 cycles | <= 50 ps, <= -35 dBc | 20.2 ps, -65.2, -62.9 dBc | | | whole run, schematic |
| whole loop: power with clk_out driving the 300 fF spine | <= 70 mW | 5.0 | | | whole run (12 cycles after clk_en), schematic |
| bandwidth, peaking, level change, jitter | see limits | not built | | | the C++ model is not built yet |

\* rerun: the tran10 run alone at ff (and again at tt) after the operating-point fix, with the
CI run's presets and settle codes, the same decks run outside signoff with the same kit models
(tt rerun: unchanged count and sign, spur -62.9 dBc, 3.6 mW; ff: -55.6 dBc, 3.7 mW).


![DCO tuning at tt](doc/plots/dco_tuning_tt.png) ![whole transistor loop at tt](doc/plots/lock_tt.png)

## Two commands

    make loop      # the whole transistor loop at the typical corner (CORNER=ss|ff, CYCLES=165)
    make test      # builds from source, runs the measurement tests and the sign-off (what CI runs)

`make loop` runs the whole loop on transistors from the preset start, 165 reference cycles by
default (the step at cycle 90, windows at 140-160). That takes about 3.5 hours here. The
recorded run is `make loop CYCLES=75`, which covers acquisition and lock (67 minutes of ngspice
at tt). `make loop` prints the bench's figures through `signoff sim`, and exits non-zero while a
row it prints is unmet or unmeasured: model_agreement waits for the model. CI's loop bench runs
the two shorter runs that the specification allows instead: "settle" and "tran10", about 50
minutes a corner.

`make test` needs the project's sign-off command, `signoff`, which this machine has. It
also needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, the sky130A kit under
`$PDK_ROOT`, and Python 3 with numpy and pytest. `.ci/run` installs the Debian and Python
packages. Only a run whose last line is **SIGNOFF PASS** is signed off. While any row stands
in `signoff/pending`, the verdict is at best SIGNOFF OPEN, which is not a sign-off.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a block; leaves listed in `signoff/coqtile.toml`, parents (tdc, divider, dco, coqtile) included by the decks; cells/gen/ writes the TDC's netlists (`make tdc-cells`) |
| rtl/ | the loop logic (TDC decode, PI filter, output registers) and its d_cosim wrapper |
| benches/ | the dco and tdc decks, `run.py` (loop bench), behavioural blocks for the "settle" run, design decks `blk_*.sp` |
| meas/ | measurement code (edges, frequency, thermometer, phase, spur, power, lock), tested in tests/ |
| signoff/ | the configuration, the copy of the locked limits, and `pending` |
| runs/ | recorded whole-loop runs (`make loop`), failures too |
| docs/ | review table (`review.md`), design failure notes (`failures/`), plots (`plots/`, written by `plots/make_plots.py` from runs/) |
| doc/ | the second review of the plan (`design_review.rst`) |
