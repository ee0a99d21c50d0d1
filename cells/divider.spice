* divider: Vaucher chain of three 2/3 cells, N = 8 + 4 p2 + 2 p1 + p0; eoc = the chain's end of count before
* the retime flop (buffered), fb = the same pulse retimed on the DCO clock (architecture, Clocking).
* eoc rises one DCO period before fb and is high one period: the loop logic registers p, band and fine on it,
* about 8.5 ns after its own clock (refb) in lock. The cells read p before the end of count, so a p registered
* on eoc k sets the count that starts at eoc k+1: a level change loads p one eoc ahead of band and fine.
* m3 = the last cell's modout, which rises 6 clk periods before the end of count.
* clk: DCO clock from a full-swing buffer (400-750 MHz in use, 300 MHz-1.2 GHz checked).
.subckt divider clk p0 p1 p2 eoc fb vdd vss
xc1 clk p0 m2 e1 fo1 vdd vss div_tspc23      $ first cell, TSPC, on the DCO clock; e1 = its end-of-count pulse
xc2 fo1 p1 m3 m2 fo2 vdd vss div23          $ second cell, static, on fo1's falling edge
xc3 fo2 p2 vdd m3 fo3 vdd vss div23          $ last cell: modin tied high
xr clk e1 fb eoc vdd vss div_retime          $ fb = e1 retimed on the DCO clock; eoc = e1 buffered
cw_fo1 fo1 vss 2f  $ ~25 um met1 between cells 1 and 2
cw_fo2 fo2 vss 2f  $ ~25 um met1
cw_m2 m2 vss 2f  $ ~25 um met1
cw_m3 m3 vss 3f  $ ~35 um met1 back to cell 2
cw_eoc eoc vss 4f  $ ~50 um met1 to the logic boundary
cw_e1 e1 vss 1f  $ ~12 um met1 to the retime flop
cw_clk clk vss 3f  $ ~35 um met1 clock feed to cell 1 and the retime flop
.ends divider
