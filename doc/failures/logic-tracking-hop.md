# logic: the tracking trim hops between ladder steps

Run: `coqtile_model --tables tests/cases/tables_tt.txt --rows` (and the same at ss and ff), the
transfer runs of the bandwidth rows, which print the changes of EFFSHIFT during each run.

Seen: in 22 of 28 transfer runs (about 55,000 cycles each) the shifts in use changed one to three
times. The peaking of one level read 0.49-0.67 dB at 400 MHz and 0.83-0.98 dB at 450 MHz at tt in
runs that differed only in length before the measurement.

Cause: not isolated. In quiet lock one 16384-cycle block estimates G to about 10 %, near the
ratio's hysteresis of 1/8, and a neighbouring ladder step is only 6-20 % away. While a transfer
run's reference modulation is applied the estimates scatter further (see the attempt), and the
ratio crosses its hysteresis in both directions, so the shifts move up and down by one step. A
likely part: under the modulation the code sweeps about six codes each way, so a block reads
the TDC's mean gain, while in quiet lock it reads the gain of the bins around the zero (a 5.2 ps
bin at tt), and the two differ by more than the hysteresis.

Attempt: a hysteresis of 1/4 on the ratio. The tt run and the provisional ss run with cold and
hot tables still changed the shifts once or twice in 11 of 20 transfer runs (peaking 1.01 dB at
tt against 0.91 dB), so the block estimates scatter by more than 25 % while a transfer run's
modulation is applied, and the change was not kept.

Fix: open. Every figure stays inside its limit on the provisional tables. Two candidates are to
hold the ratio while the code runs outside 14..17 for part of a block, or to decide on two
blocks; either slows the response to a warming tile (failure note "logic: the tracking trim fell
behind a warming tile").

With the ladder of three signed terms (steps of at most 1/16) the running shifts were first moved
the whole way to each block's rung. Run: `coqtile_model --tables tests/cases/tables_tt.txt
--rows` with EFFSHIFT, TRATIO and GNOW printed at every frequency of the transfer sweep (a
scratch print, not kept). At 550 MHz the shifts went 2+5 -> 3+4+7 -> 2 within one sweep as the
ratio read 1.04, 0.74 and 0.97, the level's -3 dB point fell from 2.20 to 1.31 MHz with the same
final shifts, and the lowest bandwidth on those tables from 1.47 to 1.02 MHz against a limit of
1.0. Fix: the shifts move at most TRACK_RUNGS = 4 rungs a block (about one step of the earlier
ladder), commit 957dc8a; the same tables read 1.52-2.16 MHz, the blocks bench at tt 1.47-1.95 MHz
and 1.40-2.09 MHz hot (model). The scatter of the estimate itself is still open (design review
T1).
