* tdc bench stand-in
.include $ROOT/cells/tdc.spice
xdut ref fb q0 vdd 0 tdc
.end
