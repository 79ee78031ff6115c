# Report readers for the flow script

namespace eval flow {}

# Count the violations in a detailed router's DRC report
proc flow::drc_count {path} {
    if {![file exists $path]} {
        error "no DRC report at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Accept only the router's own lines, so that a changed format stops the count
    set count 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs:|comment:|bbox = \()} $line]} {
            error "unparsed line $number of $path: $line"
        }
    }
    return $count
}

# Read the figure lines of one timing log into a dict
proc flow::figures {path names} {
    if {![file exists $path]} {
        error "no timing log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Refuse a log in which the tool reported an error
    foreach line [split $text \n] {
        if {[regexp {^\[ERROR|^Error|^ERROR} $line]} {
            error "tool error in $path: $line"
        }
    }

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^figure\s+(\S+)\s+(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {$name ni $names} {
            error "unknown figure $name in $path"
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice in $path"
        }
        if {![string is double -strict $value] || abs($value) >= 1e9} {
            error "figure $name in $path is not a finite number: $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing from $path"
        }
    }
    return $found
}

# Add up every violation of the routed design
proc flow::violations {drc antennas corners} {
    foreach {name count} [list "DRC count" $drc "antenna count" $antennas] {
        if {![string is integer -strict $count] || $count < 0} {
            error "$name is not a count: $count"
        }
    }
    set total [expr {$drc + $antennas}]
    foreach figures $corners {
        foreach name {slew_violations capacitance_violations fanout_violations} {
            set count [dict get $figures $name]
            if {![string is integer -strict $count] || $count < 0} {
                error "$name is not a count: $count"
            }
            incr total $count
        }
    }
    return $total
}
