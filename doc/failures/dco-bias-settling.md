# dco: slow bias lines after start and after a code change

**Seen.** With `ibn` taken from the beta multiplier's own diode and 0.8 pF of MIM on it, the band 8 frequency at tt
drifted from 697 to 668 MHz over the first 40 ns of a run of the first cut; a band 7 -> 8 step had not
settled 10 ns later, and the dco bench read frequencies up to 4 % high (it measured 2-10 ns after the start).

**Cause.** The DAC legs' drains swing with the starved rail and the code switches; their Cgd kicks `ibn`, which
was a node inside the beta multiplier's positive-feedback loop (well over 5 kohm) holding about 1.1 pF, so each kick
decayed with a time constant above 15 ns.

**Fix.** `dco_bias` drives `ibn` from its own output diode (4 x the core current, ~2.2 kohm) with 0.4 pF of MIM;
the DAC now sinks into the PMOS diode `vp` (not the ring's rail), and the fine legs' switches are on the source side.
After the change, the frequency settles within 0.1 % about 5 ns after the operating point, so the benches
measure from 5 ns on. Final cells at tt (`benches/dco_table.sp`): a band 7 -> 8 step is within 2 % of the step by
3.6 ns; a 257-code fine step (191 -> 448) is within 10 % by 4.3 ns and within 2 % by 7.1 ns.

**Left.** The fine legs' Cgs still kicks `vbf` on a code change: the first full cycle gets about 75 % of the step,
and a 2 % overshoot decays over about 5 ns. Moving the switches to the drain side made it worse (first cycle
+160 %). A 4x stiffer `vbf` (80 uA into minimum-width units) took the first cycle from
52 % to 70-78 % of the step.

**Later.** The redesigned fine DAC (see "dco: fine code not monotonic under mismatch") steers every leg between
its output and vdda, so the leg currents and `vbf` no longer move on a code change. The settling cases of
`benches/dco_table.sp` at tt (schematic) then gave a band 7 -> 8 step within 2 % by 3.3 ns, and the fine step
191 -> 448 within 2 % by 4.0 ns, with 88 % of the step in the first full cycle.

**Quieter bias.** The noise redesign (see "blocks: DCO phase noise set by the bias path's noise") made the band
legs carry 4x the current in long devices. With the legs at l=2.4, a leg whose band bit rose pulled about 100 fC
from `vp` to charge its drain, so the first cycle after a band 7 -> 8 step at tt ran at 893 MHz against 679 MHz
settled, and the larger legs' kick on `ibn` took the step to 2 % only after 8.9 ns. With the legs and the `ibn`
diode at l=1.2 and the diode at 1.1 mA, the settling cases of `benches/dco_table.sp` at tt (schematic) give the
band step within 2 % by 4.0 ns, with the first cycle 1 % fast (the first cut's was 1.3 % slow), and the fine
step 191 -> 448 within 10 % by 3.4 ns and within 2 % by 4.8 ns.
