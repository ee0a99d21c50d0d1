# loop bench: the transistor runs cost three times the planned time

Runs: the loop bench at tt at its first integration (`signoff sim signoff/coqtile.toml loop
--corner tt`, benches/run.py, schematic, first cut of the TDC cells), ngspice 45, one thread. The
settle run was timed with rusage over its first 40 to 80 ns, and tran10 then had a prelude run
before its main run.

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

Fix: KLU in every loop deck (factor time 5x lower), the decap in the settle deck
(loop-bench-supply-ringing.md), a 1 ns step cap in settle. The runs are also shorter:

- settle and the whole loop take their reference step at the first reference rise after the
  logic's lock flag (an XSPICE flop pair switches to a copy of the reference train 100 ps later
  while both are low) and stop 51 cycles later (`stop when` on a cycle timer), in place of a
  fixed step at cycle 90 and 165 cycles;
- tran10 has no prelude run: every loop deck stops after the preamble that takes the logic
  through reset and restore, measures fb's last two rises and the receiver's delay, places the
  reference train by `alter` of its pulse source and resumes;
- the presets find the band from two probe bands and their neighbours (four short runs in
  place of five long ones), and the decks save only the nets they write.

Measured after these changes (`signoff sim signoff/coqtile.toml loop --corner tt`, the 8-core
machine at a load of 7-8): presets 2.3 min, settle 22.5 min (112 cycles: 8 of reset and
restore, the step at cycle 52, 51 after it), tran10 17.1 min (the run's 378 ns), and 18.4 min
for the model comparison's tables, which the blocks bench measures afresh at the corner: 61
CPU-minutes a corner in all, 43 without the tables. The logic now acts first on reference rise
8 instead of 3, which adds five cycles to each run. Still open: the loop bench is over its 25
minutes a corner.

Tried and rejected: trtol 7 (`set xtrtol=7`) ran the settle deck 2.2 times faster, and trtol 3
1.5 times, but the receiver's delay from ref_in to ref then varied by +-100 ps (trtol 7) and
+-20 ps (trtol 3) from cycle to cycle, against +-8 ps at trtol 1 (settle deck at tt, first 20
cycles), so the loop decks keep ngspice's trtol of 1. Device bypass (`.options bypass=1`) saved
9 % on the first 40 ns of the tran10 deck; it is not used until its effect on the TDC's timing
has been checked.
