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

**Fix.** In the DCO's bias path (see "blocks: DCO phase noise set by the bias path's noise"). The
blocks bench at ss (`signoff sim signoff/coqtile.toml blocks --corner ss`, schematic, model on its
tables) now gives `dco_pn` -89.6 dBc/Hz at 1 MHz and -60.4 at 100 kHz; the start-up locks every
level, and the model's figures are:

| figure | value | limit |
|---|---|---|
| bw_min_mhz, bw_max_mhz | 1.57, 2.19 | 1-3 |
| peaking_db | 1.09 | 1.5 |
| level_settle_us | 2.33 | 4 (2 stretch) |
| bw_hot_min_mhz, bw_hot_max_mhz | 1.62, 2.02 | 1-3 |
| peaking_hot_db | 0.96 | 1.5 |
| level_settle_drift_us | 0.59 | 4 |
| band_step_error_ps | 63.8 | 50 |
| jitter_ps (DCO 15.1) | 15.2 | 15 |

**Left.** The jitter and band-step rows are missed by the DCO's noise, 2.4 dB over its budget.
In the ss run the 550 -> 600 -> 550 level change did not settle under 50 ps within 600 cycles,
so level_settle_p2_us was not made and the model exited 1. With the DCO's share of the error at
about 15 ps rms, 50 ps is about 3.3 sigma, and one excursion in 600 cycles is likely: the run of
the previous design step (`dco_pn` -88.6 dBc/Hz at ss) made it in 1.81 us, with level_settle at
1.43 us. The settling checks of the model need a bound that the noise cannot reach by chance, or
the DCO must reach its budget.
At tt (`dco_pn` -88.6 dBc/Hz) and ff (-87.5) the same bench makes every row; band_step_error_ps
is 33.2 and 24.5, and at ff peaking_db (1.74) and peaking_hot_db (1.70) exceed 1.5 dB.
