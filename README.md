# coqtile

coqtile is an all-digital PLL hard macro on SKY130 (sky130A, 1.8 V devices) that clocks one
processor tile. It locks to a 50 MHz reference and gives 400 to 750 MHz in 50 MHz levels
(N = 8..15), and the tile's power manager moves it between levels while the tile runs. Its
detector is a local passive interpolation TDC whose first delay stage is a tri-state inverter.
The oscillator is a three-stage current-starved ring with binary band legs and a segmented fine
DAC. The loop logic calibrates every level at start-up (band search and fine set by counting,
gain trim), filters the TDC error in a proportional-integral filter with two gears, keeps the
gain trimmed while it tracks, follows drift by band steps and changes levels from stored codes.
The analog blocks are hand-written SPICE subcircuits on the kit's devices, one block to a file
in `cells/`; the logic is SystemVerilog in `rtl/`; the benches are in `benches/`, and the C++
event-driven loop model, built around the Verilated logic, is in `model/`.

```
 ref_in -[ref_rx]-+- ref --+-[tdc_split + copy of stop tree]- start/startb -[tdc_line: front stage + 8 coupled
                  |        |                                               stage pairs, stage 1 tri-state,
                  |        +-[pfd: 2 kit DFFs, reset delay, arbiter]       4 res_high_po taps a stage]
                  |                 ^            | lead                              | tp/tn (32 pairs)
                  +- refb (logic clock)          v                                   v
                                   fb --+-[tdc_stop: 5-stage replica + tree]--> 32 x [tdc_comp: StrongARM, NOR latch]
                                   ^    |                                             | q[31:0]
   [divider: TSPC 2/3, 2/3, 2/3, retime] -- eoc --> logic (rtl/): sequencer, PI filter, trim, <--+
                  ^                                  drift, registers | p, band, fine (on eoc)
                  |                                                   v
   [dco_bias: beta multiplier] -> [dco_ring: 3 starved stages, 32 bands, 512 fine] --+-[outbuf + clock gate]-> clk_out
```

## Results

Every figure is a simulation of the schematic (transistors with estimated wire loads; nothing
is drawn or extracted yet) or of the loop model. The runs are
`.ci/run` on a clean clone of commit 56a8450 ("CI run", read from its bench logs), the loop
model's runs on provisional tables ("model run"), and the blocks bench's own estimate.
The limits are the locked ones. A miss, and every part not yet built, is listed in
`signoff/pending`.

| row | limit | tt | ss | ff | run, kind |
|---|---|---|---|---|---|
| DCO lowest frequency (dco_fmin) | <= 390 MHz | 215.7 | 246.3 | 207.0 | CI run, dco bench, schematic |
| DCO highest frequency (dco_fmax) | >= 770 MHz | 1497.8 | 1320.3 | 1810.1 | CI run, dco bench, schematic |
| DCO band overlap (dco_overlap) | >= 25 % | 54.1 | 61.7 | 44.5 | CI run, dco bench, schematic |
| DCO fine step at 750 MHz | 150-250 kHz (target) | 201.2 | 202.5 | 208.9 | CI run, dco bench, schematic |
| least fine step at the carries, nominal (dco_fine_monotonic_corners) | >= 20 kHz | 262 | 296 | 144 | CI run, dco_fine deck, schematic |
| least fine step, 10 mismatch samples at tt (dco_fine_monotonic) | >= 20 kHz | 141 (worst sample) | | | CI run, dco_fine deck, schematic |
| TDC step (tdc_step) | <= 30 ps at ss | 14.07 | 18.65 | 10.90 | CI run, tdc bench, schematic |
| TDC span, smaller side (tdc_span) | >= 100 ps at ff | 213 | 267 | 159 | CI run, tdc bench, schematic |
| TDC zero offset | within 15 ps (target) | -11 | +15 | -5 | CI run, tdc bench, schematic |
| TDC missing codes, nominal (tdc_missing_codes_corners) | 0 | 0 | 0 | 0 | CI run, tdc bench, schematic |
| TDC missing codes, 10 mismatch samples at tt (tdc_missing_codes) | 0 | 0 in every sample | | | CI run, tdc bench, schematic |
| loop locked (lock_tt, lock) | locked | 1, lock cycle 9 | 1, lock cycle 28 | 1, lock cycle 19 | CI run: settle (behavioural DCO and divider fitted to the corner, the rest on transistors) and tran10 (all transistors) |
| largest excursion after the +300 ps start | - | +198 ps, cycle 1 | +204 ps, cycle 1 | +191 ps, cycle 1 | CI run, settle, schematic |
| static phase error (static_phase_error) | <= 50 ps | 8.7 | 14.8 | 1.2 | CI run, settle, schematic |
| 100 ps reference step: peak, cycles back within 2 steps | - | 105 ps, 10 | 120 ps, 16 | 107 ps, 8 | CI run, settle, schematic |
| model against transistors on the step (model_agreement) | <= 20 % | 11.6 | 9.3 | 5.5 | CI run, settle and model |
| ten cycles on transistors: N = 15 each cycle, correction sign | - | yes, yes | yes, yes | yes, yes | CI run, tran10, schematic |
| reference spur (ref_spur) | <= -35 dBc | -47.0 | -45.7 | -44.3 | CI run, tran10, schematic |
| power with clk_out driving the 300 fF spine (power) | <= 70 mW at tt | 5.14 | | | CI run, tran10, schematic |
| logic bench: failures, scenarios; reset test unknown bits | 0, >= 6; 0 | 0, 19; 0 | | | logic bench, model on the ss and ff tables |
| bandwidth min / max (bw_min, bw_max) | 1-3 MHz | 1.53 / 2.25 | 1.28 / 2.41 | 1.82 / 2.40 | model run, provisional tables |
| peaking (peaking) | <= 1.5 dB | 0.91 | 0.83 | 1.09 | model run, provisional tables |
| level change 600 -> 750 -> 600 (level_settle) | <= 4 us | 0.21 | 0.25 | 0.67 | model run, provisional tables |
| level change after a drift band step (level_settle_drift) | <= 4 us | 1.33 | 1.43 | 1.65 | model run, provisional tables |
| drift band step in lock (band_step_error) | <= 50 ps | 19.5 | 46.5 | 35.8 | model run, provisional tables |
| cold trim, hot plant (bw_hot_min / bw_hot_max, peaking_hot) | 1-3 MHz, 1.5 dB | | 1.48 / 2.07, 0.95 | | model run, provisional tables |
| random jitter, 10 kHz-25 MHz (jitter) | <= 15 ps at ss | | 9.67 | | model run (estimate), provisional tables |
| DCO phase noise at 1 MHz (design target -92 dBc/Hz at ss) | - | -71.3 | **-72.5** | -70.4 | blocks bench estimate (ISF and .noise), schematic |

