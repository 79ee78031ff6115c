# Transient runs of the whole macro

source [file join [file dirname [info script]] .. meas figures.tcl]
source [file join [file dirname [info script]] .. meas log.tcl]

namespace eval top {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1)}]
    variable vdd 1.8
    variable folder .
    variable header {}
    variable netlist {}
    variable bankUnits 15
    variable gainBits 4
    variable tracking {0.2 0.8}
}

# Read the corner from the sign-off environment
proc top::setup {} {
    variable vdd
    variable folder
    variable header
    variable netlist
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff sim or signoff run"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)

    # Run every ngspice of this bench in its folder, on one thread
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    cd $folder
    puts "corner $::env(SIGNOFF_CORNER), vdd $vdd V, folder $folder"
}

# True when the corner's header draws mismatch
proc top::mismatch {} {
    variable header
    set channel [open $header]
    set text [read $channel]
    close $channel
    return [regexp {(?i)\.param\s+MC_MM_SWITCH\s*=\s*1} $text]
}

# Thresholds of the tracking window in volts, as the window comparator draws them from vdd
proc top::tracking_window {} {
    variable tracking
    variable vdd
    return [lmap share $tracking {expr {$share * $vdd}}]
}

# Complex gain of injection_buffer at each of its 16 codes, from one .ac run of the block
proc top::buffer_gains {frequency} {
    variable header
    variable netlist
    set deck "* injection_buffer gain at every code\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\n"
    append deck "Vdd vdd 0 {vdd}\nIbias vdd ib 50u\n"

    # Tank stood in for by its loss per side, centred at vdd like the tank
    append deck "Vtankp drivep vdd dc 0 ac 0.5\nVtankn driven vdd dc 0 ac 0.5 180\n"
    append deck "Rtankp drivep tankp 201\nRtankn driven tankn 201\n"
    foreach bit {0 1 2 3} {
        append deck "Vg$bit g$bit 0 0\n"
    }
    append deck "Ven en 0 {vdd}\n"
    append deck "Xbuffer tankp tankn outp outn g0 g1 g2 g3 en ib vdd 0 injection_buffer\n"

    # Summing load stood in for by its coils, capacitance and the mixer
    append deck "Vsensep outp loadp 0\nVsensen outn loadn 0\n"
    append deck "XLoadp vdd loadp coil l=3n q=10\nXLoadn vdd loadn coil l=3n q=10\n"
    append deck "Csump loadp 0 1.75p\nCsumn loadn 0 1.75p\nCmixp loadp 0 250f\nCmixn loadn 0 250f\nRmix loadp loadn 2k\n"
    append deck ".control\n"
    for {set code 0} {$code < 16} {incr code} {
        foreach bit {0 1 2 3} {
            append deck "alter vg$bit dc = [expr {($code >> $bit) & 1 ? $top::vdd : 0}]\n"
        }
        append deck "ac lin 1 $frequency $frequency\n"
        append deck "let gain = (i(vsensep) - i(vsensen))/(v(tankp) - v(tankn))\n"
        append deck "let gain_re = real(gain)\nlet gain_im = imag(gain)\n"
        append deck "echo \"buffer_gain $code \$&gain_re \$&gain_im\"\n"
    }
    append deck ".endc\n.end\n"

    set log [top::simulate buffer_gains $deck]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        if {![regexp "(?m)^buffer_gain $code (\\S+) (\\S+)\\s*\$" $text -> real imaginary]
            || ![string is double -strict $real] || ![string is double -strict $imaginary]} {
            error "no buffer gain for code $code in $log"
        }
        lappend gains [list $real $imaginary]
    }
    return $gains
}

# Source amplitude per side for a level in dBm into 100 ohm differential
proc top::emf_per_side {dbm} {
    set watts [expr {1e-3 * pow(10, $dbm / 10.0)}]
    return [expr {0.5 * sqrt(8 * 100.0 * $watts)}]
}

