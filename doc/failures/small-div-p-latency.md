# divider: a new p set the count one cycle late

Run: benches/blk_div.sp at tt, 750 MHz, with eoc taken from the first cell's end-of-count pulse
(`python3 benches/pstep.py --corner tt --deck benches/blk_div.sp`).

Seen: every interval between eoc rises was 8 + the count loaded one eoc earlier, not the count
loaded on its own eoc. A new N took effect one reference cycle after the new band and fine codes.

Cause: in a Vaucher chain every cell reads its p at the end of the count (the third cell about
three DCO periods before eoc, the second about one period before, the first at the DCO edge that
launches eoc), and the period it swallows falls in the following count. An eoc at the end of the
count comes after those reads, so a p registered on it can only steer the count after next.

Fix: eoc was first moved to the last cell's modout, six DCO periods earlier, and the same bench
then gave every interval from the p loaded on its own eoc. That eoc raced the logic's clock (see
"divider: an early eoc raced the logic's clock"), so eoc is again the first cell's end of count
and the latency is designed around instead. benches/blk_div_pstep.sp measures it at ss and ff
(p_latch 1 for every bit, runs/divider-pstep-ss.txt and runs/divider-pstep-ff.txt),
blk_div.sp checks every count against the p registered one eoc before it, and a level change
loads p one eoc ahead of band and fine.
