# loop bench: the transistor runs cost three times the planned time

Runs: the loop bench at tt at its first integration (`signoff sim signoff/coqtile.toml loop
--corner tt`, benches/run.py, schematic, first cut of the TDC cells), ngspice 45, one thread. The
settle run was timed with rusage over its first 40 to 80 ns, and tran10 then had a prelude run
before its main run.

Seen: the whole deck (about 1,370 MOSFETs and 115 kit resistors, logic through d_cosim) took
69 ms an accepted time point with the 26.7 ps step cap that 50 steps a 750 MHz cycle needs, about
3.8 s a simulated ns: 165 reference cycles (3.3 us) would take about 3.5 hours, against the
architecture's 45-80 minutes. The settle deck (behavioural DCO and divider, the rest on
transistors, about 1,010 MOSFETs) took 36 minutes for 165 cycles with KLU, against a few minutes
planned.

Cause: the architecture's estimate took 9 us a device a Newton iteration; with 32 StrongARM
comparators resolving small inputs every cycle, the kit-cell PFD, divider and output buffer, and
ngspice setting trtol to 1 whenever XSPICE devices are present, the runs need about 3.2
iterations a point at 13 ms an iteration (sparse solver; 6.5 ms with KLU), and ~350 points a
reference cycle around the TDC's edges even with the step cap at 1 ns between them.

Fix: KLU in every loop deck (factor time 5x lower), the decap in the settle deck
(loop-bench-supply-ringing.md), a 1 ns step cap in settle. The runs are also shorter:

- settle and the whole loop take their reference step at the first reference rise after the
  logic's lock flag (an XSPICE flop pair switches to a copy of the reference train 100 ps later
  while both are low) and stop 51 cycles later (`stop when` on a cycle timer), in place of a
  fixed step at cycle 90 and 165 cycles;
- tran10 has no prelude run: every loop deck stops after the preamble that takes the logic
  through reset and restore, measures fb's last two rises and the receiver's delay, places the
  reference train by `alter` of its pulse source and resumes;
- the presets find the band from two probe bands and their neighbours (four short runs in
  place of five long ones), and the decks save only the nets they write.

Measured after these changes (`signoff sim signoff/coqtile.toml loop --corner tt`, the 8-core
machine at a load of 7-8): presets 2.3 min, settle 22.5 min (112 cycles: 8 of reset and
restore, the step at cycle 52, 51 after it), tran10 17.1 min (the run's 378 ns), and 18.4 min
for the model comparison's tables, which the blocks bench measures afresh at the corner: 61
CPU-minutes a corner in all, 43 without the tables. The logic now acts first on reference rise
8 instead of 3, which adds five cycles to each run. Still open: the loop bench is over its 25
minutes a corner.

Tried and rejected: trtol 7 (`set xtrtol=7`) ran the settle deck 2.2 times faster, and trtol 3
1.5 times, but the receiver's delay from ref_in to ref then varied by +-100 ps (trtol 7) and
+-20 ps (trtol 3) from cycle to cycle, against +-8 ps at trtol 1 (settle deck at tt, first 20
cycles), so the loop decks keep ngspice's trtol of 1. Device bypass (`.options bypass=1`) saved
9 % on the first 40 ns of the tran10 deck; it is not used until its effect on the TDC's timing
has been checked.

Second round, after the CI run of the first round (loop bench 61, 57 and 82 CPU-minutes at tt, ss
and ff; the whole `signoff run` 417 CPU-minutes, 117 minutes wall):

- The preamble's seven reference rises come every 5 ns in place of every 20 ns. They only clock
  the logic through reset, the register writes and the restore, and the first active rise keeps
  its place in the count (FIRST_ACTIVE_RISE = 8), so every loop deck saves about 95 ns, a
  quarter of tran10.
- tran10 starts at the presets' 750 MHz code, the code of the transistor DCO that settle's
  fitted DCO also locks to (settle ended one code from it at ff and on it at tt), so it runs
  beside settle in a second ngspice process.
- The model comparison's tables are the trajectory's only (`scope trajectory`: the DCO with five
  fine codes at the bands around 750 MHz, its settling, the TDC thresholds, the divider, PFD and
  receiver delays), made in a third process while settle and tran10 run, in place of the whole
  blocks bench's tables (18-25 minutes a corner).
- The TDC search of the blocks bench and the tdc bench take a third of their conversions
  (tdc-bench-run-time.md).

Measured (`signoff sim signoff/coqtile.toml loop --corner tt` and `--corner ff`, the 8-core
machine at a load of 4-7): tt 15.2 minutes wall and 34 CPU-minutes (presets 1.4, tran10 11.1,
settle 13.1, tables 8.5 with the TDC search before its rewrite); ff 28.4 minutes wall (presets
2.3, tran10 16.2, settle 25.3).

The settle deck's 1 ns step cap costs precision at the detector: the reference's period at the
receiver's output varies by up to +-20 ps from cycle to cycle in settle (tt and ss, CI run of
a235ad9), where tran10, with its 27 ps cap, holds it within +-0.6 ps. It is numerical, not the
receiver's. The CI run's tt loop bench stopped on it: the single stepped cycle read +78.8 ps of
the 100 ps step. The bench now reads the step as the mean shift of ten rises after it against
ten before (+95.3 ps on the same waveform). The static error is a mean over 20 cycles and the
model comparison an RMS over 40, so each carries a few ps of this.

