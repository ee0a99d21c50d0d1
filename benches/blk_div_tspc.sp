* blk_div_tspc: first divider cell alone, divide by 2 and 3 from 750 MHz to 1.8 GHz, highest clock dividing right
.include $ROOT/cells/divider.spice
.param fclk=750e6
.param tclk={1/fclk}
.param pv=1
vsup vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk src clkin 50
xb1 clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xb2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4      $ 60 ps edges, as the DCO's output
vp psrc 0 {vdd*pv}
rp psrc pin 50
xbp pin 0 0 vdd vdd p sky130_fd_sc_hd__buf_1
xdut clk p vdd e fo vdd 0 div_tspc23

* loads as in the divider: the next cell's clock inverter and the retime flop
xl1 fo 0 0 vdd vdd fol sky130_fd_sc_hd__inv_1
cw_fo fo 0 2f                                        $ ~25 um met1 between cells 1 and 2
xr clk e fb eoc vdd 0 div_retime
cw_e e 0 1f                                          $ ~12 um met1 to the retime flop
.options method=trap
.control
set num_threads=1
let fmax = 0
let ok = 1
let fails = 0
foreach f 750e6 1000e6 1200e6 1400e6 1600e6 1800e6
  foreach pp 1 0
    alterparam fclk = $f
    alterparam pv = $pp
    reset
    let tc = 1/$f
    let tstop = 60*tc+2n
    let tmax = tc/50
    tran $&tmax $&tstop 0 $&tmax
    let vh = 0.5*v(vdd)[0]
    * a failed meas keeps its old value, so each is preset to 12345 and counted if it stays
    let t1 = 12345
    let t2 = 12345
    meas tran t1 when v(fo)=$&vh rise=6
    meas tran t2 when v(fo)=$&vh rise=16
    if t2 eq 12345
      let fails = fails + 1
    end
    let ratio = (t2-t1)/(10*tc)
    let want = 2 + $pp
    let fm = $f/1e6
    if want eq 3
      echo "tspc_div3_ratio_$&fm = $&ratio"
    else
      echo "tspc_div2_ratio_$&fm = $&ratio"
    end
    if abs(ratio - want) gt 0.05
      let ok = 0
    end
  end
  if ok eq 1
    let fmax = $f/1e6
  end
end
echo "tspc_fmax_mhz = $&fmax"
echo "tspc_meas_failures = $&fails"
.endc
.end
