# loop bench: the behavioural DCO started with the wrong modulus

Run: `benches/run.py loop` settle deck at tt, first 400 ns, with ngspice's trtol raised from 1 to
7 (`set xtrtol=7`) while the loop decks' run time was being cut.

Seen: the error at the first comparisons was -1.8 ns against +0.73 ns in the same deck at
trtol 1, with the same fine codes and the same frequency afterwards. The divided phase had run
13 % fast for the first 20 ns: the modulus node `nh` of `bdco_div` sat at 11.45 instead of 15.

Cause: `nh` started at the operating point's N (8, before the logic's codes had crossed the
bridges) and was pulled to N by a 1 ps time constant that acted only until `tstart` (100 ps),
through a `u(tstart - time)` term. With larger time steps the integration stepped across both
the codes' arrival and `tstart`, and trapezoidal integration of so stiff a pole rings rather than
settles, so `nh` froze at whatever value it had reached. The start of the phase integrator, also
a `u()` of time, carried up to half a step of phase error for the same reason.

Fix: `benches/behav_dco_div.sp` holds `nh` at a parameter `n0` (the preset modulus) from the
operating point until `tstart`, by a 1 mS conductance instead of a stiff pull, and starts both
the modulus window and the phase integrator from a PWL source whose corner at `tstart` (now
1 ns) is a breakpoint. The settle deck no longer places the phase through `psi0`: the reference
train is placed from fb's measured rises at a stop after the preamble, so any start phase is
placed exactly.
