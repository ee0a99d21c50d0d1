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
in `cells/`; the TDC's delay lines are also drawn (`layout/`, Magic) and simulated extracted in
every bench that uses the TDC; the logic is SystemVerilog in `rtl/`; the benches are in
`benches/`, and the C++ event-driven loop model, built around the Verilated logic, is in `model/`.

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

The TDC's delay lines (tdc_line) are drawn, and every bench that uses the TDC (tdc, blocks,
loop) simulates their extraction (Magic, capacitance only); every other block is a simulation of
its schematic (transistors with estimated wire loads), and the model rows come from the loop model
fed by those block benches. "extracted lines" below marks a figure that rests on the drawn lines.
The runs are `.ci/run` on a clean clone of commit 8f459df ("CI run", read from its bench logs and
`build/signoff/*/spec/values.csv`; `signoff/tdc_line.toml` SIGNOFF PASS and `signoff/coqtile.toml`
SIGNOFF OPEN, every failed row on the pending list, 24.8 minutes wall and 142 CPU-minutes for the
sign-off run on 8 cores and 31.7 minutes for the whole CI run; the DCO and TDC figures
equal those of the CI runs of ed2d855 and 5cf1a22),
`make loop` at tt, ss and ff and `make level-change` at tt (runs/, the benches of ab7069d, 9c08c03
and b3ef795, schematic lines), `make crossings` (runs/, extracted lines) and the logic's flow
(runs/flow.txt, routed). The limits are the locked ones. A miss, and every part not yet built, is
listed in `signoff/pending`. doc/datasheet.md holds every locked row with its figure at each
corner, its margin, its run and its kind, generated from the CI run's reports.

