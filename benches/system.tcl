# Runs of the system model with band_select beside it

namespace eval system {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi [file join $root build model kaplock.osdi]
    variable logic [file join $root build rtl band_select_cosim.vvp]
    variable step 1e-9
    variable clockPeriod 20e-9
    variable resetRelease 100e-9
    variable bankUnits 15
}

# Refuse to run without the compiled model and logic
proc system::check_builds {} {
    variable osdi
    variable logic
    foreach {path target} [list $osdi "make model" $logic "make rtl"] {
        if {![file exists $path]} {
            error "$path is missing: run $target first"
        }
    }
}

# Interferer level in dBm as the differential EMF amplitude
proc system::emf {dbm} {
    return [expr {2 * [top::emf_per_side $dbm]}]
}

# The model card from fitted parameters, with the copy gain of one gain code
proc system::model_card {fit gain} {
    set card ".model kaplock_model kaplock_model"
    dict for {name value} $fit {
        if {$name in {gc code_1p6 vtune_1p6}} {
            continue
        }
        append card "\n+ $name=[format %.6g $value]"
    }
    lassign [lindex [dict get $fit gc] $gain] magnitude phase
    append card "\n+ gc_mag=[format %.6g $magnitude] gc_ph=[format %.6g $phase]"
    return $card
}

# Piecewise-linear source from a list of a start value and (time value) steps, with 1 ns edges
proc system::steps {name node values} {
    set level [lindex $values 0]
    set points [list 0 $level]
    foreach {time value} [lrange $values 1 end] {
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + 1e-9}]] $value
        set level $value
    }
    return "V$name $node 0 pwl([join $points { }])\n"
}

