#!/usr/bin/env tclsh
# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas figures.tcl]
source [file join $root meas log.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests]
file mkdir $work
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1"
close $channel

# Cases that fail today and are kept as listed misses
set listed {}
source [file join $root tests harness.tcl]

# Simulate one case deck to a raw file
proc simulate {name} {
    global cases work
    set raw [file join $work $name.raw]
    file delete $raw
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b -r "$2" "$3"} sh $work $raw [file join $cases $name.sp] >& [file join $work $name.log]} message]} {
        error "ngspice failed on $name: $message"
    }
    return [raw::plot [raw::read_file $raw] tran]
}

puts "simulating the synthetic cases"
set twoTone [simulate two_tone]
set beat [simulate beat]
set offset [simulate offset]
set drift [simulate drift]
set growing [simulate startup]
set chirp [simulate chirp]
set ripple [simulate ripple]
set outside [simulate outside]
set time [raw::vector $twoTone time]
set wave [raw::vector $twoTone v(a)]

# Two-tone amplitudes, phase and ratio
check two_tone_amplitude {
    set interferer [tone::amplitude $time $wave 1.6e9 10e-9 40e-9]
    expect_near "1.6 GHz amplitude" [tone::magnitude $interferer] 0.1 1e-4
    expect_near "1.6 GHz phase" [tone::phase_deg $interferer] -60.0 0.2
}
check two_tone_ratio {
    set interferer [tone::magnitude [tone::amplitude $time $wave 1.6e9 10e-9 40e-9]]
    set desired [tone::magnitude [tone::amplitude $time $wave 1.3e9 10e-9 40e-9]]
    expect_near "suppression" [figures::suppression_db $interferer $desired] 18.0618 0.01
    expect_near "reversed suppression" [figures::suppression_db $desired $interferer] -18.0618 0.01
}
check gain_half_emf {
    expect_near "gain" [figures::gain_db 0.05 0.02] 13.9794 1e-3
}
check window_outside_run {
    expect_error "a window past the run" {tone::amplitude $time $wave 1.6e9 30e-9 50e-9} "*outside the run*"
}

# Lock check, with the tracking window of a 1.8 V supply
set tracking {0.36 1.44}
proc expect_lock {plot frequency start stop wanted what {node v(vtune)}} {
    global tracking
    set result [tone::lock_check [raw::vector $plot time] [raw::vector $plot v(a)] [raw::vector $plot $node] $frequency $start $stop $tracking]
    if {[dict get $result locked] != $wanted} {
        error "$what: $result"
    }
}
check lock_refuses_strong_second_tone {
    # a 1.3 GHz tone 18 dB down moves the crossings by far more than 1e-4 of a period
    expect_lock $twoTone 1.6e9 10e-9 40e-9 0 "a tank with a second tone 18 dB down passed the lock check"
}
check lock_refuses_beat {
    expect_lock $beat 1.6e9 200e-9 450e-9 0 "two equal tones 4 MHz apart passed the lock check"
}
check lock_offset_tone {
    expect_lock $offset 1.6e9 100e-9 400e-9 0 "a tone 1.25e-4 off passed the lock check"
    expect_lock $offset 1.6002e9 100e-9 400e-9 1 "the same tone failed against its own frequency"
}
check lock_refuses_drift {
    expect_lock $drift 1.6e9 100e-9 400e-9 0 "a vtune moving 7.5 mV passed the lock check"
}
check lock_accepts_vtune_ripple {
    expect_lock $ripple 1.6e9 200e-9 400e-9 1 "a still vtune with RF ripple failed the lock check"
}
check lock_refuses_vtune_outside_window {
    expect_lock $outside 1.6e9 200e-9 400e-9 0 "a still vtune at 0.10 V, below the tracking window, passed the lock check"
    expect_lock $outside 1.6e9 200e-9 400e-9 0 "a still vtune at 1.50 V, above the tracking window, passed the lock check" v(vtune_high)
    set result [tone::lock_check [raw::vector $outside time] [raw::vector $outside v(a)] [raw::vector $outside v(vtune)] 1.6e9 200e-9 400e-9 $tracking]
    expect_near "final vtune" [dict get $result vtune_end] 0.10 1e-6
    expect_near "inside the window" [dict get $result in_window] 0 0
}
check lock_window_edges {
    # the same still vtune of 0.10 V passes once the window reaches down to it
    set result [tone::lock_check [raw::vector $outside time] [raw::vector $outside v(a)] [raw::vector $outside v(vtune)] 1.6e9 200e-9 400e-9 {0.09 1.44}]
    expect_near "locked with a window that holds 0.10 V" [dict get $result locked] 1 0
}
check lock_window_garbled {
    set stillTimes [raw::vector $outside time]
    set stillTone [raw::vector $outside v(a)]
    set still [raw::vector $outside v(vtune)]
    expect_error "a window given high then low" {tone::lock_check $stillTimes $stillTone $still 1.6e9 200e-9 400e-9 {1.44 0.36}} "*not two thresholds*"
    expect_error "a window of one threshold" {tone::lock_check $stillTimes $stillTone $still 1.6e9 200e-9 400e-9 {0.36}} "*not two thresholds*"
    expect_error "a window that is not a number" {tone::lock_check $stillTimes $stillTone $still 1.6e9 200e-9 400e-9 {low 1.44}} "*not two thresholds*"
    expect_error "no window" {tone::lock_check $stillTimes $stillTone $still 1.6e9 200e-9 400e-9 {}} "*not two thresholds*"
}
check largest_other_known_answer {
    # the 1.3 GHz tone lies 9 bins of 33.3 MHz below 1.6 GHz in a 30 ns window
    expect_near "other tone" [tone::largest_other_db $time $wave 1.6e9 10e-9 40e-9 400e6] -18.0618 0.05
    set beatTimes [raw::vector $beat time]
    expect_near "beating tone" [tone::largest_other_db $beatTimes [raw::vector $beat v(a)] 1.6e9 200e-9 450e-9 50e6] 0.0 0.05
}
check largest_other_empty_span {
    expect_error "a span narrower than a bin" {tone::largest_other_db $time $wave 1.6e9 10e-9 40e-9 10e6} "*holds no other bin*"
}

