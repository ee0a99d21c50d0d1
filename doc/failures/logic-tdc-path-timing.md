# logic: the TDC code reaches the filter's registers about 35 ns late at the slow corner

**Seen.** The first routed run of the loop logic through the kit's stock OpenROAD flow
(sky130hd, slow and fast Liberty, 5 % derate, `make flow`) reported at its clock-tree stage, before
the repair that follows the tree, a worst setup slack of -35.4 ns and a total of -4887 ns at the
slow corner. The worst path runs from
q[2] through tdc_decode, the PI filter's shifts, its integral sum and clamp and its output sum and
clamp into u_pi.fine: about 42 ns of logic after the 15 ns input delay, against 20 ns.

**Cause.** The clocking gives the code about 5.3 ns: the TDC's latches stand 2.7 ns after fb,
which is within 0.26 ns of ref's rise in range, and refb rises 8 ns after ref at 40 % duty. The
logic between q and the fine register is a bubble filter, a count of 32 ones, the error 2c - 31,
two shift pairs on a 36-bit word, two 36-bit sums and two clamps, in one cycle, about eight times
that budget at ss, 100 C, 1.6 V. The reviews timed the direct code crossing (S5) but not this
path.

**Attempt 1.** The stock flow's repair (repair_timing after the tree, with the SDC read again):
-35.4 ns before it and -32.9 ns at its end (the run above); -34.9 ns after global route in the
run recorded in runs/flow.txt.

**Attempt 2.** The count of ones as a five-level tree instead of a running sum of 32 adders
(rtl/tdc_decode.sv; the same function, equal to the old one on 200,000 random codes and biased
thermometer codes in Icarus, logic bench 0 failures in 19 scenarios). Synthesised and timed
before placement at ss with the input delay set to 0, the q-to-fine path went from 45.3 to
44.5 ns: the filter's arithmetic, not the count, holds most of it.

**Attempt 3.** Synthesis through ABC's speed script (the flow's default, without -noabc) on the
logic before the count tree: 50.8 ns on the same pre-placement timing, against 45.3 ns with
-noabc, so the flow keeps -noabc.

**Other paths.** Register to register, the gain trim's arithmetic into the shifts in use
(eff_a1, eff_a2) takes about 38 ns at the slow corner (-18.7 ns), and the direct code crossing
into the eoc registers, from lv through the level select and the lfine read, misses by 6.4 ns at
the slow corner after global route (+1.1 ns at tt after the tree). Registering the TDC code alone
therefore does not close the slow corner.

**Open.** The path needs a register between the code and the filter's sums, which is one more
cycle of loop delay (the characteristic and the gear and trim targets change with it), or the
filter moved into the eoc domain with about 14.5 ns from the code to the earliest eoc and its sums
restructured (carry-save, the clamps taken off the sums' carry chains). Either is a change of the
loop's architecture and goes through the design review first.
