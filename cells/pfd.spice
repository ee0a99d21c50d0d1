* pfd: two-flop phase-frequency detector with a reset delay, and the sign output lead
.subckt pfd ref fb up dn lead vdd vss
xfu ref vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1      $ same cell as dn for matched clk to q
xfd fb vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1
* reset
xr0 up dn vss vss vdd vdd rb0 sky130_fd_sc_hd__nand2_1            $ low also enables the sign filter
xr0d dn up vss vss vdd vdd rb0d sky130_fd_sc_hd__nand2_1          $ dummy with pins swapped, so up and dn see equal loads
xr1 rb0 vss vss vdd vdd rb1 sky130_fd_sc_hd__buf_1                $ two buffers: up and dn are full pulses before the reset (no dead zone)
xr2 rb1 vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2               $ two reset pins
* mutual exclusion
xa1 up g2 vss vss vdd vdd g1 sky130_fd_sc_hd__nand2_1
xa2 dn g1 vss vss vdd vdd g2 sky130_fd_sc_hd__nand2_1             $ mirror of xa1
* metastability filter: a side passes only once it is |vtp| below the other, and only while up and dn are both high,
* so that their release is no new request
xmps1 s g1 xs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ loads g1 and g2 alike with xmpr1
xmps2 xs rb0 g2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns1 s g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns2 s rb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr1 r g2 xr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpr2 xr rb0 g1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnr1 r g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr2 r rb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sign latch
xl1 r leadb vss vss vdd vdd lead sky130_fd_sc_hd__nor2_1
xl2 s lead vss vss vdd vdd leadb sky130_fd_sc_hd__nor2_1
cw_up up vss 1f  $ ~12 um met1 to the reset gates and the arbiter (equal on dn)
cw_dn dn vss 1f  $ ~12 um met1
cw_rstb rstb vss 1.5f  $ ~20 um met1 to both reset pins
.ends pfd
