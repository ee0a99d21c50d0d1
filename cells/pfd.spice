* pfd: dual-flip-flop phase-frequency detector with a reset delay, and a sign output lead (1 when ref's rise leads fb's)
* up/dn: kit reset flops with D high; reset = NAND(up, dn) through two buffers (up/dn pulse 0.42 ns tt, 0.57 ns ss), so both outputs are
* full pulses before the reset (no dead zone). lead: a NAND2 mutual-exclusion element on up/dn (first rise wins), its
* outputs passed through a metastability filter (a side passes only once its g is |Vtp| below the other) and held by a
* NOR SR latch until the next comparison. The filter passes only while up and dn are both high (rb0 low):
* the arbiter has from the later edge to the reset of up/dn to decide, and their release is no new request.
* No setup time: the sign threshold sits at e = 0 up to mismatch; lead holds for |e| up to a period.
.subckt pfd ref fb up dn lead vdd vss
xfu ref vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1      $ up: set on ref's rise
xfd fb vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1       $ dn: set on fb's rise (same cell: matched clk->Q)
xr0 up dn vss vss vdd vdd rb0 sky130_fd_sc_hd__nand2_1            $ AND of up and dn (active low); low enables the sign filter
xr0d dn up vss vss vdd vdd rb0d sky130_fd_sc_hd__nand2_1          $ dummy with pins swapped: equal load on up and dn
xr1 rb0 vss vss vdd vdd rb1 sky130_fd_sc_hd__buf_1                $ reset delay, first half
xr2 rb1 vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2               $ reset delay, second half; drives two RESET_B pins
* mutual exclusion: g1 low = up first, g2 low = dn first; both high while up and dn are low
xa1 up g2 vss vss vdd vdd g1 sky130_fd_sc_hd__nand2_1             $ half 1 (up on pin A)
xa2 dn g1 vss vss vdd vdd g2 sky130_fd_sc_hd__nand2_1             $ half 2 (dn on pin A): mirror of half 1
* metastability filter + reset blocking: s = g2 passed by a pFET gated by g1 (conducts only when g2 - g1 > |Vtp|)
xmps1 s g1 xs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ filter pFET: source on g2 via mps2; min-ish, loads g1/g2 equally with mpr1
xmps2 xs rb0 g2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ blocks the path unless both up and dn are high
xmns1 s g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds s low while g1 is high
xmns2 s rb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds s low unless up and dn are both high
xmpr1 r g2 xr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror for r: g1 passed when g1 - g2 > |Vtp|
xmpr2 xr rb0 g1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ blocks the path unless both up and dn are high
xmnr1 r g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds r low while g2 is high
xmnr2 r rb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds r low unless up and dn are both high
xl1 r leadb vss vss vdd vdd lead sky130_fd_sc_hd__nor2_1           $ NOR SR latch: s high (up first) sets lead
xl2 s lead vss vss vdd vdd leadb sky130_fd_sc_hd__nor2_1           $ r high (dn first) clears lead; holds while s = r = 0
cw_up up vss 1f  $ ~12 um met1 to the reset gates and the arbiter (equal on dn)
cw_dn dn vss 1f  $ ~12 um met1, mirror of up
cw_rstb rstb vss 1.5f  $ ~20 um met1 to both RESET_B pins
.ends pfd
