* tdc bench: every code of the TDC's transfer, the 1st, 16th and 32nd thresholds to 1 ps, clock arrivals, power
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
* the kit's mismatch switch, read once: a mismatch sample's only row is missing codes
vmm mm_s 0 {MC_MM_SWITCH}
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
* every latch starts at q = 0; the operating point goes straight to gmin stepping, because at ff
* plain Newton fails after 100 iterations (2.4 s an operating point against 0.5 s); bypass skips
* devices whose terminals have not moved (40 % faster, the 16th threshold unchanged at tt)
.nodeset
+ v(q0)=0 v(xdut.qb0)={vdd}
+ v(q1)=0 v(xdut.qb1)={vdd}
+ v(q2)=0 v(xdut.qb2)={vdd}
+ v(q3)=0 v(xdut.qb3)={vdd}
+ v(q4)=0 v(xdut.qb4)={vdd}
+ v(q5)=0 v(xdut.qb5)={vdd}
+ v(q6)=0 v(xdut.qb6)={vdd}
+ v(q7)=0 v(xdut.qb7)={vdd}
+ v(q8)=0 v(xdut.qb8)={vdd}
+ v(q9)=0 v(xdut.qb9)={vdd}
+ v(q10)=0 v(xdut.qb10)={vdd}
+ v(q11)=0 v(xdut.qb11)={vdd}
+ v(q12)=0 v(xdut.qb12)={vdd}
+ v(q13)=0 v(xdut.qb13)={vdd}
+ v(q14)=0 v(xdut.qb14)={vdd}
+ v(q15)=0 v(xdut.qb15)={vdd}
+ v(q16)=0 v(xdut.qb16)={vdd}
+ v(q17)=0 v(xdut.qb17)={vdd}
+ v(q18)=0 v(xdut.qb18)={vdd}
+ v(q19)=0 v(xdut.qb19)={vdd}
+ v(q20)=0 v(xdut.qb20)={vdd}
+ v(q21)=0 v(xdut.qb21)={vdd}
+ v(q22)=0 v(xdut.qb22)={vdd}
+ v(q23)=0 v(xdut.qb23)={vdd}
+ v(q24)=0 v(xdut.qb24)={vdd}
+ v(q25)=0 v(xdut.qb25)={vdd}
+ v(q26)=0 v(xdut.qb26)={vdd}
+ v(q27)=0 v(xdut.qb27)={vdd}
+ v(q28)=0 v(xdut.qb28)={vdd}
+ v(q29)=0 v(xdut.qb29)={vdd}
+ v(q30)=0 v(xdut.qb30)={vdd}
+ v(q31)=0 v(xdut.qb31)={vdd}
.options method=trap noopiter bypass=1
.control
set noaskquit

* vectors made here, in the constant plot, outlive each analysis's plot
let vdd_v = 0
let tread = 0
let dec = 0
let df = 0
let vh = 0
let bad = 0
let conv = 0
let undecided = 0
let phase = 0
let ecur = 0
let go = 0
let run = 0
let c = 0
let found = 0
let ea = 0
let eb = 0
let ca = 0
let cb = 0
let emin = 0
let emax = 0
let cmin = 0
let cmax = 0
let i = 0
let s = 0
let f = 0
let wmax = 0
let kw = 0
let k = 0
let j = 0
let tr = 0
let tfbv = 0
let tstop = 0
let code = 0
let und = 0
let amin = 0
let tv = 0
let tfb2 = 0
let tq = 0
let t_valid_ns = 0
let split_skew_ps = 0
let power_mw = 0
let amax = 0
let skew_max = 0
let shift_max = 0
let nmax = 0
let mm = 0

* supply, from the operating point
op
let vdd_v = v(vdd_s)
let vh = vdd_v / 2
let mm = v(mm_s)
destroy $curplot

