# coqtile loop logic

The loop logic (rtl/) closes the loop between the TDC and the DCO. Once a reference cycle it
decodes the TDC thermometer into a code c = 0..32, filters the error c - 15.5 in a
proportional-integral filter and sets the DCO's band and fine codes and the divider's p. At
start-up it finds, for every level, the band and fine code by counting the divider against the
reference, locks the level, trims the loop gain and measures the band steps to the neighbouring
bands. While it runs it flags lock and loss of lock, keeps the gain trimmed, re-centres the fine
code by band steps when the DCO drifts, and changes levels from stored codes without a search.

The logic runs on two clocks. `clk` is refb, the fall of the reference: every register of the
filter, the sequencer and the register block is clocked there, when the TDC code has been held
for several nanoseconds. `eoc` is the divider's end of count, one DCO period before fb: only the
output registers p, band and fine and the search counter are clocked on it.

## Filter and gears

The error is carried in half codes, e2 = 2c - 31. A saturated code (c = 0 or 32) gives e2 = +32
when `lead` is high (fb late) and -32 otherwise. Every reference cycle in which the loop runs,

    I    += beta  * e2 / 2      (22 fraction bits, held in 0 .. 512)
    fine  = clamp(round(I + alpha * e2 / 2), 0, 511)

The narrow gear has alpha = 2^-a1 + 2^-a2 and beta = alpha 2^-6; the wide gear has twice that
alpha and beta = alpha_wide 2^-4. A shift of 15 drops its term. The gear goes narrow after 32
cycles in a row with |c - 15.5| <= 2 (c = 14..17), and only once the level's shifts have been
trimmed (or restored). The 32 cycles let the wide integrator (slowest pole 13 cycles) remove a
band step's frequency error before the narrow one, eight times slower, takes over. Every start,
level change, band step, release of hold or end of bypass, and every loss of lock, puts the loop
back in wide gear.

A frequency ramp also puts the loop in wide gear: two codes in a row with |c - 15.5| >= 12
(e2 >= 24 or <= -24) and the same sign. A type-II loop follows a ramp R (fine codes a cycle)
with a standing error of R / beta, so a 5 % vdda ramp over 10 us, which needs about 0.35 codes a
cycle at 750 MHz, would stand at about 60 codes in narrow gear and stands at about 7 in wide gear.
The narrow gear's error passes 12 codes about 20 cycles into such a ramp, before the code
saturates, while the bandwidth rows' reference modulation of six steps peaks near 11 codes. The
loop leaves the ramp gear by the ordinary gear-down. Loss of lock is not involved.

Saturated acquisition is bounded by a frequency step. On the first two codes in range that
follow a saturated code, in wide gear, the integrator is set to the fine code the DCO ran on
between those two codes plus the code's slope divided by the gain the shifts are sized for:

    I = fine_in_effect + (c_k - c_k-1) / G_est,   G_est = 0.15 / alpha_narrow

so that the loop enters its linear range with the frequency error it would otherwise wind up
and overshoot on (design review F10). The first two codes of a restore start count as such an
entry. The step is taken once an acquisition (again after a loss of lock or a restart): with
G_est below half the plant's G, as untrimmed shifts can leave it, repeated steps grow. Only
codes measured while the loop runs count as saturated, and the step is not taken while a level
change or band step settles, because their own phase transient is not a frequency error.
CTRL.fstep turns it off.

| plant step (G), settle start | largest undershoot | lock flagged at rise |
|---|---|---|
| 22 ps (0.24) | -178 ps | 72 |
| 14 ps (0.38) | -34 ps (-964 ps without the step) | 55 (112) |
| 10 ps (0.53) | -124 ps | 75 |
| 7 ps (0.76) | -127 ps | 114 |

