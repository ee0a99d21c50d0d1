* outbuf: output clock buffer, kit clock gate on the DCO clock and a tapered driver into the clock spine
.subckt outbuf in en out vdd vss
xs1 in en vss vss vdd vdd en1 sky130_fd_sc_hd__dfxtp_1             $ en is asynchronous to in
xs2 in en1 vss vss vdd vdd en2 sky130_fd_sc_hd__dfxtp_1
xg in en2 vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_4           $ x4 for the first inverter, ~30 fF
xmp1 g1 gclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=6 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ fan-out ~3.7 from the gate cell, p:n 1.5
xmn1 g1 gclk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp2 out g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 300 fF and 50 ohm at <= 100 ps at ss; p:n 2.6 for the slower p at ss
xmn2 out g1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_gclk gclk vss 2f  $ ~25 um met1 from the gate cell to the taper
cw_g1 g1 vss 3f  $ ~35 um met1/met2 across the wide driver
.ends outbuf
