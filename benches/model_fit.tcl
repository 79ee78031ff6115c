# Fit of the system model

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] .. meas fit.tcl]

namespace eval fit {
    variable reference 1.6
    variable sweep {1.15e9 2.15e9 51}
    variable codes {0 4 8 12 15}
    variable shares {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    variable gainCode 8
    variable offsetShares {0.2 0.8 0.025}
    variable values [dict create]
}

# Keep one fitted value after checking it against its physical range, and print it
proc fit::keep {name value unit low high} {
    variable values
    if {[catch {fit::number $name $value}]} {
        error "$name came out as '$value', not a number"
    }
    if {$value < $low || $value > $high} {
        error [format "%s = %.6g %s lies outside its physical range %.6g to %.6g" $name $value $unit $low $high]
    }
    dict set values $name $value
    puts [format "  %-14s %12.6g %s" $name $value $unit]
    return $value
}

# Print how well one fit matches its points
proc fit::residual {what text} {
    puts "  residual of $what: $text"
}

# Processor time of this process and the simulators it ran, in seconds
proc fit::cpu_seconds {} {
    set channel [open /proc/[pid]/stat]
    set fields [split [lindex [split [read $channel] ")"] end]]
    close $channel
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

# A deck of the whole macro with its top level flattened, so that sources can reach inner nets
#   the constant control pins become DC sources that .control can alter
proc fit::flat_deck {name settings} {
    set deck [top::deck $name $settings]
    set channel [open [file join $top::root spice kaplock.spice]]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    if {![regexp {(?s)\.subckt kaplock [^\n]*\n(.*)\n\.ends kaplock} $text -> body]} {
        error "spice/kaplock.spice holds no subcircuit kaplock"
    }
    set body [join [lmap line [split $body \n] {regsub -all {(\s)vss(?=\s|$)} $line {\10}}] \n]

    # Drop the include of the top level and its instance
    if {[regsub {\.include "[^"]*/spice/kaplock\.spice"\n} $deck "" deck] != 1
        || [regsub {\nXk [^\n]*\n} $deck "\n" deck] != 1} {
        error "the deck of top::deck no longer has one include and one instance of kaplock"
    }
    regsub -all -line {^(V\S+ drive_\S+ 0) pwl\(0 ([^ )]+)\)$} $deck {\1 dc \2} deck
    return "$deck* top level of kaplock, flattened\n$body\n"
}

# Bank pins of a thermometer code, as .control lines
proc fit::bank_lines {code} {
    set lines ""
    for {set unit 0} {$unit < $top::bankUnits} {incr unit} {
        append lines "alter vbank$unit dc = [expr {$unit < $code ? $top::vdd : 0}]\n"
    }
    return $lines
}

# Gain pins of a binary code, as .control lines
proc fit::gain_lines {code} {
    set lines ""
    for {set bit 0} {$bit < $top::gainBits} {incr bit} {
        append lines "alter vgain$bit dc = [expr {($code >> $bit) & 1 ? $top::vdd : 0}]\n"
    }
    return $lines
}

# Read every AC plot of a raw file that a deck wrote with appendwrite
proc fit::ac_plots {raw count} {
    set plots [lmap plot [raw::read_file $raw] {
        if {![string match -nocase "ac*" [dict get $plot plotname]]} continue
        set plot
    }]
    if {[llength $plots] != $count} {
        error "$raw holds [llength $plots] AC plots, not $count"
    }
    return $plots
}

# Differential complex vector of two nodes in an AC plot
proc fit::pair {plot plus minus} {
    return [lmap p [raw::vector $plot v($plus)] n [raw::vector $plot v($minus)] {
        list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]
    }]
}

# Tank per node A around resonance, one AC sweep for each setting
#   settings: list of {code share oscillate}; returns one fit::resonance dict for each
proc fit::tank_runs {name settings} {
    variable sweep
    lassign $sweep first last points
    set raw [file join $top::folder $name.raw]
    set deck [fit::flat_deck $name [dict create bank 0 gain 0 aux_en 1 osc_en 0 sense 0 preset 0 ac_source 1 \
        vtune_dc [expr {0.5 * $top::vdd}]]]
    append deck ".control\nset appendwrite\n"
    foreach setting $settings {
        lassign $setting code share oscillate
        append deck [fit::bank_lines $code]
        append deck "alter vhold dc = [expr {$share * $top::vdd}]\n"
        append deck "alter vosc_en dc = [expr {$oscillate ? $top::vdd : 0}]\n"
        append deck "ac lin $points $first $last\n"
        append deck "write $raw v(tankp) v(tankn) v(ap) v(an)\n"
    }
    append deck ".endc\n.end\n"
    file delete $raw
    top::simulate $name $deck

    set results {}
    foreach plot [fit::ac_plots $raw [llength $settings]] setting $settings {
        set frequencies [lmap value [raw::vector $plot frequency] {lindex $value 0}]
        set ratios [lmap tank [fit::pair $plot tankp tankn] node [fit::pair $plot ap an] {figures::ratio $tank $node}]
        if {[catch {fit::resonance $frequencies $ratios} resonance]} {
            error "tank of code [lindex $setting 0] at [lindex $setting 1] vdd: $resonance"
        }
        lappend results $resonance
    }
    return $results
}

# Small-signal tank: centre against vtune and code, loss, injection and start-up margin
proc fit::tank {} {
    variable codes
    variable shares
    variable reference
    puts "small-signal tank, osc_en low"

    # Find each code's centre at mid-window and the code nearest 1.60 GHz
    set middle [fit::tank_runs tank_codes [lmap code $codes {list $code 0.5 0}]]
    set rows {}
    set inverse {}
    foreach code $codes resonance $middle {
        set centre [expr {[dict get $resonance centre] / 1e9}]
        puts [format "  code %2d at mid-window: %.4f GHz, half-width %.1f MHz" $code $centre [expr {[dict get $resonance half_width] / 1e6}]]
        lappend rows [list 1.0 $code]
        lappend inverse [expr {1.0 / $centre ** 2}]
    }
    lassign [fit::least_squares $rows $inverse] line
    lassign $line offset slope
    set code [expr {max(0, min(15, round((1.0 / $reference ** 2 - $offset) / $slope)))}]
    puts "  code nearest $reference GHz at mid-window, small swing: $code"

    # Sweep vtune at that code, then turn the tail on
    set settings [lmap share $shares {list $code $share 0}]
    lappend settings [list $code 0.5 1]
    set runs [fit::tank_runs tank_levels $settings]
    set on [lindex $runs end]
    set levels [lrange $runs 0 end-1]
    set xs {}
    set extras {}
    set ys {}
    foreach share $shares resonance $levels {
        puts [format "  code %2d at %.2f vdd: %.4f GHz" $code $share [expr {[dict get $resonance centre] / 1e9}]]
        lappend xs $share
        lappend extras $code
        lappend ys [expr {1.0 / ([dict get $resonance centre] / 1e9) ** 2}]
    }
    foreach other $codes resonance $middle {
        lappend xs 0.5
        lappend extras $other
        lappend ys [expr {1.0 / ([dict get $resonance centre] / 1e9) ** 2}]
    }
    set curve [fit::tanh_curve $xs $ys $extras]
    fit::keep p_mid [dict get $curve mid] GHz^-2 0.2 0.7
    fit::keep p_span [dict get $curve span] GHz^-2 -0.2 0.2
    fit::keep v_step [dict get $curve step] "of vdd" 0 1
    fit::keep v_width [dict get $curve width] "of vdd" 0.005 2
    fit::keep u [dict get $curve slope] "GHz^-2 per code" -0.05 0.05
    fit::residual "the small-swing centre" [format "%.3g GHz^-2 rms over %d points, %.2f MHz at 1.6 GHz" \
        [dict get $curve residual] [llength $ys] [expr {0.5 * $reference ** 3 * [dict get $curve residual] * 1e3}]]

    # Take loss, injection and margin at mid-window
    set off [lindex $levels [lsearch -real $shares 0.5]]
    set centre [expr {[dict get $off centre] / 1e9}]
    fit::keep q [expr {$centre * 1e9 / (2.0 * [dict get $off half_width])}] "" 2 100
    fit::keep h_mag [expr {[dict get $off peak] * $reference / $centre}] V/V 0.1 100
    fit::keep h_ph [dict get $off phase] deg -180 180
    fit::keep m [expr {1.0 + [dict get $on half_width] / [dict get $off half_width]}] "" 1.05 20
    fit::keep p_tail [expr {1.0 / ([dict get $on centre] / 1e9) ** 2 - 1.0 / $centre ** 2}] GHz^-2 -0.1 0.1
    fit::residual "the resonance, tail off" [format "%.2g of 1/|H|^2 at the peak, %d points" [dict get $off residual] [dict get $off points]]
    fit::residual "the resonance, tail on" [format "%.2g of 1/|H|^2 at the peak, %d points, centre %.4f GHz" \
        [dict get $on residual] [dict get $on points] [expr {[dict get $on centre] / 1e9}]]
    return [dict create code $code bandwidth [dict get $off half_width] centre_on [dict get $on centre]]
}

# Time constant of the ramp net from an AC current into it with osc_en high, to time the kick
#   of the free-running run before that run measures the ramp itself
proc fit::ramp_estimate {code} {
    set name ramp_pole
    set raw [file join $top::folder $name.raw]
    set deck [fit::flat_deck $name [dict create bank $code gain 0 aux_en 1 osc_en 1 sense 0 preset 0 \
        vtune_dc [expr {0.5 * $top::vdd}]]]
    append deck "Iramp 0 ramp dc 0 ac 1\n.control\nac dec 10 1e5 1e9\nwrite $raw v(ramp)\n.endc\n.end\n"
    file delete $raw
    top::simulate $name $deck
    set plot [raw::plot [raw::read_file $raw] ac]
    set frequencies [lmap value [raw::vector $plot frequency] {lindex $value 0}]
    set pole [fit::pole $frequencies [raw::vector $plot v(ramp)]]
    set tau [expr {1.0 / (2 * $fit::pi * [dict get $pole pole])}]
    puts [format "  ramp net: %.2f ns from its pole, %.1f kohm" [expr {$tau * 1e9}] [expr {[dict get $pole dc] / 1e3}]]
    return $tau
}

# Complex gains from AC runs at three frequencies: EMF and tank drives with aux_en high,
#   the tank drive at every gain code, and the EMF with aux_en low
proc fit::gains {code} {
    variable reference
    variable gainCode
    puts "complex gains, osc_en low, bank code $code, gain code $gainCode"
    set name gains
    set raw [file join $top::folder $name.raw]
    set deck [fit::flat_deck $name [dict create bank $code gain $gainCode aux_en 1 osc_en 0 sense 0 preset 0 ac_source 1 \
        vtune_dc [expr {0.5 * $top::vdd}]]]

    # Add a Norton current into the tank, off while the EMF drives
    append deck "Itank tankn tankp dc 0 ac 0\n"
    set saves "v(tankp) v(tankn) v(ap) v(an) v(out_p) v(out_n)"
    set sweep "ac lin 3 [expr {$reference - 0.1}]g [expr {$reference + 0.1}]g\n"
    append deck ".control\nset appendwrite\n"
    append deck $sweep "write $raw $saves\n"
    append deck "alter @vsp\[acmag\] = 0\nalter @vsn\[acmag\] = 0\nalter @itank\[acmag\] = 1e-3\n"
    for {set gain 0} {$gain < 16} {incr gain} {
        append deck [fit::gain_lines $gain] $sweep "write $raw $saves\n"
    }
    append deck [fit::gain_lines $gainCode]
    append deck "alter @itank\[acmag\] = 0\nalter @vsp\[acmag\] = 0.5\nalter @vsn\[acmag\] = -0.5\nalter vaux_en dc = 0\n"
    append deck $sweep "write $raw $saves\n"
    append deck ".endc\n.end\n"
    file delete $raw
    top::simulate $name $deck
    set plots [fit::ac_plots $raw 18]
    set frequencies [lmap value [raw::vector [lindex $plots 0] frequency] {expr {[lindex $value 0] / 1e9}}]

    # Read the feedthrough and the copy at every code
    set copies {}
    for {set gain 0} {$gain < 16} {incr gain} {
        set plot [lindex $plots [expr {$gain + 1}]]
        set tank [fit::pair $plot tankp tankn]
        lappend copies [lmap out [fit::pair $plot out_p out_n] v $tank {figures::ratio $out $v}]
        if {$gain == $gainCode} {
            set feedthrough [lmap node [fit::pair $plot ap an] v $tank {figures::ratio $node $v}]
        }
    }

    # Take the tank's part off the drive of one volt differential EMF
    set plot [lindex $plots 0]
    set tank [fit::pair $plot tankp tankn]
    set nodeA {}
    set main {}
    foreach node [fit::pair $plot ap an] out [fit::pair $plot out_p out_n] v $tank ft $feedthrough gc [lindex $copies $gainCode] {
        lappend nodeA [fit::difference $node [figures::product $ft $v]]
        lappend main [fit::difference $out [figures::product $gc $v]]
    }
    set plot [lindex $plots 17]
    set referencePath [fit::pair $plot out_p out_n]

    foreach {key gains} [list ga $nodeA gm $main gr $referencePath ft $feedthrough] {
        set fitted [fit::gain_slopes $frequencies $gains $reference]
        fit::keep_gain $key $fitted
    }

    # Share the copy's slopes over the codes
    set list {}
    set slopes {}
    set phaseSlopes {}
    for {set gain 0} {$gain < 16} {incr gain} {
        set fitted [fit::gain_slopes $frequencies [lindex $copies $gain] $reference]
        lappend list [list [dict get $fitted mag] [dict get $fitted ph]]
        lappend slopes [dict get $fitted dmag]
        lappend phaseSlopes [dict get $fitted dph]
        puts [format "  gc code %2d: %.4f at %7.2f deg, %.3f/GHz, %.2f deg/GHz" $gain [dict get $fitted mag] [dict get $fitted ph] \
            [dict get $fitted dmag] [dict get $fitted dph]]
    }
    set slope [expr {[tcl::mathop::+ {*}$slopes] / 16.0}]
    set phaseSlope [expr {[tcl::mathop::+ {*}$phaseSlopes] / 16.0}]
    fit::keep gc_dmag $slope 1/GHz -20 20
    fit::keep gc_dph $phaseSlope deg/GHz -1000 1000
    fit::residual "the shared copy slopes" [format "codes spread %.3f/GHz and %.2f deg/GHz" \
        [expr {[tcl::mathfunc::max {*}$slopes] - [tcl::mathfunc::min {*}$slopes]}] \
        [expr {[tcl::mathfunc::max {*}$phaseSlopes] - [tcl::mathfunc::min {*}$phaseSlopes]}]]
    return $list
}

# Difference of two complex pairs
proc fit::difference {first second} {
    return [list [expr {[lindex $first 0] - [lindex $second 0]}] [expr {[lindex $first 1] - [lindex $second 1]}]]
}

# Keep the four values of one complex gain
proc fit::keep_gain {key fitted} {
    fit::keep ${key}_mag [dict get $fitted mag] V/V 1e-6 1000
    fit::keep ${key}_ph [dict get $fitted ph] deg -180 180
    fit::keep ${key}_dmag [dict get $fitted dmag] 1/GHz -20 20
    fit::keep ${key}_dph [dict get $fitted dph] deg/GHz -1000 1000
    fit::residual $key [format "%.2g in ln|G| and %.2f deg rms" [dict get $fitted log_residual] [dict get $fitted phase_residual]]
}

# Span of whole periods of a waveform within a window, from its first to its last rising
#   crossing, and the frequency over that span
proc fit::periods {times values start stop} {
    set crossings [tone::rising_crossings $times $values $start $stop]
    if {[llength $crossings] < 3} {
        error "fewer than three crossings from $start to $stop, so the waveform has no period there"
    }
    set from [lindex $crossings 0]
    set to [lindex $crossings end]
    return [list $from $to [expr {([llength $crossings] - 1) / ($to - $from)}]]
}

# Free-running run of the whole macro: tail ramp and start-up from a kick, then vtune held
#   at several levels for the large-swing centre, and the copy against the tank at one gain code
#   small: the small-signal tank (bandwidth, tail-on centre); copies: small-signal gc of each code
proc fit::free_running {code small copies} {
    variable reference
    variable gainCode
    variable values
    set vdd $top::vdd
    set on 10e-9
    set first 170e-9
    set dwell 18e-9
    set measure 12e-9
    set levels {0.2 0.3 0.4 0.6 0.7 0.8 0.5}
    puts "free-running run, bank code $code, gain code $gainCode"

    # Kick the tank where the ramp reaches 0.8 of vdd, short of the tail's threshold near 0.9 at every
    # corner. A kick at the edge itself decays by 25 e-folds or more before the tail takes over, which
    # sinks the envelope's minimum into the simulator's noise.
    set kick [expr {$on + [fit::ramp_estimate $code] * log(5.0)}]

    # Hold vtune at mid-window through the start-up, then step it. Mid-window comes again last,
    # because the amplitude creeps by a few percent for 100 ns after the start-up at ss_hot.
    set points [list 0 [expr {0.5 * $vdd}]]
    set windows {}
    set time $first
    foreach share $levels {
        lappend points [format %.5g $time] [lindex $points end] [format %.5g [expr {$time + 0.5e-9}]] [expr {$share * $vdd}]
        set time [expr {$time + $dwell}]
        lappend windows [expr {$time - $measure}] $time
    }
    set stop $time
    set plot [top::run free_running [dict create bank $code gain $gainCode aux_en 1 osc_en [list 0 0 $on 1] sense 0 preset 0 \
        vtune [join $points { }] kick_at $kick stop $stop step 25e-12 \
        save {v(xk.tankp) v(xk.tankn) v(out_p) v(out_n) v(xk.ramp)}]]
    set times [raw::vector $plot time]
    set tank [top::differential $plot xk.tankp xk.tankn]
    set out [top::differential $plot out_p out_n]
    set ramp [raw::vector $plot v(xk.ramp)]

    # Fit the ramp net
    set rise [fit::rise $times $ramp $vdd]
    set tau [fit::keep tau_ramp [dict get $rise tau] s 1e-9 1e-6]
    set start [dict get $rise start]
    fit::residual "the ramp" [format "%.2g rms in ln(1 - rho), start %.2f ns after osc_en" [dict get $rise residual] \
        [expr {($start - $on) * 1e9}]]

    # Measure the free-running amplitude at mid-window over whole periods
    lassign [fit::periods $times $tank {*}[lrange $windows end-1 end]] from to frequency
    set amplitude [tone::magnitude [tone::amplitude $times $tank $frequency $from $to]]
    lassign [fit::periods $times $tank $from [expr {0.5 * ($from + $to)}]] early0 early1 earlyFrequency
    lassign [fit::periods $times $tank [expr {0.5 * ($from + $to)}] $to] late0 late1 lateFrequency
    set early [tone::magnitude [tone::amplitude $times $tank $earlyFrequency $early0 $early1]]
    set late [tone::magnitude [tone::amplitude $times $tank $lateFrequency $late0 $late1]]
    if {abs($late / $early - 1) > 0.01} {
        error [format "the free-running amplitude still moves by %.2f%% over its window at mid-window" [expr {100 * ($late / $early - 1)}]]
    }
    fit::keep a_free $amplitude V 0.02 3

    # Track the envelope from the kick on
    set track [fit::envelope $times $tank [dict get $small centre_on] [expr {4.0 / [dict get $small centre_on]}]]
    set after {}
    foreach {time level} $track {
        if {$time > $kick + 2e-9} {
            lappend after $time $level
        }
    }

    # Find its lowest point before it regrows
    set kicked [lindex $after 1]
    set span {}
    foreach {time level} $after {
        if {[llength $span] > 4 && $level > $kicked} {
            break
        }
        lappend span $time $level
    }
    set lowest [fit::envelope_minimum $span]
    set lowTime [dict get $lowest time]
    set rho [expr {[tone::mean {*}[tone::window $times $ramp [expr {$lowTime - 0.1e-9}] [expr {$lowTime + 0.1e-9}]]] / $vdd}]
    puts [format "  envelope lowest at %.2f ns (%.3g V, %.0f dB under the kick), ramp at %.4f of vdd" \
        [expr {$lowTime * 1e9}] [dict get $lowest amplitude] [expr {20 * log10($kicked / [dict get $lowest amplitude])}] $rho]
    set threshold [fit::keep rho_t [fit::rho_threshold $rho [dict get $values m]] "" 0 0.999]

    # Check the time to half amplitude against the model's envelope
    set half [fit::first_reaching $after [expr {0.5 * $amplitude}]]
    set settings [dict create bandwidth [dict get $small bandwidth] margin [dict get $values m] a_free $amplitude \
        tau_ramp $tau rho_t $threshold on $start]
    set model [fit::startup_time $settings [lindex $after 0] [lindex $after 1] [expr {0.5 * $amplitude}]]
    puts [format "  check: half the free-running amplitude %.2f ns after osc_en, the model's envelope %.2f ns" \
        [expr {($half - $on) * 1e9}] [expr {($model - $on) * 1e9}]]

    # Solve the same check for the threshold
    set low 0.0
    set high 0.999
    for {set i 0} {$i < 20} {incr i} {
        set trial [expr {0.5 * ($low + $high)}]
        dict set settings rho_t $trial
        if {[catch {fit::startup_time $settings [lindex $after 0] [lindex $after 1] [expr {0.5 * $amplitude}]} time]} {
            set high $trial
        } elseif {$time < $half} {
            set low $trial
        } else {
            set high $trial
        }
    }
    puts [format "  check: rho_t %.4f from the minimum, %.4f to match the time to half amplitude" $threshold $trial]

    # Fit the large-swing centre, the bank's share taken off
    set shares {}
    set inverse {}
    set frequencies {}
    foreach share $levels {from to} $windows {
        lassign [fit::periods $times $tank $from $to] from to f
        set level [tone::magnitude [tone::amplitude $times $tank $f $from $to]]
        puts [format "  %.2f vdd: %.4f GHz, amplitude %.3f V" $share [expr {$f / 1e9}] $level]
        lappend shares $share
        lappend frequencies $f
        lappend inverse [expr {1.0 / ($f / 1e9) ** 2 - [dict get $values u] * $code}]
    }
    set curve [fit::tanh_curve $shares $inverse]
    fit::keep pl_mid [dict get $curve mid] GHz^-2 0.2 0.7
    fit::keep pl_span [dict get $curve span] GHz^-2 -0.2 0.2
    fit::keep vl_step [dict get $curve step] "of vdd" 0 1
    fit::keep vl_width [dict get $curve width] "of vdd" 0.005 2
    fit::residual "the large-swing centre" [format "%.3g GHz^-2 rms over %d levels, %.2f MHz at 1.6 GHz" \
        [dict get $curve residual] [llength $shares] [expr {0.5 * $reference ** 3 * [dict get $curve residual] * 1e3}]]

    # Compare the copy at large swing with the small-signal copy
    lassign [fit::periods $times $tank {*}[lrange $windows end-1 end]] from to
    set ratio [figures::ratio [tone::amplitude $times $out $frequency $from $to] [tone::amplitude $times $tank $frequency $from $to]]
    lassign [lindex $copies $gainCode] magnitude phase
    set smallCopy [fit::gain_at [dict create mag $magnitude ph $phase dmag [dict get $values gc_dmag] dph [dict get $values gc_dph]] \
        [expr {$frequency / 1e9}] $reference]
    set factor [figures::ratio $ratio $smallCopy]
    set scale [tone::magnitude $factor]
    set turn [tone::phase_deg $factor]
    puts [format "  copy at large swing: %.4f at %.2f deg, %.4f times and %+.2f deg from small signal" \
        [tone::magnitude $ratio] [tone::phase_deg $ratio] $scale $turn]
    if {$scale < 0.3 || $scale > 3 || abs($turn) > 45} {
        error "the copy at large swing differs from small signal by more than a limiter or a pole can explain"
    }
    set corrected [lmap pair $copies {
        lassign $pair magnitude phase
        list [expr {$magnitude * $scale}] [fit::wrap [expr {$phase + $turn}]]
    }]

    # Pick the code whose large-swing curve puts 1.60 GHz nearest mid-window
    set best {}
    set goal [expr {1.0 / $reference ** 2}]
    for {set candidate 0} {$candidate < 16} {incr candidate} {
        set argument [expr {($goal - [dict get $curve mid] - [dict get $values u] * $candidate) / [dict get $curve span]}]
        if {abs($argument) >= 1} {
            continue
        }
        set share [expr {[dict get $curve step] + [dict get $curve width] * 0.5 * log((1 + $argument) / (1 - $argument))}]
        if {$share < 0 || $share > 1} {
            continue
        }
        if {$best eq "" || abs($share - 0.5) < abs([lindex $best 1] - 0.5)} {
            set best [list $candidate $share]
        }
    }
    if {$best eq ""} {
        error "no code reaches $reference GHz at large swing between 0 and vdd"
    }
    lassign $best best share
    set level [expr {$share * $vdd}]
    if {$best == $code} {
        set pairs [lsort -real -index 0 [lmap s $shares f $frequencies {list [expr {$s * $vdd}] $f}]]
        set measured [preset::vtune_of [list [lmap p $pairs {lindex $p 0}] [lmap p $pairs {lindex $p 1}]] [expr {$reference * 1e9}]]
        if {$measured ne ""} {
            puts [format "  vtune of %.2f GHz in code %d: %.4f V from the fit, %.4f V between the held levels" $reference $best $level $measured]
            set level $measured
        }
    } else {
        puts [format "  code %d of %.2f GHz lies beside the run's code %d, so its vtune comes from the fit" $best $reference $code]
    }
    fit::keep code_1p6 $best "" 0 15
    fit::keep vtune_1p6 $level V 0 $vdd
    return $corrected
}

# Replace one piece of a deck's text that must occur exactly as often as expected
proc fit::patch {text from to {count 1}} {
    set found 0
    set index [string first $from $text]
    while {$index >= 0} {
        incr found
        set index [string first $from $text [expr {$index + [string length $from]}]]
    }
    if {$found != $count} {
        error "benches/detector.sp holds '[string trim $from]' $found times, not $count, so its copy can't be made"
    }
    return [string map [list $from $to] $text]
}

# Detector and pump from a copy of benches/detector.sp, with two more acquisition runs at other
#   LO drives for the limiter's knee
#   copies: small-signal gc of every gain code, as {mag ph}
proc fit::detector {copies} {
    variable values
    puts "detector and pump, copy of benches/detector.sp"
    set channel [open [file join $top::root benches detector.sp]]
    set text [read $channel]
    close $channel
    set tankPhase [dict get $values h_ph]

    # Read the gain code of the bench's injection_buffer
    if {![regexp {(?m)^Xbuffer(?: \S+){4} (low|high) (low|high) (low|high) (low|high) } $text -> b0 b1 b2 b3]} {
        error "benches/detector.sp has no injection_buffer with its trim pins tied low or high"
    }
    set code 0
    foreach bit [list $b0 $b1 $b2 $b3] weight {1 2 4 8} {
        incr code [expr {$bit eq "high" ? $weight : 0}]
    }
    set copyPhase [lindex $copies $code 1]

    # Read the copy's ratio to the main path in the bench's trimmed residual
    if {![regexp {(?m)^let a = (\S+)} $text -> ratio] || [catch {fit::number "the bench's copy ratio" $ratio}]} {
        error "benches/detector.sp sets no copy ratio a for its trimmed residual"
    }

    # Use the corner's models, cells and supply
    set lines [split $text \n]
    set deck "[lindex $lines 0]\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\.include |^\.param vdd=} $line]} {
            append deck $line \n
        }
    }

    # Step by 20 ps, which moves every figure by less than 0.5% and 0.05 deg at tt and halves the time
    set deck [fit::patch $deck {tran 10p $&tstop 0 10p} {tran 20p $&tstop 0 20p}]

    # Skip the runs at the band's edges, which feed no parameter of the model; the copy's edge figures are void
    set deck [fit::patch $deck "while edge lt 2\n" "while edge lt 0\n"]

    # Runs 5 and 6 repeat run 0 at a quarter and at two and a half times the acquisition LO. Their six
    # phases give the amplitude of the detector's response however far the limiter's delay moves the null.
    set deck [fit::patch $deck "let failed = 0\n" [string cat "let failed = 0\nlet kneelow = 0.25\nlet kneehigh = 2.5\n" \
        "let kneescale = 0\nlet kneeamplow = 0\nlet kneeamphigh = 0\nlet ampacq = 0\nlet offlock = 0\nlet nullres = 0\n"]]
    set deck [fit::patch $deck "while run lt 5\n" "while run lt 7\n"]
    set deck [fit::patch $deck "  alter @vlamp\[dc\] = \$&lampv\n" [string cat \
        "  if run ge 5\n    alter @vsense\[dc\] = 0\n    alter @vramp\[dc\] = 0\n    let kneescale = kneelow\n" \
        "    if run eq 6\n      let kneescale = kneehigh\n    end\n" \
        "    let lampv = kneescale*loacq/ht_m\[0\]\n    let lphv = is_p\[0\] - ht_p\[0\]\n    let campv = 0\n    let cphv = 0\n" \
        "    let pbasev = 0\n    let pstepv = pi/3\n    let nseg = 6\n  end\n" \
        "  alter @vlamp\[dc\] = \$&lampv\n"]]
    set deck [fit::patch $deck "  if run lt 2\n" "  if (run lt 2) + (run ge 5)\n"]
    set deck [fit::patch $deck "      let c0acq = c0\n" "      let c0acq = c0\n      let ampacq = amp\n"]
    set deck [fit::patch $deck "  if (run eq 0) + (run eq 2)\n" [string cat \
        "  if run ge 5\n    let c1 = 2*mean(dseg*cos(xseg))\n    let s1 = 2*mean(dseg*sin(xseg))\n" \
        "    if run eq 5\n      let kneeamplow = sqrt(c1*c1 + s1*s1)\n    else\n      let kneeamphigh = sqrt(c1*c1 + s1*s1)\n    end\n" \
        "  end\n  if (run eq 0) + (run eq 2)\n"]]

    # Split the offset off the locked null as the bench does in acquisition, and keep the null of
    # the trimmed residual, where the bench's loop would settle
    set deck [fit::patch $deck "      let nullunc = xm - dm/slope\n" "      let nullunc = xm - dm/slope\n      let offlock = -c0lock/slope\n"]
    set deck [fit::patch $deck "      let resid = omag\[1\]\n" "      let resid = omag\[1\]\n      let nullres = xm - dm/slope\n"]
    set deck [fit::patch $deck "\nif failed gt 0\n" [string cat "\nlet low_lo = 1000*kneelow*loacq\nlet high_lo = 1000*kneehigh*loacq\n" \
        "let low_amplitude = 1000*kneeamplow\nlet high_amplitude = 1000*kneeamphigh\nlet acquisition_amplitude = 1000*ampacq\n" \
        "let copy_deg = deg*hc_p\[1\]\nlet norton_deg = deg*(is_p\[0\] - ha_p\[0\])\nlet lock_offset = deg*offlock\n" \
        "let residual_null = deg*nullres\necho \"residual_null_deg = \$&residual_null\"\n" \
        "echo \"locked_offset_deg = \$&lock_offset\"\n" \
        "echo \"low_lo_mv = \$&low_lo\"\necho \"low_amplitude_mv = \$&low_amplitude\"\n" \
        "echo \"high_lo_mv = \$&high_lo\"\necho \"high_amplitude_mv = \$&high_amplitude\"\n" \
        "echo \"acquisition_amplitude_mv = \$&acquisition_amplitude\"\n" \
        "echo \"copy_phase_deg = \$&copy_deg\"\necho \"norton_phase_deg = \$&norton_deg\"\n" \
        "\nif failed gt 0\n"]]

    # Run the copy, which quits with 1 when one of its own checks fails
    set log [top::simulate detector $deck]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach name {node_a_mv output_interferer_mv tank_acquisition_mv tank_locked_mv gain_acquisition_mv_per_rad
                  gain_uncancelled_mv_per_rad pump_acquisition_ua_per_rad pump_uncancelled_ua_per_rad pump_residual_ua_per_rad
                  locked_null_deg acquisition_static_deg acquisition_offset_deg low_lo_mv low_amplitude_mv high_lo_mv high_amplitude_mv
                  acquisition_amplitude_mv
                  copy_phase_deg norton_phase_deg locked_offset_deg residual_null_deg} {
        set figure($name) [fit::figure $text $name $log]
    }

    # Acquisition (sense low, ramp at 0, so the pump's slope is 1): the bench's pump current per
    # radian of tank phase, node A as a differential peak (twice the one-bin DFT of v(ap) - v(an)),
    # and the tank drive as a differential peak (170 ohm times i(vscp) - i(vscn) per side)
    fit::keep k_acq [expr {1e-6 * $figure(pump_acquisition_ua_per_rad)}] A/rad 1e-7 1e-2
    fit::keep s_acq_ref [expr {1e-3 * $figure(node_a_mv)}] V 1e-3 2
    fit::keep lo_acq_ref [expr {1e-3 * $figure(tank_acquisition_mv)}] V 1e-3 3

    # The bench's null is the tank against node A less the Norton current against node A, so at the
    # static null the tank leads node A by h_ph plus the static error, and the model's null phase (node A
    # less the tank) is its negative. The offset, the mean of the detector's output over the tank's phase
    # in degrees of its gain, turns the null further and stays in the model as off_acq.
    set static $figure(acquisition_static_deg)
    fit::keep chi_acq [fit::wrap [expr {-($tankPhase + $static)}]] deg -180 180
    fit::keep off_acq $figure(acquisition_offset_deg) deg -45 45
    puts [format "  check: static error %.2f deg, offset %.2f deg; the bench's Norton current leads node A by %.2f deg against h_ph %.2f deg" \
        $static $figure(acquisition_offset_deg) [fit::wrap $figure(norton_phase_deg)] $tankPhase]

    # Lock (sense high, ramp at vdd, slope gm_ratio): the uncancelled run, where turning the tank
    # turns nothing else, gives k_lock at the main interferer's differential peak at the output
    fit::keep k_lock [expr {1e-6 * $figure(pump_uncancelled_ua_per_rad)}] A/rad 1e-7 1e-2
    fit::keep s_lock_ref [expr {1e-3 * $figure(output_interferer_mv)}] V 1e-3 2
    fit::keep lo_lock_ref [expr {1e-3 * $figure(tank_locked_mv)}] V 1e-3 3

    # The bench's locked null is the copy's phase against the inverted interferer, the copy taken
    # through its own small-signal copy path, so at the static null the interferer less the tank is
    # that path's phase plus 180 less the null. The offset is split off as in acquisition.
    set static [expr {$figure(locked_null_deg) - $figure(locked_offset_deg)}]
    fit::keep chi_lock [fit::wrap [expr {$copyPhase + 180.0 - $static}]] deg -180 180

    # Take the locked offset from the trimmed residual's null, where the loop settles. A linear
    # multiplier would leave only (1 - a) tan(static) there, but the detector settles about a
    # degree off, as the macro does, so the rest of that null becomes the model's offset.
    set linear [expr {(1.0 - $ratio) * tan($static * $fit::pi / 180.0) * 180.0 / $fit::pi}]
    fit::keep off_lock [expr {$figure(residual_null_deg) - $linear}] deg -45 45
    puts [format "  check: locked null %.2f deg, copy path at gain code %d %.2f deg in the bench against %.2f deg in the macro" \
        $figure(locked_null_deg) $code $figure(copy_phase_deg) $copyPhase]
    puts [format "  check: offset %.3f deg on the uncancelled interferer; the trimmed residual (a = %s) settles the copy %.2f deg off the main path, %.3f deg of it linear" \
        $figure(locked_offset_deg) $ratio $figure(residual_null_deg) $linear]
    puts [format "  check: pump per radian %.2f uA uncancelled, %.2f uA on the trimmed residual" \
        $figure(pump_uncancelled_ua_per_rad) $figure(pump_residual_ua_per_rad)]

    # Fit the LO's knee to the detector's response at the three LO drives
    set amplitudes [list [expr {1e-3 * $figure(low_lo_mv)}] [expr {1e-3 * $figure(tank_acquisition_mv)}] [expr {1e-3 * $figure(high_lo_mv)}]]
    set responses [list $figure(low_amplitude_mv) $figure(acquisition_amplitude_mv) $figure(high_amplitude_mv)]
    set knee [fit::lo_knee $amplitudes $responses]
    fit::keep lo_knee [dict get $knee knee] V 1e-4 3
    puts [format "  detector response %s mV at %s mV of LO" [join [lmap r $responses {format %.1f $r}] /] \
        [join [lmap a $amplitudes {format %.1f [expr {1e3 * $a}]}] /]]
    fit::residual "the knee" [format "%.3f rms in ln of the response" [dict get $knee residual]]

    # Return the bench's ratio of pump transconductances, for the check of gm_ratio
    return [expr {($figure(pump_uncancelled_ua_per_rad) / $figure(gain_uncancelled_mv_per_rad))
        / ($figure(pump_acquisition_ua_per_rad) / $figure(gain_acquisition_mv_per_rad))}]
}

