# tdc_split: start and startb 51 ps apart

**Seen.** First full TDC at tt (schematic, first cut of the TDC cells): with the splitter's
output inverters sized as a line stage (1.15/2.3), start rose (0.9 V) 51 ps after startb fell;
the same inverters took 166 ps (rise) and 102 ps (fall) against ~57 ps for a line stage. The
deck behind these figures was not kept.

**Cause.** The splitter's outputs are stage 0 of the line: each drives stage 1 (a tri-state
inverter with 2x gates) and ladder 0, whose far end is held at the idle level by stage 1 for a
whole stage delay; unlike a line stage, nothing behind it (no ladder on its left) helps the edge.
The pmos side suffers most.

**Fix.** Output inverters 2.0/4.7 (pmos trimmed for equal edges). Trials gave a skew of -1.4 ps
at 2.0/4.8 and -9.9 ps at 2.0/5.6 (split_skew_ps from the power part of `signoff sim
signoff/coqtile.toml tdc --corner tt`, schematic, first cut of the TDC cells). tdc_stop's copy of
the splitter has the same sizes, so the zero is unchanged. The ss skew is in "tdc_split: splitter
skew 4.9 ps at ss".
