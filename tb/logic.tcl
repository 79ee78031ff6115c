# Logic bench of band_select

source [file join [file dirname [info script]] .. meas raw.tcl]
source [file join [file dirname [info script]] .. meas log.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder
    variable vdd 1.8
    variable period 20e-9
    variable clockDelay 10e-9
    variable emf 0.0159
    variable lockLimit 4e-6
    variable edgeMargin 0.002
    variable parameters {}
    variable failures {}
    variable quiet 0
    variable windowNames {p_mid p_span v_step v_width u th_search_lo th_search_hi}
    variable contractPorts {fint emf aux_en osc_en sense preset
        bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14
        vtune vctl flag_hi flag_lo supp tank}
}

# Stop with a plain message when the bench can't run
proc logic::refuse {message} {
    puts stderr "logic bench can't run: $message"
    exit 1
}

proc logic::fail {message} {
    variable failures
    lappend failures $message
    logic::progress "  failed: $message"
}

proc logic::progress {line} {
    variable quiet
    if {!$quiet} {
        puts $line
    }
}

# Check tools and built files, and pick the run folder
proc logic::setup {} {
    variable root
    variable folder
    foreach tool {ngspice vvp} {
        if {[auto_execok $tool] eq ""} {
            logic::refuse "$tool is not on the PATH"
        }
    }

    # Refuse missing or stale builds, because an old build would test old logic
    set built {
        build/rtl/band_select_cosim.vvp {rtl/band_select.sv tb/band_select_cosim.sv}
            "iverilog -g2012 -o build/rtl/band_select_cosim.vvp rtl/band_select.sv tb/band_select_cosim.sv"
        build/rtl/band_select_reset.vvp {rtl/band_select.sv tb/band_select_reset_tb.sv}
            "iverilog -g2012 -o build/rtl/band_select_reset.vvp rtl/band_select.sv tb/band_select_reset_tb.sv"
        build/model/kaplock.osdi {model/kaplock.va}
            "openvaf model/kaplock.va -o build/model/kaplock.osdi"
    }
    foreach {target sources command} $built {
        set path [file join $root $target]
        if {![file exists $path]} {
            logic::refuse "$target is missing; build it with: $command"
        }
        foreach source $sources {
            set source [file join $root $source]
            if {![file exists $source]} {
                logic::refuse "[file tail $source] is missing"
            }
            if {[file mtime $source] > [file mtime $path]} {
                logic::refuse "$target is older than [file tail $source]; rebuild it with: $command"
            }
        }
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    puts "logic bench in $folder"
}

# Read the model's ports and parameter defaults
proc logic::read_model {} {
    variable root
    variable vdd
    variable parameters
    variable windowNames
    variable contractPorts
    set path [file join $root model kaplock.va]
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![regexp {module\s+kaplock_model\s*\(([^)]*)\)\s*;} $text -> portText]} {
        logic::refuse "no kaplock_model module header in model/kaplock.va"
    }
    set ports [lmap port [split $portText ,] {string trim $port}]
    foreach port $contractPorts {
        if {$port ni $ports} {
            logic::refuse "kaplock_model has no port $port"
        }
    }

    set parameters [logic::parse_parameters $text]
    foreach name [concat vdd $windowNames] {
        if {![dict exists $parameters $name]} {
            logic::refuse "model/kaplock.va has no numeric default for $name"
        }
    }
    set vdd [dict get $parameters vdd]
    return $ports
}

# Parse the numeric defaults of real parameters in Verilog-A text
proc logic::parse_parameters {text} {
    set result [dict create]
    foreach {-> body} [regexp -all -inline {parameter\s+real\s+([^;]*);} $text] {
        foreach item [split $body ,] {
            if {[regexp {^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:from\s.*)?$} $item -> name value]} {
                dict set result $name [expr {double($value)}]
            }
        }
    }
    return $result
}

# Compute the free-running frequency in GHz of a code at a share of vdd
proc logic::frequency {parameters code share} {
    foreach name {p_mid p_span v_step v_width u} {
        set $name [dict get $parameters $name]
    }
    set p [expr {$p_mid + $p_span * tanh(($share - $v_step) / $v_width) + $u * $code}]
    if {$p <= 0} {
        error "the tank model gives no frequency for code $code at $share of vdd"
    }
    return [expr {1.0 / sqrt($p)}]
}

