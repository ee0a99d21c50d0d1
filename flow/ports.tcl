set block [ord::get_db_block]

# the code's pins (q and lead) on the die's edge nearest the filter's cells, centred on them,
# because the code path from these pins through the decode is the logic's tightest
set die [$block getDieArea]
set sum_x 0.0
set sum_y 0.0
set count 0
foreach inst [$block getInsts] {
  if {[string match {u_filter[./]*} [$inst getName]]} {
    lassign [$inst getLocation] x y
    set sum_x [expr {$sum_x + $x}]
    set sum_y [expr {$sum_y + $y}]
    incr count
  }
}
if {$count == 0} {
  utl::error FLW 1 "ports.tcl: no cell of u_filter placed"
}
set center_x [ord::dbu_to_microns [expr {round($sum_x / $count)}]]
set center_y [ord::dbu_to_microns [expr {round($sum_y / $count)}]]
set x_min [ord::dbu_to_microns [$die xMin]]
set y_min [ord::dbu_to_microns [$die yMin]]
set x_max [ord::dbu_to_microns [$die xMax]]
set y_max [ord::dbu_to_microns [$die yMax]]
set code_pins {lead}
for {set bit 0} {$bit < 32} {incr bit} {
  lappend code_pins "q\[$bit\]"
}
set half [expr {1.5 * [llength $code_pins]}]
set edges [list \
  [list [expr {$center_x - $x_min}] left $center_y $y_min $y_max] \
  [list [expr {$x_max - $center_x}] right $center_y $y_min $y_max] \
  [list [expr {$center_y - $y_min}] bottom $center_x $x_min $x_max] \
  [list [expr {$y_max - $center_y}] top $center_x $x_min $x_max]]
lassign [lindex [lsort -real -index 0 $edges] 0] distance edge along low high
set start [expr {min(max($along - $half, $low + 5.0), $high - 5.0 - 2 * $half)}]
set_io_pin_constraint -pin_names $code_pins \
  -region $edge:[format %.2f $start]-[format %.2f [expr {$start + 2 * $half}]]
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V) \
  {*}[env_var_or_empty PLACE_PINS_ARGS]
puts [format "code pins on the %s edge, %.1f-%.1f um, %.1f um from the filter's centre" \
  $edge $start [expr {$start + 2 * $half}] $distance]

# placed again with the code pins where they stand, by the flow's own global placement, so that
# the decode and the sum follow them to the edge
do_placement $::global_placement_args

# port nets kept short, as cells/logic_io.spice has them: each clock port drives one kit buf_2
# (1.7 fF) and not the tree's root with its wire across the block, and the buffer on every port
# is moved to its pin before legalisation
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