At ff the same wobble failed the bench's own lock test in settle: single cycles read 25-27 ps
above the mean error (+14 ps), where the test allows two TDC steps (21.9 ps), so the lock and
static-error rows were not measured there although the logic flagged lock (CI runs of a235ad9
and f6be3c2).

Third round: the cause of the wobble, and settle at trtol 3.

- Cause. After `stop` and `resume`, ngspice 45 keeps no breakpoint at any source's corners: a
  pulse source 20 ns long with 50 ps edges, run with a 1 ns cap, got time points at 5.000,
  5.005, 5.015, 5.035, 5.050 ns ... around its first edge, and none within 400 ps of the edges
  at 25 and 45 ns once the run had stopped at 10 ns and resumed (with or without an `alter`);
  without the stop every period's edges were breakpoints. Every loop deck placed its train by
  `alter` at a stop after the preamble, so in settle the 1 ns cap alone bounded the steps over
  the reference's ramp.
- Runs: the settle deck at ff from a CI run's folder, 40 cycles each, the train's delay written
  into the deck in place of the stop (same placement), the reference's period at the detector
  cycle to cycle:

| settle deck variant (ff, 40 cycles) | period spread rms / max (ps) | time points |
|---|---|---|
| stop, alter, resume (as in CI), trtol 1 | 8.5 / 26.6 | 13,869 |
| the same with breakpoint sources placed by `alter` | 8.5 / 26.6 (no change) | 13,869 |
| the same, trtol 3 / trtol 7 | 23.7 / 60.5, 102 / 272 | 8,700, 6,060 |
| the same, bypass=1 (trtol 1 / 3) | 7.9 / 25.8, 28.9 / 64.6 | 15,196, 8,963 |
| no stop: ramp corners as breakpoints, trtol 1 | 0.78 / 3.6 | 15,175 |
| no stop, bypass=1, trtol 1 | 6.2 / 16.5 | 17,045 |
| no stop, breakpoints every 50 ps over the ramp, trtol 1 | 0.03 / 0.13 | 17,388 |
| no stop, breakpoints every 50 ps over the ramp, trtol 3 | 0.04 / 0.19 | 12,330 |

  The TDC codes against the error had no inversion in any of them (36-37 cycles in range), and
  the threshold between codes 17 and 18 read 31-33 ps in each.
- Fix (benches/run.py, settle): a prelude run of the preamble alone (the same circuit, with the
  train parked) measures the placement; the run itself is then written with the train's delay
  and goes through with no stop but its end. Five unloaded pulse sources put a breakpoint every
  50 ps from 100 ps before each reference ramp for 0.95 ns (the ramp, the receiver's trip and the
  TDC lines), and the run takes trtol 3 (`set xtrtol=3` before the circuit is read: ngspice
  takes trtol 1 whenever XSPICE devices are present, and `-D xtrtol=3` on the command line did
  not reach it). tran10 and the whole loop keep the stop and `alter` (no prelude of the
  transistor preamble, about 15 % of tran10): their 27 ps cap holds the spread to 0.6 ps.
- The first such runs started 224 ps (tt) and 425 ps (ss) late against the 300 ps asked. The
  prelude read the receiver's delay on the last preamble rise with no grid over it, and fb's
  rises in the preamble, under the 1 ns cap with no TDC activity yet to shorten the steps, came
  out up to 50 ps off the behavioural divider's own phase (at ss the fb periods read 19.865 ns
  where the DCO's 753.67 MHz gives 19.903 ns; in the loop, after 150 ns, fb stays within 1.4,
  0.7 and 0.4 ps of that phase at ss, tt and ff). The grid now covers the preamble's rises too (a
  PWL source with a corner every 50 ps over each), and the prelude runs with a 20 ps cap (83 s in
  place of 34 at ss): the starts read +303 ps at tt and +299.5 ps at ss (settle's first cycles,
  the loop bench's folders driven alone).
- Measured (`signoff sim signoff/coqtile.toml loop --corner ff`, the machine at a load of 6-12,
  before the preamble grid): settle locks at ff (lock cycle 13, the step at cycle 50 where it came
  at cycle 97-98 in the CI runs, mean error +10.9 and +15.2 ps with spreads of 12.0 and 11.8 ps
  over the window in two runs), its ngspice time 1,286 and 1,405 s against 1,977 s in the CI run
  of f6be3c2; at tt 1,263 s (1,455 s).
- tran10 at trtol 3 too (the same driver deck): the ff tran10 deck of a CI-like run, rerun with
  xtrtol 3 beside the bench's own at trtol 1, took 13.2 minutes against 18.5; the count (N = 15
  in all ten cycles), the correction, and the power (11.32 mW both) were the same, the spur
  -36.7 against -37.2 dBc (that run started 8 codes from lock, loop-presets-decap.md), the
  reference's period at the detector spread 1.15 ps rms against 0.65, and the ring ran 0.02 %
  slower (the error grew 4 ps a cycle more over the first cycles). The whole loop (`make loop`)
  and the level change keep trtol 1.
