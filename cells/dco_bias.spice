* dco_bias: beta-multiplier current reference for the DCO, with start-up and decoupled bias lines
.subckt dco_bias ibp ibn vdda vssa

* core, K = 4: ~20 uA a branch at tt (19-22 uA over the corners)
* l=1 for supply rejection (ibn moves 2 mV per 90 mV of vdda, 7 mV at l=0.3)
xmn1 nc nc vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xmn2 ibp nc ns vssa sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=4 ad=0.96 as=0.96 pd=7.18 ps=7.18
* high-po 0.35 x 4 um, ~20 kohm with heads (I ~ 1/R^2)
xr1 ns vssa vssa sky130_fd_pr__res_high_po_0p35 l=4 mult=1
* long for supply rejection and flicker
xmp1 ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=13.3 l=1 m=1 ad=3.86 as=3.86 pd=27.18 ps=27.18
xmp2 nc ibp vdda vdda sky130_fd_pr__pfet_01v8 w=13.3 l=1 m=1 ad=3.86 as=3.86 pd=27.18 ps=27.18

* ibn output: 4x the core current into its own diode, ~2.2 kohm outside the core's feedback loop,
* so a kick from the dac legs settles in ~1.5 ns (on the core node it took > 20 ns)
* mn3 at l=0.3 to match the band legs, ~20 uA for each um of l=0.3 nmos on ibn
xmp3 ibn ibp vdda vdda sky130_fd_pr__pfet_01v8 w=13.3 l=1 m=4 ad=3.86 as=3.86 pd=27.18 ps=27.18
xmn3 ibn ibn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* ms1 (l=8, < 1 uA) raises su while the core is dead and ms3 injects into nc, and once biased ms2 (a copy
* of mn1) holds su low
xms1 su vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 su nc vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xms3 ibp su nc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling
* 14 x 14 um mim (~0.4 pF) on ibn for ~1.5 ns with 2.2 kohm, 20 x 20 um (~0.8 pF) on ibp
xc1 ibn vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1
xc2 vdda ibp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
* ~150 um of met2 along the leg arrays each
cw_ibn ibn vssa 15f
cw_ibp ibp vdda 15f
.ends dco_bias
