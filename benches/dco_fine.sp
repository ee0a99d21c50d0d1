* dco_fine bench: DCO steps at the carries into the top three fine bits, at the band of 750 MHz
.include $ROOT/cells/dco.spice

* supplies from {vdd} through 0.5 ohm
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vssa vssa 0 0

* code bits through 1 kohm (kit-buffer output resistance order), altered per run
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
vb4 b4s 0 0
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
vf0 f0s 0 0
vf1 f1s 0 0
vf2 f2s 0 0
vf3 f3s 0 0
vf4 f4s 0 0
vf5 f5s 0 0
vf6 f6s 0 0
vf7 f7s 0 0
vf8 f8s 0 0
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rf3 f3s f3 1k
rf4 f4s f4 1k
rf5 f5s f5 1k
rf6 f6s f6 1k
rf7 f7s f7 1k
rf8 f8s f8 1k
xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 out vdda vssa dco

* load on out: ~10 fF wire, a kit inv_1 for the clock gate's CLK pin and a kit inv_2 for the TSPC 2/3 stage
cw_out out 0 10f
xcg out 0 0 vdda vdda gclk sky130_fd_sc_hd__inv_1
xtspc out 0 0 vdda vdda tsn sky130_fd_sc_hd__inv_2
cgl gclk 0 5f
ctl tsn 0 5f

* known answer for the period measurement: a sine of set frequency, timed alongside out in every run
vkat kat 0 sin(0.9 0.9 750meg)
rkat kat 0 1meg

.ic v(xdco.xring.r1)=0 v(xdco.xring.r2)={vdd}
.options method=trap

.control
op
let vdv = v(vdda_s)
set vd = "$&vdv"
destroy all
set nfail = 0

* band search at fine 256: bisection on f < 750 MHz, then the neighbour nearest 750 MHz
alter vf8 dc = $vd
setplot const
let fprobe = vector(32)*0
let fcode = vector(16)*0
let fkat = vector(16)*0
compose kats values 700e6 740e6 740.2e6 742e6 742.03e6 744e6 744.2e6 746e6 745.95e6 748e6 748.2e6 750e6 750.01e6 752e6 752.2e6 760e6
set lo = 0
set hi = 31
repeat 6
  let ll = $lo
  let hh = $hi
  if ll <= hh
    let bb = floor((ll + hh)/2)
    set b = "$&bb"
    let v0 = (floor(bb) - 2*floor(bb/2))*$vd
    let v1 = (floor(bb/2) - 2*floor(bb/4))*$vd
    let v2 = (floor(bb/4) - 2*floor(bb/8))*$vd
    let v3 = (floor(bb/8) - 2*floor(bb/16))*$vd
    let v4 = (floor(bb/16) - 2*floor(bb/32))*$vd
    alter vb0 dc = $&v0
    alter vb1 dc = $&v1
    alter vb2 dc = $&v2
    alter vb3 dc = $&v3
    alter vb4 dc = $&v4
    * 30 ns holds eight cycles after the first rise past 5 ns down to ~360 MHz, and a slower band is below 750 MHz anyway
    tran 20p 30n 0 20p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=0.9 rise=1 from=5n
    meas tran tb when v(out)=0.9 rise=9 from=5n
    if ta > 0 & tb > ta
      let fr = 8/(tb - ta)
    else
      if ta > 0
        let fr = 1
      else
        let fr = 0
        let nf = $nfail + 1
        set nfail = "$&nf"
        echo "dco_fine: no oscillation at band $b fine 256"
      end
    end
    let fprobe[$b] = fr
    if fr < 750e6
      let nl = bb + 1
      set lo = "$&nl"
    else
      let nh = bb - 1
      set hi = "$&nh"
    end
    destroy all
  end
end
echo "dco_fine: bisection ends with bands $hi and $lo either side of 750 MHz"
* of the two bands either side of the crossing (both probed), the one nearer 750 MHz at fine 256
let hh = $hi
let ll = $lo
if hh < 0 | ll > 31
  echo "dco_fine: 750 MHz lies outside the band range at fine 256"
  let nf = $nfail + 1
  set nfail = "$&nf"
  set band = 0
  set fband = 0
else
  let fhi = fprobe[hh]
  let flo = fprobe[ll]
  if abs(fhi - 750e6) < abs(flo - 750e6)
    set band = $hi
    set fband = "$&fhi"
  else
    set band = $lo
    set fband = "$&flo"
  end
end
echo "dco_fine: band $band, $fband Hz at fine 256"

