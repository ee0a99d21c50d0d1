# tdc bench: thresholds 1-7 read as one

**Seen.** The first sweep of the tdc bench at tt (schematic, first cut of the TDC cells) put
thresholds 1..7 all at -127.2 ps. A scan of single conversions gave code 0 at e = -130 ps and
code 7 at e = -125 ps. The decks of that sweep and of the scan were not kept.

**Cause.** The bench, not the TDC: ref's edge was at 100 ps and fb's at 100 ps + e, so for
e < -100 ps fb's pulse source got a negative delay, started high and made no rising edge;
every such conversion read code 0.

**Fix.** ref's edge at 400 ps and fb's at 400 ps + e (e down to -380 ps), transient to 1.7 ns.
benches/tdc.sp keeps these edges (`signoff sim signoff/coqtile.toml tdc --corner tt`) and runs
each conversion 1.2 ns past fb's edge.