The figures are from `make -f tests/logic/logic.mk unit-cosim` (behavioural plant, shifts 2 and
3, fine + 20 codes, fb 300 ps late at rise 8) with the plant's step set by -Ptb_cosim.LSB. At
5 ps (G = 1.07) the wide gear's g of 0.8 with these shifts does not lock. Through d_cosim, the
same start in benches/loop_behav.sp (behavioural DCO and TDC, 14 ps step, FIRST_ACTIVE_RISE set
to 8 in a copy) gave -37 ps, lock flagged at cycle 55 and -3.8 ps of static error.

Before trim every level uses the shifts sized for the largest G (ff, level 0, G = 1.0):
a1 = 3, a2 = 5, narrow alpha 0.156. Those shifts hold the loop in wide gear only.

## Code crossing

When the TDC code was in range (1..31) in this cycle and the last one, while the loop ran, the
codes cross directly: the eoc registers load p, band and fine from the clk registers that hold
them (the filter's output, the running band and p, through the dither adder), at the eoc after
the refb that computed them. A TDC sample therefore reaches the DCO one reference cycle later.
Otherwise the clk side copies the codes into a holding register (p_x, band_x, fine_x) only when
no handshake is open, toggles a request, and holds them still; the eoc side loads them when the
request has passed two eoc flops, and its acknowledgement returns through two clk flops. A
handshake therefore delivers a code two to three eoc after refb, and a new one can follow about
five cycles after the last. Searches, bypass and the first two in-range cycles after hold,
bypass or a restart always use the handshake.

| path | from | to | constraint |
|---|---|---|---|
| p, band, fine sources and the direct flag | refb (ref fall, latest 12 ns after ref rise at 60 % duty) | eoc (earliest 20 ns - one DCO period - 0.26 ns) | setup 5.2 ns at 400 MHz, 6.4 ns at 750 MHz, less clock tree and receiver delays |
| p_x, band_x, fine_x | refb | eoc | held still while a request is open |
| request toggle | refb | eoc | two-flop synchroniser |
| acknowledgement | eoc | refb | two-flop synchroniser |
| search gate | refb | eoc | two-flop synchroniser |
| search count | eoc | refb | two-flop synchroniser, read once the count has stood still for 16 cycles |

A new p is loaded P_LEAD = 1 eoc ahead of band and fine, because a p registered on eoc k sets
the count after next (divider record). P_LEAD is a package parameter.

## Start-up sequencer

Writing CTRL.en = 1 (restore = 0) starts the sequencer. The state is readable in SEQ.

| state | code | action | length (reference cycles) |
|---|---|---|---|
| IDLE | 0 | waits for en | |
| BIAS | 1 | DCO bias settles, codes at band 0, fine 256 | 256 |
| BAND | 2 | binary search on band at fine 256, p = level: eoc counted for 64 cycles, a bit kept while the count is <= 64 | 5 counts of 64 |
| BAND_PICK | 3 | counts at the band found and the band above; the count nearer 64 wins | 2 counts of 64 |
| FINE | 4 | binary search on fine, eoc counted for 2048 cycles against 2048 | 9 counts of 2048 |
| LOCK | 5 | loop closed in wide gear from the fine found + 1 | until lock, at most LOCK_TIMEOUT = 4096 |
| TRIM | 6 | gain trim, loop open (below) | <= 2 x 80 a run |
| TRIM_G, TRIM_ALPHA | 7, 8 | G and the shifts computed (serial divider) | 2 x 34 |
| STEP | 9 | band steps counted where they are taken (below) | 6 counts of 8192 |
| STEP_UP, STEP_DN | 10, 11 | the steps in fine codes | 2 x 34 |
| NEXT | 12 | next level, or the requested level | 1 |
| LOAD | 13 | a level's codes loaded (p first) | 1 + P_LEAD |
| RUN | 14 | loop running | |
| FAIL | 15 | every level failed | |
| WALK | 16 | a level change's band found, one step a cycle | 1 + band steps |

Every count is made with the loop open: the codes are handed over, 4 cycles pass, the gate is
open for the stated number of reference cycles and the count is read 16 cycles after it closes,
so a 64-cycle count takes about 90 cycles and a whole level about 70,000 (11 ms for the eight
levels against the plant of tests/logic). With the divider at the level's N, the target of a
count of W reference cycles is W eoc: one count in 64 is 1.6 % (11.7 MHz at 750 MHz), one in
2048 is about two fine codes.

A level is flagged in cal_fail when its search ends at band 0 or 31 with fine at 0 or 511, when
it does not lock within LOCK_TIMEOUT, or when its trim needs more than D = 8. The worst lock
estimated from a random phase after the fine search is about 940 cycles (ss, level 7, G = 0.13,
pre-trim shifts), so the 4096-cycle timeout has a margin over four. A request for a flagged level
is refused: CTRL.level keeps its value. If the requested level failed, start-up ends at the
nearest good level.

After the last level the requested level is loaded, the loop locks in wide gear and goes narrow
once settled; clk_en rises at the first lock and stays high until en is cleared.

### Gain trim

The loop is opened with fine at its locked value F (the integrator rounded) and stepped to F + D.
The time Tu, in reference cycles, for the code to fall 10 codes is measured from its first
change; then fine goes to F - D and Td is the time to rise 10 codes. The rates 10/Tu and 10/Td
are averaged:

    G = 5 (1/Tu + 1/Td) / D,   alpha_target = 0.15 / G

D starts at 1 and doubles (after relocking) while a run takes more than 24 cycles, because over
longer runs the DCO's flicker noise moves the phase by several codes (doc/failures/logic-trim-noise.md). The shifts are
the nearest pair on the ladder 1, 1.0625, 1.125, 1.25, 1.5 per octave (geometric midpoints),
which keeps the narrow g = alpha G within 0.13-0.17 before measurement error. G, the shifts and
the locked integrator (with its fraction) are stored for the level.

### Band steps

A drift step up is taken from fine 447 and a step down from fine 64, so each is measured there,
in counts of 8192 cycles. For the step up, Ca at (b, 447), Cb at (b + 1, 191) and Cc at
(b + 1, 319) place the fine of band b + 1 that meets (b, 447):

    step_up   = 447 - (191 + 128 (Ca - Cb) / (Cc - Cb))
    step_down = (192 + 128 (Cd - Cf) / (Ce - Cf)) - 64

with Cd at (b, 64), Ce at (b - 1, 320) and Cf at (b - 1, 192). The resolution is about 1.5
codes at 750 MHz. On the ss tables a step measured at the locked fine instead (about 270) read
167 codes where the step taken at 447 is 173, because the fine gain falls across the bands.

## Running

### Level change

One write of CTRL.level starts it (en = 1, level not flagged). The running level's integrator
(with its fraction), band and the drift accumulator are stored in its registers, as they are
when en is cleared while the loop runs. The new level's integrator is

    I = LFINE + (DRIFT - LDRIFT) x N / 15

(the drift since that level was stored). In state WALK, while the codes of the old level stay on
the DCO with the filter held, the band moves one step a cycle (by the level's LSTEPUP or
LSTEPDN) until I less the steps taken lies inside 64..447; a tile that has warmed from -40 C to
125 C can need ten or more steps. Then p of the new level goes to the crossing; P_LEAD crossings
later band, fine and shifts follow. No search is made. A restore start or the end of start-up
moves the band by one step at most. The loop runs wide gear until settled, busy is high until then,
and loss of lock is not flagged.

### Drift

When the integrator's integer part has been outside 64..447 for 8 cycles in a row, while locked
and settled, the band moves by one and the integrator by the level's measured step (LSTEPUP or
LSTEPDN), so one step always lands inside the window. Another step waits until the integer
part has come back inside 96..415. Out of lock the same step is taken when the
code is saturated with the sign that drives fine further out, so that an abrupt drift beyond the
band's span (design review F9) relocks without a search. Band and fine cross together; the loop runs
wide gear until settled. The drift accumulator DRIFT holds the running level's drift since
start-up in fine codes at N = 15, +-8192 codes:

    DRIFT = DRIFT_at_load + (I + band steps taken - I_at_load) x 15 / N

