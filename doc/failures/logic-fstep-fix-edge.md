# logic: fine carried the frequency step's proportional share one edge too long

Run: the loop bench at tt (`signoff sim signoff/coqtile.toml loop --corner tt`), tran10, on the
filter whose integrator takes the registered code.

Seen: correction_sign_ok = 0. Started in lock with the code at 17 (fb 1.5 codes late), fine went
337, 338, 339, 340 before it came down, three codes from its start, where the check allows two
for a loop already centred.

Cause: on a frequency step the integrator and R take the step's unclamped sum, and the next edge
takes the step's 2 Pn(e) back out of the integrator from registers. fine's sum on that next edge
still read R from the step, so fine carried 2 Pn(e) (1.5 codes at alpha 0.5) for one edge. A
restore's first two codes count as a range entry, so tran10 took the step.

Fix: on the edge after a step fine's sum takes R from the integrator's correction (r_fix, rtl/
filter_integ.sv), commit 1101dae; later on its own carry-save row with fixed shifts (commit
1c0cb00), because through the integrator's adder it was 2.5 ns short eoc to eoc in the routed
run. The loop bench at tt then read fine 337, 338, 339, 339, 339, 338 in tran10 (correction_sign_ok
1), and in settle lock at cycle 27, static error 17.5 ps and model agreement 8.2 %.
