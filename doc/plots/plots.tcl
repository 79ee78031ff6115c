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

# Main-path gain over the band at every corner, from the band bench
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set rows {}
foreach corner $corners {
    set path [file join $runs band $corner run.log]
    puts "gain from $path"
    set channel [open $path]
    set text [read $channel]
    close $channel
    set column {}
    foreach tenth {0 1 2 3 4 5 6 7 8 9} {
        if {![regexp "gain_1p${tenth}_db = (\\S+)" $text -> value]} {
            error "$path holds no gain at 1.$tenth GHz"
        }
        lappend column $value
    }
    if {![regexp {gain_2p0_db = (\S+)} $text -> value]} {
        error "$path holds no gain at 2.0 GHz"
    }
    lappend column $value
    lappend gainColumns $column
}
for {set i 0} {$i <= 10} {incr i} {
    set row [list [expr {1.0 + 0.1 * $i}]]
    foreach column $gainColumns {
        lappend row [lindex $column $i]
    }
    lappend rows $row
}
write_data [file join $work gain.dat] $rows

# Suppression and lock time over the interferer's frequency and level, from the model bench at tt
set path [file join $runs model tt model_sweep.txt]
puts "model sweep from $path"
set channel [open $path]
set frequencyRows {}
set levelRows {}
foreach line [split [read $channel] \n] {
    if {[llength $line] == 5 && [string is double -strict [lindex $line 0]]} {
        lassign $line frequency settle suppression code retries
        lappend frequencyRows [list [expr {$frequency / 1e9}] $suppression [expr {$settle * 1e6}] $code]
    } elseif {[llength $line] == 3 && [lindex $line 0] eq "level"} {
        lappend levelRows [lrange $line 1 2]
    }
}
close $channel
if {[llength $frequencyRows] < 21 || [llength $levelRows] < 6} {
    error "$path holds [llength $frequencyRows] frequencies and [llength $levelRows] levels"
}
write_data [file join $work sweep.dat] $frequencyRows
write_data [file join $work level.dat] $levelRows

# Lock transient from reset at 1.60 GHz, model at tt
set path [file join $runs model tt lock_1600.raw]
puts "lock transient from $path"
set plot [raw::plot [raw::read_file $path] tran]
set rows {}
set codes {}
foreach unit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    lappend codes [raw::vector $plot v(bank$unit)]
}
set index 0
foreach time [raw::vector $plot time] suppression [raw::vector $plot v(supp)] vtune [raw::vector $plot v(vtune)] {
    set code 0
    foreach column $codes {
        if {[lindex $column $index] > 0.9} {
            incr code
        }
    }
    if {$index % 10 == 0} {
        lappend rows [list [expr {$time * 1e6}] $suppression $vtune $code]
    }
    incr index
}
write_data [file join $work transient.dat] $rows

# Draw the plots
set script [file join $work plots.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,400 font ',10' noenhanced
set grid
set output '[file join $out spectrum.png]'
set xlabel 'frequency (GHz)'
set ylabel 'differential output (dBmV, one-bin DFT, 10 MHz bins)'
set title 'Output at tt: -35 dBm at 1.60 GHz, -60 dBm at 1.30 and 1.90 GHz (core extracted)'
plot '[file join $work spectrum.dat]' using 1:2 with linespoints pt 7 ps 0.4 title 'injection path off', \\
     '' using 1:3 with linespoints pt 7 ps 0.4 title 'locked at the trim code'
set output '[file join $out tuning.png]'
set xlabel 'bank code'
set ylabel 'free-running frequency (GHz)'
set title 'Tuning range of each code between the search thresholds at tt (core extracted)'
set xrange \[-0.5:15.5\]
plot '[file join $work tuning.dat]' using 1:2:2:3 with yerrorbars pt 0 lw 3 title 'vtune 0.30 vdd to 0.70 vdd', \\
     1.45 with lines dt 2 title '1.45 GHz', 1.75 with lines dt 2 title '1.75 GHz'
set autoscale x
set output '[file join $out gain.png]'
set xlabel 'frequency (GHz)'
set ylabel 'gain from half the source EMF (dB)'
set title 'Main-path gain, aux_en low, every corner (band bench, core extracted)'
plot for \[i=2:6\] '[file join $work gain.dat]' using 1:i with linespoints pt 7 ps 0.5 title word('$corners', i-1)
set output '[file join $out suppression.png]'
set xlabel 'interferer frequency (GHz)'
set ylabel 'suppression (dB)'
set y2label 'lock time from reset (us)'
set y2tics
set y2range \[0:4.5\]
set ytics nomirror
set title 'Suppression and lock time over the band, -35 dBm, model at tt'
plot '[file join $work sweep.dat]' using 1:2 with points pt 7 ps 0.6 title 'suppression', \\
     '' using 1:3 axes x1y2 with points pt 6 ps 0.8 title 'lock time', 4 axes x1y2 with lines dt 2 title '4 us'
unset y2label
unset y2tics
set autoscale y2
set ytics mirror
set output '[file join $out level.png]'
set xlabel 'interferer level (dBm)'
set ylabel 'suppression (dB)'
set title 'Suppression over the interferer level at the trim code of -35 dBm, model at tt'
plot '[file join $work level.dat]' using 1:2 with linespoints pt 7 ps 0.6 title 'suppression', 12 with lines dt 2 title '12 dB'
set output '[file join $out lock.png]'
set xlabel 'time from reset (us)'
set ylabel 'suppression (dB)'
set y2label 'vtune (V), bank code / 10'
set y2tics
set ytics nomirror
set title 'Band search and lock from reset, 1.60 GHz at -35 dBm, model at tt'
plot '[file join $work transient.dat]' using 1:2 with lines lw 2 title 'suppression', \\
     '' using 1:3 axes x1y2 with lines title 'vtune', '' using 1:(\$4/10) axes x1y2 with steps title 'bank code / 10'"
close $channel
exec gnuplot $script
puts "wrote the plots in $out"
