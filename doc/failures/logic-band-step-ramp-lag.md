# logic: the band-step error row carried the narrow gear's ramp lag and an early gear-down

Run: `coqtile_model --tables tests/cases/tables_X.txt --rows` on the provisional tables, row
band_step_error_ps (largest |error| from 20 cycles before a drift band step in lock at 750 MHz to
300 cycles after it).

Seen: 63.5 ps at tt against a 50 ps limit. Before the step the error sat at -30 to -50 ps for the
whole ramp (then 15 % of vdda over 30,000 cycles); the step itself added about 20 ps and the wide
gear took it back within 8 cycles.

Cause: two parts. A type-II loop follows a frequency ramp with a constant lag of ramp / beta,
and the narrow gear's beta is alpha 2^-6; the old ramp moved the DCO 14 % in 600 us, far faster
than any temperature slew. After the step the gear went narrow after 8 in-range cycles, while
the step's frequency error (the step is measured to about 1.5 codes) was still in the wide
integrator. The narrow integrator, 8 times slower, then took about 60 cycles to remove it, and
the phase walked two codes off meanwhile (ss: -26 ps of TDC zero plus -35 ps).

Attempts:

| change | run | band_step_error_ps | other rows |
|---|---|---|---|
| wide gear after 8 cycles with \|c - 15.5\| > 4 (code held off centre) | `--rows`, tt | not made: reverted | -3 dB 2.3-2.6 MHz, peaking 2.15 dB |
| wide gear on two codes in a row with \|c - 15.5\| >= 10, one sign (ramp gear, for the vdda ramp) | `--rows`, old drift ramp, phase noise in the plant | tt 60.1, ss 39.8 | vdda ramp held at tt and ss |
| drift ramp defined from a 10 C/ms temperature slew (see the model manual, Drift) | `--rows` | tt 19.5, ss 63.7, ff 36.8 | ss limited by the early gear-down |
| gear-down after 32 in-range cycles instead of 8 (GEAR_CYCLES) | `--rows` | tt 19.5, ss 46.5, ff 35.8 | all rows met, logic bench failures = 0 |

Fix: the last two together. At 10 C/ms the ramp's lag is about 4 ps, and the wide gear now stays
until 32 in-range cycles, so the step's frequency error is gone before the narrow gear takes over.
At ss, 26 ps of the 46.5 ps is the TDC zero of the provisional ss table (-26.4 ps).
