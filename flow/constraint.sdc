current_design ctrl

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each gate line drives one buffer and one inverter of the drivers, sized by its
# bit (x2 to x16, and x8 for the reference lines): their input capacitance at
# the fast corner, the larger, plus 5 fF of wire.
foreach {first load} {0 0.014 4 0.021 8 0.039 12 0.070 16 0.039} {
  foreach array {0 20} {
    for {set line 0} {$line < 4} {incr line} {
      set_load $load [get_ports "g\[[expr {$array + $first + $line}]\]"]
    }
  }
}
set_load 0.01 [get_ports {state* reading* done}]

# Before the tree this is -clock clk; once it is built, the delays count from
# the register whose clock arrival is nearest the mean (signoff's procedures,
# found by flow/run.sh).
source $::env(SIGNOFF_SDC_TCL)
set outside [at_mean_arrival clk]

# Inputs are budgeted as if a register on clk sent them (0.4 ns, about its
# clock-to-output at the slow corner). The gate lines meet no register, only
# the drivers' one buffer stage, so they keep 0.2 ns.
set_input_delay {*}$outside [expr {0.2 * $clk_period}] $inputs
set_output_delay {*}$outside [expr {0.1 * $clk_period}] [get_ports g*]
set_output_delay {*}$outside [expr {0.2 * $clk_period}] [get_ports {state* reading* done}]

# test clears the reset synchroniser asynchronously, and its release reaches the
# sequencer only through the synchroniser's two flops, so the path from test to
# their reset pins is false. rst_n into the same pins keeps its input delay.
set_false_path -from [get_ports test] -to [all_registers -async_pins]
