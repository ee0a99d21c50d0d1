* dco_ring: 3-stage current-starved ring DCO; binary NMOS current DAC (5 band + 9 fine bits) mirrored 8x onto both starved rails; output level restorer
* The DAC sinks I_dac from the PMOS diode MPD (vp). MPH (8 x MPD) feeds the ring's top rail vsp; MPM (1 x MPD) and the
* NMOS diode MND set vn, and MNT (8 x MND) drains the bottom rail vsn: both rails carry 8 x I_dac, so rise and fall are
* starved alike (output duty ~50 %) and f rises with I_dac (I = 3 f C V). One shared header and foot for the three
* inverters instead of one pair a stage keeps the device count low.
* DAC currents at tt (ibn from dco_bias: ~20 uA per um of L=0.3 NMOS): base ~40 uA, band LSB ~10 uA, fine LSB ~0.05 uA;
* band LSB ~0.5 x fine full scale: adjacent bands overlap ~50 %.
.subckt dco_ring band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ibp ibn out vdda vssa
*--- ring: min L for speed (R9); NMOS 56 um, PMOS 112 um: ~1.2 mA at 750 MHz with ~1 V across the rails
xn1 r1 r3 vsn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 r1 r3 vsp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 r2 r1 vsn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 r2 r1 vsp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 r3 r2 vsn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 r3 r2 vsp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads, ring nodes: device C per node ~340 fF (next gate 168 um x 0.15 um x 8.4 fF/um2 = 212 fF, overlap ~80 fF,
* drain junctions ~50 fF); cw = 0.45 x 340 fF ~ 155 fF (~200 um loop across the three 170 um-wide arrays, met1/met2 bus)
cw_r1 r1 vssa 155f
cw_r2 r2 vssa 155f
cw_r3 r3 vssa 155f
*--- starving header and foot, 2x min L (flicker), 8:1 mirrors of the DAC current
* MPD: PMOS diode taking I_dac (16 um, ~10 uA/um at the 750 MHz band); MPH = 8 x MPD onto the top rail
xmpd vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmph vsp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPM = 1 x MPD into the NMOS diode MND (8 um, ~20 uA/um); MNT = 8 x MND from the bottom rail
xmpm vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt vsn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads, rails: vsp device C ~250 fF (ring PMOS sources 336 um x ~0.35 fF/um, MPH drain ~128 um x ~0.5 fF/um),
* vsn ~170 fF (ring NMOS sources 168 um, MNT drain 64 um): cw = 0.45 x that (~300 um met2 rail each, with straps)
cw_vsp vsp vssa 115f
cw_vsn vsn vssa 80f
* wire loads, mirror gates: vp ~150 um to MPH/MPM (~15 fF), vn ~100 um to MNT (~10 fF)
cw_vp vp vssa 15f
cw_vn vn vssa 10f
*--- DAC into vp: legs L=0.3 (2x min L, flicker), switches L=0.15
* base leg, always on: sets the lowest band (W=1 m=2: ~40 uA, ~220 MHz at tt)
xmb0 vp ibn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* band legs: W=0.5 per LSB (~10 uA), binary by m; switches on the vp side, W=0.42 per LSB (< 10 mV)
xlb0 nb0 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlb1 nb1 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlb2 nb2 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlb3 nb3 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xlb4 nb4 ibn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsb0 vp band0 nb0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb1 vp band1 nb1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb2 vp band2 nb2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb3 vp band3 nb3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb4 vp band4 nb4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fine DAC: all nine bits on one scaled bias vbf, so every bit is a count of identical legs (monotonic by
* construction; a first cut with bits 6-8 on ibn stepped -1 to -7 LSB at each 64-code carry).
* MPF (4 x MP1 of dco_bias on ibp, W=13.3 L=1, ~80 uA) into the 1450-unit diode MNF: one vbf leg ~0.055 uA (weak inversion), Kfine ~200 kHz
* at 750 MHz (a 0.046 uA LSB gave 150 kHz at tt and 149 kHz at ss). Units are minimum width (0.42 um): half the gate
* and overlap C of W=1 units; 80 uA gives vbf ~2.2 mS on ~1 pF, so the legs' Cgs kick on a code change is ~30 % of
* the step and gone in ~0.5 ns (20 uA into W=1 units: 50 % and > 2 ns)
xmpf vbf ibp vdda vdda sky130_fd_pr__pfet_01v8 w=13.3 l=1 m=4 ad=3.86 as=3.86 pd=27.18 ps=27.18
xmnf vbf vbf vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=1450 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fine legs on vbf: W=0.42 L=0.3 per LSB, binary by m (511 legs); drains on vp, switches at the source side
* (a switched leg's source moves ~0.25 V, its drain would move ~1 V: less kick into vbf)
xlf0 vp vbf nf0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf1 vp vbf nf1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf2 vp vbf nf2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf3 vp vbf nf3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf4 vp vbf nf4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf5 vp vbf nf5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf6 vp vbf nf6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf7 vp vbf nf7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=128 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf8 vp vbf nf8 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=256 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fine switches to vssa: a weak-inversion leg loses ~3 % of its current per mV on its source, so every switch drops
* the same ~0.3 mV: W=0.42 units, m = half the bit weight (one unit each gave -8 LSB at the 64-code carries)
xsf0 nf0 fine0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf1 nf1 fine1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf2 nf2 fine2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf3 nf3 fine3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf4 nf4 fine4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf5 nf5 fine5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf6 nf6 fine6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf7 nf7 fine7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf8 nf8 fine8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 ad=0.12 as=0.12 pd=1.42 ps=1.42
*--- output buffer: r3 swings vsn..vsp around mid-supply; MRP/MRN (PMOS 1.5x NMOS, trip ~0.85 V) restores it; the
* ratio also takes out the two following stages' skew: out duty 50-52 % at 680-750 MHz over the corners
xrp b1 r3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn b1 r3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter, fan-out ~2.5
xbn1 b2 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 b2 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* output inverter: drives ~10 fF wire + TSPC stage + clock-gate CLK pin (~20 fF) with < 70 ps edges
xbn2 out b2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 out b2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wire loads on the buffer's inner nets (~20 um met1 each)
cw_b1 b1 vssa 2f
cw_b2 b2 vssa 2f
.ends dco_ring
