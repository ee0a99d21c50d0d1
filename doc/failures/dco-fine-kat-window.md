# dco_fine: the known-answer sine was not timed at ff, 125 C, 1.71 V

**Seen.** `make crossings` at ff_hot_low (ff, 125 C, 1.71 V) gave no dco_fine figure: "kat not
timed at fine 383", osc_failures = 1, and the row withheld. Every DCO code was timed; only the
750 MHz sine that the deck times beside each code, as its known answer, lost its last edge.

**Cause.** Each code's transient runs 40 cycles of the slower of the DCO and the sine after 12 ns.
The DCO's length had a 5 % margin (0.95 of the previous code's frequency), the sine's none. At that
crossing band 3 runs 796 MHz at fine 320, so the sine (750 MHz) set the length exactly, and its
40th rise after 12 ns fell on the run's last point or past it. At the three sign-off corners the
DCO's 0.95 x frequency lies below 750 MHz at that code, which hid the missing margin.

**Fix.** The sine's frequency is taken at 0.95 as well. The same crossing then timed every code:
least step at the carries 289.6 kHz, Kfine 359 kHz (`signoff sim signoff/crossings.toml dco_fine
--corner ff_hot_low`, schematic, and `make crossings`, runs/crossings.txt).
