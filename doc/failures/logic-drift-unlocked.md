# logic: no band step once an abrupt drift had dropped lock

Run: `make -s -f model/model.mk logic-bench-model`, scenario loss_of_lock_and_relock_ff
(a -5 % vdda step at 750 MHz).

Seen: lock dropped, fine ran to 511 at band 7 and the loop slipped cycles for the 5000 cycles
of the case.

Cause: the drift band step was taken only while locked, and the new frequency lay beyond the
band's span, so the loop could not come back without a search.

Fix: the band step is also taken out of lock when the code is saturated with the sign that
drives fine further out and fine has stayed outside 64..447 for 8 cycles. The case then
relocked after 960 cycles at ff and 187 at ss, band 7 to 8 and 11 to 12.
