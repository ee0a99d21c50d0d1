* bdco_div: behavioural DCO and divider (phase accumulator), for the loop benches.
* f(band, fine) = f0(band) + kf(band) * fine, a per-band table (stand-in: 300 MHz + 20 MHz band
* + 0.2 MHz fine; a corner's measured table is fitted into the params). N = 8 + 4 p2 + 2 p1 + p0.
* Codes are read from the bit voltages with a smooth threshold at vdd/2.
*
* State:
*   psi  divided phase (1 V = 1 fb cycle), d(psi)/dt = f/nh; fb's rise (before the divider
*        delay) when psi crosses an integer. u = psi - round(psi), c = nh*u = DCO cycles from
*        the wrap.
*   nh   the modulus in use: n0 until tstart, then tracks N in the window c = 1..2 after each
*        wrap (20 ps), so the N registered on eoc counts from that wrap. While nh moves, psi
*        gets -u*nh'/nh, which keeps c continuous: every count is exactly nh cycles of the DCO.
* eoc: high from 1 DCO period before the wrap for 3 periods; fb: high 3 periods from the wrap,
* delayed by tdiv (applied as tdiv*f cycles of phase: f moves < 1e-3 across tdiv).
* Edges: tanh with 10-90 % of tedge at any f. The window is smooth in c (30 per cycle).
* Parameters: psi0 = divided phase at tstart (-0.2: the first wrap 0.2 N DCO cycles later);
* tstart = the time the DCO starts, once the codes have arrived (bridges take 40 ps); n0 = the
* modulus of the preset p.
.subckt bdco_div band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 p0 p1 p2 eoc fb vdd vss
+ params: psi0=-0.2 tdiv=150p tedge=40p tstart=1n n0=15
+ f0_0=300e6 f0_1=320e6 f0_2=340e6 f0_3=360e6 f0_4=380e6 f0_5=400e6 f0_6=420e6 f0_7=440e6
+ f0_8=460e6 f0_9=480e6 f0_10=500e6 f0_11=520e6 f0_12=540e6 f0_13=560e6 f0_14=580e6 f0_15=600e6
+ f0_16=620e6 f0_17=640e6 f0_18=660e6 f0_19=680e6 f0_20=700e6 f0_21=720e6 f0_22=740e6 f0_23=760e6
+ f0_24=780e6 f0_25=800e6 f0_26=820e6 f0_27=840e6 f0_28=860e6 f0_29=880e6 f0_30=900e6 f0_31=920e6
+ kf_0=0.2e6 kf_1=0.2e6 kf_2=0.2e6 kf_3=0.2e6 kf_4=0.2e6 kf_5=0.2e6 kf_6=0.2e6 kf_7=0.2e6
+ kf_8=0.2e6 kf_9=0.2e6 kf_10=0.2e6 kf_11=0.2e6 kf_12=0.2e6 kf_13=0.2e6 kf_14=0.2e6 kf_15=0.2e6
+ kf_16=0.2e6 kf_17=0.2e6 kf_18=0.2e6 kf_19=0.2e6 kf_20=0.2e6 kf_21=0.2e6 kf_22=0.2e6 kf_23=0.2e6
+ kf_24=0.2e6 kf_25=0.2e6 kf_26=0.2e6 kf_27=0.2e6 kf_28=0.2e6 kf_29=0.2e6 kf_30=0.2e6 kf_31=0.2e6
* codes as numbers (V = code)
bnb nb vss v = 1*0.5*(1+tanh(40*(v(band0,vss)-0.5*v(vdd,vss)))) + 2*0.5*(1+tanh(40*(v(band1,vss)-0.5*v(vdd,vss)))) + 4*0.5*(1+tanh(40*(v(band2,vss)-0.5*v(vdd,vss)))) + 8*0.5*(1+tanh(40*(v(band3,vss)-0.5*v(vdd,vss)))) + 16*0.5*(1+tanh(40*(v(band4,vss)-0.5*v(vdd,vss))))
bnf nf vss v = 1*0.5*(1+tanh(40*(v(fine0,vss)-0.5*v(vdd,vss)))) + 2*0.5*(1+tanh(40*(v(fine1,vss)-0.5*v(vdd,vss)))) + 4*0.5*(1+tanh(40*(v(fine2,vss)-0.5*v(vdd,vss)))) + 8*0.5*(1+tanh(40*(v(fine3,vss)-0.5*v(vdd,vss)))) + 16*0.5*(1+tanh(40*(v(fine4,vss)-0.5*v(vdd,vss)))) + 32*0.5*(1+tanh(40*(v(fine5,vss)-0.5*v(vdd,vss)))) + 64*0.5*(1+tanh(40*(v(fine6,vss)-0.5*v(vdd,vss)))) + 128*0.5*(1+tanh(40*(v(fine7,vss)-0.5*v(vdd,vss)))) + 256*0.5*(1+tanh(40*(v(fine8,vss)-0.5*v(vdd,vss))))
bnn nn vss v = 8 + 4*0.5*(1+tanh(40*(v(p2,vss)-0.5*v(vdd,vss)))) + 2*0.5*(1+tanh(40*(v(p1,vss)-0.5*v(vdd,vss)))) + 0.5*(1+tanh(40*(v(p0,vss)-0.5*v(vdd,vss))))
* frequency in MHz from the per-band table
bf fmhz vss v = 1e-6*(pwl(v(nb,vss), 0, {f0_0}, 1, {f0_1}, 2, {f0_2}, 3, {f0_3}, 4, {f0_4}, 5, {f0_5}, 6, {f0_6}, 7, {f0_7}, 8, {f0_8}, 9, {f0_9}, 10, {f0_10}, 11, {f0_11}, 12, {f0_12}, 13, {f0_13}, 14, {f0_14}, 15, {f0_15}, 16, {f0_16}, 17, {f0_17}, 18, {f0_18}, 19, {f0_19}, 20, {f0_20}, 21, {f0_21}, 22, {f0_22}, 23, {f0_23}, 24, {f0_24}, 25, {f0_25}, 26, {f0_26}, 27, {f0_27}, 28, {f0_28}, 29, {f0_29}, 30, {f0_30}, 31, {f0_31})
+ + pwl(v(nb,vss), 0, {kf_0}, 1, {kf_1}, 2, {kf_2}, 3, {kf_3}, 4, {kf_4}, 5, {kf_5}, 6, {kf_6}, 7, {kf_7}, 8, {kf_8}, 9, {kf_9}, 10, {kf_10}, 11, {kf_11}, 12, {kf_12}, 13, {kf_13}, 14, {kf_14}, 15, {kf_15}, 16, {kf_16}, 17, {kf_17}, 18, {kf_18}, 19, {kf_19}, 20, {kf_20}, 21, {kf_21}, 22, {kf_22}, 23, {kf_23}, 24, {kf_24}, 25, {kf_25}, 26, {kf_26}, 27, {kf_27}, 28, {kf_28}, 29, {kf_29}, 30, {kf_30}, 31, {kf_31})*v(nf,vss))
* start: a breakpoint at tstart (a PWL corner), where a u(time - tstart) would be stepped over
vrun run vss pwl(0 0 {tstart} 0 {tstart+1p} 1)
* modulus held: 50 S into 1 nF (20 ps) in the window c = 1..2 once running; before that held at
* n0 by 1 mS (1 us), so the operating point and the first steps need no stiff tracking
bnh vss nh i = v(run,vss)*50*(0.5*(1+tanh(30*(v(c,vss)-1))))*(0.5*(1+tanh(30*(2-v(c,vss)))))*(v(nn,vss)-v(nh,vss))
+ + (1-v(run,vss))*1e-3*({n0}-v(nh,vss))
cnh nh vss 1n
rnh nh vss 1e15
* divided phase: 1 nF, 1 mA per MHz of f/nh -> 1 V per fb cycle; held until tstart
bpsi vss psi i = v(run,vss)*(1e-3*v(fmhz,vss)/v(nh,vss)
+ - v(u,vss)/v(nh,vss)*50*(0.5*(1+tanh(30*(v(c,vss)-1))))*(0.5*(1+tanh(30*(2-v(c,vss)))))*(v(nn,vss)-v(nh,vss)))
cpsi psi vss 1n
rpsi psi vss 1e15
* phase from the nearest wrap: u in fb cycles, c in DCO cycles; edge steepness per DCO cycle
bu u vss v = v(psi,vss)+{psi0}-floor(v(psi,vss)+{psi0}+0.5)
bc c vss v = v(nh,vss)*v(u,vss)
bk k vss v = 2.2/({tedge}*1e6*v(fmhz,vss))
beoc eoc vss v = v(vdd,vss)*0.5*(1+tanh(v(k,vss)*(v(c,vss)+1)))*0.5*(1+tanh(v(k,vss)*(2-v(c,vss))))
bfb fb vss v = v(vdd,vss)*0.5*(1+tanh(v(k,vss)*(v(c,vss)-{tdiv}*1e6*v(fmhz,vss))))
+ *0.5*(1+tanh(v(k,vss)*(3+{tdiv}*1e6*v(fmhz,vss)-v(c,vss))))
.ends bdco_div
