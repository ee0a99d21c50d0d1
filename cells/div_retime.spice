* div_retime: fb retimed on the DCO clock's rise, two periods high; eoc buffered
.subckt div_retime clk d q eoc vdd vss
x1 clk d vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1       $ stretch only
x2 d q1 vss vss vdd vdd dq sky130_fd_sc_hd__or2_1
x3 clk dq vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_2        $ x2: PFD clock and TDC stop-tree input, ~20 fF
x4 d vss vss vdd vdd eoc sky130_fd_sc_hd__buf_1             $ keeps the logic's load off the TSPC output
.ends div_retime
