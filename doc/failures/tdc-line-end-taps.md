# tdc_line: last stage's taps bunched up

**Seen.** Line with 32 comparators, tt, schematic, first cut of the TDC cells, start from kit
inverters, tap crossing times tp[i] = tn[i]. With the line ending at stage 8, the last four steps
were 6.4, 4.8, 3.1, 1.8 ps against ~15 ps elsewhere; with one dummy stage pair and a dummy ladder
after stage 8, still 14.4, 13.1, 10.3, 7.1 ps. The deck behind this note's figures was not kept.

**Cause.** Each ladder feeds a stage node forward from the previous node (1.5 kohm per ladder,
~1.2 mA while the two ends differ). A stage node with no ladder on its right is not held back
by a later, not-yet-switched node, so it switches early; one dummy stage with no ladder of its
own switches early in turn and unloads stage 8. A nine-stage trial showed the bunching
moves with the end of the line and does not decay inside one stage.

**Fix.** Two dummy stage pairs (9, 10) with coupling and dummy ladders, no comparators. Last
stage steps now 15.5, 15.4, 13.9, 11.6 ps (tt, wn 1.0 trial); same scheme in the stop replica.
The tdc_line written by hand since keeps two unloaded stages after the last.