# Find the lowest and highest frequency of a code over the search window
proc logic::window {parameters code} {
    set low [logic::frequency $parameters $code [dict get $parameters th_search_lo]]
    set high [logic::frequency $parameters $code [dict get $parameters th_search_hi]]
    return [lsort -real [list $low $high]]
}

# List the codes whose search window holds an interferer, with neighbours within the edge margin
proc logic::accepted_codes {parameters interferer} {
    variable edgeMargin
    set inside {}
    set near {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [logic::window $parameters $code] low high
        if {$interferer >= $low && $interferer <= $high} {
            lappend inside $code
        } elseif {abs($interferer - $low) <= $edgeMargin || abs($interferer - $high) <= $edgeMargin} {
            lappend near $code
        }
    }
    set accepted $inside
    foreach code $near {
        if {[expr {$code - 1}] in $inside || [expr {$code + 1}] in $inside} {
            lappend accepted $code
        }
    }
    return [lsort -integer $accepted]
}

# Run the reset test and return its count of unknown output bits
proc logic::reset_test {} {
    variable root
    variable folder
    puts "running the reset test"
    set log [file join $folder reset_tb.log]
    if {[catch {exec vvp -n [file join $root build rtl band_select_reset.vvp] > $log 2>@1} message]} {
        logic::refuse "the reset test failed to run ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^unknown_outputs = (\d+)\s*$} $text]
    if {[llength $found] != 2} {
        logic::refuse "the reset test printed no single unknown_outputs line; see $log"
    }
    return [lindex $found 1]
}

# Write a PWL source from time and value pairs, with 1 ns edges
proc logic::pwl {pairs} {
    set points {}
    set level [lindex $pairs 1]
    lappend points 0 $level
    foreach {time value} [lrange $pairs 2 end] {
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + 1e-9}]] $value
        set level $value
    }
    return "pwl([join $points { }])"
}

# Write one deck of band_select beside the model
#   settings: stop, and the events of rst_n, aux_en and fint as time and value pairs
proc logic::deck {name ports settings} {
    variable root
    variable vdd
    variable emf
    variable period
    variable clockDelay
    set half [expr {$vdd / 2}]
    set bits {}
    for {set unit 14} {$unit >= 0} {incr unit -1} {
        lappend bits bank$unit
    }
    lappend bits preset osc_en sense locked

    set deck "* band_select beside the kaplock model, run $name\n"
    append deck "Vclk clk_drive 0 pulse(0 $vdd $clockDelay 1n 1n [expr {0.5 * $period - 1e-9}] $period)\n"
    append deck "Rclk clk_drive clk 100\nCclk clk 0 20f\n"
    append deck "Vrst rst_n 0 [logic::pwl [dict get $settings rst_n]]\n"
    append deck "Vaux aux_en 0 [logic::pwl [dict get $settings aux_en]]\n"
    append deck "Vfint fint 0 [logic::pwl [dict get $settings fint]]\n"
    append deck "Vemf emf 0 $emf\n"

    # Bridges at mid-supply with no undefined band, so that a slow flag edge never reaches the logic as X
    append deck "Ain \[clk rst_n aux_en flag_hi flag_lo\] \[clk_d rst_d aux_d hi_d lo_d\] to_logic\n"
    append deck ".model to_logic adc_bridge(in_low=$half in_high=$half)\n"
    append deck "Aselect \[clk_d rst_d aux_d hi_d lo_d\] \[[join [lmap bit $bits {string cat $bit _d}] { }]\] selector\n"
    append deck ".model selector d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build rtl band_select_cosim.vvp]\"\]\n"
    append deck "Aout \[[join [lmap bit $bits {string cat $bit _d}] { }]\] \[[join $bits { }]\] to_analog\n"
    append deck ".model to_analog dac_bridge(out_low=0 out_high=$vdd t_rise=1n t_fall=1n)\n"

    # Model with vctl on vtune for the closed loop, and any further port on a node of its own
    set nodes [lmap port $ports {
        if {$port eq "vctl"} {
            string cat vtune
        } else {
            set port
        }
    }]
    append deck "N1 [join $nodes { }] kaplock_model\n.model kaplock_model kaplock_model\n"
    set terms {}
    for {set unit 0} {$unit < 15} {incr unit} {
        lappend terms v(bank$unit)
    }
    append deck "Bcode code 0 v = ([join $terms +]) / $vdd\n"

    # Weigh bank unit k by k + 1, which gives c(c + 1)/2 for a thermometer code c and more for any other pattern
    set terms {}
    for {set unit 0} {$unit < 15} {incr unit} {
        lappend terms "[expr {$unit + 1}] * v(bank$unit)"
    }
    append deck "Border order 0 v = ([join $terms { + }]) / $vdd\n"

    set saved {v(code) v(order) v(preset) v(osc_en) v(sense) v(locked) v(aux_en) v(rst_n) v(flag_hi) v(flag_lo) v(vtune)}
    append deck ".control\npre_osdi [file join $root build model kaplock.osdi]\n"
    append deck "tran 0.2n [dict get $settings stop] 0 0.2n\n"
    append deck "write $name.raw [join $saved { }]\n.endc\n.end\n"
    return $deck
}

