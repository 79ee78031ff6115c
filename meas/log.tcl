# ngspice log check

namespace eval log {}

# Refuse a log that reports an error or a failed operating point
proc log::check {path} {
    if {![file exists $path]} {
        error "the ngspice log $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "the ngspice log $path is empty"
    }

    # A failed operating point falls back to a transient one and leaves latches undecided.
    foreach pattern {{(?m)^\s*Error} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*ERROR}
                     {Transient op started}} {
        if {[regexp $pattern $text line]} {
            error "ngspice reported '$line'; see $path"
        }
    }
}
