# tdc: zero offset from the comparator's decision delay

**Seen.** First full TDC at tt, e = 0 (schematic, first cut of the TDC cells): stop path = NAND,
splitter copy, replica of four line stages, tree. Code 25 at e = 0 instead of 16, i.e. the 16th
threshold ~ -125 ps. The clock reached the comparators 49 ps after tap 15 crossed, and the
StrongARM decided on taps that crossed up to ~75 ps after its clock edge. The deck behind these
figures was not kept.

**Cause.** The comparator's decision delay (tail turn-on, x/y discharge, regeneration: ~75 ps at
tt, ~1.3 line stages) is in neither path; the replica matches the line and the tree copy matches
the tree, but nothing matches the comparator. Also the start tree's MOS-cap dummies load the
leaves a little more than the real clock inputs (84 vs 69 ps a leaf).

**Fix.** The stop path leaves the replica at stage 2 (rising node of stage 2); replica stages 3-4
remain as its termination, so stage 2 sees a line stage's environment. Two line stages + tree +
comparator decision now match start tree + splitter + four line stages: code 16 at e = 0, tt.
That alone left zero_ps at -17 (tt), -34 (ss), -9 ps (ff) (`signoff sim signoff/coqtile.toml tdc
--corner tt,ss,ff`, schematic, first cut of the TDC cells): the decision delay scales like a gate
(~1.65x at ss) and the line like its ladders (~1.27x). A MOS load on the start tree's leaf 0 (nmos
14/0.15, tdc_split `Xtrim`) adds a gate-like delay to the start path only. With 16/0.15 the zero
was +2.2 (tt), -0.3 (ss), +9.1 ps (ff), from the same bench's zero_ps on the first cut. The tdc
bench prints zero_ps at every corner.

The cells written by hand since then add an untapped first line stage, so the stop path now
leaves the replica at its third stage, and the trim is 4 um (see "tdc: paired thresholds from the
comparators' latch state and the line's first stage" and "tdc: the zero moves 26-32 ps between tt
and ss").
