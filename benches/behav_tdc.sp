* btdc: behavioural TDC for the loop benches.
* q[i] = 1 when e = t(fb) - t(ref) > (i - 15) * lsb, i = 0..31 (e = 0 on the 16th threshold);
* lead = 1 when ref rose first (e > 0). Times are mid-crossings (vdd/2).
* How: a ramp starts on each input's rise (1 V = 1 ns, reset while the input is low); while
* both are high the ramps differ by exactly e, which a track-and-hold (20 ps) takes and keeps
* until the next overlap. Inputs read linearly in voltage, so a symmetric edge (linear or tanh)
* integrates to its mid-crossing at any edge width; with TMAX 5 ps it reads 0.2-0.5 ps above
* the crossing times (300.2 ps for a 300.0 ps start in loop_behav.sp).
* Span: a valid e needs ref and fb high together (|e| < fb's high time, ~4 ns); beyond that the
* last code is kept. Outputs switch within ~0.2 ps of e across a threshold.
.subckt btdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 lead vdd vss params: lsb=14p
bsr sr vss v = max(0, min(1, v(ref,vss)/v(vdd,vss)))
bsf sf vss v = max(0, min(1, v(fb,vss)/v(vdd,vss)))
* ramps: 1 pF, 1 mA -> 1 V/ns; reset 100 ps, gated by (1-s)^8 (off before mid-edge)
bra vss ra i = 1e-3*v(sr,vss) - 0.01*v(ra,vss)*pwr(1-v(sr,vss),8)
cra ra vss 1p
brf vss rf i = 1e-3*v(sf,vss) - 0.01*v(rf,vss)*pwr(1-v(sf,vss),8)
crf rf vss 1p
* track e = ra - rf while both are high (gate s^8: shut before either falls), else hold
bvh vss vh i = 0.05*pwr(v(sr,vss),8)*pwr(v(sf,vss),8)*(v(ra,vss)-v(rf,vss)-v(vh,vss))
cvh vh vss 1p
rvh vh vss 1e15
bq0 q0 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-15)*{lsb}*1e9)))
bq1 q1 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-14)*{lsb}*1e9)))
bq2 q2 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-13)*{lsb}*1e9)))
bq3 q3 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-12)*{lsb}*1e9)))
bq4 q4 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-11)*{lsb}*1e9)))
bq5 q5 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-10)*{lsb}*1e9)))
bq6 q6 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-9)*{lsb}*1e9)))
bq7 q7 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-8)*{lsb}*1e9)))
bq8 q8 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-7)*{lsb}*1e9)))
bq9 q9 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-6)*{lsb}*1e9)))
bq10 q10 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-5)*{lsb}*1e9)))
bq11 q11 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-4)*{lsb}*1e9)))
bq12 q12 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-3)*{lsb}*1e9)))
bq13 q13 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-2)*{lsb}*1e9)))
bq14 q14 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(-1)*{lsb}*1e9)))
bq15 q15 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(0)*{lsb}*1e9)))
bq16 q16 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(1)*{lsb}*1e9)))
bq17 q17 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(2)*{lsb}*1e9)))
bq18 q18 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(3)*{lsb}*1e9)))
bq19 q19 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(4)*{lsb}*1e9)))
bq20 q20 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(5)*{lsb}*1e9)))
bq21 q21 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(6)*{lsb}*1e9)))
bq22 q22 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(7)*{lsb}*1e9)))
bq23 q23 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(8)*{lsb}*1e9)))
bq24 q24 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(9)*{lsb}*1e9)))
bq25 q25 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(10)*{lsb}*1e9)))
bq26 q26 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(11)*{lsb}*1e9)))
bq27 q27 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(12)*{lsb}*1e9)))
bq28 q28 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(13)*{lsb}*1e9)))
bq29 q29 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(14)*{lsb}*1e9)))
bq30 q30 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(15)*{lsb}*1e9)))
bq31 q31 vss v = v(vdd,vss)*0.5*(1+tanh(5000*(v(vh,vss)-(16)*{lsb}*1e9)))
blead lead vss v = v(vdd,vss)*0.5*(1+tanh(5000*v(vh,vss)))
.ends btdc
