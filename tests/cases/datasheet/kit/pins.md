# coqtile pins (stand-in)

Stand-in for the integration kit's pin list, taken from the macro's top subcircuit
(cells/coqtile.spice) and the loop logic's ports. The kit's own list replaces it.

| pin | direction | domain | note |
|---|---|---|---|
| ref_in | in | vdd | 50 MHz reference |
| clk_out | out | vdd | gated output clock, 400 to 750 MHz |
| reg_we, reg_addr, reg_wdata | in | refb | register port, 1, 4 and 16 bits |
| reg_rdata | out | refb | 16 bits, follows reg_addr |
| lock, busy, cal_fail, wide | out | refb | as in STATUS |
| vdd, vss | supply | | digital and receiver supply, 1.8 V |
| vdda, vssa | supply | | DCO supply, 1.8 V |
