#!/usr/bin/env tclsh
# Loop filter bench

source [file join [file dirname [info script]] model_fit.tcl]

# The block alone, from the runs that feed the model's fit
top::setup
fit::loop_filter
set values $fit::values

# Zero of R1 with C1
set zero [expr {1.0 / (2 * $fit::pi * [dict get $values r1] * [dict get $values c1_value])}]

# Largest leak into vtune with the preset low over the tracking window, from the model's cubic
#   in vtune/vdd - 0.5. The cubic reads low at the window's top at ff_hot, 0.46 against 0.66 nA measured.
lassign $top::tracking low high
set worst 0.0
for {set i 0} {$i <= 60} {incr i} {
    set x [expr {$low + ($high - $low) * $i / 60.0 - 0.5}]
    set leak 0.0
    foreach power {0 1 2 3} {
        set leak [expr {$leak + [dict get $values filter_leak$power] * $x ** $power}]
    }
    set worst [expr {max($worst, abs($leak))}]
}

puts [format "zero_mhz = %.6g" [expr {$zero / 1e6}]]
puts [format "preset_share = %.6g" [dict get $values v_preset]]
puts [format "leak_na = %.6g" [expr {$worst * 1e9}]]
