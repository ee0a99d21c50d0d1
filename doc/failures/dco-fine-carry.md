# dco: fine code not monotonic at the 64-code carries

**Seen.** First cut of `cells/dco_ring.spice`: fine bits 0-5 on a scaled bias (weak-inversion legs), bits 6-8 as
W=1 L=0.3 legs on `ibn` (strong inversion), all switches one 0.42 um unit. DC check of the DAC current with the
starved rail held at 0.45 V and 1.0 V, at tt, ss and ff:
the 63 -> 64 step (and every 64-code carry) was -1.2 to -7.3 LSB, worst at ff with the rail at 1.0 V; 31 -> 32 was
+0.4 LSB.

**Cause.** The two leg types answer the drain voltage differently (DIBL in weak inversion, channel-length
modulation in strong inversion), so their ratio moved by about 6 % over the rail's range, more than one LSB in 64.
The equal-size switches dropped 1 to 30 mV, so the wide bits lost current through DIBL.

**Fix.** All nine fine bits are counts of one identical leg (W=1 L=0.3) on one bias `vbf`; the switches are
scaled with the bit current. Every carry step then measured 0.87-1.0 LSB at tt, ss and ff and at both rail
voltages (same deck).

**Seen again** after the fine legs moved to source-side switches, with all but two of those switches one 0.42 um
unit (DC check with the DAC node `vp` held at 0.5 V and 0.75 V):
63 -> 64 stepped -6.0 to -10.6 LSB and 31 -> 32 stepped -0.9 to -2.5 LSB at tt, ss and ff.

**Cause.** A weak-inversion leg loses about 3 % of its current for each mV on its source. Bit 6 (3.5 uA) dropped
about 9 mV across one unit switch.

**Fix.** Each switch now has m equal to half its bit weight (1, 1, 2, 4 ... 128 units), so every bit drops the same
~0.3 mV. Every carry step then measured 0.98-1.01 LSB at tt, ss and ff, with `vp` at both voltages (same deck).

**Later.** Mismatch samples showed that equal legs on one bias are not enough. The redesigned DAC steers every
leg between the output and vdda, so switch drops no longer reach the leg currents, and its top three bits are
equal segments (see "dco: fine code not monotonic under mismatch").
