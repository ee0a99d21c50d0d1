* blk_div_pstep: divider p steps 100 -> 011 -> 100 -> 111 -> 100 on the transistor DCO, p from eoc-clocked kit flops
.include $ROOT/cells/dco.spice
.include $ROOT/cells/divider.spice
.param band0=1 band1=0 band2=0 band3=1 band4=0
.param fine0=0 fine1=0 fine2=0 fine3=0 fine4=0 fine5=0 fine6=0 fine7=0 fine8=1
vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}

* dco at a fixed code
vb0 band0 0 {vdd*band0}
vb1 band1 0 {vdd*band1}
vb2 band2 0 {vdd*band2}
vb3 band3 0 {vdd*band3}
vb4 band4 0 {vdd*band4}
vf0 fine0 0 {vdd*fine0}
vf1 fine1 0 {vdd*fine1}
vf2 fine2 0 {vdd*fine2}
vf3 fine3 0 {vdd*fine3}
vf4 fine4 0 {vdd*fine4}
vf5 fine5 0 {vdd*fine5}
vf6 fine6 0 {vdd*fine6}
vf7 fine7 0 {vdd*fine7}
vf8 fine8 0 {vdd*fine8}
xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 dco vdda 0 dco

* divider, and the output buffer with its gate closed as the other load on the DCO
xdiv dco p0 p1 p2 eoc fb vdd 0 divider
xob dco 0 clk_out vdd 0 outbuf
cw_dco dco 0 5f                                  $ ~60 um met2 from the ring to the divider and the buffer

* fb loads: PFD flop clock and TDC stop-tree input
xlf1 fb vdd vdd 0 0 vdd vdd fbl1 sky130_fd_sc_hd__dfrtp_1
xlf2 fb 0 0 vdd vdd fbl2 sky130_fd_sc_hd__buf_2

* logic boundary as in logic_io: eoc into a kit inverter, p out of kit buffers
xle eoc 0 0 vdd vdd eocl sky130_fd_sc_hd__inv_1
cw_eoc eoc 0 3f                                  $ ~30 um met1/met2 to the logic
xbp0 q0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xbp1 q1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xbp2 q2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
cw_p0 p0 0 5f                                    $ ~60 um met1 from the logic to the cells
cw_p1 p1 0 5f
cw_p2 p2 0 5f

* the logic's p register, clocked on eoc
xq0 eoc d0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xq1 eoc d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xq2 eoc d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

* sequence: a ripple count of eoc, four counts a value; p = 100, 011, 100, 111 for phase 0..3
xc0 eoc cn0 rstb 0 0 vdd vdd c0 cn0 sky130_fd_sc_hd__dfrbp_1
xc1 cn0 cn1 rstb 0 0 vdd vdd c1 cn1 sky130_fd_sc_hd__dfrbp_1
xc2 cn1 cn2 rstb 0 0 vdd vdd c2 cn2 sky130_fd_sc_hd__dfrbp_1
xc3 cn2 cn3 rstb 0 0 vdd vdd c3 cn3 sky130_fd_sc_hd__dfrbp_1
xd0 c2 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xd1 c2 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xd2 c3 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__or2b_1
vrst rsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rsrc rin 50
xrst rin 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1

* the ring and its output held low while the operating point is found (as the loop decks)
.ic v(xdco.xring.r1)=0 v(dco)=0
.options method=trap
.control
set num_threads=1
tran 25p 420n 0 25p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pstep_wave.txt v(dco) v(eoc) v(fb) v(p0) v(p1) v(p2) v(xdiv.xc1.m) v(xdiv.m2) v(xdiv.m3) v(xdiv.fo1) v(xdiv.fo2)
.endc
.end
