# ilo_core extraction for simulation

# Extract the drawn core with wiring capacitance, finger by finger
crashbackups stop
drc off
set root [pwd]
cd build/layout
gds read ilo_core.gds
load ilo_core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ilo_core.fingers.spice

# Give the subcircuit the schematic's ports, in its order
set channel [open [file join $root spice ilo_core.spice]]
set schematic [read $channel]
close $channel
if {![regexp -line {^\.subckt\s+ilo_core\s+(.*)$} $schematic -> ports]} {
    puts "ilo_core: no .subckt line in spice/ilo_core.spice"
    quit -noprompt
}
# Value of a SPICE number with a scale suffix
proc number {text} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "ilo_core: '$text' is no number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set suffix [string tolower $suffix]
    return [expr {$suffix eq "" ? double($value) : $value * [dict get $scales $suffix]}]
}

# Merge parallel fingers into one device with m and mult
# The arrays are drawn finger by finger, and ngspice runs several times faster on
# one device with m. Magic puts a shared diffusion's whole area on one finger, so
# the areas are summed over the group and shared out again. mult keeps the array's
# whole area in a mismatch draw.
set channel [open ilo_core.fingers.spice]
set lines [split [read $channel] "\n"]
close $channel
set nets {}
set out {}
set groups [dict create]
set order {}
foreach line $lines {
    if {[regexp {^\.subckt\s} $line]} {
        lappend out ".subckt ilo_core $ports"
        continue
    }
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s} $line -> a b]} {
        lappend nets $a $b
    }
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line -> d g s b model rest]} {
        if {[regexp {^X\S+\s} $line]} {
            foreach word [lrange $line 1 end-3] {
                lappend nets $word
            }
        }
        if {![regexp {^\.ends} $line]} {
            lappend out $line
        }
        continue
    }
    lappend nets $d $g $s $b
    set values [dict create ad 0 as 0 pd 0 ps 0]
    foreach pair $rest {
        lassign [split $pair =] key value
        dict set values [string tolower $key] [number $value]
    }
    if {[string compare $d $s] > 0} {
        lassign [list $s $d] d s
        lassign [list [dict get $values as] [dict get $values ad] [dict get $values ps] [dict get $values pd]] ad as pd ps
        dict set values ad $ad
        dict set values as $as
        dict set values pd $pd
        dict set values ps $ps
    }
    set key [list $model $d $g $s $b [dict get $values w] [dict get $values l]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create count 0 ad 0 as 0 pd 0 ps 0]
        lappend order $key
    }
    dict with groups $key {
        incr count
        set ad [expr {$ad + [dict get $values ad]}]
        set as [expr {$as + [dict get $values as]}]
        set pd [expr {$pd + [dict get $values pd]}]
        set ps [expr {$ps + [dict get $values ps]}]
    }
}
set index 0
foreach key $order {
    lassign $key model d g s b w l
    set group [dict get $groups $key]
    set count [dict get $group count]
    set line "XM$index $d $g $s $b $model w=$w l=$l"
    foreach name {ad as pd ps} {
        append line [format " %s=%.6g" $name [expr {[dict get $group $name] / $count}]]
    }
    if {$count > 1} {
        append line " m=$count mult=$count"
    }
    lappend out $line
    incr index
}
lappend out ".ends"
foreach port $ports {
    if {$port ni $nets} {
        puts "ilo_core: port $port is on no extracted device or capacitor"
        quit -noprompt
    }
}
set channel [open ilo_core.pex.spice w]
puts $channel "* ilo_core extracted by Magic from build/layout/ilo_core.gds (layout/extract.tcl), parallel fingers merged"
puts -nonewline $channel [join $out "\n"]
close $channel
puts "ilo_core: wrote build/layout/ilo_core.pex.spice"
quit -noprompt
