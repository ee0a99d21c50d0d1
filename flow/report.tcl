# the flow's own sessions hold only the slow and fast Liberty, so typical power needs this one
set results $::env(RESULTS_DIR)
set lib_dir [file dirname $::env(TYP_LIB_FILE)]

define_corners slow fast typ
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typ $::env(TYP_LIB_FILE)
read_db $results/6_final.odb
read_sdc $::env(COQTILE_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "slow setup by group"
report_checks -path_delay max -scenes slow -format slack_only

# activity in lock, set on every net: propagated through the adder trees, the density model
# gives most nets several transitions a cycle
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports {q[*]}] -activity 0.05
set_power_activity -input_ports [get_ports lead] -activity 0.5
set_power_activity -global -activity 0.1
report_power -scene typ -digits 6

# cells and die
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![string match {*tapvpwrvgnd*} [[$inst getMaster] getName]] && ![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "cells $cells"
set die [$block getDieArea]
puts "die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"

# boundary nets at the typical corner
foreach port [get_ports *] {
  set name [get_full_name $port]
  if {[get_property $port direction] == "input"} {
    puts "boundary input $name"
  } else {
    set drivers {}
    foreach pin [get_pins -of_objects [get_nets $name] -filter "direction == output"] {
      lappend drivers [get_property [get_cells -of_objects $pin] ref_name]
    }
    puts "boundary output $name [join $drivers ,]"
  }
  report_net -scene typ -digits 6 $name
}
