# TMPDIR=/tmp yosys -q -c flow/code_path.tcl [-- top [map]]   top loop_filter | coqtile_logic, map flow | slow
#
# The code path alone: synthesised as the flow's synth.tcl does it and timed from q and lead to
# the eoc registers at ss 100 C 1.6 V with the flow's 5 % late derate. The capture edge is placed
# 12.8 ns after the code (13.8 ns at 400 MHz less a 1 ns tree), so the slack is the margin.
# map flow: ABC's speed script on the typical Liberty with the flow's target; map slow: the same
# on the slow Liberty.
yosys -import

set top [expr {[llength $argv] > 0 ? [lindex $argv 0] : "loop_filter"}]
set map [expr {[llength $argv] > 1 ? [lindex $argv 1] : "flow"}]

set root [file normalize [file join [file dirname [info script]] ..]]
set platform /opt/orfs/flow/platforms/sky130hd
set scripts  /opt/orfs/flow/scripts
set libdir   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slow     $libdir/sky130_fd_sc_hd__ss_100C_1v60.lib
set typical  $libdir/sky130_fd_sc_hd__tt_025C_1v80.lib
set work     [file join $::env(TMPDIR) code_path_[pid]]
file mkdir $work

set maplib [expr {$map eq "slow" ? $slow : $typical}]

set dont_use {}
foreach cell {probe_p_8 probec_p_8 lpflow_*} {
  lappend dont_use -dont_use sky130_fd_sc_hd__$cell
}

# sources as the flow lists them
set files [list $root/rtl/coqtile_pkg.sv]
foreach f [lsort [glob $root/rtl/*.sv]] {
  if {[file tail $f] ni {coqtile_pkg.sv coqtile_cosim.sv}} {
    lappend files $f
  }
}

read_liberty -overwrite -setattr liberty_cell -lib $maplib
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top $top {*}$files
setattr -unset init
hierarchy -check -top $top

# synth.tcl with SYNTH_ARGS = -noabc
set extra [list -noabc -extra-map /opt/orfs/flow/platforms/common/lcu_kogge_stone.v]
synth -flatten -run :fine {*}$extra
synth -top $top -run fine: {*}$extra
chformal -remove
delete t:\$print
opt -purge
extract_fa
techmap -map $platform/cells_adders_hd.v
techmap
opt -fast -purge
techmap -map $platform/cells_latch_hd.v
dfflibmap -liberty $maplib {*}$dont_use
opt
setundef -zero

set constr [open $work/abc.constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $constr "set_load 5"
close $constr
abc -script $scripts/abc_speed.script -liberty $maplib {*}$dont_use -constr $work/abc.constr \
  -D 20
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
renames -wire
tee -o $work/stat.txt stat -liberty $maplib
write_verilog -noattr -noexpr -nohex -nodec $work/netlist.v

# the code's arrival at every eoc register it reaches, slow and typical
set sta [open $work/sta.tcl w]
puts $sta "define_corners slow typical
read_liberty -corner slow $slow
read_liberty -corner typical $typical
read_verilog $work/netlist.v
link_design $top
create_clock -name eoc -period 12.8 \[get_ports eoc\]
set_input_delay 0 -clock eoc \[get_ports {q\[*\] lead}\]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X \[get_ports {q\[*\] lead}\]
set_load 0.005 \[all_outputs\]
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set from \[get_ports {q\[*\] lead}\]
report_checks -from \$from -path_delay max -corner slow -fields {fanout cap} -digits 3
foreach corner {slow typical} {
  foreach reg {fine integ} {
    set to \[get_pins -hierarchical -quiet \"*\$reg*/D\"\]
    if {\[llength \$to\]} {
      set path \[lindex \[find_timing_paths -from \$from -to \$to -corner \$corner -path_delay max\] 0\]
      puts \[format {%-8s %-6s arrival %6.3f ns  slack %6.3f ns} \$corner \$reg \\
        \[sta::time_sta_ui \[\$path data_arrival_time\]\] \[sta::time_sta_ui \[\$path slack\]\]\]
    }
  }
}
exit"
close $sta

puts "cells: [exec grep -m1 -E {cells$} $work/stat.txt]"
puts [exec sta -no_splash -exit $work/sta.tcl]
