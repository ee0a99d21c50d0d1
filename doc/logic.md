# coqtile loop logic

The loop logic (rtl/) closes the loop between the TDC and the DCO. Once a reference cycle it
decodes the TDC thermometer into a code c = 0..32, filters the error c - 15.5 in a
proportional-integral filter and sets the DCO's band and fine codes and the divider's p. At
start-up it finds, for every level, the band and fine code by counting the divider against the
reference, locks the level, trims the loop gain and measures the band steps to the neighbouring
bands. While it runs it flags lock and loss of lock, keeps the gain trimmed, re-centres the fine
code by band steps when the DCO drifts, and changes levels from stored codes without a search.

The logic runs on two clocks. `eoc` is the divider's end of count, one DCO period before fb:
the filter, its integrator and the codes p, band and fine are clocked there, from the TDC code
of the fb before it (valid 2.7 ns after fb). `clk` is refb, the fall of the reference: the
sequencer, searches, gain trim, tracking trim, drift and the register block are clocked there,
and read the code from a register that captures q and lead at refb with no logic before it.
The two sides meet only in rtl/xfer.sv (Crossing, below).

## Filter and gears

The error is carried in half codes, e2 = 2c - 31. A saturated code (c = 0 or 32) gives e2 = +32
when fb is late and -32 otherwise. The PFD's sign `lead` reaches the eoc side through two eoc
flops; the first saturated code after one in range takes its sign from the thermometer instead
(q[31] set: fb left the range late), because the synchronised sign still shows the cycle before.
At every eoc in which the loop runs,

    fine[n] = clamp(round(I[n] + alpha e2[n] / 2), 0, 511)
    I[n+1]  = I[n] + beta e2[n-1] / 2    (16 fraction bits, held in 0 .. 512)

so the integrator takes the code registered on the edge before, register to register, and only
fine's sum sits after the code. By the loop equation this moves the narrow gear's -3 dB
bandwidth by about -2 % and its peaking by +0.02 dB, and the wide gear's by -9 % and +0.08 dB
(architecture, Logic timing and size). alpha is three signed powers of two,
2^-a +- 2^-b +- 2^-c (LSHIFT, Registers); beta = alpha 2^-6 in the narrow gear, and the wide
gear has twice that alpha and beta = alpha_wide 2^-4. A shift above 9 drops its term, and so do
b = 15 and c = 0, so a shift pair written in the earlier eight-bit form keeps its meaning.

fine's sum (rtl/filter_sum.sv) is R + alpha e2 / 2, where R = I + 1/2 + dither is a register
written on the edge before (rtl/filter_integ.sv forms I and R from registers). Each of alpha's
three terms is e2 shifted by a place registered when the shifts or the gear change, inverted for
a negative term; two carry-save rows and a Kogge-Stone carry (rtl/prefix_add.sv, kept as its
own module so that synthesis keeps its depth) give the sum from bit 6 up, and its top bits clamp
fine. A negated term's +1 rides in a free carry slot.

The gear is decided on the eoc side (rtl/gear.sv), from the codes the filter itself takes, and
acts from the next edge. It goes narrow after 32 codes in a row with |c - 15.5| <= 2
(c = 14..17), and only once the level's shifts have been trimmed (or restored), a permission
that reaches the eoc side through two eoc flops. The 32 cycles let the wide integrator (slowest
pole 13 cycles) remove a band step's frequency error before the narrow one, eight times slower,
takes over. Every load (start, level change, restore, the end of bypass), band step, hold or
open mode, every rearm from refb (a restart or a loss of lock) and four saturated codes in a row
put the loop back in wide gear. The gear goes back to refb through two clk flops, for the status,
the tracking dither and the lock detector: once the narrow gear is allowed, lock is flagged only
with it in force, so no code after the lock flag is filtered in the wrong gear.

A frequency ramp also puts the loop in wide gear: two codes in a row with |c - 15.5| >= 12
(e2 >= 24 or <= -24) and the same sign. A type-II loop follows a ramp R (fine codes a cycle)
with a standing error of R / beta, so a 5 % vdda ramp over 10 us, which needs about 0.35 codes a
cycle at 750 MHz, would stand at about 60 codes in narrow gear and stands at about 7 in wide gear.
The narrow gear's error passes 12 codes about 20 cycles into such a ramp, before the code
saturates, while the bandwidth rows' reference modulation of six steps peaks near 11 codes. The
loop leaves the ramp gear by the ordinary gear-down. Loss of lock is not involved.

