# each topic between "begin NAME" and "end NAME" lines for flow/run.py; the flow's own sessions hold
# only the slow and fast Liberty, so typical power needs this one
set lib_dir [file dirname $::env(TYP_LIB_FILE)]

define_corners slow fast typ
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typ $::env(TYP_LIB_FILE)
read_db $::env(COQTILE_ODB)
read_sdc $::env(COQTILE_SDC)
set_propagated_clock [all_clocks]

# extracted parasitics of the routed database, or the global route's estimate before it
puts "begin parasitics"
if {[info exists ::env(COQTILE_SPEF)]} {
  read_spef $::env(COQTILE_SPEF)
  puts "source spef"
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -global_routing
  puts "source global_route"
}
puts "end parasitics"

proc first_arrival {path} {
  return [get_property [lindex [get_property $path points] 0] arrival]
}

proc last_point {path} {
  return [lindex [get_property $path points] end]
}

proc worst {paths} {
  set result {}
  foreach path $paths {
    if {$result == {} || [get_property $path slack] < [get_property $result slack]} {
      set result $path
    }
  }
  return $result
}

# worst slack of each check at each corner
puts "begin timing"
foreach scene {slow fast} {
  foreach {check delay} {setup max hold min} {
    set path [worst [find_timing_paths -path_delay $delay -scenes $scene -group_path_count 1]]
    if {$path == {}} {
      puts "$check $scene none"
    } else {
      puts [format "%s %s %.4f" $check $scene [get_property $path slack]]
    }
  }
}
puts "end timing"

# the TDC code into the eoc registers at the slow corner, from the port
puts "begin code_to_eoc"
set path [worst [find_timing_paths -from [get_ports {q[*]}] -to [get_clocks eoc] \
  -path_delay max -scenes slow -group_path_count 1]]
if {$path == {}} {
  puts "path none"
} else {
  set start [first_arrival $path]
  set arrival [get_property [last_point $path] arrival]
  puts [format "path %.4f %.4f %s %s" [expr {$arrival - $start}] \
    [get_property $path slack] [get_full_name [get_property $path startpoint]] \
    [get_full_name [get_property $path endpoint]]]
  # where the path enters and leaves each module kept through synthesis, its cells named below
  # the instance
  foreach instance $::env(COQTILE_KEEP_INSTANCES) {
    set enter {}
    set leave {}
    foreach point [get_property $path points] {
      set cell [get_cells -quiet -of_objects [get_property $point pin]]
      if {$cell != {} && [string first "$instance/" [get_full_name $cell]] == 0} {
        set leave [expr {[get_property $point arrival] - $start}]
        if {$enter == {}} { set enter $leave }
      }
    }
    puts "enter $instance [expr {$enter == {} ? "none" : [format %.4f $enter]}]"
    puts "leave $instance [expr {$leave == {} ? "none" : [format %.4f $leave]}]"
  }
}
puts "end code_to_eoc"

# clk <-> eoc paths, each with the cells between its two registers other than buffers
puts "begin crossings"
set total 0
set with_logic 0
foreach {from to} {clk eoc eoc clk} {
  foreach path [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
                  -endpoint_path_count 1 -group_path_count 100000] {
    incr total
    set ends {}
    foreach pin [list [get_property $path startpoint] [get_property $path endpoint]] {
      lappend ends [get_full_name [get_cells -quiet -of_objects $pin]]
    }
    set logic {}
    foreach point [get_property $path points] {
      set cell [get_cells -quiet -of_objects [get_property $point pin]]
      if {$cell == {}} { continue }
      set name [get_full_name $cell]
      if {$name ni $ends && $name ni $logic && ![get_property [get_lib_cells -of_objects $cell] is_buffer]} {
        lappend logic $name
      }
    }
    if {$logic != {}} {
      incr with_logic
      set start [get_full_name [get_property $path startpoint]]
      puts "logic $start [get_full_name [get_property $path endpoint]] [join $logic ,]"
    }
  }
}
puts "paths $total"
puts "with_logic $with_logic"
puts "end crossings"

