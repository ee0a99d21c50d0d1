# tdc: comparators near their threshold latch up to 1.5 ns after their clock

**Seen.** While the tdc bench was being shortened (`signoff sim signoff/coqtile.toml tdc --corner
tt`, deck benches/tdc.sp, schematic), a conversion at e = -16.8 ps read q15 = 0 when it ended 1.2
ns after fb, as the bench then did, and q15 = 1 when it ran 0.24 ns longer. Comparator 15 at tt,
one conversion a row from the rested operating point, q15 in volts at each time after fb:

| e (ps) | 1.0 ns | 1.2 ns | 1.5 ns | 2.0 ns | 3.0 ns |
|---|---|---|---|---|---|
| -19 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| -18 | 0.00 | 0.00 | 0.00 | 1.78 | 1.80 |
| -17 | 0.00 | -0.01 | 1.77 | 1.80 | 1.80 |
| -16 | 0.00 | 0.35 | 1.80 | 1.80 | 1.80 |
| -14 | 0.00 | 0.00 | 1.76 | 1.80 | 1.80 |
| -12 | 0.00 | 0.45 | 1.80 | 1.80 | 1.80 |
| -11 | -0.04 | 1.73 | 1.80 | 1.80 | 1.80 |
| -10 | 0.49 | 1.77 | 1.80 | 1.80 | 1.80 |

Read at 1.2 ns the 16th threshold is -11 ps, the bench's figure. The latched code moves it to
-18.5 ps at tt. At ss a conversion at e = -20 ps, below the +15 ps the bench gave for the same
threshold, decided 1 about 1.1 ns after fb.

**Cause.** The StrongARM's sa and sb fall together from its clock edge and, with the inputs near
balance, hover between 0.8 and 1.7 V for several hundred ps at tt while the tap pair keeps slewing
by up to 1.7 V. The comparator decides on the later state of the line, so its effective sampling
instant lies well after its clock, and later still at ss. Once the line has passed, the input on
the falling tap is off and its side of the latch floats: a comparator that leaned to 0 at its
clock can hold sb near 0.75 V, sa near 1.6 V and q = 0 to the end of the window. The code the
logic reads at refb is the latched one, and in the macro fb, and so the comparator clock, stays
high two DCO periods (2.67 ns at 750 MHz). The tdc bench read q at fb + 1.2 ns, before the slow
decisions ended. The blocks bench read at about 0.9 ns with fb high for only 0.5 ns, so a hovering
comparator was reset with its latch unchanged.

**Fix (benches).** Both benches read every conversion 2.7 ns after fb, with fb high two DCO
periods and ref high beyond the read. A comparator whose q is off its rails, or whose sa and sb
are less than a quarter of the supply apart on q's side, is counted undecided: its code is not
counted as produced, and its threshold is placed at that conversion's error. The whole transfer
moves with the later read while the step and span stay (schematic, nominal devices):

| corner | step (ps) | span (ps) | zero (ps) | missing codes |
|---|---|---|---|---|
| tt | 14.06 / 13.99 | 213 / 214 | -11 / -18.6 | 0 / 0 |
| ss | 18.65 / 18.36 | 267 / 271 | +15 / -36.6 | 0 / 0 |
| ff | 10.90 / 10.89 | 159 / 159 | -5 / -5.0 | 0 / 0 |

Each cell gives the read at 1.2 ns (the CI run) and then at 2.7 ns (`signoff sim
signoff/coqtile.toml tdc --corner tt`, `ss` and `ff`, `--samples 0`).

The blocks bench's search (errors taken at the TDC's inputs, behind the drivers and the PFD load)
moved its zero from -15.8 to -5.7 ps at tt, from -30.1 to -38.9 ps at ss and from +1.0 to -4.9 ps
at ff, with the step within 0.16 ps of its earlier value.

**Open.** The zero at ss is -37 ps against the 15 ps target (and -26.5 ps at ss, -40 C, by `--at
temp=-40`, where the read at 1.2 ns gave +21 ps). A comparator left in the weak state above may
still change while its clock stays high, so the code can depend on the DCO period. The start-tree
trim of "tdc: the zero moves 26-32 ps between tt and ss" was set on the early read. A comparator
that regenerates within about 100 ps of its clock (a preamplifier, or a stronger latch pair with
its input pair cut off once it has decided) would bring the decision back to the clock edge and
make the zero independent of the read.
