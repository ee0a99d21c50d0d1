current_design coqtile_logic

# clocks: refb, ref's fall, and the divider's eoc, at any phase to each other
create_clock -name clk -period 20 [get_ports clk]
create_clock -name eoc -period 20 [get_ports eoc]

if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports as cells/logic_io.spice has them
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [concat [get_ports eoc] [all_inputs -no_clocks]]
set_load 0.005 [all_outputs]

# a band leg's switch gate is about 0.75 fF, and band k switches 4 x 2^k legs
for {set k 0} {$k < 5} {incr k} {
  set_load [expr {0.00075 * 4 * (1 << $k)}] [get_ports "band\[$k\]"]
}

# TDC code and PFD sign on clk, straight into registers: they stand 2.7 ns after fb, which is
# within 0.26 ns of ref's rise while the code is in range, and refb rises 8 ns after ref at the
# earliest (40 % duty). The next code can start to move 7.74 ns after the latest refb.
set_input_delay -max 15.0 -clock clk [get_ports {q[*] lead}]
set_input_delay -min 7.7 -clock clk [get_ports {q[*] lead}]

# the same code on eoc, through the decode and the proportional path. With fb up to 5 % fast the
# next eoc follows the code by 20 x 0.95 - 2.5 - 2.7 = 13.8 ns at 400 MHz, at any ref phase.
# The next code moves no earlier than the next fb, one DCO period after eoc (1.33 ns at 750 MHz).
set_input_delay -max 6.2 -clock eoc -add_delay [get_ports {q[*] lead}]
set_input_delay -min 1.3 -clock eoc -add_delay [get_ports {q[*] lead}]
set_false_path -from [get_clocks clk] -through [get_ports {q[*] lead}] -to [get_clocks eoc]
set_false_path -from [get_clocks eoc] -through [get_ports {q[*] lead}] -to [get_clocks clk]

# register port: 6 ns each way on the tile's side, so the read mux keeps 8 ns
set_input_delay -max 6.0 -clock clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay -max 6.0 -clock clk [get_ports {reg_rdata[*] tdc_en clk_en lock busy cal_fail wide}]
set_output_delay -min 0.0 -clock clk [get_ports {reg_rdata[*] tdc_en clk_en lock busy cal_fail wide}]

# p2 is read about three DCO periods before the end of the count after eoc, 15 ns after eoc at
# 400 MHz; the codes must stand 10 ns after eoc
set_output_delay -max 10.0 -clock eoc [get_ports {p[*] band[*] fine[*]}]
set_output_delay -min 0.0 -clock eoc [get_ports {p[*] band[*] fine[*]}]

# Between the domains, control crosses only through two-flop synchronisers, whose first stages
# keep 10 ns of data path. A word that the handshake holds still until it is read may pass logic
# and gets the time the handshake guarantees. No crossing path has a hold check, because no word
# is read while it can move.
#
# The request word (xfer's x_ registers) is launched with req's toggle and read on the third eoc
# after it, so at least two eoc periods later. The fastest eoc is a count of N = 8 on the DCO's
# fastest setting, band 31 at fine 511 in the ff table (1617.4 MHz, eoc every 4.95 ns), which a
# search can reach. Less 1 ns for the first stage's sampling window and the skew between the two
# trees, which -ignore_clock_latency leaves out: 2 x 4.95 - 1.0 = 8.9 ns.
set_max_delay 8.9 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks eoc]

# The word's value (x_value) changes only with a load, a band step, a search's lock or the end of
# bypass, each sent with the DCO at a level, where eoc comes every 20 ns within 5 %. A load's own
# apply changes p, so its second edge, the one that reads the value after the apply, may follow
# at 8 counts of 15 (10.7 ns), but that edge comes a whole period later: 2 x 19 - 1.0 = 37 ns.
set word_value [get_cells -quiet u_xfer.x_value*]
if {[llength $word_value] != 27} {
  error "request word value: [llength $word_value] cells found, 27 expected"
}
set_max_delay 37.0 -ignore_clock_latency -from $word_value -to [get_clocks eoc]

# The snapshot (xfer's s_ registers and the tracking sums) is written on the eoc edge that toggles
# snap_seen and read on the third clk edge after that toggle at the earliest, the sums later
# still: 2 x 20 - 1.0 = 39 ns.
set_max_delay 39.0 -ignore_clock_latency -from [get_clocks eoc] -to [get_clocks clk]

set crossing_first_stages [get_cells -quiet {u_xfer.req_meta* u_xfer.ack_meta* u_xfer.snap_meta*
  u_xfer.snap_ack_meta* u_xfer.allow_meta* u_xfer.wide_meta* u_count.g1* u_count.s1*}]
if {[llength $crossing_first_stages] != 21} {
  error "synchroniser first stages: [llength $crossing_first_stages] cells found, 21 expected"
}
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to $crossing_first_stages
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks eoc] -to $crossing_first_stages
set_false_path -hold -from [get_clocks clk] -to [get_clocks eoc]
set_false_path -hold -from [get_clocks eoc] -to [get_clocks clk]

set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
