* tdc_line: two coupled eight-stage lines with interpolation ladders

* first stage: tri-state pair after Kim's 2012 thesis (a low-power ADPLL with an LPI-TDC based on
* tri-state inverters), sections 4.2.4.4 and 5.2.1
.subckt tdc_stage1 rin fin rout fout p0 p1 p2 n0 n1 n2 en enb vdd vss
Xfpe fmp enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ stack of two at 2x a plain stage: a plain stage's delay
Xfpi fout rin fmp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ input next to the output
Xfni fout rin fmn vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xfne fmn en vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrpe rmp enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xrpi rout fin rmp vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xrni rout fin rmn vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrne rmn en vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* coupling pair, also holds the outputs while en is low
Xcrn rout fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.4x a stage: aligns the edges without a race
Xcrp rout fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcfn fout rout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfp fout rout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ladders
XRp0 rin p0 vss sky130_fd_pr__res_high_po_1p41 l=0.52  $ ~398 ohm, the least drawn length: a stage's last step stays ~0.8x its first
XRp1 p0 p1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp3 p2 rout vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn0 fin n0 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn1 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn3 n2 fout vss sky130_fd_pr__res_high_po_1p41 l=0.52
.ends tdc_stage1

.subckt tdc_stage rin fin rout fout p0 p1 p2 n0 n1 n2 vdd vss
Xrn rout fin vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ minimum length (R8): ~4 steps a stage with ladders and comparators
Xrp rout fin vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ 2x the nmos: equal rise and fall
Xfn fout rin vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xfp fout rin vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* coupling pair
Xcrn rout fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.4x a stage: aligns the edges without a race
Xcrp rout fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcfn fout rout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfp fout rout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ladders
XRp0 rin p0 vss sky130_fd_pr__res_high_po_1p41 l=0.52  $ ~398 ohm, the least drawn length: a stage's last step stays ~0.8x its first
XRp1 p0 p1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRp3 p2 rout vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn0 fin n0 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn1 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRn3 n2 fout vss sky130_fd_pr__res_high_po_1p41 l=0.52
.ends tdc_stage

.subckt tdc_line start startb en tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19
+ tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 vdd vss
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stages: the first drives unused taps, so the start edge takes the line's own shape before tap 0
x1 start startb r1 f1 dp1_0 dp1_1 dp1_2 dn1_0 dn1_1 dn1_2 en enb vdd vss tdc_stage1
x2 r1 f1 tp3 tn3 tp0 tp1 tp2 tn0 tn1 tn2 vdd vss tdc_stage
x3 tp3 tn3 tp7 tn7 tp4 tp5 tp6 tn4 tn5 tn6 vdd vss tdc_stage
x4 tp7 tn7 tp11 tn11 tp8 tp9 tp10 tn8 tn9 tn10 vdd vss tdc_stage
x5 tp11 tn11 tp15 tn15 tp12 tp13 tp14 tn12 tn13 tn14 vdd vss tdc_stage
x6 tp15 tn15 tp19 tn19 tp16 tp17 tp18 tn16 tn17 tn18 vdd vss tdc_stage
x7 tp19 tn19 tp23 tn23 tp20 tp21 tp22 tn20 tn21 tn22 vdd vss tdc_stage
x8 tp23 tn23 tp27 tn27 tp24 tp25 tp26 tn24 tn25 tn26 vdd vss tdc_stage
x9 tp27 tn27 tp31 tn31 tp28 tp29 tp30 tn28 tn29 tn30 vdd vss tdc_stage

* two unloaded stages after the last: a stage node with no ladder on its right switches early
x10 tp31 tn31 r10 f10 dp10_0 dp10_1 dp10_2 dn10_0 dn10_1 dn10_2 vdd vss tdc_stage
x11 r10 f10 r11 f11 dp11_0 dp11_1 dp11_2 dn11_0 dn11_1 dn11_2 vdd vss tdc_stage

.ends tdc_line
