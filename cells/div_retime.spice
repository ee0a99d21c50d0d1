* div_retime: retime flop on the DCO clock (rising edge) giving fb from the end-of-count pulse d; stretches fb
* high to 2 clk periods; eoc = d through a kit buffer (the TSPC node d drives only this and the flop inputs)
* q1 = d delayed one clk period; q = flop(d | q1): q rises one clk edge after d rises and is high two clk periods
* (d is one clk period wide). fb's rise is the q flop's clk->Q after a DCO rising edge, independent of the chain.
.subckt div_retime clk d q eoc vdd vss
x1 clk d vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1       $ one-period delay of d, only for the stretch
x2 d q1 vss vss vdd vdd dq sky130_fd_sc_hd__or2_1           $ d | q1: two clk periods wide
x3 clk dq vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_2        $ retime flop; x2 drive for the PFD clock + TDC stop tree input (~20 fF)
x4 d vss vss vdd vdd eoc sky130_fd_sc_hd__buf_1         $ eoc to the logic: keeps the boundary's load off the TSPC output
.ends div_retime
