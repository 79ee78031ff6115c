#!/usr/bin/env tclsh
# Flow report tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests flow]
file mkdir $work
source [file join $root tests harness.tcl]
set names {setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations antenna_violations}

# Write a case from lines of text
proc write_case {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

puts "reading the router's DRC reports"

check drc_clean {
    expect_near "clean report" [flow::drc_count [file join $cases flow_drc_clean.rpt]] 0 0
}
check drc_three {
    expect_near "three violations" [flow::drc_count [file join $cases flow_drc_three.rpt]] 3 0
}
check drc_missing {
    expect_error "missing report" {flow::drc_count [file join $cases flow_drc_absent.rpt]} "no DRC report*"
}
check drc_garbled {
    expect_error "garbled report" {flow::drc_count [file join $cases flow_drc_garbled.rpt]} "unparsed line 1 *"
}
check drc_truncated {
    set path [write_case drc_truncated.rpt "\tsrcs: net:_181_ net:net47\n"]
    expect_error "report without its first line" {flow::drc_count $path} "unparsed line 1 *"
}

puts "reading the timing logs"

check timing_slow {
    set figures [flow::figures [file join $cases flow_timing_slow.log] $names]
    expect_near "slow setup slack" [dict get $figures setup_slack_ns] 13.0878 1e-3
    expect_near "slow hold slack" [dict get $figures hold_slack_ns] 0.2626 1e-3
    expect_near "slow antenna violations" [dict get $figures antenna_violations] 0 0
}
check timing_negative {
    set text [string map {"setup_slack_ns 13.087757914530366" "setup_slack_ns -0.4125"} [read_case flow_timing_slow.log]]
    set figures [flow::figures [write_case negative.log $text] $names]
    expect_near "negative setup slack" [dict get $figures setup_slack_ns] -0.4125 1e-6
}
check timing_missing {
    expect_error "log without hold slack" {flow::figures [file join $cases flow_timing_missing.log] $names} \
        "figure hold_slack_ns missing*"
}
check timing_absent {
    expect_error "absent log" {flow::figures [file join $cases flow_timing_absent.log] $names} "no timing log*"
}
check timing_error {
    expect_error "log with a tool error" {flow::figures [file join $cases flow_timing_error.log] $names} "tool error*"
}
check timing_unconstrained {
    set text [string map {"setup_slack_ns 13.087757914530366" "setup_slack_ns 1e+30"} [read_case flow_timing_slow.log]]
    expect_error "log with no timed path" {flow::figures [write_case unconstrained.log $text] $names} "*not a finite number*"
}
check timing_twice {
    set text [read_case flow_timing_slow.log]
    expect_error "log printed twice" {flow::figures [write_case twice.log $text$text] $names} "*printed twice*"
}

puts "adding up the violations"

set slow [dict create slew_violations 2 capacitance_violations 0 fanout_violations 4]
set fast [dict create slew_violations 0 capacitance_violations 5 fanout_violations 0]
check violations_sum {
    expect_near "slow then fast" [flow::violations 3 1 [list $slow $fast]] 15 0
    expect_near "fast then slow" [flow::violations 3 1 [list $fast $slow]] 15 0
}
check violations_garbled {
    dict set fast fanout_violations -1
    expect_error "negative count" {flow::violations 0 0 [list $slow $fast]} "fanout_violations is not a count*"
    expect_error "antenna count" {flow::violations 0 x [list $slow]} "antenna count is not a count*"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