| row | limit | tt | ss | ff | run, kind |
|---|---|---|---|---|---|
| DCO lowest frequency (dco_fmin) | <= 390 MHz | 204.1 | 232.2 | 203.6 | CI run, dco bench, schematic; missed at ff, 125 C (corner-closure) |
| DCO highest frequency (dco_fmax) | >= 770 MHz | 1466 | 1382 | 1619 | CI run, dco bench, schematic |
| DCO band overlap (dco_overlap) | >= 25 % | 55.5 | 55.0 | 56.3 | CI run, dco bench, schematic |
| DCO fine step at 750 MHz | 150-250 kHz (target) | 189.9 | 193.3 | 205.7 | CI run, dco bench, schematic |
| least fine step at the carries, nominal (dco_fine_monotonic_corners) | >= 20 kHz | 249 | 281 | 195 | CI run, dco_fine deck, schematic |
| least fine step, 10 mismatch samples at tt (dco_fine_monotonic) | >= 20 kHz | 150 (worst sample) | | | CI run, dco_fine deck, schematic |
| DCO phase noise at 1 MHz (design target -92 dBc/Hz at ss) | - | -88.6 | **-89.6** | -87.5 | CI run, blocks bench (ISF and .noise, estimate), schematic |
| drawn lines: drc, lvs, extraction; mean tap step, comparator input loads (line_tap_step) | clean; 10-26 ps | clean; 19.2 | 24.7 | 15.0 | CI run, `signoff/tdc_line.toml`, extracted |
| TDC step (tdc_step) | <= 30 ps at ss | 17.14 | 22.32 | 13.36 | CI run, tdc bench, extracted lines |
| TDC span, smaller side (tdc_span) | >= 100 ps at ff | 243 | 332 | 180 | CI run, tdc bench, extracted lines |
| TDC zero, read once latched | within 15 ps (target) | +2.0 | -12.6 | +14.5 | CI run, tdc bench, extracted lines; with inverter drivers: in the macro the receiver and the retime flop move it earlier |
| TDC missing codes, nominal and 10 samples (tdc_missing_codes, _corners) | 0 | 0, 0 in every sample | 0 | 0 | CI run, tdc bench, extracted lines |
| bandwidth min / max (bw_min, bw_max) | 1-3 MHz | 1.54 / 2.05 | 1.23 / 1.84 | 1.32 / 2.07 | CI run, blocks bench, model (extracted lines' TDC) |
| peaking (peaking) | <= 1.5 dB | 0.76 | 0.72 | 0.73 | CI run, blocks bench, model |
| level change 600 -> 750 -> 600 (level_settle) | <= 4 us | 0.29 | 0.31 | 0.35 | CI run, blocks bench, model |
| level change after a drift band step (level_settle_drift) | <= 4 us | 0.75 | 0.85 | 0.31 | CI run, blocks bench, model |
| drift band step in lock (band_step_error) | <= 50 ps | 24.8 | 20.2 | 23.1 | CI run, blocks bench, model |
| cold trim, hot plant (bw_hot_min / bw_hot_max) | 1-3 MHz | 1.39 / 2.46 | 1.18 / 1.98 | 1.09 / 1.93 | CI run, blocks bench, model |
| peaking in the same cases (peaking_hot) | <= 1.5 dB | 0.76 | 0.87 | 0.93 | CI run, blocks bench, model |
| random jitter, 10 kHz-25 MHz (jitter at ss, jitter_corners at tt and ff) | <= 15 ps | **18.5** | **17.1** | **26.9** | CI run, blocks bench, model (estimate, sum by source) |
| spur in lock with tracking on (lock_spur) | <= -35 dBc | not measured yet | | | the model's in-lock time run is not built |
| level change after a trim at another temperature (level_settle_hot) | <= 4 us | not measured yet | | | the model prints these cases as notes only |
| cold start, eight levels | ~3 ms (target) | 11.1 ms | 11.1 ms | 11.1 ms | CI run, blocks bench, model |
| loop locked (lock_tt, lock) | locked | 1, lock cycle 30 | 1, lock cycle 36 | 1, lock cycle 11 | CI run: settle (behavioural DCO and divider fitted to the corner, the rest on transistors, extracted lines) and tran10 |
| static phase error (static_phase_error) | <= 50 ps | 16.5 | 9.2 | 14.2 | CI run, settle, extracted lines; the settle run's behavioural divider drives fb with an ideal edge. The divider's retime flop drives it more slowly, which moves the TDC's lock point earlier (fb ahead of ref), so the transistor loop's static error differs from these figures |
| 100 ps reference step: peak, cycles back within 2 steps | - | 131 ps, 9 | 140 ps, 11 | 109 ps, 5 | CI run, settle, extracted lines |
| model against transistors on the step (model_agreement) | <= 20 % | 7.3 | 12.8 | 8.7 | CI run, settle and model |
| ten cycles on transistors: N = 15 each cycle, correction sign | - | yes, yes | yes, yes | yes, yes | CI run, tran10, extracted lines |
| reference spur (ref_spur) | <= -35 dBc | -57.7 | -51.5 | -65.4 | CI run, tran10, extracted lines |
| power of the transistor blocks with clk_out driving the 300 fF spine (power) | <= 66 mW at tt | 10.8 | 10.4 | 11.4 | CI run, tran10, extracted lines |
| whole loop on transistors from the preset start: lock cycle, static error, spur, power | - | 16, 4.9 ps, -64.7 dBc, 10.8 mW | 31, 9.6 ps, -62.0 dBc, 10.4 mW | 9, 26.6 ps, -60.3 dBc, 11.3 mW | `make loop CYCLES=120`, runs/, schematic lines |
| the same run against the model (the row holds settle's) | <= 20 % | 13.7 | **25.1** | 13.9 | `make loop CYCLES=120`, runs/, schematic lines and model |
| one level change 600 -> 750 MHz on transistors: DCO cycles a fb period, largest error, under 50 ps after | - | 12 then 15, -205 ps, 0.48 us | | | `make level-change`, runs/, schematic lines |
| logic bench: failures, scenarios; reset test unknown bits | 0, >= 6; 0 | 0, 27; 0 |  |  | CI run, logic bench, model on the ss and ff tables |
| routed logic: setup and hold slack, route violations, power (flow_setup, flow_hold, flow_violations, logic_power) | >= 0, >= 0, 0, <= 4 mW at tt | **-2.49 ns**, **-0.089 ns**, **25 violations** and 0 antenna nets, **5.11 mW** in lock |  |  | routed run of 546d7c1 (flow/run.py to the end, runs/flow.txt, slow and fast Liberty, 5 % derate, gate-level activity at tt), not in the CI run |

The model rows come from the tables that the blocks bench measures at each corner. The DCO's
bias path was redesigned for flicker (a larger, filtered beta-multiplier core and a large ibn
diode), which brought its phase noise from about -72 to -89.6 dBc/Hz at 1 MHz at ss, 2.4 dB short
of the budget, so the jitter misses by 0.85 ps at ss and by more at tt and ff
(doc/failures/blocks-dco-bias-flicker.md). The DCO draws about 8.5 mW.

The drawn lines carry more wiring than the schematic's estimates (2.1 fF a tap, 6.7 fF a stage
node), so the TDC step grew from 14.1 to 17.1 ps at tt and from 18.4 to 22.3 ps at ss, within
the 30 ps row; the stop path's replica stages now carry loads taken from the extraction and the
start trim re-centres the zero (doc/failures/tdc-layout-wire-loads.md). With the new TDC tables
the gain trim's short runs at D = 1 let the DCO's flicker put one level at 3.12 MHz; the trim now
doubles D until a run takes at most 24 cycles (doc/failures/logic-trim-noise.md). The whole
transistor loop runs in runs/ were recorded before the lines were drawn.

The loop logic was rebuilt for timing and size (design review, fourth and fifth rounds). The
filter, its integrator and the codes p, band and fine run on eoc from the TDC code of the fb
before it; the integrator takes the code registered on the edge before, so only fine's sum sits
after the code, on three signed shifted terms (a ladder of 1/16 steps), two carry-save rows and
a kept prefix carry, every other operand a register. The gear is decided on the eoc side from the
codes it filters, and lock is flagged only with the narrow gear in force. The refb side
(sequencer, searches, trim, tracking, drift, registers) reaches the eoc side only by a held
request word and two-flop synchronisers and reads it back by a snapshot, one module a function,
with no product of two variables, its one-shot arithmetic in registered stages or on one shared
serial datapath, its idle functions behind the kit's clock gates. The logic went from 17,751 to
11,433 cells (Yosys with ABC). The register port's read is registered, which took the worst
setup path of the routed run of 0653a1d (-7.5 ns, reg_rdata's clock to output) away; the routed
run of 546d7c1 misses setup by 2.5 ns and hold by 0.09 ns, leaves 25 route violations and draws
5.11 mW, and a routed run takes 44-80 minutes on 2-3 cores, so the routed flow is not yet a bench
of the CI run (runs/flow.txt, doc/failures/flow-route-time.md, signoff/pending).

The crossings beyond the three corners (runs/crossings.txt) hold every TDC and DCO row but one:
at ff and 125 C the DCO's lowest band runs at 399.8 MHz (1.71 V) and 423.2 MHz (1.89 V), so 400 MHz
has no band there and the start-up flags it in cal_fail (doc/failures/dco-lowest-band-hot.md).

![DCO tuning](doc/plots/dco_tuning.png) ![phase noise by source at ss](doc/plots/phase_noise_by_source.png)
![level change 600 -> 750 -> 600](doc/plots/level_change_600_750_600.png) ![settle run at tt](doc/plots/lock_tt.png)

## Commands

    make model     # block benches at the corner, tables, the C++ loop model (CORNER=tt|ss|ff, FROM=600, TO=750)
    make test      # builds from source, runs the tests and the sign-off (what CI runs), then the datasheet

`make model` runs the blocks bench through `signoff sim` at one corner: the DCO table, TDC
thresholds, divider, PFD and receiver delays, the DCO's impulse sensitivity and noise, then the
model's start-up, trim, bandwidth, level changes and jitter, 10-28 CPU-minutes a corner. It
prints every row of the bench and then ends with make's error, because the jitter rows (and the
rows not built yet) are missed at every corner: signoff sim's exit status 2 says that a row
failed, and the rows above it in its output say which (signoff/pending).
`make tdc-gds` draws the TDC lines with Magic (layout/tdc_line.tcl, build/gds/tdc_line.gds) and
runs signoff's drc, lvs and extraction of them from `signoff/tdc_line.toml`; every other target
that simulates the TDC draws the lines first. `make tdc-png` redraws the layout plot.
`make test` takes 40-80 minutes on 8 cores, as the machine's speed goes: the whole CI run took
38.2 minutes wall and 184 CPU-minutes (the sign-off run 33.3 and 179), within the budget of 45
minutes and 200 CPU-minutes, where the CI run of ed2d855 took 69.8 and 347 for the sign-off run
on a slower day. It runs the logic's unit testbenches too (`make logic-unit`, about a minute).

`make loop CORNER=tt` runs the whole transistor loop (every block on transistors, the logic
through d_cosim) from the preset start until 51 cycles after its reference step. It takes about
3.8 s of ngspice a simulated ns, so about three hours a corner; `CYCLES=N` caps the run. Its
output is recorded in `runs/loop-CORNER-CYCLES.txt`. `make level-change CORNER=tt` runs one level change
on transistors: every block, started in lock at 600 MHz, the presets switched to 750 MHz's level,
which the d_cosim wrapper writes as software would (about an hour and a half; recorded in
`runs/level-change-CORNER.txt`). `make logic-bench` runs the logic bench and
the reset test alone (about a minute), `make divider-pstep` the divider's p-step records, and
`make crossings` the dco, dco_fine and tdc benches at the crossings beyond the three corners.

`make flow` takes the loop logic through the kit's stock OpenROAD flow (sky130hd, slow and fast
corners, 5 % derate; flow/), prints its slack, route violations, antenna nets, power, cells by
function and the code path's arrival, and records them in runs/flow.txt. It is not yet a bench of
the sign-off run: it takes about 44 minutes on 3 cores against the bench's 20 on 2, and misses
setup at the slow corner (signoff/pending). After a whole sign-off run, `make datasheet RUN="..."` writes
doc/datasheet.md from signoff's own reports (doc/make_datasheet.py), `make kit` writes the
integration kit's level and start-up tables from the run's tables (kit/make_kit.py), and `make
plots` redraws the plots in doc/plots/ from the same run. The integration kit (kit/) holds the
pin list, the register map, the level and start-up tables and the model's C++ API with an
example and its test.