# Pump transconductance with the ramp at 0 and at vdd, the pole of the detector's load as the
#   pump sees it, and the pump's offset against vtune, from DC and AC runs of phase_detector and
#   charge_pump at rest
proc fit::pump {benchRatio} {
    variable offsetShares
    puts "charge pump and detector load"
    set name pump
    set raw [file join $top::folder $name.raw]
    set vdd $top::vdd
    set deck "* pump transconductance and detector load\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
    append deck "Vdd vdd 0 {vdd}\nIdetector vdd ib_detector 50u\nIpump vdd ib_pump 50u\n"
    append deck "Ven en 0 {vdd}\nVsense sense 0 0\nVramp ramp 0 0\nVvtune vtune 0 {vdd/2}\n"

    # Hold the detector at rest, its AC-coupled inputs tied to vdd
    append deck "Xdetector vdd vdd vdd vdd vdd vdd sense detp detn en ib_detector vdd 0 phase_detector\n"
    append deck "Cwdetp detp 0 10f\nCwdetn detn 0 10f\n"
    append deck "Xpump detp detn ramp vtune en ib_pump vdd 0 charge_pump\n"
    append deck "Iinject detn detp dc 0 ac 1\n"
    append deck ".control\nset appendwrite\n"
    foreach level [list 0 $vdd] {
        append deck "alter vramp dc = $level\ndc iinject -2e-6 2e-6 0.5e-6\nwrite $raw v(detp) v(detn) i(vvtune)\n"
    }
    append deck "alter vramp dc = 0\nac dec 20 1e6 1e9\nwrite $raw v(detp) v(detn)\n"
    append deck "alter vramp dc = $vdd\nac dec 20 1e6 1e9\nwrite $raw i(vvtune)\n"

    # Print the detector's rest levels in acquisition and in lock
    set modes [list acquisition 0 lock $vdd]
    foreach {mode level} $modes {
        append deck "alter vramp dc = $level\nalter vsense dc = $level\nop\n"
        foreach node {detp detn} {
            append deck "let rest = v($node)\necho \"rest_${mode}_$node = \$&rest\"\n"
        }
    }
    append deck ".endc\n.end\n"
    file delete $raw
    set log [top::simulate $name $deck]
    set plots [fit::plots $raw 4]
    set channel [open $log]
    set text [read $channel]
    close $channel

    # Fit the pump's current against the detector's differential output
    set slopes {}
    foreach plot [lrange $plots 0 1] level {0 vdd} {
        set inputs [raw::difference [raw::vector $plot v(detp)] [raw::vector $plot v(detn)]]
        set rows [lmap input $inputs {list 1.0 $input}]
        lassign [fit::least_squares $rows [raw::vector $plot i(vvtune)]] line residual
        set slope [expr {abs([lindex $line 1])}]
        puts [format "  ramp at %s: %.4f mA/V, %.2g A rms off the line" $level [expr {1e3 * $slope}] $residual]
        lappend slopes $slope
    }
    fit::keep gm_ratio [expr {[lindex $slopes 1] / [lindex $slopes 0]}] "" 0.01 1
    puts [format "  check: the detector bench's pump per radian over its gain per radian gives %.4f" $benchRatio]

    # Fit the pole of the detector's load
    set plot [lindex $plots 2]
    set frequencies [lmap value [raw::vector $plot frequency] {lindex $value 0}]
    set load [fit::pole $frequencies [fit::pair $plot detp detn]]
    fit::residual "the detector's pole" [format "%.2g rms of 1/|Z|^2, %.2f kohm at DC, pole %.1f MHz" \
        [dict get $load residual] [expr {[dict get $load dc] / 1e3}] [expr {[dict get $load pole] / 1e6}]]

    # Take the loop's pole where the pump's output current lags 45 degrees in lock, because the
    # pump's mirrors add their own poles to the detector's load
    set plot [lindex $plots 3]
    set frequencies [lmap value [raw::vector $plot frequency] {lindex $value 0}]
    fit::keep f_det [fit::lag_frequency $frequencies [raw::vector $plot i(vvtune)] 45] Hz 1e6 1e9

    # Sweep vtune over the tracking window with the pump's inputs held at the detector's rest
    # levels and 2 mV either side of them. The pump alone converges at each point of the sweep,
    # where the detector in place needs hundreds of iterations, and the pump's gates draw nothing.
    lassign $offsetShares first last step
    set name pump_offset
    set raw [file join $top::folder $name.raw]
    set deck "* pump offset against vtune\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
    append deck "Vdd vdd 0 {vdd}\nIpump vdd ib_pump 50u\nVen en 0 {vdd}\nVramp ramp 0 0\nVvtune vtune 0 {vdd/2}\n"
    append deck "Vdetp detp 0 0\nVdetn detn 0 0\nXpump detp detn ramp vtune en ib_pump vdd 0 charge_pump\n"
    append deck ".control\nset appendwrite\n"
    foreach {mode level} $modes {
        append deck "alter vramp dc = $level\n"
        foreach half {-2e-3 2e-3} {
            append deck "alter vdetp dc = [expr {[fit::figure $text rest_${mode}_detp $log] + $half}]\n"
            append deck "alter vdetn dc = [expr {[fit::figure $text rest_${mode}_detn $log] - $half}]\n"
            append deck "dc vvtune [expr {$first * $vdd}] [expr {($last + 0.5 * $step) * $vdd}] [expr {$step * $vdd}]\n"
            append deck "write $raw v(vtune) v(detp) v(detn) i(vvtune)\n"
        }
    }
    append deck ".endc\n.end\n"
    file delete $raw
    top::simulate $name $deck
    set plots [fit::plots $raw 4]

    # Fit a cubic in vtune/vdd - 0.5 to the current at zero input in each mode. A source's current
    # flows into its positive node, so i(vvtune) is the pump's current into vtune.
    foreach {mode level} $modes key {acq lock} {
        lassign [lrange $plots 0 1] negative positive
        set plots [lrange $plots 2 end]
        set levels [raw::vector $negative v(vtune)]
        set inputs [lmap plot [list $negative $positive] {raw::difference [raw::vector $plot v(detp)] [raw::vector $plot v(detn)]}]
        set rows [fit::rest_offsets $levels [lindex $inputs 0] [raw::vector $negative i(vvtune)] \
            [lindex $inputs 1] [raw::vector $positive i(vvtune)]]
        set shares [lmap row $rows {expr {[lindex $row 0] / $vdd - 0.5}}]
        set offsets [lmap row $rows {lindex $row 1}]
        lassign [fit::polynomial $shares $offsets 3] coefficients residual
        foreach coefficient $coefficients power {0 1 2 3} {
            fit::keep pump_off_$key$power $coefficient A -1e-4 1e-4
        }
        puts [format "  %s: offset at %.2f, 0.50 and %.2f vdd %s uA" $mode $first $last [join [lmap share [list $first 0.5 $last] {
            format %+.3f [expr {1e6 * [fit::interpolate $levels $offsets [expr {$share * $vdd}]]}]}] {, }]]
        fit::residual "the $mode offset" [format "%.3g uA rms off the cubic over %d points" [expr {1e6 * $residual}] [llength $offsets]]
    }
}

