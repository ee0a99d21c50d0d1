# logic: the gain trim read G up to 2.2x low at D = 1, and 700 MHz at tt took 3.12 MHz

**Seen.** The clean-clone CI run with the drawn TDC lines (commit bc02c84) failed bw_max at tt:
3.12 MHz against 3 (model, blocks bench). The 700 MHz level ran at shifts 0/4 and g = 0.33, the
500 MHz level at g = 0.27, while the trim aims at g = 0.15; over the eight levels g spread from
0.106 to 0.329 at tt, 0.116 to 0.220 at ss and 0.092 to 0.266 at ff.

**Cause.** The trim steps fine by D = 1 and times 10 codes of motion each way. At 700 MHz, tt,
such a run took 30-50 reference cycles, over which the DCO's flicker noise (the model runs the
DCO's measured phase noise through start-up) moves the phase by several TDC codes. The same model
with the DCO's noise paused through start-up put every level's g inside 0.14-0.21 on the same
tables. The tracking trim played no part: with CTRL.track off the figures were the same to the
last digit. The new TDC tables (a 17 ps step at tt against 14 ps) only moved which levels drew
large errors.

**Fix.** D now doubles while a run takes more than 24 cycles (was 80), so the runs are short and
the ramp outweighs the noise. The model on the CI run's own tables (the binary built from the
changed logic, `coqtile_model --rows`):

| TRIM_MAX | bw tt (MHz) | bw ss (MHz) | bw ff (MHz) | g over levels and corners |
|---|---|---|---|---|
| 80 | 1.44-3.12 | 1.25-2.59 | 1.14-2.47 | 0.092-0.329 |
| 40 | 1.42-3.13 | 1.26-2.60 | 1.14-2.47 | |
| 24 | 1.85-2.71 | 1.25-2.59 | 1.38-2.21 | 0.116-0.239 |

Peaking, level changes, band steps and the warm-and-cold trims stay met; the start-up time is
unchanged. The spread of g is still wider than the 0.13-0.17 the shift ladder allows, and the
systematic excess (most levels above 0.15) is not traced yet.
