# dco: output duty cycle 29-37 % with a one-sided starved ring

**Seen.** In the first ring the NMOS current DAC sank the ring's current straight from
the bottom rail and the PMOS pull-ups ran from vdda. At band 8, fine 256, in a start-up run with the supply
ramped, `out` had 33 % duty at tt, 37 % at ss and 29 % at ff. The clock out of the macro must hold
45-55 %.

**Cause.** Rises were fast (unstarved) and falls were current-limited, so each ring node stayed high for about two
thirds of the period. No restorer threshold corrects that over the whole band range.

**Fix.** The DAC now sinks into a PMOS diode (`vp`). 8:1 mirrors feed the top rail (header MPH) and drain the bottom
rail (foot MNT, through MPM and the NMOS diode MND), so rises and falls are starved alike. The restorer's
PMOS:NMOS ratio (1.5:1) takes out the skew of the following two stages. Duty at the 750 MHz band, fine 511
(duty_pct_750 of `benches/dco.sp`, schematic, after the fine DAC's redesign) is 50.3 % at tt, 47.5 % at ss and
52.9 % at ff.
