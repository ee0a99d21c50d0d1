coqtile: second review of the plan
==================================

Six cases found by reading the plan and the specification, after the first review (whose
findings R1-R10 are tracked in ``docs/review.md``). Each entry gives what the case is, whether it
held for the plan, and what stands for it in the project now. A case whose part is not built yet
carries its rule here and a row in ``signoff/pending``; it is shown fixed only by a run, once that
part exists.

S1. A drift band step leaves every stored level a band high
-----------------------------------------------------------
Held for the plan. The drift rule moved band +1 on every stored level with its fine code
unchanged, so a later change to another level starts one band step high (about 40 MHz at
750 MHz) and in wide gear needs over 250 cycles to recover, past the 4 us limit. The level_settle
row uses fresh codes and cannot see it.

Rule for the register block and drift logic: correct each stored level by the measured drift,
scaled to that level, in fine codes; change a stored band only together with the matching fine
move. A model row for a level change after drift comes with the model.
Status: not built yet (drift re-centring, register block, model); pending row ``drift-stored-levels``.

S2. The band step is measured too coarsely
------------------------------------------
Held for the plan. Counting eoc over 64 reference cycles resolves 11.7 MHz at 750 MHz, 47-78
fine codes; a band step taken from two counts can land the integrator 50 codes off, which
saturates the TDC while the tile runs.

Rule for the band search and drift logic: measure each band step directly in fine codes (the
fine code that matches one band's frequency in the next, timed with counts of at least 4096
cycles), and run wide gear after a band step. A row requiring lock to hold through a band step
comes with the drift logic.
Status: not built yet (band search, drift); pending row ``band-step-measure``.

S3. Gain trimmed only at start-up
---------------------------------
Held for the plan. The starved ring's gain follows its bias current, which rises 1.7-2.2 times
from -40 to 125 C, while the TDC step grows about 20 %; a trim made cold leaves g at 0.21-0.28
hot, and the bandwidth passes 3 MHz. Rows that trim and measure at one corner pass.

Rule for the gain trim: keep updating the trim while tracking (for example from the response to
a small known fine step). A model row that trims with -40 C tables and measures with 125 C
tables comes with the model.
Status: not built yet (gain trim, model); pending row ``trim-tracking``.

S4. A band step wider than the drift window hops for ever
---------------------------------------------------------
Held for the plan: the budget allowed a band step of 0.6 of the fine span (307 codes) against a
256-code middle-half window.

Measured on the first-cut DCO (``benches/dco.sp``, schematic): the largest band step in the
bands that reach 390-770 MHz is 0.46 (tt), 0.40 (ss) and 0.55 (ff) of the fine span, that is
about 235-280 codes, wider than the 256-code window. So the hop can happen with this DCO.

Rule for the drift logic: step the band only outside a window wider than the largest band step
plus hysteresis (for example fine below 64 or above 447), and keep the band step at most 0.6 of
the span (the dco bench prints it).
Status: not built yet (drift); pending row ``drift-window``.

S5. The 7 ns set-up to eoc does not exist at 60 % reference duty
----------------------------------------------------------------
Held for the plan. The logic's clock is ref's fall, which comes at 12 ns at 60 % duty; eoc is
one DCO period before fb, so the path from refb to eoc has 5.5-6.7 ns, less the clock tree and
receiver, not 7 ns.

Rule for the flow: constrain the paths from the logic's clock to the eoc registers from the
latest ref fall (60 % duty) to the earliest eoc, 5.5 ns less clock-tree and receiver delays, and
check eoc timing at 40 % and 60 % duty. Measured on the first-cut divider: eoc rises one DCO
period before fb (``doc/failures/divider-eoc-race.md``).
Status: not built yet (the logic's flow); pending row ``eoc-setup-duty``.

S6. Out of lock, eoc can sample the codes while they change
-----------------------------------------------------------
Held for the plan and for the first-cut logic: ``rtl/coqtile_logic.sv`` passes p, band and fine
from the clk domain to the eoc registers directly, which is safe only while fb is near ref's
rise. After hold is released, in acquisition, or whenever the TDC saturates, eoc can come at any
phase of refb and capture a half-changed fine code. Zero-delay Verilated runs cannot show it.

Rule for the logic: while the TDC is saturated (or the loop is not in phase lock), pass p, band
and fine to the eoc registers by a synchronised toggle handshake with the data held still; keep
the direct path for tracking.
Status: still open, listed; pending row ``eoc-handshake``.
