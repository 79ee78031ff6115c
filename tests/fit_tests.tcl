#!/usr/bin/env tclsh
# Tests of the model's fitting helpers

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas fit.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1)}]

# Complex pair of a magnitude and a phase in degrees
proc polar {magnitude degrees} {
    global pi
    return [list [expr {$magnitude * cos($degrees * $pi / 180)}] [expr {$magnitude * sin($degrees * $pi / 180)}]]
}

# Lorentzian tank per node A, with the tail's share of the loss taken off by margin
proc lorentzian {frequencies centre half peak phase {margin 0}} {
    global pi
    lassign [polar $peak $phase] hr hi
    return [lmap f $frequencies {
        set dr [expr {1.0 - $margin}]
        set di [expr {($f - $centre) / $half}]
        set norm [expr {$dr * $dr + $di * $di}]
        list [expr {($hr * $dr + $hi * $di) / $norm}] [expr {($hi * $dr - $hr * $di) / $norm}]
    }]
}

puts "numbers and least squares"
check number {
    expect_near "a plain number" [fit::number x 1.5] 1.5 0
    expect_error "a word" {fit::number x abc} "*not a finite number*"
    expect_error "NaN" {fit::number x NaN} "*not a finite number*"
    expect_error "Inf" {fit::number x Inf} "*not a finite number*"
}
check least_squares_line {
    set xs {0 1 2 3 4}
    lassign [fit::least_squares [lmap x $xs {list 1.0 $x}] [lmap x $xs {expr {2.0 - 3.0 * $x}}]] line residual
    expect_near intercept [lindex $line 0] 2.0 1e-12
    expect_near slope [lindex $line 1] -3.0 1e-12
    expect_near residual $residual 0 1e-12
}
check least_squares_refusals {
    expect_error "dependent columns" {fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "*dependent*"
    expect_error "a garbled entry" {fit::least_squares {{1 0} {1 x} {1 2}} {1 2 3}} "*not a finite number*"
    expect_error "too few values" {fit::least_squares {{1 0 0}} {1}} "*at least as many*"
    expect_error "unequal rows" {fit::least_squares {{1 0} {1}} {1 2}} "*unequal*"
}

puts "tanh curve"
set shares {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
proc tank_curve {x code} {
    return [expr {0.307 - 0.0186 * tanh(($x - 0.5035) / 0.108) + 0.01357 * $code}]
}
check tanh_with_codes {
    set xs $shares
    set codes [lrepeat [llength $shares] 6]
    foreach code {0 4 8 12 15} {
        lappend xs 0.5
        lappend codes $code
    }
    set ys [lmap x $xs code $codes {tank_curve $x $code}]
    set curve [fit::tanh_curve $xs $ys $codes]
    expect_near mid [dict get $curve mid] 0.307 1e-5
    expect_near span [dict get $curve span] -0.0186 1e-5
    expect_near step [dict get $curve step] 0.5035 2e-4
    expect_near width [dict get $curve width] 0.108 2e-4
    expect_near slope [dict get $curve slope] 0.01357 1e-6
    expect_near residual [dict get $curve residual] 0 2e-6

    # Same points in the reverse order
    set curve [fit::tanh_curve [lreverse $xs] [lreverse $ys] [lreverse $codes]]
    expect_near "reversed step" [dict get $curve step] 0.5035 2e-4
    expect_near "reversed span" [dict get $curve span] -0.0186 1e-5
}
check tanh_rising {
    set xs {0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set ys [lmap x $xs {expr {0.31 + 0.02 * tanh(($x - 0.45) / 0.15)}}]
    set curve [fit::tanh_curve $xs $ys]
    expect_near span [dict get $curve span] 0.02 1e-5
    expect_near step [dict get $curve step] 0.45 5e-4
    expect_near width [dict get $curve width] 0.15 5e-4
    expect_near slope [dict get $curve slope] 0 0
}
check tanh_refusals {
    set xs {0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    expect_error "a straight line" {fit::tanh_curve $xs [lmap x $xs {expr {1.0 + 0.1 * $x}}]} "*does not converge*"
    expect_error "a garbled point" {fit::tanh_curve $xs {1 2 3 x 5 6 7}} "*not a finite number*"
    expect_error "too few points" {fit::tanh_curve {0.2 0.5 0.8} {1 2 3}} "*4 or more*"
    expect_error "unequal lists" {fit::tanh_curve $xs {1 2 3}} "*one value of each kind*"
}

puts "resonance"
set sweep {}
for {set i 0} {$i <= 50} {incr i} {
    lappend sweep [expr {1.15e9 + 20e6 * $i}]
}
check resonance_tail_off {
    set result [fit::resonance $sweep [lorentzian $sweep 1.6023e9 110e6 2.6 169.5]]
    expect_near centre [dict get $result centre] 1.6023e9 1e4
    expect_near half-width [dict get $result half_width] 110e6 1e4
    expect_near peak [dict get $result peak] 2.6 1e-4
    expect_near phase [dict get $result phase] 169.5 0.5
}
check resonance_tail_on {
    set result [fit::resonance $sweep [lorentzian $sweep 1.5583e9 110e6 2.6 169.5 2.5]]
    expect_near "half-width, B (m - 1)" [dict get $result half_width] 165e6 2e4
    expect_near "peak, H/(m - 1)" [dict get $result peak] [expr {2.6 / 1.5}] 1e-4
}
check resonance_magnitudes {
    set values [lmap value [lorentzian $sweep 1.7e9 90e6 3.0 0] {expr {hypot([lindex $value 0], [lindex $value 1])}}]
    set result [fit::resonance $sweep $values]
    expect_near centre [dict get $result centre] 1.7e9 1e4
    if {[dict exists $result phase]} {
        error "magnitudes gave a phase"
    }
}
check resonance_larger_peak {
    set low [lorentzian $sweep 1.4e9 40e6 3.0 0]
    set high [lorentzian $sweep 1.9e9 40e6 1.0 0]
    set both [lmap a $low b $high {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}]
    expect_near "larger peak low" [dict get [fit::resonance $sweep $both] centre] 1.4e9 2e6
    set low [lorentzian $sweep 1.4e9 40e6 1.0 0]
    set high [lorentzian $sweep 1.9e9 40e6 3.0 0]
    set both [lmap a $low b $high {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}]
    expect_near "larger peak high" [dict get [fit::resonance $sweep $both] centre] 1.9e9 2e6
}
check resonance_refusals {
    expect_error "a peak at the edge" {fit::resonance $sweep [lorentzian $sweep 2.3e9 110e6 2.6 0]} "*edge*"
    set values [lorentzian $sweep 1.6e9 110e6 2.6 0]
    lset values 20 {1.0 x}
    expect_error "a garbled value" {fit::resonance $sweep $values} "*not a finite number*"
    expect_error "falling frequencies" {fit::resonance [lreverse $sweep] [lorentzian $sweep 1.6e9 110e6 2.6 0]} "*rising*"
    expect_error "unequal lists" {fit::resonance $sweep {1 2 3}} "*one value for each*"
}

puts "phases and gains"
check wrap_unwrap {
    expect_near "190 folded" [fit::wrap 190] -170 1e-12
    expect_near "-180 folded" [fit::wrap -180] 180 1e-12
    expect_near "-540 folded" [fit::wrap -530] -170 1e-12
    set unwrapped [fit::unwrap {170 -170 -150}]
    expect_near "second" [lindex $unwrapped 1] 190 1e-12
    expect_near "third" [lindex $unwrapped 2] 210 1e-12
}
check gain_slopes {
    set frequencies {1.5 1.6 1.7}
    set gains [lmap f $frequencies {polar [expr {0.236 * exp(0.40 * ($f - 1.6))}] [expr {-164.4 - 82.8 * ($f - 1.6)}]}]
    set fitted [fit::gain_slopes $frequencies $gains 1.6]
    expect_near mag [dict get $fitted mag] 0.236 1e-9
    expect_near ph [dict get $fitted ph] -164.4 1e-9
    expect_near dmag [dict get $fitted dmag] 0.40 1e-9
    expect_near dph [dict get $fitted dph] -82.8 1e-9
    lassign [fit::gain_at $fitted 1.7 1.6] real imaginary
    lassign [lindex $gains 2] wantedReal wantedImaginary
    expect_near "real part at 1.7" $real $wantedReal 1e-12
    expect_near "imaginary part at 1.7" $imaginary $wantedImaginary 1e-12
}
check gain_slopes_across_180 {
    set frequencies {1.5 1.6 1.7}
    set gains [lmap f $frequencies {polar 2.0 [expr {178.0 + 60.0 * ($f - 1.6)}]}]
    set fitted [fit::gain_slopes $frequencies $gains 1.6]
    expect_near ph [dict get $fitted ph] 178.0 1e-9
    expect_near dph [dict get $fitted dph] 60.0 1e-9
}
check gain_slopes_refusals {
    expect_error "a zero gain" {fit::gain_slopes {1.5 1.6} {{0 0} {1 0}} 1.6} "*zero*"
    expect_error "a real gain" {fit::gain_slopes {1.5 1.6} {1 {1 0}} 1.6} "*not a complex pair*"
    expect_error "a garbled gain" {fit::gain_slopes {1.5 1.6} {{1 y} {1 0}} 1.6} "*not a finite number*"
    expect_error "one point" {fit::gain_slopes {1.6} {{1 0}} 1.6} "*two or more*"
}

puts "tail ramp and start-up"
check rho_threshold {
    expect_near "threshold" [fit::rho_threshold 0.9343 2.50574] [expr {(0.9343 * 2.50574 - 1) / 1.50574}] 1e-12
    expect_near "threshold, round numbers" [fit::rho_threshold 0.8 3.0] 0.7 1e-12
    expect_error "no margin" {fit::rho_threshold 0.9 1.0} "*does not exceed 1*"
    expect_error "a ramp above one" {fit::rho_threshold 1.2 2.5} "*outside*"
    expect_error "a threshold below zero" {fit::rho_threshold 0.2 2.5} "*outside*"
    expect_error "a garbled level" {fit::rho_threshold x 2.5} "*not a finite number*"
}
check rise {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.25e-9}]
        lappend times $t
        lappend values [expr {$t < 10e-9 ? 0.0 : 1.8 * (1 - exp(-($t - 10e-9) / 17.35e-9))}]
    }
    set rise [fit::rise $times $values 1.8]
    expect_near tau [dict get $rise tau] 17.35e-9 1e-12
    expect_near start [dict get $rise start] 10e-9 1e-12
    expect_error "a flat waveform" {fit::rise $times [lrepeat [llength $times] 0.0] 1.8} "*fewer than 5*"
    expect_error "a waveform held at half" {fit::rise $times [lrepeat [llength $times] 0.9] 1.8} "*does not rise*"
    lset values 100 garbled
    expect_error "a garbled sample" {fit::rise $times $values 1.8} "*not a finite number*"
}
check envelope {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 25e-12}]
        lappend times $t
        lappend values [expr {0.01 + 5e3 * $t + 1e-6 * cos(2 * $pi * 1.56e9 * $t + 0.3)}]
    }
    set track [fit::envelope $times $values 1.56e9 [expr {4 / 1.56e9}]]
    foreach {time amplitude} $track {
        expect_near "amplitude at $time" $amplitude 1e-6 1e-8
    }
    expect_error "falling times" {fit::envelope [lreverse $times] $values 1.56e9 2.5e-9} "*rising*"
    expect_error "a short waveform" {fit::envelope [lrange $times 0 50] [lrange $values 0 50] 1.56e9 2.5e-9} "*shorter*"
}
check envelope_minimum {
    set track {}
    for {set i 0} {$i < 20} {incr i} {
        set t [expr {40e-9 + 2.5e-9 * $i}]
        lappend track $t [expr {1e-7 * exp((($t - 57.3e-9) / 10e-9) ** 2)}]
    }
    set lowest [fit::envelope_minimum $track]
    expect_near time [dict get $lowest time] 57.3e-9 1e-13
    expect_near amplitude [dict get $lowest amplitude] 1e-7 1e-12
    expect_error "the lowest at the edge" {fit::envelope_minimum [lrange $track 16 end]} "*edge*"
    expect_error "a negative amplitude" {fit::envelope_minimum {1 1e-3 2 -1e-4 3 1e-3}} "*not positive*"
    expect_error "an odd list" {fit::envelope_minimum {1 1e-3 2 1e-4 3}} "*pairs*"
}
check envelope_deeper_dip {
    set shallow {1 1.0 2 0.5 3 1.0}
    set deep {4 1.0 5 0.1 6 1.0}
    expect_near "deeper second" [dict get [fit::envelope_minimum [concat $shallow $deep]] time] 5.0 1e-9
    set deep {1 1.0 2 0.1 3 1.0}
    set shallow {4 1.0 5 0.5 6 1.0}
    expect_near "deeper first" [dict get [fit::envelope_minimum [concat $deep $shallow]] time] 2.0 1e-9
}
check first_reaching {
    expect_near "crossing" [fit::first_reaching {1 0.1 2 0.3 3 0.5} 0.4] 2.5 1e-12
    expect_error "never reaching" {fit::first_reaching {1 0.1 2 0.3} 0.4} "*never reaches*"
}
check startup_time {
    set settings [dict create bandwidth 100e6 margin 2.5 a_free 1e3 tau_ramp 17e-9 rho_t 0 on -1e-6]
    set wanted [expr {log(1e3) / (2 * $pi * 100e6 * 1.5)}]
    expect_near "exponential growth" [fit::startup_time $settings 0 1e-6 1e-3] $wanted [expr {1e-3 * $wanted}]

    # A later threshold delays the growth
    set settings [dict create bandwidth 110e6 margin 2.5 a_free 0.39 tau_ramp 17e-9 rho_t 0.89 on 10e-9]
    set early [fit::startup_time $settings 32e-9 1e-3 0.195]
    dict set settings rho_t 0.91
    set late [fit::startup_time $settings 32e-9 1e-3 0.195]
    if {$late <= $early} {
        error "a higher threshold gave $late, no later than $early"
    }
    dict unset settings margin
    expect_error "a missing margin" {fit::startup_time $settings 0 1e-6 1e-3} "*needs margin*"
    dict set settings margin 2.5
    expect_error "a target above a_free" {fit::startup_time $settings 0 1e-6 0.5} "*a_free*"
    dict set settings on 1e-6
    expect_error "no growth" {fit::startup_time $settings 0 1e-6 0.1} "*does not reach*"
    dict set settings margin 0.9
    expect_error "no margin" {fit::startup_time $settings 0 1e-6 0.1} "*margin above 1*"
}

