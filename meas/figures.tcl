# Suppression, gain, tuning and trim figures

source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] tone.tcl]

namespace eval figures {}

proc figures::db {ratio} {
    if {$ratio <= 0} {
        error "a ratio of $ratio has no value in dB"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Interferer with aux_en low over the same when locked
proc figures::suppression_db {reference cancelled} {
    return [figures::db [expr {double($reference) / $cancelled}]]
}

# Differential output over half the source EMF
proc figures::gain_db {output emf} {
    return [figures::db [expr {2.0 * $output / $emf}]]
}

# Bank cover from each code's frequencies at the two thresholds
proc figures::tuning {ranges} {
    if {[dict size $ranges] < 2} {
        error "the tuning figures need two or more codes"
    }
    set codes [lsort -integer [dict keys $ranges]]
    set lows {}
    set highs {}
    foreach code $codes {
        set pair [dict get $ranges $code]
        if {[llength $pair] != 2} {
            error "code $code needs two frequencies, one at each threshold"
        }
        lappend lows [tcl::mathfunc::min {*}$pair]
        lappend highs [tcl::mathfunc::max {*}$pair]
    }

    # Worst overlap of neighbouring codes
    set overlap {}
    for {set i 1} {$i < [llength $codes]} {incr i} {
        if {[lindex $codes $i] != [lindex $codes [expr {$i - 1}]] + 1} {
            error "codes [lindex $codes [expr {$i - 1}]] and [lindex $codes $i] are not neighbours"
        }
        set shared [expr {min([lindex $highs $i], [lindex $highs $i-1]) - max([lindex $lows $i], [lindex $lows $i-1])}]
        if {$overlap eq "" || $shared < $overlap} {
            set overlap $shared
        }
    }
    return [dict create f_min [tcl::mathfunc::min {*}$lows] f_max [tcl::mathfunc::max {*}$highs] overlap $overlap]
}

# Frequency of a response's largest magnitude, by a parabola through the top three points
proc figures::peak {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $values] < 3} {
        error "a peak needs three or more points and one value for each frequency"
    }
    set magnitudes {}
    foreach value $values {
        if {[llength $value] == 2} {
            lappend magnitudes [expr {hypot([lindex $value 0], [lindex $value 1])}]
        } elseif {[string is double -strict $value]} {
            lappend magnitudes [expr {abs($value)}]
        } else {
            error "a response value '$value' is neither real nor a complex pair"
        }
    }
    set top 0
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $magnitudes] - 1} {
        error "the response peaks at the edge of the sweep ([lindex $frequencies $top])"
    }
    return [figures::vertex {*}[lrange $frequencies $top-1 $top+1] {*}[lrange $magnitudes $top-1 $top+1]]
}

# Abscissa of the vertex of a parabola through three points
proc figures::vertex {x0 x1 x2 y0 y1 y2} {
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    if {$denominator == 0} {
        error "three points with equal abscissae have no parabola"
    }
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    if {$a == 0} {
        error "three points on a line have no vertex"
    }
    return [expr {-$b / (2.0 * $a)}]
}

# Slope of frequency against level at every inner level of a sweep, by central differences
#   returns {level slope} pairs in rising order of level
proc figures::slopes {levels frequencies} {
    if {[llength $levels] != [llength $frequencies] || [llength $levels] < 3} {
        error "slopes need three or more levels and one frequency for each"
    }
    foreach level $levels frequency $frequencies {
        if {![string is double -strict $level] || ![string is double -strict $frequency]} {
            error "a level or frequency ('$level', '$frequency') is not a number"
        }
    }
    set pairs [lsort -real -index 0 [lmap level $levels frequency $frequencies {list $level $frequency}]]
    set result {}
    for {set i 1} {$i < [llength $pairs] - 1} {incr i} {
        lassign [lindex $pairs $i-1] v0 f0
        lassign [lindex $pairs $i+1] v1 f1
        if {$v0 == [lindex $pairs $i 0] || $v1 == [lindex $pairs $i 0]} {
            error "two frequencies were given at the level [lindex $pairs $i 0]"
        }
        lappend result [list [lindex $pairs $i 0] [expr {($f1 - $f0) / ($v1 - $v0)}]]
    }
    return $result
}

# Slope at one level, interpolated between the slopes around it
proc figures::slope_at {slopes level} {
    set tolerance 1e-9
    for {set i 0} {$i < [llength $slopes]} {incr i} {
        lassign [lindex $slopes $i] v1 s1
        if {abs($v1 - $level) <= $tolerance} {
            return $s1
        }
        if {$i > 0 && $v1 > $level} {
            lassign [lindex $slopes $i-1] v0 s0
            if {$v0 < $level} {
                return [expr {$s0 + ($s1 - $s0) * ($level - $v0) / ($v1 - $v0)}]
            }
        }
    }
    error "the level $level lies outside the slopes, which span [lindex $slopes 0 0] to [lindex $slopes end 0]"
}

# Least over greatest slope magnitude at the levels from low to high
proc figures::slope_ratio {slopes low high} {
    set tolerance 1e-9
    set inside [lmap pair $slopes {
        lassign $pair level slope
        if {$level < $low - $tolerance || $level > $high + $tolerance} continue
        expr {abs($slope)}
    }]
    if {[llength $inside] < 2} {
        error "fewer than two slopes lie between $low and $high"
    }
    set greatest [tcl::mathfunc::max {*}$inside]
    if {$greatest == 0} {
        error "the curve is flat between $low and $high"
    }
    return [expr {[tcl::mathfunc::min {*}$inside] / $greatest}]
}

