# Routed timing at one corner

foreach name {TIMING_ODB TIMING_SDC TIMING_LIBERTY TIMING_RULES TIMING_WORK TIMING_ANTENNAS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ERROR: $name is not set"
        exit 1
    }
}
foreach name {TIMING_ODB TIMING_SDC TIMING_LIBERTY TIMING_RULES} {
    if {![file exists $::env($name)]} {
        puts "ERROR: $name names a missing file, $::env($name)"
        exit 1
    }
}

# Load the routed design at this corner alone
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract the routed wires
set spef [file join $::env(TIMING_WORK) band_select.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $spef
read_spef $spef
report_parasitic_annotation

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures for the flow script
puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"

# Check antennas once, since they do not depend on the corner
if {$::env(TIMING_ANTENNAS)} {
    set antennas [check_antennas -report_file [file join $::env(TIMING_WORK) antennas.log]]
    puts "figure antenna_violations $antennas"
}