# Loop filter alone, flattened so that its capacitor node can be driven: R1, C1 and C2 from AC,
#   the preset from DC with vtune and the capacitor node held together, and the leak with the
#   preset low
proc fit::loop_filter {} {
    variable offsetShares
    puts "loop filter"
    set name filter
    set raw [file join $top::folder $name.raw]
    set vdd $top::vdd
    set channel [open [file join $top::root spice loop_filter.spice]]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    if {![regexp {(?s)\.subckt loop_filter [^\n]*\n(.*)\n\.ends loop_filter} $text -> body]} {
        error "spice/loop_filter.spice holds no subcircuit loop_filter"
    }
    set body [join [lmap line [split $body \n] {regsub -all {(\s)vss(?=\s|$)} $line {\10}}] \n]
    set deck "* loop filter, flattened\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
    append deck "Vdd vdd 0 {vdd}\nVpreset preset 0 0\nVhold hold 0 dc {vdd/2}\n"
    append deck "Vvtune vtune hold dc 0 ac 1\nVc1 c1 hold dc 0 ac 0\n$body\n"
    set frequency 1e6
    append deck ".control\nset appendwrite\n"
    append deck "ac lin 1 $frequency $frequency\nwrite $raw i(vvtune) i(vc1)\n"
    append deck "alter @vvtune\[acmag\] = 0\nalter @vc1\[acmag\] = 1\nac lin 1 $frequency $frequency\nwrite $raw i(vvtune) i(vc1)\n"
    append deck "alter vpreset dc = $vdd\ndc vhold [expr {0.3 * $vdd}] [expr {0.7 * $vdd}] [expr {0.005 * $vdd}]\n"
    append deck "write $raw v(hold) i(vvtune) i(vc1)\n"
    lassign $offsetShares first last step
    append deck "alter vpreset dc = 0\ndc vhold [expr {$first * $vdd}] [expr {($last + 0.5 * $step) * $vdd}] [expr {$step * $vdd}]\n"
    append deck "write $raw v(hold) i(vvtune) i(vc1)\n.endc\n.end\n"
    file delete $raw
    top::simulate $name $deck
    set plots [fit::plots $raw 4]

    # Read the admittances. A source's current flows into its positive node, so the filter's is its negative.
    set omega [expr {2 * $fit::pi * $frequency}]
    lassign [lindex [raw::vector [lindex $plots 0] i(vvtune)] 0] real imaginary
    set r1 [fit::keep r1 [expr {-1.0 / $real}] ohm 100 1e6]
    set c2 [expr {-$imaginary / $omega}]
    lassign [lindex [raw::vector [lindex $plots 1] i(vc1)] 0] real imaginary
    fit::keep c1_value [expr {-$imaginary / $omega}] F 1e-13 1e-9
    puts [format "  check: R1 %.1f ohm from vtune, %.1f ohm from the capacitor node; C2 of the filter %.4g F" \
        $r1 [expr {-1.0 / $real}] $c2]

    # Find where the preset switches carry no current, and the resistance of each
    set plot [lindex $plots 2]
    set levels [raw::vector $plot v(hold)]
    set vtuneCurrents [lmap current [raw::vector $plot i(vvtune)] {expr {-$current}}]
    set capacitorCurrents [lmap current [raw::vector $plot i(vc1)] {expr {-$current}}]
    set balance [fit::crossing $levels $vtuneCurrents 0]
    fit::keep v_preset [expr {$balance / $vdd}] "of vdd" 0.2 0.8
    puts [format "  check: the capacitor node's switch balances at %.4f of vdd" [expr {[fit::crossing $levels $capacitorCurrents 0] / $vdd}]]
    foreach key {r_preset r_preset_c1} currents [list $vtuneCurrents $capacitorCurrents] {
        set rows {}
        set near {}
        foreach level $levels current $currents {
            if {abs($level - $balance) <= 0.05 * $vdd} {
                lappend rows [list 1.0 $level]
                lappend near $current
            }
        }
        lassign [fit::least_squares $rows $near] line residual
        fit::keep $key [expr {1.0 / [lindex $line 1]}] ohm 10 1e6
        fit::residual $key [format "%.2g A rms off the line within 5%% of vdd" $residual]
    }

    # Fit a cubic in vtune/vdd - 0.5 to the current that the filter leaks into vtune with the
    # preset low, through both pins, because C1's share reaches vtune through R1. An lvt switch
    # in the divider once leaked microamperes here at the fast hot corner.
    set plot [lindex $plots 3]
    set levels [raw::vector $plot v(hold)]
    set leaks [lmap vtune [raw::vector $plot i(vvtune)] capacitor [raw::vector $plot i(vc1)] {expr {$vtune + $capacitor}}]
    lassign [fit::polynomial [lmap level $levels {expr {$level / $vdd - 0.5}}] $leaks 3] coefficients residual
    foreach coefficient $coefficients power {0 1 2 3} {
        fit::keep filter_leak$power $coefficient A -1e-4 1e-4
    }
    puts [format "  leak into vtune at %.2f, 0.50 and %.2f vdd: %s uA" $first $last [join [lmap share [list $first 0.5 $last] {
        format %+.4f [expr {1e6 * [fit::interpolate $levels $leaks [expr {$share * $vdd}]]}]}] {, }]]
    fit::residual "the leak" [format "%.3g uA rms off the cubic over %d points" [expr {1e6 * $residual}] [llength $leaks]]
    return [dict create r1 $r1 c2 $c2]
}

