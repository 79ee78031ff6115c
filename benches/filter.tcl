#!/usr/bin/env tclsh
# Loop filter bench: the block alone, its zero, its preset and what it leaks into vtune with the
#   preset low over the tracking window. The same runs feed the system model's fit.

source [file join [file dirname [info script]] model_fit.tcl]

# Tracking window, as a share of vdd
set trackLow 0.2
set trackHigh 0.8

top::setup
fit::loop_filter
set values $fit::values

# Zero of R1 with C1
set zero [expr {1.0 / (2 * $fit::pi * [dict get $values r1] * [dict get $values c1_value])}]

# Largest leak over the tracking window, from the fitted cubic in vtune/vdd - 0.5
set worst 0.0
for {set i 0} {$i <= 60} {incr i} {
    set x [expr {$trackLow + ($trackHigh - $trackLow) * $i / 60.0 - 0.5}]
    set leak 0.0
    foreach power {0 1 2 3} {
        set leak [expr {$leak + [dict get $values filter_leak$power] * $x ** $power}]
    }
    set worst [expr {max($worst, abs($leak))}]
}
puts [format "zero_mhz = %.6g" [expr {$zero / 1e6}]]
puts [format "preset_share = %.6g" [dict get $values v_preset]]
puts [format "leak_na = %.6g" [expr {$worst * 1e9}]]