# Least slope magnitude at the given levels over the greatest anywhere
proc figures::edge_ratio {slopes edges} {
    set greatest [tcl::mathfunc::max {*}[lmap pair $slopes {expr {abs([lindex $pair 1])}}]]
    if {$greatest == 0} {
        error "the curve is flat"
    }
    set least [tcl::mathfunc::min {*}[lmap edge $edges {expr {abs([figures::slope_at $slopes $edge])}}]]
    return [expr {$least / $greatest}]
}

# Level at half the capacitance swing between the sweep's ends, capacitance taken as 1/f^2
proc figures::half_swing {levels frequencies} {
    if {[llength $levels] != [llength $frequencies] || [llength $levels] < 2} {
        error "the half swing needs two or more levels and one frequency for each"
    }
    foreach level $levels frequency $frequencies {
        if {![string is double -strict $level] || ![string is double -strict $frequency] || $frequency <= 0} {
            error "a level or frequency ('$level', '$frequency') is not a positive number"
        }
    }
    set pairs [lsort -real -index 0 [lmap level $levels frequency $frequencies {list $level [expr {1.0 / ($frequency * $frequency)}]}]]
    set first [lindex $pairs 0 1]
    set last [lindex $pairs end 1]
    if {$first == $last} {
        error "the capacitance does not change between the ends of the sweep"
    }
    set half [expr {0.5 * ($first + $last)}]

    # First crossing of the half-way capacitance, linear between neighbours
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs $i-1] v0 c0
        lassign [lindex $pairs $i] v1 c1
        if {($c0 - $half) * ($c1 - $half) <= 0 && $c0 != $c1} {
            return [expr {$v0 + ($v1 - $v0) * ($half - $c0) / ($c1 - $c0)}]
        }
    }
    error "the capacitance never crosses half its swing"
}

# Trim code from one locked run and the buffer's complex gain at every code
#   copy: the copy over the main path at code first, as a complex pair (1 - r/M)
#   gains: complex pairs of the buffer's gain, one for each code from 0
proc figures::trim_from_gains {first copy gains} {
    if {[llength $gains] < 2} {
        error "the trim needs the buffer's gain at two or more codes"
    }
    foreach gain $gains {
        if {[llength $gain] != 2 || ![string is double -strict [lindex $gain 0]] || ![string is double -strict [lindex $gain 1]]} {
            error "a buffer gain '$gain' is not a complex pair"
        }
    }
    if {$first < 0 || $first >= [llength $gains]} {
        error "code $first has no buffer gain"
    }
    set reference [lindex $gains $first]

    # Predict the copy at each code and keep the smallest residual
    set best {}
    for {set code 0} {$code < [llength $gains]} {incr code} {
        lassign [figures::product $copy [figures::ratio [lindex $gains $code] $reference]] real imaginary
        set residual [expr {hypot(1.0 - $real, -$imaginary)}]
        if {$best eq "" || $residual < [lindex $best 1]} {
            set best [list $code $residual]
        }
    }
    return [dict create code [lindex $best 0] residual [lindex $best 1]]
}

# Product of two complex pairs
proc figures::product {first second} {
    lassign $first a b
    lassign $second c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# Complex ratio of two complex pairs
proc figures::ratio {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0} {
        error "division by a zero tone"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# Least room above saturation, |vds| - |vdsat|, among the MOS devices of one operating point
#   devices: list of dicts of name, drain, gate and source; state: dict of name to vds, vdsat and id
#   Devices gated by one of switches and devices carrying under least are left out. An amplifier
#   input half (a device gated by one of inputs with a source off the supplies, and the tail that
#   feeds that source) is left out while its tail has less than margin: such halves hand over to
#   each other, and one of them must keep its margin. Returns {room name}.
proc figures::headroom {devices state margin least switches inputs} {
    set roomOf {{state name} {
        foreach parameter {vds vdsat id} {
            if {![dict exists $state $name $parameter] || ![string is double -strict [dict get $state $name $parameter]]} {
                error "no $parameter of $name at this operating point"
            }
        }
        return [expr {abs([dict get $state $name vds]) - abs([dict get $state $name vdsat])}]
    }}

    # Find the amplifier's halves and whether each one holds its margin
    set skipped {}
    set halves 0
    set working 0
    foreach device $devices {
        if {[dict get $device gate] ni $inputs || [dict get $device source] in {vss vdd}} {
            continue
        }
        incr halves
        set node [dict get $device source]
        set tails [lmap other $devices {
            if {[dict get $other drain] ne $node} continue
            dict get $other name
        }]
        if {[llength $tails] != 1} {
            error "the input device [dict get $device name] has [llength $tails] tails at $node, not one"
        }
        if {[apply $roomOf $state [lindex $tails 0]] < $margin} {
            lappend skipped [dict get $device name] [lindex $tails 0]
        } else {
            incr working
        }
    }
    if {$halves && !$working} {
        error "no input half of the amplifier has its tail saturated with $margin V to spare"
    }

    # Take the least room of the rest
    set result {}
    foreach device $devices {
        set name [dict get $device name]
        set room [apply $roomOf $state $name]
        if {[dict get $device gate] in $switches || abs([dict get $state $name id]) < $least || $name in $skipped} {
            continue
        }
        if {$result eq "" || $room < [lindex $result 0]} {
            set result [list $room $name]
        }
    }
    if {$result eq ""} {
        error "no device is left to judge at this operating point"
    }
    return $result
}
