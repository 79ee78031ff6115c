# Tones, periods and the lock check

namespace eval tone {
    variable pi [expr {acos(-1)}]
}

# Cut a waveform to a window, with values interpolated at its edges
proc tone::window {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs two or more points and one value for each time"
    }
    if {$stop <= $start} {
        error "the window from $start to $stop is empty"
    }
    # Forgive rounding of the run's end time
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack} {
        error "the window from $start to $stop lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]
    set cutTimes {}
    set cutValues {}
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne "" && $time > $previousTime} {
            foreach edge [list $start $stop] {
                if {$previousTime < $edge && $time > $edge} {
                    lappend cutTimes $edge
                    lappend cutValues [expr {$previousValue + ($value - $previousValue) * ($edge - $previousTime) / ($time - $previousTime)}]
                }
            }
        }
        if {$time >= $start && $time <= $stop && ($previousTime eq "" || $time > $previousTime)} {
            lappend cutTimes $time
            lappend cutValues $value
        }
        set previousTime $time
        set previousValue $value
    }
    return [list $cutTimes $cutValues]
}

# Complex amplitude of one tone over a window (A cos(wt + p) gives A, p)
proc tone::amplitude {times values frequency start stop} {
    variable pi
    lassign [tone::window $times $values $start $stop] times values
    set omega [expr {2 * $pi * $frequency}]

    # Integrate the piecewise-linear waveform against exp(-jwt) exactly
    set real 0.0
    set imaginary 0.0
    set first 1
    foreach time $times value $values {
        set cosine [expr {cos($omega * $time)}]
        set sine [expr {-sin($omega * $time)}]
        if {!$first} {
            set slope [expr {($value - $lastValue) / ($time - $lastTime)}]
            set real [expr {$real + $slope * ($cosine - $lastCosine) / ($omega * $omega)}]
            set imaginary [expr {$imaginary + $slope * ($sine - $lastSine) / ($omega * $omega)}]
        } else {
            set startCosine $cosine
            set startSine $sine
            set startValue $value
        }
        set first 0
        lassign [list $time $value $cosine $sine] lastTime lastValue lastCosine lastSine
    }

    # Add the boundary term j/w (v E) from start to stop
    set boundaryReal [expr {$lastValue * $lastCosine - $startValue * $startCosine}]
    set boundaryImaginary [expr {$lastValue * $lastSine - $startValue * $startSine}]
    set real [expr {$real - $boundaryImaginary / $omega}]
    set imaginary [expr {$imaginary + $boundaryReal / $omega}]

    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$real * $scale}] [expr {$imaginary * $scale}]]
}

# Magnitude and phase in degrees of a complex pair
proc tone::magnitude {pair} {
    lassign $pair real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc tone::phase_deg {pair} {
    variable pi
    lassign $pair real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / $pi}]
}

