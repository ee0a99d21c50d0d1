# model: tracking bandwidth above the narrow gear's design

**Seen.** `coqtile_model --tables tests/cases/tables_tt.txt --rows` (built by
`make -s -f model/model.mk MODEL_BUILD=build/model model-bin`): the closed-loop -3 dB is
2.3-3.7 MHz over the eight levels at tt, 2.2-4.1 MHz at ss and 2.1-3.4 MHz at ff, while the
trimmed g is 0.13-0.17 at every level, which the one-cycle characteristic puts at 1.6-1.9 MHz.

**Cause.** Two effects, split on the model.
The code crossing (rtl/code_cross.sv) registered the filter's already registered fine once more on
clk, so a TDC sample reached the DCO two reference cycles later instead of one. With the TDC
thresholds made uniform and a 79 ps modulation, |H| read -2.28 dB at -93 degrees at 2 MHz and
-5.3 dB at -129 degrees at 3 MHz. The two-cycle characteristic
z^4 - 2 z^3 + z^2 + g (1 + r) z - g gives -2.44 dB at -94 degrees and -5.19 dB at -129 degrees,
and the one-cycle one gives -3.94 dB at -80 degrees and -6.67 dB at -102 degrees.
The TDC's narrow bin at the zero (5.2 ps between thresholds 16 and 17 at tt, a missing code at ss)
raises the detector's small-signal gain around lock. With a 40 ps modulation, |H| at 3 MHz read
-3.3 dB with the tt thresholds and -5.0 dB with uniform ones.

**Fix.** In the logic: in direct mode the eoc registers load straight from the clk registers that
hold the codes (failure note "logic: the code crossing added a reference cycle of loop delay").
The same command on the provisional tables, with the DCO's phase noise in the plant, now gives
-3 dB of 1.53-2.25 MHz at tt, 1.28-2.41 MHz at ss and 1.82-2.40 MHz at ff (model). The narrow
bin stays with the TDC (failure note "tdc: paired thresholds").