* per comparator k: the highest error read 0 and the lowest read 1 (+-1 ns: none yet)
let lo = vector(32)*0 - 1e-9
let hi = vector(32)*0 + 1e-9
let seen = vector(33)*0
let nmax = 160
let ce = vector(160)*0
let cc = vector(160)*0
let qv = vector(32)*0
let arr = vector(96)*0
let codes = vector(3)*0 - 1
let conv = 0
let bad = 0
let undecided = 0
let tread = 2.7e-9
let phase = 1
let ecur = 0
let go = 1
save fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ xdut.ck0 xdut.ck1 xdut.ck2 xdut.ck3 xdut.ck4 xdut.ck5 xdut.ck6 xdut.ck7 xdut.ck8 xdut.ck9 xdut.ck10 xdut.ck11 xdut.ck12 xdut.ck13 xdut.ck14 xdut.ck15
+ xdut.ck16 xdut.ck17 xdut.ck18 xdut.ck19 xdut.ck20 xdut.ck21 xdut.ck22 xdut.ck23 xdut.ck24 xdut.ck25 xdut.ck26 xdut.ck27 xdut.ck28 xdut.ck29 xdut.ck30 xdut.ck31
+ xdut.xc0.sa xdut.xc0.sb xdut.xc1.sa xdut.xc1.sb xdut.xc2.sa xdut.xc2.sb xdut.xc3.sa xdut.xc3.sb xdut.xc4.sa xdut.xc4.sb xdut.xc5.sa xdut.xc5.sb xdut.xc6.sa xdut.xc6.sb xdut.xc7.sa xdut.xc7.sb
+ xdut.xc8.sa xdut.xc8.sb xdut.xc9.sa xdut.xc9.sb xdut.xc10.sa xdut.xc10.sb xdut.xc11.sa xdut.xc11.sb xdut.xc12.sa xdut.xc12.sb xdut.xc13.sa xdut.xc13.sb xdut.xc14.sa xdut.xc14.sb xdut.xc15.sa xdut.xc15.sb
+ xdut.xc16.sa xdut.xc16.sb xdut.xc17.sa xdut.xc17.sb xdut.xc18.sa xdut.xc18.sb xdut.xc19.sa xdut.xc19.sb xdut.xc20.sa xdut.xc20.sb xdut.xc21.sa xdut.xc21.sb xdut.xc22.sa xdut.xc22.sb xdut.xc23.sa xdut.xc23.sb
+ xdut.xc24.sa xdut.xc24.sb xdut.xc25.sa xdut.xc25.sb xdut.xc26.sa xdut.xc26.sb xdut.xc27.sa xdut.xc27.sb xdut.xc28.sa xdut.xc28.sb xdut.xc29.sa xdut.xc29.sb xdut.xc30.sa xdut.xc30.sb xdut.xc31.sa xdut.xc31.sb

* Every code first: each unseen code is aimed at between the nearest conversions below and above
* it, in proportion to their codes, or a step beyond the last one outside them. A code whose
* neighbours close to within 0.5 ps without it is counted missing. Then the 1st, 16th and 32nd
* thresholds are halved to 1 ps brackets; every other threshold keeps the bracket its neighbouring
* codes left (bracket_max_ps).
while go gt 0
  let run = 0
  if conv eq 0
    let run = 1
  end
  while run eq 0
    if phase eq 1
      let c = 0
      let found = 0
      while found eq 0
        if c gt 32
          let found = 1
        else
          if seen[c] eq 0
            let found = 1
          else
            let c = c + 1
          end
        end
      end
      if c gt 32
        let phase = 2
      else
        let ea = -1
        let eb = 1
        let ca = -1
        let cb = 33
        let emin = 1
        let emax = -1
        let cmin = 0
        let cmax = 0
        let i = 0
        while i lt conv
          if cc[i] lt c
            if ce[i] gt ea
              let ea = ce[i]
              let ca = cc[i]
            end
          end
          if cc[i] gt c
            if ce[i] lt eb
              let eb = ce[i]
              let cb = cc[i]
            end
          end
          if ce[i] lt emin
            let emin = ce[i]
            let cmin = cc[i]
          end
          if ce[i] gt emax
            let emax = ce[i]
            let cmax = cc[i]
          end
          let i = i + 1
        end
        let s = 15e-12
        if cmax gt cmin
          let s = (emax - emin) / (cmax - cmin)
        end
        if ca ge 0
          if cb le 32
            if eb - ea lt 0.5e-12
              let seen[c] = -1
            else
              let f = (c - ca) / (cb - ca)
              if f lt 0.2
                let f = 0.2
              end
              if f gt 0.8
                let f = 0.8
              end
              let ecur = ea + f * (eb - ea)
              let run = 1
            end
          else
            let ecur = ea + (c - ca) * s
            if c eq 32
              let ecur = ecur + s
            end
            let run = 1
          end
        else
          let ecur = eb - (cb - c) * s
          if c eq 0
            let ecur = ecur - s
          end
          let run = 1
        end
        if run gt 0
          if abs(ecur) gt 450e-12
            let seen[c] = -1
            let bad = 1
            let run = 0
          end
        end
      end
    end
    if phase eq 2
      * a mismatch sample ends with the codes: its rows read missing codes alone, so the
      * anchors' halving (about 13 of 46-49 conversions) is left to the nominal runs
      if mm gt 0.5
        let run = 2
      end
    end
    if phase eq 2 & run eq 0
      let wmax = 1.001e-12
      let kw = -1
      let k = 0
      while k lt 32
        if k eq 0 | k eq 15 | k eq 31
          if hi[k] - lo[k] gt wmax
            let wmax = hi[k] - lo[k]
            let kw = k
          end
        end
        let k = k + 1
      end
      if kw lt 0
        let run = 2
      else
        if hi[kw] gt 0.9e-9 | lo[kw] lt -0.9e-9
          let bad = 1
          let run = 2
        else
          let ecur = (lo[kw] + hi[kw]) / 2
          let run = 1
        end
      end
    end
  end
  if conv ge nmax
    let bad = 1
    let run = 2
  end
  if run eq 2
    let go = 0
  else

    * One conversion from the operating point, fb's source ecur after ref's, read 2.7 ns after fb:
    * fb and the comparator clocks stay high two DCO periods in the macro (2.67 ns at 750 MHz), and
    * near its threshold a comparator follows the moving taps for over 1 ns before it latches.
    let tr = 100e-12
    if ecur lt 0
      let tr = 100e-12 - ecur
    end
    let tfbv = tr + ecur
    let tstop = tfbv + tread
    alter @vref[pulse] = [ 0 $&vdd_v $&tr 60p 60p 4n 8n ]
    alter @vfb[pulse] = [ 0 $&vdd_v $&tfbv 60p 60p 3n 8n ]
    tran 2p $&tstop 0 20p

    * decided: q at a rail, and sa and sb a quarter of the supply apart on its side. One that
    * leaned to 0 at its clock can hold sb near 0.75 V, sa near 1.6 V and q = 0 to the read.
    let code = 0
    let und = 0
    let k = 0
    while k lt 32
      let qq = v(q$&k)
      let qf = qq[length(qq)-1]
      set kn = "$&k"
      let dd = v(xdut.xc{$kn}.sb) - v(xdut.xc{$kn}.sa)
      let df = dd[length(dd)-1]
      let qv[k] = qf gt vh
      let code = code + qv[k]
      let dec = 0
      if df gt 0.25 * vdd_v
        if qf gt 0.8 * vdd_v
          let dec = 1
        end
      end
      if df lt -0.25 * vdd_v
        if qf lt 0.2 * vdd_v
          let dec = 1
        end
      end
      if dec eq 0
        let und = 1
        if ecur gt lo[k]
          let lo[k] = ecur
        end
        if ecur lt hi[k]
          let hi[k] = ecur
        end
      else
        if qv[k] gt 0.5
          if ecur lt hi[k]
            let hi[k] = ecur
          end
        else
          if ecur gt lo[k]
            let lo[k] = ecur
          end
        end
      end
      let k = k + 1
    end
    * a conversion with an undecided comparator is not counted as producing its code, and lies
    * between the two codes it could become for the aim; the comparator's bracket closes on it
    let ce[conv] = ecur
    let cc[conv] = code
    if und gt 0
      let undecided = undecided + 1
      let cc[conv] = code + 0.5
    else
      let seen[code] = 1
    end

    * clock arrivals at vdd/2 after fb's: the first conversion, the first at code 0 and at code 32
    let j = -1
    if conv eq 0
      let j = 1
    end
    if code eq 0
      if codes[0] lt 0
        let j = 0
      end
    end
    if code eq 32
      if codes[2] lt 0
        let j = 2
      end
    end
    if j ge 0
      let codes[j] = code
      let amin = 1e6
      let amax = -1e6
      let tfbm = -1
      meas tran tfbm when v(fb)=$&vh rise=1
      if tfbm lt 0
        let bad = 1
      end
      let k = 0
      while k lt 32
        let tck = -1
        meas tran tck when v(xdut.ck$&k)=$&vh rise=1
        if tck lt 0
          let bad = 1
        end
        let arr[32*j + k] = (tck - tfbm) * 1e12
        if arr[32*j + k] lt amin
          let amin = arr[32*j + k]
        end
        if arr[32*j + k] gt amax
          let amax = arr[32*j + k]
        end
        let k = k + 1
      end
      if amax - amin gt skew_max
        let skew_max = amax - amin
      end
    end
    let conv = conv + 1
    destroy $curplot
  end