### Tracking trim

While locked in narrow gear with CTRL.track set, and after 1024 settled cycles (so that it stays
out of the settling of a level change or band step), a square wave of +-1 fine code, period 2
cycles, is added to fine. Over 16384 in-range cycles the code's first difference is correlated
with the square wave sent two cycles earlier, and normalised by the fine code's own correlation:

    G_now = - sum(dc_k d_k-2) / sum(u_k-2 d_k-2)

(u is the fine code sent, d = +-1). The estimate needs the loop's own phase noise to spread the
phase over about a code: with the plant of tests/logic and 6 ps rms on a 10 ps step it reads G
within 10 % a block, while a noiseless plant gives estimates scattered by a factor of ten. The
sums pause, and are not cleared, while the square wave is off (the 1024 cycles after a band step,
settling, saturated codes), so that blocks complete while the tile warms and band steps follow
one another; a level load clears them. The
ratio G_trim / G_now of the running level (TRATIO, hysteresis 1/8) scales every level's trimmed
alpha. The running level's shifts move one ladder
step per block toward alpha_trim x TRATIO, at a refb edge; a level loaded later gets its nearest
ladder pair at once. A level restored without LGAIN adopts its first G_now as G_trim.

### Lock, loss of lock, hold and bypass

lock rises after 32 cycles in a row with c = 14..17. Four saturated cycles in a row while locked
clear lock, set the sticky STATUS bit and put the loop in wide gear; it relocks without a search.
Loss of lock is not flagged during a level change, a band step, hold or bypass, nor after any of
them until the loop has settled: in hold the frozen fraction walks the phase out of range, which
is expected, and the loop restarts in wide gear when hold or bypass ends. Hold freezes the filter and holds the
codes. Bypass opens the loop and drives band and fine from LBAND and LFINE of the running level
through the handshake; when it ends the loop restarts from those registers. clk_en rises with
the first lock in RUN; it is low until then and in every search. The lock of each
level's calibration is cleared before its trim, and lock is cleared when start-up loads the
requested level.

