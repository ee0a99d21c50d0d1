* tdc_split: start splitter - ref gated by en (NAND), a copy of the stop tree with dummy comparator-clock
* loads (so start and stop see the same insertion delay), then a coupled true/complement splitter
* driving start (rises with ref) and startb (falls) into the line. en = 0 parks start low.
.subckt tdc_split ref en start startb vdd vss
Xgpa g ref vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ en gate: pmos 4.0 each, as tdc_stop's NAND (there one pmos must overpower the splitter's level-1 coupling through the TG)
Xgpb g en vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgna g ref g_m vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series nmos 1.3: fall ~ rise
Xgnb g_m en vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_g g vss 1f  $ ~13 um met1
Xt1n t1o g vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tree root: drives 4 leaf inverters + ~80 um of met1
Xt1p t1o g vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_t1 t1o vss 6f  $ ~80 um met1 H-tree trunk at ~0.075 fF/um
Xt2_0n x t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tree leaf, as tdc_stop's: 5/10 drives 8 comparator clocks
Xt2_0p x t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdn0 vss x vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ dummy clock load: 8 comparator tails (8 x 2.0)
Xdp0 vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ dummy clock load: 8 x 2 precharge pmos (16 x 0.42)
cw_lf0 x vss 5f  $ ~65 um met1 leaf branch
Xt2_1n lf1 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt2_1p lf1 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdn1 vss lf1 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdp1 vdd lf1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
cw_lf1 lf1 vss 5f  $ ~65 um met1 leaf branch
Xt2_2n lf2 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt2_2p lf2 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdn2 vss lf2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdp2 vdd lf2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
cw_lf2 lf2 vss 5f  $ ~65 um met1 leaf branch
Xt2_3n lf3 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt2_3p lf3 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdn3 vss lf3 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdp3 vdd lf3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
cw_lf3 lf3 vss 5f  $ ~65 um met1 leaf branch
* leaf 0 (x) also feeds the splitter. Decision-delay trim: the comparators decide ~75 ps after their
* clock and that delay scales like a gate (1.65x at ss) while the line scales like its ladders (1.27x);
* the stop path drops two line stages and this MOS load on x adds the gate-like remainder (~16 ps at tt)
Xtrim vss x vss vss sky130_fd_pr__nfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ trim: sets the 16th threshold at e = 0 (zero_ps) at tt, ss and ff
* splitter: x (falling) -> level 1: inverter (xa, rising) and always-on transmission gate (xb,
* falling), cross-coupled; level 2: stage-0 inverters 2.0/4.7, cross-coupled as a line stage
Xsi1n sxa x vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ level 1 inverter, as a line stage
Xsi1p sxa x vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstgn x vdd sxb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ TG nmos 1.0: TG delay ~ level-1 inverter delay
Xstgp x vss sxb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ TG pmos 2.0
Xsc1an sxb sxa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ coupling, as the line's
Xsc1ap sxb sxa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsc1bn sxa sxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsc1bp sxa sxb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsi2an start sxb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ level 2 = stage 0: drives stage 1 (2x gates) + ladder 0 with no ladder behind it; pmos 4.7 sets start-startb skew ~0
Xsi2ap start sxb vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xsi2bn startb sxa vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsi2bp startb sxa vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xsc2an startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ coupling, as the line's
Xsc2ap startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsc2bn start startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsc2bp start startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_sxa sxa vss 0.8f  $ ~10 um met1
cw_sxb sxb vss 0.8f  $ ~10 um met1
.ends tdc_split
