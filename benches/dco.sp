* dco bench: every band at fine 0 and fine 511 on transistors; prints fmin, fmax, overlap, Kfine, power
* The tool supplies models, corner (.param vdd, .temp) and the leaf cells dco_bias and dco_ring.
.include $ROOT/cells/dco.spice

* supplies from {vdd} through 0.5 ohm
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vssa vssa 0 0
* code bits: static levels (0 / vdd) through 1 kohm (kit-buffer output resistance order), altered per run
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
* load on out: ~10 fF wire, a kit inv_1 standing for the clock gate's CLK pin and a kit inv_2 for the TSPC 2/3 stage
cw_out out 0 10f
xcg out 0 0 vdda vdda gclk sky130_fd_sc_hd__inv_1
xtspc out 0 0 vdda vdda tsn sky130_fd_sc_hd__inv_2
cgl gclk 0 5f
ctl tsn 0 5f
* kick the ring out of its metastable DC point
.ic v(xdco.xring.r1)=0 v(xdco.xring.r2)={vdd}
.options method=trap

.control
* the corner's supply, from the operating point with all codes at 0
op
let vdv = v(vdda_s)
set vd = "$&vdv"
let idd0 = -i(vdda)
destroy all
set fest = 1.5e8
set nfail = 0
set ovmin = 1000
set bsmax = 0
set f1prev = 0
set f0prev = 0
set pmw = 0
set dbest = 1e12
set b = 0
echo "table: band f_fine0_MHz f_fine511_MHz"
repeat 32
  let bb = $b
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
  set fc = 0
  repeat 2
    if $fc = 0
      let vf = 0
    else
      let vf = $vd
    end
    alter vf0 dc = $&vf
    alter vf1 dc = $&vf
    alter vf2 dc = $&vf
    alter vf3 dc = $&vf
    alter vf4 dc = $&vf
    alter vf5 dc = $&vf
    alter vf6 dc = $&vf
    alter vf7 dc = $&vf
    alter vf8 dc = $&vf
    * bias lines settle from the operating point in ~5 ns: six periods measured after 5 ns;
    * the run is long enough for a frequency 25 % under the estimate (next band at fine 0)
    * TMAX fixed in each run: >= 50 points a cycle (estimate 1.4 x the last measured frequency)
    let fe = $fest * 1.4
    let tmx = 1/(50*fe)
    let tst = 5.5e-9 + 8/(0.75*$fest)
    tran $&tmx $&tst 0 $&tmx
    let ta = -1
    let tb = -1
    let iav = 0
    meas tran ta when v(out)=0.9 rise=1 from=5n
    meas tran tb when v(out)=0.9 rise=7 from=5n
    if ta > 0 & tb > ta
      let fr = 6/(tb-ta)
      meas tran iav avg i(vdda) from=ta to=tb
      let pw = -iav*$vd*1e3
      let tfl = -1
      meas tran tfl when v(out)=0.9 fall=1 from=ta
      let dty = (tfl-ta)/((tb-ta)/6)*100
    else
      let fr = 0
      let pw = 0
      let nf = $nfail + 1
      set nfail = "$&nf"
      echo "dco: no oscillation measured at band $b fine $fc"
    end
    if fr > 0
      set fest = "$&fr"
    end
    if $fc = 0
      set f0 = "$&fr"
      set fc = 511
    else
      set f1 = "$&fr"
      * power at the fine-511 point nearest 750 MHz
      let dd = abs(fr - 750e6)
      if dd < $dbest
        set dbest = "$&dd"
        set pmw = "$&pw"
        set duty = "$&dty"
        let kf = (fr - $f0)/511/1e3
        set kfine = "$&kf"
        set bnear = $b
      end
    end
    destroy all
  end
  let fa = $f0/1e6
  let fz = $f1/1e6
  echo "band $b $&fa $&fz"
  if bb > 0
    let sp1 = $f1prev - $f0prev
    let sp2 = $f1 - $f0
    let nar = sp1
    if sp2 < sp1
      let nar = sp2
    end
    let ov = ($f1prev - $f0)/nar*100
    let bst = ($f0 - $f0prev)/1e6
    if bst > $bsmax
      set bsmax = "$&bst"
    end
    if $f1 >= 390e6
      if $f0prev <= 770e6
        if ov < $ovmin
          set ovmin = "$&ov"
        end
      end
    end
  else
    set fminv = "$&fa"
  end
  set f0prev = $f0
  set f1prev = $f1
  let nb = bb + 1
  set b = "$&nb"
end
let fmx = $f1/1e6
echo "fmin_mhz = $fminv"
echo "fmax_mhz = $&fmx"
echo "overlap_pct = $ovmin"
echo "band_step_max_mhz = $bsmax"
echo "kfine_khz_750 = $kfine"
echo "band_750 = $bnear"
echo "power_mw = $pmw"
echo "duty_pct_750 = $duty"
echo "osc_failures = $nfail"
.endc
.end
