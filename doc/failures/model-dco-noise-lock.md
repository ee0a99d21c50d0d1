# model: no lock on the generated ss tables once the plant carries the DCO's noise

**Seen.** `coqtile_model --tables tests/cases/tables_ss.txt --from 750 --to 600` with the ss
tables written by the blocks bench (`dco_pn` -72.5 dBc/Hz at 1 MHz, -45.5 at 100 kHz): start-up
did not lock level 7 within 1,000,000 reference cycles, so `--rows` makes no figure at ss. The
logic bench, whose plant has no phase noise, starts up on the same tables.

**Cause.** The DCO, not the loop. At -72.5 dBc/Hz at 1 MHz the phase of a free-running cycle at
750 MHz walks by about 44 ps rms a reference cycle, so the loop's own error in wide gear is about
57 ps rms. Lock needs 32 cycles in a row within |c - 15.5| <= 2 (about +-40 ps at ss), which
never comes, so every level of the start-up times out. The same `dco_pn` through the loop's
transfer gives about 106 ps of jitter against the 15 ps limit.

**Fix.** Open, in the DCO or its noise estimate: the architecture budgets -92 dBc/Hz at 1 MHz at
ss, which the provisional tables carry and with which every model figure is met.
