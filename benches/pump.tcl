#!/usr/bin/env tclsh
# Charge pump bench

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] .. meas fit.tcl]

# Tracking window, and the window in which each mode must work (the search window while
# sense is low, the tracking window once it is high), each with 0.1 V to spare
set trackLow 0.2
set trackHigh 0.8
set modes {acquisition {0 0.3 0.7} lock {1 0.2 0.8}}
set spare 0.1
set headroom 0.1
set leastCurrent 0.5e-6

# Sweep step as a share of vdd, and the drives of each input about its rest level
set step 0.01
set probe 2e-3
set drive 0.15

top::setup
set vdd $top::vdd

# Devices of the pump, from its netlist
set channel [open [file join $top::root spice charge_pump.spice]]
set text [regsub -all {\n\+} [read $channel] " "]
close $channel
set devices {}
foreach line [split $text \n] {
    if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\S*)} $line -> name drain gate source model]} {
        lappend devices [dict create name [string tolower $name] drain $drain gate $gate source $source model $model]
    }
}
if {![llength $devices]} {
    error "spice/charge_pump.spice holds no MOS device"
}

# Detector at rest, its AC-coupled inputs tied to vdd: its rest levels and the pump's lag
set raw [file join $top::folder pump_lag.raw]
set deck "* detector at rest and the pump's lag\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
append deck "Vdd vdd 0 {vdd}\nIdetector vdd ib_detector 50u\nIpump vdd ib_pump 50u\n"
append deck "Ven en 0 {vdd}\nVsense sense 0 0\nVramp ramp 0 0\nVvtune vtune 0 {vdd/2}\n"
append deck "Xdetector vdd vdd vdd vdd vdd vdd sense detp detn en ib_detector vdd 0 phase_detector\n"
append deck "Cwdetp detp 0 10f\nCwdetn detn 0 10f\n"
append deck "Xpump detp detn ramp vtune en ib_pump vdd 0 charge_pump\n"
append deck "Iinject detn detp dc 0 ac 1\n"
append deck ".control\nset appendwrite\n"
foreach {mode setting} $modes {
    set level [expr {[lindex $setting 0] * $vdd}]
    append deck "alter vramp dc = $level\nalter vsense dc = $level\nop\n"
    foreach node {detp detn} {
        append deck "let rest = v($node)\necho \"rest_${mode}_$node = \$&rest\"\n"
    }
    append deck "ac dec 40 1e5 1e9\nwrite $raw i(vvtune)\n"
}
append deck ".endc\n.end\n"
file delete $raw
set log [top::simulate pump_lag $deck]
set lags [fit::plots $raw 2]
set channel [open $log]
set text [read $channel]
close $channel
set rest [dict create]
foreach {mode setting} $modes {
    foreach node {detp detn} {
        dict set rest $mode $node [fit::figure $text rest_${mode}_$node $log]
    }
}

# The pump alone, its inputs held at the detector's rest levels: vtune swept at two small and
# two large inputs in each mode, then the operating points at both ends of the mode's window
# and mid-window. A DC sweep with the detector in place needs hundreds of Newton iterations at
# each point, and the pump's gates draw no current from it. The hold of nm still needs about
# 200 iterations a point, so the step is 0.01 vdd.
set raw [file join $top::folder pump.raw]
set states [file join $top::folder pump_devices.txt]
file delete $raw $states
set low [expr {($trackLow - $step) * $vdd - $spare}]
set high [expr {($trackHigh + $step) * $vdd + $spare}]
set deck "* charge pump at rest\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
append deck "Vdd vdd 0 {vdd}\nIpump vdd ib_pump 50u\n"
append deck "Ven en 0 {vdd}\nVramp ramp 0 0\nVvtune vtune 0 {vdd/2}\nVdetp detp 0 0\nVdetn detn 0 0\n"
append deck "Xpump detp detn ramp vtune en ib_pump vdd 0 charge_pump\n"
append deck ".control\nset appendwrite\n"
set points [dict create]
foreach {mode setting} $modes {
    lassign $setting ramp first last
    set plus [dict get $rest $mode detp]
    set minus [dict get $rest $mode detn]
    append deck "alter vramp dc = [expr {$ramp * $vdd}]\n"
    foreach half [list -$probe $probe -$drive $drive] {
        append deck "alter vdetp dc = [expr {$plus + $half}]\nalter vdetn dc = [expr {$minus - $half}]\n"
        append deck "dc vvtune $low $high [expr {$step * $vdd}]\n"
        append deck "write $raw v(vtune) v(detp) v(detn) i(vvtune) v(xpump.nm)\n"
    }
    append deck "alter vdetp dc = $plus\nalter vdetn dc = $minus\n"
    dict set points $mode [list [expr {$first * $vdd - $spare}] [expr {0.5 * $vdd}] [expr {$last * $vdd + $spare}]]
    foreach point [dict get $points $mode] {
        append deck "alter vvtune dc = $point\nop\n"
        foreach device $devices {
            set name [dict get $device name]
            foreach parameter {vds vdsat id} {
                append deck "let value = @m.xpump.$name.m[dict get $device model]\[$parameter\]\n"
                append deck "echo \"$mode [format %.4f $point] $name $parameter \$&value\" >> $states\n"
            }
        }
    }
}
append deck ".endc\n.end\n"
top::simulate pump $deck
set plots [fit::plots $raw 8]
if {![file readable $states]} {
    error "the pump's deck wrote no $states"
}
set channel [open $states]
set text [read $channel]
close $channel

