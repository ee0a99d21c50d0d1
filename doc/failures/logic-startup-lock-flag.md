# logic: loss of lock flagged at the end of start-up

Run: `make -f tests/logic/logic.mk unit-startup`.

Seen: the sticky loss-of-lock bit was set when start-up loaded the requested level.

Cause: the lock flag of the last level's calibration lock stayed high through its trim and band
step counts, while the phase ran free. The requested level then started from a saturated code
with lock still high.

Fix: lock is cleared when a calibration lock ends (before the trim) and when start-up loads the
requested level.