Saturated acquisition is bounded by a frequency step. On the second code in range that follows
a saturated code, in wide gear, the integrator is set to the fine code the DCO ran on between
those two codes plus the code's slope divided by the gain the shifts are sized for, and the
proportional term acts on top:

    I = fine_in_effect + (c_k - c_k-1) / G_est,   G_est = 1 / (6 alpha_narrow) = 0.167 / alpha_narrow
    fine = round(I + alpha_wide e2_k / 2) = round(fine_in_effect - 6 Pn(e_k-1) + 8 Pn(e_k))

with Pn(e) = alpha_narrow e. The first form costs a multiplier after the code. In the second,
the base fine_in_effect - 6 Pn(e_k-1) = R - 2 alpha_wide e2_k-1 / 2 (fine_in_effect taken before its clamp) is formed on every edge
beside fine's own sum from the same shifted terms and registered, and on the step's edge the code
is taken four times (its terms two places up) over that base. The integrator takes the step's
unclamped sum on that edge; the next edge takes the 2 Pn(e_k) of the proportional term and the
half back out of it from registers, and fine's sum on that edge takes its R from the same sum. The base
is good only if the edge before ran in wide gear, which the step requires.
The step lets the loop enter its linear
range with the frequency error it would otherwise wind up and overshoot on (design review F10).
The first two codes of a restore start count as such an entry. The step is taken once an
acquisition (again after a loss of lock or a restart): with G_est below half the plant's G, as
untrimmed shifts can leave it, repeated steps grow. Only codes measured while the loop runs
count as saturated, and the step is not taken while a level change or band step settles,
because their own phase transient is not a frequency error. CTRL.fstep turns it off.

| plant step (G), settle start | largest undershoot | lock flagged at rise |
|---|---|---|
| 22 ps (0.24) | -204 ps | 78 |
| 14 ps (0.38) | -171 ps | 62 |
| 10 ps (0.53) | -272 ps | 76 |
| 7 ps (0.76) | -861 ps | 121 |

The figures are from `make -f tests/logic/logic.mk unit-cosim` (behavioural plant, shifts 2 and
3, fine + 20 codes, fb 300 ps late at the first active rise, 12) with the plant's step set by
-Ptb_cosim.LSB. Above G = 0.5 the phase crosses the TDC's range in one cycle, so no two codes in
range set the frequency step, and acquisition is left to the wide integrator. With the filter on
refb (the previous logic) the same starts gave -178, -34, -124 and -127 ps: there a saturated
code's correction crossed by the handshake two to three cycles late, which by chance left the
phase slow enough for two codes in range at 7 ps. The loop's G spans 0.1-0.24 at 750 MHz
(architecture), where every case above locks. benches/loop_behav.sp was not rerun.

Before trim every level uses the shifts sized for the largest G (ff, level 0, G = 1.0):
a1 = 3, a2 = 5, narrow alpha 0.156. Those shifts hold the loop in wide gear only.

## Clocks

Only the filter, the crossings, the code capture, the lock detector, the sequencer and the request
word are clocked on every edge. Every other register sits behind a clock gate (rtl/clock_gate.sv,
the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis): each field of each level register, the control
fields, the searches and their counts, the trim, the serial
divider and multiplier, the divider's operands, the drift product's base and the tracking
estimate and ratio. A gate opens on the edge its registers are written, and in reset, so that a
simulator that starts with rst_n already low still resets them. Its enable is formed while clk is
low, so the register port must be driven between refb edges, as the benches do.

## Crossing

The refb side sends the eoc side one word at a time (rtl/xfer.sv): an operation (a control word,
a load or a band step), the mode (hold, open with the given codes, or the loop running), p,
band, fine, an integrator value, the shifts, the frequency step's arm, the dither's
enable and two toggles (rearm the frequency step, clear the tracking sums). The word is held in
refb registers and a request toggles; the eoc side takes the word on the third eoc after the
toggle (two synchroniser flops and an edge detector) and its acknowledgement returns through
two refb flops, so a request takes about five reference cycles and the word is held still for
all of it. A load sets p on that eoc and band, fine and the integrator on the next, because a p
registered on eoc k sets the count after next (divider record, P_LEAD = 1). A band step sets
band, the integrator and fine on one eoc (design review V1). A control word leaves the running
filter alone. A load or band step waits for any control word in flight and goes before the next.

