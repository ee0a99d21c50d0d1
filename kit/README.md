# coqtile integration kit

coqtile is an all-digital PLL hard macro on SKY130 (sky130A) that clocks one processor tile from a
50 MHz reference at 400 to 750 MHz in 50 MHz levels (N = 8..15, level L = N - 8). The loop logic
inside the macro calibrates every level at start-up, and the tile's power manager then moves the
clock between levels by register writes while the tile runs. This kit holds what a tile needs to
integrate the macro and its power manager: the pins, the register map, the calibration and
start-up figures at the corners, and a C++ model of the whole loop for the power manager's own
simulation.

| document | file | contents |
|---|---|---|
| coqtile pins | pins.md | every pin, its domain, timing and load |
| coqtile registers | registers.md | the register map, fields, reset values and access |
| coqtile levels | levels.md | each level's calibrated codes, gains and frequency at lock at every corner (generated, model) |
| coqtile start-up | startup.md | start-up time by phase, per level and in all, at every corner (generated, model) |
| model API | include/coqtile/pll_model.hpp | the loop model's C++ class |
| example | example/level_change.cpp | start-up at 600 MHz and a change to 750 MHz and back |

## Start-up

The power manager brings the macro up as follows.

1. Supplies up and ref_in running, then rst_n released. The release takes effect after two
   refb edges, and every register is at its reset value (CTRL = 0x0180, track and fstep set).
2. One write of CTRL with en and the requested level, the other fields as they are. For
   600 MHz (level 4) this is CTRL = 0x018C.
3. Wait until STATUS.lock is 1 and STATUS.busy is 0 (or the lock and busy pins). The sequencer
   waits 256 cycles for the DCO bias, calibrates the eight levels one after the other (band search,
   fine search by counting, lock, gain trim and the band step counts) and locks at the requested
   level. This takes 553,459 to 554,563 reference cycles (11.1 ms) in the model at the three
   corners, given by phase in coqtile start-up. A time-out of 750,000 cycles (15 ms) covers the
   sequencer's own bounds, under which each level's lock and each of up to three relocks of its
   trim may take the 4096-cycle lock time-out.
4. Read STATUS[15:8]. A set bit flags a level whose calibration failed, and requests for it are
   refused. If the requested level failed, start-up has ended at the nearest good level, which
   CTRL.level then reads.

clk_out is held low until the first lock and runs from then on until en is cleared.

## Level changes

A level change is one write of CTRL with en set and the new level, the other fields as read. The
stored codes of the new level are loaded without a search, busy is high until the loop has
settled, and lock is not cleared. clk_out runs through the change, so the tile's timing must hold
at every frequency between the two levels and slightly above the higher one. In the model on the
tables of the CI run of 5cf1a22, a change 600 -> 750 -> 600 MHz settled to 50 ps within 0.19 to
0.21 us, busy stayed high for 41 to 43 cycles, and the DCO frequency (sampled once a cycle) stayed
within 598.7 to 751.1 MHz at the three corners (the example below).

The power manager should read CTRL back after the write. A level flagged in cal_fail is refused
and CTRL.level keeps its old value. A change requested while hold or bypass is set waits until
both are clear.

## Hold, bypass, stop and restore

Hold (CTRL.hold) freezes the filter and holds the codes, so the DCO runs open loop. Its phase
walks out of the detector's range within a few microseconds, which is expected and is not flagged
as a loss of lock. On release the loop reacquires in its wide gear from the held codes.

Bypass (CTRL.bypass) opens the loop and drives band and fine from LBAND and LFINE of the running
level, which software may write with INDEX set to that level. When bypass ends, the loop restarts
from those registers.

Note that STATUS.lock stays set and busy stays low through hold and bypass and while the loop
reacquires after them. The loop is locked again once STATUS.wide has cleared, which the logic
does after 32 cycles in a row with the code in range. A loss of lock while running clears lock
and sets STATUS.lost, which stays set until it is written with 1, and the loop relocks without a
search.

Clearing CTRL.en stops the loop. clk_out is gated low and the running level's codes are stored
in its registers. Note that lock and STATUS.lock keep their last value while the loop is stopped.
A write of CTRL with en, restore and a level restarts the loop from the stored LBAND, LFINE and
LSHIFT of that level without the bias wait, search or trim. rst_n clears the stored calibration, so a restore after a reset needs the
level registers written back first.

## The model

The C++ model runs the loop logic itself (rtl/, Verilated) around equations for the analog blocks,
whose parameters come from a tables file that the blocks bench writes at each corner
(spec/blocks/CORNER/tables.txt of a sign-off run, or the provisional tables in tests/cases/). The
class PllModel wraps it for a power manager's simulation.

Simulate the logic with Verilator 5, as the model and the d_cosim build do. Icarus Verilog 13
mis-evaluates a comparison with a state constant written in a port connection (the ladder's
clock-gate enable, tracking's and drift's in_run), so in Icarus the gain trim's shifts never
reach the level registers and tracking and drift never run.

| call | does |
|---|---|
| PllModel(tables) | reads the tables (throws for a missing or malformed file) and resets the logic |
| reset() | a fresh logic through reset |
| start(mhz) | CTRL with en and the level, hold, bypass and restore clear |
| change_level(mhz) | one write of CTRL.level, false when the logic refuses it |
| run_cycles(n), run_us(us) | runs reference cycles |
| run_until_locked(limit) | runs until lock in the narrow gear with busy low, returns the cycles or -1 |
| read(name), write(name, value) | a register by its name in the map (throws for an unknown name or a read-only register) |
| read(name, level), write(name, level, value) | a level register, through INDEX |
| lock(), busy(), cal_fail(), p(), band(), fine(), divide_ratio(), dco_mhz() | outputs at the last cycle |
| state(), state_level() | SEQ as read at the last cycle the run calls stepped |
| on_cycle | called with every reference cycle (time, error, codes, flags, DCO frequency) |
| timed_start(model, mhz, limit) | a start-up with the cycles of each phase |

Frequencies are given in MHz and must be a level (400 to 750 in steps of 50), otherwise the call
throws. Every register access takes model time, because the port is clocked by refb: a write or
read takes one reference cycle, and a level register two. The DCO's phase noise is in the plant
from a fixed seed, so every run repeats exactly.

Build the library and the example, and run the example on a corner's tables:

    make -s -f model/model.mk MODEL_BUILD=build/kit kit-lib kit-example
    build/kit/level_change tests/cases/tables_tt.txt

A program of the power manager's own is built against the same archive, which contains the model,
the Verilated logic and Verilator's runtime:

    g++ -std=c++17 -O2 -Ikit/include -Imodel manager.cpp build/kit/libcoqtile_model.a -lpthread

`make model-test` runs the model API's test (model/api_test.cpp) on the provisional tt tables,
with known answers for the register map, the start-up by phase and the frequency at lock before
and after level changes.

## Generated documents

    make kit KIT_FROM=build/signoff/coqtile RUN="CI run of abc1234"

writes coqtile levels and coqtile start-up from the three corners' tables of a finished sign-off
run (spec/blocks/{tt,ss,ff}/tables.txt with tables_cold.txt and tables_hot.txt), naming the run
given in RUN. It fails when any of those nine files is missing. It runs the model's start-up seven
times, at each corner's own temperature and at the others the corner's tables hold, three at a
time, in about 18 s of CPU.

On the tables of the CI run of 5cf1a22, level 0 (400 MHz) fails its calibration at ff, 1.89 V
and 125 C, where the blocks bench's DCO table starts at 423.5 MHz (band 0, fine 0). Every other level calibrates and locks
at every corner and temperature.
