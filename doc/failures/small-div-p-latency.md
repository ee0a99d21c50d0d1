# divider: a new p set the count one cycle late

Run: benches/blk_div.sp at tt, 750 MHz, with eoc taken from the first cell (its end-of-count pulse,
one clk period after the cell's modout).

Seen: every interval between eoc rises was 8 + the count loaded one eoc earlier, not the count
loaded on its own eoc: a new N took effect one reference cycle after the new band and fine codes.

Cause: in a Vaucher chain every cell reads its p at the end of the count (the third cell 2 clk
periods before the first cell's modout rises, the second at that edge, the first one period
after), and the period it swallows falls in the following count. An eoc at the end of the count
comes after those reads, so p registered on it can only steer the cycle after next.

Fix: eoc is now the last cell's modout, which rises a fixed 6 clk periods before the first
cell's modout (4 clk periods before the first p read) and stays high 4 clk periods; fb is the
first cell's clk-synchronous end-of-count through the retime flop. A logic-level model of the
chain and the same bench then gave each interval as 8 + 4 p2 + 2 p1 + p0 of the p loaded on its
own eoc, for every step of a 3-bit count including 011 -> 100 and 111 -> 000.
