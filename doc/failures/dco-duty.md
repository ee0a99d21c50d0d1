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

**Later.** The quieter bias path (see "blocks: DCO phase noise set by the bias path's noise") copies the coarse
current onto the rails 2:1 with the foot pair at l=1. With the foot at exactly twice its diode, the rails sat
0.1 V lower than before, because the header at l=0.3 loses about 7 % of its ratio at its low drain voltage, and
the duty at the 750 MHz band rose to 55 % at tt and 59 % at ff. The foot now returns 59/64 of its diode's
current (the diode carries twice the coarse current), and `benches/dco.sp` (schematic) gives 49.9 % at tt,
47.0 % at ss and 53.0 % at ff.
