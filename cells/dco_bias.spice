* dco_bias: beta-multiplier current reference for the DCO, with start-up, a filtered pmos bias line and a quiet ibn diode
.subckt dco_bias ibp ibn vdda vssa

* core, K = 4: ~290 uA a branch (278-299 uA over the corners)
* 15x the current and 16x the widths of the first cut at l=2, so about the same inversion level and supply
* rejection with 1/15 of the relative thermal noise and 1/64 of the flicker; mn2 is one device 4x mn1's width
xmn1 nc nc vssa vssa sky130_fd_pr__nfet_01v8 w=105.6 l=2 m=1 ad=30.624 as=30.624 pd=211.78 ps=211.78
xmn2 pc nc ns vssa sky130_fd_pr__nfet_01v8 w=422.4 l=2 m=1 ad=122.496 as=122.496 pd=845.38 ps=845.38
* high-po 2.85 x 1.45 um, ~0.3 kohm with heads
xr1 ns vssa vssa sky130_fd_pr__res_high_po_2p85 l=1.45 mult=1
* long for supply rejection
xmp1 pc pc vdda vdda sky130_fd_pr__pfet_01v8 w=212.8 l=1 m=1 ad=61.712 as=61.712 pd=426.18 ps=426.18
xmp2 nc pc vdda vdda sky130_fd_pr__pfet_01v8 w=212.8 l=1 m=1 ad=61.712 as=61.712 pd=426.18 ps=426.18

* ibp filter
* ~3 kohm into ~120 pF of pmos gate (144 x 10 x 10 um, inverted at vsg ~1.1 V): 0.36 us, so the core's
* noise is 8 dB down at 1 MHz. A longer time constant would let the bias miss the 256 reference cycles the
* logic waits: after a 100 ns supply ramp the ring's bias is within 1 % in 2.5-2.9 us at the three corners
* and 4.3 us at ss and -40 C, within 0.1 % in 3.2-3.9 and 5.2 us. The capacitor is large, rather than the
* resistor, because the resistor's own noise falls with C^2 R
xrf pc ibp vssa sky130_fd_pr__res_high_po_0p35 l=2 mult=1
xcf vdda ibp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 m=144 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ibn output
* 4x the core current (~1.1 mA) into its own diode, outside the core's loop, so a kick from the band legs
* settles in a few ns; mn3 at l=1.2 like the legs, ~4.4 uA for each um of width, large for its flicker
xmp3 ibn ibp vdda vdda sky130_fd_pr__pfet_01v8 w=212.8 l=1 m=4 ad=61.712 as=61.712 pd=426.18 ps=426.18
xmn3 ibn ibn vssa vssa sky130_fd_pr__nfet_01v8 w=256 l=1.2 m=1 ad=74.24 as=74.24 pd=512.58 ps=512.58

* start-up
* ms1 (l=8, < 1 uA) raises su while the core is dead and ms3 injects into nc, pulling pc and the filter
* down; ms2 (the first cut's mn1) holds su low once nc is up. ms3 stays minimal: at 2 um it held pc at nc
* in a second operating point at ss and -40 C, with the core at 7 uA
xms1 su vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 su nc vssa vssa sky130_fd_pr__nfet_01v8 w=3.3 l=1 m=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xms3 pc su nc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decoupling
* 14 x 14 um mim (~0.4 pF) on ibn, 20 x 20 um (~0.8 pF) on the core node
xc1 ibn vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1
xc2 vdda pc sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
* ~150 um of met2 along the leg arrays each
cw_ibn ibn vssa 15f
cw_ibp ibp vdda 15f
.ends dco_bias
