# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of denro_trim
# ----------------------------------------------------------------------------

current_design denro_trim

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set ref_period 7.8125

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.20 [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set async_inputs [get_ports {rst_n osc_clk start slope_search code_stored[*] slope_stored[*] count_stored[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The asynchronous inputs land on two-flop synchronisers or reach trim and
# slope only through their output selects. slope_search and count_stored are
# steady before start rises and are registered when the synchronised start
# is seen. Each input gets clk_ref at zero delay so that it has a clock, and
# a bound on wire and logic delay in place of the clocked budget, with no
# hold check.
set_input_delay 0.0 -clock clk_ref $async_inputs
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# No clock samples trim or slope in the summer. From the clock edge they are
# bounded to one reference period, far inside the two oscillator cycles that
# the search skips after each code change, and have no hold check.
set trim_outputs [get_ports {trim[*] slope[*]}]
set_output_delay 0.0 -clock clk_ref $trim_outputs
set_max_delay $ref_period -to $trim_outputs
set_false_path -hold -to $trim_outputs

# The other outputs leave 2 ns of the period to a clk_ref register in
# the tester or the consumer.
set status_outputs {}
foreach port [all_outputs] {
    set name [get_full_name $port]
    if {![string match {trim\[*} $name] && ![string match {slope\[*} $name]} {
        lappend status_outputs $port
    }
}
set_output_delay -clock clk_ref -max 2.0 $status_outputs
set_output_delay -clock clk_ref -min 0.0 $status_outputs
