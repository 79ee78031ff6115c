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
set resistors {}
set mims [dict create]
set touches [dict create]
foreach line $lines {
    if {[regexp {^\.subckt\s} $line]} {
        lappend out ".subckt ilo_core $ports"
        continue
    }
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s} $line -> a b]} {
        lappend nets $a $b
    }
    if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po_0p35\s+l=(\S+)$} $line -> name a b sub length]} {
        lappend nets $a $b
        lappend resistors [list $name $a $b $sub [number $length]]
        dict incr touches $a
        dict incr touches $b
        continue
    }
    if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+l=(\S+)\s+w=(\S+)$} $line -> name a b l w]} {
        lappend nets $a $b
        dict lappend mims [list $a $b $l $w] $name
        dict incr touches $a
        dict incr touches $b
        continue
    }
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line -> d g s b model rest]} {
        if {[regexp {^X\S+\s} $line]} {
            foreach word [lrange $line 1 end-3] {
                lappend nets $word
                dict incr touches $word
            }
        }
        if {![regexp {^\.ends} $line]} {
            lappend out $line
        }
        continue
    }
    lappend nets $d $g $s $b
    foreach net [list $d $g $s $b] {
        dict incr touches $net
    }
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

# Merge each resistor drawn in segments into one device
# A chain runs through nodes that only its own two segments touch. The wiring
# capacitance of such a node moves to the chain's end, so none is lost.
set aliases [dict create]
set merged 1
while {$merged} {
    set merged 0
    for {set i 0} {$i < [llength $resistors] && !$merged} {incr i} {
        lassign [lindex $resistors $i] name a b sub length
        foreach node [list $a $b] end [list $b $a] {
            if {$node in $ports || [dict get $touches $node] != 2} {
                continue
            }
            for {set j 0} {$j < [llength $resistors]} {incr j} {
                lassign [lindex $resistors $j] - c d - other
                if {$j == $i || $node ni [list $c $d]} {
                    continue
                }
                set far [expr {$c eq $node ? $d : $c}]
                set resistors [lreplace $resistors $i $i [list $name $end $far $sub [expr {$length + $other}]]]
                set resistors [lreplace $resistors $j $j]
                dict set aliases $node $end
                set merged 1
                break
            }
            if {$merged} {
                break
            }
        }
    }
}
proc alias {node} {
    global aliases
    while {[dict exists $aliases $node]} {
        set node [dict get $aliases $node]
    }
    return $node
}
set kept {}
foreach line $out {
    if {[regexp {^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name a b value]} {
        set a [alias $a]
        set b [alias $b]
        if {$a ne $b} {
            lappend kept "$name $a $b $value"
        }
        continue
    }
    lappend kept $line
}
set out $kept
foreach resistor $resistors {
    lassign $resistor name a b sub length
    lappend out [format "%s %s %s %s sky130_fd_pr__res_high_po_0p35 l=%.6g" $name $a $b $sub $length]
}

# Merge parallel MIM units of one size into one device with m and mult
dict for {key names} $mims {
    lassign $key a b l w
    set count [llength $names]
    set line "[lindex $names 0] $a $b sky130_fd_pr__cap_mim_m3_1 l=$l w=$w"
    if {$count > 1} {
        append line " m=$count mult=$count"
    }
    lappend out $line
}
lappend out ".ends"
foreach port $ports {
    if {$port ni $nets} {
        puts "ilo_core: port $port is on no extracted device or capacitor"
        quit -noprompt
    }
}
set channel [open ilo_core.pex.spice w]
puts $channel "* ilo_core extracted by Magic from build/layout/ilo_core.gds (layout/extract.tcl), parallel fingers, MIM units and resistor segments merged"
puts -nonewline $channel [join $out "\n"]
close $channel
puts "ilo_core: wrote build/layout/ilo_core.pex.spice"
quit -noprompt