# Run one deck and return its transient plot
proc logic::simulate {name deck} {
    variable folder
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set raw [file join $folder $name.raw]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    file delete $raw

    puts "running $name"
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path >& $log} message]
    cd $here
    if {$status} {
        logic::refuse "ngspice failed on $name ($message); see $log"
    }
    if {[catch {log::check $log} message]} {
        logic::refuse $message
    }
    puts [format "  %s took %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [raw::plot [raw::read_file $raw] tran]
}

# Sample the saved nodes in the middle of each clock cycle, as logic levels and a bank code
proc logic::sample {name plot stop} {
    variable vdd
    variable period
    variable clockDelay
    set time [raw::vector $plot time]
    set names {preset osc_en sense locked aux_en rst_n flag_hi flag_lo}
    set columns [dict create]
    foreach node [concat code order $names] {
        dict set columns $node [raw::vector $plot v($node)]
    }

    set samples [dict create time {} code {}]
    foreach node $names {
        dict set samples $node {}
    }
    set invalid 0
    set index 1
    set last [expr {[llength $time] - 1}]
    for {set cycle 0} {1} {incr cycle} {
        set at [expr {$clockDelay + ($cycle + 0.5) * $period}]
        if {$at > $stop - 1e-12} {
            break
        }
        while {$index < $last && [lindex $time $index] < $at} {
            incr index
        }
        set before [lindex $time [expr {$index - 1}]]
        set after [lindex $time $index]
        set share [expr {$after > $before ? ($at - $before) / ($after - $before) : 1.0}]
        set share [expr {min(1.0, max(0.0, $share))}]
        set values [dict create]
        foreach node [concat code order $names] {
            set column [dict get $columns $node]
            set a [lindex $column [expr {$index - 1}]]
            set b [lindex $column $index]
            dict set values $node [expr {$a + $share * ($b - $a)}]
        }

        # Count samples whose bank is no thermometer code
        set value [dict get $values code]
        set code [expr {max(0, min(15, round($value)))}]
        if {abs($value - $code) > 0.25 || abs([dict get $values order] - $code * ($code + 1) / 2.0) > 0.25} {
            if {!$invalid} {
                set first $at
            }
            incr invalid
        }
        dict lappend samples time $at
        dict lappend samples code $code
        foreach node $names {
            dict lappend samples $node [expr {[dict get $values $node] > 0.5 * $vdd}]
        }
    }
    if {[llength [dict get $samples time]] < 4} {
        error "$name: the run is too short to sample"
    }
    if {$invalid} {
        logic::fail [format "%s: the bank held no thermometer code in %d samples, first at %.2f us" $name $invalid [expr {$first * 1e6}]]
    }
    return $samples
}

# Find the first sample at or after a time
proc logic::index_at {samples at} {
    set index 0
    foreach time [dict get $samples time] {
        if {$time >= $at} {
            return $index
        }
        incr index
    }
    return $index
}

# Find the first edge of a signal in a range of samples, or -1
#   level 1 finds a rise, 0 a fall
proc logic::edge {samples node level first last} {
    set values [dict get $samples $node]
    set first [expr {max(1, $first)}]
    set last [expr {min($last, [llength $values] - 1)}]
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $values $index] == $level && [lindex $values [expr {$index - 1}]] != $level} {
            return $index
        }
    }
    return -1
}