puts "pole, knee and crossing"
check pole {
    set frequencies {}
    set values {}
    foreach exponent {6 6.25 6.5 6.75 7 7.25 7.5 7.75 8 8.25 8.5 8.75 9} {
        set f [expr {10 ** $exponent}]
        lappend frequencies $f
        set d [expr {$f / 54e6}]
        lappend values [list [expr {6000 / (1 + $d * $d)}] [expr {-6000 * $d / (1 + $d * $d)}]]
    }
    set pole [fit::pole $frequencies $values]
    expect_near pole [dict get $pole pole] 54e6 1e3
    expect_near dc [dict get $pole dc] 6000 0.1
    expect_error "a rising response" {fit::pole {1e6 1e7 1e8} {1 2 3}} "*first-order*"
    expect_error "a garbled value" {fit::pole {1e6 1e7 1e8} {1 x 3}} "*not a finite number*"
}
check lo_knee {
    set knee 0.113
    set amplitudes {0.163 0.041 0.41}
    set gains [lmap a $amplitudes {expr {264 * $a / sqrt($a * $a + $knee * $knee)}}]
    set fitted [fit::lo_knee $amplitudes $gains]
    expect_near "knee" [dict get $fitted knee] $knee 1e-6
    expect_near "residual" [dict get $fitted residual] 0 1e-6
    expect_near "knee, reordered" [dict get [fit::lo_knee [lreverse $amplitudes] [lreverse $gains]] knee] $knee 1e-6
    expect_error "a square law" {fit::lo_knee {0.1 0.05 0.2} {0.01 0.0025 0.04}} "*does not converge*no limiter*"
    expect_error "a flat gain" {fit::lo_knee {0.1 0.05 0.2} {0.5 0.5 0.5}} "*does not converge*fully limited*"
    expect_error "a zero gain" {fit::lo_knee {0.1 0.05 0.2} {0.5 0 0.6}} "*positive*"
    expect_error "equal amplitudes" {fit::lo_knee {0.1 0.1 0.1} {0.5 0.4 0.3}} "*different*"
    expect_error "two points" {fit::lo_knee {0.1 0.05} {0.5 0.3}} "*3 or more*"
    expect_error "a garbled gain" {fit::lo_knee {0.1 0.05 0.2} {0.5 x 0.6}} "*not a finite number*"
}
check crossing {
    set xs {0 0.1 0.2 0.3 0.4}
    expect_near "rising" [fit::crossing $xs {0 0 0 1.8 1.8} 0.9] 0.25 1e-12
    expect_near "falling" [fit::crossing $xs {1.8 1.8 1.4 0 0} 0.9] [expr {0.2 + 0.1 * 0.5 / 1.4}] 1e-12
    expect_error "two crossings" {fit::crossing $xs {0 1.8 1.8 0 0} 0.9} "*2 times*"
    expect_error "no crossing" {fit::crossing $xs {0 0 0 0 0} 0.9} "*0 times*"
    expect_error "a garbled value" {fit::crossing $xs {0 0 x 1.8 1.8} 0.9} "*not a finite number*"
}