- Tried and rejected: settle at trtol 5 and 7 with the grid (the same 40 cycles at ff): the
  reference's period spread 0.25 and 0.14 ps, but the TDC codes against the error had 3 and 24
  inversions (none at trtol 3), for 12 and 19 % fewer time points. Settle keeps trtol 3.

Fourth round: the benches beside the transistor runs. The clean-clone runs of f4d0216 and ab7069d
read 238 and 375.6 CPU-minutes for the same work on the same kind of machine, so this round cuts
work and counts it by the runs' own ngspice times taken side by side on one day. The runs at tt
(`signoff sim signoff/coqtile.toml BENCH --corner tt`, this machine at a load of 5-8) put the
loop bench at 50.8 CPU-minutes (settle 1,430 s of ngspice, tran10 906 s, presets 143 s, the
settle prelude 88 s, the trajectory tables about 530 s), the blocks bench at 26.3 (the divider's
p-step run 461 s, tdc_cor 352 s, dco_cor 198 s, the ISF 127 s, the cold and hot DCO and TDC
tables 334 s), a tdc run at 4.6 and a dco_fine run at 3.0.

- The model comparison's DCO rows are the presets' band curve (five fine codes with the divider
  and output buffer, the curve settle's DCO is fitted to) in place of a DCO table of its own, and
  its TDC search halves only the 16th threshold to 1 ps (the 1st and 32nd serve the step and span
  rows, which this bench does not print). The model's trajectory reads tables of one band, and
  holds fb 2 ns late while the level loads, so that the restored codes reach cycle 0 unmoved
  whatever the DCO idled at before (its trajectory on full tables is unchanged to the last
  digit). The tables took 224 s of CPU against about 530 s (46 conversions against 57). The
  loop bench at tt then read step_agreement_pct 7.4 % (6.9 % before), the model's step falling
  on the run's cycle (48) where it fell three cycles later; its other figures were unchanged, and
  it took 44.1 CPU-minutes against 50.8 (the machine less loaded too: the presets' runs took 112 s
  against 143 s).
- The blocks bench's p-step run stops after the first pass through its four steps (18 counts
  in place of 24, 24 % less simulated time); `make divider-pstep` keeps the design bench's 24.
  At tt: the same latch counts (1, 1, 1), every step present, no wrong count, 227 s against
  461 s. The blocks bench at tt printed every figure as before and took 22.1 CPU-minutes against
  26.1.
- dco_fine: the band search's probes run at a 20 ps cap in place of 12 ps (their figure only
  orders bands against 750 MHz). Two further cuts were tried and taken back:
  - Probes of 20 ns hold eight cycles only above about 600 MHz once the first rise may come a
    period after 5 ns: in the clean-clone CI run of 6b6997a three of the ten mismatch samples
    probed band 7 below that, the ninth rise was not reached, and the failed measure voided
    those runs (row dco_fine_monotonic unmeasured). The probes stay 30 ns long.
  - Code runs at 55 steps a cycle in place of 69 took 144-152 s against 183 s a run at tt and
    moved the seven steps there by at most 6.4 kHz, but at ff by up to 26 kHz. The same ff deck
    (CI run of 6b6997a) read, carry by carry from 64 to 448:

| steps a cycle | steps at the seven carries, ff (kHz) | least |
|---|---|---|
| 55 | 213.3 243.2 195.3 210.1 206.0 177.8 217.0 | 177.8 |
| 69 (the bench's) | 194.7 220.4 198.1 217.3 200.9 203.5 196.7 | 194.7 |
| 92 | 193.2 195.5 197.5 208.7 203.3 204.2 201.5 | 193.2 |

    The least step, which the rows read, holds within 1.5 kHz from 69 to 92 steps, so the code
    runs keep 69; the carry into 128 still reads 25 kHz high there.
- Tried and rejected: a longer step cap in the TDC conversions. Threshold 16 and 24 bisected to
  0.06 ps at tt on the tdc bench's circuit, nine conversions each:

| conversion's step cap | threshold 16 (ps) | threshold 24 (ps) | time points | ngspice time |
|---|---|---|---|---|
| 10 ps | 5.04 | 122.20 | 5,577 | 176 s |
| 20 ps (the benches') | 5.90 | 122.20 | 3,035 | 110 s |
| 50 ps | 10.74 | 126.06 | 1,612 | 75 s |
| 100 ps | 1.21 | 129.50 | 1,309 | 61 s |
| 100 ps, trtol 1 | 6.68 | 125.64 | 2,060 | 97 s |

  Against the 10 ps cap the benches' 20 ps reads within 0.9 ps; the longer caps move the
  thresholds by up to 7 ps, half a step, for at most 45 % of the time, and with trtol 1 they stay
  within 3.4 ps for 12 % of it. The benches keep the 20 ps cap.