# Find the first sample in a range whose code differs from the one before, or -1
proc logic::code_change {samples first last} {
    set codes [dict get $samples code]
    set first [expr {max(1, $first)}]
    set last [expr {min($last, [llength $codes] - 1)}]
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $codes $index] != [lindex $codes [expr {$index - 1}]]} {
            return $index
        }
    }
    return -1
}

proc logic::value {samples node index} {
    return [lindex [dict get $samples $node] $index]
}

proc logic::microseconds {samples index} {
    return [format %.2f [expr {[lindex [dict get $samples time] $index] * 1e6}]]
}

# Step a code once towards a flag, clamped to the band
proc logic::towards {code high} {
    return [expr {$high ? max(0, $code - 1) : min(15, $code + 1)}]
}

# Check that the code never changes while osc_en is high
#   rst_n clears both at once, so samples in reset are left out
proc logic::check_steady_code {name samples} {
    set codes [dict get $samples code]
    set enables [dict get $samples osc_en]
    set resets [dict get $samples rst_n]
    set count 0
    set first -1
    for {set index 1} {$index < [llength $codes]} {incr index} {
        if {[lindex $codes $index] != [lindex $codes [expr {$index - 1}]]
                && ([lindex $enables $index] || [lindex $enables [expr {$index - 1}]])
                && [lindex $resets $index] && [lindex $resets [expr {$index - 1}]]} {
            incr count
            if {$first < 0} {
                set first $index
            }
        }
    }
    if {$count} {
        logic::fail "$name: the code changed $count times while osc_en was high, first at [logic::microseconds $samples $first] us"
    } else {
        logic::progress "  $name: the code never changed while osc_en was high"
    }
    return $count
}

# Check one search: lock within the limit from reset release, ending on an accepted code
proc logic::check_search {name samples interferer release finish} {
    variable parameters
    variable lockLimit
    set accepted [logic::accepted_codes $parameters $interferer]
    set first [logic::index_at $samples $release]
    set last [expr {[logic::index_at $samples $finish] - 1}]
    set label "$name at [format %.2f $interferer] GHz"

    set rise [logic::edge $samples locked 1 $first $last]
    if {$rise < 0} {
        logic::fail "$label: locked never rose"
        return
    }
    set lockTime [expr {[lindex [dict get $samples time] $rise] - $release}]
    set code [logic::value $samples code $last]
    puts [format "  %s: locked after %.2f us, code %d at the end, accepted codes %s" \
        $label [expr {$lockTime * 1e6}] $code [expr {[llength $accepted] ? $accepted : "none"}]]
    if {$lockTime > $lockLimit} {
        logic::fail [format "%s: locked rose %.2f us after reset release, over %.1f us" $label \
            [expr {$lockTime * 1e6}] [expr {$lockLimit * 1e6}]]
    }
    if {$code ni $accepted} {
        logic::fail "$label: the search ended on code $code, outside the accepted codes [expr {[llength $accepted] ? $accepted : {(none)}}]"
    }
    if {![logic::value $samples locked $last]} {
        logic::fail "$label: locked was low at the end of the run"
    }
}

# Check one retry from a sample range: osc_en and sense fall first, then one step towards the flag
#   expect: the flag that must start the retry (flag_hi or flag_lo), or empty for either
#   returns the index after the code step, or -1 with a failure
proc logic::check_retry {label samples first last {expect ""}} {
    set drop [logic::edge $samples osc_en 0 $first $last]
    if {$drop < 0} {
        logic::fail "$label: osc_en never fell"
        return -1
    }

    # Take the flag and the code from just before the first sign of the retry, since preset clears the flag
    set onset $drop
    foreach {node level} {sense 0 preset 1} {
        set index [logic::edge $samples $node $level $first $drop]
        if {$index >= 0 && $index < $onset} {
            set onset $index
        }
    }
    set before [logic::value $samples code [expr {$onset - 1}]]
    set high [logic::value $samples flag_hi [expr {$onset - 1}]]
    set low [logic::value $samples flag_lo [expr {$onset - 1}]]
    if {$high == $low} {
        logic::fail "$label: no single flag was high when the retry began at [logic::microseconds $samples $onset] us"
        return -1
    }
    set flag [expr {$high ? "flag_hi" : "flag_lo"}]
    if {$expect ne "" && $flag ne $expect} {
        logic::fail "$label: the retry followed $flag, not $expect"
    }
    if {[logic::value $samples sense $drop] || [logic::value $samples locked $drop]} {
        logic::fail "$label: sense or locked was still high when osc_en fell at [logic::microseconds $samples $drop] us"
    }

    # The code after the retry's preset must be one step towards the flag, changed only after osc_en fell
    set release [logic::edge $samples preset 0 $drop $last]
    if {$release < 0} {
        logic::fail "$label: preset never released after osc_en fell at [logic::microseconds $samples $drop] us"
        return -1
    }
    set after [logic::value $samples code $release]
    set expected [logic::towards $before $high]
    set change [logic::code_change $samples $onset $release]
    if {$change >= 0 && $change <= $drop} {
        logic::fail "$label: the code changed at [logic::microseconds $samples $change] us, before osc_en had fallen"
    }
    if {$after != $expected} {
        logic::fail "$label: the code went from $before to $after, not to $expected towards $flag"
    }
    logic::progress "  $label: osc_en fell at [logic::microseconds $samples $drop] us on $flag, code $before to $after"
    return $release
}