The refb side reads the eoc side back by a snapshot: it toggles its own request, the eoc side
copies the integrator, the tracking sums and their flags when that has passed two flops, and the
refb side reads the copy when the acknowledgement has passed two of its flops. `fresh` marks a
snapshot taken after the last request was applied. The drift window, the drift accumulator, the
trim's locked value and the level store read the integrator only from a fresh snapshot, four to
six cycles old, from the refb side's own copy of it (design review W4). The tracking sums are
read in place in the eoc side's snapshot registers, once a fresh snapshot shows them done: a
done block changes only when a request clears it, three eoc edges after that request at the
earliest.

| path | from | to | constraint |
|---|---|---|---|
| TDC code q and lead into the filter | fb (+2.7 ns) | eoc | 20 (1 - 0.05) - 2.5 - 2.7 = 13.8 ns at 400 MHz, less the clock tree (design review V4) |
| q and lead into their refb capture | fb (+2.7 ns) | refb | about 5.3 ns at 40 % duty, no logic |
| request word | refb | eoc | held still from its toggle until two refb edges after it is taken; 8.9 ns, two periods of the fastest eoc of a search (N = 8, ff, band 31, fine 511), less 1 ns |
| request word's value | refb | eoc | changes only with a request sent at a level; 37 ns, two eoc periods at 5 % less 1 ns |
| gear permission | refb | eoc | two-flop synchroniser |
| gear | eoc | refb | two-flop synchroniser |
| request and snapshot toggles, acknowledgements | either | the other | two-flop synchronisers |
| snapshot word | eoc | refb | held still while read; 39 ns |
| search gate | refb | eoc | two-flop synchroniser |
| search count | eoc | refb | one refb register, read once the count has stood still for 16 cycles |

## Start-up sequencer

Writing CTRL.en = 1 (restore = 0) starts the sequencer. The state is readable in SEQ. The start
returns every level's LSHIFT to the pre-trim shifts, LSTEPUP and LSTEPDN to 256, LDRIFT and LGAIN
to 0, so that a start never runs on what software wrote (design review L9). Only a restore start
uses written values.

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

A run's first change is counted only once its fine has been applied by the eoc side, because the
request takes about five cycles and the locked loop's own wander would otherwise start the
clock early (at G = 1 that read G 30 % low). Between the two runs the code may saturate while the
turn crosses over; inside a run a saturated code ends the run.
D starts at 1 and doubles (after relocking) while a run takes more than 24 cycles, because over
longer runs the DCO's flicker noise moves the phase by several codes (doc/failures/logic-trim-noise.md). The shifts are
the nearest rung of the ladder 2^-a (1 + j/16), a = 0..5 and j = 0..15 (91 rungs, the top octave
ending at 1.625), each rung three signed terms within a + 4 (j = 11, 13, 14 and 15 as
2^-(a-1) less one or two terms). Its steps are at most 1/16 (design review M9), so the narrow
g = alpha G lies within 3 % of 0.15 before measurement error. G, the shifts and
the locked integrator (with its fraction) are stored for the level.

### Band steps

A drift step up is taken from fine 447 and a step down from fine 64, so each is measured there,
in counts of 8192 cycles. For the step up, Ca at (b, 447), Cb at (b + 1, 191) and Cc at
(b + 1, 319) place the fine of band b + 1 that meets (b, 447):

    step_up   = 447 - (191 + 128 (Ca - Cb) / (Cc - Cb))
    step_down = (192 + 128 (Cd - Cf) / (Ce - Cf)) - 64

with Cd at (b, 64), Ce at (b - 1, 320) and Cf at (b - 1, 192). The counts are held only as the
differences the steps need, exact modulo 2^14 (the counts lie in 5,187-10,706 and their
differences within +-773 on every table the benches use); a saturated count blocks its step's
write. The up division runs on the shared datapath while the down counts are made. The
resolution is about 1.5 codes at 750 MHz. On the ss tables a step measured at the locked fine instead (about 270) read
167 codes where the step taken at 447 is 173, because the fine gain falls across the bands.

## Running

### Level change

One write of CTRL.level starts it (en = 1, level not flagged). The running level's integrator
(with its fraction), band and the drift accumulator are stored in its registers, as they are
when en is cleared while the loop runs. The new level's integrator is

    I = LFINE + (DRIFT - LDRIFT) x N / 15

(the drift since that level was stored), with N / 15 = (273 N + 1) / 4096 formed in three
registered shift-add stages (rtl/level_load.sv), so that no refb path holds the scaling. In
state WALK, while the codes of the old level stay on
the DCO with the filter held, the band moves one step every other cycle (by the level's LSTEPUP or
LSTEPDN) until I less the steps taken lies inside 64..447; a tile that has warmed from -40 C to
125 C can need ten or more steps. Then the new level goes to the eoc side as one load: p first,
band, fine, the integrator and the shifts an eoc later. No search is made. A restore start or the end of start-up
moves the band by one step at most. The loop runs wide gear until settled, busy is high until then,
and loss of lock is not flagged.

