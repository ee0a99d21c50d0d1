# model: the trajectory answered the step in another gear than the transistor run

**Seen.** `signoff sim signoff/coqtile.toml loop --corner tt` with the trajectory tables: the model
comparison gave step_agreement_pct = 17.1 (11.6 in the CI run before). Each trajectory,
printed cycle by cycle, showed the model's fine kick at the step as -5 codes with a fast recovery,
and the transistor run's as -2 codes with a slow one.

**Cause.** Two things. The model started at the run's own fine code (preset + 20), but the two DCO
benches differ by a few codes at 750 MHz (the presets run has the divider and output buffer on the
DCO, the tables' run their stand-ins): 750 MHz lay at fine 245 in the presets and 253 in the
tables, so the model started 12 codes above its lock point where the run started 20. And the
model took its step at the run's step cycle (35), while its own lock flag had not yet risen, so it
answered the step in wide gear while the run answered in narrow.

**Fix.** The model starts the same number of codes above the tables' 750 MHz code as the run
starts above the presets' (`table_code` in benches/run.py), and it takes its step as the bench
does, at the first reference rise after its own lock flag; each trajectory is compared from its
own step. The same run's waveform then gave 11.1 %, and the ff run 10.6 %.
