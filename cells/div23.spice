* div23: static CMOS Vaucher 2/3 cell (kit cells), 2nd and 3rd cells of the divider chain, clocked on the FALLING edge of clk
* State as the first cell: fo+ = !(fo | m&p), m+ = fo & modin; modout = m. Clocking on clk's fall puts the
* change of modout two to three input periods ahead of the edge where the cell below samples it (no setup race).
* clk (<= 600 MHz at a 1.2 GHz DCO) comes from the cell below's fo; dfxtp_1 at ss runs far above that.
.subckt div23 clk p modin modout fo vdd vss
x1 clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1          $ falling clk edge -> rising flop clock; drives 2 flop clocks
x2 modout p fo vss vss vdd vdd dfo sky130_fd_sc_hd__a21oi_1  $ dfo = !((m & p) | fo): swallow one input period when m & p
x3 fo modin vss vss vdd vdd dm sky130_fd_sc_hd__and2_1       $ dm = fo & modin: modout high for one input period a cycle
x4 clkn dfo vss vss vdd vdd fo sky130_fd_sc_hd__dfxtp_1      $ fo state; drives next cell's clock inverter + own gates
x5 clkn dm vss vss vdd vdd modout sky130_fd_sc_hd__dfxtp_1   $ m state (modout) to the cell below
cw_clkn clkn vss 1f  $ ~12 um met1 to the two flop clocks
.ends div23
