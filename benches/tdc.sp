* tdc bench: every threshold of the TDC's transfer to within 1 ps, clock arrivals, power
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
* start every conversion's operating point near the comparators' precharged state; it takes
* ~25 Newton iterations instead of ~180, and every latch starts at q = 0
.nodeset
+ v(xdut.xc0.x)=1.42 v(xdut.xc0.y)=1.40 v(xdut.xc0.tail)=1.36 v(q0)=0 v(xdut.qb0)=1.8
+ v(xdut.xc1.x)=1.42 v(xdut.xc1.y)=1.40 v(xdut.xc1.tail)=1.36 v(q1)=0 v(xdut.qb1)=1.8
+ v(xdut.xc2.x)=1.42 v(xdut.xc2.y)=1.40 v(xdut.xc2.tail)=1.36 v(q2)=0 v(xdut.qb2)=1.8
+ v(xdut.xc3.x)=1.42 v(xdut.xc3.y)=1.40 v(xdut.xc3.tail)=1.36 v(q3)=0 v(xdut.qb3)=1.8
+ v(xdut.xc4.x)=1.42 v(xdut.xc4.y)=1.40 v(xdut.xc4.tail)=1.36 v(q4)=0 v(xdut.qb4)=1.8
+ v(xdut.xc5.x)=1.42 v(xdut.xc5.y)=1.40 v(xdut.xc5.tail)=1.36 v(q5)=0 v(xdut.qb5)=1.8
+ v(xdut.xc6.x)=1.42 v(xdut.xc6.y)=1.40 v(xdut.xc6.tail)=1.36 v(q6)=0 v(xdut.qb6)=1.8
+ v(xdut.xc7.x)=1.42 v(xdut.xc7.y)=1.40 v(xdut.xc7.tail)=1.36 v(q7)=0 v(xdut.qb7)=1.8
+ v(xdut.xc8.x)=1.42 v(xdut.xc8.y)=1.40 v(xdut.xc8.tail)=1.36 v(q8)=0 v(xdut.qb8)=1.8
+ v(xdut.xc9.x)=1.42 v(xdut.xc9.y)=1.40 v(xdut.xc9.tail)=1.36 v(q9)=0 v(xdut.qb9)=1.8
+ v(xdut.xc10.x)=1.42 v(xdut.xc10.y)=1.40 v(xdut.xc10.tail)=1.36 v(q10)=0 v(xdut.qb10)=1.8
+ v(xdut.xc11.x)=1.42 v(xdut.xc11.y)=1.40 v(xdut.xc11.tail)=1.36 v(q11)=0 v(xdut.qb11)=1.8
+ v(xdut.xc12.x)=1.42 v(xdut.xc12.y)=1.40 v(xdut.xc12.tail)=1.36 v(q12)=0 v(xdut.qb12)=1.8
+ v(xdut.xc13.x)=1.42 v(xdut.xc13.y)=1.40 v(xdut.xc13.tail)=1.36 v(q13)=0 v(xdut.qb13)=1.8
+ v(xdut.xc14.x)=1.42 v(xdut.xc14.y)=1.40 v(xdut.xc14.tail)=1.36 v(q14)=0 v(xdut.qb14)=1.8
+ v(xdut.xc15.x)=1.42 v(xdut.xc15.y)=1.40 v(xdut.xc15.tail)=1.36 v(q15)=0 v(xdut.qb15)=1.8
+ v(xdut.xc16.x)=1.42 v(xdut.xc16.y)=1.40 v(xdut.xc16.tail)=1.36 v(q16)=0 v(xdut.qb16)=1.8
+ v(xdut.xc17.x)=1.42 v(xdut.xc17.y)=1.40 v(xdut.xc17.tail)=1.36 v(q17)=0 v(xdut.qb17)=1.8
+ v(xdut.xc18.x)=1.42 v(xdut.xc18.y)=1.40 v(xdut.xc18.tail)=1.36 v(q18)=0 v(xdut.qb18)=1.8
+ v(xdut.xc19.x)=1.42 v(xdut.xc19.y)=1.40 v(xdut.xc19.tail)=1.36 v(q19)=0 v(xdut.qb19)=1.8
+ v(xdut.xc20.x)=1.42 v(xdut.xc20.y)=1.40 v(xdut.xc20.tail)=1.36 v(q20)=0 v(xdut.qb20)=1.8
+ v(xdut.xc21.x)=1.42 v(xdut.xc21.y)=1.40 v(xdut.xc21.tail)=1.36 v(q21)=0 v(xdut.qb21)=1.8
+ v(xdut.xc22.x)=1.42 v(xdut.xc22.y)=1.40 v(xdut.xc22.tail)=1.36 v(q22)=0 v(xdut.qb22)=1.8
+ v(xdut.xc23.x)=1.42 v(xdut.xc23.y)=1.40 v(xdut.xc23.tail)=1.36 v(q23)=0 v(xdut.qb23)=1.8
+ v(xdut.xc24.x)=1.42 v(xdut.xc24.y)=1.40 v(xdut.xc24.tail)=1.36 v(q24)=0 v(xdut.qb24)=1.8
+ v(xdut.xc25.x)=1.42 v(xdut.xc25.y)=1.40 v(xdut.xc25.tail)=1.36 v(q25)=0 v(xdut.qb25)=1.8
+ v(xdut.xc26.x)=1.42 v(xdut.xc26.y)=1.40 v(xdut.xc26.tail)=1.36 v(q26)=0 v(xdut.qb26)=1.8
+ v(xdut.xc27.x)=1.42 v(xdut.xc27.y)=1.40 v(xdut.xc27.tail)=1.36 v(q27)=0 v(xdut.qb27)=1.8
+ v(xdut.xc28.x)=1.42 v(xdut.xc28.y)=1.40 v(xdut.xc28.tail)=1.36 v(q28)=0 v(xdut.qb28)=1.8
+ v(xdut.xc29.x)=1.42 v(xdut.xc29.y)=1.40 v(xdut.xc29.tail)=1.36 v(q29)=0 v(xdut.qb29)=1.8
+ v(xdut.xc30.x)=1.42 v(xdut.xc30.y)=1.40 v(xdut.xc30.tail)=1.36 v(q30)=0 v(xdut.qb30)=1.8
+ v(xdut.xc31.x)=1.42 v(xdut.xc31.y)=1.40 v(xdut.xc31.tail)=1.36 v(q31)=0 v(xdut.qb31)=1.8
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
let sat = 0
let bad = 0

