# loop bench: the settle deck's supply rang and tripled its run time

Run: the settle run of the loop bench at tt (`signoff sim signoff/coqtile.toml loop --corner tt`,
benches/run.py, schematic), timed over its first 40 ns with ngspice 45 on one thread. The figures
below were recorded with the first cut of the TDC cells.

Seen: 1,428 accepted time points in 40 ns (714 a reference cycle), 588 rejected, 87 s.

Cause: the deck fed vdd through the macro's 0.5 ohm and 1 nH with no decoupling behind them (the
decap cells sit in cells/coqtile.spice, which the settle deck does not instantiate). The 1 nH
rang against the blocks' few pF at over 1 GHz with a Q near 20, and every edge restarted the
ringing, so the step control followed it for nanoseconds.

Fix: the settle deck places the macro's two 100 pF decap cells on vdd as the macro does: 712
points in the same 40 ns, 30 s. KLU as the linear solver then halved the time again (factor time
22.7 s -> 4.2 s on an 80 ns run).