end

* figures: threshold k+1 is the middle of comparator k's bracket (ps). The 1st, 16th and 32nd
* are within 0.5 ps, so step_ps within 0.03 ps and span_ps and zero_ps within 0.5 ps. The others
* are within half their bracket (up to bracket_max_ps / 2, about half a step), so step_min_ps,
* step_max_ps and dnl_max_lsb are coarse.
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
  if seen[k] gt 0
    let nseen = nseen + 1
  end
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
let bracket_max_ps = vecmax(hi - lo) * 1e12
let conversions = conv
print th
print (hi - lo) * 1e12
if mm gt 0.5
  echo "mismatch sample: thresholds 1, 16 and 32 not halved; step_ps, span_ps and zero_ps are read from the brackets the codes left (within bracket_max_ps)"
end
echo "step_ps = $&step_ps"
echo "span_ps = $&span_ps"
echo "missing_codes = $&missing_codes"
echo "zero_ps = $&zero_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "bracket_max_ps = $&bracket_max_ps"
echo "conversions = $&conversions"
echo "undecided = $&undecided"

let k = 0
while k lt 3
  if codes[k] lt 0
    let bad = 1
  end
  let k = k + 1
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
  if abs(a2 - a0) gt shift_max
    let shift_max = abs(a2 - a0)
  end
  let k = k + 1
end
let clock_skew_ps = skew_max
let clock_shift_ps = shift_max
echo "clock_skew_ps = $&clock_skew_ps"
echo "clock_shift_ps = $&clock_shift_ps"
echo "range_fault = $&bad"

* power and code-valid time at 50 MHz: two conversions, e = +200 ps then -200 ps, power over the
* second 20 ns cycle. The quiet current depends on the phase and settles over several ns (232 uA
* at the operating point, 112 uA 2-2.7 ns after ref fell), so the cycle is simulated whole.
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