set figures [dict create]
foreach {mode setting} $modes ac $lags {
    lassign [lrange $plots 0 3] negative positive pull push
    set plots [lrange $plots 4 end]
    lassign [dict get $points $mode] edgeLow middle edgeHigh

    # Offset and transconductance at each level of vtune
    set levels [raw::vector $negative v(vtune)]
    set inputs [lmap plot [list $negative $positive] {raw::difference [raw::vector $plot v(detp)] [raw::vector $plot v(detn)]}]
    set rows [fit::rest_offsets $levels [lindex $inputs 0] [raw::vector $negative i(vvtune)] \
        [lindex $inputs 1] [raw::vector $positive i(vvtune)]]
    set offsets [lmap row $rows {lindex $row 1}]
    set slopes [lmap row $rows {lindex $row 2}]
    puts [format "%s: offset at 0.2, 0.35, 0.5, 0.65, 0.8 vdd: %s uA" $mode [join [lmap share {0.2 0.35 0.5 0.65 0.8} {
        format %+.3f [expr {1e6 * [fit::interpolate $levels $offsets [expr {$share * $vdd}]]}]}] {, }]]
    dict set figures offset_$mode [expr {1e6 * abs([fit::largest_within $levels $offsets [expr {$trackLow * $vdd}] [expr {$trackHigh * $vdd}]])}]

    # Distance of the NMOS mirror's input from vtune over the tracking window
    set distances [lmap level $levels input [raw::vector $negative v(xpump.nm)] {expr {$input - $level}}]
    dict set figures regulation_$mode [expr {1e3 * abs([fit::largest_within $levels $distances [expr {$trackLow * $vdd}] [expr {$trackHigh * $vdd}]])}]

    # Transconductance at both ends of the mode's window against mid-window
    set centre [fit::interpolate $levels $slopes $middle]
    set spread 0.0
    foreach edge [list $edgeLow $edgeHigh] {
        set ratio [expr {[fit::interpolate $levels $slopes $edge] / $centre}]
        puts [format "%s: transconductance at %.3f V is %.4f of mid-window" $mode $edge $ratio]
        set spread [expr {max($spread, abs($ratio - 1))}]
    }
    dict set figures gm_$mode [expr {1e3 * abs($centre)}]
    dict set figures compliance_$mode [expr {100 * $spread}]

    # Largest current each way mid-window, and at the ends
    set slew {}
    foreach plot [list $pull $push] way {pull push} {
        set currents [raw::vector $plot i(vvtune)]
        set current [fit::interpolate $levels $currents $middle]
        set ends [lmap edge [list $edgeLow $edgeHigh] {expr {[fit::interpolate $levels $currents $edge] / $current}}]
        puts [format "%s: %s current %.2f uA mid-window, %.4f and %.4f of it at the ends" $mode $way [expr {1e6 * $current}] {*}$ends]
        lappend slew [expr {1e6 * abs($current)}]
    }
    dict set figures slew_$mode [tcl::mathfunc::min {*}$slew]

    # Lag of the output current, and its largest rise above the low-frequency gain
    set frequencies [lmap value [raw::vector $ac frequency] {lindex $value 0}]
    set response [raw::vector $ac i(vvtune)]
    dict set figures lag_$mode [expr {1e-6 * [fit::lag_frequency $frequencies $response 45]}]
    set magnitudes [fit::magnitudes "the pump's response" $response]
    dict set figures peaking_$mode [expr {20 * log10([tcl::mathfunc::max {*}$magnitudes] / [lindex $magnitudes 0])}]

    # Headroom at each operating point
    set worst {}
    foreach point [dict get $points $mode] {
        set state [dict create]
        foreach {- name parameter value} [regexp -all -inline -line "^$mode [format %.4f $point] (\\S+) (\\S+) (\\S+)\$" $text] {
            dict set state $name $parameter $value
        }
        lassign [figures::headroom $devices $state $headroom $leastCurrent {en ramp} {nm vtune}] room name
        if {$worst eq "" || $room < [lindex $worst 0]} {
            set worst [list $room $name $point]
        }
    }
    puts [format "%s: least headroom %.1f mV, %s at vtune %.3f V" $mode [expr {1e3 * [lindex $worst 0]}] {*}[lrange $worst 1 2]]
    dict set figures headroom_$mode [expr {1e3 * [lindex $worst 0]}]
}

# Figures, the worse of both modes where one row covers both
foreach mode {lock acquisition} {
    puts [format "offset_%s_ua = %.4f" $mode [dict get $figures offset_$mode]]
    puts [format "gm_%s_ma_per_v = %.5f" $mode [dict get $figures gm_$mode]]
    puts [format "lag_%s_mhz = %.3f" $mode [dict get $figures lag_$mode]]
}
puts [format "gm_ratio = %.4f" [expr {[dict get $figures gm_lock] / [dict get $figures gm_acquisition]}]]
puts [format "slew_lock_ua = %.2f" [dict get $figures slew_lock]]
foreach {figure unit} {regulation mv peaking db compliance pct} {
    puts [format "%s_%s = %.3f" $figure $unit [expr {max([dict get $figures ${figure}_lock], [dict get $figures ${figure}_acquisition])}]]
}
puts [format "headroom_mv = %.1f" [expr {min([dict get $figures headroom_lock], [dict get $figures headroom_acquisition])}]]
