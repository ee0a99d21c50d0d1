# tdc: paired thresholds - a missing code in one mismatch sample - open

**Seen.** `signoff sim signoff/coqtile.toml tdc --corner tt,ss,ff --samples 10` (deck
benches/tdc.sp): no missing code at tt, ss, ff nominal, but the smallest bin is 5.2 ps (tt),
3.2 ps (ss), 4.8 ps (ff) against a 10-18 ps mean step, next to a 19-34 ps bin (DNL 0.7, 0.9, 0.54
LSB). Under mismatch the narrow bin closes: tt sample 4 has one missing code (step_min 0), samples
5 and 7 have 1.6 ps bins. At tt the worst pair is thresholds 16-17 (2.4, 7.6 ps; then 26.4, 45.6);
the line alone, without comparators, gives regular tap crossings (11-16 ps a tap).

After the NAND fix of tdc-stop-return.md the same run at ss gives one missing code (step_min 0,
zero -26.4 ps), so the locked row tdc_missing_codes_corners fails at ss as well.

**Cause (not yet isolated).** The comparators decide ~75 ps after their clock while the taps are
still moving, so a threshold depends on the tap waveform over that window, not on the crossing
alone. Candidates: (1) comparator kickback onto the ladder, which depends on how many
neighbouring comparators resolve each way; (2) clock skew that depends on the decisions
(the leaf that feeds comparators 16-23 sees a different load when they all resolve low), which
would put the step at the 16/17 leaf boundary where it is seen; (3) start and stop trees firing
together near e = 0 and drooping the shared supply.

**Next.** Rerun tt with the comparators' clocks from one ideal-strength net (a scratch test only),
then with the supply resistor at 10 mohm, to split (2) and (3) from (1); fix by retiming (clock each
comparator from its own branch resistor at the root) or by a kickback-shielding input stage.
