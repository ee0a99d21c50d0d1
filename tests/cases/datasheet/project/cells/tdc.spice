.subckt tdc ref fb q0 vdd vss
xline ref tp tn vdd vss tdc_line
.ends tdc
