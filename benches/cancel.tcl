#!/usr/bin/env tclsh
# Cancellation bench

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] preset.tcl]

# Interferer at 1.60 GHz unless a make target that moves it sets another
set interferer 1.6e9
if {[info exists ::env(KAPLOCK_INTERFERER_HZ)]} {
    set interferer $::env(KAPLOCK_INTERFERER_HZ)
    if {![string is double -strict $interferer] || $interferer < 1e9 || $interferer > 2e9} {
        error "KAPLOCK_INTERFERER_HZ is $interferer, not a frequency in hertz within the band"
    }
}
set desired 1.3e9
set upper 1.9e9
set tones [list $interferer -35 $desired -60 $upper -60]
# The locked loop must be still 400 ns after its preset
set settle 400e-9
set window 200e-9
set referenceSettle 50e-9
set referenceWindow 100e-9
set step 25e-12
set firstTrim 8
set periodTolerance 1e-4

top::setup
set vdd $top::vdd
set tracking [top::tracking_window]
set saves {v(out_p) v(out_n) v(xk.tankp) v(xk.tankn) v(vtune) i(vdd)}

# Neighbours of the chosen code only at the nominal typical run
set nominal [expr {$::env(SIGNOFF_CORNER) eq "tt" && ![top::mismatch]}]

# Find the code and vtune of the interferer from free-running runs
lassign [preset::find $interferer] code vtune
puts [format "interferer %.4f GHz, preset: code %d, vtune %.3f V" [expr {$interferer / 1e9}] $code $vtune]

# Measure the interferer with the injection path off
set stop [expr {$referenceSettle + $referenceWindow}]
set plot [top::run reference [dict create bank $code gain 0 aux_en 0 osc_en 0 sense 0 preset 0 \
    tones $tones stop $stop step $step save $saves]]
set out [top::differential $plot out_p out_n]
set time [raw::vector $plot time]
set start [expr {$stop - $referenceWindow}]
set main [tone::amplitude $time $out $interferer $start $stop]
puts [format "reference: interferer %.3f mV at the output, desired %.3f mV" \
    [expr {1e3 * [tone::magnitude $main]}] [expr {1e3 * [tone::magnitude [tone::amplitude $time $out $desired $start $stop]]}]]

# Complex gain of injection_buffer at every code
set gains [top::buffer_gains $interferer]
puts "buffer gains (dB): [join [lmap gain $gains {format %.2f [figures::db [tone::magnitude $gain]]}] { }]"

# Run locked at one gain code and check the lock before any DFT
proc locked_run {gain} {
    global code vtune tones settle window step saves interferer main results periodTolerance tracking reruns
    if {[dict exists $results $gain]} {
        return [dict get $results $gain]
    }
    set stop [expr {$settle + $window}]
    set start [expr {$stop - $window}]

    # A run whose tank follows the interferer but whose vtune still moves is run once more
    # from where it ended. This is a fall-back, counted in reruns: the loop should settle in the first.
    foreach name [list locked_$gain relocked_$gain] {
        set plot [top::run $name [dict create bank $code gain $gain aux_en 1 osc_en 1 sense 1 preset 0 \
            tones $tones stop $stop step $step save $saves ic [preset::initial $vtune]]]
        set time [raw::vector $plot time]
        set tank [top::differential $plot xk.tankp xk.tankn]
        set check [tone::lock_check $time $tank [raw::vector $plot v(vtune)] $interferer $start $stop $tracking $periodTolerance]
        puts [format "%s: period error %.2e, vtune span %.2f mV, final vtune %.3f V" $name [dict get $check period_error] \
            [expr {1e3 * [dict get $check vtune_span]}] [dict get $check vtune_end]]
        if {[dict get $check locked] || [dict get $check period_error] > $periodTolerance || [dict get $check still]} {
            break
        }
        if {$name eq "locked_$gain"} {
            puts "rerun: vtune still moved at gain code $gain, so the run is repeated from its final vtune"
            lappend reruns $gain
        }
        set vtune [dict get $check vtune_end]
    }
    if {![dict get $check in_window]} {
        error [format "vtune ended at %.3f V, outside the tracking window (%.3f to %.3f V), at gain code %d, so no figure is printed" \
            [dict get $check vtune_end] {*}$tracking $gain]
    }
    if {![dict get $check locked]} {
        error "the oscillator did not lock at gain code $gain, so no figure is printed"
    }
    set out [top::differential $plot out_p out_n]
    set residual [tone::amplitude $time $out $interferer $start $stop]
    lassign [figures::ratio $residual $main] real imaginary
    set copy [list [expr {1.0 - $real}] [expr {-$imaginary}]]
    puts [format "locked_%d: copy %.2f dB and %.1f degrees against the main path" $gain [figures::db [tone::magnitude $copy]] [tone::phase_deg $copy]]

    # Preset the next runs where this one locked
    set vtune [tone::mean {*}[tone::window $time [raw::vector $plot v(vtune)] $start $stop]]
    dict set results $gain [dict create plot $plot start $start stop $stop residual $residual copy $copy final [dict get $check vtune_end]]
    return [dict get $results $gain]
}
set reruns {}
set results [dict create]