# Start-up of a growing tone
check startup_known_answer {
    set times [raw::vector $growing time]
    set wave [raw::vector $growing v(a)]
    set final [tone::envelope_at $times $wave 380e-9 400e-9]
    expect_near "final amplitude" $final 0.3 0.002
    expect_near "90% time" [tone::first_reaching $times $wave [expr {0.9 * $final}]] 115.1e-9 0.7e-9
}
check startup_never_reached {
    set times [raw::vector $growing time]
    expect_error "a level above the peak" {tone::first_reaching $times [raw::vector $growing v(a)] 0.5} "*never reaches*"
}

# Lock range from a chirp
proc chirp_frequency {time} {
    return [expr {1.55e9 + 2e14 * $time}]
}
check locked_span_known_answer {
    set times [raw::vector $chirp time]
    set track [tone::frequency_track $times [raw::vector $chirp v(a)] 20e-9 480e-9 5e-9]
    lassign [tone::locked_span $track chirp_frequency 2e6] low high
    expect_near "lowest followed frequency" $low 1.58e9 2.5e6
    expect_near "highest followed frequency" $high 1.63e9 2.5e6
}
check locked_span_never_followed {
    set times [raw::vector $chirp time]
    set track [tone::frequency_track $times [raw::vector $chirp v(a)] 20e-9 480e-9 5e-9]
    expect_error "a tone far away" {tone::locked_span $track {expr 2e9 +} 2e6} "*never followed*"
}

# Tuning: worst of unequal codes, thresholds given in both orders
check tuning_known_answer {
    set ranges {0 {1.80e9 1.86e9} 1 {1.77e9 1.81e9} 2 {1.74e9 1.785e9}}
    set result [figures::tuning $ranges]
    expect_near "f_min" [dict get $result f_min] 1.74e9 1
    expect_near "f_max" [dict get $result f_max] 1.86e9 1
    expect_near "overlap" [dict get $result overlap] 0.01e9 1
}
check tuning_both_orders {
    set ranges {0 {1.86e9 1.80e9} 1 {1.81e9 1.77e9} 2 {1.785e9 1.74e9}}
    expect_near "overlap" [dict get [figures::tuning $ranges] overlap] 0.01e9 1
    set ranges {0 {1.80e9 1.86e9} 1 {1.785e9 1.81e9} 2 {1.74e9 1.79e9}}
    expect_near "overlap with the worst pair first" [dict get [figures::tuning $ranges] overlap] 0.005e9 1
}
check tuning_gap_is_negative {
    set ranges {0 {1.80e9 1.86e9} 1 {1.75e9 1.79e9}}
    expect_near "overlap" [dict get [figures::tuning $ranges] overlap] -0.01e9 1
}