### Restore

CTRL.en and CTRL.restore written together start the loop at CTRL.level from its stored band,
fine and shifts, with no bias wait, search or trim. The load takes one cycle: the code of the
reference rise after the refb that captured the write is the first the filter acts on.

## Registers

The port is synchronous to clk: a write is taken at the refb edge with reg_we high, and
reg_rdata follows reg_addr combinationally. Level registers are addressed by INDEX.

| addr | name | bits | field | reset | access |
|---|---|---|---|---|---|
| 0 | CTRL | [2:0] | level: a write with en starts a level change, or start-up if not started | 0 | rw |
| | | [3] | en | 0 | rw |
| | | [4] | hold | 0 | rw |
| | | [5] | bypass | 0 | rw |
| | | [6] | restore | 0 | rw |
| | | [7] | track | 1 | rw |
| | | [8] | fstep | 1 | rw |
| 1 | STATUS | [0] | lock | 0 | r |
| | | [1] | busy | 0 | r |
| | | [2] | cal_fail of the running level | 0 | r |
| | | [3] | sticky loss of lock | 0 | r, write 1 clears |
| | | [4] | wide | 1 | r |
| | | [7:5] | running level | 0 | r |
| | | [15:8] | cal_fail per level | 0 | r |
| 2 | INDEX | [2:0] | level addressed by 3-10 | 0 | rw |
| 3 | LBAND | [4:0] | band | 16 | rw |
| 4 | LFINE | [15:7] | fine, integer | 256 | rw |
| | | [6:0] | fine, fraction | 0 | rw |
| 5 | LSHIFT | [3:0] | a1 (trimmed) | 3 | rw |
| | | [7:4] | a2 (trimmed) | 5 | rw |
| 6 | LEVELN | [3:0] | N = 8 + INDEX | | r |
| 7 | LGAIN | [15:0] | G from the trim, 4096 = 1 code per fine code per cycle; 0 = not trimmed | 0 | rw |
| 8 | LSTEPUP | [9:0] | band step to band + 1, fine codes | 256 | rw |
| 9 | LSTEPDN | [9:0] | band step to band - 1, fine codes | 256 | rw |
| 10 | LDRIFT | [15:0] | DRIFT when LFINE was stored, signed, 4 = 1 code | 0 | rw |
| 11 | DRIFT | [15:0] | drift accumulator, fine codes at N = 15, signed, 4 = 1 code | 0 | r |
| 12 | GNOW | [15:0] | last tracking G, 4096 = 1 | 0 | r |
| 13 | TRATIO | [15:0] | G_trim / G_now applied, 4096 = 1 | 4096 | r |
| 14 | EFFSHIFT | [3:0], [7:4] | a1, a2 in use | 3, 5 | r |
| 15 | SEQ | [4:0] | sequencer state (0-16) | 0 | r |
| | | [7:5] | level calibrated or running | 0 | r |

