#!/usr/bin/env tclsh
# System model bench

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] system.tcl]

set interferer 1.6e9
set level -35
set lockStop 6e-6
set relockAt 5e-6
set relockStop 10e-6
set auxOff 0.5e-6
set sweepStep 10e6
set edgeDistance 2e6
set levels {-40 -38 -36 -34 -32 -30}

# Finer steps and a wider level range for the make target that records the long sweep
if {[info exists ::env(KAPLOCK_MODEL_SWEEP)] && $::env(KAPLOCK_MODEL_SWEEP) eq "long"} {
    set sweepStep 2e6
    set levels {}
    for {set dbm -45} {$dbm <= -25} {incr dbm} {
        lappend levels $dbm
    }
}

top::setup
system::check_builds
set vdd $top::vdd
set started [clock milliseconds]

# Fit the model at this corner
set fit [fit::all]
puts [format "fit took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
set channel [open [file join $top::folder fit.txt] w]
puts $channel $fit
close $channel

# Pump offset in lock at the tracking thresholds, as the model carries it
foreach {name threshold} {low th_track_lo high th_track_hi} {
    set share [expr {[dict get $fit $threshold] - 0.5}]
    set offset 0.0
    foreach power {3 2 1 0} {
        set offset [expr {$offset * $share + [dict get $fit pump_off_lock$power]}]
    }
    puts "pump_offset_${name}_ua = [format %.4f [expr {1e6 * $offset}]]"
}

set saves {v(supp) v(vtune) v(tank) v(env_re) v(env_im) v(osc_en) v(sense) v(locked) v(preset)}
foreach unit [system::units] {
    lappend saves v(bank$unit)
}

# One run from reset with band_select, returning lock time, final suppression, code and retries
proc from_reset {name gain frequencies levels auxSteps stop start} {
    global fit saves vdd
    set plot [system::run $name [dict create fit $fit gain $gain logic 1 stop $stop \
        fint $frequencies emf $levels aux_en $auxSteps save $saves]]
    set times [raw::vector $plot time]
    lassign [system::settling $times [raw::vector $plot v(supp)] $start] settle final settled
    set last [expr {[llength $times] - 1}]
    return [dict create plot $plot settle $settle final $final settled $settled code [system::code_at $plot $last] \
        retries [system::retries [raw::vector $plot v(osc_en)]] vtune [lindex [raw::vector $plot v(vtune)] end] \
        locked [expr {[lindex [raw::vector $plot v(locked)] end] > 0.5 * $vdd}]]
}
set release $system::resetRelease
set emf [system::emf $level]
set ghz [expr {$interferer / 1e9}]

# Trim: one run from reset at the middle code, then the code whose copy best matches the main
# path's interferer and its neighbours, keeping the most suppression
set first 7
set run [from_reset trim_$first $first [list $ghz] [list $emf] [list $vdd] $lockStop $release]
set tank [lindex [raw::vector [dict get $run plot] v(tank)] end]
set main [expr {[dict get $fit gm_mag] * $emf}]
set copies [lmap pair [dict get $fit gc] {expr {abs($main - [lindex $pair 0] * $tank)}}]
set predicted [lsearch -exact -real $copies [tcl::mathfunc::min {*}$copies]]
puts [format "gain code %d: tank %.3f V, predicted gain code %d" $first $tank $predicted]
set tried [dict create $first $run]
foreach gain [list [expr {$predicted - 1}] $predicted [expr {$predicted + 1}]] {
    if {$gain >= 0 && $gain <= 15 && ![dict exists $tried $gain]} {
        dict set tried $gain [from_reset trim_$gain $gain [list $ghz] [list $emf] [list $vdd] $lockStop $release]
    }
}
set best {}
dict for {gain run} $tried {
    puts [format "gain code %2d: suppression %.2f dB, bank code %d, vtune %.3f V%s" $gain [dict get $run final] \
        [dict get $run code] [dict get $run vtune] [expr {[dict get $run settled] && [dict get $run locked] ? "" : ", not settled and locked"}]]
    if {[dict get $run settled] && [dict get $run locked] && ($best eq "" || [dict get $run final] > [dict get $best final])} {
        set best [dict merge $run [dict create gain $gain]]
    }
}
if {$best eq ""} {
    error "the model locked at no gain code at 1.60 GHz"
}
set gain [dict get $best gain]
set bank [dict get $best code]
puts [format "trim: gain code %d, bank code %d, vtune %.3f V" $gain $bank [dict get $best vtune]]
puts "suppression_db = [format %.3f [dict get $best final]]"

# Lock time over the band and at each code edge of the search window
set frequencies {}
for {set f 1.50e9} {$f <= 1.70e9 + 1} {set f [expr {$f + $sweepStep}]} {
    lappend frequencies $f
}
foreach code [system::units] {
    foreach threshold [list [dict get $fit th_search_lo] [dict get $fit th_search_hi]] {
        set edge [expr {1e9 / sqrt([dict get $fit p_mid] + [dict get $fit p_span] * tanh(($threshold - [dict get $fit v_step]) / [dict get $fit v_width]) + [dict get $fit u] * $code)}]
        foreach f [list [expr {$edge - $edgeDistance}] [expr {$edge + $edgeDistance}]] {
            if {$f >= 1.50e9 && $f <= 1.70e9} {
                lappend frequencies $f
            }
        }
    }
}
set sweep {}
set lockTimes {}
set counts {}
foreach f [lsort -real $frequencies] {
    set name [format "lock_%.0f" [expr {$f / 1e6}]]
    set run [from_reset $name $gain [list [expr {$f / 1e9}]] [list $emf] [list $vdd] $lockStop $release]
    set settle [dict get $run settle]
    if {![dict get $run settled]} {
        set settle [expr {$lockStop - $release}]
    }
    puts [format "%.1f MHz: lock time %.2f us%s, suppression %.1f dB, bank code %d, retries %d" [expr {$f / 1e6}] \
        [expr {$settle * 1e6}] [expr {[dict get $run settled] ? "" : " (not settled by the end)"}] \
        [dict get $run final] [dict get $run code] [dict get $run retries]]
    lappend sweep [list $f $settle [dict get $run final] [dict get $run code] [dict get $run retries]]
    lappend lockTimes [list $f $settle]
    lappend counts [list $f [dict get $run retries]]
}
set worst [system::worst $lockTimes]
set retries [lindex [system::worst $counts] 1]
puts [format "worst lock time at %.1f MHz" [expr {[lindex $worst 0] / 1e6}]]
puts "lock_time_us = [format %.3f [expr {[lindex $worst 1] * 1e6}]]"
puts "post_lock_retries = $retries"

# Suppression over the level range at the trimmed gain code
set least {}
foreach dbm $levels {
    set run [from_reset level_$dbm $gain [list $ghz] [list [system::emf $dbm]] [list $vdd] $lockStop $release]
    puts [format "%d dBm: suppression %.2f dB" $dbm [dict get $run final]]
    lappend sweep [list level $dbm [dict get $run final]]
    if {$least eq "" || [dict get $run final] < $least} {
        set least [dict get $run final]
    }
}
puts "suppression_range_db = [format %.3f $least]"

# Relock after the interferer steps by 50 MHz and after aux_en is cycled
set stepped [expr {$ghz + 0.05}]
set run [from_reset relock_step $gain [list $ghz $relockAt $stepped] [list $emf] [list $vdd] $relockStop $relockAt]
puts [format "step to %.2f GHz: bank code %d, suppression %.1f dB" $stepped [dict get $run code] [dict get $run final]]
puts "relock_step_us = [format %.3f [expr {[dict get $run settled] ? [dict get $run settle] * 1e6 : ($relockStop - $relockAt) * 1e6}]]"
set back [expr {$relockAt + $auxOff}]
set run [from_reset relock_aux $gain [list $ghz] [list $emf] [list $vdd $relockAt 0 $back $vdd] $relockStop $back]
puts [format "aux_en cycled: bank code %d, suppression %.1f dB" [dict get $run code] [dict get $run final]]
puts "relock_aux_us = [format %.3f [expr {[dict get $run settled] ? [dict get $run settle] * 1e6 : ($relockStop - $back) * 1e6}]]"

# Loop gain in acquisition, along the ramp, at the sense step and in lock, at the trimmed codes,
# with the handover bench's timing so that its vtune at the end of acquisition compares
set acquireEnd 700e-9
set senseAt 1000e-9
set stop 3e-6
set plot [system::run handover [dict create fit $fit gain $gain logic 0 bank $bank stop $stop \
    fint [list $ghz] emf [list $emf] aux_en [list $vdd] osc_en [list 0 $acquireEnd $vdd] \
    sense [list 0 $senseAt $vdd] preset [list $vdd $release 0] save {v(supp) v(vtune) v(tank) v(env_re) v(env_im)}]]
set times [raw::vector $plot time]
puts "acquisition_vtune_v = [format %.4f [lindex [raw::vector $plot v(vtune)] [lsearch -sorted -real -bisect $times $acquireEnd]]]"
proc state_at {time} {
    global plot times
    set index [lsearch -sorted -real -bisect $times $time]
    return [list [lindex [raw::vector $plot v(vtune)] $index] \
        [list [lindex [raw::vector $plot v(env_re)] $index] [lindex [raw::vector $plot v(env_im)] $index]]]
}
set points [list acquisition 0 0 0 [expr {$acquireEnd - 10e-9}]]
# Points of the ramp by the tail's share of its final current, around the threshold at 1/m^2
set threshold [expr {1.0 / [dict get $fit m] ** 2}]
foreach tail [list [expr {0.5 * $threshold}] $threshold [expr {2 * $threshold}] 0.5 1.0] {
    set share [expr {[dict get $fit rho_t] + (1 - [dict get $fit rho_t]) * sqrt($tail)}]
    lappend points ramp_[format %.3f $tail] $vdd 0 $share [expr {$acquireEnd - log(1 - min($share, 0.999)) * [dict get $fit tau_ramp]}]
}
lappend points sense_step $vdd $vdd 1.0 [expr {$senseAt - 5e-9}] lock $vdd $vdd 1.0 [expr {$stop - 10e-9}]
set rampWorst {}
foreach {point oscillate track share moment} $points {
    lassign [state_at $moment] vctl envelope
    lassign [system::loop_gain loop_$point $fit [dict create bank $bank gain $gain fint $ghz emf $emf \
        osc_en $oscillate sense $track ramp $share vctl $vctl env $envelope]] frequencies ratios
    lassign [system::margin $frequencies $ratios] crossover margin
    set shown [expr {$crossover eq "" ? "none" : [format %.3f [expr {$crossover / 1e6}]]}]
    puts [format "%s: vtune %.3f V, crossover %s MHz, phase margin %.1f deg" $point $vctl $shown $margin]
    if {$point eq "lock"} {
        puts "loop_phase_margin_deg = [format %.2f $margin]"
        puts "crossover_lock_mhz = $shown"
    } elseif {$point in {acquisition sense_step}} {
        puts "margin_${point}_deg = [format %.2f $margin]"
        puts "crossover_${point}_mhz = $shown"
    } elseif {$rampWorst eq "" || $margin < $rampWorst} {
        set rampWorst $margin
    }
}
puts "margin_ramp_deg = [format %.2f $rampWorst]"

# One transistor cancellation at the model's bank code, preset and gain code
set tones [list $interferer $level 1.3e9 -60 1.9e9 -60]
set step 25e-12
set transistorSaves {v(out_p) v(out_n) v(xk.tankp) v(xk.tankn) v(vtune)}
set plot [top::run reference [dict create bank $bank gain 0 aux_en 0 osc_en 0 sense 0 preset 0 \
    tones $tones stop 150e-9 step $step save $transistorSaves]]
set main [tone::amplitude [raw::vector $plot time] [top::differential $plot out_p out_n] $interferer 50e-9 150e-9]
set vtune [dict get $best vtune]
foreach name {transistor retransistor} {
    set plot [top::run $name [dict create bank $bank gain $gain aux_en 1 osc_en 1 sense 1 preset 0 \
        tones $tones stop 700e-9 step $step save $transistorSaves ic [preset::initial $vtune]]]
    set times [raw::vector $plot time]
    set check [tone::lock_check $times [top::differential $plot xk.tankp xk.tankn] [raw::vector $plot v(vtune)] $interferer 500e-9 700e-9 [top::tracking_window]]
    if {[dict get $check locked]} {
        break
    }
    set vtune [lindex [raw::vector $plot v(vtune)] end]
}
# A transistor run that does not lock leaves the agreement unprinted, so that its row fails
# while the model's own rows keep their figures
if {![dict get $check locked]} {
    puts "the transistor run at bank code $bank and gain code $gain did not lock, so no agreement is printed"
} else {
    set residualPhasor [tone::amplitude $times [top::differential $plot out_p out_n] $interferer 500e-9 700e-9]
    set residual [tone::magnitude $residualPhasor]
    set measured [figures::suppression_db [tone::magnitude $main] $residual]
    lassign [figures::ratio $residualPhasor $main] real imaginary
    set copy [list [expr {1.0 - $real}] [expr {-$imaginary}]]
    puts [format "transistors: copy %.3f dB and %.2f degrees against the main path" [figures::db [tone::magnitude $copy]] [tone::phase_deg $copy]]
    puts "copy_phase_transistor_deg = [format %.3f [tone::phase_deg $copy]]"

    # The model's copy against its main path at the trimmed codes
    set envelope [list [lindex [raw::vector [dict get $best plot] v(env_re)] end] [lindex [raw::vector [dict get $best plot] v(env_im)] end]]
    lassign [lindex [dict get $fit gc] $gain] copyMagnitude copyPhase
    set radians [expr {acos(-1) / 180}]
    set copyGain [list [expr {$copyMagnitude * cos($copyPhase * $radians)}] [expr {$copyMagnitude * sin($copyPhase * $radians)}]]
    set mainGain [list [expr {[dict get $fit gm_mag] * $emf * cos([dict get $fit gm_ph] * $radians)}] [expr {[dict get $fit gm_mag] * $emf * sin([dict get $fit gm_ph] * $radians)}]]
    lassign [figures::ratio [figures::product $copyGain $envelope] $mainGain] real imaginary
    set modelCopy [list [expr {-$real}] [expr {-$imaginary}]]
    puts [format "model: copy %.3f dB and %.2f degrees against the main path" [figures::db [tone::magnitude $modelCopy]] [tone::phase_deg $modelCopy]]
    puts "copy_phase_model_deg = [format %.3f [tone::phase_deg $modelCopy]]"
    puts [format "transistors: suppression %.2f dB at bank code %d, gain code %d; model %.2f dB" $measured $bank $gain [dict get $best final]]
    puts "suppression_error_db = [format %.3f [expr {abs([dict get $best final] - $measured)}]]"
}

# Sweep results for the datasheet's plots
set channel [open [file join $top::folder model_sweep.txt] w]
foreach row $sweep {
    puts $channel $row
}
close $channel
puts [format "model bench took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