# Trim from one locked run and the buffer's gains, then again from the predicted code,
# because the buffer's steps in place differ from the block's by up to a third
set trimmed [list $firstTrim]
set current $firstTrim
for {set pass 0} {$pass < 2} {incr pass} {
    set trim [figures::trim_from_gains $current [dict get [locked_run $current] copy] $gains]
    set predicted [dict get $trim code]
    puts [format "trim from code %d: code %d, predicted residual %.1f dB" $current $predicted [figures::db [dict get $trim residual]]]
    if {$predicted in $trimmed} {
        break
    }
    locked_run $predicted
    lappend trimmed $predicted
    set current $predicted
}

# Keep the code with the most suppression, and run its neighbours at the nominal typical run
proc suppression_of {gain} {
    global main
    return [figures::suppression_db [tone::magnitude $main] [tone::magnitude [dict get [locked_run $gain] residual]]]
}
set chosen [lindex $trimmed 0]
foreach gain $trimmed {
    set suppression($gain) [suppression_of $gain]
    puts [format "code %d: suppression %.2f dB" $gain $suppression($gain)]
    if {$suppression($gain) > $suppression($chosen)} {
        set chosen $gain
    }
}
if {$nominal} {
    foreach gain [list [expr {$chosen - 1}] [expr {$chosen + 1}]] {
        if {$gain >= 0 && $gain <= 15 && ![info exists suppression($gain)]} {
            set suppression($gain) [suppression_of $gain]
            puts [format "code %d: suppression %.2f dB" $gain $suppression($gain)]
        }
    }
}

# Figures of the chosen code
set run [locked_run $chosen]
set plot [dict get $run plot]
set time [raw::vector $plot time]
set out [top::differential $plot out_p out_n]
set start [dict get $run start]
set stop [dict get $run stop]
set emf [expr {2 * [top::emf_per_side -60]}]
set supply [lmap current [raw::vector $plot i(vdd)] {expr {-$current}}]
lassign [tone::window $time $supply $start $stop] cutTimes cutSupply

puts "suppression_db = [format %.3f $suppression($chosen)]"
foreach gain [list [expr {$chosen - 1}] [expr {$chosen + 1}]] name {suppression_below_db suppression_above_db} {
    if {[info exists suppression($gain)]} {
        puts "$name = [format %.3f $suppression($gain)]"
    }
}
puts "gain_1p3_db = [format %.3f [figures::gain_db [tone::magnitude [tone::amplitude $time $out $desired $start $stop]] $emf]]"
puts "gain_1p9_db = [format %.3f [figures::gain_db [tone::magnitude [tone::amplitude $time $out $upper $start $stop]] $emf]]"
puts "power_mw = [format %.3f [expr {1e3 * $vdd * [tone::mean $cutTimes $cutSupply]}]]"
puts "copy_phase_deg = [format %.2f [tone::phase_deg [dict get $run copy]]]"
puts "vtune_v = [format %.4f [dict get $run final]]"
puts "reruns = [llength $reruns]"
if {[llength $reruns]} {
    puts "reruns at gain codes [join $reruns {, }]"
}
puts "trim_code = $chosen"
puts "locked = 1"