# Resonance peak
proc resonance_curve {centre q frequencies} {
    return [lmap f $frequencies {
        set detuning [expr {$q * ($f / $centre - $centre / $f)}]
        list [expr {1.0 / (1 + $detuning * $detuning)}] [expr {-$detuning / (1 + $detuning * $detuning)}]
    }]
}
check peak_known_answer {
    set frequencies {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend frequencies [expr {1.5e9 + $i * 5e6}]
    }
    expect_near "resonance" [figures::peak $frequencies [resonance_curve 1.6123e9 10 $frequencies]] 1.6123e9 0.3e6
    expect_near "reversed sweep" [figures::peak [lreverse $frequencies] [lreverse [resonance_curve 1.6123e9 10 $frequencies]]] 1.6123e9 0.3e6
}
check peak_at_edge {
    expect_error "a response rising to the end" {figures::peak {1 2 3 4} {0.1 0.2 0.3 0.4}} "*edge of the sweep*"
    expect_error "a garbled value" {figures::peak {1 2 3} {0.1 x 0.3}} "*neither real*"
}
# Slopes, their ratios and the half capacitance swing of a tuning curve
# The curve's pieces have slopes 1, 2, 4, 2 and 1 GHz per unit, so the central
# differences at the grid points are 1, 1.5, 2, 3, 4, 3, 2, 1.5 and 1 GHz per unit.
proc piecewise_curve {} {
    set levels {}
    set frequencies {}
    set frequency 1.5e9
    foreach level {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} slope {1 1 2 2 4 4 2 2 1 1 0} {
        lappend levels $level
        lappend frequencies $frequency
        set frequency [expr {$frequency + $slope * 1e9 * 0.1}]
    }
    return [list $levels $frequencies]
}
check slopes_known_answer {
    lassign [piecewise_curve] levels frequencies
    set slopes [figures::slopes $levels $frequencies]
    expect_near "inner levels" [llength $slopes] 9 0
    expect_near "slope at 0.5" [figures::slope_at $slopes 0.5] 4e9 1
    expect_near "slope at 0.2" [figures::slope_at $slopes 0.2] 1.5e9 1
    expect_near "slope between grid points" [figures::slope_at $slopes 0.35] 2.5e9 1
    expect_near "window ratio" [figures::slope_ratio $slopes 0.3 0.7] 0.5 1e-9
    expect_near "edge ratio" [figures::edge_ratio $slopes {0.2 0.8}] 0.375 1e-9
}
check slopes_both_orders {
    lassign [piecewise_curve] levels frequencies
    set slopes [figures::slopes [lreverse $levels] [lreverse $frequencies]]
    expect_near "window ratio, sweep reversed" [figures::slope_ratio $slopes 0.3 0.7] 0.5 1e-9
    # the least edge is taken, whichever edge it is
    set frequencies [lreplace $frequencies 9 9 [expr {[lindex $frequencies 9] + 0.05e9}]]
    expect_near "lower edge least" [figures::edge_ratio [figures::slopes $levels $frequencies] {0.2 0.8}] 0.375 1e-9
    set frequencies [lreplace $frequencies 1 1 [expr {[lindex $frequencies 1] - 0.05e9}]]
    set frequencies [lreplace $frequencies 9 9 [expr {[lindex $frequencies 9] - 0.15e9}]]
    expect_near "upper edge least" [figures::edge_ratio [figures::slopes $levels $frequencies] {0.2 0.8}] 0.25 1e-9
    # a falling curve gives the same ratios
    set falling [lmap f [lindex [piecewise_curve] 1] {expr {4e9 - $f}}]
    expect_near "falling curve" [figures::slope_ratio [figures::slopes $levels $falling] 0.3 0.7] 0.5 1e-9
}
check slopes_garbled {
    expect_error "too few levels" {figures::slopes {0.5 0.6} {1 2}} "*three or more*"
    expect_error "a missing frequency" {figures::slopes {0.5 0.6 0.7 0.8} {1 2 {} 3}} "*not a number*"
    expect_error "a repeated level" {figures::slopes {0.5 0.6 0.6 0.8} {1 2 3 4}} "*two frequencies*"
    lassign [piecewise_curve] levels frequencies
    set slopes [figures::slopes $levels $frequencies]
    expect_error "an edge outside the sweep" {figures::slope_at $slopes 0.95} "*outside the slopes*"
    expect_error "a window with one slope" {figures::slope_ratio $slopes 0.42 0.48} "*fewer than two*"
    expect_error "a flat window" {figures::slope_ratio [figures::slopes {0 1 2 3} {5 5 5 5}] 0 3} "*flat*"
}
check half_swing_known_answer {
    # capacitance falling linearly with the level crosses half its swing at 0.5
    set levels {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend levels [expr {$i * 0.05}]
    }
    set linear [lmap v $levels {expr {1.0 / sqrt(4e-19 - 1e-19 * $v)}}]
    expect_near "linear capacitance" [figures::half_swing $levels $linear] 0.5 1e-6
    # capacitance falling with the square of the level crosses near sqrt(0.5)
    set square [lmap v $levels {expr {1.0 / sqrt(4e-19 - 1e-19 * $v * $v)}}]
    expect_near "square law" [figures::half_swing $levels $square] 0.7071 0.002
    expect_near "square law, sweep reversed" [figures::half_swing [lreverse $levels] [lreverse $square]] 0.7071 0.002
}
check half_swing_garbled {
    expect_error "a zero frequency" {figures::half_swing {0 0.5 1} {1.6e9 0 1.7e9}} "*positive number*"
    expect_error "a garbled level" {figures::half_swing {0 x 1} {1.6e9 1.65e9 1.7e9}} "*positive number*"
    expect_error "a flat curve" {figures::half_swing {0 0.5 1} {1.6e9 1.6e9 1.6e9}} "*does not change*"
    expect_error "one level" {figures::half_swing {0.5} {1.6e9}} "*two or more*"
}

