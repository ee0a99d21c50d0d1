# tdc: paired thresholds from the comparators' latch state and the line's first stage

**Seen.** `signoff sim signoff/coqtile.toml tdc --corner tt,ss,ff --samples 10` (deck
benches/tdc.sp, schematic): no missing code at tt, ss and ff nominal, but the smallest bin was
3.2-5.2 ps beside 14-34 ps bins (DNL 0.54-0.9 LSB), one missing code in 3 of 10 tt mismatch samples
and at ss nominal, and the zero at -26 ps at ss. At tt the narrow bins were thresholds 1-2, 3-4 and
17-18 (3.2, 3.2 and 6.4 ps).

**Split.** The tdc bench now prints every comparator's clock arrival after fb with every comparator
resolving low, at the zero and with every comparator resolving high. At tt the 32 arrivals lie within
0.1 ps of each other and move by less than 0.4 ps between the three codes, so neither the stop
tree nor a decision-dependent clock load sets the pairs. What differed was the time from a
comparator's clock to the crossing of its taps at its threshold: 76-83 ps for comparators 8-16 and
86-90 ps for comparators 17-28, a 10 ps step between two neighbours on the same line stage.

**Cause 1, comparator memory.** Each conversion of the bench starts from the operating point, where
the NAND latches behind the StrongARMs had settled to q = 1 for comparators 1, 3 and 17-31 and to
q = 0 for the others: exactly the comparators whose bins were narrow. A NAND input loads its sa or
sb node with the full channel of its nmos when the gate's output is low and with little when it is
high, so the held state unbalanced sa against sb and moved the threshold towards the last decision.
Two conversions in one transient (a code 0 or a code 32 first, then a bisection of comparator 15)
gave the 16th threshold at 6.8 ps after code 0 and 2.1 ps after code 32 at tt. In the loop, where
the latches hold the last code, this is hysteresis around lock.

**Fix 1.** sa and sb drive two equal minimum inverters, and a NOR latch follows them (tdc_comp).
The same two-conversion test gave 3.2 ps after either code (within its 0.4 ps resolution), and the
tdc bench at tt gave a least bin of 4.8 ps, now at thresholds 1-4 only (DNL 0.64 LSB).

**Cause 2, the line's first stage.** The clock-to-crossing time at threshold rose from 58 ps for
comparator 0 to ~85 ps from comparator 9 on. The splitter's strong outputs give ladder 0 sharper,
more saturated tap waveforms than a line stage gives its ladder, and the StrongARM, which decides
over a window of ~80 ps, weighs a sharper input differently; the line's edges take about two
stages to reach their own shape.

**Fix 2.** One more tri-state stage at the start of the line whose taps carry no comparators, so
that taps 0-31 come from stages 2-9. tdc_stop's replica gets the same stage and starts the tree at
its third stage, so the 16th threshold keeps its place. The tdc bench (2 ps brackets, start-tree
trim 4 um, see "tdc: the zero moves 26-30 ps between tt and ss") gives:

| corner | step (ps) | least bin (ps) | largest bin (ps) | DNL (LSB) | missing codes |
|---|---|---|---|---|---|
| tt | 14.1 | 8.0 | 18.0 | 0.43 | 0 |
| ss | 18.6 | 12.0 | 24.0 | 0.36 | 0 |
| ff | 10.9 | 6.0 | 16.0 | 0.47 | 0 |

Ten tt mismatch samples (`signoff sim signoff/coqtile.toml tdc --corner tt --samples 10`) have no
missing code. Their least bin is 2-10 ps and their largest DNL 0.42-0.85 LSB, so the margin to a
missing code under mismatch is small.

At the slow-cold crossing (`signoff sim signoff/coqtile.toml tdc --corner ss --at temp=-40`) the
thresholds no longer reverse: step 18.9 ps, least bin 14 ps, DNL 0.27 LSB, no missing code.
