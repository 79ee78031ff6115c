#!/usr/bin/env tclsh
# band_select through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
set flowDir [file join $root flow]
source [file join $flowDir reports.tcl]

proc fail {message} {
    puts "flow: FAIL $message"
    exit 1
}

# Find the kit and the stock flow
foreach {name fallback} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        set ::env($name) $fallback
    }
}
set flowHome $::env(FLOW_HOME)
set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
set corners [dict create \
    slow [dict create liberty sky130_fd_sc_hd__ss_100C_1v60.lib rules rules.openrcx.sky130A.max.calibre rc max] \
    fast [dict create liberty sky130_fd_sc_hd__ff_n40C_1v95.lib rules rules.openrcx.sky130A.min.calibre rc min]]

# Check the tools, the flow and the inputs
foreach tool {openroad yosys klayout make} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
if {![file exists [file join $flowHome Makefile]]} {
    fail "no ORFS Makefile in $flowHome"
}
set rtl [file join $root rtl band_select.sv]
set inputs [list $rtl [file join $flowDir config.mk] [file join $flowDir constraint.sdc] \
    [file join $flowDir post_cts.tcl] [file join $flowDir timing.tcl]]
dict for {corner settings} $corners {
    lappend inputs [file join $libraries [dict get $settings liberty]] [file join $rules [dict get $settings rules]]
}
foreach path $inputs {
    if {![file exists $path]} {
        fail "missing input $path"
    }
}

# Start from an empty work folder in the run folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
set work [file join $run orfs]
file delete -force $work
file mkdir $work
set results [file join $work results sky130hd band_select base]
set reports [file join $work reports sky130hd band_select base]

# Run the flow to the routed design on one thread
set makeLog [file join $run make.log]
puts "flow: running ORFS on band_select in $work, log in $makeLog"
unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS)
cd $work
if {[catch {exec make -j1 -f [file join $flowHome Makefile] \
        DESIGN_CONFIG=[file join $flowDir config.mk] FLOW_HOME=$flowHome WORK_HOME=$work NUM_CORES=1 \
        finish >& $makeLog} message]} {
    puts [exec tail -n 20 $makeLog]
    fail "the flow stopped: [lindex [split $message \n] 0]"
}
cd $root
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    fail "the flow wrote no $odb"
}
puts "flow: routed design in $odb"

# Time the routed design at each corner alone
set names {setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations}
set timed {}
dict for {corner settings} $corners {
    set log [file join $run timing_$corner.log]
    set ::env(TIMING_ODB) $odb
    set ::env(TIMING_SDC) [file join $flowDir constraint.sdc]
    set ::env(TIMING_LIBERTY) [file join $libraries [dict get $settings liberty]]
    set ::env(TIMING_RULES) [file join $rules [dict get $settings rules]]
    set ::env(TIMING_WORK) [file join $run timing_$corner]
    set ::env(TIMING_ANTENNAS) [expr {$corner eq "slow"}]
    file mkdir $::env(TIMING_WORK)
    puts "flow: timing at the $corner corner, log in $log"
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $flowDir timing.tcl] >& $log} message]} {
        fail "openroad stopped at the $corner corner: [lindex [split $message \n] 0]"
    }
    set wanted $names
    if {$corner eq "slow"} {
        lappend wanted antenna_violations
    }
    if {[catch {flow::figures $log $wanted} figures]} {
        fail $figures
    }
    dict set timed $corner $figures
}

# Count the routing violations
if {[catch {flow::drc_count [file join $reports 5_route_drc.rpt]} drc]} {
    fail $drc
}
set antennas [dict get $timed slow antenna_violations]
if {[catch {flow::violations $drc $antennas [dict values $timed]} violations]} {
    fail $violations
}

# Print the figures
dict for {corner figures} $timed {
    set settings [dict get $corners $corner]
    puts "corner $corner: [file rootname [dict get $settings liberty]], [dict get $settings rc] RC, derate 0.95 early and 1.05 late"
    puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
    puts [format "electrical violations at %s: slew %d, capacitance %d, fanout %d" $corner \
        [dict get $figures slew_violations] [dict get $figures capacitance_violations] [dict get $figures fanout_violations]]
}
puts "routing DRC violations $drc, antenna violations $antennas"
puts "violations = $violations"