### Drift

When the integrator's integer part has been outside 64..447 for 8 cycles in a row, while locked
and settled, the band moves by one and the integrator by the level's measured step (LSTEPUP or
LSTEPDN), so one step always lands inside the window. Another step waits until the integer
part has come back inside 96..415. Out of lock the same step is taken when the
code is saturated with the sign that drives fine further out, so that an abrupt drift beyond the
band's span (design review F9) relocks without a search. The step is one request: band, the
integrator and fine change on one eoc. The window reads a fresh snapshot of the integrator, so
the dwell counts refb cycles on a value four to six cycles old. The loop runs wide gear until
settled. The drift accumulator DRIFT holds the running level's drift since
start-up in fine codes at N = 15, +-8192 codes:

    DRIFT = DRIFT_at_load + (I + band steps taken - I_at_load) x 15 / N

The product by 15 / N is made serially, one bit a cycle, on the shared datapath
(rtl/shared_divide.sv, which also makes the trim's and the tracking's divisions and the tracking's
product, a division pre-empting a product), on each fresh snapshot, so DRIFT follows the
integrator about 14 cycles late. A level change waits until
DRIFT holds a product of a snapshot that no request has outdated since, so that a band step
just taken is never left out of the drift it carries.

### Tracking trim

While locked in narrow gear with CTRL.track set, and after 1024 settled cycles (so that it stays
out of the settling of a level change or band step), a square wave of +-1 fine code, period 2
cycles, is added to fine on the eoc side. A fine code loaded on eoc m sets the count from fb m to
fb m + 1, whose code is read at eoc m + 2 against the one read at m + 1, so over 16384 in-range
cycles the eoc side correlates the code's first difference with the square wave it applied
DITHER_LAG = 2 eoc earlier, and the applied fine code with the same wave:

    G_now = - sum(dc_k d_k-2) / sum(u_k-2 d_k-2)

(u is the fine code applied, d = +-1). The refb side reads the two sums from a snapshot once the
block is complete, divides, and clears them by a request. The estimate needs the loop's own phase noise to spread the
phase over about a code: with the plant of tests/logic and 6 ps rms on a 10 ps step it reads G
within 10 % a block, while a noiseless plant gives estimates scattered by a factor of ten. The
sums pause, and are not cleared, while the square wave is off (the 1024 cycles after a band step,
settling, saturated codes), so that blocks complete while the tile warms and band steps follow
one another; a level load clears them. The
ratio G_trim / G_now of the running level (TRATIO, hysteresis 1/8) scales every level's trimmed
alpha. After a new ratio (and after a load while TRATIO is not 1) the level's stored alpha is scaled by
it on the shared datapath, and the running level's shifts move to that rung one rung every other
refb cycle; a level loaded later is scaled the same way about 20 cycles after its load. A level restored without LGAIN adopts its first G_now as G_trim.

### Lock, loss of lock, hold and bypass

lock rises after 32 cycles in a row with c = 14..17, and once the level's shifts allow the narrow
gear, only when the eoc side reports it in force. Four saturated cycles in a row while locked
clear lock, set the sticky STATUS bit and put the loop in wide gear; it relocks without a search.
Lock is also cleared on the refb after the one that takes a write clearing en or setting hold or
bypass, and only the detector sets it again, once the loop runs and has been in range for 32
cycles. The flag never reports a loop that is stopped, frozen or open.
Loss of lock is not flagged during a level change, a band step, hold or bypass, nor after any of
them until the loop has settled: in hold the frozen fraction walks the phase out of range, which
is expected, and the loop restarts in wide gear when hold or bypass ends. Hold freezes the filter and holds the
codes once the request has crossed (four to five cycles). Bypass opens the loop and drives band
and fine from LBAND and LFINE of the running level; when it ends the loop restarts from those
registers by a load. clk_en rises with
the first lock in RUN; it is low until then and in every search. The lock of each
level's calibration is cleared before its trim, and lock is cleared when start-up loads the
requested level.

### Restore

CTRL.en and CTRL.restore written together start the loop at CTRL.level from its stored band,
fine and shifts, with no bias wait, search or trim. The load leaves as a request on the refb
after the one that captured the write; the eoc side sets p on the third eoc after it and band,
fine and the integrator on the fourth, and acts first on the code of the fb that follows.

## Registers

