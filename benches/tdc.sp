* tdc bench: LPI-TDC transfer - every threshold to <= 1.6 ps by a coarse sweep of e then bisection
* e = t(fb) - t(ref) at the tdc inputs; ref and fb from pulse sources through two kit inverters each
.include $ROOT/cells/tdc.spice
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vref r0 0 pulse(0 {vdd} 400p 60p 60p 2n 5n)
xr1 r0 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_2
xr2 r1 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfb f0 0 pulse(0 {vdd} 400p 60p 60p 3n 5n)
xf1 f0 0 0 vdd vdd f1 sky130_fd_sc_hd__inv_2
xf2 f1 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
ven en_s 0 {vdd}
ren en_s en 1k
xdut ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd 0 tdc
* each q loaded by a kit inverter standing in for the logic's register input
xl0 q0 0 0 vdd vdd ql0 sky130_fd_sc_hd__inv_1
xl1 q1 0 0 vdd vdd ql1 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd ql2 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd ql3 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd ql4 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd ql5 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd ql6 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd ql7 sky130_fd_sc_hd__inv_1
xl8 q8 0 0 vdd vdd ql8 sky130_fd_sc_hd__inv_1
xl9 q9 0 0 vdd vdd ql9 sky130_fd_sc_hd__inv_1
xl10 q10 0 0 vdd vdd ql10 sky130_fd_sc_hd__inv_1
xl11 q11 0 0 vdd vdd ql11 sky130_fd_sc_hd__inv_1
xl12 q12 0 0 vdd vdd ql12 sky130_fd_sc_hd__inv_1
xl13 q13 0 0 vdd vdd ql13 sky130_fd_sc_hd__inv_1
xl14 q14 0 0 vdd vdd ql14 sky130_fd_sc_hd__inv_1
xl15 q15 0 0 vdd vdd ql15 sky130_fd_sc_hd__inv_1
xl16 q16 0 0 vdd vdd ql16 sky130_fd_sc_hd__inv_1
xl17 q17 0 0 vdd vdd ql17 sky130_fd_sc_hd__inv_1
xl18 q18 0 0 vdd vdd ql18 sky130_fd_sc_hd__inv_1
xl19 q19 0 0 vdd vdd ql19 sky130_fd_sc_hd__inv_1
xl20 q20 0 0 vdd vdd ql20 sky130_fd_sc_hd__inv_1
xl21 q21 0 0 vdd vdd ql21 sky130_fd_sc_hd__inv_1
xl22 q22 0 0 vdd vdd ql22 sky130_fd_sc_hd__inv_1
xl23 q23 0 0 vdd vdd ql23 sky130_fd_sc_hd__inv_1
xl24 q24 0 0 vdd vdd ql24 sky130_fd_sc_hd__inv_1
xl25 q25 0 0 vdd vdd ql25 sky130_fd_sc_hd__inv_1
xl26 q26 0 0 vdd vdd ql26 sky130_fd_sc_hd__inv_1
xl27 q27 0 0 vdd vdd ql27 sky130_fd_sc_hd__inv_1
xl28 q28 0 0 vdd vdd ql28 sky130_fd_sc_hd__inv_1
xl29 q29 0 0 vdd vdd ql29 sky130_fd_sc_hd__inv_1
xl30 q30 0 0 vdd vdd ql30 sky130_fd_sc_hd__inv_1
xl31 q31 0 0 vdd vdd ql31 sky130_fd_sc_hd__inv_1
.options method=trap
.control
set noaskquit
* supply value for the pulse sources, from the operating point
let vdd_v = 0
let tstop = 0
op
let vdd_v = v(vdd_s)
destroy $curplot
let lo = vector(32)*0 - 400e-12
let hi = vector(32)*0 + 400e-12
let seen = vector(33)*0
let qv = vector(32)*0
let conv = 0
let code = 0
let k = 0
let kw = 0
let wmax = 1
let tfbv = 0
let dir = 1
let ecur = 0
let emin = 0
let emax = 0
let sat = 0
let bad = 0
* ---- coarse sweep: e = 0, +-12.8 ps, ... outwards until the code saturates (0 / 32) on each side
let dir = 1
while dir gt -2
  let ecur = 0
  if dir lt 0
    let ecur = -12.8e-12
  end
  let sat = 0
  while sat lt 2
    let tfbv = 400e-12 + ecur
    let tstop = 1.8e-9 + ecur
    alter @vfb[pulse] = [ 0 $&vdd_v $&tfbv 60p 60p 3n 5n ]
    save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
    tran 2p $&tstop 0 20p
    let code = 0
    let k = 0
    while k lt 32
      let qq = v(q$&k)
      let qv[k] = qq[length(qq)-1] gt 0.9
      let code = code + qv[k]
      if qv[k] gt 0.5
        if ecur lt hi[k]
          let hi[k] = ecur
        end
      else
        if ecur gt lo[k]
          let lo[k] = ecur
        end
      end
      let k = k + 1
    end
    let seen[code] = 1
    let conv = conv + 1
    destroy $curplot
    if code eq 0
      let sat = sat + 1
    end
    if code eq 32
      let sat = sat + 1
    end
    if abs(ecur) gt 450e-12
      let sat = 2
      let bad = 1
    end
    let ecur = ecur + dir*12.8e-12
  end
  let dir = dir - 2
