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

# Level of the steepest slope of frequency against vtune
proc figures::steepest {levels frequencies} {
    if {[llength $levels] != [llength $frequencies] || [llength $levels] < 4} {
        error "the steepest slope needs four or more levels and one frequency for each"
    }
    foreach level $levels frequency $frequencies {
        if {![string is double -strict $level] || ![string is double -strict $frequency]} {
            error "a level or frequency ('$level', '$frequency') is not a number"
        }
    }

    # Sort by level, so either order of the sweep serves
    set pairs [lsort -real -index 0 [lmap level $levels frequency $frequencies {list $level $frequency}]]
    set middles {}
    set slopes {}
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs $i-1] v0 f0
        lassign [lindex $pairs $i] v1 f1
        if {$v1 == $v0} {
            error "two frequencies were given at the level $v0"
        }
        lappend middles [expr {0.5 * ($v0 + $v1)}]
        lappend slopes [expr {abs($f1 - $f0) / ($v1 - $v0)}]
    }
    set top 0
    for {set i 1} {$i < [llength $slopes]} {incr i} {
        if {[lindex $slopes $i] > [lindex $slopes $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $slopes] - 1} {
        return [lindex $middles $top]
    }
    return [figures::vertex {*}[lrange $middles $top-1 $top+1] {*}[lrange $slopes $top-1 $top+1]]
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
