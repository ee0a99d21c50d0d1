* loop_behav: the loop logic (rtl/, Verilated, through d_cosim) closed around the behavioural
* TDC (behav_tdc.sp) and DCO/divider (behav_dco_div.sp), default table, N = 15 (750 MHz).
* Start (design review R4): preset band/fine from the table for 750 MHz with fine + 20 codes,
* +300 ps phase error (fb late) at the first cycle the filter takes, wide gear.
* A 100 ps reference phase step at cycle 90 (ref's rises from cycle 90 on are 100 ps later).
* Prints lock_cycle (first of 32 in-range cycles), gear-down cycle, the fine trajectory, the
* static error over cycles 140-160 and the step response; waveforms to loop_behav.dat.
* Build the logic first:  make -f benches/cosim.mk BUILD=build/cosim  (from the project root),
* then run from the project root:  ngspice -b benches/loop_behav.sp  (one thread, ~4 min; the
* .so path in the .model line is relative to the working folder, which gets loop_behav.dat,
* ~50 MB).
.include behav_dco_div.sp
.include behav_tdc.sp
.options method=trap

* ---- reference: 50 MHz, 40 ps linear edges, 50 % duty; mid-rise of cycle k at t0 + 20p + k*20n
.param vdd=1.8 tref=20n t0=5n tr=40p
.param kstep=90 tstep=100p
.param ncyc=200
vdd vdd 0 {vdd}
vrefa refa 0 pulse(0 {vdd} {t0} {tr} {tr} {tref/2-tr} {tref})
vrefs refs 0 pulse(0 {vdd} {t0+tstep} {tr} {tr} {tref/2-tr} {tref})
* switch to the shifted train in cycle kstep-1's low half, where both are 0
bref ref 0 v = v(refa)*u({t0+(kstep-1)*tref+0.75*tref}-time) + v(refs)*u(time-{t0+(kstep-1)*tref+0.75*tref})
brefb refb 0 v = {vdd} - v(ref)

* ---- start: 750 MHz = 300 + 20*20 + 0.2*250 -> band 20, fine 250; preset fine 270 (754 MHz)
* The filter first takes cycle k0 = 12 (the restore's request leaves on the refb of rise 8, the
* wrapper's RESTORE_REQ_RISE, and lands four eoc later, each about 1 ns ahead of a rise here);
* fb's rise in cycle k0 is set e0 = 300 ps after ref's. The DCO starts at
* tstart, when the preset codes have crossed the bridges (the codes are zero at t = 0).
.param nmod=15 bandp=20 finep=270 e0=300p k0=12 tdiv=150p
.param fpre={300e6+20e6*bandp+0.2e6*finep}
.param tstart=100p
.param psi0v={-(fpre*(t0+tr/2+k0*tref+e0-tdiv-tstart)/nmod - k0)}

xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ p0 p1 p2 eoc fb vdd 0 bdco_div psi0={psi0v} tdiv={tdiv} tedge=40p tstart={tstart}
xtdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 lead vdd 0 btdc lsb=14p

* ---- logic: reset released at 1 ns; hold and bypass off; presets p = 7 (N = 15), band 20, fine 270
vrst rst 0 pwl(0 0 1n 0 1.02n {vdd})
vhold hold 0 0
vbyp byp 0 0
vpp0 pp0 0 {vdd}
vpp1 pp1 0 {vdd}
vpp2 pp2 0 {vdd}
* band 20 = 10100
vpb0 pb0 0 0
vpb1 pb1 0 0
vpb2 pb2 0 {vdd}
vpb3 pb3 0 0
vpb4 pb4 0 {vdd}
* fine 270 = 100001110
vpf0 pf0 0 0
vpf1 pf1 0 {vdd}
vpf2 pf2 0 {vdd}
vpf3 pf3 0 {vdd}
vpf4 pf4 0 0
vpf5 pf5 0 0
vpf6 pf6 0 0
vpf7 pf7 0 0
vpf8 pf8 0 {vdd}
* bridges and d_cosim: every delay and edge 20 ps (XSPICE defaults are 1 ns)
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model mlogic d_cosim(simulation="build/cosim/coqtile_cosim.so" delay=20p)
aadc [refb rst eoc lead q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 hold byp pp0 pp1 pp2 pb0 pb1 pb2 pb3 pb4 pf0 pf1 pf2 pf3 pf4 pf5 pf6 pf7 pf8]
+ [d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15 d_din16 d_din17 d_din18 d_din19 d_din20 d_din21 d_din22 d_din23 d_din24 d_din25 d_din26 d_din27 d_din28 d_din29 d_din30 d_din31 d_din32 d_din33 d_din34 d_din35 d_din36 d_din37 d_din38 d_din39 d_din40 d_din41 d_din42 d_din43 d_din44 d_din45 d_din46 d_din47 d_din48 d_din49 d_din50 d_din51 d_din52 d_din53 d_din54] adcb
* vector ports take their nodes MSB first
alogic [d_din54 d_din53 d_din52 d_din51 d_din50 d_din49 d_din48 d_din47 d_din46 d_din45 d_din44 d_din43 d_din42 d_din41 d_din40 d_din39 d_din38 d_din37 d_din36 d_din35 d_din34 d_din33 d_din32 d_din31 d_din30 d_din29 d_din28 d_din27 d_din26 d_din25 d_din24 d_din23 d_din22 d_din21 d_din20 d_din19 d_din18 d_din17 d_din16 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0]
+ [d_dout20 d_dout19 d_dout18 d_dout17 d_dout16 d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] mlogic
adac [d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14 d_dout15 d_dout16 d_dout17 d_dout18 d_dout19 d_dout20]
+ [p0 p1 p2 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 tdc_en clk_en locked wide] dacb
* codes as numbers, for the plots and prints
bfcode fcode 0 v = 1*u(v(fine0)-0.9) + 2*u(v(fine1)-0.9) + 4*u(v(fine2)-0.9) + 8*u(v(fine3)-0.9) + 16*u(v(fine4)-0.9) + 32*u(v(fine5)-0.9) + 64*u(v(fine6)-0.9) + 128*u(v(fine7)-0.9) + 256*u(v(fine8)-0.9)
* TDC's held error in ps
bepsv eps 0 v = 1000*v(xtdc.vh)

* TMAX 5 ps: edges of 40 ps keep >= 8 points, bridges sample within 5 ps; output on 20 ps
.tran 20p {t0+ncyc*tref} 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
* comparisons in words (lt, gt): < and > redirect in ngspice's control language
let tref = 20e-9
let t0 = 5e-9 + 20e-12
let ncyc = 200
let k0 = 3
* per cycle k: e (TDC hold, read 5 ns after ref's rise), fine (applied after eoc), gear, lock
let ek = vector(ncyc)
let fk = vector(ncyc)
let wk = vector(ncyc)
let lk = vector(ncyc)
let bad = 0
let k = 0
while k lt ncyc
  let ts = t0 + k*tref + 5e-9
  let tl = t0 + k*tref + 12e-9
  let m1 = -1e30
  let m2 = -1e30
  let m3 = -1e30
  let m4 = -1e30
  meas tran m1 find v(eps) at=$&ts
  meas tran m2 find v(fcode) at=$&ts
  meas tran m3 find v(wide) at=$&tl
  meas tran m4 find v(locked) at=$&tl
  if m1 lt -1e29 or m2 lt -1e29 or m3 lt -1e29 or m4 lt -1e29
    let bad = bad + 1
  end
  let ek[k] = m1
  let fk[k] = m2
  let x3 = m3 gt 0.9
  let x4 = m4 gt 0.9
  let wk[k] = x3
  let lk[k] = x4
  let k = k + 1
end
echo meas_failed = $&bad
* the table, one line a cycle
let k = 0
while k lt ncyc
  let x1 = ek[k]
  let x2 = fk[k]
  let x3 = wk[k]
  let x4 = lk[k]
  echo cycle $&k e_ps $&x1 fine $&x2 wide $&x3 locked $&x4
  let k = k + 1
end
let x1 = ek[k0]
echo start: e in cycle $&k0 , the first the filter takes, = $&x1 ps
* lock: locked is first seen in cycle m (its 32nd in-range cycle); the run began at m - 31
let lockm = -1
let gearm = -1
let k = 0
while k lt ncyc
  if lockm lt 0 and lk[k] gt 0.5
    let lockm = k
  end
  if gearm lt 0 and wk[k] lt 0.5
    let gearm = k
  end
  let k = k + 1
end
if lockm ge 0
  let lock_cycle = lockm - 31
  echo lock_cycle = $&lock_cycle , lock flagged in cycle $&lockm
else
  echo lock_cycle = none
end
if gearm ge 0
  let gear_first = gearm - 7
  echo gear_down_cycle = $&gearm , the first of its 8 in-range cycles: $&gear_first
else
  echo gear_down_cycle = none
end
let held = 0
if lockm ge 0 and lockm le 89
  let lseg = lk[lockm,89]
  let held = vecmin(lseg)
end
if held gt 0.5
  echo phase step at cycle 90 counts: lock flagged from cycle $&lockm and held to cycle 89
else
  echo phase step at cycle 90 does not count: no lock 32 cycles before it
end
* static error and fine over cycles 140-160
let ew = ek[140,160]
let fw = fk[140,160]
let emean = mean(ew)
let erms = sqrt(mean((ew-emean)*(ew-emean)))
let fmean = mean(fw)
echo static_error_ps = $&emean , rms $&erms , over cycles 140-160
let x1 = fk[ncyc-1]
echo fine_mean = $&fmean over cycles 140-160, final fine = $&x1
* fine trajectory: extremes before lock
let fpre = fk[0,60]
let fmin = vecmin(fpre)
let fmax = vecmax(fpre)
let x1 = fk[0]
echo fine trajectory: $&x1 at start, min $&fmin max $&fmax over cycles 0-60
* step response: largest |e| after the step, first cycle back in range (|e| <= 2 codes)
let es = ek[90,130]
let epk = vecmin(es)
let x1 = ek[90]
echo step: e in cycle 90 = $&x1 ps, most negative $&epk ps over cycles 90-130
let back = -1
let k = 91
while k lt ncyc
  if back lt 0 and abs(ek[k]) le 28
    let back = k
  end
  let k = k + 1
end
echo step: back within 28 ps (2 codes) in cycle $&back
* waveforms on a 20 ps grid (about 50 MB): linearize makes a plot of just these
linearize v(ref) v(fb) v(eoc) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(locked) v(wide) v(fcode) v(eps)
wrdata loop_behav.dat v(ref) v(fb) v(eoc) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(locked) v(wide) v(fcode) v(eps)
.endc
.end