# Trim code from one locked run and the buffer's gains
proc gains_in_db {levels phases} {
    return [lmap level $levels phase $phases {
        set magnitude [expr {pow(10, $level / 20.0)}]
        set angle [expr {$phase * acos(-1) / 180}]
        list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
    }]
}
check trim_known_answer {
    # steps of 0.6 dB; the copy at code 4 is 3 dB short, so code 9 gives exactly 0 dB
    set gains [gains_in_db [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.6 * $code}}] [lrepeat 16 0]]
    set copy [list [expr {pow(10, -3.0 / 20)}] 0]
    set result [figures::trim_from_gains 4 $copy $gains]
    expect_near "code" [dict get $result code] 9 0
    expect_near "residual" [dict get $result residual] 0.0 1e-9
    # a copy 3 dB too large from code 12 points down to code 7
    set copy [list [expr {pow(10, 3.0 / 20)}] 0]
    expect_near "code from above" [dict get [figures::trim_from_gains 12 $copy $gains] code] 7 0
}
check trim_ends_both_orders {
    # a copy far too small picks the top code, and far too large the bottom one
    set gains [gains_in_db [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.6 * $code}}] [lrepeat 16 0]]
    expect_near "top code" [dict get [figures::trim_from_gains 0 {0.1 0} $gains] code] 15 0
    expect_near "bottom code" [dict get [figures::trim_from_gains 15 {10.0 0} $gains] code] 0 0
}
check trim_with_phase {
    # a copy of 0 dB turned by 20 degrees leaves 2 sin(10 degrees), and the code does not rotate it back
    set gains [gains_in_db {-3 0 3} {0 0 0}]
    set angle [expr {20 * acos(-1) / 180}]
    set copy [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set result [figures::trim_from_gains 1 $copy $gains]
    expect_near "code" [dict get $result code] 1 0
    expect_near "residual" [dict get $result residual] [expr {2 * sin($angle / 2)}] 1e-9
}
check trim_garbled_gains {
    expect_error "a gain that is no pair" {figures::trim_from_gains 0 {1 0} {{1 0} {1.1}}} "*not a complex pair*"
    expect_error "a first code with no gain" {figures::trim_from_gains 5 {1 0} {{1 0} {1.1 0}}} "*no buffer gain*"
}

# Broken inputs must fail
check truncated_raw {
    set source [file join $work two_tone.raw]
    set cut [file join $work truncated.raw]
    set size [file size $source]
    set in [open $source rb]
    set out [open $cut wb]
    puts -nonewline $out [read $in [expr {$size - 1000}]]
    close $in
    close $out
    expect_error "a truncated raw file" {raw::read_file $cut} "*truncated*"
}
check garbled_raw {
    expect_error "a garbled raw file" {raw::read_file [file join $cases garbled.raw.txt]} "*garbled*"
}
check missing_raw {
    expect_error "a missing raw file" {raw::read_file [file join $work none.raw]} "*missing*"
}
check missing_vector {
    expect_error "a missing vector" {raw::vector $twoTone v(nothing)} "*no vector*"
}

# Log check
check log_accepts_clean_run {
    log::check [file join $work two_tone.log]
}
check log_refuses_transient_op {
    expect_error "a log with a failed operating point" {log::check [file join $cases transient_op.log]} "*Transient op started*"
}
check log_refuses_error {
    expect_error "a log with an error" {log::check [file join $cases error.log]} "*Error*"
}
check log_missing {
    expect_error "a missing log" {log::check [file join $work none.log]} "*missing*"
}

# System model measurements
source [file join $root benches top.tcl]
source [file join $root benches system.tcl]
set top::vdd 1.8

proc ramp_times {stop step} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}
check settling_known_answer {
    # 30 dB approached with a 0.5 us time constant reaches within 1 dB after 0.5 us * ln 30 = 1.70 us
    set times [ramp_times 6e-6 2e-9]
    set values [lmap t $times {expr {30 * (1 - exp(-$t / 0.5e-6))}}]
    lassign [system::settling $times $values 0] settle final settled
    expect_near "settling time (us)" [expr {$settle * 1e6}] 1.70 0.01
    expect_near "final value" $final 30 0.01
    expect_near "settled" $settled 1 0
}
check settling_from_a_later_start {
    set times [ramp_times 6e-6 2e-9]
    set values [lmap t $times {expr {$t < 1e-6 ? 0 : 20 * (1 - exp(-($t - 1e-6) / 0.25e-6))}}]
    lassign [system::settling $times $values 1e-6] settle
    expect_near "settling time from 1 us (us)" [expr {$settle * 1e6}] [expr {0.25 * log(20)}] 0.01
}
check settling_not_settled {
    set times [ramp_times 6e-6 2e-9]
    set values [lmap t $times {expr {10 * sin(6.283e6 * $t)}}]
    lassign [system::settling $times $values 0] settle final settled
    expect_near "settled flag of a ringing run" $settled 0 0
}
check settling_garbled {
    expect_error "a value that is not a number" {system::settling {0 1e-6 2e-6 3e-6} {1 2 nan? 4} 0 1e-6} "*not a number*"
    expect_error "unequal waveforms" {system::settling {0 1e-6} {1} 0} "*equal length*"
}
check retries_count_falls_after_the_first_rise {
    expect_near "retries" [system::retries {0 1.8 0 0 1.8 1.8 0 1.8 0 1.8}] 3 0
    expect_near "retries from a high start" [system::retries {1.8 0 1.8 0}] 1 0
    expect_near "retries with no rise" [system::retries {0 0 0}] 0 0
}
check worst_in_both_orders {
    expect_near "worst first" [lindex [system::worst {{a 3.5} {b 1.2}}] 1] 3.5 0
    expect_near "worst last" [lindex [system::worst {{b 1.2} {a 3.5}}] 1] 3.5 0
    expect_error "a garbled entry" {system::worst {{a 3.5} {b}}} "*not a label*"
    expect_error "no entries" {system::worst {}} "*no entries*"
}
check margin_known_answer {
    # K/s with a pole at K: crossover at 0.786 K, margin 90 - atan(0.786) = 51.8 degrees
    set pi [expr {acos(-1)}]
    set frequencies {}
    set ratios {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {1e4 * pow(10, $i / 40.0)}]
        set w [expr {2 * $pi * $f}]
        set k [expr {2 * $pi * 1e6}]
        # K/(jw (1 + jw/K)) = K / (-w^2/K + jw)
        set real [expr {-$w * $w / $k}]
        set imaginary $w
        set d [expr {$real * $real + $imaginary * $imaginary}]
        lappend frequencies $f
        lappend ratios [list [expr {$k * $real / $d}] [expr {-$k * $imaginary / $d}]]
    }
    lassign [system::margin $frequencies $ratios] crossover margin
    expect_near "crossover (MHz)" [expr {$crossover / 1e6}] 0.786 0.005
    expect_near "phase margin" $margin 51.8 0.3
    # the same loop with its sign swapped has no margin left
    set inverted [lmap ratio $ratios {list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]}]
    lassign [system::margin $frequencies $inverted] - wrong
    if {abs($wrong - 51.8) < 10} {
        error "an inverted loop kept its margin ($wrong degrees)"
    }
}
check margin_garbled {
    expect_error "unequal lists" {system::margin {1 2 3} {{1 0} {0.5 0}}} "*equal lists*"
}

