coqtile design review
=====================

The plan and the first loop were reviewed by reading and by worked cases, in three rounds: the
architecture (R1-R10), a second reading of the plan with one reviewer on the changed start-up,
clocking and drift (S1-S11), and the netlists and waveforms of the first loop (F1-F10). Each
finding is a failing case worked through the design. The table gives its severity, the fix, and
the test or run that shows the fix, with the state of that evidence. Severity is high where a
locked row or lock itself fails, medium where a design target or a review rule fails, and low for
the form of the project.

Runs named here: "CI" is the landing `.ci/run` (`signoff run signoff/coqtile.toml`, every bench
at tt, ss and ff); "settle", "tran10" and "whole" are the loop bench's runs (benches/run.py);
"model" is the C++ loop model run by the blocks bench; "logic bench" is `make logic-bench`.
A finding whose evidence is missing has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - finding
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R1
     - Loop gains ignored the cycle of loop delay: narrow g = 0.25 gives 3.8 MHz and a 4x wide
       gear rings at fref/6.
     - high
     - Filter designed on z^3 - 2z^2 + (1 + g + g beta/alpha) z - g. Narrow g = 0.15 with
       beta/alpha = 2^-6, wide g = 0.30 with 2^-4, gear down on settling.
     - Model rows bw_min, bw_max, peaking and the pole radius per gear; logic bench gear-down case.
   * - R2
     - Gain trim read 1/alpha instead of G, and pre-trim shifts tuned at tt never lock at ff level 0.
     - high
     - Open-loop trim, fine frozen and stepped +D then -D, G from the rates over 10 codes; pre-trim
       shifts for the largest G; lock timeout sets cal_fail.
     - Model start-up at ff and ss; logic bench trim cases against the lowest and highest G.
   * - R3
     - The stop tree's insertion delay offset the TDC zero by 70-200 ps.
     - high
     - Start through a copy of the stop tree with dummy clock loads; filter takes c - 15.5.
     - tdc bench zero_ps at every corner; loop row static_phase_error.
   * - R4
     - The loop bench's start and windows rode on the settling tail.
     - medium
     - Wide-gear start, the step only after lock has held 32 cycles, windows after it.
     - settle and whole runs print the lock cycle and refuse a step taken before lock.
   * - R5
     - A level change restored the search's mid-code fine, 7-18 us to settle.
     - high
     - The locked integrator, with its fraction, is stored per level and loaded on entry.
     - Model row level_settle; logic bench level-change cases.
   * - R6
     - A level change stepped the phase at the divider boundary (0.5-6 ns).
     - high
     - p, band and fine registered on eoc, p ordered against band and fine from the divider's
       measured behaviour.
     - Logic bench and model 600 <-> 750 and 550 <-> 600; divider p-step records in runs/.
   * - R7
     - Drift ran fine out of range, and a re-search swept the running tile's clock.
     - high
     - Band steps with an integrator offset while locked; clk_out held by the kit clock gate during
       any search and until first lock.
     - Model vdda ramp case; logic bench drift case; loop deck shows clk_out low before lock.
   * - R8
     - The TDC step had no room at ss once extracted.
     - high
     - Minimum-length line devices, ladder segments of at most 400 ohm, nominal missing-code row at
       every corner.
     - tdc rows at every corner; the extracted stage waits for the drawn lines.
   * - R9
     - The DCO's top band had 10 % margin against extraction slowdown.
     - high
     - Minimum-length ring inverters, floorplan wire loads of at least 0.4 of each node's device
       capacitance, ss top at least 850 MHz.
     - dco bench at ss.
   * - R10
     - CI time: the loop bench repeated its block pass and ran the whole loop at every corner.
     - medium
     - CI runs settle and tran10; `make loop` runs the whole loop and its figures are recorded.
     - CI log times; runs/loop-*.txt.
   * - S1
     - A drift band step moved every stored level a band, so a later change landed 40 MHz high.
     - high
     - Stored levels are corrected by the measured drift in fine codes.
     - Model row level_settle_drift.
   * - S2
     - Band steps measured by 64-cycle counts land the integrator about 50 codes off.
     - high
     - Band steps measured in fine codes by counts of at least 4096 cycles; wide gear after a step.
     - Model row band_step_error; logic bench band-step case.
   * - S3
     - A gain trimmed only at start-up leaves g at 0.21-0.28 hot.
     - high
     - Tracking trim while locked.
     - Model rows bw_hot_min, bw_hot_max, peaking_hot.
   * - S4
     - A band step wider than the drift window hops for ever.
     - high
     - The band steps only when fine leaves 64..447, with hysteresis.
     - Logic bench drift case with the widest band step.
   * - S5
     - The eoc set-up window is 5.2-6.4 ns at 60 % reference duty, not 7 ns.
     - medium
     - The flow constrains the direct path from the latest ref fall to the earliest eoc.
     - Flow constraint (not built yet); logic bench at 40 % and 60 % duty.
   * - S6
     - Out of phase lock, eoc can capture a half-changed fine code.
     - high
     - Toggle handshake on saturated cycles.
     - Logic bench case with eoc placed on a code change.
   * - S7
     - Start-up could not lock a level within a 256-cycle limit.
     - high
     - Fine set by counting after the band search, lock in wide gear, timeout from the model's
       worst start.
     - Logic bench cold start at every level against the ff and ss tables.
   * - S8
     - A handshake on every cycle made wide gear unstable.
     - high
     - Direct path whenever the code has been in range for two cycles, handshake on saturated
       cycles only.
     - Model row band_step_error; the settle run's lock cycle.
   * - S9
     - Drift was counted twice from the second level change on.
     - medium
     - One drift accumulator; each level stores its value with its fine.
     - Model case of a vdda step, then 750 -> 600 -> 750 -> 600.
   * - S10
     - Which count a new p governs was assumed.
     - high
     - A divider bench at ss and ff fixes the order of p against band and fine.
     - Divider p-step records in runs/.
   * - S11
     - A level change loaded stale shifts once warm.
     - medium
     - The tracking trim's ratio scales every level's stored shifts.
     - Model hot level change after a cold trim.
   * - F1
     - The fine DAC's units are in weak inversion: the 255 -> 256 step has a 4 LSB sigma.
     - high
     - Fine DAC redesigned; matched legs written as width-scaled devices or separate instances.
     - Rows dco_fine_monotonic (10 samples) and dco_fine_monotonic_corners.
   * - F2
     - The TDC netlists were written by a generator with no hierarchy for a layout to match.
     - medium
     - Hand-written hierarchical cells, generator removed.
     - The cells; LVS once drawn.
   * - F3
     - The TDC has paired thresholds and a missing code in 3 of 10 samples and at ss.
     - high
     - Cause found and fixed in the cells.
     - Rows tdc_missing_codes and tdc_missing_codes_corners.
   * - F4
     - CI cost does not survive a 2-core machine.
     - high
     - Shorter settle run, minimal block pass, faults on short benches.
     - `.ci/run` prints wall and CPU minutes.
   * - F5
     - The README's first command took 3.5 hours.
     - low
     - `make model` first; `make loop` states its hours.
     - README.
   * - F6
     - Two review tables in two doc folders, notes citing scratch runs.
     - low
     - One table here, one doc folder, notes naming decks under benches/ or make targets.
     - This file and doc/failures/.
   * - F7
     - Cell files opened with summaries of ports and operation.
     - low
     - Title line, then sizing reasons beside the devices.
     - The cells.
   * - F8
     - The CI power figure had clk_out's gate closed.
     - medium
     - The CI power figure comes from cycles with clk_out running.
     - The loop bench's power line.
   * - F9
     - No 2 MHz loop holds lock through an abrupt 5 % vdda step.
     - medium
     - A 5 % ramp over 10 us is held; an abrupt step is flagged and relocked without a search.
     - Model cases for both.
   * - F10
     - Saturated acquisition winds up, -658 ps at ss and -546 ps at ff.
     - high
     - Integrator bounded while saturated.
     - Largest excursion and lock cycle of every settle and whole run.
