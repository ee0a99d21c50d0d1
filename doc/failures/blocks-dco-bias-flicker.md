# blocks: DCO phase noise set by the bias reference's flicker

**Seen.** The blocks bench's phase-noise estimate (`signoff sim signoff/coqtile.toml blocks`,
runs dco_isf and dco_noise) gave L(1 MHz) = -71 dBc/Hz at 750 MHz at tt, -72 at ss and -70 at
ff, with a slope of about -28 dB a decade from 10 kHz to 10 MHz (-17 dBc/Hz at 10 kHz at ss),
against the DCO budget of -92 dBc/Hz at 1 MHz (ss). At tt, with the ring nodes' sensitivity
alone the estimate is -92 dBc/Hz; with the starved rails alone it is -71 dBc/Hz. Fed these
tables, the model's start-up found no lock at any level within a million reference cycles; the
same ss tables with the budget's phase noise in place locked every level.

**Cause.** The noise current into the starved rails is mostly the flicker noise of the beta
multiplier in `dco_bias` (MN1, MN3, MP1 and MN2 lead the device list of ngspice's noise summary,
then the mirror diode MND and the band legs), carried through the DAC and the 8:1 mirrors into
the ring current, so it modulates the frequency directly.

**Fix.** Not made: the blocks bench reports the figure. The DCO's bias path needs less flicker
(larger core devices, or a filtered `ibn`) to meet the budget, and the model's start-up has to
cope with the frequency wander that is left.
