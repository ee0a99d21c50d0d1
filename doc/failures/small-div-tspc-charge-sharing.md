# div_tspc23: the first cell never divided by 3

Run: a single div_tspc23 with p = 1 and modin = 1 on a 750 MHz clock through kit inverters, tt
(then benches/blk_div.sp at tt).

Seen: the cell divided by 2 whatever p was; in the divider bench p0 had no effect, so N came out
8, 10, 12, 14 only.

Cause: the clocked pFET of the fo flop's stage-1 AOI gate sat at the supply end of its pull-up
stack. In the swallow state (fo = 0, m = 1, p = 1) the AOI output a1 is low, while the internal
node between the fo pFET and the m||p pFETs sits at vdd. At the next rising clock edge m falls,
its pFET connects that node to a1, and charge sharing lifted the dynamic a1 to ~0.7 V during the
clock-high phase, enough to discharge the precharged stage-2 node: fo rose one period early.

Fix: in all three TSPC flops the clocked pFET is now the one next to the stage-1 output, so with
the clock high the whole pull-up network is cut off from the output and no charge reaches it.
The same single-cell run then divided by 3, and blk_div.sp counted every N from 8 to 15 at tt.