# Lag of a response's phase
proc poles {frequencies list} {
    return [lmap f $frequencies {
        set real 1.0
        set imaginary 0.0
        foreach pole $list {
            # multiply by 1/(1 + j f/pole)
            set x [expr {$f / $pole}]
            set d [expr {1 + $x * $x}]
            set newReal [expr {($real - $imaginary * -$x) / $d}]
            set newImaginary [expr {($imaginary + $real * -$x) / $d}]
            set real $newReal
            set imaginary $newImaginary
        }
        list $real $imaginary
    }]
}
check lag_of_one_pole {
    set frequencies {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend frequencies [expr {1e6 * pow(10, $i / 20.0)}]
    }
    expect_near "45 degree lag of a 20 MHz pole (MHz)" [expr {[fit::lag_frequency $frequencies [poles $frequencies {20e6}] 45] / 1e6}] 20 0.3
    # two equal poles at 40 MHz lag 45 degrees where each lags 22.5, at 40 tan(22.5) = 16.6 MHz
    expect_near "45 degree lag of two 40 MHz poles (MHz)" [expr {[fit::lag_frequency $frequencies [poles $frequencies {40e6 40e6}] 45] / 1e6}] 16.57 0.3
    # a response that starts inverted lags the same
    set inverted [lmap value [poles $frequencies {20e6}] {list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]}]
    expect_near "lag of an inverted pole (MHz)" [expr {[fit::lag_frequency $frequencies $inverted 45] / 1e6}] 20 0.3
}
check lag_garbled {
    expect_error "a sweep that never lags" {fit::lag_frequency {1e6 2e6 3e6} {{1 0} {1 0} {1 0}} 45} "*never falls*"
    expect_error "a value that is not a pair" {fit::lag_frequency {1e6 2e6} {{1 0} {1}} 45} "*not a complex pair*"
    expect_error "unequal lists" {fit::lag_frequency {1e6 2e6} {{1 0}} 45} "*one value for each*"
}

