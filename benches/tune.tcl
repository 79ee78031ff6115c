#!/usr/bin/env tclsh
# Tuning, start-up and lock-range bench

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] preset.tcl]

top::setup
set vdd $top::vdd
set settleCode 12e-9
set measure 16e-9
set step 10e-12
set saves {v(xk.tankp) v(xk.tankn)}

# Step every code through both thresholds in one free-running run
set levels [list [expr {$preset::low * $vdd}] [expr {$preset::high * $vdd}]]
set time 150e-9
set vtunePoints [list 0 [lindex $levels 0]]
set bankSteps {}
set windows {}
for {set code 0} {$code <= 15} {incr code} {
    foreach level $levels {
        lappend vtunePoints [format %.5g $time] [lindex $vtunePoints end] [format %.5g [expr {$time + 0.5e-9}]] $level
        set time [expr {$time + $settleCode}]
        lappend windows $code $time [expr {$time + $measure}]
        set time [expr {$time + $measure}]
    }
    lappend bankSteps $time
}
set stop $time

# Bank bits rise one by one at the end of each code's dwell
set settings [dict create bank 0 gain 0 aux_en 1 osc_en 1 sense 0 preset 0 vtune [join $vtunePoints { }] \
    ic [list xk.tankp [expr {$vdd + 0.02}] xk.tankn [expr {$vdd - 0.02}]] stop $stop step $step save $saves]
set bankWaves {}
for {set unit 0} {$unit < 15} {incr unit} {
    dict set settings bank_steps $unit [list 0 0 [lindex $bankSteps $unit] 1]
}
set plot [top::run tuning $settings]
set times [raw::vector $plot time]
set tank [top::differential $plot xk.tankp xk.tankn]
set ranges [dict create]
foreach {code from to} $windows {
    dict lappend ranges $code [expr {1.0 / [tone::period $times $tank $from $to]}]
}
dict for {code pair} $ranges {
    puts [format "code %2d: %.4f to %.4f GHz" $code {*}[lmap f $pair {expr {$f / 1e9}}]]
}
set cover [figures::tuning $ranges]
puts "f_min_ghz = [format %.4f [expr {[dict get $cover f_min] / 1e9}]]"
puts "f_max_ghz = [format %.4f [expr {[dict get $cover f_max] / 1e9}]]"
puts "overlap_mhz = [format %.2f [expr {[dict get $cover overlap] / 1e6}]]"

# Start-up from osc_en at the extreme codes
set worst 0
foreach code {0 15} {
    set stop 400e-9
    set plot [top::run startup_$code [dict create bank $code gain 0 aux_en 1 osc_en {0 0 20e-9 1} sense 0 preset 0 \
        vtune "0 [expr {0.5 * $vdd}]" ic [list xk.tankp [expr {$vdd + 0.02}] xk.tankn [expr {$vdd - 0.02}]] \
        stop $stop step $step save $saves]]
    set times [raw::vector $plot time]
    set tank [top::differential $plot xk.tankp xk.tankn]
    set final [tone::envelope_at $times $tank [expr {$stop - 20e-9}] $stop]
    set reached [tone::first_reaching $times $tank [expr {0.9 * $final}]]
    set startup [expr {($reached - 20e-9) * 1e9}]
    puts [format "code %d: final amplitude %.3f V, 90%% after %.1f ns" $code $final $startup]
    set worst [expr {max($worst, $startup)}]
}
puts "startup_ns = [format %.2f $worst]"
