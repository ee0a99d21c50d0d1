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
estimated wire loads; nothing is drawn or extracted yet). "CI run" is the `signoff run` of
`make test` on a clean clone (its build/signoff/coqtile/report.json); "whole run" is
`make loop CORNER=tt CYCLES=75`, recorded in runs/loop-tt-75.txt. Limits are the locked
ones; a miss is listed in signoff/pending.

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
LOOP_ROWS
| bandwidth, peaking, level change, jitter | see limits | not built | | | the C++ model is not built yet |


## Two commands

    make loop      # the whole transistor loop at the typical corner (CORNER=ss|ff for others)
    make test      # builds from source, runs the measurement tests and the sign-off (what CI runs)

`make test` needs the project's sign-off command, `signoff`, which this machine has. It
also needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, the sky130A kit under
`$PDK_ROOT`, and Python 3 with numpy and pytest. `.ci/run` installs the Debian and Python
packages. Only a run whose last line is **SIGNOFF PASS** is signed off. While any row stands
in `signoff/pending`, the verdict is at best SIGNOFF OPEN, which is not a sign-off.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a block; leaves listed in `signoff/coqtile.toml`, parents (tdc, divider, dco, coqtile) included by the decks |
| rtl/ | the loop logic (TDC decode, PI filter, output registers) and its d_cosim wrapper |
| benches/ | the dco and tdc decks, `run.py` (loop bench), behavioural blocks for the "settle" run, design decks `blk_*.sp` |
| meas/ | measurement code (edges, frequency, thermometer, phase, spur, power, lock), tested in tests/ |
| signoff/ | the configuration, the copy of the locked limits, and `pending` |
| runs/ | recorded whole-loop runs (`make loop`), failures too |
| docs/ | review table (`review.md`), design failure notes (`failures/`) |
