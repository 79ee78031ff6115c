# Fits of the system model

source [file join [file dirname [info script]] raw.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# Refuse anything but a finite number
proc fit::number {what value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what '$value' is not a finite number"
    }
    return $value
}

# Refuse lists of unequal length or with fewer points than needed
proc fit::points {what count args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "$what needs one value of each kind for every point"
        }
        foreach value $list {
            fit::number $what $value
        }
    }
    if {$length < $count} {
        error "$what needs $count or more points, not $length"
    }
    return $length
}

# Least squares of values against the columns of rows, with the rms residual
#   rows: one list of regressors for each value
proc fit::least_squares {rows values} {
    set count [llength $values]
    if {[llength $rows] != $count} {
        error "least squares needs one row for each value"
    }
    set columns [llength [lindex $rows 0]]
    if {$columns < 1 || $count < $columns} {
        error "least squares needs at least as many values ($count) as columns ($columns)"
    }
    foreach row $rows value $values {
        if {[llength $row] != $columns} {
            error "least squares has rows of unequal length"
        }
        foreach number [concat $row [list $value]] {
            fit::number "a least-squares entry" $number
        }
    }

    # Scale each column to unit rms, which keeps the normal equations well conditioned
    set scales {}
    for {set j 0} {$j < $columns} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0} {
            error "least squares has a column of zeros"
        }
        lappend scales [expr {sqrt($sum / $count)}]
    }

    # Build the normal equations
    set matrix {}
    set right {}
    for {set i 0} {$i < $columns} {incr i} {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend right [expr {$sum / [lindex $scales $i]}]
    }

    # Solve by elimination with partial pivoting
    set largest 0.0
    foreach line $matrix {
        foreach entry $line {
            set largest [expr {max($largest, abs($entry))}]
        }
    }
    for {set k 0} {$k < $columns} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-12 * $largest} {
            error "least squares has dependent columns"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $right $k]
            lset right $k [lindex $right $pivot]
            lset right $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $columns} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset right $i [expr {[lindex $right $i] - $factor * [lindex $right $k]}]
        }
    }
    set solution [lrepeat $columns 0.0]
    for {set i [expr {$columns - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $right $i]
        for {set j [expr {$i + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    set coefficients [lmap value $solution scale $scales {expr {$value / $scale}}]

    # Sum the squared residuals
    set sum 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach entry $row coefficient $coefficients {
            set fitted [expr {$fitted + $entry * $coefficient}]
        }
        set sum [expr {$sum + ($value - $fitted) ** 2}]
    }
    return [list $coefficients [expr {sqrt($sum / $count)}]]
}

# Curve y = mid + span tanh((x - step)/width) + slope extra, by a grid over step and width
#   with a linear fit of mid, span (and slope, when extras are given) at each grid point
proc fit::tanh_curve {xs ys {extras {}}} {
    set withSlope [expr {[llength $extras] > 0}]
    if {$withSlope} {
        set count [fit::points "the tanh fit" 5 $xs $ys $extras]
    } else {
        set count [fit::points "the tanh fit" 4 $xs $ys]
        set extras [lrepeat $count 0.0]
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set range [expr {$high - $low}]
    if {$range <= 0} {
        error "the tanh fit needs two or more distinct abscissae"
    }

    # Search step over the data's span and width on a log grid, then zoom about the best point
    set stepLow $low
    set stepHigh $high
    set widthLow [expr {log($range / 40.0)}]
    set widthHigh [expr {log(2.0 * $range)}]
    set best {}
    for {set round 0} {$round < 8} {incr round} {
        set points [expr {$round == 0 ? 41 : 11}]
        set stepSpacing [expr {($stepHigh - $stepLow) / ($points - 1)}]
        set widthSpacing [expr {($widthHigh - $widthLow) / ($points - 1)}]
        for {set i 0} {$i < $points} {incr i} {
            set step [expr {$stepLow + $i * $stepSpacing}]
            for {set k 0} {$k < $points} {incr k} {
                set width [expr {exp($widthLow + $k * $widthSpacing)}]
                set rows [lmap x $xs extra $extras {
                    if {$withSlope} {
                        list 1.0 [expr {tanh(($x - $step) / $width)}] $extra
                    } else {
                        list 1.0 [expr {tanh(($x - $step) / $width)}]
                    }
                }]
                if {[catch {fit::least_squares $rows $ys} result]} {
                    continue
                }
                lassign $result coefficients residual
                if {$best eq "" || $residual < [dict get $best residual]} {
                    set best [dict create step $step width $width coefficients $coefficients residual $residual \
                        edge [expr {$round == 0 && ($i == 0 || $i == $points - 1 || $k == $points - 1)}]]
                }
            }
        }
        if {$best eq ""} {
            error "the tanh fit found no solvable point on its grid"
        }

        # Refuse a best point on the first grid's edge, where the curve has no step inside the data
        if {$round == 0 && [dict get $best edge]} {
            error [format "the tanh fit does not converge: its best step %.4g or width %.4g lies on the grid's edge" \
                [dict get $best step] [dict get $best width]]
        }
        set step [dict get $best step]
        set width [expr {log([dict get $best width])}]
        set stepLow [expr {$step - 2 * $stepSpacing}]
        set stepHigh [expr {$step + 2 * $stepSpacing}]
        set widthLow [expr {$width - 2 * $widthSpacing}]
        set widthHigh [expr {$width + 2 * $widthSpacing}]
    }
    lassign [dict get $best coefficients] mid span slope
    if {!$withSlope} {
        set slope 0.0
    }
    return [dict create mid $mid span $span step [dict get $best step] width [dict get $best width] \
        slope $slope residual [dict get $best residual]]
}

# Magnitudes of real values or complex pairs
proc fit::magnitudes {what values} {
    return [lmap value $values {
        if {[llength $value] == 2} {
            lassign $value real imaginary
            fit::number $what $real
            fit::number $what $imaginary
            expr {hypot($real, $imaginary)}
        } elseif {[llength $value] == 1} {
            expr {abs([fit::number $what $value])}
        } else {
            error "$what '$value' is neither a number nor a complex pair"
        }
    }]
}

# Centre, peak and half-width of a resonance, from a parabola through 1/|H|^2 near its top
#   values: complex pairs or magnitudes; the phase (degrees) at the centre is returned for pairs
proc fit::resonance {frequencies values} {
    variable pi
    set count [llength $frequencies]
    if {[llength $values] != $count} {
        error "the resonance needs one value for each frequency"
    }
    if {$count < 3} {
        error "the resonance needs three or more points"
    }
    foreach frequency $frequencies {
        fit::number "a frequency" $frequency
    }
    set magnitudes [fit::magnitudes "a response value" $values]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $frequencies $i] <= [lindex $frequencies $i-1]} {
            error "the resonance needs rising frequencies"
        }
    }
    set top 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $count - 1} {
        error "the response peaks at the edge of the sweep ([lindex $frequencies $top])"
    }
    set peak [lindex $magnitudes $top]
    if {$peak <= 0} {
        error "the response is zero"
    }

    # Take the points within 3 dB of the top, and at least its two neighbours
    set first [expr {$top - 1}]
    while {$first > 0 && [lindex $magnitudes $first-1] ** 2 >= 0.5 * $peak ** 2} {
        incr first -1
    }
    set last [expr {$top + 1}]
    while {$last < $count - 1 && [lindex $magnitudes $last+1] ** 2 >= 0.5 * $peak ** 2} {
        incr last
    }

    # Fit 1/|H|^2 = a + b u + c u^2 about the top
    set centre [lindex $frequencies $top]
    set scale [expr {[lindex $frequencies $last] - [lindex $frequencies $first]}]
    set rows {}
    set inverse {}
    for {set i $first} {$i <= $last} {incr i} {
        set u [expr {([lindex $frequencies $i] - $centre) / $scale}]
        lappend rows [list 1.0 $u [expr {$u * $u}]]
        lappend inverse [expr {1.0 / [lindex $magnitudes $i] ** 2}]
    }
    lassign [fit::least_squares $rows $inverse] coefficients residual
    lassign $coefficients a b c
    if {$c <= 0} {
        error "the response has no maximum near its top"
    }
    set vertex [expr {-$b / (2.0 * $c)}]
    set lowest [expr {$a - $b * $b / (4.0 * $c)}]
    if {$lowest <= 0} {
        error "the parabola through 1/|H|^2 falls below zero"
    }
    set result [dict create centre [expr {$centre + $vertex * $scale}] peak [expr {1.0 / sqrt($lowest)}] \
        half_width [expr {sqrt($lowest / $c) * $scale}] residual [expr {$residual / $lowest}] points [expr {$last - $first + 1}]]
    if {$vertex * $scale < [lindex $frequencies $first] - $centre || $vertex * $scale > [lindex $frequencies $last] - $centre} {
        error "the resonance's vertex lies outside the points it was fitted to"
    }

    # Interpolate the unwrapped phase at the centre
    if {[llength [lindex $values 0]] == 2} {
        set phases [fit::unwrap [lmap value $values {expr {atan2([lindex $value 1], [lindex $value 0]) * 180.0 / $pi}}]]
        set frequency [dict get $result centre]
        set i [expr {$frequency < [lindex $frequencies $top] ? $top - 1 : $top}]
        set fraction [expr {($frequency - [lindex $frequencies $i]) / ([lindex $frequencies $i+1] - [lindex $frequencies $i])}]
        set phase [expr {[lindex $phases $i] + $fraction * ([lindex $phases $i+1] - [lindex $phases $i])}]
        dict set result phase [fit::wrap $phase]
    }
    return $result
}

