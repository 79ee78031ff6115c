#!/usr/bin/env tclsh
# Model defaults from a fit

# Usage: tclsh model/defaults.tcl FIT.txt, where FIT.txt is the fit.txt that the model bench
# writes in its run folder. The defaults let the logic bench run the model without block runs.
set root [file normalize [file join [file dirname [info script]] ..]]
set source [file join $root model kaplock.va]
if {[llength $argv] != 1 || ![file readable [lindex $argv 0]]} {
    puts stderr "usage: tclsh model/defaults.tcl FIT.txt (a fit.txt from a model bench run)"
    exit 1
}
set channel [open [lindex $argv 0]]
set fit [read $channel]
close $channel
if {[catch {dict size $fit}] || ![dict exists $fit gc]} {
    puts stderr "[lindex $argv 0] is not a fit of the model"
    exit 1
}

# Take the copy gain of the middle gain code
lassign [lindex [dict get $fit gc] 7] magnitude phase
dict set fit gc_mag $magnitude
dict set fit gc_ph $phase

# Replace each default in the source
set channel [open $source]
set text [read $channel]
close $channel
set changed 0
dict for {name value} $fit {
    if {$name in {gc code_1p6 vtune_1p6}} {
        continue
    }
    set pattern "(\\m$name = )(\[-+0-9.eE\]+)"
    if {![regexp $pattern $text]} {
        puts stderr "the model has no default for $name"
        exit 1
    }
    regsub $pattern $text "\\1[format %.6g $value]" text
    incr changed
}
set channel [open $source w]
puts -nonewline $channel $text
close $channel
puts "model/kaplock.va: $changed defaults written from [lindex $argv 0]"
