* coqtile: the macro on transistors, with the loop logic outside on the lg_* ports
.subckt coqtile ref_in clk_out lg_refb lg_eoc lg_lead lg_q0 lg_q1 lg_q2 lg_q3 lg_q4 lg_q5 lg_q6 lg_q7 lg_q8 lg_q9 lg_q10 lg_q11 lg_q12 lg_q13 lg_q14 lg_q15 lg_q16 lg_q17 lg_q18 lg_q19 lg_q20 lg_q21 lg_q22 lg_q23 lg_q24 lg_q25 lg_q26 lg_q27 lg_q28 lg_q29 lg_q30 lg_q31
+ lg_p0 lg_p1 lg_p2 lg_band0 lg_band1 lg_band2 lg_band3 lg_band4 lg_fine0 lg_fine1 lg_fine2 lg_fine3 lg_fine4 lg_fine5 lg_fine6 lg_fine7 lg_fine8 lg_tdc_en lg_clk_en
+ vdd vss vdda vssa
xrx ref_in ref lg_refb vdd vss ref_rx
xpfd ref fb up dn lg_lead vdd vss pfd
xtdc ref fb tdc_en lg_q0 lg_q1 lg_q2 lg_q3 lg_q4 lg_q5 lg_q6 lg_q7 lg_q8 lg_q9 lg_q10 lg_q11 lg_q12 lg_q13 lg_q14 lg_q15 lg_q16 lg_q17 lg_q18 lg_q19 lg_q20 lg_q21 lg_q22 lg_q23 lg_q24 lg_q25 lg_q26 lg_q27 lg_q28 lg_q29 lg_q30 lg_q31 vdd vss tdc
xdiv dco_out p0 p1 p2 lg_eoc fb vdd vss divider
xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 dco_out vdda vssa dco
xob dco_out clk_en clk_out vdd vss outbuf
xio lg_p0 lg_p1 lg_p2 lg_band0 lg_band1 lg_band2 lg_band3 lg_band4 lg_fine0 lg_fine1 lg_fine2 lg_fine3 lg_fine4 lg_fine5 lg_fine6 lg_fine7 lg_fine8 lg_tdc_en lg_clk_en
+ p0 p1 p2 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 tdc_en clk_en lg_refb lg_eoc lg_lead
+ lg_q0 lg_q1 lg_q2 lg_q3 lg_q4 lg_q5 lg_q6 lg_q7 lg_q8 lg_q9 lg_q10 lg_q11 lg_q12 lg_q13 lg_q14 lg_q15 lg_q16 lg_q17 lg_q18 lg_q19 lg_q20 lg_q21 lg_q22 lg_q23 lg_q24 lg_q25 lg_q26 lg_q27 lg_q28 lg_q29 lg_q30 lg_q31 vdd vss logic_io
* decoupling, 200 pF on vdd and 100 pF on vdda
xdc1 vdd vss decap
xdc2 vdd vss decap
xdc3 vdda vssa decap
.ends coqtile