# Capacitance at vtune in the macro beyond the filter's R1 and C1, at mid-window with osc_en low,
#   from an AC drive of vtune well above the filter's zero
proc fit::vtune_load {code filter} {
    variable values
    set name vtune_load
    set raw [file join $top::folder $name.raw]
    set frequency 20e6
    set deck [fit::flat_deck $name [dict create bank $code gain 0 aux_en 1 osc_en 0 sense 0 preset 0 vtune_dc [expr {0.5 * $top::vdd}]]]
    append deck ".control\nalter @vhold\[acmag\] = 1\nac lin 1 $frequency $frequency\nwrite $raw i(vhold)\n.endc\n.end\n"
    file delete $raw
    top::simulate $name $deck
    lassign [lindex [raw::vector [raw::plot [raw::read_file $raw] ac] i(vhold)] 0] real imaginary

    # Take the R1-C1 branch off the admittance, and keep the rest as C2
    set omega [expr {2 * $fit::pi * $frequency}]
    set r1 [dict get $values r1]
    set c1 [dict get $values c1_value]
    set denominator [expr {1 + ($omega * $r1 * $c1) ** 2}]
    set branch [expr {$omega * $c1 / $denominator}]
    set total [expr {(-$imaginary - $branch) / $omega}]
    fit::keep c2_value $total F 1e-14 1e-9
    puts [format "  check: C2 of the filter alone %.4g F, the rest at vtune (varactors, pump, comparator, wires) %.4g F; conductance %.4g S against 1/R1 %.4g S" \
        [dict get $filter c2] [expr {$total - [dict get $filter c2]}] [expr {-$real}] [expr {$omega * $omega * $r1 * $c1 * $c1 / $denominator}]]
}

