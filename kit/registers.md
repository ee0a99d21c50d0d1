# coqtile registers

The loop logic holds sixteen 16-bit registers on one port. A write is taken at the rising edge of
refb (the fall of ref_in) on which reg_we is high, and reg_rdata is loaded at each rising edge
of refb with the register that reg_addr names at that edge (after that edge's write), to be read
at the next rise of ref_in. Eight registers (3, 4, 5, 6, 7, 8, 9 and 10) exist once for every level
and are reached through INDEX. Bits not listed read 0 and are ignored on write.

## Map

Access: R/W is read and write, RO is read only (a write is ignored), W1C is cleared by writing 1.
Registers marked R/W in the level block are also written by the sequencer, as the notes below
the table give.

| addr | register | bits | field | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | [2:0] | level | 0 | R/W | requested level, N = 8 + level (400 + 50 level MHz) |
| | | [3] | en | 0 | R/W | 1 starts the loop, 0 stops it |
| | | [4] | hold | 0 | R/W | filter frozen and codes held |
| | | [5] | bypass | 0 | R/W | loop open, band and fine from LBAND and LFINE of the running level |
| | | [6] | restore | 0 | R/W | with en, start at CTRL.level from its stored registers, without bias wait, search or trim |
| | | [7] | track | 1 | R/W | tracking trim of the loop gain while locked |
| | | [8] | fstep | 1 | R/W | frequency step when the code enters its range after saturation |
| 1 | STATUS | [0] | lock | 0 | RO | locked: 32 cycles in a row with the TDC code within 14..17; cleared by clearing en or setting hold or bypass |
| | | [1] | busy | 0 | RO | start-up or a level change under way |
| | | [2] | cal_fail | 0 | RO | the running level is flagged |
| | | [3] | lost | 0 | W1C | sticky loss of lock |
| | | [4] | wide | 1 | RO | the filter runs its wide (acquisition) gear |
| | | [7:5] | level | 0 | RO | level running, or being calibrated during start-up |
| | | [15:8] | cal_fail per level | 0 | RO | bit 8 + L set when level L failed its calibration |
| 2 | INDEX | [2:0] | index | 0 | R/W | level addressed by registers 3 to 10 |
| 3 | LBAND | [4:0] | band | 16 | R/W | the level's DCO band |
| 4 | LFINE | [15:7] | fine | 256 | R/W | the level's fine code, integer part |
| | | [6:0] | fraction | 0 | R/W | the level's fine code, 7 fraction bits |
| 5 | LSHIFT | [3:0] | a | 3 | R/W | narrow-gear alpha = 2^-a +- 2^-b +- 2^-c; a shift above 9 drops its term |
| | | [7:4] | b | 5 | R/W | 15 drops the second term |
| | | [8] | b negative | 0 | R/W | |
| | | [12:9] | c | 0 | R/W | 0 drops the third term |
| | | [13] | c negative | 0 | R/W | |
| 6 | LEVELN | [15:0] | N | 8 + INDEX | RO | divide ratio of the level |
| 7 | LGAIN | [15:0] | G | 0 | R/W | plant gain from the trim, TDC codes per fine code per cycle, 4096 = 1; 0 = not trimmed |
| 8 | LSTEPUP | [9:0] | step up | 256 | R/W | fine codes that a step to band + 1 moves |
| 9 | LSTEPDN | [9:0] | step down | 256 | R/W | fine codes that a step to band - 1 moves |
| 10 | LDRIFT | [15:0] | drift at store | 0 | R/W | DRIFT when LFINE was stored, signed, 4 = 1 code |
| 11 | DRIFT | [15:0] | drift | 0 | RO | frequency drift of the running level since start-up, fine codes at N = 15, signed, 4 = 1 code |
| 12 | GNOW | [15:0] | G now | 0 | RO | last plant gain from the tracking trim, 4096 = 1 |
| 13 | TRATIO | [15:0] | ratio | 4096 | RO | G from the trim over G now, as applied to every level's alpha, 4096 = 1 |
| 14 | EFFSHIFT | [13:0] | shift word in use | 0x053 | RO | the running level's shift word after the tracking trim, as LSHIFT |
| 15 | SEQ | [4:0] | state | 0 | RO | sequencer state (table below) |
| | | [7:5] | level | 0 | RO | as STATUS.level |

## Notes on the fields

A write of CTRL whose level is flagged in STATUS[15:8] leaves CTRL.level as it was and takes the
other fields. When start-up ends and the requested level has failed, CTRL.level is moved to the
nearest good level. A write of CTRL with en set and a new level while the loop runs starts a level
change, and with en set while the logic is idle it starts the start-up (or a restore start, with
restore set).

Start-up clears LGAIN and STATUS[15:8] of every level and returns LSHIFT, LSTEPUP, LSTEPDN and
LDRIFT of every level to their reset values, so a start without restore never uses values software
wrote. For each level it writes LBAND at the end of
the fine search, then LGAIN, LSHIFT, LFINE (the locked integrator with its fraction) and LDRIFT at
the end of the trim, and LSTEPUP and LSTEPDN when their counts give a step within range. A level at
band 0 or 31 keeps the value it holds for the step it cannot measure. When the loop leaves a level
(a level change, or en cleared while running, not in bypass), it writes the level's integrator,
band and DRIFT into LFINE, LBAND and LDRIFT. The tracking trim writes LGAIN of a level restored
with LGAIN at 0 from its first estimate. LFINE of the running level therefore holds the value of
its last store, not the live integrator.

A write of LSHIFT is ignored when the level's LGAIN is not 0 and the word would give a loop gain
alpha x G above 0.4. The write is held for one clk while the gain is checked, so LSHIFT and the
loop take the new shifts at the rising edge of refb after the one on which reg_we is high, and a
read shows the decided word (the new one, or the kept one when refused) only if its address is
sampled at that edge or later: one idle refb cycle between the write and its read back. When
the logic writes a field of one level on an edge, a port write of the same field to another
level on that edge is lost.
STATUS.lock falls on the cycle after a write that clears en or sets hold or bypass and rises
again only when the loop has run 32 cycles in range, and for a trimmed level only with the narrow
gear in force.

The narrow gear is allowed only for a level whose LGAIN is not 0, or while CTRL.restore is set.
Software that restores a level can write LBAND, LFINE, LSHIFT, LGAIN, LSTEPUP, LSTEPDN and LDRIFT
read from an earlier start-up.

## Sequencer states

| SEQ[4:0] | state | what runs |
|---|---|---|
| 0 | IDLE | waits for CTRL.en |
| 1 | BIAS | DCO bias settles, 256 cycles |
| 2 | BAND | binary search on band at fine 256 |
| 3 | BAND_PICK | the nearer of the band found and the one above |
| 4 | FINE | binary search on fine by counting |
| 5 | LOCK | loop closed in wide gear from the fine found |
| 6 | TRIM | gain trim runs with the loop open |
| 7 | TRIM_G | G computed |
| 8 | TRIM_ALPHA | shifts computed |
| 9 | STEP | band step counts |
| 10 | STEP_UP | step to band + 1 computed |
| 11 | STEP_DN | step to band - 1 computed |
| 12 | NEXT | next level, or the requested one |
| 13 | LOAD | a level's codes loaded, p first |
| 14 | RUN | loop running |
| 15 | FAIL | every level failed |
| 16 | WALK | a level change's band found, one step a cycle |
