# ----------------------------------------------------------------------------
# corner_slack.tcl  Routed slack of denro_trim at one corner
# ----------------------------------------------------------------------------

foreach name {CORNER_LIB FINAL_ODB SDC_FILE RCX_RULES RC_SCALE REPORT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

set scale  $::env(RC_SCALE)
set report $::env(REPORT_DIR)

# ----------------------------------------------------------------------------
# Design and constraints
# ----------------------------------------------------------------------------

read_liberty $::env(CORNER_LIB)
read_db      $::env(FINAL_ODB)
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

# The platform's OpenRCX rules are nominal, so every part of the extracted RC
# is scaled to stand for the wiring corner that goes with this cell corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $report/final.spef
read_spef  $report/final.spef

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

check_setup -verbose > $report/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $report/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $report/hold.rpt

set antenna_nets [check_antennas -report_file $report/antenna.rpt]

puts "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "antenna_nets = $antenna_nets"
