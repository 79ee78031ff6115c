# Preset of code and vtune from free-running runs

namespace eval preset {
    variable low 0.30
    variable high 0.70
    variable startup 100e-9
    variable measure 20e-9
    variable filterNode xk.xfilter.c1
    variable codeStep 0.017
}

# Free-running frequency at the two thresholds and mid-window for one code
# Each level is a run of its own with vtune held from the start, so the varactor
# gates start from their operating point and carry no part of a vtune step.
proc preset::sweep {code} {
    variable low
    variable high
    variable startup
    variable measure
    set vdd $top::vdd
    set levels [list [expr {$low * $vdd}] [expr {0.5 * $vdd}] [expr {$high * $vdd}]]
    set kick [list xk.tankp [expr {$vdd + 0.05}] xk.tankn [expr {$vdd - 0.05}]]
    set frequencies {}
    foreach level $levels name {low middle high} {
        set plot [top::run free_${code}_$name [dict create bank $code gain 0 aux_en 1 osc_en 1 sense 0 preset 0 \
            vtune "0 $level" ic $kick stop $startup step 25e-12 save {v(xk.tankp) v(xk.tankn)}]]
        set time [raw::vector $plot time]
        set tank [top::differential $plot xk.tankp xk.tankn]
        lappend frequencies [expr {1.0 / [tone::period $time $tank [expr {$startup - $measure}] $startup]}]
    }
    puts [format "code %d: %s GHz at vtune %s V" $code [join [lmap f $frequencies {format %.4f [expr {$f / 1e9}]}] /] \
        [join [lmap v $levels {format %.3f $v}] /]]
    return [list $levels $frequencies]
}

# vtune of one frequency within a code, or empty when outside its range
proc preset::vtune_of {sweep frequency} {
    lassign $sweep levels frequencies
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set f0 [lindex $frequencies $i-1]
        set f1 [lindex $frequencies $i]
        if {($frequency - $f0) * ($frequency - $f1) <= 0 && $f0 != $f1} {
            set v0 [lindex $levels $i-1]
            set v1 [lindex $levels $i]
            return [expr {$v0 + ($v1 - $v0) * ($frequency - $f0) / ($f1 - $f0)}]
        }
    }
    return {}
}

# Code whose vtune for the frequency lies nearest mid-window
proc preset::find {frequency} {
    variable codeStep
    set vdd $top::vdd
    set middle [expr {0.5 * $vdd}]
    set code 7
    set tried [dict create]
    for {set attempt 0} {$attempt < 6} {incr attempt} {
        if {![dict exists $tried $code]} {
            dict set tried $code [preset::sweep $code]
        }
        set centre [lindex [dict get $tried $code] 1 1]

        # Stop once mid-window lies within half a code of the frequency
        if {abs($centre - $frequency) <= 0.5 * $codeStep * $frequency} {
            break
        }

        # Jump by the estimated number of codes at first, then step one code at a time
        # (more capacitance for a lower frequency). A code steps about 1.7% of the frequency.
        if {$attempt == 0} {
            set jump [expr {round(($centre - $frequency) / ($codeStep * $frequency))}]
            set next [expr {max(0, min(15, $code + $jump))}]
            if {$next == $code} {
                set next [expr {$centre > $frequency ? $code + 1 : $code - 1}]
            }
        } else {
            set next [expr {$centre > $frequency ? $code + 1 : $code - 1}]
        }
        if {$next < 0 || $next > 15} {
            break
        }
        if {[dict exists $tried $next]} {
            break
        }
        set code $next
    }

    # Pick the best of the codes tried
    set best {}
    dict for {candidate sweep} $tried {
        set level [preset::vtune_of $sweep $frequency]
        if {$level eq ""} {
            continue
        }
        set distance [expr {abs($level - $middle)}]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $candidate $level $distance]
        }
    }
    if {$best eq ""} {
        error "no code tried ([join [dict keys $tried] {, }]) reaches [expr {$frequency / 1e9}] GHz between the thresholds"
    }
    return [lrange $best 0 1]
}

# Initial conditions that preset vtune on the loop filter
proc preset::initial {vtune} {
    variable filterNode
    return [list vtune $vtune $filterNode $vtune]
}
