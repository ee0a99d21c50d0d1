* tdc: LPI time-to-digital converter

.subckt tdc ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss
xsplit ref en start startb vdd vss tdc_split
xline start startb en tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 vdd vss tdc_line
xstop fb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 vdd vss tdc_stop

* comparators: q[k] high when the code is above k
xc0 tp0 tn0 ck0 q0 qb0 vdd vss tdc_comp
xc1 tp1 tn1 ck1 q1 qb1 vdd vss tdc_comp
xc2 tp2 tn2 ck2 q2 qb2 vdd vss tdc_comp
xc3 tp3 tn3 ck3 q3 qb3 vdd vss tdc_comp
xc4 tp4 tn4 ck4 q4 qb4 vdd vss tdc_comp
xc5 tp5 tn5 ck5 q5 qb5 vdd vss tdc_comp
xc6 tp6 tn6 ck6 q6 qb6 vdd vss tdc_comp
xc7 tp7 tn7 ck7 q7 qb7 vdd vss tdc_comp
xc8 tp8 tn8 ck8 q8 qb8 vdd vss tdc_comp
xc9 tp9 tn9 ck9 q9 qb9 vdd vss tdc_comp
xc10 tp10 tn10 ck10 q10 qb10 vdd vss tdc_comp
xc11 tp11 tn11 ck11 q11 qb11 vdd vss tdc_comp
xc12 tp12 tn12 ck12 q12 qb12 vdd vss tdc_comp
xc13 tp13 tn13 ck13 q13 qb13 vdd vss tdc_comp
xc14 tp14 tn14 ck14 q14 qb14 vdd vss tdc_comp
xc15 tp15 tn15 ck15 q15 qb15 vdd vss tdc_comp
xc16 tp16 tn16 ck16 q16 qb16 vdd vss tdc_comp
xc17 tp17 tn17 ck17 q17 qb17 vdd vss tdc_comp
xc18 tp18 tn18 ck18 q18 qb18 vdd vss tdc_comp
xc19 tp19 tn19 ck19 q19 qb19 vdd vss tdc_comp
xc20 tp20 tn20 ck20 q20 qb20 vdd vss tdc_comp
xc21 tp21 tn21 ck21 q21 qb21 vdd vss tdc_comp
xc22 tp22 tn22 ck22 q22 qb22 vdd vss tdc_comp
xc23 tp23 tn23 ck23 q23 qb23 vdd vss tdc_comp
xc24 tp24 tn24 ck24 q24 qb24 vdd vss tdc_comp
xc25 tp25 tn25 ck25 q25 qb25 vdd vss tdc_comp
xc26 tp26 tn26 ck26 q26 qb26 vdd vss tdc_comp
xc27 tp27 tn27 ck27 q27 qb27 vdd vss tdc_comp
xc28 tp28 tn28 ck28 q28 qb28 vdd vss tdc_comp
xc29 tp29 tn29 ck29 q29 qb29 vdd vss tdc_comp
xc30 tp30 tn30 ck30 q30 qb30 vdd vss tdc_comp
xc31 tp31 tn31 ck31 q31 qb31 vdd vss tdc_comp
.ends tdc
