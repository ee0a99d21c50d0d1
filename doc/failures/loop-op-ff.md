# loop bench: the whole deck's operating point failed at ff

Run: CI's loop bench at ff (`signoff run`, benches/run.py), tran10's prelude deck: every block
on transistors, the logic through d_cosim.

Seen: "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed",
then ngspice's transient operating point ran for over 20 minutes without an answer. The same
deck found its operating point at tt and ss, and at ff both the presets deck (DCO, divider,
output buffer) and the settle deck (receiver, PFD, TDC, logic boundary) found theirs.

Cause: a ring oscillator's only DC solution is its mid-rail point. With the ring there, the
DCO's output buffer, the divider's flops, fb, the PFD's and stop path's gates and the
comparators' latches all sit near their switching points together, and at ff (-40 C, 1.89 V)
their gain is too high for Newton's method to settle them from any start it tried.

Fix: the transistor decks hold one ring node and the DCO output low while the operating point
is found (`.ic v(xtop.xdco.xring.r1)=0 v(xtop.dco_out)=0`, released at t = 0). The ff prelude
deck, with the first cut of the TDC cells, then found its operating point by dynamic gmin
stepping, and the released ring started at once, which also saves the start-up kick. tran10 has
since lost its prelude (loop-run-time.md), and its deck in `signoff sim signoff/coqtile.toml loop
--corner ff` carries the same `.ic`. Start without an operating point (`uic`) was tried and
rejected: the bias lines start at 0 V and the ring stopped after 10 ns.

Seen again in the presets deck (DCO, divider and output buffer) at ff once `dco_bias` gained
its larger core and filtered ibp line: presets_b8 and presets_b12 stayed in the transient
operating point for over 13 minutes (`signoff sim signoff/coqtile.toml loop --corner ff`). The
presets deck now holds the ring and its output low in the same way (`.ic v(xdco.xring.r1)=0
v(dco_out)=0`), and its four band runs took 12-16 s each at ff again.
