# logic: a level change's load word carried the gear it left

Run: `make logic-bench`, level_change scenarios, after the level load moved to registered stages.

Seen: some level changes settled with a larger error than before (one from 31 to 69 ps).

Cause: the stages made do_load, which restarts the lock detector into wide gear, two cycles later
than the word left, so the load's word still carried the narrow gear of the level being left,
and the new level's first codes were filtered narrow.

Fix: first the load word carried wide gear; then the gear was moved to the eoc side (rtl/gear.sv,
design review W5), where every load applied starts it wide, so no word carries a gear (commit
9432b93). Logic bench 27 scenarios, 0 failures.
