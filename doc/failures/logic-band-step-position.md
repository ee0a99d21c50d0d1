# logic: band steps measured at the locked fine missed the step taken at the window edge

Run: `make -s -f model/model.mk logic-bench-model`, scenario band_step_in_lock_ss (vdda ramp at
750 MHz until the band moves).

Seen: after the step from band 11 to 12 the error ran to -103 ps (139 ps in the scenario's
figure) and took about 25 cycles to come back, against a 50 ps limit.

Cause: the step was counted at the level's locked fine (about 270), scaled by the fine gain
over 256 codes below it, but a drift step is taken from fine 447. On the ss tables the fine gain
falls by about 5 % from band 11 to band 12, so the step read 167 codes where the step taken at
447 is 173.

Fix: the step up is counted where it is taken, (b, 447) against (b + 1, 191) and (b + 1, 319),
and the step down from (b, 64) against (b - 1, 192) and (b - 1, 320). The same scenario then
gave 37 ps at ss and 60 ps at ff.
