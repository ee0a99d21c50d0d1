# logic: a negative error drove fine to a rail

Run: Icarus, rtl/*.sv against a per-cycle plant (N = 15, f = 300 MHz + 20 MHz band + 0.2 MHz fine,
preset fine + 20 codes, e0 = +300 ps), the bench that preceded benches/loop_behav.sp.

Seen: the first negative error (c = 14, e2 = -3) sent fine from 270 to 0; the loop then swung
between 0 and 511 and never locked.

Cause: in pi_filter's shift term, `(sh == SH_OFF) ? '0 : (x >>> sh)`. The unsigned `'0` made the
whole conditional unsigned, so `>>>` shifted the negative error logically into a large positive
number; the integrator clamp then hit a rail.

Fix: the term is an if/else, each branch assigned to the signed result, so `>>>` stays
arithmetic. The same run then locked at cycle 37 with fine 250 and held through the 100 ps step.
