# dco: fine step under 150 kHz/code at 750 MHz

**Seen.** After the two-sided starving change, `benches/dco.sp` printed kfine_khz_750 = 150.05 at tt and 149.3 at
ss (target 150-250 kHz).

**Cause.** The 8:1 mirrors and the new rail voltages moved the ring's MHz per microampere. The fine LSB, fixed by the
432-unit `vbf` diode (0.046 uA), ended up about 20 % too small.

**Fix.** The fine LSB is now ~0.055 uA: 80 uA into a 1450-unit `vbf` diode of minimum-width legs, with switches that
drop equally. The DAC's change to those switches had raised it to 228-239 kHz. `benches/dco.sp` now prints Kfine at
the band nearest 750 MHz (fine 0 to 511 average); the figures are given with the final runs.

**Later.** The fine DAC was redesigned for mismatch (see "dco: fine code not monotonic under mismatch"). Its unit
is now 0.22 uA behind 2:1 copies onto the rails, and `benches/dco.sp` prints kfine_khz_750 = 201.2 (tt),
202.5 (ss) and 208.9 (ff) on the schematic.
