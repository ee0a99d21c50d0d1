* tdc_stop: stop path, fb gate, splitter, line replica and comparator clock tree

* line stages as tdc_line's, for the replica
.subckt tdc_rep_stage1 rin fin rout fout p0 p1 p2 n0 n1 n2 vdd vss
Xfpe fmp vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ tri-state enabled, as tdc_line's
Xfpi fout rin fmp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xfni fout rin fmn vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xfne fmn vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrpe rmp vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xrpi rout fin rmp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xrni rout fin rmn vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrne rmn vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xcrn rout fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcrp rout fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcfn fout rout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfp fout rout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRp0 rin p0 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp1 p0 p1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp3 p2 rout vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn0 fin n0 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn1 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn3 n2 fout vss sky130_fd_pr__res_high_po_1p41 l=0.52
cw_p0 p0 vss 1.4f  $ tap as drawn in tdc_line (make tdc-gds, extracted): heads, run to the edge, its neighbours
cw_p1 p1 vss 1.4f
cw_p2 p2 vss 1.4f
cw_n0 n0 vss 1.4f
cw_n1 n1 vss 1.4f
cw_n2 n2 vss 1.4f
cw_rout rout vss 4.15f  $ stage node as drawn: tracks, spine, heads, run to the edge
cw_fout fout vss 4.15f
cw_rf rout fout 1.2f  $ the drawn r and f runs side by side
.ends tdc_rep_stage1

.subckt tdc_rep_stage rin fin rout fout p0 p1 p2 n0 n1 n2 vdd vss
Xrn rout fin vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as tdc_line's
Xrp rout fin vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xfn fout rin vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xfp fout rin vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xcrn rout fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcrp rout fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcfn fout rout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfp fout rout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRp0 rin p0 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp1 p0 p1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp3 p2 rout vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn0 fin n0 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn1 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn3 n2 fout vss sky130_fd_pr__res_high_po_1p41 l=0.52
cw_p0 p0 vss 1.4f  $ tap as drawn in tdc_line (make tdc-gds, extracted): heads, run to the edge, its neighbours
cw_p1 p1 vss 1.4f
cw_p2 p2 vss 1.4f
cw_n0 n0 vss 1.4f
cw_n1 n1 vss 1.4f
cw_n2 n2 vss 1.4f
cw_rout rout vss 4.15f  $ stage node as drawn: tracks, spine, heads, run to the edge
cw_fout fout vss 4.15f
cw_rf rout fout 1.2f  $ the drawn r and f runs side by side
.ends tdc_rep_stage

* tree leaf: eight comparator clocks
.subckt tdc_leaf in ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss
Xn leaf in vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ~35 fF of clock inputs and branch: ~25 ps edge
Xp leaf in vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_leaf leaf vss 5f  $ ~65 um met1 leaf branch
Rb0 leaf ck0 sky130_fd_pr__res_generic_m1 w=0.14 l=8  $ 8 um met1 to the comparator, ~7 ohm
Rb1 leaf ck1 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb2 leaf ck2 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb3 leaf ck3 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb4 leaf ck4 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb5 leaf ck5 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb6 leaf ck6 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb7 leaf ck7 sky130_fd_pr__res_generic_m1 w=0.14 l=8
.ends tdc_leaf

.subckt tdc_stop fb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16
+ ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 vdd vss
* fb gate
Xgpa g fb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4.0: pulls g back up against the splitter coupling at ff
Xgpb g vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tied off, as tdc_split's en input
Xgna g fb gm vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xgnb gm vdd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_g g vss 1f  $ ~13 um met1

* splitter as tdc_split's
Xi1n xa g vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xi1p xa g vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xtgn g vdd xb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtgp g vss xb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1an xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1ap xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc1bn xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1bp xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_xa xa vss 0.8f  $ ~10 um met1
cw_xb xb vss 0.8f  $ ~10 um met1
Xi2an rs xb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2ap rs xb vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xi2bn rsb xa vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2bp rsb xa vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xc2an rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2ap rsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc2bn rs rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2bp rs rsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica of line stages 1-5: the tree starts at stage 3, and stages 4-5 give stage 3 the line's
* surroundings
xr1 rs rsb rr1 rf1 rdp1_0 rdp1_1 rdp1_2 rdn1_0 rdn1_1 rdn1_2 vdd vss tdc_rep_stage1
xr2 rr1 rf1 rp3 rn3 rp0 rp1 rp2 rn0 rn1 rn2 vdd vss tdc_rep_stage
xr3 rp3 rn3 rp7 rn7 rp4 rp5 rp6 rn4 rn5 rn6 vdd vss tdc_rep_stage
xr4 rp7 rn7 rr4 rf4 rdp4_0 rdp4_1 rdp4_2 rdn4_0 rdn4_1 rdn4_2 vdd vss tdc_rep_stage
xr5 rr4 rf4 rr5 rf5 rdp5_0 rdp5_1 rdp5_2 rdn5_0 rdn5_1 rdn5_2 vdd vss tdc_rep_stage

* comparator inputs on the replica taps
Xldp0 vss rp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as tdc_comp's input device
Xldn0 vss rn0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp1 vss rp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn1 vss rn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp2 vss rp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn2 vss rn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp3 vss rp3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn3 vss rn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp4 vss rp4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn4 vss rn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp5 vss rp5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn5 vss rn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp6 vss rp6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn6 vss rn6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp7 vss rp7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn7 vss rn7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock tree: three line stages, the tree and the comparator's ~80 ps decision match the start
* path to the 16th tap
Xrootn root rp7 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four leaves and ~80 um of trunk
Xrootp root rp7 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_root root vss 6f  $ ~80 um met1 trunk at ~0.075 fF/um
xl0 root ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss tdc_leaf
xl1 root ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vdd vss tdc_leaf
xl2 root ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 vdd vss tdc_leaf
xl3 root ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 vdd vss tdc_leaf
.ends tdc_stop
