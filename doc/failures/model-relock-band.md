# model: no relock after a vdda step that needs a band step

**Seen.** `make -s -f model/model.mk MODEL_BUILD=build/model logic-bench-model`, scenario
loss_of_lock_and_relock_ff: at 750 MHz on the ff tables (band 7, fine 359) a -5 % vdda step
drops lock, fine runs to 511 (744.9 MHz at band 7), and the loop slips cycles for the 5000
cycles of the case with the band never stepped. At ss the same step ends in band 11 -> 12 and a
relock after 226 cycles, and at tt after 452 cycles.

**Cause.** A drift band step was taken only while the loop was locked (the drift window needed
lock), so a step that leaves the frequency outside the band's span while lock is lost could never
be recovered without a search.

**Fix.** In the logic (failure note "logic: no band step once an abrupt drift had dropped lock"):
the band step is also taken out of lock while the code is saturated with the sign that drives
fine further out. The same scenario now relocks after 513 cycles at ff (band 7 -> 8) and after
206 cycles at ss (band 11 -> 12), and the rows' vdda_step_relocked is 1 at tt, ss and ff.
