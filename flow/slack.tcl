read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# recovery and removal at the sequencer's resets, which the synchroniser releases
foreach {side name} {max recovery min removal} {
  set path_end [lindex [find_timing_paths -path_group asynchronous -path_delay $side -sort_by_slack -group_path_count 1] 0]
  if {$path_end eq ""} continue
  puts "worst slack $name [format %.4f [get_property $path_end slack]] at [get_full_name [get_property $path_end endpoint]]"
}
report_checks -path_group asynchronous -path_delay min_max -format full -digits 4

# test falling to the gate lines, the exit from test mode with no clock
set path_end [lindex [find_timing_paths -fall_from [get_ports test] -to [get_ports g*] -path_delay max -sort_by_slack -group_path_count 1] 0]
if {$path_end ne ""} {
  set points [get_property $path_end points]
  puts "exit delay [format %.4f [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]] to [get_full_name [get_property $path_end endpoint]]"
}

# derate in force, from the worst paths' data delay with and without derates
proc data_delay {path_end} {
  set points [get_property $path_end points]
  expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 1] arrival]}
}

# The synchroniser's hop from flop to flop has no data delay to derate, so each side
# takes its worst path with more than 10 ps.
set worst {}
foreach side {max min} {
  foreach path_end [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 20 -endpoint_path_count 1] {
    set delay [data_delay $path_end]
    if {$delay > 0.01} {
      dict set worst $side [list [get_property $path_end startpoint] [get_property $path_end endpoint] $delay]
      break
    }
  }
}

unset_timing_derate
foreach {side name} {max late min early} {
  lassign [dict get $worst $side] start end derated
  set plain [data_delay [lindex [find_timing_paths -path_delay $side -from $start -to $end] 0]]
  puts "derate $name [format %.5f [expr {$derated / $plain}]] of [format %.4f $plain] ns"
}
