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

## Second attempt: four pairs of runs

**Seen.** The clean-clone CI run of 688e1ae (logic on eoc) failed bw_hot_min at ff: 0.497 MHz
against 1. After the cold start and the ramp to 125 C, the 600 MHz level ran at shifts 3/15 and
g = 0.12, and the tracking trim stepped its shifts three times during the transfer measurement.
That level's start-up trim had read G = 0.805 on the -40 C tables where the plant's G is 0.533
(the same start with the DCO's noise paused read 0.536). The previous logic drew a different
noise sequence and read 0.456 there; its trims on the same tables were off by up to 27 %.

**Cause.** One pair of runs of 10 codes each way is still exposed to the DCO's flicker, even with
the runs held under 24 cycles.

**Fix.** The trim times four pairs back to back, each run starting where the last one left the
code, and takes G from the summed times each way, 20 (Su + Sd) / (D Su Sd), with Su Sd kept by
adding the other way's sum at every counted cycle, so one division serves the four pairs. On the
CI run's tables of 688e1ae with the DCO's noise on (the model's start-up, every level):

| tables | largest trim error, one pair | largest trim error, four pairs |
|---|---|---|
| ff, -40 C | +51 % (level 4) | -6.6 % (level 4) |
| ss | | +6.3 % (level 5) |
| tt | | -5.0 % (level 7) |