# Phases in degrees with jumps of more than 180 removed
proc fit::unwrap {phases} {
    set result {}
    foreach phase $phases {
        fit::number "a phase" $phase
        if {[llength $result]} {
            set last [lindex $result end]
            set phase [expr {$phase - 360.0 * round(($phase - $last) / 360.0)}]
        }
        lappend result $phase
    }
    return $result
}

# A phase in degrees folded into (-180, 180]
proc fit::wrap {phase} {
    set phase [expr {fmod(fmod($phase, 360.0) + 360.0, 360.0)}]
    return [expr {$phase > 180.0 ? $phase - 360.0 : $phase}]
}

# Magnitude, phase and their slopes of a complex gain about a reference frequency
#   G = mag exp(dmag (f - reference)) exp(j (ph + dph (f - reference)) deg)
proc fit::gain_slopes {frequencies gains reference} {
    variable pi
    set count [llength $frequencies]
    if {[llength $gains] != $count || $count < 2} {
        error "the gain slopes need two or more frequencies and one complex gain for each"
    }
    set logs {}
    set phases {}
    foreach frequency $frequencies gain $gains {
        fit::number "a frequency" $frequency
        if {[llength $gain] != 2} {
            error "a gain '$gain' is not a complex pair"
        }
        lassign $gain real imaginary
        fit::number "a gain" $real
        fit::number "a gain" $imaginary
        if {hypot($real, $imaginary) == 0} {
            error "a gain is zero, so it has no phase"
        }
        lappend logs [expr {log(hypot($real, $imaginary))}]
        lappend phases [expr {atan2($imaginary, $real) * 180.0 / $pi}]
    }
    set phases [fit::unwrap $phases]
    set rows [lmap frequency $frequencies {list 1.0 [expr {$frequency - $reference}]}]
    lassign [fit::least_squares $rows $logs] magnitudeLine logResidual
    lassign [fit::least_squares $rows $phases] phaseLine phaseResidual
    return [dict create mag [expr {exp([lindex $magnitudeLine 0])}] dmag [lindex $magnitudeLine 1] \
        ph [fit::wrap [lindex $phaseLine 0]] dph [lindex $phaseLine 1] \
        log_residual $logResidual phase_residual $phaseResidual]
}

