* divider: Vaucher chain of three 2/3 cells and the retime flop, N = 8 + 4 p2 + 2 p1 + p0
.subckt divider clk p0 p1 p2 eoc fb vdd vss
xc1 clk p0 m2 e1 fo1 vdd vss div_tspc23
xc2 fo1 p1 m3 m2 fo2 vdd vss div23
xc3 fo2 p2 vdd m3 fo3 vdd vss div23
xr clk e1 fb eoc vdd vss div_retime
cw_fo1 fo1 vss 2f  $ ~25 um met1 between cells 1 and 2
cw_fo2 fo2 vss 2f  $ ~25 um met1
cw_m2 m2 vss 2f  $ ~25 um met1
cw_m3 m3 vss 3f  $ ~35 um met1 back to cell 2
cw_eoc eoc vss 4f  $ ~50 um met1 to the logic boundary
cw_e1 e1 vss 1f  $ ~12 um met1 to the retime flop
cw_clk clk vss 3f  $ ~35 um met1 clock feed to cell 1 and the retime flop
.ends divider