# Write one transient deck of the model
#   settings: fit, gain, stop, fint and emf (first value, then time value ...), aux_en (same, in volts),
#   logic 1 for band_select, or bank, osc_en, sense and preset as steps; ramp_fixed; save
proc system::deck {name settings} {
    variable osdi
    variable logic
    variable step
    variable clockPeriod
    variable resetRelease
    variable bankUnits
    set vdd $top::vdd

    set deck "* kaplock model run $name\n"
    append deck [system::steps fint fint [dict get $settings fint]]
    append deck [system::steps emf emf [dict get $settings emf]]
    append deck [system::steps aux aux_en [dict get $settings aux_en]]

    if {[dict get $settings logic]} {
        # Clock and reset for band_select, 50 MHz with 0.5 ns edges
        set high [expr {$clockPeriod / 2 - 0.5e-9}]
        append deck "Vclk clk 0 pulse(0 $vdd [expr {$clockPeriod / 2}] 0.5n 0.5n $high $clockPeriod)\n"
        append deck [system::steps rst rst_n [list 0 $resetRelease $vdd]]
        set outputs [lmap unit [lrange [lsort -integer -decreasing [system::units]] 0 end] {string cat d_bank $unit}]
        lappend outputs d_preset d_osc_en d_sense d_locked
        append deck "Ain \[clk rst_n aux_en flag_hi flag_lo\] \[d_clk d_rst_n d_aux_en d_flag_hi d_flag_lo\] to_digital\n"
        append deck ".model to_digital adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}])\n"
        append deck "Alogic \[d_clk d_rst_n d_aux_en d_flag_hi d_flag_lo\] \[[join $outputs { }]\] band_select_logic\n"
        append deck ".model band_select_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]\n"
        set analog [lmap output $outputs {string range $output 2 end}]
        append deck "Aout \[[join $outputs { }]\] \[[join $analog { }]\] to_analog\n"
        append deck ".model to_analog dac_bridge(out_low=0 out_high=$vdd t_rise=0.5n t_fall=0.5n)\n"
    } else {
        set code [dict get $settings bank]
        for {set unit 0} {$unit < $bankUnits} {incr unit} {
            append deck "Vbank$unit bank$unit 0 [expr {$unit < $code ? $vdd : 0}]\n"
        }
        foreach pin {osc_en sense preset} {
            append deck [system::steps $pin $pin [dict get $settings $pin]]
        }
    }

    set banks [lmap unit [system::units] {string cat bank $unit}]
    append deck "Nmodel fint emf aux_en osc_en sense preset [join $banks { }] vtune vtune flag_hi flag_lo supp tank env_re env_im kaplock_model\n"
    set card [system::model_card [dict get $settings fit] [dict get $settings gain]]
    if {[dict exists $settings ramp_fixed]} {
        append card "\n+ ramp_fixed=[dict get $settings ramp_fixed]"
    }
    append deck "$card\n"
    append deck ".control\npre_osdi $osdi\n"
    append deck "tran $step [dict get $settings stop] 0 $step\n"
    append deck "write $name.raw [join [dict get $settings save] { }]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Bank units in order
proc system::units {} {
    variable bankUnits
    set units {}
    for {set unit 0} {$unit < $bankUnits} {incr unit} {
        lappend units $unit
    }
    return $units
}

# Run one transient of the model and return its plot
proc system::run {name settings} {
    set raw [file join $top::folder $name.raw]
    file delete $raw
    top::simulate $name [system::deck $name $settings]
    if {![file exists $raw]} {
        error "the model run $name wrote no $raw"
    }
    return [raw::plot [raw::read_file $raw] tran]
}

# Bank code from the thermometer outputs at one sample
proc system::code_at {plot index} {
    set code 0
    foreach unit [system::units] {
        if {[lindex [raw::vector $plot v(bank$unit)] $index] > 0.5 * $top::vdd} {
            incr code
        }
    }
    return $code
}

# Time from a start to suppression within 1 dB of its final value, the final value, and whether it settled
#   the final value is the mean over the last span of the run, which must itself stay within the tolerance
proc system::settling {times suppression start {span 0.5e-6} {tolerance 1.0}} {
    if {[llength $times] != [llength $suppression] || [llength $times] < 2} {
        error "settling needs two waveforms of equal length"
    }
    foreach value $suppression {
        if {![string is double -strict $value]} {
            error "settling got a value that is not a number: $value"
        }
    }
    set stop [lindex $times end]
    if {$start >= $stop - $span} {
        error "the run ends before its last [expr {$span * 1e6}] us after the start"
    }
    lassign [tone::window $times $suppression [expr {$stop - $span}] $stop] cutTimes cutValues
    set final [tone::mean $cutTimes $cutValues]
    set last $start
    foreach time $times value $suppression {
        if {$time >= $start && abs($value - $final) > $tolerance} {
            set last $time
        }
    }
    return [list [expr {$last - $start}] $final [expr {$last < $stop - $span}]]
}

# Falling edges of a logic waveform after its first rise
proc system::retries {values} {
    set threshold [expr {0.5 * $top::vdd}]
    set risen 0
    set count 0
    set previous [lindex $values 0]
    foreach value $values {
        if {$previous < $threshold && $value >= $threshold} {
            set risen 1
        } elseif {$risen && $previous >= $threshold && $value < $threshold} {
            incr count
        }
        set previous $value
    }
    return $count
}

# Loop gain of the model with the loop broken at the varactor's control, from .ac around one operating point
#   state: dict of bank, gain, fint, emf, osc_en, sense (volts), ramp (share, fixed), vctl, env (re im guess)
#   returns frequencies and the complex return ratio -v(vtune)/v(vctl)
proc system::loop_gain {name fit state} {
    variable osdi
    set vdd $top::vdd
    set deck "* kaplock model loop gain $name\n"
    append deck "Vfint fint 0 [dict get $state fint]\nVemf emf 0 [dict get $state emf]\nVaux aux_en 0 $vdd\n"
    append deck "Vosc osc_en 0 [dict get $state osc_en]\nVsense sense 0 [dict get $state sense]\nVpreset preset 0 0\n"
    set code [dict get $state bank]
    foreach unit [system::units] {
        append deck "Vbank$unit bank$unit 0 [expr {$unit < $code ? $vdd : 0}]\n"
    }
    append deck "Vctl vctl 0 dc [dict get $state vctl] ac 1\n"

    # A 1 kH coil holds vtune at the operating point without loading it above 1 kHz
    append deck "Vhold hold 0 [dict get $state vctl]\nLhold vtune hold 1e3\n"
    set banks [lmap unit [system::units] {string cat bank $unit}]
    append deck "Nmodel fint emf aux_en osc_en sense preset [join $banks { }] vtune vctl flag_hi flag_lo supp tank env_re env_im kaplock_model\n"
    append deck "[system::model_card $fit [dict get $state gain]]\n+ ramp_fixed=[dict get $state ramp]\n"
    lassign [dict get $state env] real imaginary
    append deck ".nodeset v(env_re)=$real v(env_im)=$imaginary\n"
    append deck ".control\npre_osdi $osdi\nop\nprint v(env_re) v(env_im) v(tank)\n"
    append deck "ac dec 40 1e4 1e9\nwrite $name.raw v(vtune) v(vctl)\n.endc\n.end\n"

    set raw [file join $top::folder $name.raw]
    file delete $raw
    set log [top::simulate $name $deck]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach node {env_re env_im tank} {
        if {![regexp "(?m)^v\\($node\\) = (\\S+)" $text -> operating($node)]} {
            error "no operating point of $node in $log"
        }
    }
    puts [format "  %s: operating point tank %.3f V (%.3f %+.3f j)" $name $operating(tank) $operating(env_re) $operating(env_im)]
    set plot [raw::plot [raw::read_file $raw] ac]
    set frequencies [lmap value [raw::vector $plot frequency] {lindex $value 0}]
    set ratios [lmap back [raw::vector $plot v(vtune)] drive [raw::vector $plot v(vctl)] {
        lassign [figures::ratio $back $drive] real imaginary
        list [expr {-$real}] [expr {-$imaginary}]
    }]
    return [list $frequencies $ratios]
}

# Crossover and phase margin of a return ratio, the phase unwrapped from its first point
#   returns crossover frequency (empty when the gain never reaches one) and margin in degrees
proc system::margin {frequencies ratios} {
    if {[llength $frequencies] != [llength $ratios] || [llength $frequencies] < 2} {
        error "margin needs equal lists of frequencies and ratios"
    }
    set previous {}
    set offset 0
    set phases {}
    foreach ratio $ratios {
        lassign $ratio real imaginary
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {set offset [expr {$offset - 360}]}
            while {$phase + $offset - $previous < -180} {set offset [expr {$offset + 360}]}
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
    }

    # Phase at the first point taken into (-360, 0], as the loop's integrator gives near -90 degrees
    set shift [expr {-360.0 * ceil([lindex $phases 0] / 360.0)}]
    set phases [lmap phase $phases {expr {$phase + $shift}}]

    for {set i 1} {$i < [llength $ratios]} {incr i} {
        set before [tone::magnitude [lindex $ratios $i-1]]
        set after [tone::magnitude [lindex $ratios $i]]
        if {$before >= 1 && $after < 1} {
            set share [expr {log($before) / (log($before) - log($after))}]
            set f0 [lindex $frequencies $i-1]
            set f1 [lindex $frequencies $i]
            set crossover [expr {$f0 * pow($f1 / $f0, $share)}]
            set phase [expr {[lindex $phases $i-1] + $share * ([lindex $phases $i] - [lindex $phases $i-1])}]
            return [list $crossover [expr {180 + $phase}]]
        }
    }
    return [list {} 180.0]
}

# The entry with the largest figure from a list of (label figure) pairs
proc system::worst {pairs} {
    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 1]]} {
            error "worst got an entry that is not a label and a number: $pair"
        }
        if {$worst eq "" || [lindex $pair 1] > [lindex $worst 1]} {
            set worst $pair
        }
    }
    if {$worst eq ""} {
        error "worst got no entries"
    }
    return $worst
}
