# logic: the frequency step took its base one edge late, and a rearm word took the step's edge

Run: the loop bench at ss in the clean-clone CI runs of 1c0cb00 and bf2df95 (`signoff sim
signoff/coqtile.toml loop --corner ss`), tran10 and settle; the model's trajectory on those runs'
ss and ff tables (`coqtile_model --tables ... --trajectory`).

Seen: on 1c0cb00 tran10 at ss, started in lock at fine 330 with the code at 18, moved fine 330,
332, 334 and back (correction_sign_ok 0, so the locked row lock failed at ss). With the step
taken only after saturated codes (bf2df95) tran10 held, but settle at ss locked at cycle 67
instead of 40 and its run ended before the step's window. In settle at ss the error swung from
+299 to -620 ps, past the TDC's span, and fine slewed down one code a cycle for 30 cycles; in
the model at ff the step never fired at the first pair in range, and fine slewed for 35 cycles.

Cause: two faults.
1. The base. An edge reads the code of the fb before it, and the fine it sets runs from the fb
   after it, so the slope of a code pair was made by the fine set two edges before the step's
   edge. The step took the fine of the edge before (the architecture's fine[n-1]), which already
   carries the first code's proportional kick: with the slope at zero tran10 still stepped the
   integrator up by that kick, two codes at ss.
2. The word on the step's edge. A load's rearm toggled one refb cycle after the load's event
   was queued, so a control word with only the rearm followed every load and reached the eoc
   side a few edges later, on the entry pair's second code. An edge that takes a word takes no
   step (commit 1c0cb00, to keep the word's fields off the code path), and the entry's history
   moved on, so the step was lost for the whole acquisition.

Fix (commit 3f20d41): the step's R is the fine of two edges back plus the half, less
6 Pn(e[n-1]), formed from registers (fine_pp, and one and a half times R - base, which the edge
before left; rtl/filter_integ.sv); the word carries the rearm its own cycle makes (rtl/
request.sv), and an entry waiting for its step keeps waiting through an edge that takes a word
(rtl/loop_filter.sv). The loop bench at ss, tt and ff then read locked 1: tran10 at ss fine 330,
332, 332, 332, 332, 331 (correction_sign_ok 1), settle lock at cycles 36, 30 and 11, static error
9.2, 16.5 and 14.2 ps, model agreement 12.8, 7.3 and 8.7 % (schematic, extracted TDC lines). The
model's trajectory at ff fired the step at the first pair (fine 213 to 185).
