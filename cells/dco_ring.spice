* dco_ring: three-stage current-starved ring with band and fine current DACs
.subckt dco_ring band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ibp ibn out vdda vssa

* ring
* min length for speed, ~1.2 mA at 750 MHz with ~1 V across the rails
xn1 r1 r3 vsn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 r1 r3 vsp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 r2 r1 vsn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 r2 r1 vsp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 r3 r2 vsn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 r3 r2 vsp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ~200 um of met1/met2 bus, taken as 0.45 of the ~340 fF device c a node (next gate 212 fF, overlap ~80 fF, junctions ~50 fF)
cw_r1 r1 vssa 155f
cw_r2 r2 vssa 155f
cw_r3 r3 vssa 155f

* header and foot
* the coarse dac current onto both rails: 2:1 from the pmos diode, and through an nmos diode carrying twice
* it, so the diodes carry 4x and 8x the first cut's current and their relative noise is lower. The header
* is at 2x min length and the foot pair at l=1 for flicker; a foot at l=1.2 and 4x the width slowed the
* rails' common mode (the frequency drifted for 15 ns from the operating point). The foot has 59 units for
* the diode's 64, because the header loses ~7 % of its 2:1 at its low drain voltage: with a foot matched to
* its diode the rails sat 0.1 V lower and the duty was 55 % at tt and 59 % at ff
xmpd vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmph vsp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=64 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmnt vsn vn vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=59 ad=0.957 as=0.957 pd=7.18 ps=7.18
* 2:1 copies of the fine dac current onto both rails
xmpdf vpf vpf vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmphf vsp vpf vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice into mnd, which the foot returns
xmpmf vn vpf vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ~300 um of met2 rail each, taken as 0.45 of the device c (vsp ~270 fF with the ring pmos sources and the mph and
* mphf drains, vsn ~170 fF)
cw_vsp vsp vssa 120f
cw_vsn vsn vssa 80f
* mirror gate lines, ~100-150 um each
cw_vp vp vssa 15f
cw_vn vn vssa 10f
cw_vpf vpf vssa 10f

* coarse dac
* legs at l=1.2 for flicker, each one device scaled in width (the kit draws mismatch per instance); at
* l=2.4 a leg's drain took ~100 fC from vp when its band bit rose, and the first cycle after a band step
* ran 30 % fast
* base leg, always on, ~150 uA for the lowest band (~220 MHz at tt)
xmb0 vp ibn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1.2 m=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* band legs ~48 uA an lsb (~0.5 of the fine span, so adjacent bands overlap ~50 %); 1.33x the base leg's
* width per unit gives the first cut's band step, whose narrow l=0.3 legs ran above their width ratio
xlb0 nb0 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=10.6 l=1.2 m=1 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlb1 nb1 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=21.2 l=1.2 m=1 ad=6.148 as=6.148 pd=42.98 ps=42.98
xlb2 nb2 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=42.4 l=1.2 m=1 ad=12.296 as=12.296 pd=85.38 ps=85.38
xlb3 nb3 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=84.8 l=1.2 m=1 ad=24.592 as=24.592 pd=170.18 ps=170.18
xlb4 nb4 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=169.6 l=1.2 m=1 ad=49.184 as=49.184 pd=339.78 ps=339.78
* switches 4x the first cut's for 4x its leg current: < 80 mV at band 31
xsb0 vp band0 nb0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1 vp band1 nb1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2 vp band2 nb2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb3 vp band3 nb3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb4 vp band4 nb4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fine dac bias
* every fine leg is one device at l=9 and w >= 7 um, all in one model bin of the kit, so that leg
* currents scale with width and the kit draws mismatch on each leg's whole area
* ~20 uA from ibp into a diode of 91 units: 0.22 uA a unit
xmpf vbf ibp vdda vdda sky130_fd_pr__pfet_01v8 w=13.3 l=1 m=1 ad=3.857 as=3.857 pd=27.18 ps=27.18
xmnf vbf vbf vssa vssa sky130_fd_pr__nfet_01v8 w=43 l=9 m=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
cw_vbf vbf vssa 15f
* bits 0-3 run at 1/16 of the density on vbs, from a 16-unit leg copied 1:1 into a diode of 16 sub-units
xlfr vr vbf vssa vssa sky130_fd_pr__nfet_01v8 w=7.56 l=9 m=1 ad=2.192 as=2.192 pd=15.7 ps=15.7
xmpr1 vr vr vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=8 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpr2 vbs vr vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=8 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns vbs vbs vssa vssa sky130_fd_pr__nfet_01v8 w=120.96 l=9 m=1 ad=35.078 as=35.078 pd=242.5 ps=242.5
cw_vbs vbs vssa 10f

