# coqtile levels (stand-in)

Stand-in for the kit's generated level table. The kit's own table, from the loop model's
start-up on a run's tables, replaces it.

| level | N | output |
|---|---|---|
| 0 | 8 | 400 MHz |
| 7 | 15 | 750 MHz |
