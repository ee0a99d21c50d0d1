# logic: d_cosim scrambled the inputs above bit 31

Run: benches/loop_behav.sp (first runs, ngspice 45, Verilator 5.046), with the logic's input as
one 55-bit port din[54:0]; digital events printed with `eprint`.

Seen: fine[8] did not follow its preset input; tdc_en rose three reference cycles late; the
codes moved on edges of the TDC's q bits rather than on eoc.

Cause: ngspice's Verilator shim (verilator_shim.cpp, built in by `ngspice vlnggen`) sets and reads
a port bit as `name |= (1 << (msb - index))`: a 32-bit int shift. In a port wider than 32 bits
(Verilator's 64-bit QData) bit i + 32 lands on bit i, and bit 31 sign-extends over the upper
half. din[54:32] (q[31:28], hold, bypass, the presets) therefore wrote bits 0..22, among them
clk, rst_n and eoc.

Fix: rtl/coqtile_cosim.sv takes the vector as two ports, din_hi[22:0] and din_lo[31:0], joined
inside. d_cosim fills ports in order, MSB first, so the deck's node list (d_din54 ... d_din0)
and the bit map are unchanged. No port of the wrapper may exceed 32 bits.
