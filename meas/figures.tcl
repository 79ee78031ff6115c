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

# Trim code from two locked runs, each r/M = 1 - a exp(j phi)
proc figures::trim_code {first residualFirst second residualSecond {codes 16}} {
    if {$first == $second} {
        error "the trim needs runs at two different codes"
    }
    set levels {}
    foreach residual [list $residualFirst $residualSecond] {
        lassign $residual real imaginary
        lappend levels [figures::db [expr {hypot(1.0 - $real, -$imaginary)}]]
    }
    lassign $levels levelFirst levelSecond
    if {$levelFirst == $levelSecond} {
        error "the copy did not change between codes $first and $second"
    }

    # Interpolate the copy's level, linear in dB, to 0 dB
    set exact [expr {$first - $levelFirst * ($second - $first) / double($levelSecond - $levelFirst)}]
    set code [expr {round($exact)}]
    set code [expr {max(0, min($codes - 1, $code))}]
    return [dict create code $code exact $exact]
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