# A control pin driven through 500 ohm with 100 ps edges
proc top::control {name steps} {
    variable vdd
    set points {}
    set level [expr {[lindex $steps 1] ? $vdd : 0}]
    lappend points 0 $level
    foreach {time bit} [lrange $steps 2 end] {
        set next [expr {$bit ? $vdd : 0}]
        lappend points [format %.4g $time] $level [format %.4g [expr {$time + 100e-12}]] $next
        set level $next
    }
    return "V$name drive_$name 0 pwl([join $points { }])\nR$name drive_$name $name 500\n"
}

# Write and run one deck of the whole macro
#   settings: dict of bank, gain, aux_en, osc_en, sense, preset (each a value or a list time bit ...),
#   tones (list of frequency dBm), chirp (first rate dBm begin), kick_at (a 1 mV, 0.5 ns pulse), vtune (a held level or empty), ic (node value ...), stop, step, save
proc top::deck {name settings} {
    variable root
    variable vdd
    variable header
    variable netlist
    variable bankUnits
    variable gainBits

    set deck "* kaplock run $name\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\n.include \"$root/spice/kaplock.spice\"\n"
    append deck "Vdd vdd 0 {vdd}\n"
    append deck "* bench reference current into the macro\nIbias vdd ibias 50u\n"

    # RF source, 100 ohm differential through the off-chip balun
    set tones [expr {[dict exists $settings tones] ? [dict get $settings tones] : {}}]
    set plus {}
    foreach {frequency dbm} $tones {
        set amplitude [top::emf_per_side $dbm]
        lappend plus "$amplitude*sin(6.283185307*$frequency*time)"
    }
    if {[dict exists $settings chirp]} {
        lassign [dict get $settings chirp] first rate dbm begin
        set amplitude [top::emf_per_side $dbm]
        set since "(time-$begin)"
        lappend plus "(time > $begin ? $amplitude*sin(6.283185307*($first*$since + 0.5*$rate*$since*$since)) : 0)"
    }
    if {[dict exists $settings kick_at]} {
        set at [dict get $settings kick_at]
        lappend plus "(time > $at && time < $at+0.5e-9 ? 1e-3 : 0)"
    }
    if {[dict exists $settings ac_source]} {
        append deck "Vsp emf_p 0 dc 0 ac 0.5\nVsn emf_n 0 dc 0 ac -0.5\n"
    } elseif {[llength $plus]} {
        append deck "Bsp emf_p 0 v = [join $plus { + }]\n"
        append deck "Bsn emf_n 0 v = -([join $plus { + }])\n"
    } else {
        append deck "Vsp emf_p 0 0\nVsn emf_n 0 0\n"
    }
    append deck "Rsp emf_p balun_p 50\nRsn emf_n balun_n 50\n"
    append deck "Cbp balun_p rf_inp 100p\nCbn balun_n rf_inn 100p\n"
    append deck "* pad capacitance\nCpp rf_inp 0 150f\nCpn rf_inn 0 150f\n"

    # Mixer load
    append deck "Rload out_p out_n 2k\nClp out_p 0 250f\nCln out_n 0 250f\n"

    # Control words
    set bank [dict get $settings bank]
    for {set unit 0} {$unit < $bankUnits} {incr unit} {
        if {[dict exists $settings bank_steps $unit]} {
            append deck [top::control bank$unit [dict get $settings bank_steps $unit]]
        } else {
            append deck [top::control bank$unit [list 0 [expr {$unit < $bank}]]]
        }
    }
    set gain [dict get $settings gain]
    for {set bit 0} {$bit < $gainBits} {incr bit} {
        append deck [top::control gain$bit [list 0 [expr {($gain >> $bit) & 1}]]]
    }
    foreach pin {aux_en osc_en sense preset} {
        set steps [dict get $settings $pin]
        if {[llength $steps] == 1} {
            set steps [list 0 $steps]
        }
        append deck [top::control $pin $steps]
    }

    # vtune held by the bench, or left to the loop
    if {[dict exists $settings vtune_dc]} {
        append deck "Vhold vtune 0 dc [dict get $settings vtune_dc]\n"
    } elseif {[dict exists $settings vtune] && [dict get $settings vtune] ne ""} {
        append deck "Vhold vtune 0 pwl([dict get $settings vtune])\n"
    }

    set words [list rf_inp rf_inn out_p out_n vdd 0 ibias aux_en osc_en sense]
    for {set bit 0} {$bit < $gainBits} {incr bit} {
        lappend words gain$bit
    }
    for {set unit 0} {$unit < $bankUnits} {incr unit} {
        lappend words bank$unit
    }
    append deck "Xk [join $words { }] preset vtune flag_hi flag_lo kaplock\n"
    append deck "Cflag_hi flag_hi 0 10f\nCflag_lo flag_lo 0 10f\n"

    if {[dict exists $settings ic]} {
        append deck ".ic [join [lmap {node value} [dict get $settings ic] {string cat v( $node )= $value}] { }]\n"
    }
    return $deck
}