## Tools

`make test` needs the project's sign-off command, `signoff`, which judges every figure against
the locked limits. Only a run whose last line is **SIGNOFF PASS** is signed off; while any row
stands in `signoff/pending`, the verdict is at best SIGNOFF OPEN, which is not a sign-off. The
rest: ngspice 45 with XSPICE d_cosim, Verilator 5, Icarus Verilog, Magic and Netgen, Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, g++, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest (`.ci/run` installs the Debian and
Python packages), matplotlib for the plots, and KLayout's Python module (`$PYTHON_EXE`) for the
layout plot.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a block; leaves listed in `signoff/coqtile.toml`, parents (tdc, divider, dco, coqtile) included by the decks |
| layout/ | the drawn TDC lines' layout script (Magic) and its plot |
| rtl/ | the loop logic and its d_cosim wrapper |
| flow/ | the logic's OpenROAD flow: configuration, constraints and the script the `flow` bench runs |
| kit/ | the integration kit: pins, registers, level and start-up tables, the model's C++ API and example |
| model/ | the C++ loop model, its tests and the logic bench |
| benches/ | the dco, dco_fine and tdc decks, `run.py` (loop bench) and `blocks.py` (blocks bench), behavioural blocks for the settle run, design decks `blk_*.sp` |
| meas/ | measurement code, tested in tests/ |
| tests/ | measurement tests, the logic's unit benches and reset test (tests/logic), planted faults (tests/faults), test inputs (tests/cases) |
| signoff/ | the configurations (`coqtile.toml`, every row; `tdc_line.toml`, the drawn lines; `crossings.toml`, outside CI), the copy of the locked limits, and `pending` |
| runs/ | recorded runs (whole loop, divider p-step, DCO table), failures too |
| doc/ | the datasheet (`datasheet.md`, generated) and its generator, the blocks (`blocks.md`), the logic (`logic.md`) and the model (`model.md`); the design review (`design_review.rst`), failure notes (`failures/`) and plots (`plots/`) |
