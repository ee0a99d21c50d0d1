# port nets kept short, as cells/logic_io.spice has them: each clock port drives one kit buf_2
# (1.7 fF) and not the tree's root with its wire across the block, and the buffer on every port
# is moved to its pin before legalisation
set block [ord::get_db_block]
foreach clock {clk eoc} {
  insert_buffer -net $clock -buffer_cell sky130_fd_sc_hd__buf_2 \
    -buffer_name ${clock}_port -net_name ${clock}_root
}

set core [$block getCoreArea]
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if {[$net getSigType] != "SIGNAL" || [llength [$net getITerms]] != 1} {
    continue
  }
  set inst [[lindex [$net getITerms] 0] getInst]
  set master [$inst getMaster]
  lassign [$bterm getFirstPinLocation] found x y
  set x [expr {min(max($x - [$master getWidth] / 2, [$core xMin]), [$core xMax] - [$master getWidth])}]
  set y [expr {min(max($y - [$master getHeight] / 2, [$core yMin]), [$core yMax] - [$master getHeight])}]
  $inst setLocation $x $y
}