* band bits of the band of 750 MHz
let bb = $band
let v0 = (floor(bb) - 2*floor(bb/2))*$vd
let v1 = (floor(bb/2) - 2*floor(bb/4))*$vd
let v2 = (floor(bb/4) - 2*floor(bb/8))*$vd
let v3 = (floor(bb/8) - 2*floor(bb/16))*$vd
let v4 = (floor(bb/16) - 2*floor(bb/32))*$vd
alter vb0 dc = $&v0
alter vb1 dc = $&v1
alter vb2 dc = $&v2
alter vb3 dc = $&v3
alter vb4 dc = $&v4

* one run a code, each from the operating point with the same timing, so that the start-up transient
* is common to both codes of a carry and drops out of the step; the period is the mean of eight
* 32-cycle spans from 12 ns, and the time step is fixed for the whole band
let fref = $fband
let tmx = 1/(60*1.15*fref)
set tmax = "$&tmx"
set fprev = "$&fref"
* the known-answer sine steps +200 kHz at each carry but +30 kHz at the second, -50 kHz at the fourth and
* +10 kHz at the sixth, so only the least of the seven reads -50 kHz
set codes = ( 0 63 64 127 128 191 192 255 256 319 320 383 384 447 448 511 )
set idx = 0
foreach code $codes
  let cc = $code
  foreach s vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8
    let bitv = (floor(cc) - 2*floor(cc/2))*$vd
    alter $s dc = $&bitv
    let cc = floor(cc/2)
  end
  let fk = kats[$idx]
  alter vkat sin = [ 0.9 0.9 $&fk ]
  * 40 cycles after 12 ns of the slower of the sine and the DCO, each taken at 0.95 of its frequency
  * (the DCO at 0.75 of the search's for fine 0); the sine's own margin matters where the DCO runs
  * above it
  if $idx = 0
    let fslow = 0.75*$fprev
  else
    let fslow = 0.95*$fprev
  end
  if 0.95*fk < fslow
    let fslow = 0.95*fk
  end
  let tst = 12e-9 + 40/fslow
  tran $tmax $&tst 0 $tmax
  foreach kind 0 1
    if $kind = 0
      set nd = out
    else
      set nd = kat
    end
    let psum = 0
    let nok = 0
    set k = 0
    repeat 8
      let ka = $k + 1
      let kb = $k + 33
      let ta = -1
      let tb = -1
      meas tran ta when v($nd)=0.9 rise=$&ka from=12n
      meas tran tb when v($nd)=0.9 rise=$&kb from=12n
      if ta > 0 & tb > ta
        let psum = psum + (tb - ta)/32
        let nok = nok + 1
      end
      let kn = $k + 1
      set k = "$&kn"
    end
    if nok = 8
      let fr = 8/psum
    else
      let fr = 0
      let nf = $nfail + 1
      set nfail = "$&nf"
      echo "dco_fine: $nd not timed at fine $code"
    end
    if $kind = 0
      let fcode[$idx] = fr
      if fr > 0
        set fprev = "$&fr"
      end
    else
      let fkat[$idx] = fr
    end
  end
  let fm = fcode[$idx]/1e6
  echo "dco_fine: fine $code $&fm MHz"
  destroy all
  let ii = $idx + 1
  set idx = "$&ii"
end

* steps at the seven carries, the least, and the known answer's
let smin = 1e12
let kmin = 1e12
set j = 1
repeat 7
  let ia = 2*$j - 1
  let ib = 2*$j
  let st = (fcode[ib] - fcode[ia])/1e3
  let sk = (fkat[ib] - fkat[ia])/1e3
  let carry = 64*$j
  set cs = "$&carry"
  echo "step_{$cs}_khz = $&st"
  if st < smin
    let smin = st
  end
  if sk < kmin
    let kmin = sk
  end
  let jn = $j + 1
  set j = "$&jn"
end
if fcode[0] > 750e6 | fcode[15] < 750e6
  echo "dco_fine: 750 MHz lies outside the fine span of band $band"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
let kf = (fcode[15] - fcode[0])/511/1e3
let f750 = fcode[8]/1e6
echo "kfine_khz = $&kf"
echo "band_750 = $band"
echo "f_fine256_mhz = $&f750"
echo "kat_min_step_khz = $&kmin"
if abs(kmin + 50) > 2
  echo "dco_fine: the known-answer sine read $&kmin kHz for its least step, not -50 kHz"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
echo "osc_failures = $nfail"
if $nfail = 0
  echo "min_step_khz = $&smin"
else
  echo "dco_fine: min_step_khz withheld after $nfail failures"
end
.endc
.end