puts "pump offset over vtune"
# Synthetic pump: 0.25 mA/V of input, and an offset of 0.05 uA + 0.4 uA per vdd of distance
# from mid-window + 1.5 uA per vdd squared, at 1.8 V
proc pump_current {level input} {
    set x [expr {$level / 1.8 - 0.5}]
    return [expr {0.25e-3 * $input + 0.05e-6 + 0.4e-6 * $x + 1.5e-6 * $x * $x}]
}
set pumpLevels {}
for {set i 0} {$i <= 24} {incr i} {
    lappend pumpLevels [expr {0.36 + 0.045 * $i}]
}
check rest_offsets {
    set first [lrepeat [llength $pumpLevels] -4e-3]
    set second [lrepeat [llength $pumpLevels] 4e-3]
    set rows [fit::rest_offsets $pumpLevels $first [lmap v $pumpLevels {pump_current $v -4e-3}] \
        $second [lmap v $pumpLevels {pump_current $v 4e-3}]]
    lassign [lindex $rows 0] level offset slope
    expect_near "level" $level 0.36 1e-12
    expect_near "offset at 0.2 vdd (uA)" [expr {1e6 * $offset}] [expr {0.05 - 0.12 + 0.135}] 1e-9
    expect_near "slope (mA/V)" [expr {1e3 * $slope}] 0.25 1e-9

    # The drives given in the other order, and unequal drives about a non-zero rest
    set swapped [fit::rest_offsets $pumpLevels $second [lmap v $pumpLevels {pump_current $v 4e-3}] \
        $first [lmap v $pumpLevels {pump_current $v -4e-3}]]
    expect_near "offset, drives swapped (uA)" [expr {1e6 * [lindex $swapped 0 1]}] 0.065 1e-9
    set rows [fit::rest_offsets $pumpLevels [lrepeat 25 1e-3] [lmap v $pumpLevels {pump_current $v 1e-3}] \
        [lrepeat 25 7e-3] [lmap v $pumpLevels {pump_current $v 7e-3}]]
    expect_near "offset from unequal drives (uA)" [expr {1e6 * [lindex $rows end 1]}] [expr {0.05 + 0.12 + 0.135}] 1e-9
}
check rest_offsets_refusals {
    expect_error "equal drives" {fit::rest_offsets {0.5 0.6} {1e-3 1e-3} {1e-6 2e-6} {1e-3 1e-3} {1e-6 2e-6}} "*same input*"
    expect_error "a garbled current" {fit::rest_offsets {0.5 0.6} {0 0} {1e-6 x} {1e-3 1e-3} {1e-6 2e-6}} "*not a finite number*"
    expect_error "a missing point" {fit::rest_offsets {0.5 0.6} {0 0} {1e-6} {1e-3 1e-3} {1e-6 2e-6}} "*one value of each kind*"
}
check polynomial {
    set xs [lmap v $pumpLevels {expr {$v / 1.8 - 0.5}}]
    set ys [lmap v $pumpLevels {pump_current $v 0}]
    lassign [fit::polynomial $xs $ys 3] coefficients residual
    expect_near "c0 (uA)" [expr {1e6 * [lindex $coefficients 0]}] 0.05 1e-9
    expect_near "c1 (uA)" [expr {1e6 * [lindex $coefficients 1]}] 0.4 1e-9
    expect_near "c2 (uA)" [expr {1e6 * [lindex $coefficients 2]}] 1.5 1e-9
    expect_near "c3 (uA)" [expr {1e6 * [lindex $coefficients 3]}] 0 1e-9
    expect_near "residual" $residual 0 1e-15
    lassign [fit::polynomial [lreverse $xs] [lreverse $ys] 2] reversed
    expect_near "c1, points reversed (uA)" [expr {1e6 * [lindex $reversed 1]}] 0.4 1e-9
    expect_error "too few points" {fit::polynomial {0 0.1 0.2} {1 2 3} 3} "*5 or more*"
    expect_error "a garbled point" {fit::polynomial {0 0.1 0.2 0.3 0.4} {1 2 x 3 4} 3} "*not a finite number*"
    expect_error "a fractional order" {fit::polynomial {0 0.1 0.2 0.3 0.4} {1 2 3 4 5} 1.5} "*whole number*"
}
check interpolate {
    expect_near "between points" [fit::interpolate {0.2 0.4 0.6} {1.0 2.0 4.0} 0.5] 3.0 1e-12
    expect_near "at the last point" [fit::interpolate {0.2 0.4 0.6} {1.0 2.0 4.0} 0.6] 4.0 1e-12
    expect_error "outside the sweep" {fit::interpolate {0.2 0.4 0.6} {1.0 2.0 4.0} 0.7} "*outside*"
    expect_error "falling abscissae" {fit::interpolate {0.6 0.4 0.2} {1.0 2.0 4.0} 0.5} "*rising*"
    expect_error "a garbled value" {fit::interpolate {0.2 0.4 0.6} {1.0 x 4.0} 0.5} "*not a finite number*"
}
check largest_within {
    expect_near "negative end larger" [fit::largest_within {0.1 0.2 0.5 0.8 0.9} {9 -0.3 0.1 0.2 9} 0.2 0.8] -0.3 0
    expect_near "positive end larger" [fit::largest_within {0.1 0.2 0.5 0.8 0.9} {9 -0.2 0.1 0.3 9} 0.2 0.8] 0.3 0
    expect_near "reversed order" [fit::largest_within {0.9 0.8 0.5 0.2 0.1} {9 0.3 0.1 -0.2 9} 0.2 0.8] 0.3 0
    expect_error "an empty window" {fit::largest_within {0.1 0.9} {1 2} 0.2 0.8} "*no sample*"
    expect_error "a garbled value" {fit::largest_within {0.1 0.5} {1 x} 0.2 0.8} "*not a finite number*"
}
check figure {
    set text "gain = 1.5\nrest_lock_detp = 1.25536\nbroken = nan\n"
    expect_near "a figure" [fit::figure $text rest_lock_detp log] 1.25536 0
    expect_error "a missing figure" {fit::figure $text rest_lock_detn log} "*no number*"
    expect_error "a garbled figure" {fit::figure $text broken log} "*no number*"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
