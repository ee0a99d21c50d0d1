* ref_rx: reference clock receiver - CMOS Schmitt trigger on the pad input, then inverters: ref = in, refb = !in
* Hysteresis (~0.55 V at tt: VT+ ~1.15 V, VT- ~0.6 V) rejects the slow 0.5 ns pad edge's noise; the inverters sharpen to < 60 ps into 10-20 fF.
* ref drives the TDC splitter and the PFD (~20 fF); refb drives the logic's clock buffer (~10 fF); refb's rise is ref's fall.
.subckt ref_rx in ref refb vdd vss
* Schmitt trigger (inverting): s = !in
xms1 xn in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lower pull-down; 1.0 u for a ~100 ps output edge into the next inverter
xms2 s in xn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ upper pull-down
xms3 vdd s xn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback n: raises the rising threshold (VT+); width sets hysteresis
xms4 xp in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ upper pull-up, p:n 2
xms5 s in xp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lower pull-up
xms6 vss s xp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback p: lowers the falling threshold (VT-)
* sharpening chain
xmi1 y s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ first inverter, y = in; fan-out ~3 from the Schmitt
xmi2 y s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3 z y vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ z = !in, drives the ref driver
xmi4 z y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmi5 ref z vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ ref driver: < 60 ps into 20 fF also at ss; fan-out ~3.3 from z
xmi6 ref z vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmi7 refb y vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ refb driver: logic clock buffer ~10 fF
xmi8 refb y vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_s s vss 0.5f  $ ~6 um local met1
cw_y y vss 1f  $ ~12 um met1 (fans out to two drivers)
cw_z z vss 0.5f  $ ~6 um met1
.ends ref_rx
