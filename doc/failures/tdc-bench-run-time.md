# tdc: the TDC benches took a third of the sign-off time

**Seen.** The CI run of the whole sign-off took 417 CPU-minutes against 200. The tdc bench
(benches/tdc.sp, run 13 times: tt, ss, ff and ten mismatch samples at tt) took 5.3-6.4 minutes a
run at tt and 14.7 at ff, against 3. The blocks bench's threshold search (`Tdc`, `tdc_thresholds`
and `tdc_scaled` in benches/blocks.py) took 430-600 s a corner for run tdc_cor and 58-84 s for
each of tdc_cold and tdc_hot, and the loop bench repeats it at every corner.

**Cause.** Each conversion is a transient of about 950 devices from its own operating point, so
that none inherits the line's or the latches' state. The tdc bench swept 16 ps steps outwards and
then bisected all 32 thresholds to 2 ps brackets (121 conversions at tt, 109 at ff); the blocks
bench swept in 8 ps steps and bisected to 2 ps (about 140 conversions). At ff, plain Newton fails
on the operating point after 100 iterations and gmin stepping follows, about 2.4 s a conversion
before its transient starts.

**Fix.** The tdc bench searches for codes rather than thresholds: each code not read yet is aimed
at between the nearest conversions below and above it, in proportion to their codes, and a code
whose neighbours come within 0.5 ps of each other without it is counted missing. Then only the
1st, 16th and 32nd thresholds, which the rows use, are halved to 1 ps brackets. The blocks bench
reads every code the same way and then halves the 1st, 16th and 32nd thresholds to 2 ps brackets,
the 12th to 20th (the codes the loop visits in lock and after a 100 ps step) to 0.55 of a mean
step and the rest to 1.1 of a step. The transient's own error is about 2 ps: the 16th threshold
moved 1.9 ps between 20 and 10 ps time steps. The cold and hot runs bisect their three anchors to
4 ps brackets. Both benches set `noopiter`, so the operating point goes straight to gmin stepping
(0.5 s at ff, 0.24 s at tt), and `bypass=1`, which skips the devices whose terminals have not
moved (a conversion of the blocks bench took 2.1 s against 3.4 s, and the 16th threshold at tt
came out the same), and they start every latch at q = 0 by `.nodeset`. The clock arrivals are
taken from conversions the search makes anyway (the first, the first at code 0 and the first at
code 32). The 40.8 ns power run stays: the quiet current depends on the phase and takes several ns
to settle (232 uA at the operating point, 112 uA 2-2.7 ns after ref fell at tt), and a 16 ns run
scaled to 50 MHz gave 0.46 mW against the whole run's 0.70 mW at tt.

Every conversion now runs 2.7 ns past fb where it ran 1.2 ns ("tdc: comparators near their
threshold latch up to 1.5 ns after their clock"), which makes each about half again as long.

**Times after the fix** (`signoff sim signoff/coqtile.toml tdc --corner X --samples 0 -j 1` and
the blocks bench's search alone on the headers of an earlier blocks run, one thread, this machine
under a load of 4-8 from other runs, CPU time):

| run | conversions before | conversions after | CPU minutes after |
|---|---|---|---|
| tdc bench, tt | 121 | 46 | 1.9 |
| tdc bench, ss | 133 | 47 | 2.1 |
| tdc bench, ff | 109 | 49 | 2.5 |
| tdc bench, tt, planted tap fault | | 53 | 2.5 |
| blocks tdc_cor, tt | 141 | 60 | 3.1 |
| blocks tdc_cor, ss | 130 | 59 | 2.7 |
| blocks tdc_cor, ff | 129 | 66 | 4.5 |
| blocks tdc_cold and tdc_hot, tt | | 10 and 15 | 0.5 and 0.7 |

**Open.** tdc_cor stays above its 1.5-minute share: reading every code takes about 35 conversions
of about 3 s each, and the read at 2.7 ns makes each half again as long as before.

**Tried and rejected (CI time, later).** A first look 1.5 ns after fb, ending the conversion there
when every comparator had regenerated to its rails (sa and sb 0.9 of the supply apart, q on the
same side), else resuming to 2.7 ns. On the blocks bench's search at tt (60 conversions, a copy
of its Tdc class driven alone) 3 conversions ended at the first look, and only 4 had every
comparator that far apart even at 2.7 ns: a comparator far from its threshold commonly rests
with one side floating part-way (the state described in tdc-late-decision.md), so a read that
ends early could not be told safe. The thresholds came out the same to 0.01 ps and the time the
same (386 and 390 s), so the change was not kept.

**Mismatch samples end with the codes (CI time).** A mismatch sample's only row is missing
codes, which the codes' pass decides; the halving of thresholds 1, 16 and 32 to 1 ps serves the
step and span rows, which hold at the corners alone. The deck reads the kit's mismatch switch
(MC_MM_SWITCH) at its operating point and, in a sample, ends after the codes, saying in its log
that its step, span and zero are then read from the codes' brackets. `signoff sim
signoff/coqtile.toml tdc --corner tt --samples 2`: the nominal run unchanged (47 conversions,
step 14.06 ps, span 193.5 ps, zero +5.5 ps), the samples 37 and 36 conversions (about 50 before),
no missing code.
