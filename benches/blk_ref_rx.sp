* blk_ref_rx: reference receiver edges, delays, duty, thresholds and power, 50 MHz from 50 ohm with 0.5 ns edges and a 1 pF pad
.param tref=20n
vsup vdd 0 {vdd}
vrx vddrx 0 {vdd}                          $ receiver supply alone, for its power
vref src 0 pulse(0 {vdd} 2n 0.5n 0.5n {tref/2-0.5n} {tref})
rsrc src pad 50
cpad pad 0 1p                              $ pad and ESD capacitance
xdut pad ref refb vddrx 0 ref_rx
* loads: ref into the PFD flop and the TDC splitter (an inv_4), refb into the logic's clock buffer
xl1 ref vdd vdd 0 0 vdd vdd upl sky130_fd_sc_hd__dfrtp_1
xl2 ref 0 0 vdd vdd spl sky130_fd_sc_hd__inv_4
cw_ref ref 0 6f                            $ ~80 um met2 to splitter and PFD
xl3 refb 0 0 vdd vdd refbl sky130_fd_sc_hd__clkbuf_2
cw_refb refb 0 4f                          $ ~50 um met2 to the logic boundary
* thresholds from a second receiver on a slow triangle, ~80 mV/ns
vhy hsrc 0 pwl(0 0 2n 0 24n {vdd} 26n {vdd} 48n 0)
rhy hsrc hin 50
xhy hin hy hyb vdd 0 ref_rx
.options method=trap
.control
tran 5p 50n 0 5p
let vl = 0.1*v(vdd)[0]
let vm = 0.5*v(vdd)[0]
let vh = 0.9*v(vdd)[0]
meas tran t1 when v(ref)=$&vl rise=2
meas tran t2 when v(ref)=$&vh rise=2
meas tran t3 when v(ref)=$&vh fall=2
meas tran t4 when v(ref)=$&vl fall=2
meas tran t5 when v(refb)=$&vl rise=2
meas tran t6 when v(refb)=$&vh rise=2
meas tran t7 when v(refb)=$&vh fall=2
meas tran t8 when v(refb)=$&vl fall=2
meas tran tpr when v(pad)=$&vm rise=2
meas tran tpf when v(pad)=$&vm fall=2
meas tran trr when v(ref)=$&vm rise=2
meas tran trf when v(ref)=$&vm fall=2
meas tran tbr when v(refb)=$&vm rise=2
meas tran irx avg i(vrx) from=20n to=40n
let rr = (t2-t1)*1e12
let rf = (t4-t3)*1e12
let br = (t6-t5)*1e12
let bf = (t8-t7)*1e12
let dr = (trr-tpr)*1e12
let df = (trf-tpf)*1e12
let db = (tbr-tpf)*1e12
let duty = 100*(trf-trr)/20e-9
let pw = -irx*v(vdd)[0]*1e6
echo "ref_rise_ps = $&rr"
echo "ref_fall_ps = $&rf"
echo "refb_rise_ps = $&br"
echo "refb_fall_ps = $&bf"
echo "ref_delay_rise_ps = $&dr"
echo "ref_delay_fall_ps = $&df"
echo "refb_delay_ps = $&db"
echo "ref_duty_pct = $&duty"
echo "rx_power_uw = $&pw"
meas tran tup when v(hy)=$&vm rise=1
meas tran tdn when v(hy)=$&vm fall=1
meas tran vtp find v(hin) at=$&tup
meas tran vtm find v(hin) at=$&tdn
let hyst = (vtp-vtm)*1e3
echo "rx_vt_plus_v = $&vtp"
echo "rx_vt_minus_v = $&vtm"
echo "rx_hysteresis_mv = $&hyst"
.endc
.end
