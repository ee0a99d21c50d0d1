# divider: a new N arrives one count after the band and fine loaded with it

Run: benches/blk_div_pstep.sp, through `python3 benches/pstep.py --corner ss` and
`--corner ff` (records runs/divider-pstep-ss.txt and runs/divider-pstep-ff.txt). The divider runs
on the transistor DCO near 750 MHz and near 400 MHz, p comes from eoc-clocked kit flops through
kit buffers, and p steps 100, 011, 100, 111, 100.

Seen: at both corners and both frequencies every bit of a p registered on eoc k first governs
the count that starts at fb k+1, the count after next (p_latch 1 for bits 0, 1 and 2). No count
was other than the old or the new N, so the count of 8 that a staggered read would give through
011 -> 100 does not occur. The margins of the reads are:

| corner | p at the cells after eoc | after the last read of p0 | before the next read of any bit |
|---|---|---|---|
| ss | 0.42-0.51 ns | >= 0.85 ns | >= 10.4 ns |
| ff | 0.21-0.30 ns | >= 0.50 ns | >= 10.5 ns |

Cause: every cell reads its bit at or before the DCO edge that launches eoc. The third cell reads
p2 about three DCO periods before eoc, the second reads p1 about one period before, and the first
reads p0 at that edge. A new p from the eoc registers therefore misses all three reads together.
The only tight side is p0's, where the eoc buffer, the flop and the p buffer must stay longer than
the first cell's hold time. A clock tree in the logic only adds to that margin.

Fix: none is needed in the divider. The logic loads p, band and fine on the same eoc, so the new
band and fine reach the DCO one count before the new N. In a level change the count after the
change then runs the old N at the new frequency, and fb moves by (N_old / N_new - 1) x 20 ns:
1.7 ns early for 550 -> 600 MHz, 1.8 ns late for 600 -> 550 MHz, 4 ns early for 600 -> 750 MHz and
5 ns late for 750 -> 600 MHz, each many times the TDC span. The logic must register p one eoc
ahead of band and fine. The model takes p_latch 1 for every bit from the same bench.
