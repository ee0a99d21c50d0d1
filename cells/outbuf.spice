* outbuf: output clock buffer - kit glitch-free clock gate on the DCO clock, then two tapered inverters into the clock spine
* en is synchronised to the DCO clock by two kit flops (rising edge) and gates the clock in a kit latch-AND clock gate
* (latch transparent while in is low): out is held low while en = 0 and starts/stops only with whole pulses.
* Load: clock spine, 300 fF and 50 ohm in all; edges <= 100 ps at ss, duty 45-55 %.
.subckt outbuf in en out vdd vss
xs1 in en vss vss vdd vdd en1 sky130_fd_sc_hd__dfxtp_1             $ synchroniser, first flop (en is asynchronous to in)
xs2 in en1 vss vss vdd vdd en2 sky130_fd_sc_hd__dfxtp_1            $ synchroniser, second flop: metastability settles over one clk period
xg in en2 vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_4           $ clock gate: gclk = in while enabled, else low; x4 drives the first inverter (~30 fF)
xmp1 g1 gclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=6 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ first taper stage, 15 u p: fan-out ~3.7 from the gate cell; p:n 2 for equal edges
xmn1 g1 gclk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 10 u n: fast fall of g1 for the out rise
xmp2 out g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ spine driver, 72 u p (p:n 2.6: slower p at ss): 300 fF + 50 ohm at <= 100 ps edges at ss; fan-out ~3.6
xmn2 out g1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 28 u n
cw_gclk gclk vss 2f  $ ~25 um met1 from the gate cell to the taper
cw_g1 g1 vss 3f  $ ~35 um met1/met2 across the wide driver
.ends outbuf
