read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# derate in force, from the worst paths' data delay with and without derates
proc data_delay {path_end} {
  set points [get_property $path_end points]
  expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 1] arrival]}
}

set worst {}
foreach side {max min} {
  set path_end [lindex [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1] 0]
  dict set worst $side [list [get_property $path_end startpoint] [get_property $path_end endpoint] [data_delay $path_end]]
}

unset_timing_derate
foreach {side name} {max late min early} {
  lassign [dict get $worst $side] start end derated
  set plain [data_delay [lindex [find_timing_paths -path_delay $side -from $start -to $end] 0]]
  puts "derate $name [format %.5f [expr {$derated / $plain}]] of [format %.4f $plain] ns"
}
