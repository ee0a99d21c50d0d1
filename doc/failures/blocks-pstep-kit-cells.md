# blocks: the p-step deck's kit flops missing from the netlist

**Seen.** The first blocks bench at tt (`signoff sim signoff/coqtile.toml blocks --corner tt`)
stopped at the divider's p-step runs: `unknown subckt: ... sky130_fd_sc_hd__dfrbp_1`.

**Cause.** A command bench's `$SIGNOFF_NETLIST` carries only the kit cells that the listed blocks
use. The p-step deck (`benches/blk_div_pstep.sp`) stands in for the logic's p register with kit
flops (`dfrbp_1`, `or2b_1`) that no block uses.

**Fix.** The blocks bench hands `measure_pstep` a netlist of its own (`pstep_netlist.spice` in the
run folder): the configuration's netlist, then the subcircuits of the kit cells that the deck
names and the netlist lacks, copied from the kit's `sky130_fd_sc_hd.spice`.
