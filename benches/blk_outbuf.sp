* blk_outbuf: output buffer at 750 MHz into the clock spine, edges and duty at its far end, gating, power
.param fclk=750e6
.param tclk={1/fclk}
vsup vdd 0 {vdd}
vob vddo 0 {vdd}                                          $ outbuf supply alone, for its power
vclk src 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk src clkin 50
xb1 clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xb2 clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_4          $ 60 ps edges, as the DCO's output
ven sen 0 pwl(0 0 20.3n 0 20.4n {vdd} 80.3n {vdd} 80.4n 0)
ren sen enin 50
xbe enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_1            $ en from the logic, asynchronous
xdut in en out vddo 0 outbuf
* clock spine, 3-section rc of 300 fF and 50 ohm in all
rw1 out s1 16.7
cw1 s1 0 100f
rw2 s1 s2 16.7
cw2 s2 0 100f
rw3 s2 s3 16.6
cw3 s3 0 100f
.options method=trap
.control
let tc = 1/750e6
let tmax = tc/100
tran $&tmax 110n 0 $&tmax
let vl = 0.1*v(vdd)[0]
let vm = 0.5*v(vdd)[0]
let vh = 0.9*v(vdd)[0]
meas tran vpre max v(s3) from=0.5n to=20n
meas tran vpost max v(s3) from=86n to=110n
meas tran t1 when v(s3)=$&vl rise=20
meas tran t2 when v(s3)=$&vh rise=20
meas tran t3 when v(s3)=$&vh fall=20
meas tran t4 when v(s3)=$&vl fall=20
meas tran tr1 when v(s3)=$&vm rise=20
meas tran tf1 when v(s3)=$&vm fall=20
meas tran tr2 when v(s3)=$&vm rise=21
meas tran ip avg i(vob) from=40n to=72n
meas tran te when v(en)=$&vm rise=1
meas tran to1 when v(s3)=$&vm rise=1
meas tran tin when v(in)=$&vm rise=20
meas tran tout when v(s3)=$&vm rise=1 td=$&tin
meas tran tfp1 when v(s3)=$&vm fall=1
meas tran tlr when v(s3)=$&vm rise=LAST
meas tran tlf when v(s3)=$&vm fall=LAST
let rr = (t2-t1)*1e12
let ff = (t4-t3)*1e12
let duty = 100*(tf1-tr1)/(tr2-tr1)
let pw = -ip*v(vdd)[0]*1e3
let pre = vpre*1e3
let post = vpost*1e3
let dly = (tout-tin)*1e12
let start = (to1-te)*1e9
let wfirst = (tfp1-to1)*1e12
let wlast = (tlf-tlr)*1e12
echo "outbuf_rise_ps = $&rr"
echo "outbuf_fall_ps = $&ff"
echo "outbuf_duty_pct = $&duty"
echo "outbuf_power_mw = $&pw"
echo "outbuf_in_out_delay_ps = $&dly"
echo "outbuf_en_to_first_edge_ns = $&start"
echo "outbuf_first_pulse_ps = $&wfirst"
echo "outbuf_last_pulse_ps = $&wlast"
echo "outbuf_out_max_before_en_mv = $&pre"
echo "outbuf_out_max_after_en_off_mv = $&post"
.endc
.end
