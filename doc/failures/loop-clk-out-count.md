# loop bench: tran10 read a running clk_out as stopped

Run: `signoff sim signoff/coqtile.toml loop --corner tt` (benches/run.py loop, tran10 with
clk_out's gate opened by the bench), first run after the power window moved onto clk_out.

Seen: the bench refused the spur and power figures because clk_out "was not running 15 edges a
cycle": its rising edges counted 15 in nine of the ten reference cycles and 16 in one, while
the DCO counted exactly 15 in every cycle.

Cause: the check counted clk_out's edges between the reference rises at the detector. clk_out
follows the DCO through the clock gate, the output buffer and the spine, some hundreds of ps
later, and the loop moved the phase by about 170 ps over the ten cycles (the start at +40 ps and
the correction), so one clk_out edge crossed a reference rise and two fell into one cycle.

Fix: clk_out counts as running when no gap between its rising edges over the window, nor at
either end of the window, exceeds 1.5 DCO periods; the bench prints the edge count (151 in the
ten cycles of that run). The same run's waveform, analysed again with `benches/run.py
tran10-analysis`, gave the spur and power figures with clk_out running.