# Check the retry after a step of the interferer beyond the lock range
proc logic::check_step {samples interferer at finish expect} {
    set first [logic::index_at $samples $at]
    set last [expr {[logic::index_at $samples $finish] - 1}]
    set label "step to [format %.2f $interferer] GHz"
    if {![logic::value $samples locked $first]} {
        logic::fail "$label: not locked when the interferer stepped"
        return
    }
    set next [logic::check_retry $label $samples $first $last $expect]
    if {$next < 0} {
        return
    }
    set lock [logic::edge $samples locked 1 $next $last]
    set again [logic::edge $samples osc_en 0 $next $last]
    if {$lock < 0 && $again < 0} {
        logic::fail "$label: neither lock nor a further retry followed the retry"
    } elseif {$lock >= 0 && ($again < 0 || $lock < $again)} {
        puts "  $label: locked again at [logic::microseconds $samples $lock] us"
    } else {
        puts "  $label: a further retry followed at [logic::microseconds $samples $again] us"
    }
}

# Check three retries and then a new search from code 8 on a flag that persists
proc logic::check_persistent {samples at finish} {
    set first [logic::index_at $samples $at]
    set last [expr {[logic::index_at $samples $finish] - 1}]
    set label "persistent flag"
    if {![logic::value $samples locked $first]} {
        logic::fail "$label: not locked when the interferer stepped"
        return
    }
    set from $first
    for {set retry 1} {$retry <= 3} {incr retry} {
        set next [logic::check_retry "$label, retry $retry" $samples $from $last flag_hi]
        if {$next < 0} {
            return
        }
        set from $next
    }

    # The fourth drop starts a search: code 8 with preset high and osc_en low
    set drop [logic::edge $samples osc_en 0 $from $last]
    if {$drop < 0} {
        logic::fail "$label: osc_en never fell after the third retry"
        return
    }
    set release [logic::edge $samples preset 0 $drop $last]
    if {$release < 0} {
        logic::fail "$label: preset never released after the third retry"
        return
    }
    set index [expr {$release - 1}]
    if {[logic::value $samples code $index] != 8 || ![logic::value $samples preset $index]
            || [logic::value $samples osc_en $index]} {
        logic::fail "$label: after the third retry the logic held code [logic::value $samples code $index], not a new search from code 8"
        return
    }
    set trial [logic::edge $samples preset 1 $release $last]
    set resume [logic::edge $samples osc_en 1 $release $last]
    if {$trial < 0 || ($resume >= 0 && $resume < $trial)} {
        logic::fail "$label: no second search trial followed code 8 after the third retry"
        return
    }
    puts "  $label: new search from code 8 at [logic::microseconds $samples $drop] us"
}

