# ngspice raw reader

namespace eval raw {}

# Read every plot of a binary or ascii raw file
proc raw::read_file {path} {
    if {![file readable $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set plots {}
    set offset 0
    set length [string length $data]
    while {$offset < $length} {
        lassign [raw::read_plot $data $offset $path] plot offset
        lappend plots $plot
        while {$offset < $length && [string index $data $offset] in {"\n" "\r" " "}} {
            incr offset
        }
    }
    if {![llength $plots]} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# Parse one plot starting at offset
proc raw::read_plot {data offset path} {
    set header [dict create flags real]
    set names {}
    while 1 {
        set end [string first "\n" $data $offset]
        if {$end < 0} {
            error "raw file $path ends inside a header"
        }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {[regexp {^(Binary|Values):$} $line -> format]} {
            break
        }
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            dict set header variables $count
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> count]} {
            dict set header points $count
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            dict set header flags [string tolower $flags]
        } elseif {[regexp {^Plotname:\s*(.*)$} $line -> plotname]} {
            dict set header plotname $plotname
        } elseif {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend names [string tolower $name]
        }
    }
    foreach key {variables points plotname} {
        if {![dict exists $header $key]} {
            error "raw file $path has a plot with no $key line"
        }
    }
    set count [dict get $header variables]
    set points [dict get $header points]
    if {[llength $names] != $count} {
        error "raw file $path lists [llength $names] of $count variables"
    }
    set complex [expr {[string first complex [dict get $header flags]] >= 0}]
    set width [expr {$complex ? 2 : 1}]

    # Read the values, point by point
    set columns [lrepeat $count {}]
    if {$format eq "Binary"} {
        set size [expr {8 * $width * $count * $points}]
        if {$offset + $size > [string length $data]} {
            error "raw file $path is truncated: [expr {[string length $data] - $offset}] of $size bytes"
        }
        binary scan $data @${offset}q[expr {$width * $count * $points}] values
        set offset [expr {$offset + $size}]
        set index 0
        for {set point 0} {$point < $points} {incr point} {
            for {set column 0} {$column < $count} {incr column} {
                if {$complex} {
                    set value [lrange $values $index [expr {$index + 1}]]
                } else {
                    set value [lindex $values $index]
                }
                lset columns $column end+1 $value
                incr index $width
            }
        }
    } else {
        for {set point 0} {$point < $points} {incr point} {
            for {set column 0} {$column < $count} {incr column} {
                set end [string first "\n" $data $offset]
                if {$end < 0} {
                    error "raw file $path is truncated at point $point"
                }
                set line [string trim [string range $data $offset [expr {$end - 1}]]]
                set offset [expr {$end + 1}]
                if {$column == 0} {
                    if {![regexp {^(\d+)\s+(\S+)$} $line -> number line] || $number != $point} {
                        error "raw file $path has a garbled line at point $point"
                    }
                }
                set parts [split $line ,]
                foreach part $parts {
                    if {![string is double -strict $part]} {
                        error "raw file $path has a garbled value '$line' at point $point"
                    }
                }
                lset columns $column end+1 [expr {$complex ? $parts : [lindex $parts 0]}]
            }
        }
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [list [dict create plotname [dict get $header plotname] complex $complex points $points vectors $vectors] $offset]
}

# The last plot whose name starts with the given word
proc raw::plot {plots kind} {
    set found {}
    foreach plot $plots {
        if {[string match -nocase "${kind}*" [dict get $plot plotname]]} {
            set found $plot
        }
    }
    if {$found eq ""} {
        error "no $kind plot in the raw file"
    }
    return $found
}

# One vector of a plot, by name
proc raw::vector {plot name} {
    set name [string tolower $name]
    set vectors [dict get $plot vectors]
    if {![dict exists $vectors $name]} {
        error "the raw file has no vector $name (it has [join [dict keys $vectors] {, }])"
    }
    return [dict get $vectors $name]
}

# The difference of two real vectors
proc raw::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}
