# tdc_split: splitter skew 4.9 ps at ss (target < 3 ps) - open

**Seen.** `signoff sim signoff/coqtile.toml tdc --corner tt,ss,ff` (deck benches/tdc.sp,
split_skew_ps = start rising minus startb falling at vdd/2): tt -0.2 ps, ff +0.4 ps, ss -4.9 ps.

**Cause.** The output pair was trimmed at tt (pmos 4.7 um against nmos 2.0 um). The two edges
come from different level-1 paths (inverter for startb, transmission gate for start) and load
ladder 0 from opposite rails; at 125 C and 1.71 V the pmos-driven rise and the TG path move
apart by ~5 ps.

**Fix (pending).** Trim on the ss/ff mean rather than tt (pmos ~4.5 um moves tt by ~+2 ps and ss
to ~-2.7 ps), or replace the TG with a second coupled inverter pair so both outputs come through
equal paths. The skew shifts ladder 0 only (thresholds 1-4); the code has no missing level at ss.

Since the line gained a first stage whose taps carry no comparators (see "tdc: paired thresholds
from the comparators' latch state and the line's first stage"), ladder 0 feeds no threshold. The
tdc bench still prints the skew: -4.8 ps at ss with the new line.
