#!/usr/bin/env tclsh
# Handover bench: acquisition on node A, tail ramp, lock on the residual

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] preset.tcl]

# Interferer at 1.60 GHz unless the make target that sweeps it sets another
set interferer 1.6e9
if {[info exists ::env(KAPLOCK_INTERFERER_HZ)]} {
    set interferer $::env(KAPLOCK_INTERFERER_HZ)
}
set tones [list $interferer -35 1.3e9 -60]
set window 200e-9
set step 25e-12
set release 100e-9
set rampStart 700e-9
set senseRise 1000e-9
set stop 1700e-9

# Gain code found by the cancel bench at typical
set gain 7

top::setup
set saves {v(out_p) v(out_n) v(xk.tankp) v(xk.tankn) v(vtune)}

# Bank code of 1.60 GHz from free-running runs, standing in for band_select
lassign [preset::find $interferer] code -
puts "interferer [expr {$interferer / 1e9}] GHz, bank code $code, gain code $gain"

# Reference with the injection path off
set referenceStop [expr {100e-9 + $window}]
set plot [top::run reference [dict create bank $code gain $gain aux_en 0 osc_en 0 sense 0 preset 0 \
    tones $tones stop $referenceStop step $step save $saves]]
set main [tone::magnitude [tone::amplitude [raw::vector $plot time] [top::differential $plot out_p out_n] \
    $interferer [expr {$referenceStop - $window}] $referenceStop]]

# Preset, acquisition, ramp and lock in one run
set plot [top::run handover [dict create bank $code gain $gain aux_en 1 osc_en [list 0 0 $rampStart 1] \
    sense [list 0 0 $senseRise 1] preset [list 0 1 $release 0] tones $tones stop $stop step $step save $saves]]
set time [raw::vector $plot time]
set tank [top::differential $plot xk.tankp xk.tankn]
set vtune [raw::vector $plot v(vtune)]
foreach moment [list $release $rampStart $senseRise $stop] {
    set index [lsearch -sorted -real -bisect $time $moment]
    puts [format "vtune at %.0f ns: %.4f V" [expr {$moment * 1e9}] [lindex $vtune $index]]
}

# One tone within 200 MHz of the interferer and lock, then suppression
set start [expr {$stop - $window}]
set others [expr {-[tone::largest_other_db $time $tank $interferer $start $stop 200e6]}]
set check [tone::lock_check $time $tank $vtune $interferer $start $stop [top::tracking_window]]
puts [format "tank: others %.1f dB down, period error %.2e, vtune span %.2f mV, final vtune %.3f V" $others \
    [dict get $check period_error] [expr {1e3 * [dict get $check vtune_span]}] [dict get $check vtune_end]]
set residual [tone::magnitude [tone::amplitude $time [top::differential $plot out_p out_n] $interferer $start $stop]]
puts "tank_others_db = [format %.2f $others]"
puts "locked = [dict get $check locked]"
if {![dict get $check locked]} {
    error "the oscillator did not lock after the handover, so no suppression is printed"
}
puts "suppression_db = [format %.3f [figures::suppression_db $main $residual]]"