# Crossings of the window's flags through half the supply in DC sweeps of vtune
#   sweeps: list of {sense from to step flags}; returns a dict of flag and crossing for each sweep
proc fit::window_sweeps {name sweeps} {
    set raw [file join $top::folder $name.raw]
    set vdd $top::vdd
    set deck "* window comparator thresholds\n.include \"$top::header\"\n.include \"$top::netlist\"\n"
    append deck "Vdd vdd 0 {vdd}\nIcomparator vdd ib 50u\nVvtune vtune 0 0\nVsense sense 0 0\n"
    append deck "Xwindow vtune sense flag_hi flag_lo ib vdd 0 window_comparator\n"
    append deck ".control\nset appendwrite\n"
    foreach sweep $sweeps {
        lassign $sweep sense from to step
        append deck "alter vsense dc = $sense\ndc vvtune $from $to $step\nwrite $raw v(vtune) v(flag_hi) v(flag_lo)\n"
    }
    append deck ".endc\n.end\n"
    file delete $raw
    top::simulate $name $deck
    set plots [fit::plots $raw [llength $sweeps]]
    set results {}
    foreach plot $plots sweep $sweeps {
        set levels [raw::vector $plot v(vtune)]
        set crossings [dict create]
        foreach flag [lindex $sweep 4] {
            dict set crossings $flag [fit::crossing $levels [raw::vector $plot v(flag_$flag)] [expr {0.5 * $vdd}]]
        }
        lappend results $crossings
    }
    return $results
}