# pins for the datasheet, into registers and clock gates: set-up is the period less the input delay
# and the slack, hold the input delay less the slack, clock to output the arrival at the pin, each
# worst over the corners
puts "begin pins"
set registers [all_registers -data_pins]
foreach gate [get_cells -quiet -filter {ref_name =~ *dlclkp*} *] {
  lappend registers [get_pins [get_full_name $gate]/GATE]
}
set launch [all_registers -clock_pins]
foreach {bus pattern} {reg_we reg_we reg_addr {reg_addr[*]} reg_wdata {reg_wdata[*]}} {
  set ports [get_ports $pattern]
  set setup {}
  set hold {}
  foreach scene {slow fast} {
    foreach path [find_timing_paths -from $ports -to $registers -path_delay max -scenes $scene \
                    -endpoint_path_count 1 -group_path_count 10000] {
      set period [get_property [get_property $path endpoint_clock] period]
      set value [expr {$period - [first_arrival $path] - [get_property $path slack]}]
      if {$setup == {} || $value > $setup} { set setup $value }
    }
    foreach path [find_timing_paths -from $ports -to $registers -path_delay min -scenes $scene \
                    -endpoint_path_count 1 -group_path_count 10000] {
      set value [expr {[first_arrival $path] - [get_property $path slack]}]
      if {$hold == {} || $value > $hold} { set hold $value }
    }
  }
  puts "setup $bus [expr {$setup == {} ? "none" : [format %.4f $setup]}]"
  puts "hold $bus [expr {$hold == {} ? "none" : [format %.4f $hold]}]"
}
foreach bus {reg_rdata p band fine} {
  set ports [get_ports "$bus\[*\]"]
  set late {}
  set early {}
  foreach scene {slow fast} {
    foreach path [find_timing_paths -from $launch -to $ports -path_delay max -scenes $scene \
                    -endpoint_path_count 1 -group_path_count 10000] {
      set value [get_property [last_point $path] arrival]
      if {$late == {} || $value > $late} { set late $value }
    }
    foreach path [find_timing_paths -from $launch -to $ports -path_delay min -scenes $scene \
                    -endpoint_path_count 1 -group_path_count 10000] {
      set value [get_property [last_point $path] arrival]
      if {$early == {} || $value < $early} { set early $value }
    }
  }
  puts "output_max $bus [expr {$late == {} ? "none" : [format %.4f $late]}]"
  puts "output_min $bus [expr {$early == {} ? "none" : [format %.4f $early]}]"
}
set path [worst [find_timing_paths -from [get_ports {reg_addr[*]}] -to [get_ports {reg_rdata[*]}] \
  -path_delay max -scenes slow -group_path_count 1]]
if {$path == {}} {
  puts "address_to_data none"
} else {
  puts [format "address_to_data %.4f" \
    [expr {[get_property [last_point $path] arrival] - [first_arrival $path]}]]
}
puts "end pins"

# cells, taps and fill left out
puts "begin cells"
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![string match {*tapvpwrvgnd*} [$master getName]] && ![$master isFiller]} {
    incr cells
  }
}
puts "cells $cells"
set die [$block getDieArea]
puts "die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts "end cells"

# flops by what their clock pin sees on the way back to a port: buffers and inverters of the
# tree pass, a clock gate ends the walk as gated, anything else as other
puts "begin flops"
set counts [dict create always 0 gated 0 other 0]
foreach pin [all_registers -edge_triggered -clock_pins] {
  set kind other
  for {set depth 0} {$depth < 64} {incr depth} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net == {}} { break }
    if {[get_ports -quiet -of_objects $net] != {}} {
      set kind always
      break
    }
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} { break }
    set cell [get_lib_cells -of_objects [get_cells -of_objects $driver]]
    if {[string match {*dlclkp*} [get_name $cell]]} {
      set kind gated
      break
    }
    if {![get_property $cell is_buffer] && ![get_property $cell is_inverter]} { break }
    set pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
  }
  dict incr counts $kind
}
puts "flops [llength [all_registers -edge_triggered -cells]]"
dict for {kind count} $counts {
  puts "clocked_$kind $count"
}
puts "clock_gates [llength [get_cells -quiet -filter {ref_name =~ *dlclkp*} *]]"
puts "end flops"

# power at the typical corner with each window's activity, every pin annotated from the dump
foreach part $::env(COQTILE_POWER_PARTS) {
  puts "begin power_$part"
  read_vcd -scope tb_power/dut $::env(COQTILE_POWER_DIR)/$part.vcd
  report_activity_annotation
  report_power -scene typ -format json -digits 6
  puts "end power_$part"
}

# boundary nets at the typical corner
puts "begin boundary"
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
puts "end boundary"
