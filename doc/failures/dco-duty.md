# dco: output duty cycle 29-37 % with a one-sided starved ring

**Seen.** First ring (`/tmp/work-dco/dco_ring_v1.spice`): the NMOS current DAC sank the ring's current straight from
the bottom rail and the PMOS pull-ups ran from vdda. At band 8, fine 256 (supply-ramp start-up deck
`/tmp/work-dco/su.sp`), `out` had 33 % duty at tt, 37 % at ss and 29 % at ff. The clock out of the macro must hold
45-55 %.

**Cause.** Rises were fast (unstarved) and falls were current-limited, so each ring node stayed high for about two
thirds of the period. No restorer threshold corrects that over the whole band range.

**Fix.** The DAC now sinks into a PMOS diode (`vp`). 8:1 mirrors feed the top rail (header MPH) and drain the bottom
rail (foot MNT, through MPM and the NMOS diode MND), so rises and falls are starved alike. The restorer's
PMOS:NMOS ratio (1.5:1) takes out the skew of the following two stages. Duty at the 750 MHz band, fine 511:
50.0 % at tt and 47.9 % at ss (`benches/dco.sp`). At band 8, fine 256, 51-53 % at tt, ss and ff (`/tmp/work-dco/su2.sp`).
