# logic: the frequency step drove the integrator to the top rail

Run: `make -f tests/logic/logic.mk unit-cosim` (the wrapper's preset start against the
behavioural plant, N = 15, fine + 20 codes, fb 300 ps late), first run with the frequency step.

Seen: on the first two in-range codes after the saturated start the integrator jumped from 270
to 512; fine then swung between 488 and 511 and the loop never locked.

Cause: the slope term was added as `(eff_a1 == SH_OFF) ? '0 : (slope_fx >>> eff_a1)`. The
unsigned `'0` made the conditional unsigned, so `>>>` shifted the negative slope logically into
a large positive number. It is the same slip as the one recorded for the filter's shift terms.

Fix: each term is added under an if, so the shift stays arithmetic. The same run then locked at
rise 56 with a largest undershoot of -204 ps.
