* blk_pfd: PFD sign for e = t(fb) - t(ref) of +-2 ps to +-10 ns, up and dn pulse widths, power
.param e1=5p e2=-5p e3=50p e4=-50p e5=2n e6=-2n e7=10n e8=-10n e9=0 e10=2p e11=-2p
vsup vdd 0 {vdd}
vpfd vddp 0 {vdd}                                        $ PFD supply alone, for its power
* a comparison every 40 ns from 30 ns, fb at ref + e_k; lead is read 2 ns after the later edge and
* again before the next comparison's earliest edge
vr sr 0 pwl(0 0 10n 0 10.06n {vdd} 15n {vdd} 15.06n 0
+ 30n 0 30.06n {vdd} 35n {vdd} 35.06n 0
+ 70n 0 70.06n {vdd} 75n {vdd} 75.06n 0
+ 110n 0 110.06n {vdd} 115n {vdd} 115.06n 0
+ 150n 0 150.06n {vdd} 155n {vdd} 155.06n 0
+ 190n 0 190.06n {vdd} 195n {vdd} 195.06n 0
+ 230n 0 230.06n {vdd} 235n {vdd} 235.06n 0
+ 270n 0 270.06n {vdd} 275n {vdd} 275.06n 0
+ 310n 0 310.06n {vdd} 315n {vdd} 315.06n 0
+ 350n 0 350.06n {vdd} 355n {vdd} 355.06n 0
+ 390n 0 390.06n {vdd} 395n {vdd} 395.06n 0
+ 430n 0 430.06n {vdd} 435n {vdd} 435.06n 0)
vf sf 0 pwl(0 0 12n 0 12.06n {vdd} 14n {vdd} 14.06n 0
+ {30n+e1} 0 {30.06n+e1} {vdd} {32n+e1} {vdd} {32.06n+e1} 0
+ {70n+e2} 0 {70.06n+e2} {vdd} {72n+e2} {vdd} {72.06n+e2} 0
+ {110n+e3} 0 {110.06n+e3} {vdd} {112n+e3} {vdd} {112.06n+e3} 0
+ {150n+e4} 0 {150.06n+e4} {vdd} {152n+e4} {vdd} {152.06n+e4} 0
+ {190n+e5} 0 {190.06n+e5} {vdd} {192n+e5} {vdd} {192.06n+e5} 0
+ {230n+e6} 0 {230.06n+e6} {vdd} {232n+e6} {vdd} {232.06n+e6} 0
+ {270n+e7} 0 {270.06n+e7} {vdd} {272n+e7} {vdd} {272.06n+e7} 0
+ {310n+e8} 0 {310.06n+e8} {vdd} {312n+e8} {vdd} {312.06n+e8} 0
+ {350n+e9} 0 {350.06n+e9} {vdd} {352n+e9} {vdd} {352.06n+e9} 0
+ {390n+e10} 0 {390.06n+e10} {vdd} {392n+e10} {vdd} {392.06n+e10} 0
+ {430n+e11} 0 {430.06n+e11} {vdd} {432n+e11} {vdd} {432.06n+e11} 0)
rr sr rin 50
rf sf fin 50
xir rin 0 0 vdd vdd rbar sky130_fd_sc_hd__inv_2
xir2 rbar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4       $ as ref_rx's output stage, 60 ps edges
xif fin 0 0 vdd vdd fbar sky130_fd_sc_hd__inv_2
xif2 fbar 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4        $ as the retime flop's output
xdut ref fb up dn lead vddp 0 pfd
* loads: lead into the logic's kit buffer, up and dn alike
xll lead 0 0 vdd vdd leadl sky130_fd_sc_hd__buf_1
xlu up 0 0 vdd vdd upl sky130_fd_sc_hd__buf_1
xld dn 0 0 vdd vdd dnl sky130_fd_sc_hd__buf_1
* a plain kit flop sampling up on dn's rise, for comparison
xcmp dn up 0 0 vdd vdd leadff sky130_fd_sc_hd__dfxtp_1
xcmpm up dn 0 0 vdd vdd leadffm sky130_fd_sc_hd__dfxtp_1   $ mirror: up and dn must carry equal loads
.options method=trap
.control
tran 2p 470n 0 2p
let vm = 0.5*v(vdd)[0]
let errs = 0
let errff = 0
let ek = vector(11)
let ek[0] = 5e-12
let ek[1] = -5e-12
let ek[2] = 50e-12
let ek[3] = -50e-12
let ek[4] = 2e-9
let ek[5] = -2e-9
let ek[6] = 10e-9
let ek[7] = -10e-9
let ek[8] = 0
let ek[9] = 2e-12
let ek[10] = -2e-12
let k = 0
while k < 11
  if k eq 8
    let k = 9
  end
  let tr = 30e-9 + 40e-9*k
  let tlate = tr + 0.1e-9
  if ek[k] gt 0
    let tlate = tlate + ek[k]
  end
  let t2 = tlate + 2e-9
  let tn = tr + 29.5e-9
  meas tran l2 find v(lead) at=$&t2
  meas tran ln find v(lead) at=$&tn
  meas tran lf find v(leadff) at=$&t2
  let want = ek[k] gt 0
  let got2 = l2 gt vm
  let gotn = ln gt vm
  let gotf = lf gt vm
  let eps = ek[k]*1e12
  echo "e_ps $&eps lead_at_2ns $&got2 lead_before_next_ref $&gotn plain_dff $&gotf"
  if got2 ne want
    let errs = errs + 1
  end
  if gotn ne want
    let errs = errs + 1
  end
  if gotf ne want
    let errff = errff + 1
  end
  let k = k + 1
end
* reset pulse width: up and dn high time at e = 0 (comparison 9)
meas tran tu1 when v(up)=$&vm rise=10
meas tran tu2 when v(up)=$&vm fall=10
meas tran td1 when v(dn)=$&vm rise=10
meas tran td2 when v(dn)=$&vm fall=10
meas tran tr9 when v(ref)=$&vm rise=10
meas tran tf9 when v(fb)=$&vm rise=10
let wu = (tu2-tu1)*1e12
let wd = (td2-td1)*1e12
let dref = (tu1-tr9)*1e12
let dfb = (td1-tf9)*1e12
meas tran ip avg i(vpfd) from=30n to=350n
let pw = -ip*v(vdd)[0]*1e6
echo "pfd_lead_errors = $&errs"
echo "pfd_plain_dff_lead_errors = $&errff"
echo "pfd_up_width_ps = $&wu"
echo "pfd_dn_width_ps = $&wd"
echo "pfd_ref_to_up_ps = $&dref"
echo "pfd_fb_to_dn_ps = $&dfb"
echo "pfd_power_uw = $&pw"
.endc
.end