# Check the reset state while aux_en is low, and a new search and lock after it rises
proc logic::check_aux {samples low high finish} {
    variable lockLimit
    variable period
    set label "aux_en cycle"
    set first [logic::index_at $samples $low]
    if {![logic::value $samples locked $first]} {
        logic::fail "$label: not locked when aux_en fell"
    }

    # Allow the synchroniser and the drop of osc_en before the code returns
    set settled [logic::index_at $samples [expr {$low + 4 * $period}]]
    set end [expr {[logic::index_at $samples $high] - 1}]
    set wrong 0
    for {set index $settled} {$index <= $end} {incr index} {
        if {[logic::value $samples code $index] != 8 || ![logic::value $samples preset $index]
                || [logic::value $samples osc_en $index] || [logic::value $samples sense $index]
                || [logic::value $samples locked $index]} {
            incr wrong
        }
    }
    if {$wrong || $settled > $end} {
        logic::fail "$label: $wrong samples while aux_en was low differ from code 8, preset high, osc_en, sense and locked low"
    }

    set start [logic::index_at $samples $high]
    set last [expr {[logic::index_at $samples $finish] - 1}]
    set released [logic::edge $samples preset 0 $start $last]
    set lock [logic::edge $samples locked 1 $start $last]
    if {$released < 0 || $lock < 0} {
        logic::fail "$label: no search and lock after aux_en rose"
        return
    }
    set lockTime [expr {[lindex [dict get $samples time] $lock] - $high}]
    if {$lockTime > $lockLimit} {
        logic::fail [format "%s: locked %.2f us after aux_en rose, over %.1f us" $label [expr {$lockTime * 1e6}] [expr {$lockLimit * 1e6}]]
    }
    puts [format "  %s: reset state held, locked again %.2f us after aux_en rose at code %d" $label \
        [expr {$lockTime * 1e6}] [logic::value $samples code $last]]
}

# Check the checks themselves on short made-up cases
proc logic::self_test {} {
    set known [dict create p_mid 0.25 p_span -0.02 v_step 0.5 v_width 0.2 u 0.01 th_search_lo 0.3 th_search_hi 0.7]
    set f [logic::frequency $known 0 0.5]
    if {abs($f - 2.0) > 1e-9} {
        error "self-test: code 0 at mid-window gives $f GHz, not 2.0"
    }
    lassign [logic::window $known 0] low high
    if {abs($high - 1.0 / sqrt(0.25 - 0.02 * tanh(1.0))) > 1e-9 || $low >= $high} {
        error "self-test: the window of code 0 is wrong ($low to $high GHz)"
    }
    if {[logic::frequency $known 1 0.5] >= $f} {
        error "self-test: a higher code does not lower the frequency"
    }
    set inside [logic::accepted_codes $known [lindex [logic::window $known 5] 0]]
    if {5 ni $inside || 0 in $inside} {
        error "self-test: the accepted codes for the lower edge of code 5 are $inside"
    }
    set parsed [logic::parse_parameters "parameter real a = 1.5e-3 from (0:inf);\nparameter real b = -2, c = 0.25;\nparameter real d = x;"]
    if {[dict get $parsed a] != 1.5e-3 || [dict get $parsed b] != -2 || [dict get $parsed c] != 0.25 || [dict exists $parsed d]} {
        error "self-test: parameters parsed as $parsed"
    }

    # A retry that steps the code in the same cycle as osc_en falls must fail
    set good [dict create time {1 2 3 4 5 6 7 8} code {5 5 5 4 4 4 4 4} osc_en {1 1 0 0 0 0 1 1} \
        rst_n {1 1 1 1 1 1 1 1} sense {1 1 0 0 0 0 0 1} locked {1 0 0 0 0 0 0 0} preset {0 0 1 1 0 0 0 0} flag_hi {1 1 1 0 0 0 0 0} flag_lo {0 0 0 0 0 0 0 0}]
    set bad [dict replace $good code {5 5 4 4 4 4 4 4}]
    variable failures
    variable quiet
    set saved $failures
    set quiet 1
    if {[logic::check_steady_code good $good] != 0 || [logic::check_steady_code bad $bad] != 1} {
        error "self-test: the steady code check misjudged a made-up case"
    }
    set failures $saved
    if {[logic::check_retry good $good 0 7] != 4 || [llength $failures] != [llength $saved]} {
        error "self-test: a correct retry was judged wrong"
    }
    logic::check_retry bad $bad 0 7
    if {[llength $failures] != [llength $saved] + 1} {
        error "self-test: a retry that stepped the code with osc_en high passed"
    }
    set failures $saved

    # Sample a made-up plot: preset rises linearly, and the second bank pattern is no thermometer code
    variable vdd
    variable clockDelay
    variable period
    set stop [expr {$clockDelay + 4 * $period}]
    set vectors [dict create time [list 0 $stop] v(code) {3 3} v(order) {6 6} v(preset) [list 0 [expr {0.5 * $vdd * $stop / ($clockDelay + 2 * $period)}]]]
    foreach node {osc_en sense locked aux_en rst_n flag_hi flag_lo} {
        dict set vectors v($node) {0 0}
    }
    set samples [logic::sample made-up [dict create vectors $vectors] $stop]
    if {[dict get $samples preset] ne {0 0 1 1} || [dict get $samples code] ne {3 3 3 3} || [llength $failures] != [llength $saved]} {
        error "self-test: the made-up plot sampled as [dict get $samples preset] and codes [dict get $samples code]"
    }
    dict set vectors v(order) {5 5}
    logic::sample made-up [dict create vectors $vectors] $stop
    if {[llength $failures] != [llength $saved] + 1} {
        error "self-test: a bank that is no thermometer code passed"
    }
    set failures $saved
    set quiet 0
    puts "self-test of the checks passed"
}

