* tdc_comp: StrongARM comparator + NAND SR latch; q = 1 when inp > inn at clk's rise, held until the next rise
.subckt tdc_comp inp inn clk q qb vdd vss
* StrongARM (9 devices): clk low precharges sa/sb high; x/y follow to ~vdd-vt through m3/m4
X0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail 2.0: shortens the decision (~75 ps after clk at tt) and its spread
X1 x inp tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input: 0.84/0.15 keeps input cap ~1.5 fF (< 5 fF), sigma-Vt ~15 mV
X2 y inn tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input, matched to m1
X3 sa sb x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch nmos 1.0: fast regeneration
X4 sb sa y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch nmos
X5 sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ latch pmos: restores the winning side
X6 sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ latch pmos
X7 sa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, minimum: sa/sb reset in < 0.2 ns
X8 sb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, minimum
* sa falls when inp > inn: sa is the set-bar input, sb the reset-bar input of the NAND latch
X9 q sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NAND q = !(sa & qb): minimum, drives qb side + output
X10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 q sa nq vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ series nmos 0.64 for ~equal fall
X12 nq qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X13 qb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NAND qb = !(sb & q)
X14 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X15 qb sb nqb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X16 nqb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_sa sa vss 0.3f  $ ~4 um local met1
cw_sb sb vss 0.3f  $ ~4 um local met1
.ends tdc_comp
