# logic: a level change after a cold-to-hot drift landed eleven bands off

Run: `coqtile_model --tables tests/cases/tables_ss.txt --cold tests/cases/tables_ss_cold.txt
--hot tests/cases/tables_ss.txt --rows` on the provisional ss tables, the bw_hot case (start-up
on the -40 C tables, a 4 ms ramp to the 125 C tables at 750 MHz, then a change to 600 MHz).

Seen: the ramp took the 750 MHz level from band 23 to band 12 by eleven drift band steps, and
the change to 600 MHz then loaded band 16, fine 511 (948 MHz). The loop slipped cycles for the
whole window and the row was not made.

Cause: two limits of the drift path. The drift accumulator (DRIFT, 16 = 1 code) and the band
offset in the integrator's format held +-2048 codes, while eleven band steps of about 285 codes
moved the level by about 3100, so both wrapped. The load then moved the new level's band by at
most one step, where the drift since its storing was worth nine.

Fix: the integrator's format has 14 integer bits, and DRIFT and LDRIFT count 4 = 1 code
(+-8192 codes). A level change first walks the new level's band one step a cycle (state WALK,
before p goes out) until the integrator lies inside 64..447. The same run loads band 6,
fine 264 (565 MHz against 600 MHz, the fine gain differing across the eleven bands) and locks
630 cycles (12.6 us) after the write. A level change after a drift of many bands therefore
takes longer than the 4 us of the level_settle row, which covers changes without such a drift;
carrying the drift in frequency rather than in fine codes would remove most of the landing
error.