# Complex gain of a fitted set at one frequency
proc fit::gain_at {gain frequency reference} {
    variable pi
    set offset [expr {$frequency - $reference}]
    set magnitude [expr {[dict get $gain mag] * exp([dict get $gain dmag] * $offset)}]
    set phase [expr {([dict get $gain ph] + [dict get $gain dph] * $offset) * $pi / 180.0}]
    return [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
}

# Ramp level at the tail's threshold, from the level where the small-signal gain crosses one
#   s = ((rho - rho_t)/(1 - rho_t))^2 reaches 1/m^2 at the envelope's minimum
proc fit::rho_threshold {rho margin} {
    fit::number "the ramp level" $rho
    fit::number "the start-up margin" $margin
    if {$rho <= 0 || $rho >= 1} {
        error "a ramp level of $rho lies outside (0, 1)"
    }
    if {$margin <= 1} {
        error "a start-up margin of $margin does not exceed 1"
    }
    set threshold [expr {($rho * $margin - 1.0) / ($margin - 1.0)}]
    if {$threshold < 0 || $threshold >= 1} {
        error [format "the tail threshold %.4f lies outside \[0, 1)" $threshold]
    }
    return $threshold
}

# Time constant and start of a rise towards a final value, from a line through ln(1 - v/final)
#   only the samples between the shares low and high of the final value count
proc fit::rise {times values final {low 0.1} {high 0.9}} {
    fit::points "the rise" 2 $times $values
    fit::number "the final value" $final
    if {$final == 0} {
        error "the rise needs a final value other than zero"
    }
    set rows {}
    set logs {}
    foreach time $times value $values {
        set share [expr {$value / $final}]
        if {$share >= $low && $share <= $high} {
            lappend rows [list 1.0 $time]
            lappend logs [expr {log(1.0 - $share)}]
        }
    }
    if {[llength $rows] < 5} {
        error "the rise has [llength $rows] samples between $low and $high of its final value, fewer than 5"
    }
    lassign [fit::least_squares $rows $logs] line residual
    lassign $line intercept slope
    if {$slope >= 0} {
        error "the waveform does not rise towards its final value"
    }
    set tau [expr {-1.0 / $slope}]
    return [dict create tau $tau start [expr {$intercept * $tau}] residual $residual]
}

# Amplitude of one tone in consecutive windows of a waveform, by a least-squares fit of
#   a line and the tone in each window, so that a drifting mean leaks nothing into the tone
#   returns time amplitude ... at the windows' middles
proc fit::envelope {times values frequency width} {
    variable pi
    fit::points "the envelope" 4 $times $values
    fit::number "the frequency" $frequency
    fit::number "the window" $width
    if {$frequency <= 0 || $width <= 0} {
        error "the envelope needs a positive frequency and window"
    }
    set omega [expr {2 * $pi * $frequency}]
    set result {}
    set rows {}
    set samples {}
    set start [lindex $times 0]
    set lastTime {}
    foreach time $times value $values {
        if {$lastTime ne "" && $time <= $lastTime} {
            error "the envelope needs rising times"
        }
        set offset [expr {$time - $start}]
        lappend rows [list 1.0 [expr {$offset * $frequency}] [expr {cos($omega * $offset)}] [expr {sin($omega * $offset)}]]
        lappend samples $value
        if {$offset >= $width * (1 - 1e-9)} {
            if {[llength $rows] < 8} {
                error "a window of the envelope holds fewer than 8 samples"
            }
            lassign [fit::least_squares $rows $samples] coefficients
            lappend result [expr {0.5 * ($start + $time)}] [expr {hypot([lindex $coefficients 2], [lindex $coefficients 3])}]
            set start $time
            set rows [list [list 1.0 0.0 1.0 0.0]]
            set samples [list $value]
        }
        set lastTime $time
    }
    if {[llength $result] < 4} {
        error "the waveform is shorter than two windows of the envelope"
    }
    return $result
}

# Time and level of the lowest point of a positive envelope, by a parabola through the logs
#   of the lowest sample and its neighbours; the lowest sample must lie inside
proc fit::envelope_minimum {track} {
    if {[llength $track] % 2 || [llength $track] < 6} {
        error "the envelope's minimum needs three or more time and amplitude pairs"
    }
    set times {}
    set logs {}
    foreach {time amplitude} $track {
        fit::number "an envelope time" $time
        fit::number "an envelope amplitude" $amplitude
        if {$amplitude <= 0} {
            error "an envelope amplitude of $amplitude is not positive"
        }
        lappend times $time
        lappend logs [expr {log($amplitude)}]
    }
    set lowest 0
    for {set i 1} {$i < [llength $logs]} {incr i} {
        if {[lindex $logs $i] < [lindex $logs $lowest]} {
            set lowest $i
        }
    }
    if {$lowest == 0 || $lowest == [llength $logs] - 1} {
        error "the envelope is lowest at the edge of its span ([lindex $times $lowest])"
    }
    lassign [lrange $times $lowest-1 $lowest+1] t0 t1 t2
    lassign [lrange $logs $lowest-1 $lowest+1] y0 y1 y2
    set denominator [expr {($t0 - $t1) * ($t0 - $t2) * ($t1 - $t2)}]
    set a [expr {($t2 * ($y1 - $y0) + $t1 * ($y0 - $y2) + $t0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($t2 * $t2 * ($y0 - $y1) + $t1 * $t1 * ($y2 - $y0) + $t0 * $t0 * ($y1 - $y2)) / $denominator}]
    set c [expr {$y1 - $a * $t1 * $t1 - $b * $t1}]
    set time [expr {-$b / (2.0 * $a)}]
    return [dict create time $time amplitude [expr {exp($a * $time * $time + $b * $time + $c)}]]
}

# First time an envelope reaches a level, by linear interpolation between samples
proc fit::first_reaching {track level} {
    set lastTime {}
    foreach {time amplitude} $track {
        fit::number "an envelope time" $time
        fit::number "an envelope amplitude" $amplitude
        if {$amplitude >= $level} {
            if {$lastTime eq ""} {
                return $time
            }
            return [expr {$lastTime + ($time - $lastTime) * ($level - $lastAmplitude) / ($amplitude - $lastAmplitude)}]
        }
        set lastTime $time
        set lastAmplitude $amplitude
    }
    error "the envelope never reaches $level"
}

# Time for the model's envelope to grow from one amplitude to another under the tail ramp
#   dA/dt = 2 pi B (g - 1) A, g = m s / sqrt(s + A^2 (m^2 - 1)/a_free^2),
#   s = clip((rho - rho_t)/(1 - rho_t), 0, 1)^2, rho = 1 - exp(-(t - on)/tau_ramp)
#   settings: bandwidth B (Hz), margin m, a_free, tau_ramp, rho_t and on (s)
proc fit::startup_time {settings from amplitude target} {
    variable pi
    foreach key {bandwidth margin a_free tau_ramp rho_t on} {
        if {![dict exists $settings $key]} {
            error "the start-up integration needs $key"
        }
        fit::number $key [dict get $settings $key]
    }
    dict with settings {}
    if {$margin <= 1} {
        error "the start-up integration needs a margin above 1, not $margin"
    }
    if {$amplitude <= 0 || $target <= $amplitude || $target >= $a_free} {
        error "the start-up integration needs 0 < $amplitude < $target < a_free $a_free"
    }

    # Integrate ln A by fourth-order Runge-Kutta in steps of a twentieth of the faster time constant
    set step [expr {min(0.2 * $tau_ramp, 1.0 / (2 * $pi * $bandwidth)) / 20.0}]
    set time $from
    set level [expr {log($amplitude)}]
    set limit [expr {$from + 20 * $tau_ramp + 400.0 / (2 * $pi * $bandwidth)}]
    set rate {{time level} {
        upvar 1 bandwidth bandwidth margin margin a_free a_free tau_ramp tau_ramp rho_t rho_t on on pi pi
        set rho [expr {$time > $on ? 1.0 - exp(-($time - $on) / $tau_ramp) : 0.0}]
        set share [expr {max(0.0, min(1.0, ($rho - $rho_t) / (1.0 - $rho_t))) ** 2}]
        set size [expr {exp($level)}]
        set gain [expr {$margin * $share / sqrt($share + $size * $size * ($margin * $margin - 1) / ($a_free * $a_free) + 1e-30)}]
        return [expr {2 * $pi * $bandwidth * ($gain - 1.0)}]
    }}
    set goal [expr {log($target)}]
    while {$level < $goal} {
        if {$time > $limit} {
            error "the model's envelope does not reach $target within [format %.3g [expr {$limit - $from}]] s"
        }
        set k1 [apply $rate $time $level]
        set k2 [apply $rate [expr {$time + 0.5 * $step}] [expr {$level + 0.5 * $step * $k1}]]
        set k3 [apply $rate [expr {$time + 0.5 * $step}] [expr {$level + 0.5 * $step * $k2}]]
        set k4 [apply $rate [expr {$time + $step}] [expr {$level + $step * $k3}]]
        set next [expr {$level + $step * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6.0}]
        if {$next >= $goal} {
            return [expr {$time + $step * ($goal - $level) / ($next - $level)}]
        }
        set level $next
        set time [expr {$time + $step}]
    }
    return $time
}

# Pole and low-frequency magnitude of a first-order low-pass, by a line through 1/|Z|^2 against f^2
#   only the points down to half the first point's magnitude count
proc fit::pole {frequencies values} {
    if {[llength $values] != [llength $frequencies]} {
        error "the pole needs one value for each frequency"
    }
    set magnitudes [fit::magnitudes "a response value" $values]
    set rows {}
    set inverse {}
    set first [lindex $magnitudes 0]
    foreach frequency $frequencies magnitude $magnitudes {
        fit::number "a frequency" $frequency
        if {$magnitude <= 0} {
            error "a magnitude of $magnitude is not positive"
        }
        if {$magnitude >= 0.5 * $first} {
            lappend rows [list 1.0 [expr {($frequency / 1e6) ** 2}]]
            lappend inverse [expr {($first / $magnitude) ** 2}]
        }
    }
    if {[llength $rows] < 3} {
        error "the pole needs three or more points above half the first magnitude"
    }
    lassign [fit::least_squares $rows $inverse] line residual
    lassign $line a b
    if {$a <= 0 || $b <= 0} {
        error "the response does not fall like a first-order low-pass"
    }
    return [dict create pole [expr {1e6 * sqrt($a / $b)}] dc [expr {$first / sqrt($a)}] residual [expr {$residual / $a}]]
}

# LO amplitude where a limited gain G = k A/sqrt(A^2 + knee^2) is 1/sqrt(2) of its limit,
#   by least squares of ln G over three or more LO amplitudes, with k fitted at each knee
proc fit::lo_knee {amplitudes gains} {
    set count [fit::points "the knee" 3 $amplitudes $gains]
    foreach value [concat $amplitudes $gains] {
        if {$value <= 0} {
            error "the knee needs positive amplitudes and gains, not $value"
        }
    }
    set smallest [tcl::mathfunc::min {*}$amplitudes]
    set largest [tcl::mathfunc::max {*}$amplitudes]
    if {$largest <= $smallest} {
        error "the knee needs two or more different LO amplitudes"
    }

    # Measure the misfit of ln G at one knee, with the scale k fitted
    set residual {{knee amplitudes gains} {
        set offsets [lmap a $amplitudes g $gains {expr {log($g) - log($a / sqrt($a * $a + $knee * $knee))}}]
        set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
        set sum 0.0
        foreach offset $offsets {
            set sum [expr {$sum + ($offset - $mean) ** 2}]
        }
        return [expr {sqrt($sum / [llength $offsets])}]
    }}

    # Search a log grid from a hundredth of the smallest LO to a hundred times the largest, then zoom
    set low [expr {log(0.01 * $smallest)}]
    set high [expr {log(100.0 * $largest)}]
    set points 81
    set best {}
    for {set round 0} {$round < 12} {incr round} {
        set spacing [expr {($high - $low) / ($points - 1)}]
        for {set i 0} {$i < $points} {incr i} {
            set knee [expr {exp($low + $i * $spacing)}]
            set error [apply $residual $knee $amplitudes $gains]
            if {$best eq "" || $error < [lindex $best 1]} {
                set best [list $knee $error [expr {$i == 0 || $i == $points - 1}]]
            }
        }
        if {$round == 0 && [lindex $best 2]} {
            error [format "the knee does not converge: gains %s at LO %s fit best at the grid's edge (%.3g V), so the detector is %s there" \
                [join [lmap g $gains {format %.4g $g}] /] [join [lmap a $amplitudes {format %.4g $a}] /] [lindex $best 0] \
                [expr {[lindex $best 0] < $smallest ? "fully limited" : "no limiter"}]]
        }
        set centre [expr {log([lindex $best 0])}]
        set low [expr {$centre - 2 * $spacing}]
        set high [expr {$centre + 2 * $spacing}]
        set points 11
    }
    return [dict create knee [lindex $best 0] residual [lindex $best 1]]
}

# The one abscissa where a sampled curve crosses a level, by linear interpolation
proc fit::crossing {xs ys level} {
    fit::points "the crossing" 2 $xs $ys
    fit::number "the level" $level
    set found {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [expr {[lindex $ys $i-1] - $level}]
        set y1 [expr {[lindex $ys $i] - $level}]
        if {($y0 < 0 && $y1 >= 0) || ($y0 >= 0 && $y1 < 0)} {
            set x0 [lindex $xs $i-1]
            set x1 [lindex $xs $i]
            lappend found [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    if {[llength $found] != 1} {
        error "the curve crosses $level [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Frequency at which a response's phase has fallen by a given lag below its phase at DC,
#   which is the multiple of 180 degrees nearest the first point's, interpolated between points
proc fit::lag_frequency {frequencies values lag} {
    if {[llength $values] != [llength $frequencies] || [llength $values] < 2} {
        error "the lag needs one value for each of two or more frequencies"
    }
    set phases {}
    foreach value $values {
        if {[llength $value] != 2} {
            error "a response value is not a complex pair: $value"
        }
        lassign $value real imaginary
        fit::number "a real part" $real
        fit::number "an imaginary part" $imaginary
        lappend phases [expr {atan2($imaginary, $real) * 180 / $fit::pi}]
    }
    set phases [fit::unwrap $phases]
    set first [expr {180.0 * round([lindex $phases 0] / 180.0)}]
    for {set i 1} {$i < [llength $phases]} {incr i} {
        set before [expr {$first - [lindex $phases $i-1]}]
        set after [expr {$first - [lindex $phases $i]}]
        if {$before < $lag && $after >= $lag} {
            set f0 [lindex $frequencies $i-1]
            set f1 [lindex $frequencies $i]
            return [expr {$f0 * pow($f1 / $f0, ($lag - $before) / ($after - $before))}]
        }
    }
    error "the phase never falls by $lag degrees over the sweep"
}

# Value of a sampled curve at one abscissa, by linear interpolation between rising abscissae
proc fit::interpolate {xs ys x} {
    fit::points "the interpolation" 2 $xs $ys
    fit::number "the abscissa" $x
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs $i-1]} {
            error "the interpolation needs rising abscissae"
        }
    }
    set tolerance [expr {1e-9 * ([lindex $xs end] - [lindex $xs 0])}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs $i-1]
        set x1 [lindex $xs $i]
        if {$x >= $x0 - $tolerance && $x <= $x1 + $tolerance} {
            return [expr {[lindex $ys $i-1] + ($x - $x0) / ($x1 - $x0) * ([lindex $ys $i] - [lindex $ys $i-1])}]
        }
    }
    error "$x lies outside the sweep from [lindex $xs 0] to [lindex $xs end]"
}

# Pump current at zero differential input at each point of a sweep of vtune, from two
#   sweeps at different inputs: returns a list of {level offset slope}
proc fit::rest_offsets {levels firstInputs firstCurrents secondInputs secondCurrents} {
    fit::points "the pump's offset" 2 $levels $firstInputs $firstCurrents $secondInputs $secondCurrents
    set result {}
    foreach level $levels v0 $firstInputs i0 $firstCurrents v1 $secondInputs i1 $secondCurrents {
        if {$v1 == $v0} {
            error "the two sweeps have the same input at vtune $level, so they give no slope"
        }
        set slope [expr {($i1 - $i0) / ($v1 - $v0)}]
        lappend result [list $level [expr {$i0 - $slope * $v0}] $slope]
    }
    return $result
}

# Polynomial c0 + c1 x + ... of the given order by least squares, with the rms residual
proc fit::polynomial {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "a polynomial's order must be a whole number, not '$order'"
    }
    fit::points "the polynomial" [expr {$order + 2}] $xs $ys
    set rows [lmap x $xs {
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {$x ** $power}]
        }
        set row
    }]
    return [fit::least_squares $rows $ys]
}

# Value of largest magnitude among the samples whose abscissa lies within [low, high], with its sign
proc fit::largest_within {xs ys low high} {
    fit::points "the largest value" 1 $xs $ys
    set largest {}
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high && ($largest eq "" || abs($y) > abs($largest))} {
            set largest $y
        }
    }
    if {$largest eq ""} {
        error "no sample lies within $low to $high"
    }
    return $largest
}

# Every plot of a raw file, which must hold the given number
proc fit::plots {raw count} {
    set plots [raw::read_file $raw]
    if {[llength $plots] != $count} {
        error "$raw holds [llength $plots] plots, not $count"
    }
    return $plots
}

# Read one printed figure of a log, refusing a missing or garbled one
proc fit::figure {text name log} {
    if {![regexp "(?m)^$name = (\\S+)\\s*\$" $text -> value] || [catch {fit::number $name $value}]} {
        error "no number for $name in $log"
    }
    return $value
}
