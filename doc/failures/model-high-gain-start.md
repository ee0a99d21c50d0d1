# model: start-up flags the lowest levels at the largest plant gain

**Seen.** `make -s -f model/model.mk MODEL_BUILD=build/model logic-bench-model`, scenario
trim_lowest_and_highest_gain: the ff tables with every band's fine span scaled by 0.88, so that
G = 1.0 at 400 MHz, end start-up with cal_fail set at 400 and 450 MHz (STATUS 0x341), and the
request for 400 MHz is refused. The unscaled ff tables (G = 1.23 measured at the locked codes of
400 MHz) start up at every level, as do the ss tables scaled to G = 0.13 at 750 MHz (trimmed
g 0.158).

**Cause.** Not isolated. The fine search of 400 MHz ended at band 2, fine 239 (400.3 MHz) at
cycle 19500, the loop then held fine within 231-242 for about 500 cycles (the lock and trim
phase), and the sequencer moved to 450 MHz with the level flagged.

**Fix.** The same scenario, on the logic as built now, starts up with no level flagged: G 1.0 at
400 MHz trims to shifts 3/6 (g 0.152) and G 0.13 at 750 MHz to shifts 0/2 (g 0.158). The logic
changed in between (the direct crossing, the frequency step at range entry taken once, lock
cleared before each trim), and this run does not isolate which change removed the fault.