# Write and run one transient of the whole macro
proc top::run {name settings} {
    variable folder
    set deck [top::deck $name $settings]
    append deck ".save [join [dict get $settings save] { }]\n"
    append deck ".options method=trap\n"
    append deck ".tran [dict get $settings step] [dict get $settings stop] 0 [dict get $settings step]\n.end\n"

    set raw [file join $folder $name.raw]
    top::simulate $name $deck $raw
    return [raw::plot [raw::read_file $raw] tran]
}

# Small-signal transfer from node A to the tank at each held vtune, osc_en low
#   returns one list of frequencies and, for each level, the list of complex ratios
proc top::tank_sweep {name bank levels first last points} {
    variable folder
    set settings [dict create bank $bank gain 0 aux_en 1 osc_en 0 sense 0 preset 0 ac_source 1 vtune_dc [lindex $levels 0]]
    set deck [top::deck $name $settings]
    set raw [file join $folder $name.raw]
    append deck ".control\nset appendwrite\n"
    foreach level $levels {
        append deck "alter vhold dc = $level\n"
        append deck "ac lin $points $first $last\n"
        append deck "write $raw v(xk.tankp) v(xk.tankn) v(xk.ap) v(xk.an)\n"
    }
    append deck ".endc\n.end\n"
    file delete $raw
    top::simulate $name $deck

    set plots [lmap plot [raw::read_file $raw] {
        if {![string match -nocase "ac*" [dict get $plot plotname]]} continue
        set plot
    }]
    if {[llength $plots] != [llength $levels]} {
        error "$name wrote [llength $plots] AC plots for [llength $levels] levels of vtune"
    }
    set frequencies [lmap value [raw::vector [lindex $plots 0] frequency] {lindex $value 0}]
    set ratios {}
    foreach plot $plots {
        set ratio {}
        foreach tp [raw::vector $plot v(xk.tankp)] tn [raw::vector $plot v(xk.tankn)] \
                ap [raw::vector $plot v(xk.ap)] an [raw::vector $plot v(xk.an)] {
            set tank [list [expr {[lindex $tp 0] - [lindex $tn 0]}] [expr {[lindex $tp 1] - [lindex $tn 1]}]]
            set node [list [expr {[lindex $ap 0] - [lindex $an 0]}] [expr {[lindex $ap 1] - [lindex $an 1]}]]
            lappend ratio [figures::ratio $tank $node]
        }
        lappend ratios $ratio
    }
    return [list $frequencies $ratios]
}

# Write one deck, run ngspice on it and check its log
#   raw: the file that the deck's analyses write, deleted first, or empty for a deck that writes its own
proc top::simulate {name deck {raw ""}} {
    variable folder
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set command [list ngspice -b]
    if {$raw ne ""} {
        file delete $raw
        lappend command -r $raw
    }
    lappend command $path

    puts "running $name"
    set started [clock milliseconds]
    if {[catch {exec {*}$command >& $log} message]} {
        error "ngspice failed on $name ($message); see $log"
    }
    log::check $log
    puts [format "  %s took %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $log
}

# Differential waveform of two saved nodes
proc top::differential {plot plus minus} {
    return [raw::difference [raw::vector $plot v($plus)] [raw::vector $plot v($minus)]]
}