The port is synchronous to clk: a write is taken at the refb edge with reg_we high, and
reg_rdata is a register loaded at each refb edge with the register reg_addr names there, after
that edge's write, so that the port's pins see one flop each and not the level columns' read
muxes behind INDEX. Level registers are addressed by INDEX. A write of
LSHIFT takes effect one clk after the write (and reads back from the edge after that): the word is held for a cycle and checked from
registers, and refused (the register keeps its value) when the level's LGAIN is not 0 and the
word would give g = alpha G above 0.4 (alpha G > 1638 in Q12). When the logic writes a field
of one level on an edge, a port write of the same field to another level on that edge is lost. The logic reads one level's registers
at a time: the level to load in IDLE, WALK and LOAD, the running level otherwise.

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
| 5 | LSHIFT | [3:0] | a, first term 2^-a (trimmed) | 3 | rw |
| | | [7:4] | b, second term 2^-b, 15 drops it | 5 | rw |
| | | [8] | second term negative | 0 | rw |
| | | [12:9] | c, third term 2^-c, 0 drops it | 0 | rw |
| | | [13] | third term negative | 0 | rw |
| 6 | LEVELN | [3:0] | N = 8 + INDEX | | r |
| 7 | LGAIN | [15:0] | G from the trim, 4096 = 1 code per fine code per cycle; 0 = not trimmed | 0 | rw |
| 8 | LSTEPUP | [9:0] | band step to band + 1, fine codes | 256 | rw |
| 9 | LSTEPDN | [9:0] | band step to band - 1, fine codes | 256 | rw |
| 10 | LDRIFT | [15:0] | DRIFT when LFINE was stored, signed, 4 = 1 code | 0 | rw |
| 11 | DRIFT | [15:0] | drift accumulator, fine codes at N = 15, signed, 4 = 1 code | 0 | r |
| 12 | GNOW | [15:0] | last tracking G, 4096 = 1 | 0 | r |
| 13 | TRATIO | [15:0] | G_trim / G_now applied, 4096 = 1 | 4096 | r |
| 14 | EFFSHIFT | [13:0] | the shift word in use, as LSHIFT | 3, 5 | r |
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
loop runs, as software makes one (`make level-change`). Until the logic's band and fine leave
their reset value it drives the presets on p, band and fine. With rst_n rising at 3 ns, the
restore's load leaves as a request on the refb of reference rise 8 (RESTORE_REQ_RISE = 8) and
the logic first acts on the code of the fb after the fourth eoc that follows (LOAD_EOC = 4). The
loop bench ends its fast preamble on that rise and places its reference train from the eoc and
fb it measures there, so that the train's second rise (FIRST_ACTIVE_RISE = 10) meets that fb
with the start's phase error; every run checks that fine first moves on the eoc after it.

## Tests

Simulate the logic with Verilator 5, as the model and the d_cosim build do. Icarus Verilog 13
mis-evaluates a comparison with a state constant written in a port connection (the ladder's
clock-gate enable, tracking's and drift's in_run), so in Icarus the gain trim's shifts never
reach the level registers and tracking and drift never run.

| target (tests/logic/logic.mk) | what | result |
|---|---|---|
| reset-test | coqtile_logic through reset in Icarus, every input driven, 39 output bits at all 16 read addresses | unknown_outputs = 0 |
| unit-cosim | the wrapper's preset start against the plant (N = 15, fine + 20, 300 ps late at rise 12), then at rise 200 presets of 600 MHz (N = 12) written as a level change | first move checked, lock at rise 62, largest undershoot -171.3 ps; p at 4 from rise 215, error 12.2 ps over rises 481-500 |
| unit-count | the eoc counter at known rates, 64 to 8192 cycles | within one count |
| unit-trim | shift ladder, ladder steps, serial divider | known answers |
| unit-xfer | requests and snapshots with eoc at every phase of refb and periods of 16-45 ns | every request applied once, in order, on the third eoc after its toggle, from a word held an eoc period; fresh snapshots show the last request |
| unit-startup | start-up at every level against the plant (step 10 ps; -GLSB=3.1 and 13 give G 0.13-1.0), then 7 -> 4 -> 7 | G within 1 %, steps within 1 code, level change settled (back in narrow gear) in 39-40 cycles |
| unit-run | restore at level 7; hold, bypass, tracking after a 1.5x gain change, a 4 % drift, level changes after it, a 3 ns phase jump | tracking ratio 0.656 (0.667), drift error 41.6 ps through two band steps (DRIFT 499.5 codes), relock in 185 cycles; codes checked from four cycles after hold |
