# loop bench: the transistor runs cost three times the planned time

Runs: benches/run.py at tt, first integration (settle deck 40-80 ns scratch runs with rusage;
tran10 prelude and main runs), ngspice 45, one thread.

Seen: the whole deck (about 1,370 MOSFETs and 115 kit resistors, logic through d_cosim) took
69 ms an accepted time point with the 26.7 ps step cap that 50 steps a 750 MHz cycle needs, about
3.8 s a simulated ns: 165 reference cycles (3.3 us) would take about 3.5 hours, against the
architecture's 45-80 minutes. The settle deck (behavioural DCO and divider, the rest on
transistors, about 1,010 MOSFETs) took 36 minutes for 165 cycles with KLU, against a few minutes
planned.

Cause: the architecture's estimate took 9 us a device a Newton iteration; with 32 StrongARM
comparators resolving small inputs every cycle, the kit-cell PFD, divider and output buffer, and
ngspice setting trtol to 1 whenever XSPICE devices are present, the runs need about 3.2
iterations a point at 13 ms an iteration (sparse solver; 6.5 ms with KLU), and ~350 points a
reference cycle around the TDC's edges even with the step cap at 1 ns between them.

Fix so far: KLU in every loop deck (factor time 5x lower), the decap in the settle deck
(loop-bench-supply-ringing.md), a 1 ns step cap in settle. Still open: CI's loop bench takes about
an hour a corner (over the 30 minutes of the plan), and the recorded whole-loop run at tt covers
75 reference cycles (acquisition and lock) instead of the plan's 165 (`make loop CYCLES=75`);
the full count is listed in signoff/pending.
