# dco: fine code not monotonic under mismatch

**Seen.** The first loop's fine DAC (nine binary bits of 0.055 uA legs, W/L 0.42/0.3, on one bias) was run through
`benches/dco_fine.sp` at tt with 10 mismatch samples (schematic). As written, with `m=` multipliers, the steps at
the 64-code carries read -62 MHz to +27 MHz, because the kit draws one threshold per instance whatever its m. With
every multi-finger device rewritten as one device of the whole width (which, as found below, also puts the wide legs
in another model bin than the unit), six of the ten samples were not monotonic. The least step of each sample ranged
from -1749 kHz to +1034 kHz against a nominal step of about 190 kHz, and the worst carries were 255 -> 256 (-1749,
-675 and -322 kHz) and 127 -> 128 (-1107 and -510 kHz).

**Cause.** The legs ran in weak inversion, where a unit's current varies by about 50 % (sigma). At a binary carry
the step is the difference of two nearly equal sums, 256 units against 255, so its sigma grows with the square
root of all 511 units, to about 4 LSB.

**Fix.** The fine DAC was redesigned (`cells/dco_ring.spice`):

- The fine current has its own PMOS diode (`vpf`) with 2:1 copies onto both rails, so the unit is 0.22 uA
  (4x the old unit) for the same step of about 200 kHz.
- The top three bits drive seven equal 64-unit segments, decoded by series-parallel switches on the bits, so
  each carry into them compares 64 units against 63 instead of 256 against 255.
- Every leg is steered between `vpf` and vdda by a switch pair on the bit and its inverse. The leg currents
  never stop, so a code change does not kick the legs' bias.
- Units are long (L = 9) in moderate inversion, about 1.4 % sigma each.

**Seen again** in the first cut of that design, which wrote the legs as 0.42/8 fingers with `nf=` (one device per
bit, the segments as four devices each). The 10 samples at tt were monotonic (least step 81 kHz), but the steps
moved with the corner. One ff sample gave carry steps of 29-117 kHz and two ss samples 215-294 kHz against a
fine gain of about 200 kHz. The same runs gave the band steps at ss and ff a ragged pattern (35 to 61 MHz at ff)
that the first loop's cells did not have, and the band step reached 0.61 of the fine span at ff.

**Cause.** ngspice picks the kit's model bin from a device's whole width and then evaluates the bin at the finger
width. A W=4 nf=8 band leg, checked outside the sign-off tool (which turns the model check off), stops with
`Pclm = -0.69 is not positive`. Devices of one finger width but different finger counts therefore got
different models. A single device of the whole width falls in another bin than the unit and carries, for
example, 35 % more current per micron at 26.88/8 than 0.42/8 fingers.

**Fix.** No `nf=` in the DCO. Ring, mirror and band devices keep their `m=` fingers, so their mismatch in samples
is overstated (one draw per instance), which only moves the band search. Every fine leg is one device with
W >= 7 um and L = 9, all in the one bin that spans 7-1010 um and 8-20.2 um, so leg currents scale with width and
the kit draws mismatch over each leg's whole area. Bits 0-3 are too small for that width at the main density.
They run at 1/16 of it on their own bias (`vbs`), made by copying a 16-unit leg 1:1 through a PMOS pair into a
diode of 16 sub-units. The final cells gave these figures on the schematic, from
`signoff sim signoff/coqtile.toml dco_fine` at each corner (10 samples at tt):

| corner | least carry step | carry steps | fine gain |
|---|---|---|---|
| tt, nominal | 262 kHz | 262-278 kHz | 197.5 kHz |
| tt, 10 samples | 141 kHz (sample 7) | 141-380 kHz | 166-214 kHz |
| ss, nominal | 296 kHz | 296-320 kHz | 197.4 kHz |
| ff, nominal | 144 kHz | 144-220 kHz | 205.0 kHz |

The carries sit about 0.35 LSB above the fine gain at tt and 0.55 LSB above it at ss, which is consistent with the
bits below the segments coming out a few percent low. That offset moves from sample to sample with the whole
sample (165-226 kHz in sample 1, 298-380 kHz in sample 5), which points at the copy of the 16-unit leg into `vbs`
as the largest term in the samples' spread.
