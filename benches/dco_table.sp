* dco table bench: f(band, fine) at fine 0, 128, 256, 384, 511 for every band, and the code-to-frequency settling time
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
op
let vdv = v(vdda_s)
set vd = "$&vdv"
destroy all
set fest = 1.5e8
set nfail = 0
set b = 0
echo "table: band f(0) f(128) f(256) f(384) f(511) in MHz"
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
  set line = ""
  foreach fc 0 128 256 384 511
    let cc = $fc
    foreach s vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8
      let bitv = (floor(cc) - 2*floor(cc/2))*$vd
      alter $s dc = $&bitv
      let cc = floor(cc/2)
    end
    * bias lines settle from the operating point in ~5 ns: six periods measured after 5 ns;
    * the run is long enough for a frequency 25 % under the estimate (next band at fine 0)
    * TMAX fixed in each run: >= 50 points a cycle of 1.4 x the last measured frequency
    let fe = $fest * 1.4
    let tmx = 1/(50*fe)
    let tst = 5.5e-9 + 8/(0.75*$fest)
    tran $&tmx $&tst 0 $&tmx
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=0.9 rise=1 from=5n
    meas tran tb when v(out)=0.9 rise=7 from=5n
    if ta > 0 & tb > ta
      let fr = 6/(tb-ta)
    else
      let fr = 0
      let nf = $nfail + 1
      set nfail = "$&nf"
      echo "dco: no oscillation measured at band $b fine $fc"
    end
    if fr > 0
      set fest = "$&fr"
    end
    let fm = fr/1e6
    set line = "$line $&fm"
    destroy all
  end
  echo "tab $b $line"
  let nb = bb + 1
  set b = "$&nb"
end
* code-to-frequency settling, edges 50 ps at t = 12 ns; case 1: band 7 -> 8 at fine 256 (four band switches at once);
* case 2: fine 191 -> 448 at band 8 (bits 0-5 off, 6 and 8 on: +257 codes)
set tsetmax = 0
set t90max = 0
foreach case 1 2
  if $case = 1
    alter vb0 dc = $vd
    alter vb1 dc = $vd
    alter vb2 dc = $vd
    alter vb3 dc = 0
    alter vb4 dc = 0
    alter vb0 pulse = [ $vd 0 12n 50p 50p 1 2 ]
    alter vb1 pulse = [ $vd 0 12n 50p 50p 1 2 ]
    alter vb2 pulse = [ $vd 0 12n 50p 50p 1 2 ]
    alter vb3 pulse = [ 0 $vd 12n 50p 50p 1 2 ]
    let cc = 256
    foreach s vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8
      let bitv = (floor(cc) - 2*floor(cc/2))*$vd
      alter $s dc = $&bitv
      let cc = floor(cc/2)
    end
  else
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vb3 dc = $vd
    alter vb0 pulse = [ 0 0 12n 50p 50p 1 2 ]
    alter vb1 pulse = [ 0 0 12n 50p 50p 1 2 ]
    alter vb2 pulse = [ 0 0 12n 50p 50p 1 2 ]
    alter vb3 pulse = [ $vd $vd 12n 50p 50p 1 2 ]
    foreach s vf0 vf1 vf2 vf3 vf4 vf5
      alter $s dc = $vd
      alter $s pulse = [ $vd 0 12n 50p 50p 1 2 ]
    end
    alter vf6 dc = 0
    alter vf6 pulse = [ 0 $vd 12n 50p 50p 1 2 ]
    alter vf7 dc = $vd
    alter vf8 dc = 0
    alter vf8 pulse = [ 0 $vd 12n 50p 50p 1 2 ]
  end
  tran 10p 32n 0 10p
  let t0 = -1
  let tq2 = -1
  let tp2 = -1
  * periods before the step (after the 5 ns start-up), after it (from 23 ns), and each cycle in between
  meas tran tp1 when v(out)=0.9 rise=1 from=5.5n
  meas tran tp2 when v(out)=0.9 rise=4 from=5.5n
  meas tran t0 when v(out)=0.9 rise=1 from=12n
  meas tran tq1 when v(out)=0.9 rise=1 from=23n
  meas tran tq2 when v(out)=0.9 rise=5 from=23n
  let tbef = (tp2-tp1)/3
  let taft = (tq2-tq1)/4
  let fbef = 1/tbef/1e6
  let faft = 1/taft/1e6
  echo "settle case $case: f before $&fbef MHz, after $&faft MHz"
  if t0 < 0 | tq2 < 0 | tp2 > 12e-9
    echo "dco: settling run $case did not oscillate through"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  * settled: end of the first cycle after the code edge from which every cycle is within 2 % of the step
  * of the final period (the cycle that holds the edge is not counted; t0 is the first rise after the edge)
  let tset = -1
  let t90 = -1
  let tprev = t0
  set kk = 1
  repeat 9
    meas tran tk when v(out)=0.9 rise=$kk from=t0
    let per = tk - tprev
    let err = abs(per - taft)/abs(tbef - taft)
    if err <= 0.1 & t90 < 0
      let t90 = tk - 12e-9
    end
    if err > 0.02
      let tset = -1
    else
      if tset < 0
        let tset = tk - 12e-9
      end
    end
    let fk = 1/per/1e6
    echo "settle case $case: cycle ending $&tk s: $&fk MHz"
    let tprev = tk
    let kn = $kk + 1
    set kk = "$&kn"
  end
  let tsetns = tset*1e9
  let t90ns = t90*1e9
  echo "settle case $case: $&tsetns ns (2 %), $&t90ns ns (10 %)"
  if t90ns > $t90max
    set t90max = "$&t90ns"
  end
  if tsetns > $tsetmax
    set tsetmax = "$&tsetns"
  end
  if tset < 0
    echo "dco: settling case $case did not settle"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  destroy all
end
echo "settle_ns = $tsetmax"
echo "settle10_ns = $t90max"
echo "osc_failures = $nfail"
.endc
.end