# Times of rising zero crossings within a window
proc tone::rising_crossings {times values start stop} {
    lassign [tone::window $times $values $start $stop] times values
    set mean [tone::mean $times $values]
    set crossings {}
    set lastTime {}
    foreach time $times value $values {
        set value [expr {$value - $mean}]
        if {$lastTime ne "" && $lastValue < 0 && $value >= 0} {
            lappend crossings [expr {$lastTime + ($time - $lastTime) * (-$lastValue) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $crossings
}

# Time average of a waveform over its span
proc tone::mean {times values} {
    set area 0.0
    set lastTime {}
    foreach time $times value $values {
        if {$lastTime ne ""} {
            set area [expr {$area + 0.5 * ($value + $lastValue) * ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Mean period from rising crossings over a window
proc tone::period {times values start stop} {
    set crossings [tone::rising_crossings $times $values $start $stop]
    if {[llength $crossings] < 3} {
        error "fewer than three crossings from $start to $stop, so the waveform has no period there"
    }
    return [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
}

# Lock check: period over the window and each half, a still vtune, and vtune inside the tracking window
#   window: the tracking window's thresholds {low high} in volts; a run that ends outside it would raise a flag
proc tone::lock_check {times tank vtune frequency start stop window {tolerance 1e-4} {drift 2e-3}} {
    lassign $window low high
    if {[llength $window] != 2 || ![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "the tracking window \"$window\" is not two thresholds, low then high"
    }
    set reference [expr {1.0 / $frequency}]
    set middle [expr {0.5 * ($start + $stop)}]
    set worst 0.0
    foreach {from to} [list $start $stop $start $middle $middle $stop] {
        set error [expr {abs([tone::period $times $tank $from $to] / $reference - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }

    # Judge vtune by the means of ten segments, so that its RF ripple does not count
    set means {}
    set segment [expr {($stop - $start) / 10.0}]
    for {set i 0} {$i < 10} {incr i} {
        set from [expr {$start + $i * $segment}]
        lappend means [tone::mean {*}[tone::window $times $vtune $from [expr {$from + $segment}]]]
    }
    set span [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
    set locked [expr {$worst <= $tolerance && $span <= $drift}]
    set result [dict create locked $locked period_error $worst vtune_span $span still [expr {$span <= $drift}] \
        vtune_end [lindex $means end]]

    # Refuse a final vtune outside the tracking window
    set inside [expr {[lindex $means end] >= $low && [lindex $means end] <= $high}]
    dict set result in_window $inside
    dict set result locked [expr {$locked && $inside}]
    return $result
}

# Peak amplitude from the extremes of a window
proc tone::envelope_at {times values start stop} {
    lassign [tone::window $times $values $start $stop] -> cut
    return [expr {0.5 * ([tcl::mathfunc::max {*}$cut] - [tcl::mathfunc::min {*}$cut])}]
}

# First time the magnitude of a waveform reaches a level
proc tone::first_reaching {times values level} {
    foreach time $times value $values {
        if {abs($value) >= $level} {
            return $time
        }
    }
    error "the waveform never reaches $level"
}

# Frequency in consecutive windows, each from its rising crossings
proc tone::frequency_track {times values start stop width} {
    set track {}
    for {set from $start} {$from + $width <= $stop * (1 + 1e-12)} {set from [expr {$from + $width}]} {
        set to [expr {min($from + $width, $stop)}]
        lappend track [expr {0.5 * ($from + $to)}] [expr {1.0 / [tone::period $times $values $from $to]}]
    }
    return $track
}

# Span of the injected frequency over the longest run of windows that follow it
#   track: time frequency ..., injected: a command that gives the injected frequency at a time
proc tone::locked_span {track injected tolerance} {
    set best {}
    set run {}
    foreach {time frequency} $track {
        set wanted [{*}$injected $time]
        if {abs($frequency - $wanted) <= $tolerance} {
            lappend run $wanted
        } else {
            if {[llength $run] > [llength $best]} {
                set best $run
            }
            set run {}
        }
    }
    if {[llength $run] > [llength $best]} {
        set best $run
    }
    if {[llength $best] < 2} {
        error "the oscillator never followed the injected tone"
    }
    return [list [tcl::mathfunc::min {*}$best] [tcl::mathfunc::max {*}$best]]
}

# Strongest other tone within a span around one tone, in dB against it
#   the others are taken at whole multiples of 1/window, where a steady tone leaks nothing
proc tone::largest_other_db {times values frequency start stop span} {
    set window [expr {$stop - $start}]
    set main [tone::magnitude [tone::amplitude $times $values $frequency $start $stop]]
    if {$main <= 0} {
        error "the waveform has no tone at $frequency"
    }
    set bins [expr {int(floor($span * $window + 1e-9))}]
    if {$bins < 1} {
        error "a span of $span holds no other bin in a window of $window"
    }
    set largest 0.0
    for {set k 1} {$k <= $bins} {incr k} {
        foreach sign {1 -1} {
            set other [expr {$frequency + $sign * $k / $window}]
            set largest [expr {max($largest, [tone::magnitude [tone::amplitude $times $values $other $start $stop]])}]
        }
    }
    return [expr {20.0 * log10(max($largest, 1e-300) / $main)}]
}
