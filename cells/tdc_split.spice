* tdc_split: start path, en gate, stop-tree copy and true/complement splitter

.subckt tdc_split ref en start startb vdd vss
* en gate
Xgpa g ref vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as tdc_stop's gate, whose one pmos must overpower the splitter coupling
Xgpb g en vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgna g ref gm vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series pair 1.3: fall ~ rise
Xgnb gm en vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_g g vss 1f  $ ~13 um met1

* copy of the stop tree
Xrootn root g vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four leaves and ~80 um of trunk
Xrootp root g vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_root root vss 6f  $ ~80 um met1 trunk at ~0.075 fF/um
Xl0n x root vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as tdc_stop's leaf
Xl0p x root vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd0n vss x vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ eight comparator tails (8 x 2.0)
Xd0p vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ eight precharge pairs (16 x 0.42)
cw_x x vss 5f  $ ~65 um met1 leaf branch
Xl1n leaf1 root vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xl1p leaf1 root vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd1n vss leaf1 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xd1p vdd leaf1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
cw_leaf1 leaf1 vss 5f  $ ~65 um met1
Xl2n leaf2 root vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xl2p leaf2 root vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2n vss leaf2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xd2p vdd leaf2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
cw_leaf2 leaf2 vss 5f  $ ~65 um met1
Xl3n leaf3 root vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xl3p leaf3 root vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd3n vss leaf3 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xd3p vdd leaf3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
cw_leaf3 leaf3 vss 5f  $ ~65 um met1

* The stop path leaves out two line stages, which the comparators' decision stands for. The
* decision does not scale with the line over the corners, and read once latched the 16th
* threshold falls by ~17 ps from tt to ss and rises by ~5 ps to ff; this load on leaf 0 centres
* it between them.
Xtrim vss x vss vss sky130_fd_pr__nfet_01v8 w=30.0 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ centres the zero, read once latched, extracted lines: +2 ps tt, -13 ss, +15 ff

* splitter, first level: inverter and an always-on transmission gate, coupled
Xi1n xa x vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as a line stage
Xi1p xa x vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xtgn x vdd xb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate delay ~ the inverter's
Xtgp x vss xb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1an xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the line's coupling
Xc1ap xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc1bn xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1bp xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_xa xa vss 0.8f  $ ~10 um met1
cw_xb xb vss 0.8f  $ ~10 um met1

* second level drives stage 1 (2x gates) and ladder 0 with no ladder behind it
Xi2an start xb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2ap start xb vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98  $ 4.7 sets the start-startb skew ~0 at tt
Xi2bn startb xa vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2bp startb xa vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xc2an startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the line's coupling
Xc2ap startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2bn start startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2bp start startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tdc_split
