# the database's netlist for the power bench's gate-level run, without taps, fill and decap
read_db $::env(COQTILE_ODB)
set physical {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if {[$master isFiller] || [string match {*tapvpwrvgnd*} [$master getName]]} {
      lappend physical [$master getName]
    }
  }
}
write_verilog -remove_cells $physical $::env(COQTILE_NETLIST)
