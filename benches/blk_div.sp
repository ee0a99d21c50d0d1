* blk_div: divider counts N = 8..15 at 300, 400, 750 and 1200 MHz, delays and power
* p counts up on eoc, so every count loads the next N; a p registered on eoc k sets the count after next
.include $ROOT/cells/divider.spice
.param fclk=750e6
.param tclk={1/fclk}
vsup vdd 0 {vdd}
vdiv vddiv 0 {vdd}                                   $ divider supply alone, for its power
vclk src 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk src clkin 50
xb1 clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xb2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4      $ 60 ps edges, as the DCO's output
xdut clk p0 p1 p2 eoc fb vddiv 0 divider
* loads: fb into a PFD flop clock + TDC stop-tree input buffer; eoc into the logic's kit buffer
xlf1 fb 0 0 vdd vdd fbl1 sky130_fd_sc_hd__buf_2
xlf2 fb 0 0 vdd vdd fbl2 sky130_fd_sc_hd__inv_2
xle eoc 0 0 vdd vdd eocl sky130_fd_sc_hd__buf_1
* the logic's p register, counting up on eoc, and its kit buffers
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
let fails_all = 0
foreach f 300e6 400e6 750e6 1200e6
  alterparam fclk = $f
  reset
  let tc = 1/$f
  let tstop = 270*tc+2n
  let tmax = tc/50
  tran $&tmax $&tstop 0 $&tmax
  let vh = 0.5*v(vdd)[0]
  let tc0 = 12345
  meas tran tc0 when v(clk)=$&vh rise=10
  if tc0 eq 12345
    let fails_all = fails_all + 1
  end
  * 16 counts after start-up, each against the p registered one eoc before it
  let nerr = 0
  let nfail = 0
  let k = 3
  let nmin = 100
  let nmax = 0
  while k < 19
    let k1 = k+1
    let k2 = k+2
    * a failed meas keeps its old value, so each is preset to 12345 and counted if it stays
    let tq0 = 12345
    let te1 = 12345
    let te2 = 12345
    meas tran tq0 when v(eoc)=$&vh rise=$&k
    meas tran te1 when v(eoc)=$&vh rise=$&k1
    meas tran te2 when v(eoc)=$&vh rise=$&k2
    if tq0 eq 12345
      let nfail = nfail + 1
    end
    if te2 eq 12345
      let nfail = nfail + 1
    end
    let tq = tq0 + 3*tc
    let c0 = 12345
    let c1 = 12345
    let c2 = 12345
    meas tran c0 find v(q0) at=$&tq
    meas tran c1 find v(q1) at=$&tq
    meas tran c2 find v(q2) at=$&tq
    if c2 eq 12345
      let nfail = nfail + 1
    end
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
  let tf1 = 12345
  let tf2 = 12345
  let ipow = 12345
  let te0 = 12345
  let tef = 12345
  meas tran tf1 when v(fb)=$&vh rise=4
  meas tran tf2 when v(fb)=$&vh fall=4
  meas tran ipow avg i(vdiv) from=$&te1 to=$&te2
  meas tran te0 when v(eoc)=$&vh rise=4
  meas tran tef when v(fb)=$&vh rise=1 td=$&te0
  if tf1 eq 12345
    let nfail = nfail + 1
  end
  if tf2 eq 12345
    let nfail = nfail + 1
  end
  if ipow eq 12345
    let nfail = nfail + 1
  end
  if tef eq 12345
    let nfail = nfail + 1
  end
  let dle = 1e12*(te0 - tc0 - tc*floor((te0-tc0)/tc))
  let def = 1e12*(tef - te0)
  let dlf = 1e12*(tf1 - tc0 - tc*floor((tf1-tc0)/tc))
  let fbh = (tf2-tf1)/tc
  let pw = -ipow*v(vdd)[0]*1e3
  let fm = $f/1e6
  let errs_all = errs_all + nerr
  let fails_all = fails_all + nfail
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
echo "div_meas_failures = $&fails_all"
.endc
.end
