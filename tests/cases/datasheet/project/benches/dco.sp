* dco bench stand-in
xdco b0 f0 out vdda vssa dco
.end
