#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas figures.tcl]
set runs [lindex $argv 0]
if {$runs eq ""} {
    set runs [file join $root build signoff kaplock spec]
}
set out [file join $root doc plots]
set work [file join $root build plots]
file mkdir $work

# Write columns of numbers for gnuplot
proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Output spectrum with the injection path off and locked at the trim code
puts "spectrum from [file join $runs cancel tt]"
set log [file join $runs cancel tt command.log]
set channel [open $log]
set text [read $channel]
close $channel
if {![regexp {trim_code = (\d+)} $text -> code]} {
    error "$log holds no trim code"
}
set rows {}
foreach name [list reference locked_$code] {
    set plot [raw::plot [raw::read_file [file join $runs cancel tt $name.raw]] tran]
    set times [raw::vector $plot time]
    set stop [lindex $times end]
    set out_wave [raw::difference [raw::vector $plot v(out_p)] [raw::vector $plot v(out_n)]]
    set column {}
    for {set f 1.2e9} {$f <= 2.0e9 + 1} {set f [expr {$f + 10e6}]} {
        set volts [tone::magnitude [tone::amplitude $times $out_wave $f [expr {$stop - 100e-9}] $stop]]
        lappend column [expr {20 * log10(max($volts, 1e-9) / 1e-3)}]
    }
    lappend columns $column
}
set f 1.2e9
foreach off [lindex $columns 0] on [lindex $columns 1] {
    lappend rows [list [expr {$f / 1e9}] $off $on]
    set f [expr {$f + 10e6}]
}
write_data [file join $work spectrum.dat] $rows

# Tuning range of every code at the two thresholds
puts "tuning from [file join $runs tune tt]"
set channel [open [file join $runs tune tt command.log]]
set rows {}
foreach line [split [read $channel] \n] {
    if {[regexp {^code +(\d+): ([0-9.]+) to ([0-9.]+) GHz} $line -> code low high]} {
        lappend rows [list $code $low $high]
    }
}
close $channel
if {[llength $rows] != 16} {
    error "the tune log lists [llength $rows] codes, not 16"
}
write_data [file join $work tuning.dat] $rows

# Draw both plots
set script [file join $work plots.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,400 font ',10'
set grid
set output '[file join $out spectrum.png]'
set xlabel 'frequency (GHz)'
set ylabel 'differential output (dBmV, one-bin DFT, 10 MHz bins)'
set title 'Output at tt: -35 dBm at 1.60 GHz, -60 dBm at 1.30 and 1.90 GHz (core extracted)'
plot '[file join $work spectrum.dat]' using 1:2 with linespoints pt 7 ps 0.4 title 'injection path off', \
     '' using 1:3 with linespoints pt 7 ps 0.4 title 'locked at the trim code'
set output '[file join $out tuning.png]'
set xlabel 'bank code'
set ylabel 'free-running frequency (GHz)'
set title 'Tuning range of each code between the search thresholds at tt (core extracted)'
set xrange \[-0.5:15.5\]
plot '[file join $work tuning.dat]' using 1:2:2:3 with yerrorbars pt 0 lw 3 title 'vtune 0.30 vdd to 0.70 vdd', \
     1.45 with lines dt 2 title '1.45 GHz', 1.75 with lines dt 2 title '1.75 GHz'"
close $channel
exec gnuplot $script
puts "wrote [file join $out spectrum.png] and [file join $out tuning.png]"