* coarse sweep from e = 0 outwards in 16 ps steps, on each side up to the first saturated code.
* A code of 0 (32) puts every threshold above (below) e, so one saturated conversion a side is enough.
* Each conversion runs 1.2 ns past fb's edge, which holds the latched code at ss.
let dir = 1
while dir gt -2
  let ecur = 0
  if dir lt 0
    let ecur = -16e-12
  end
  let sat = 0
  while sat lt 1
    let tfbv = 400e-12 + ecur
    let tstop = 1.6e-9 + ecur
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
      let sat = 1
    end
    if code eq 32
      let sat = 1
    end
    if abs(ecur) gt 380e-12
      let sat = 1
      let bad = 1
    end
    let ecur = ecur + dir*16e-12
  end
  let dir = dir - 2
end

* bisection: halve the widest bracket until every one is within 2 ps
let wmax = 1
while wmax gt 2.001e-12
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
  if wmax gt 2.001e-12
    let ecur = (lo[kw] + hi[kw]) / 2
    let tfbv = 400e-12 + ecur
    let tstop = 1.6e-9 + ecur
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

* figures: threshold k+1 is the middle of comparator k's bracket (ps)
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

* clock arrivals: every comparator's clock at vdd/2 after fb's, with every comparator resolving
* low (e = -300 ps), the code at the zero (e = zero_ps) and every comparator resolving high (+300 ps)
let vh = vdd_v / 2
let arr = vector(96)*0
let codes = vector(3)*0
let skew_max = 0
let shift_max = 0
let j = 0
while j lt 3
  let ecur = (j - 1) * 300e-12
  if j eq 1
    let ecur = zero_ps * 1e-12
  end
  let tfbv = 400e-12 + ecur
  let tstop = 1.6e-9 + ecur
  alter @vfb[pulse] = [ 0 $&vdd_v $&tfbv 60p 60p 3n 5n ]
  save fb xdut.ck0 xdut.ck1 xdut.ck2 xdut.ck3 xdut.ck4 xdut.ck5 xdut.ck6 xdut.ck7 xdut.ck8 xdut.ck9 xdut.ck10 xdut.ck11 xdut.ck12 xdut.ck13 xdut.ck14 xdut.ck15 xdut.ck16 xdut.ck17 xdut.ck18 xdut.ck19 xdut.ck20 xdut.ck21 xdut.ck22 xdut.ck23 xdut.ck24 xdut.ck25 xdut.ck26 xdut.ck27 xdut.ck28 xdut.ck29 xdut.ck30 xdut.ck31 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
  tran 2p $&tstop 0 20p
  let tfbm = -1
  meas tran tfbm when v(fb)=$&vh rise=1
  if tfbm lt 0
    let bad = 1
  end
  let code = 0
  let amin = 1e6
  let amax = -1e6
  let k = 0
  while k lt 32
    let tck = -1
    meas tran tck when v(xdut.ck$&k)=$&vh rise=1
    if tck lt 0
      let bad = 1
    end
    let a = (tck - tfbm) * 1e12
    let arr[32*j + k] = a
    if a lt amin
      let amin = a
    end
    if a gt amax
      let amax = a
    end
    let qq = v(q$&k)
    let code = code + (qq[length(qq)-1] gt 0.9)
    let k = k + 1
  end
  if amax - amin gt skew_max
    let skew_max = amax - amin
  end
  let codes[j] = code
  destroy $curplot
  let j = j + 1
