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

set async_inputs [get_ports {rst_n osc_clk start code_stored[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The asynchronous inputs land on two-flop synchronisers, or reach trim only
# through its output select. Each gets clk_ref at zero delay so that it has
# a clock, and a bound on wire and logic delay in place of the clocked
# budget, with no hold check.
set_input_delay 0.0 -clock clk_ref $async_inputs
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# No clock samples trim in the DAC. From the clock edge it is bounded to one
# reference period, far inside the two oscillator cycles that the search
# skips after each code change, and it has no hold check.
set trim_outputs [get_ports {trim[*]}]
set_output_delay 0.0 -clock clk_ref $trim_outputs
set_max_delay $ref_period -to $trim_outputs
set_false_path -hold -to $trim_outputs

# The other outputs leave 2 ns of the period to a clk_ref register in
# the tester or the consumer.
set status_outputs {}
foreach port [all_outputs] {
    if {![string match {trim\[*} [get_full_name $port]]} {
        lappend status_outputs $port
    }
}
set_output_delay -clock clk_ref -max 2.0 $status_outputs
set_output_delay -clock clk_ref -min 0.0 $status_outputs
