# LIBRARY AND DESIGN
read_liberty $::env(CHECK_LIBERTY)
read_db $::env(CHECK_ODB)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(CONVERSION_CONTROL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
extract_parasitics -ext_model_file $::env(RCX_RULES)

# SETUP CHECKS
# Every check but the input delay, which rst_n has none of by its false path.
sta::redirect_string_begin
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
set setup_text [sta::redirect_string_end]
set setup_warnings [regexp -all -line {^Warning} $setup_text]
puts $setup_text

# ELECTRICAL LIMITS
# max_fanout_violation_count crashes in CheckFanouts::check unless a limit was asked for first,
# so each limit is read before its count.
sta::max_slew_check_limit
sta::max_capacitance_check_limit
sta::max_fanout_check_limit
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
report_check_types -max_slew -max_capacitance -max_fanout

# ANTENNAS
set antennas [check_antennas]

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

# REPORT
set report [open $::env(CHECK_REPORT) w]
puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $report "max_slew = $slew"
puts $report "max_capacitance = $capacitance"
puts $report "max_fanout = $fanout"
puts $report "antennas = $antennas"
puts $report "setup_warnings = $setup_warnings"
close $report
