# DCO: 400 MHz has no band at ff and 125 C

**Seen.** `make crossings` (runs/crossings.txt) puts the lowest band's fine 0 at 399.8 MHz at ff,
125 C, 1.71 V, against the 390 MHz of the dco_fmin row, and the blocks bench's hot tables at ff
(1.89 V, 125 C) put it at 423.5 MHz. The model's start-up on those tables flags 400 MHz in
cal_fail (kit/startup.md). The three sign-off corners do not show it: the ff corner is cold, and
the ss corner's 125 C runs the bias slower.

**Cause.** The beta multiplier's current rises with temperature at the fast corner, and the
always-on base leg of the coarse DAC (w = 32, l = 1.2) alone then runs the ring at 400 MHz.

**Attempt 1.** Base leg w = 32 -> 24 (about 110 uA at tt). The DCO bench put the lowest band at
320.9 MHz at ff, 125 C, 1.71 V and 339.7 MHz at ff, 125 C, 1.89 V (a crossing added to
signoff/crossings.toml), 160.5 MHz at tt and 159.2 MHz at ff, with the highest band at 1447 MHz
(tt) and 1594 MHz (ff) and the overlap 55 % (schematic, `signoff sim ... dco`). The blocks bench at
ss then failed: the model's start-up did not lock 650 MHz within 10^6 reference cycles, its 650 MHz
transfer ran at the 600 MHz level's band (7), and the 600 -> 550 change read 0 us; the jitter at ss
rose from 15.85 to 16.72 ps. The start-up failure was not traced and the leg was put back to w =
32. With w = 32 at ff, 125 C, 1.89 V the lowest band runs 423.2 MHz, 750 MHz falls in band 1 and
Kfine is 409 kHz there (schematic, the ff_hot_high crossing). Open: why the band search settles a
level on its neighbour's band when the bands move by about one and a half codes.