# Thresholds of window_comparator alone, sense low and high: a coarse sweep of vtune over the
#   supply, then a fine one about each crossing
proc fit::window {} {
    puts "window comparator"
    set vdd $top::vdd
    set coarse [expr {0.01 * $vdd}]
    set modes {search track}
    set senses [list 0 $vdd]
    set sweeps [lmap sense $senses {list $sense 0 $vdd $coarse {lo hi}}]
    set fine {}
    foreach sense $senses crossings [fit::window_sweeps window_coarse $sweeps] {
        foreach flag {lo hi} {
            set crossing [dict get $crossings $flag]
            lappend fine [list $sense [expr {$crossing - $coarse}] [expr {$crossing + $coarse}] [expr {0.0002 * $vdd}] [list $flag]]
        }
    }
    foreach sweep $fine crossings [fit::window_sweeps window_fine $fine] {
        set mode [expr {[lindex $sweep 0] == 0 ? "search" : "track"}]
        set flag [lindex $sweep 4]
        set share [expr {[dict get $crossings $flag] / $vdd}]
        if {$flag eq "lo"} {
            fit::keep th_${mode}_lo $share "of vdd" 0.02 0.5
        } else {
            fit::keep th_${mode}_hi $share "of vdd" 0.5 0.98
        }
    }
}

