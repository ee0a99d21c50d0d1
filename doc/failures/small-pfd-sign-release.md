# pfd: the sign output was wrong for small errors and flipped after the reset

Run: benches/blk_pfd.sp at tt (first version: up/dn NAND2 arbiter feeding a NAND SR latch), a
design deck run with `python3 benches/pstep.py --corner tt --deck benches/blk_pfd.sp`.

Seen: lead was 1 for e = -5 ps, and after a comparison with e = +2 ns or +10 ns it turned to 0
before the next comparison. A kit flop sampling up on dn's rise (kept in the bench for
comparison) gave lead = 0 for e = +5 ps.

Cause: (1) when up and dn were reset, the arbiter saw the first of them to fall as a new request
and passed a short low on the other output into the latch; (2) the latch's NAND inputs loaded g1
and g2 differently according to the stored state, an offset of several ps; (3) the plain flop's
setup time puts its sign threshold at e of about +5 to +10 ps.

First fix: NAND3 arbiter gates with the delayed reset as third input (outputs forced high, latch
holding, while the reset acts) and two equal inverters into a NOR SR latch. At tt the bench then
passed; at ss (same bench) e = -5 ps still gave lead = 1: the kit-gate arbiter took ~350 ps to
resolve, and the reset forced it high before the loser's output crossed the inverter threshold,
while the two half-resolved outputs reached the latch as a mixed set/reset.

Fix: a NAND2 mutual-exclusion element (faster regeneration), a metastability filter of pFETs
(a side passes only once its output is |Vtp| below the other's), and blocking of the filter by
NAND(up, dn) itself instead of the delayed reset: the arbiter has from the later edge until up
and dn are reset to decide, and their release is blocked one gate before the arbiter can react.
A dummy NAND2 with swapped pins equalises the loads on up and dn. The same bench then gave the
right lead for e = +-5 ps, +-50 ps, +-2 ns and +-10 ns at tt, ss and ff, both 2 ns after the
later edge and 29.5 ns after ref's edge.

Then, with e = +-2 ps added to the same bench (tt and ss), e = -2 ps still read lead = 1: the
plain comparison flop in the bench hung its clock pin on dn and its D pin on up, and that load
difference moved the threshold by 2-5 ps. A mirrored comparison flop now loads up and dn alike,
and e = +-2 ps read right at tt and ss. up and dn must carry equal loads wherever the cell is used.
