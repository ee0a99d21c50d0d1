# blocks: TDC thresholds read from back-to-back conversions

**Seen.** A first cut of the blocks bench ran its TDC conversions one after another in a single
transient, halting after each one and resuming with the next error (about 2.4 ns between
conversions), so that the operating point was found once. At tt its thresholds differed from
conversions started from the rested operating point by up to 14 ps: threshold 16 read -0.3 ps
against -7.4 ps, and threshold 19 read 51.7 ps against 37.0 ps.

**Cause.** 2.4 ns is too short for the line, the comparators and the supply to come back to rest;
each conversion inherited part of the one before. In the loop the conversions are 20 ns apart.

**Fix.** Every conversion is its own transient from the rested operating point (`Tdc.convert` in
`benches/blocks.py`). A `.nodeset` of every node from one operating point was tried to shorten
each operating point: it cut the iterations from about 180 to 7 but made each operating point
slower (ngspice took 2 to 3 s to apply 3,300 nodesets), and its device-internal nodes filled the
log with warnings (540 MB), so it was taken out.