puts "headroom of the charge pump"
# An output device, a tail switch, an off device and an amplifier with two input halves
set pumpDevices {}
foreach {name drain gate source} {mo out g vss sw t en vss off o2 g vss ea xa nm et eu et bias vss fa ya nm ft fu ft bias vdd} {
    lappend pumpDevices [dict create name $name drain $drain gate $gate source $source]
}
proc pump_state {rooms} {
    set state [dict create]
    foreach {name vds vdsat id} $rooms {
        dict set state $name vds $vds
        dict set state $name vdsat $vdsat
        dict set state $name id $id
    }
    return $state
}
check headroom_least {
    set state [pump_state {mo 0.30 0.10 40e-6 sw 0.01 0.2 40e-6 off 0.0 0.3 1e-9 ea 0.5 0.05 3e-6 eu 0.35 0.05 3e-6 fa -0.4 -0.06 3e-6 fu -0.45 -0.05 3e-6}]
    lassign [figures::headroom $pumpDevices $state 0.1 0.5e-6 {en} {nm}] room name
    expect_near "least room, output device" $room 0.20 1e-12
    if {$name ne "mo"} {
        error "the least room is at $name, not mo"
    }
    dict set state eu vds 0.20
    lassign [figures::headroom $pumpDevices $state 0.1 0.5e-6 {en} {nm}] room name
    expect_near "least room, NMOS tail" $room 0.15 1e-12
    if {$name ne "eu"} {
        error "the least room is at $name, not eu"
    }
    lassign [figures::headroom [lreverse $pumpDevices] $state 0.1 0.5e-6 {en} {nm}] room
    expect_near "least room, devices reversed" $room 0.15 1e-12
}
check headroom_hand_over {
    # the NMOS half's tail has left saturation, so that half is skipped and the PMOS half judged
    set state [pump_state {mo 0.30 0.10 40e-6 sw 0.01 0.2 40e-6 off 0.0 0.3 1e-9 ea 0.02 0.05 1e-6 eu 0.06 0.05 2e-6 fa -0.4 -0.06 3e-6 fu -0.2 -0.05 3e-6}]
    lassign [figures::headroom $pumpDevices $state 0.1 0.5e-6 {en} {nm}] room name
    expect_near "least room with the NMOS half handed over" $room 0.15 1e-12
    dict set state fu vds -0.12
    expect_error "both halves out" {figures::headroom $pumpDevices $state 0.1 0.5e-6 {en} {nm}} "*no input half*"
}
check headroom_garbled {
    set state [pump_state {mo 0.30 0.10 40e-6 sw 0.01 0.2 40e-6 off 0.0 0.3 1e-9 ea 0.5 0.05 3e-6 eu 0.35 0.05 3e-6 fa -0.4 -0.06 3e-6 fu -0.45 -0.05 3e-6}]
    dict unset state mo vdsat
    expect_error "a missing vdsat" {figures::headroom $pumpDevices $state 0.1 0.5e-6 {en} {nm}} "*no vdsat of mo*"
    dict set state mo vdsat garbled
    expect_error "a garbled vdsat" {figures::headroom $pumpDevices $state 0.1 0.5e-6 {en} {nm}} "*no vdsat of mo*"
}

if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
