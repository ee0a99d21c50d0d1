* logic_io: boundary between the loop logic and the analog blocks, kit buffers out and kit loads in
.subckt logic_io d_p0 d_p1 d_p2 d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_tdc_en d_clk_en
+ p0 p1 p2 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 tdc_en clk_en refb eoc lead
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss
* drivers: buf_1, as each code input is a few fF of gates
xb_p0 d_p0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_1
xb_p1 d_p1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_1
xb_p2 d_p2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_1
xb_band0 d_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_1
xb_band1 d_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_1
xb_band2 d_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_1
xb_band3 d_band3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_1
xb_band4 d_band4 vss vss vdd vdd band4 sky130_fd_sc_hd__buf_1
xb_fine0 d_fine0 vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_1
xb_fine1 d_fine1 vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_1
xb_fine2 d_fine2 vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_1
xb_fine3 d_fine3 vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_1
xb_fine4 d_fine4 vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_1
xb_fine5 d_fine5 vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_1
xb_fine6 d_fine6 vss vss vdd vdd fine6 sky130_fd_sc_hd__buf_1
xb_fine7 d_fine7 vss vss vdd vdd fine7 sky130_fd_sc_hd__buf_1
xb_fine8 d_fine8 vss vss vdd vdd fine8 sky130_fd_sc_hd__buf_1
xb_tdc_en d_tdc_en vss vss vdd vdd tdc_en sky130_fd_sc_hd__buf_1
xb_clk_en d_clk_en vss vss vdd vdd clk_en sky130_fd_sc_hd__buf_1
* receivers: one inv_1 input (~2.3 fF) for the logic's input flop or buffer
xl_refb refb vss vss vdd vdd nl_refb sky130_fd_sc_hd__inv_1
xl_eoc eoc vss vss vdd vdd nl_eoc sky130_fd_sc_hd__inv_1
xl_lead lead vss vss vdd vdd nl_lead sky130_fd_sc_hd__inv_1
xl_q0 q0 vss vss vdd vdd nl_q0 sky130_fd_sc_hd__inv_1
xl_q1 q1 vss vss vdd vdd nl_q1 sky130_fd_sc_hd__inv_1
xl_q2 q2 vss vss vdd vdd nl_q2 sky130_fd_sc_hd__inv_1
xl_q3 q3 vss vss vdd vdd nl_q3 sky130_fd_sc_hd__inv_1
xl_q4 q4 vss vss vdd vdd nl_q4 sky130_fd_sc_hd__inv_1
xl_q5 q5 vss vss vdd vdd nl_q5 sky130_fd_sc_hd__inv_1
xl_q6 q6 vss vss vdd vdd nl_q6 sky130_fd_sc_hd__inv_1
xl_q7 q7 vss vss vdd vdd nl_q7 sky130_fd_sc_hd__inv_1
xl_q8 q8 vss vss vdd vdd nl_q8 sky130_fd_sc_hd__inv_1
xl_q9 q9 vss vss vdd vdd nl_q9 sky130_fd_sc_hd__inv_1
xl_q10 q10 vss vss vdd vdd nl_q10 sky130_fd_sc_hd__inv_1
xl_q11 q11 vss vss vdd vdd nl_q11 sky130_fd_sc_hd__inv_1
xl_q12 q12 vss vss vdd vdd nl_q12 sky130_fd_sc_hd__inv_1
xl_q13 q13 vss vss vdd vdd nl_q13 sky130_fd_sc_hd__inv_1
xl_q14 q14 vss vss vdd vdd nl_q14 sky130_fd_sc_hd__inv_1
xl_q15 q15 vss vss vdd vdd nl_q15 sky130_fd_sc_hd__inv_1
xl_q16 q16 vss vss vdd vdd nl_q16 sky130_fd_sc_hd__inv_1
xl_q17 q17 vss vss vdd vdd nl_q17 sky130_fd_sc_hd__inv_1
xl_q18 q18 vss vss vdd vdd nl_q18 sky130_fd_sc_hd__inv_1
xl_q19 q19 vss vss vdd vdd nl_q19 sky130_fd_sc_hd__inv_1
xl_q20 q20 vss vss vdd vdd nl_q20 sky130_fd_sc_hd__inv_1
xl_q21 q21 vss vss vdd vdd nl_q21 sky130_fd_sc_hd__inv_1
xl_q22 q22 vss vss vdd vdd nl_q22 sky130_fd_sc_hd__inv_1
xl_q23 q23 vss vss vdd vdd nl_q23 sky130_fd_sc_hd__inv_1
xl_q24 q24 vss vss vdd vdd nl_q24 sky130_fd_sc_hd__inv_1
xl_q25 q25 vss vss vdd vdd nl_q25 sky130_fd_sc_hd__inv_1
xl_q26 q26 vss vss vdd vdd nl_q26 sky130_fd_sc_hd__inv_1
xl_q27 q27 vss vss vdd vdd nl_q27 sky130_fd_sc_hd__inv_1
xl_q28 q28 vss vss vdd vdd nl_q28 sky130_fd_sc_hd__inv_1
xl_q29 q29 vss vss vdd vdd nl_q29 sky130_fd_sc_hd__inv_1
xl_q30 q30 vss vss vdd vdd nl_q30 sky130_fd_sc_hd__inv_1
xl_q31 q31 vss vss vdd vdd nl_q31 sky130_fd_sc_hd__inv_1
* wire loads: the logic sits beside the TDC, ~30 um of met1/met2 a net at ~0.1 fF/um
cw_refb refb vss 3f
cw_eoc eoc vss 3f
cw_lead lead vss 3f
cw_q0 q0 vss 3f
cw_q1 q1 vss 3f
cw_q2 q2 vss 3f
cw_q3 q3 vss 3f
cw_q4 q4 vss 3f
cw_q5 q5 vss 3f
cw_q6 q6 vss 3f
cw_q7 q7 vss 3f
cw_q8 q8 vss 3f
cw_q9 q9 vss 3f
cw_q10 q10 vss 3f
cw_q11 q11 vss 3f
cw_q12 q12 vss 3f
cw_q13 q13 vss 3f
cw_q14 q14 vss 3f
cw_q15 q15 vss 3f
cw_q16 q16 vss 3f
cw_q17 q17 vss 3f
cw_q18 q18 vss 3f
cw_q19 q19 vss 3f
cw_q20 q20 vss 3f
cw_q21 q21 vss 3f
cw_q22 q22 vss 3f
cw_q23 q23 vss 3f
cw_q24 q24 vss 3f
cw_q25 q25 vss 3f
cw_q26 q26 vss 3f
cw_q27 q27 vss 3f
cw_q28 q28 vss 3f
cw_q29 q29 vss 3f
cw_q30 q30 vss 3f
cw_q31 q31 vss 3f
.ends logic_io