end
let c0 = codes[0]
let c1 = codes[1]
let c2 = codes[2]
echo "clock arrival in ps after fb, comparator k, at codes $&c0 $&c1 $&c2:"
let k = 0
while k lt 32
  let a0 = arr[k]
  let a1 = arr[32 + k]
  let a2 = arr[64 + k]
  echo "clock $&k $&a0 $&a1 $&a2"
  let d = abs(arr[64 + k] - arr[k])
  if d gt shift_max
    let shift_max = d
  end
  let k = k + 1
end
let clock_skew_ps = skew_max
let clock_shift_ps = shift_max
echo "clock_skew_ps = $&clock_skew_ps"
echo "clock_shift_ps = $&clock_shift_ps"
echo "range_fault = $&bad"

* power and code-valid time at 50 MHz: two conversions, e = +200 ps then -200 ps
alter @vref[pulse] = [ 0 $&vdd_v 400p 60p 60p 10n 20n ]
alter @vfb[pulse] = [ 0 $&vdd_v 600p 60p 60p 3n 19.6n ]
save fb vdd xdut.start xdut.startb vsup#branch q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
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
if tv eq 0
  let t_valid_ns = 1e3
end

* splitter skew at the first conversion: start rising against startb falling, at vdd/2
let tsr = -1
let tsf = -1
meas tran tsr when v(xdut.start)=$&vh rise=1
meas tran tsf when v(xdut.startb)=$&vh fall=1
let split_skew_ps = (tsr - tsf) * 1e12
if tsr lt 0
  let split_skew_ps = 1e3
end
if tsf lt 0
  let split_skew_ps = 1e3
end
echo "split_skew_ps = $&split_skew_ps"
let win = (time gt 20.4e-9) * (time lt 40.4e-9)
let power_mw = -mean(i(vsup) * v(vdd) * win) / mean(win) * 1e3
echo "t_valid_ns = $&t_valid_ns"
echo "power_mw = $&power_mw"
.endc
.end
