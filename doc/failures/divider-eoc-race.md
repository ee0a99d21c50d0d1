# divider: an early eoc raced the logic's clock

Run: first integration of the loop bench (benches/run.py, presets run at tt, 750 MHz), with eoc
taken from the last 2/3 cell's modout (see "divider: a new p set the count one cycle late").

Seen: eoc rose 8 DCO periods before fb: 10.7 ns at 750 MHz, a whole reference cycle (20 ns) at
400 MHz. In lock fb sits on ref's rise, so eoc fell 0.7 ns ahead of the logic's clock (refb, ref's
fall) at 750 MHz and on ref's rise at 400 MHz: the registers on eoc sampled codes that were
changing, and the loop's delay became one or two reference cycles depending on the level.

Cause: moving eoc early let a new p take effect in the count it starts, but broke the clocking
that the filter is designed on (one reference cycle of delay, codes set up from refb at least
7 ns before eoc; architecture, Clocking).

Fix: eoc is again the end of count before the retime flop (the first cell's modout, buffered in
div_retime), one DCO period before fb: 8.5 ns after refb at 750 MHz, 7.5 ns at 400 MHz. The
cells read p before that, so a p registered on eoc k sets the count after next (p_latch 1 for
every bit in benches/blk_div_pstep.sp at ss and ff), and a level change must load p one eoc
ahead of band and fine.
