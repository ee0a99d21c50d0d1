* div_tspc23: first Vaucher 2/3 cell of the divider chain, true-single-phase-clock (TSPC) logic, clocked on the rising edge of clk (DCO)
* State: fo+ = !(fo | m&p), m+ = fo & modin (m held inverted as mb). Divides by 3 in a cycle where modin=1 and p=1, else by 2.
* modout = m delayed one clk period: the chain's clk-synchronous end-of-count pulse (1 clk period wide), retimed into fb.
* (As the first cell, its modout feeds no other cell; eoc for the logic comes from the last cell.)
* Each TSPC flop: stage 1 = clk-gated static gate (transparent while clk low), stage 2 = precharged node, stage 3 = clocked output.
* Speed target >= 1.2 GHz at ss (1.71 V, 125 C); min L throughout, n 0.84 / p 1.26 (p:n 1.5 keeps the stage-1 rise in clk-low half period).
.subckt div_tspc23 clk p modin modout fo vdd vss
* --- flop fo: stage 1 AOI21 a1 = !(fo | m&p)
xmf1 a1 clk x2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ clk gate next to a1: cuts the pull-up stack off a1 while clk high (no charge sharing onto a1), 2x: 3-high stack
xmf2 x1 fq vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ series p, 2x for the 3-high pull-up stack
xmf3 x2 m x1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ parallel p pair (m || p)
xmf4 x2 p x1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ parallel p pair (m || p)
xmf5 a1 fq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-down fo
xmf6 a1 m x3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series m&p, 2x for the stack
xmf7 x3 p vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series m&p, 2x for the stack
xmf8 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ precharge b1 while clk low
xmf9 b1 a1 x4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ evaluate, 1.5x: stack of two
xmf10 x4 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ evaluate foot
xmf11 fq b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 pull-up; fo loads: buffer + own gates ~8 fF
xmf12 fq clk x5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 clocked foot, stack of two
xmf13 x5 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 pull-down
* --- flop mb: stage 1 NAND2 a2 = !(fo & modin)
xmm1 a2 clk x6 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36  $ clk gate next to a2 (no charge sharing onto a2 while clk high)
xmm2 x6 fq vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36  $ parallel p (NAND)
xmm3 x6 modin vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36  $ parallel p (NAND)
xmm4 a2 fq x7 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ series n (NAND), 1.5x for the stack
xmm5 x7 modin vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ series n (NAND)
xmm6 b2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ precharge
xmm7 b2 a2 x8 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ evaluate
xmm8 x8 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ evaluate foot
xmm9 mb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 pull-up
xmm10 mb clk x9 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 clocked foot
xmm11 x9 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 pull-down
* static m = !mb for the AOI and the eoc flop (mb glitches low at a rising edge that keeps it high; stage 1 recovers while clk is low)
xmi1 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 4 gates ~6 fF
xmi2 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half n: m rises fast, its fall is not critical
* --- flop e: stage 1 inverter a3 = !mb, so e+ = m (e never holds 1 across an edge: glitch-free)
xme1 a3 clk x10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clk gate next to a3
xme2 x10 mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage-1 inverter p
xme3 a3 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stage-1 inverter n
xme4 b3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge
xme5 b3 a3 x11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ evaluate
xme6 x11 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ evaluate foot
xme7 e b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 3 pull-up
xme8 e clk x12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stage 3 clocked foot
xme9 x12 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stage 3 pull-down
* static output buffers: fo drives the next cell's clock input, modout drives the retime flop
xmb1 fob fq vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ buffer stage 1
xmb2 fob fq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3 fo fob vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ buffer stage 2: next cell's clock inverter + wire ~6 fF
xmb4 fo fob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb5 eb e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ modout buffer stage 1
xmb6 eb e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb7 modout eb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ modout buffer stage 2: retime flop (OR + flop inputs) + wire ~6 fF
xmb8 modout eb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_fq fq vss 1f  $ ~12 um met1 local wiring of the dynamic fo node at ~0.08 fF/um
cw_mb mb vss 1f  $ ~12 um met1
cw_m m vss 1f  $ ~12 um met1
.ends div_tspc23
