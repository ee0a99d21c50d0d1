* dco: the DCO, a beta-multiplier bias (dco_bias) feeding the starved ring and its current DACs (dco_ring)
.subckt dco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 out vdda vssa
xbias ibp ibn vdda vssa dco_bias
xring band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ibp ibn out vdda vssa dco_ring
.ends dco
