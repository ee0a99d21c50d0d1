* div23: 2/3 cell of the divider, kit cells on the falling edge of its input clock
.subckt div23 clk p modin modout fo vdd vss
* the falling edge moves modout two to three input periods ahead of the edge where the cell below samples it
x1 clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1          $ two flop clocks
x2 modout p fo vss vss vdd vdd dfo sky130_fd_sc_hd__a21oi_1
x3 fo modin vss vss vdd vdd dm sky130_fd_sc_hd__and2_1
x4 clkn dfo vss vss vdd vdd fo sky130_fd_sc_hd__dfxtp_1      $ next cell's clock inverter and own gates; runs far above 600 MHz at ss
x5 clkn dm vss vss vdd vdd modout sky130_fd_sc_hd__dfxtp_1
cw_clkn clkn vss 1f  $ ~12 um met1 to the two flop clocks
.ends div23
