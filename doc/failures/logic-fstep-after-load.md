# logic: the frequency step fired after level changes

Run: `coqtile_model --tables tests/cases/tables_tt.txt --from 600 --to 750` (failure note
"model: a level change loads a false frequency step").

Seen: on the first two in-range codes after the load fine jumped 26 MHz high and the change
took 3 us at tt and 6-8 us at ss.

Cause: the saturation history was set while the loop was not running (the load state), so the
first codes after a load looked like a range entry, and their slope was the load's own phase
transient.

Fix: only codes measured while the loop runs count as saturated, and the step is kept out of
level changes and band steps until the loop has settled.