# Run the whole bench
proc logic::main {} {
    variable failures
    variable vdd
    variable parameters
    logic::setup
    set ports [logic::read_model]
    if {[catch {logic::self_test} message]} {
        logic::refuse $message
    }

    # Reset test in Icarus
    set unknown [logic::reset_test]
    puts "unknown_outputs = $unknown"

    # Searches across the band, one after another in one run, each from a reset
    set interferers {1.50 1.55 1.60 1.65 1.70}
    set span 5e-6
    set rst {0 0}
    set fint {}
    set index 0
    foreach interferer $interferers {
        set begin [expr {$index * $span}]
        if {$index} {
            lappend rst $begin 0
        }
        lappend rst [expr {$begin + 0.1e-6}] $vdd
        lappend fint $begin $interferer
        incr index
    }
    set stop [expr {$index * $span}]
    set settings [dict create stop $stop rst_n $rst aux_en [list 0 $vdd] fint $fint]
    if {[catch {
        set samples [logic::sample search [logic::simulate search [logic::deck search $ports $settings]] $stop]
    } message]} {
        logic::refuse $message
    }
    puts "checking the searches"
    set index 0
    foreach interferer $interferers {
        set begin [expr {$index * $span}]
        logic::check_search search $samples $interferer [expr {$begin + 0.1e-6}] [expr {$begin + $span}]
        incr index
    }
    logic::check_steady_code search $samples

    # Retry after a step and an aux_en cycle, staggered in one run
    set stop 15.5e-6
    set settings [dict create stop $stop rst_n [list 0 0 0.1e-6 $vdd] \
        aux_en [list 0 $vdd 10e-6 0 11e-6 $vdd] fint {0 1.60 5e-6 1.66}]
    if {[catch {
        set samples [logic::sample sequence [logic::simulate sequence [logic::deck sequence $ports $settings]] $stop]
    } message]} {
        logic::refuse $message
    }
    puts "checking the sequence"
    logic::check_step $samples 1.66 5e-6 10e-6 flag_hi
    logic::check_aux $samples 10e-6 11e-6 $stop
    logic::check_steady_code sequence $samples

    # Lock at the top of the band, then step the interferer 40 MHz above the top code's window.
    # Far out of band the detector sees only a fast beat and vtune barely drifts, so the step stays near the top.
    set tops [lsort -real -decreasing [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lindex [logic::window $parameters $code] 1
    }]]
    set lockAt 1.70
    set beyond [format %.4f [expr {[lindex $tops 0] + 0.04}]]
    set stop 16e-6
    set settings [dict create stop $stop rst_n [list 0 0 0.1e-6 $vdd] aux_en [list 0 $vdd] \
        fint [list 0 $lockAt 5e-6 $beyond]]
    if {[catch {
        set samples [logic::sample persistent [logic::simulate persistent [logic::deck persistent $ports $settings]] $stop]
    } message]} {
        logic::refuse $message
    }
    puts "checking the persistent flag, locked at $lockAt GHz, then $beyond GHz"
    logic::check_persistent $samples 5e-6 $stop
    logic::check_steady_code persistent $samples

    puts "failures = [llength $failures]"
    foreach failure $failures {
        puts "failed: $failure"
    }
}

logic::main
