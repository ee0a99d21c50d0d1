# logic: the code crossing added a reference cycle of loop delay

Run: `coqtile_model --tables tests/cases/tables_tt.txt --rows`, the closed-loop -3 dB with the
first register block.

Seen: -3 dB of 2.1-4.1 MHz over the levels and corners while the trimmed g was 0.13-0.17, which
the one-cycle characteristic puts at 1.6-1.9 MHz. The phase response matched a loop with two
cycles of delay.

Cause: in direct mode the eoc registers loaded a holding register that was itself clocked on
refb from the filter's registered output, so a TDC sample reached the DCO one cycle late.

Fix: in direct mode the eoc registers load straight from the clk registers that hold the codes
(filter output, band, p, through the dither adder); the holding register serves the handshake
only. The settle start of `make -f tests/logic/logic.mk unit-cosim` went from a -193 ps
undershoot and lock at rise 56 to -34 ps and rise 55.
