# tdc: the zero moves 26-32 ps between tt and ss - open at ss, -40 C

**Seen.** `signoff sim signoff/coqtile.toml tdc --corner tt` and `--corner ss` (deck
benches/tdc.sp, schematic), after the comparator and line changes of "tdc: paired thresholds from
the comparators' latch state and the line's first stage", with the start-tree trim at 14 um:
zero_ps -3 at tt and +29 at ss (target within 15 ps at every corner). Comparator 15's threshold
alone, bisected to 1 ps on the same circuit, gave +8.4 ps at ff.

**Cause.** The zero rests on the comparators' decision standing in for two line stages. The time
from a comparator's clock to the crossing of its taps at its threshold is 83 ps at tt but 62 ps at
ss and 59 ps at ff, while the start and stop paths scale by 1.31-1.34 at ss and 0.76-0.77 at ff.
At ss the taps are slower (11.6 against 17 mV/ps at the crossing) and the StrongARM, which weighs
its inputs over ~100 ps, meets its balance earlier. Its decision follows the falling tap, the input
that conducts at the clock, far more than the rising one: exchanging the first two rising taps of
a stage moved the two comparators' thresholds by ~1 ps, whereas wiring one comparator's falling
input to the neighbouring tap put its threshold on its neighbour's. The shift comes from the
process and the supply: ss with typical resistors gave the same zero (trim 6 um), and ss at 25 C
moved it by 0.6 ps.

**Attempts** (comparator 15's threshold, bisected to 1 ps on the tdc bench's circuit; trim 14 um
unless given):

| change | tt (ps) | ss (ps) | ff (ps) | spread tt-ss (ps) |
|---|---|---|---|---|
| trim 14 um (first) | -3.0 | 28.4 | 8.4 | 31 |
| trim 6 um | -10.9 | 18.4 | -0.9 | 29 |
| trim 3 um | -16.6 | 13.4 | -5.3 | 30 |
| comparator tail 4 um | -10.3 | 22.8 | | 33 |
| comparator inputs 1.68 um, replica loads 1.68 um | 6.6 | 46.6 | | 40 |
| comparator inputs 1.68 um, replica loads 0.84 um | 29.7 | 52.8 | | 23 |
| stop-tree leaves 10/20 (tdc_stop only) | -32.8 | 34.1 | | 67 |
| inputs 1.68 um, tree from replica stage 4 | -19.1 | 62.2 | -9.1 | 81 |

**Fix.** The trim on start-tree leaf 0 (tdc_split) is cut to 4 um, so the spread sits across zero:
the tdc bench (2 ps brackets) gives zero_ps -11 at tt, +15 at ss and -5 at ff, but +21 at the
slow-cold crossing (`--corner ss --at temp=-40`), which stays open. The margin at ss is nil; a
zero that tracks the corners needs a start-path delay that behaves like the comparator's decision,
which none of the changes above gave.

Under mismatch the zero spreads further: ten tt samples (`signoff sim signoff/coqtile.toml tdc
--corner tt --samples 10`) give -19 to -1 ps (sigma 6.3 ps).

**Read once latched.** The tdc bench and the blocks bench now read each conversion 2.7 ns after
fb, when every comparator has latched (tdc-late-decision.md). Read that way, the trim of 4 um gave
zero_ps -18.6 at tt, -36.6 at ss, -5.0 at ff and -26.5 at ss, -40 C, and the model's loop at ss
then sat at -39 ps, so that 600 -> 550 MHz never stayed under 50 ps for 600 cycles
(`coqtile_model --from 600 --to 550 --trace` on the ss tables of the blocks bench). The spread is
now smaller than before, so the trim was raised: at 20 um the zero was +0.5, -18.3 and +9.5 ps, at
25 um (kept) +5.5 ps at tt, -11.4 at ss, +10.8 at ff and 0 at ss, -40 C (`signoff sim
signoff/coqtile.toml tdc --corner X`, and `--corner ss --at temp=-40`, schematic), with no missing
code, steps 14.06, 18.37 and 10.85 ps and the span at ff 141.8 ps.