## Ports

| port | dir | width | note |
|---|---|---|---|
| clk | in | 1 | refb |
| rst_n | in | 1 | asynchronous assert, release synchronised to clk and to eoc |
| eoc | in | 1 | divider end of count |
| lead | in | 1 | PFD sign, 1 when fb is late |
| q | in | 32 | TDC thermometer, q[k-1] = 1 when c >= k |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register port |
| reg_rdata | out | 16 | |
| p, band, fine | out | 3, 5, 9 | eoc registers, reset 0 |
| tdc_en | out | 1 | CTRL.en, registered |
| clk_en | out | 1 | clk_out gate |
| lock, busy, cal_fail, wide | out | 1 each | as in STATUS |

## The d_cosim wrapper

rtl/coqtile_cosim.sv keeps the deck's bit map. After rst_n it writes, one write a refb, INDEX =
p_preset, LBAND = band_preset, LFINE = fine_preset with a zero fraction, LSHIFT = (2, 3), and
then CTRL with en, restore, fstep, track off and hold and bypass from din; later changes of hold
and bypass rewrite CTRL. When p_preset later changes, it makes the same four writes for the new
level and then writes CTRL with en and that level and restore clear: a level change while the
loop runs, as software makes one (`make level-change`). Until the logic's eoc registers leave
their reset value it drives the presets on p, band and fine. With rst_n rising at 3 ns, reference rise 8 (counted from 0) is
the first whose TDC code the loop acts on (FIRST_ACTIVE_RISE = 8); the first correction reaches
the DCO two to four eoc later, through the handshake or, once two codes are in range, directly.

## Tests

| target (tests/logic/logic.mk) | what | result |
|---|---|---|
| reset-test | coqtile_logic through reset in Icarus, every input driven, 39 output bits at all 16 read addresses | unknown_outputs = 0 |
| unit-cosim | the wrapper's preset start against the plant (N = 15, fine + 20, 300 ps late), then at rise 200 presets of 600 MHz (N = 12) written as a level change | FIRST_ACTIVE_RISE checked, lock at rise 55, largest undershoot -34.3 ps; p at 4 from rise 209, error 11.5 ps over rises 481-500 |
| unit-count | the eoc counter at known rates, 64 to 8192 cycles | within one count |
| unit-trim | shift ladder, ladder steps, serial divider | known answers |
| unit-cross | handshake with eoc at every phase of refb, direct mode | no load of a moving code, two to three eoc latency |
| unit-startup | start-up at every level against the plant (step 10 ps; -GLSB=3.1 and 13 give G 0.13-1.0), then 7 -> 4 -> 7 | G within 1 %, steps within 1 code, level change settled (back in narrow gear) in 39-40 cycles |
| unit-run | restore at level 7; hold, bypass, tracking after a 1.5x gain change, a 4 % drift, level changes after it, a 3 ns phase jump | tracking ratio 0.642 (0.667), drift error 40.3 ps through two band steps (DRIFT 499.5 codes), relock in 202 cycles |
