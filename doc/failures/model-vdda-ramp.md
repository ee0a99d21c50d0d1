# model: a 5 % vdda ramp over 10 us is not held in lock

**Seen.** `coqtile_model --tables tests/cases/tables_tt.txt --rows`: the ramp case at 750 MHz
loses lock (largest error 9.9 ns) at tt, ss and ff, so vdda_ramp_lock_held = 0.

**Cause.** The ramp moves the DCO 4.7 % (35 MHz at 750 MHz) in 500 reference cycles, so the
integrator must move 0.35 fine codes a cycle. The narrow gear's integrator moves beta e a cycle,
with beta = alpha 2^-6, about 0.006 at g = 0.15, so the error must stand at about 60 TDC codes
(800 ps), far outside the TDC span. In time, the tracking error of a type-II loop for a frequency
ramp R is R / (f w_n^2), and w_n is set by g beta/alpha (about 2 pi 0.39 MHz), not by the
-3 dB point of 1.8 MHz, which gives the 40 ps of design review F9. The wide gear (w_n about
2 pi 1.1 MHz) needs about 7 codes (100 ps), inside the span.

**Fix.** In the logic (lock_detect): two codes in a row with |c - 15.5| >= 12 and one sign put
the loop in wide gear, which it leaves by the ordinary gear-down once the code has stayed within
14..17 for 32 cycles. The ramp drives the narrow gear's error past 12 codes within about 20
cycles; the bandwidth rows' modulation of six steps peaks near 11 codes and never triggered it
(0 wide cycles in every transfer run at tt, ss and ff). A threshold of 10 codes triggered in the
ff transfer runs (up to 3,771 wide cycles at 400 MHz, peaking 1.54 dB). The same rows now hold
the ramp at every corner with a largest error of 194 ps at tt, 267 ps at ss and 159 ps at ff
(model): lock is held, but the 40 ps of F9 is not reachable by a loop of this bandwidth.
