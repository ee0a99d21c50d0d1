# blocks: DCO phase noise set by the bias path's noise

**Seen.** The blocks bench's phase-noise estimate (`signoff sim signoff/coqtile.toml blocks`,
runs dco_isf and dco_noise, schematic) gave L(1 MHz) = -71.3, -72.5 and -70.4 dBc/Hz at 750 MHz
at tt, ss and ff, with a slope of about -28 dB a decade from 10 kHz to 10 MHz, against the DCO
budget of -92 dBc/Hz at ss. Fed these tables, the model's start-up found no lock (see "model: no
lock on the generated ss tables once the plant carries the DCO's noise").

**The estimate checked.** At one bias point of the cycle at ss, the noise current into the held
rails at 1 MHz was 0.65 nA/rtHz against a ring current of 1.15 mA, a relative current noise of
5.6e-7 /rtHz. The rails' kicks give (0.28 + 0.43) ps/fC x 1.15 mA = 0.82 for d(ln f)/d(ln I), and
the table's band 9 to 10 step at ss gives 0.77. Then L = 20 log(750 x 0.8 x 5.6e-7 / sqrt 2) =
-72.5 dBc/Hz, the bench's figure: the mirror ratios, the DAC and the units of the rails'
sensitivity were right, and flicker was counted once. One fault was found in the sum over the
cycle. It took the noise at each bias point as one process, so two ring transistors that
conduct at different edges, or one whose path to the edges changes sign over the cycle, were
added in amplitude. The estimate now takes each device's share of the noise from ngspice and sums
it over the cycle with the sign of its path (meas.noise, "By source"), and prints the old sum
beside it. The bias devices are one process at every phase, so the figure moved by less than
0.2 dB; it matters for the ring's own devices. The known-answer tests of meas.noise and meas.isf
also compared numbers of order 1e-20 with pytest's default absolute tolerance of 1e-12, which
passes anything; they now compare with abs=0.

**Cause.** The relative noise of the ring's current is that of every stage of the bias path, and
the first cut ran each stage at a few tens of uA in small devices. At 1 MHz (ss) the beta
multiplier's 20 uA core gave 4.7e-7 /rtHz (mn1 flicker, mp1 thermal and the resistor, amplified by
the core's loop), the `ibn` diode mn3 (1.2 um2) 2.3e-7, the band legs 1.7e-7 and the rails'
mirror diodes a few 1e-8. Thermal noise relative to a current falls only with the current, and
flicker with the area.

**Fix.** Every stage of the bias path was made quieter, in `dco_bias` and the bias path of
`dco_ring`:

| stage | first cut | now |
|---|---|---|
| core, a branch | 20 uA, l=1 | 290 uA, 16x the widths at l=2 |
| filter between the core and `ibp` | none | 3 kohm, 120 pF of pmos gate, 0.36 us |
| `ibn` diode | 80 uA, 1.2 um2 | 1.1 mA, 307 um2 at l=1.2 |
| band legs | l=0.3, m= arrays | l=1.2, 4x the current, one width-scaled device each |
| coarse mirrors onto the rails | 8:1 | 2:1, the foot's diode at twice the coarse current (foot 59:64), foot pair at l=1 |
| band switches | 1x | 4x (< 80 mV at band 31) |

After a 100 ns supply ramp the bias is within 1 % in 2.5-2.9 us at the three corners and in
4.3 us at ss and -40 C, inside the 256 reference cycles the logic waits. The DCO bench's power at
tt rose from 3.1 to 8.7 mW; its range, overlap, fine gain and duty stay as before.

Each attempt, at 750 MHz, through the blocks bench's dco_isf and dco_noise (schematic):

| attempt | L(1 MHz) ss | L(1 MHz) tt |
|---|---|---|
| first cut | -72.5 | -71.3 |
| core 4x at l=2, `ibp` filter 5 kohm and 60 pF, `ibn` diode at 300 uA, legs at l=2.4, mirrors 4:1 | -84.7 | -83.9 |
| core 8x, `ibn` diode at 600 uA, legs 4x, mirrors 2:1, foot pair at l=1 | -89.6 | -87.4 |
| core 15x, filter 4 kohm and 120 pF | -91.0 | -89.7 |
| legs and `ibn` diode at l=1.2 | -89.9 | -88.6 |
| foot 59:32 for the duty, filter 3 kohm, minimal start-up device | -88.6 | not run |
| `ibn` diode at 1.1 mA, the foot's diode at twice the coarse current (final) | -89.6 | -88.6 |

The final row is the blocks bench (`signoff sim signoff/coqtile.toml blocks --corner ss`, and tt):
at ss -32.8, -60.4, -89.6, -114.8 and -135.8 dBc/Hz at 10 kHz to 100 MHz. Steps that gave noise back:
legs at l=2.4 made a band step's first cycle run 30 % fast (see "dco: slow bias lines after start
and after a code change"); a foot at exactly twice its diode put the duty at 59 % at ff (see
"dco: output duty cycle 29-37 % with a one-sided starved ring"); a 2 um start-up injector let
the core rest at 7 uA in a second operating point at ss and -40 C, and the 4 kohm filter then
took 4.7 us to 1 %. Two steps were taken back outright: a foot pair at l=1.2 with 4x the width
slowed the rails' common mode, so the frequency drifted for 15 ns after the operating point and
the kicks' fit left 447 fs rms (52 fs without it), and an 11 kohm filter into 60 pF left the
bias 1 % off 4.5 us after a supply ramp.

**Left.** The budget is missed by 2.4 dB at ss. At 1 MHz the band legs give 19 % of S_dxdt, the
foot's diode and foot 19 %, the `ibn` diode 10 % and the core through its filter about 22 %,
each with a thermal part that falls only with more current. Legs whose current is steered
between `vp` and a dump node, as the fine DAC's are, would not swing their drains on a band step
and could go back to l=2.4; more current in the `ibn` diode and the foot's diode are the other
steps left.
