# div_tspc23: the first cell never divided by 3

Run: benches/blk_div_tspc.sp at tt (the cell alone with p = 1 and p = 0, its divider loads), then
benches/blk_div.sp at tt. Both are design decks, run at a corner with
`python3 benches/pstep.py --corner tt --deck DECK`.

Seen: the cell divided by 2 whatever p was. In the divider bench p0 had no effect, so N came out
8, 10, 12 and 14 only.

Cause: the clocked pFET of the fo flop's stage-1 AOI gate sat at the supply end of its pull-up
stack. In the swallow state (fo = 0, m = 1, p = 1) the AOI output a1 is low, while the internal
node between the fo pFET and the m||p pFETs sits at vdd. At the next rising clock edge m falls,
its pFET connects that node to a1, and charge sharing lifted the dynamic a1 to about 0.7 V during
the clock-high phase. That was enough to discharge the precharged stage-2 node, so fo rose one
period early.

Fix: in all three TSPC flops the clocked pFET is now the one next to the stage-1 output, so with
the clock high the whole pull-up network is cut off from the output and no charge reaches it.
blk_div.sp then counted every N from 8 to 15 at tt, and blk_div_tspc.sp gives ratios of 3 and 2
at every clock from 750 MHz to 1.8 GHz at ss.
