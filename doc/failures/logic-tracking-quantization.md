# logic: the tracking trim read G from the TDC's quantization alone

Run: `make -f tests/logic/logic.mk unit-run` with a noiseless plant (G 0.167, then 0.25).

Seen: successive 4096-cycle estimates of G of 0.24, 0.02, 0.25, 0.33, 0.01, 0.39, 0.42; the
ratio register read 13.6 and the shifts moved the wrong way.

Cause: with no phase noise the locked phase sits still inside one TDC bin, so the +-1 code
square wave moves the code or not depending on where in the bin the phase sits. The correlation
is then a property of that position, not of G.

Fix: none in the estimator; it relies on the loop's phase noise spreading the phase over about
a code, as the DCO's does. With 6 ps rms on a 10 ps step the estimates fall within 10 % of G,
and the block is 16384 cycles to average further. The plant of tests/logic adds that noise, and
the loop model's plant carries the DCO's phase noise from the tables (dco_pn). With it the bw_hot
case of `coqtile_model --rows` on the provisional ss tables (cold and hot) tracks a plant gain
change of 2.8 times: g 0.11-0.19 in the four cases, -3 dB 1.48-2.07 MHz, peaking 0.95 dB.