The "model run" rows were made on provisional tables typed in from recorded runs
(`tests/cases/tables_tt.txt`, `tables_ss_provisional.txt`, `tables_ff_provisional.txt` and
`tables_ss_cold.txt` say which) and are recorded in `runs/model-provisional-*.txt`. On the tables that the blocks bench measures at each
corner, the DCO's estimated phase noise is about 20 dB above its budget, dominated by flicker in
the bias, and the model's start-up then never flags lock, so no model row is measured from
them yet (doc/failures/blocks-dco-bias-flicker.md). Those rows stay in `signoff/pending`.

![DCO tuning at tt](doc/plots/dco_tuning_tt.png) ![phase noise by source](doc/plots/phase_noise_by_source.png)
![level change 600 -> 750 -> 600](doc/plots/level_change_600_750_600.png) ![first transistor loop at tt](doc/plots/lock_tt.png)

## Commands

    make model     # block benches at the corner, tables, the C++ loop model (CORNER=tt|ss|ff, FROM=600, TO=750)
    make test      # builds from source, runs the tests and the sign-off (what CI runs)

`make model` runs the blocks bench through `signoff sim` at one corner: the DCO table, TDC
thresholds, divider, PFD and receiver delays, the DCO's impulse sensitivity and noise, then the
model's start-up, trim, bandwidth, level changes and jitter, about 20 minutes of ngspice a corner.
`make test` takes about 110 minutes on 8 cores.

`make loop CORNER=tt` runs the whole transistor loop (every block on transistors, the logic
through d_cosim) from the preset start until 51 cycles after its reference step. It takes about
3.8 s of ngspice a simulated ns, so about three hours a corner; `CYCLES=N` caps the run. Its
output is recorded in `runs/loop-CORNER-CYCLES.txt`. `make logic-bench` runs the logic bench and
the reset test alone (about a minute), and `make divider-pstep` the divider's p-step records.

## Tools

`make test` needs the project's sign-off command, `signoff`, which judges every figure against
the locked limits. Only a run whose last line is **SIGNOFF PASS** is signed off; while any row
stands in `signoff/pending`, the verdict is at best SIGNOFF OPEN, which is not a sign-off. The
rest: ngspice 45 with XSPICE d_cosim, Verilator 5, Icarus Verilog, g++, the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy and pytest (`.ci/run` installs the Debian and Python packages),
and matplotlib for the plots.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a block; leaves listed in `signoff/coqtile.toml`, parents (tdc, divider, dco, coqtile) included by the decks |
| rtl/ | the loop logic and its d_cosim wrapper |
| model/ | the C++ loop model, its tests and the logic bench |
| benches/ | the dco, dco_fine and tdc decks, `run.py` (loop bench) and `blocks.py` (blocks bench), behavioural blocks for the settle run, design decks `blk_*.sp` |
| meas/ | measurement code, tested in tests/ |
| tests/ | measurement tests, the logic's unit benches and reset test (tests/logic), planted faults (tests/faults), test inputs (tests/cases) |
| signoff/ | the configuration, the copy of the locked limits, and `pending` |
| runs/ | recorded runs (whole loop, divider p-step, DCO table), failures too |
| doc/ | the blocks (`blocks.md`), the logic (`logic.md`) and the model (`model.md`); the design review (`design_review.rst`), failure notes (`failures/`) and plots (`plots/`) |