* fine dac legs
* main unit 7.56/9 per 16 units, moderate inversion (~1.4 % sigma a unit)
* standing 32 units keep mpdf conducting at fine 0
xlfs vpf vbf vssa vssa sky130_fd_pr__nfet_01v8 w=15.12 l=9 m=1 ad=4.385 as=4.385 pd=30.82 ps=30.82
xlf0 d0 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=7.56 l=9 m=1 ad=2.192 as=2.192 pd=15.7 ps=15.7
xlf1 d1 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=15.12 l=9 m=1 ad=4.385 as=4.385 pd=30.82 ps=30.82
xlf2 d2 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlf3 d3 vbs vssa vssa sky130_fd_pr__nfet_01v8 w=60.48 l=9 m=1 ad=17.539 as=17.539 pd=121.54 ps=121.54
xlf4 d4 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=7.56 l=9 m=1 ad=2.192 as=2.192 pd=15.7 ps=15.7
xlf5 d5 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=15.12 l=9 m=1 ad=4.385 as=4.385 pd=30.82 ps=30.82
* top three bits as seven 64-unit segments
xlu1 du1 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlu2 du2 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlu3 du3 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlu4 du4 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlu5 du5 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlu6 du6 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06
xlu7 du7 vbf vssa vssa sky130_fd_pr__nfet_01v8 w=30.24 l=9 m=1 ad=8.77 as=8.77 pd=61.06 ps=61.06

* fine bit inverters
xin0 fn0 fine0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 fn0 fine0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 fn1 fine1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 fn1 fine1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 fn2 fine2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 fn2 fine2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 fn3 fine3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 fn3 fine3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 fn4 fine4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 fn4 fine4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin5 fn5 fine5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip5 fn5 fine5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin6 fn6 fine6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip6 fn6 fine6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin7 fn7 fine7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip7 fn7 fine7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin8 fn8 fine8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip8 fn8 fine8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* binary steering: to vpf on the bit, to vdda on its inverse
* each leg current flows all the time, so a code change does not kick vbf, and switch drops only move
* the drains of saturated long legs
xso0 vpf fine0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd0 vdda fn0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xso1 vpf fine1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd1 vdda fn1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xso2 vpf fine2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2 vdda fn2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xso3 vpf fine3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd3 vdda fn3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xso4 vpf fine4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd4 vdda fn4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xso5 vpf fine5 d5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd5 vdda fn5 d5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* segment steering: segment k goes to vpf when fine[8:6] >= k through series-parallel switches on the bits,
* and to vdda through the dual network on the inverted bits
* k = 1: b6 | b7 | b8
xo1a vpf fine6 du1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1b vpf fine7 du1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1c vpf fine8 du1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1a vdda fn8 m1a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1b m1a fn7 m1b vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1c m1b fn6 du1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* k = 2: b7 | b8
xo2a vpf fine7 du2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2b vpf fine8 du2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2a vdda fn8 m2a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2b m2a fn7 du2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* k = 3: b8 | b7 b6
xo3a vpf fine8 du3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo3b vpf fine7 m3o vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo3c m3o fine6 du3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3a vdda fn8 m3d vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3b m3d fn7 du3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3c m3d fn6 du3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* k = 4: b8
xo4a vpf fine8 du4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4a vdda fn8 du4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* k = 5: b8 (b7 | b6)
xo5a vpf fine8 m5o vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo5b m5o fine7 du5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo5c m5o fine6 du5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5a vdda fn8 du5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5b vdda fn7 m5d vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5c m5d fn6 du5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* k = 6: b8 b7
xo6a vpf fine8 m6o vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo6b m6o fine7 du6 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6a vdda fn8 du6 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6b vdda fn7 du6 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* k = 7: b8 b7 b6
xo7a vpf fine8 m7a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo7b m7a fine7 m7b vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo7c m7b fine6 du7 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7a vdda fn8 du7 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7b vdda fn7 du7 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7c vdda fn6 du7 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffer
* restorer: pmos 1.5x nmos (trip ~0.85 V) squares r3, which swings between the rails, and takes out the next
* two stages' skew (duty 50-52 % at 680-750 MHz over the corners)
xrp b1 r3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn b1 r3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fan-out ~2.5
xbn1 b2 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 b2 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* drives ~10 fF of wire, the tspc stage and the clock gate's clk pin (~20 fF) with < 70 ps edges
xbn2 out b2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 out b2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ~20 um of met1 each
cw_b1 b1 vssa 2f
cw_b2 b2 vssa 2f
.ends dco_ring
