# tdc_split: start and startb 51 ps apart

**Seen.** First full TDC (scratch deck `/tmp/work-tdc/t_one.sp`, tt): with the splitter's output
inverters sized as a line stage (1.15/2.3), start rose (0.9 V) 51 ps after startb fell; the
same inverters took 166 ps (rise) and 102 ps (fall) against ~57 ps for a line stage.

**Cause.** The splitter's outputs are stage 0 of the line: each drives stage 1 (a tri-state
inverter with 2x gates) and ladder 0, whose far end is held at the idle level by stage 1 for a
whole stage delay; unlike a line stage, nothing behind it (no ladder on its left) helps the edge.
The pmos side suffers most.

**Fix.** Output inverters 2.0/4.7 (pmos trimmed for equal edges): skew -1.4 ps at 2.0/4.8 and
-9.9 ps at 2.0/5.6 (power-run part of the bench, `/tmp/work-tdc/b/pw_*.sp`, tt); the bench
prints split_skew_ps. tdc_stop's copy of the splitter has the same sizes, so the zero is unchanged.
