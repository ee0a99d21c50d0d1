# loop bench: tran10 started 4-8 fine codes from lock

**Seen.** tran10 is meant to start in lock at the presets' 750 MHz code with fb 40 ps late. In
the CI run of f6be3c2 its error grew by about 40, 20 and 9 ps a cycle at ff, tt and ss over the
three cycles before the loop's first correction, and the loop then moved fine by +8, +5 and +4
codes from the presets' code (ff: 178 -> 186, error +42 +83 +122 +163 +122 +58 +21 +6 -16 -27
ps). The ten cycles of the spur window were this correction: -37.2 dBc at ff against the -35
limit, -51.0 at tt and -53.0 at ss.

**Cause.** The presets deck (DCO, divider and output buffer, benches/run.py `presets_deck`)
fed vdd and vdda through 0.5 ohm and 1 nH with no decoupling, where the macro has 200 pF on vdd
and 100 pF on vdda (cells/coqtile.spice). The DCO at fine 178, ff, ran 748.5 MHz in tran10 from
20 to 120 ns with no drift (so not the bias filter's settling), against 750.0 MHz in the presets'
fit. The presets deck of that run, rerun with and without the macro's decaps (ff, fine 0, 128,
256, 384, 511; MHz):

| presets deck | 0 | 128 | 256 | 384 | 511 |
|---|---|---|---|---|---|
| no decoupling (as it was) | 713.07 | 739.73 | 766.01 | 791.60 | 816.56 |
| 200 pF on vdd, 100 pF on vdda | 711.96 | 738.41 | 764.49 | 790.41 | 815.67 |

0.11-0.20 % lower with the decaps, which is the offset tran10 showed (0.2 %, 8 codes of 190 kHz
at ff). The clock gate open or closed moved the frequencies by under 0.03 %.

**Fix.** The presets deck has the macro's decaps. settle's behavioural DCO is fitted to the
same run, so it moves with it.

**After** (`signoff sim signoff/coqtile.toml loop --corner tt` and `--corner ff`, tran10 at
trtol 1): the presets' code moved from 333 to 337 at tt and from 178 to 185 at ff. tran10 now
starts in lock: at tt the error held +38 ps for four cycles and fell to -20 ps, fine moving
337 -> 339 -> 336; at ff +39 to -8 ps, fine 185 -> 188 -> 185. The spur over the ten cycles fell
from -51.0 to -59.1 dBc at tt and from -37.2 to -47.5 dBc at ff (worst spur -44.5).

**A check that assumed the offset.** The correction check asked for a net fine move over the ten
cycles with the sign of the mean code offset. Started in lock, the proportional part's move
returns once the error crosses zero, so the net move at tt was 0 and the check failed a loop that
had corrected. A shrinking error (mean magnitude over the last three cycles below the first
three) was tried next and failed the ss run (trtol 3, `--corner ss`): the restore's wide gear
swung the error from +37 through zero to -65 ps within the ten cycles, fine 330 -> 335 -> 331.
The check now asks that the first move have the sign of the code offset of the cycle before it
and that the net move not be against the mean offset (tt 0, ss +2, ff 0 with offsets +1.2,
+1.1, +2.0 codes); a loop already centred still holds fine within two codes.
