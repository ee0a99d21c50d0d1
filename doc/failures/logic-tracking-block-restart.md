# logic: the tracking trim fell behind a warming tile

Run: `coqtile_model --tables tests/cases/tables_ss.txt --cold tests/cases/tables_ss_cold.txt
--hot tests/cases/tables_ss.txt --rows` on the provisional ss tables, the bw_hot case in the
order hot trim, cold run, with the DCO's phase noise in the plant (then a 4 ms ramp).

Seen: after the 4 ms temperature ramp and 30,000 cycles of tracking, 750 MHz ran with shifts
1/3 (alpha 0.625) on a plant gain of 0.109, so g was 0.068: -3 dB of 0.97 MHz and 1.31 dB of
peaking.

Cause: the correlation sums of the tracking trim were cleared on any cycle without the square
wave, and the square wave stops for 1024 settled cycles after every band step. The ramp took
eleven band steps, about one every 18,000 cycles, so few 16384-cycle blocks completed, and each
completed block moves the shifts by one ladder step only.

Fix: the sums pause through band steps, saturated codes and settling, and only a level load
clears them. The same case then ended with shifts 0/3 (alpha 1.125, g 0.122) and 1.64 MHz.
