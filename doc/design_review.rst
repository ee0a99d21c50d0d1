coqtile design review
=====================

The plan and the first loop were reviewed by reading and by worked cases, in three rounds, and
the logic, the flow and the kit in a fourth (G8, L1-L11, V1-V5) and the logic's rework in a
fifth (M1-M9, W1-W5; the rows at the end): the
architecture (R1-R10), a second reading of the plan with one reviewer on the changed start-up,
clocking and drift (S1-S11), and the netlists and waveforms of the first loop (F1-F10). Each
finding is a failing case worked through the design. The table gives its severity, the fix, and
the test or run that shows the fix, with the state of that evidence. Severity is high where a
locked row or lock itself fails, medium where a design target or a review rule fails, and low for
the form of the project.

Runs named here: "CI run" is `.ci/run` on a clean clone of commit 56a8450 (`signoff run
signoff/coqtile.toml`, every bench at tt, ss and ff); "settle", "tran10" and "whole" are the loop bench's runs (benches/run.py);
"model" is the C++ loop model run by the blocks bench; "logic bench" is `make logic-bench`;
"routed run of 0653a1d" is flow/run.py to the end on that commit with NUM_CORES = 3 (43.7 minutes
wall, recorded in runs/flow.txt); "blocks at tt" and "loop at tt" are `signoff sim
signoff/coqtile.toml blocks|loop --corner tt` on the commit named.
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
     - Model run on provisional tables: -3 dB 1.28-2.41 MHz, peaking at most 1.09 dB, pole radius
       0.983 narrow and 0.929 wide (runs/model-provisional-*.txt); logic bench gear-down case
       passes. Open on measured tables (DCO noise, pending).
   * - R2
     - Gain trim read 1/alpha instead of G, and pre-trim shifts tuned at tt never lock at ff level 0.
     - high
     - Open-loop trim, fine frozen and stepped +D then -D, G from the rates over 10 codes; pre-trim
       shifts for the largest G; lock timeout sets cal_fail.
     - Logic unit bench unit-startup: G within 4 % for G 0.13-1.0, narrow g 0.13-0.17; logic bench
       trim case against the lowest and highest G passes.
   * - R3
     - The stop tree's insertion delay offset the TDC zero by 70-200 ps.
     - high
     - Start through a copy of the stop tree with dummy clock loads; filter takes c - 15.5.
     - tdc bench zero -11, +15 and -5 ps at tt, ss and ff; static error 8.7, 14.8 and 1.2 ps
       (CI run). Open at ss, -40 C: +21 ps (pending tdc-zero-cold).
   * - R4
     - The loop bench's start and windows rode on the settling tail.
     - medium
     - Wide-gear start, the step only after lock has held 32 cycles, windows after it.
     - The step comes at the first rise after the lock flag, windows 30-50 cycles after it; CI run:
       lock cycle 9, 28 and 19 at tt, ss and ff, step counted at every corner.
   * - R5
     - A level change restored the search's mid-code fine, 7-18 us to settle.
     - high
     - The locked integrator, with its fraction, is stored per level and loaded on entry.
     - level_settle 0.19, 0.23 and 0.35 us at tt, ss and ff, level_settle_drift 0.99, 0.67 and
       0.33 us (CI run of f4d0216, model on the blocks bench's measured tables); logic bench
       level-change cases pass.
   * - R6
     - A level change stepped the phase at the divider boundary (0.5-6 ns).
     - high
     - p, band and fine registered on eoc, p ordered against band and fine from the divider's
       measured behaviour.
     - p loads one eoc ahead of band and fine, from the divider p-step records (runs/); logic bench
       600 <-> 750 and 550 <-> 600 pass. One level change on transistors, `make level-change
       CORNER=tt` (runs/level-change-tt.txt, schematic, every block on transistors, started in
       lock at 600 MHz, the level written by the d_cosim wrapper as software would): every fb
       period counts 12 and then 15, with no other count; the largest error -205 ps in the cycle of
       the switch (TDC at code 0 for three cycles); under 50 ps from 24 cycles after the presets
       switched (15 after p, band and fine moved), 0.48 us.
   * - R7
     - Drift ran fine out of range, and a re-search swept the running tile's clock.
     - high
     - Band steps outside fine 64..447 while locked, a ramp gear; clk_out held by the kit clock
       gate during any search and until first lock.
     - Model: 5 % vdda ramp held, abrupt step flagged and relocked (provisional tables); logic
       bench drift case passes; clk_out behind the gate until clk_en.
   * - R8
     - The TDC step had no room at ss once extracted.
     - high
     - Minimum-length line devices, ladder segments of at most 400 ohm (drawn at l = 0.52, 398
       ohm), nominal missing-code row at every corner; the stop path's replica stages loaded as the
       extraction gives.
     - The lines drawn and extracted (``make tdc-gds``, ``signoff/tdc_line.toml``: drc, lvs and
       extraction clean, line tap step 19.2 / 24.7 / 15.0 ps at tt / ss / ff against the 26 ps
       budget at ss), 1.20-1.21 times the schematic with its former wire estimates
       (doc/failures/tdc-layout-wire-loads.md). tdc rows on the extracted lines: step 22.3 ps at
       ss, span 180 ps at ff, no missing code at any corner or in 10 samples (CI run of 5cf1a22).
   * - R9
     - The DCO's top band had 10 % margin against extraction slowdown.
     - high
     - Minimum-length ring inverters, floorplan wire loads of at least 0.4 of each node's device
       capacitance, ss top at least 850 MHz.
     - dco bench at ss: top 1320 MHz (CI run).
   * - R10
     - CI time: the loop bench repeated its block pass and ran the whole loop at every corner.
     - medium
     - CI runs settle and tran10; `make loop` runs the whole loop and its figures are recorded.
     - Open: the loop bench takes 61 CPU-minutes a corner at tt (pending ci-time).
   * - S1
     - A drift band step moved every stored level a band, so a later change landed 40 MHz high.
     - high
     - Stored levels are corrected by the measured drift in fine codes.
     - level_settle_drift 1.33-1.65 us (model run, provisional tables). Open on measured tables.
   * - S2
     - Band steps measured by 64-cycle counts land the integrator about 50 codes off.
     - high
     - Band steps measured in fine codes by counts of at least 4096 cycles; wide gear after a step.
     - band_step_error 19.5-46.5 ps with lock held (model run, provisional tables); logic bench
       band-step case passes. Open on measured tables.
   * - S3
     - A gain trimmed only at start-up leaves g at 0.21-0.28 hot.
     - high
     - Tracking trim while locked.
     - bw_hot 1.48-2.07 MHz, 0.95 dB at ss on provisional cold and hot tables (model run). Open
       on measured tables.
   * - S4
     - A band step wider than the drift window hops for ever.
     - high
     - The band steps only when fine leaves 64..447, with hysteresis.
     - Logic bench drift case passes; widest band step 0.58 of the fine span (dco bench, ff).
   * - S5
     - The eoc set-up window is 5.2-6.4 ns at 60 % reference duty, not 7 ns.
     - medium
     - The flow constrains the direct path from the latest ref fall to the earliest eoc.
     - Logic bench at 40 % and 60 % duty passes. The constraint is in flow/coqtile.sdc (eoc 5.24 ns
       after refb) and timed by `make flow` (runs/flow.txt), not by the CI run (pending). The same
       flow found the TDC code's own path 37 ns short (doc/failures/logic-tdc-path-timing.md).
   * - S6
     - Out of phase lock, eoc can capture a half-changed fine code.
     - high
     - Toggle handshake on saturated cycles.
     - Logic bench case with eoc placed on a code change: 88 loads, none of a code not offered.
   * - S7
     - Start-up could not lock a level within a 256-cycle limit.
     - high
     - Fine set by counting after the band search, lock in wide gear, timeout from the model's
       worst start.
     - Logic bench cold start at every level passes on the ss and ff tables; cal_fail timeout
       4096 cycles against a worst lock of about 940 (logic unit bench).
   * - S8
     - A handshake on every cycle made wide gear unstable.
     - high
     - Direct path whenever the code has been in range for two cycles, handshake on saturated
       cycles only.
     - As S2; the settle runs lock at cycles 9, 28 and 19 (CI run).
   * - S9
     - Drift was counted twice from the second level change on.
     - medium
     - One drift accumulator; each level stores its value with its fine.
     - Logic bench case of drift, then 750 -> 600 -> 750 -> 600, passes.
   * - S10
     - Which count a new p governs was assumed.
     - high
     - A divider bench at ss and ff fixes the order of p against band and fine.
     - runs/divider-pstep-ss.txt and -ff.txt: every p bit latches one count later, no wrong count.
   * - S11
     - A level change loaded stale shifts once warm.
     - medium
     - The tracking trim's ratio scales every level's stored shifts.
     - The bw_hot cases end with a level change (model run, provisional tables at ss).
   * - F1
     - The fine DAC's units are in weak inversion: the 255 -> 256 step has a 4 LSB sigma.
     - high
     - Segmented top bits, steered legs, every leg one device of one model bin.
     - dco_fine: least step 248, 281 and 195 kHz at tt, ss and ff, 150 kHz in the worst of 10
       samples (CI run, with the bias path redesigned for flicker).
   * - F2
     - The TDC netlists were written by a generator with no hierarchy for a layout to match.
     - medium
     - Hand-written hierarchical cells, generator removed.
     - cells/tdc_line.spice and tdc_comp.spice; netgen matched the hand-written netlist to the
       generated one before the redesign. LVS against the drawn line waits for the layout.
   * - F3
     - The TDC has paired thresholds and a missing code in 3 of 10 samples and at ss.
     - high
     - NOR latch behind equal inverters, untapped front stage.
     - Cause: the comparator latch's memory and the line's first stage. Both rows met, no reversed
       threshold at ss, -40 C (CI run; ss, -40 C by `signoff sim ... tdc --corner ss --at
       temp=-40`, doc/failures/tdc-dnl-pairs.md). The benches now read the code once latched,
       2.7 ns after fb (comparators near threshold decide up to 2 ns late), and the start-tree
       trim was re-set on that reading: zero +5.5, -11.4 and +10.8 ps at tt, ss and ff, 0 at ss,
       -40 C (doc/failures/tdc-late-decision.md, tdc-zero-corners.md).
   * - F4
     - CI cost does not survive a 2-core machine.
     - high
     - Shorter settle run, minimal block pass, faults on short benches.
     - `.ci/run` prints wall and CPU minutes: 117 minutes and 417 CPU-minutes at first; 50.9 and
       261 after the loop bench's 5 ns preamble, tran10 and the trajectory tables beside settle,
       and the TDC search's rewrite; 38.3 and 209.1 (clean clone of b3ef795) once settle's reference
       edges were breakpoints (it locks sooner at ff), with settle and tran10 at trtol 3
       (doc/failures/loop-run-time.md); 41.7 and 238.3 (f4d0216, less work, on a machine 26 %
       slower by the blocks bench's own CPU time); 67.1 and 375.6 for ab7069d. After the
       fourth round's cuts (the model comparison's tables on the presets curve, the blocks bench's
       p-step run cut to one pass, dco_fine's probes), 69.9 and 367.2 (6b6997a) and 76.0 and 386.3
       (1f19ac9) on a day when the blocks bench alone took 22.1 CPU-minutes at tt and 28.6 inside
       the CI run. Neither the wall nor the CPU is met (pending ci-time).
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
     - 10.8 mW with clk_out running into the spine, its edges counted in the window (CI run, tt;
       5.1 mW before the DCO's bias path was redesigned for flicker).
   * - F9
     - No 2 MHz loop holds lock through an abrupt 5 % vdda step.
     - medium
     - A 5 % ramp over 10 us is held; an abrupt step is flagged and relocked without a search.
     - On the tables the blocks bench measures (CI run of f4d0216, model): the ramp is held at tt
       and ss (largest error 178.9 and 247.6 ps) but not at ff (172.5 ps, lock lost; pending
       f9-ramp-ff); the abrupt step is flagged and relocked with clk_out running at all three
       (after 764, 114 and 794 cycles). On the provisional tables the ramp was held at all three.
       The plan's 40 ps used the -3 dB point for the natural frequency, 0.39 MHz in narrow gear.
   * - F10
     - Saturated acquisition winds up, -658 ps at ss and -546 ps at ff.
     - high
     - A frequency step when the code first comes into range, from the code's slope.
     - Whole transistor loop from the +300 ps start, fine + 20 codes (`make loop`, runs/loop-ss-120.txt
       and runs/loop-ff-120.txt): largest excursion +206 and +230 ps at cycle 1, undershoot to -197 ps
       at ss (cycle 13) and none at ff (least error -1 ps before the step), lock at cycles 31 and 9. Settle runs (`signoff sim
       signoff/coqtile.toml loop --corner tt` and `ff`, the benches of commit b3ef795):
       +206 and +193 ps at cycle 1, lock at cycles 3 and 13; settle locks at ff now that its
       reference edges are breakpoints (doc/failures/loop-run-time.md).
   * - G8
     - One 1,000-line module held the whole sequencer.
     - low
     - One module a function: regs, sequencer, search, gain_trim, tracking, drift, level_load,
       request, shared_divide, code_capture on refb; loop_filter and xfer on eoc; the top only wires.
     - rtl/ at commit 688e1ae, no file over 300 lines; logic bench 19 scenarios 0 failures,
       reset test 0 unknown outputs, unit benches 0 failures (the only moved figures come from the
       drift accumulator's serial product, doc/logic.md); CI run of 32e79de: 23 scenarios, 0
       failures. The flow reads the same top (not run on it).
   * - L1
     - The filter's code path into a refb register had 5.3 ns and took 42 (flow_setup -34.9 ns).
     - high
     - The filter, fine, band and p on eoc from the fb-synchronous code; the integrator one cycle
       behind the proportional term.
     - Built (commit f1ac61f). CI run of 32e79de (settle and tran10, extracted lines): lock at
       cycles 31, 33 and 11, static error 34.9, 28.4 and 20.7 ps, model comparison 6.9, 14.5 and
       5.5 % at tt, ss and ff; bandwidth 1.10-2.53 MHz and peaking at most 0.72 dB at every corner
       (model). The path's timing is L10's.
   * - L2
     - Combinational products of variables (trim denominator, drift scaling, tracking).
     - medium
     - Counted up as the trim is timed, 15 / N and the tracking ratio by shifts, the drift
       accumulator by a serial multiplier.
     - No `*` between two variables in rtl/ (commit 688e1ae); logic bench unchanged but for the
       drift accumulator's 14-cycle lag.
   * - L3
     - The direct crossing carried a level select, 6.4 ns short.
     - medium
     - No direct crossing: the eoc side takes only a held request word, the refb side reads a
       held snapshot.
     - rtl/xfer.sv; unit-xfer (every request once, in order, on the third eoc, eoc periods
       16-45 ns at every phase): 0 failures. Corrected by M5: the held word may pass logic,
       constrained to the time the handshake guarantees.
   * - L4
     - 18,200 cells and 1,522 flops; the router did not converge.
     - high
     - At most 8,000 cells, idle functions behind clock gates.
     - 11,433 cells, 1,860 flops and 81 clock gates (Yosys with ABC at tt, commit b696bd8), from
       17,751; 13,441 after the flow's synthesis and 14,470 routed in the routed run of 0653a1d,
       which routed to 0 violations and 0 antenna nets. Open against 8,000 (M4).
   * - L5
     - STATUS.lock stayed 1 after a disable, in hold and in bypass.
     - medium
     - Lock cleared on entering any of them, set again only by the detector.
     - Built (commit e0d25e0); three logic-bench cases (disable, hold, bypass: lock 0 one cycle
       after the write, set again 57-63 cycles after the loop runs); CI run of 32e79de passes them.
   * - L6
     - The loop bench's power could not add the flow's figure.
     - medium
     - Locked rows: power (transistor blocks) <= 66 mW, logic_power <= 4 mW.
     - power 10.8 mW at tt (CI run of 32e79de); logic_power 5.54 mW after global route (flow/run.py
       on 32e79de), not routed, not yet a CI row (pending).
   * - L7
     - A stronger integral path does not buy the jitter; g does.
     - medium
     - beta/alpha stays 2^-6; g held in 0.135-0.20.
     - Taken into the jitter work; open (pending jitter rows). The trim now reads four pairs of
       runs (commit 8c28647), within 7 % of the plant's G under the DCO's noise.
   * - L8
     - The band search settled a level on a neighbour's band, not traced.
     - medium
     - Trace it; the search keeps the band whose count is nearest the target.
     - Traced: the pick counts the band the binary search left and the one above and keeps the
       nearer count. Logic-bench case band_pick_near_edge (band 7 of the ss tables moved by
       +-17 MHz at 650 MHz): band 7 chosen both ways, at fine 176 and 349 (commit 39f850c).
   * - L9
     - A fresh start inherited what software wrote.
     - medium
     - Every level starts from its reset values; software's shift pairs held to g <= 0.4.
     - Built (commit e0d25e0); logic-bench case fresh_start_after_extreme_writes (extreme shifts,
       steps and drift at every level, restart without restore, every level locks, cal_fail
       clear); CI run of 32e79de passes it.
   * - L10
     - The planned proportional path, built plainly, is 3.3 ns over.
     - high
     - A shallow decode, the sum only over the bits that reach fine, a prefix carry.
     - Built: the binary-search decode, fine's sum from bit 6 up on carry-save rows and a kept
       Kogge-Stone carry, every other operand a register (M1, M2). Routed run of 0653a1d: 14.4 ns
       from the port at slow against 12.8; open (flow_setup).
   * - L11
     - The loop bench's runs end before the last refb at 60 % duty.
     - low
     - End each run a stated margin after the last refb at 60 % duty.
     - Open (taken with the loop bench's split into settle and tran10).
   * - V1
     - A drift band step moved band cycles before fine and the integrator.
     - high
     - One request from refb, applied on one eoc edge to band, the integrator and fine.
     - Built (loop_filter's OP_STEP, commit f1ac61f). Logic-bench case
       one_edge_band_integrator_fine: a drift step each way and two level loads move band,
       integrator and fine on one eoc edge with quiet edges beside it, and a frequency step loads
       fine and the integrator from one sum; 0 failures (commit 957dc8a). band_step_error 32.3 ps
       at tt (blocks at tt, 957dc8a, model).
   * - V2
     - The tracking correlator's lag moved with the pipeline.
     - high
     - The eoc side correlates with the dither it applied, at DITHER_LAG = 2.
     - Built (commit f1ac61f). Logic-bench case tracking_known_gain on noisy plants of G 0.51 and
       1.06 at ss: estimates within 4-9 % (checked, 1/8). At ff the estimate reads 17-20 % low
       (0.36 for 0.42, 0.72 for 0.87), printed as not checked, a listed miss (pending
       tracking-ff); the logic before the rework read the same there.
   * - V3
     - The window 0.16-0.20 was narrower than the hysteresis.
     - medium
     - Target 0.164, window 0.135-0.20.
     - Taken into the jitter work; open.
   * - V4
     - The code-to-eoc budget assumed a 20 ns fb period.
     - medium
     - Constrain at 13.8 ns for a 5 % offset, less the tree.
     - flow/coqtile.sdc constrains the code at 13.8 ns less the tree; routed run of 0653a1d: the
       code reaches the eoc registers at 14.4 ns from the port at slow (M1). The model's print of
       the largest offset is not built; open.
   * - V5
     - 1 mW of logic is below the clock pins' own draw.
     - medium
     - The kit's clock gates on the idle functions, about 300 flops clocked every cycle.
     - Built (commit e0d25e0): 64 of the kit's clock gates, 409 flops on the ungated refb clock
       and 306 on eoc; the flow counts 729 flops clocked every cycle. 5.54 mW in lock after global
       route at tt, against 4 (flow/run.py on 32e79de, gate-level activity; logic_power pending).
   * - M1
     - Flattening cost the code path 6.5 ns; routed it took 23.7 ns.
     - high
     - The code path's modules kept as hierarchy (SYNTH_KEEP_MODULES: filter_sum, its two
       prefix_add and the decode); shifts of a few mux levels; the q pins beside the filter.
     - flow/config.mk and flow/ports.tcl (commits 68c17cb, 5a4e444); the flow fails on a kept name
       it does not find. Routed run of 0653a1d: 14.4 ns from q to the eoc registers at slow
       (decode 0.7-4.5 ns, sum 5.0-13.7 ns), against 11.8 (12.8 allowed); open (flow_setup).
   * - M2
     - The integrator and the "from registers" operands sat on the code path.
     - high
     - I[n+1] = I[n] + beta e[n-1] register to register; every operand of fine's sum but
       alpha e[n] a register.
     - rtl/filter_integ.sv, rtl/filter_sum.sv (commits b533261, 32cd503): the integrator from the
       edge before's R and base, exact (tb_filter_sum, 50,000 cases, 0 failures); R, the base and
       the places registered. Loop at tt (1101dae): lock at cycle 27, static error 17.5 ps, model
       agreement 8.2 %. Blocks at tt (957dc8a, model): 1.47-1.95 MHz, peaking 0.81 dB.
   * - M3
     - One-shot refb arithmetic in one cycle (-15.8 ns).
     - high
     - Registered stages or the shared serial datapath.
     - Level load in three stages, the trim, tracking and drift on one datapath, the nearest
       good level in parallel (commits c4100dd, 8d28217, b696bd8). Register to register at slow
       before placement (Yosys, unbuffered): worst refb path -0.3 ns, into u_load.acc behind a
       fan-out the flow buffers (from -25.8). Routed: no refb register path among the worst;
       reg_rdata's clock to output is (M4's register block, pending flow_setup).
   * - M4
     - The logic was twice its size budget.
     - high
     - The function budgets of the architecture.
     - Routed run of 0653a1d, cells and flops after the flow's synthesis with every module kept:
       level registers 2,916 / 732, filter 3,973 / 321, search 930 / 99, level load 1,098 / 60,
       crossings 671 / 236, trim to ladder 4,275 / 329, sequencer 1,108 / 80; 13,441 in all
       against 8,000. Open (pending logic-size).
   * - M5
     - L3 asked for more than the handshake needs.
     - medium
     - Control through two-flop synchronisers; the held word constrained to what the handshake
       guarantees, derived in the SDC.
     - flow/coqtile.sdc (commits 6ea6454, 9412122, 0653a1d): the word 8.9 ns (two periods of the
       fastest eoc a search can make, less 1 ns), its value 37 ns, the snapshot 39 ns, 21 first
       stages checked by count. Routed run of 0653a1d: the word's x_op into fine was 4.0 ns over,
       removed from the code path in commit 1c0cb00 (not routed since); open (flow_setup).
   * - M6
     - The static error's margin halved: the gear reached the filter late.
     - high
     - The gear decided on the eoc side; lock with the narrow gear in force.
     - W5's build. CI run of 1c0cb00: static error 17.5, 9.1 and 14.9 ps at tt, ss and ff,
       against 34.9, 28.4 and 20.7 before (at most 25 wanted, limit 50); the residual is not
       traced. The loop at ss fails its row lock in tran10 (pending loop-ss).
   * - M7
     - A level's gain trim at ff gave up in some start phases.
     - high
     - A trim whose result does not depend on the phase.
     - Not built; open.
   * - M8
     - The router converges once placement sees routability.
     - medium
     - Routability-driven placement; antenna repair after the detailed route.
     - Routed run of 0653a1d: 913, 279, 39, 0 violations over the router's iterations, 0 antenna
       nets; 43.7 minutes wall on 3 cores against 20 on 2 (pending flow).
   * - M9
     - Two shift terms cannot give the window's ladder.
     - high
     - alpha of three signed terms in fine's sum; a ladder of 1/16 steps.
     - shift_t (commit 14465cd), fine's sum on three signed terms (b533261), the ladder of 91
       rungs (8d28217). Logic-bench case alpha_ladder: largest step 0.0625, nearest rung at most
       3.0 % off. The code path with three terms: M1.
   * - W1
     - The frequency step could not be built under M2 as written.
     - high
     - The base a by-product of fine's sum; the integrator loaded from fine's unclamped sum; the
       correction the edge after from registers.
     - rtl/filter_sum.sv forms R - 2 alpha e beside fine's sum; the edge after takes 2 Pn(e) and
       the half out of the integrator and gives fine's sum its R (commits b533261, 1101dae,
       failure note logic-fstep-fix-edge). Logic-bench frequency-step and level-change cases
       0 failures; level_settle 0.33 us at tt (blocks at tt, 957dc8a, model). The base as first
       built took fine[n-1], but the pair's slope was made by the fine of two edges back, and a
       load's rearm word landed on the pair and cancelled the step: the base is now that fine
       less 6 Pn(e[n-1]) from registers, and the rearm rides in the load's word (commit 3f20d41,
       failure note logic-fstep-base-edge). Loop at ss, tt and ff on 3f20d41: locked 1 at each,
       tran10 at ss within two codes of its start, settle lock at cycles 36, 30 and 11.
   * - W2
     - The filter's flop budget could not hold the filter.
     - low
     - Budgets from register lists.
     - The flow prints flops by function (M4): the filter has 321 against 270; open with M4.
   * - W3
     - A level change would spend its settling time on arithmetic.
     - medium
     - At most 16 refb cycles from the CTRL write to the request word.
     - The logic bench prints the write-to-request cycles of every level change: 7 in each of 24
       (commit c4100dd). A change written one cycle after another request leaves 29-35 cycles
       after its write, because it waits for the drift's product (measured once, outside the
       bench); open (pending logic-restructure).
   * - W4
     - A snapshot read in place could be torn.
     - medium
     - The refb side keeps its copy of the integrator; only done tracking sums read in place.
     - rtl/xfer.sv (commit c4100dd). The logic-bench case that stores a level while the
       integrator crosses a power of two is not written; open.
   * - W5
     - The ramp's gear would queue behind the handshake.
     - high
     - The eoc side decides the gear and reports it.
     - rtl/gear.sv (commit 9432b93): gear-down, the ramp rule, four saturated codes and every
       restart on the eoc side, the permission and the report through two-flop synchronisers.
       vdda_ramp_lock_held 1 at tt, ss and ff (CI run of 1c0cb00, model), where ff read 0 before.
   * - D1
     - Undocumented: Icarus 13 mis-simulates the RTL; static error rows rest on an ideal fb edge;
       dco_fmin misses at ff, 125 C.
     - low
     - Notes beside the rows, in doc/logic.md and kit/README.md.
     - Ten-line case: Icarus 13 prints 0, Verilator 1.