# Every parameter of the model at the corner that top::setup reads, as a dict in the model's units,
#   with gc the list of {mag ph} of the 16 gain codes, code_1p6 and vtune_1p6
proc fit::all {} {
    variable values
    set values [dict create]
    top::setup
    set started [fit::cpu_seconds]
    fit::keep vdd $top::vdd V 1.0 2.5

    set tank [fit::tank]
    set code [dict get $tank code]
    set copies [fit::gains $code]
    set corrected [fit::free_running $code $tank $copies]
    dict set values gc $corrected
    puts "  gc at large swing, code: mag, deg"
    for {set gain 0} {$gain < 16} {incr gain} {
        puts [format "    %2d: %.5f V/V, %.2f deg" $gain {*}[lindex $corrected $gain]]
    }
    set benchRatio [fit::detector $copies]
    fit::pump $benchRatio
    fit::vtune_load $code [fit::loop_filter]
    fit::window

    # Refuse a result that misses a parameter of the model or holds one it doesn't know
    set channel [open [file join $top::root model kaplock.va]]
    set text [read $channel]
    close $channel
    set names {}
    foreach {-> declaration} [regexp -all -inline {(?m)^\s*parameter\s+real\s+([^;]*);} $text] {
        foreach item [split $declaration ,] {
            regexp {^\s*(\w+)} $item -> name
            lappend names $name
        }
    }
    set missing [lmap name $names {
        if {$name in {ramp_fixed gc_mag gc_ph} || [dict exists $values $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "the fit has no value for [join $missing {, }]"
    }
    set unknown [lmap name [dict keys $values] {
        if {$name in $names || $name in {gc code_1p6 vtune_1p6}} continue
        set name
    }]
    if {[llength $unknown]} {
        error "the fit holds [join $unknown {, }], which model/kaplock.va does not declare"
    }
    puts [format "fit done at %s: %d values, %.1f CPU-s" $::env(SIGNOFF_CORNER) [dict size $values] [expr {[fit::cpu_seconds] - $started}]]
    return $values
}