end
* ---- bisection: halve the widest bracket until every one is <= 1.6 ps
let wmax = 1
while wmax gt 1.6e-12
  let wmax = 0
  let kw = 0
  let k = 0
  while k lt 32
    if hi[k] - lo[k] gt wmax
      let wmax = hi[k] - lo[k]
      let kw = k
    end
    let k = k + 1
  end
  if wmax gt 1.6e-12
    let ecur = (lo[kw] + hi[kw]) / 2
    let tfbv = 400e-12 + ecur
    let tstop = 1.8e-9 + ecur
    alter @vfb[pulse] = [ 0 $&vdd_v $&tfbv 60p 60p 3n 5n ]
    save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
    tran 2p $&tstop 0 20p
    let code = 0
    let k = 0
    while k lt 32
      let qq = v(q$&k)
      let qv[k] = qq[length(qq)-1] gt 0.9
      let code = code + qv[k]
      if qv[k] gt 0.5
        if ecur lt hi[k]
          let hi[k] = ecur
        end
      else
        if ecur gt lo[k]
          let lo[k] = ecur
        end
      end
      let k = k + 1
    end
    let seen[code] = 1
    let conv = conv + 1
    destroy $curplot
  end
end
* ---- figures: threshold i+1 = midpoint of comparator i's bracket (ps)
let th = (lo + hi) / 2 * 1e12
let step_ps = (th[31] - th[0]) / 31
let span_ps = th[31]
if -th[0] lt span_ps
  let span_ps = -th[0]
end
let zero_ps = th[15]
let nseen = 0
let k = 0
while k lt 33
  let nseen = nseen + seen[k]
  let k = k + 1
end
let missing_codes = 33 - nseen
let smin = 1e3
let smax = -1e3
let k = 0
while k lt 31
  let s = th[k+1] - th[k]
  if s lt smin
    let smin = s
  end
  if s gt smax
    let smax = s
  end
  let k = k + 1
end
let step_min_ps = smin
let step_max_ps = smax
let dnl_max_lsb = max(abs(smax/step_ps - 1), abs(smin/step_ps - 1))
let bracket_max_ps = wmax * 1e12
let conversions = conv
print th
echo "step_ps = $&step_ps"
echo "span_ps = $&span_ps"
echo "missing_codes = $&missing_codes"
echo "zero_ps = $&zero_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "bracket_max_ps = $&bracket_max_ps"
echo "conversions = $&conversions"
echo "range_fault = $&bad"
* ---- power and code-valid time at 50 MHz: two conversions, e = +200 ps then -200 ps
alter @vref[pulse] = [ 0 $&vdd_v 400p 60p 60p 10n 20n ]
alter @vfb[pulse] = [ 0 $&vdd_v 600p 60p 60p 3n 19.6n ]
save all
tran 10p 40.8n 0 100p
let fbh = (time gt 19.8e-9) * (v(fb) gt 0.9)
let tfb2 = vecmin(time + (1 - fbh))
let tv = 0
let k = 8
while k lt 24
  let qh = (time gt 20.5e-9) * (v(q$&k) gt 0.9)
  let tq = vecmax(time * qh)
  if tq gt tv
    let tv = tq
  end
  let k = k + 1
end
let t_valid_ns = (tv - tfb2) * 1e9
* splitter skew at the first conversion: start rising vs startb falling, at vdd/2
let vh = vdd_v / 2
meas tran tsr when v(xdut.start)=$&vh rise=1
meas tran tsf when v(xdut.startb)=$&vh fall=1
let split_skew_ps = (tsr - tsf) * 1e12
echo "split_skew_ps = $&split_skew_ps"
let win = (time gt 20.4e-9) * (time lt 40.4e-9)
let power_mw = -mean(i(vsup) * v(vdd) * win) / mean(win) * 1e3
echo "t_valid_ns = $&t_valid_ns"
echo "power_mw = $&power_mw"
.endc
.end
