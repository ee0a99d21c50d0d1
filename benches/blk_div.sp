* blk_div: divider bench - counts N = 8..15 at 300, 400, 750 and 1200 MHz, clk->fb and eoc->fb delays, power
* Note: eoc is now the end of count before the retime flop (doc/failures/divider-eoc-race.md), so a p
* registered on eoc sets the count after next. The next-count check below predates that move: run once
* since at tt (scratch), it printed div_n_errors = 16 at 300, 400, 750 and 1200 MHz (every interval is
* the p of one eoc earlier), with N still spanning 8..15 and eoc -> fb 1.27 ns at 750 MHz. Not updated yet.
* clk->eoc is printed modulo the clk period (eoc comes from the slow end of the chain)
* The DCO clock is a 50 ohm source with 60 ps edges through kit inverters (the full-swing DCO buffer).
* p0..p2 come from a 3-bit counter of kit flops clocked on eoc (as the logic registers p on eoc), so every
* count cycle loads the next N and checks that a p change on eoc takes effect on the next cycle, 011->100 included.
.include $ROOT/cells/divider.spice
.param fclk=750e6
.param tclk={1/fclk}
vsup vdd 0 {vdd}
vdiv vddiv 0 {vdd}                                   $ divider supply alone, for its power
vclk src 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk src clkin 50
xb1 clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xb2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4      $ full-swing clock buffer, as the DCO's
xdut clk p0 p1 p2 eoc fb vddiv 0 divider
* loads: fb into a PFD flop clock + TDC stop-tree input buffer; eoc into the logic's kit buffer
xlf1 fb 0 0 vdd vdd fbl1 sky130_fd_sc_hd__buf_2
xlf2 fb 0 0 vdd vdd fbl2 sky130_fd_sc_hd__inv_2
xle eoc 0 0 vdd vdd eocl sky130_fd_sc_hd__buf_1
* the logic's p register: 3-bit up counter clocked on eoc, p via kit buffers
xq0 eoc d0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xq1 eoc d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xq2 eoc d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xi0 q0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
xx1 q0 q1 0 0 vdd vdd d1 sky130_fd_sc_hd__xor2_1
xa1 q0 q1 0 0 vdd vdd c1 sky130_fd_sc_hd__and2_1
xx2 c1 q2 0 0 vdd vdd d2 sky130_fd_sc_hd__xor2_1
xp0 q0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
xp1 q1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xp2 q2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
cwp0 p0 0 5f  $ ~60 um met1 from the logic
cwp1 p1 0 5f  $ ~60 um met1
cwp2 p2 0 5f  $ ~60 um met1
.options method=trap
.control
let errs_all = 0
foreach f 300e6 400e6 750e6 1200e6
  alterparam fclk = $f
  reset
  let tc = 1/$f
  let tstop = 240*tc+2n
  let tmax = tc/50
  tran $&tmax $&tstop 0 $&tmax
  let vh = 0.5*v(vdd)[0]
  meas tran tc0 when v(clk)=$&vh rise=10
  * 16 count cycles after start-up: N measured against the count loaded on eoc
  let nerr = 0
  let k = 3
  let nmin = 100
  let nmax = 0
  while k < 19
    let k1 = k+1
    meas tran te1 when v(eoc)=$&vh rise=$&k
    meas tran te2 when v(eoc)=$&vh rise=$&k1
    let tq = te1 + 3*tc
    meas tran c0 find v(q0) at=$&tq
    meas tran c1 find v(q1) at=$&tq
    meas tran c2 find v(q2) at=$&tq
    let nexp = 8 + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
    let nmeas = floor((te2-te1)/tc + 0.5)
    if nmeas ne nexp
      let nerr = nerr + 1
    end
    if nexp lt nmin
      let nmin = nexp
    end
    if nexp gt nmax
      let nmax = nexp
    end
    let k = k + 1
  end
  meas tran tf1 when v(fb)=$&vh rise=4
  meas tran tf2 when v(fb)=$&vh fall=4
  meas tran ipow avg i(vdiv) from=$&te1 to=$&te2
  meas tran tf0 when v(fb)=$&vh rise=3
  meas tran te0 when v(eoc)=$&vh rise=4
  meas tran tef when v(fb)=$&vh rise=1 td=$&te0
  let dle = 1e12*(te0 - tc0 - tc*floor((te0-tc0)/tc))
  let def = 1e12*(tef - te0)
  let dlf = 1e12*(tf1 - tc0 - tc*floor((tf1-tc0)/tc))
  let fbh = (tf2-tf1)/tc
  let pw = -ipow*v(vdd)[0]*1e3
  let fm = $f/1e6
  let errs_all = errs_all + nerr
  echo "div_n_errors_$&fm = $&nerr"
  echo "div_n_min_$&fm = $&nmin"
  echo "div_n_max_$&fm = $&nmax"
  echo "div_clk_eoc_mod_tclk_ps_$&fm = $&dle"
  echo "div_eoc_fb_ps_$&fm = $&def"
  echo "div_clk_fb_ps_$&fm = $&dlf"
  echo "div_fb_high_periods_$&fm = $&fbh"
  echo "div_power_mw_$&fm = $&pw"
end
echo "div_n_errors = $&errs_all"
.endc
.end
