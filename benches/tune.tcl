#!/usr/bin/env tclsh
# Tuning, slope, start-up and lock-range bench

source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] preset.tcl]

top::setup
set vdd $top::vdd
set start 100e-9
set settleCode 6e-9
set measure 10e-9
set step 15e-12
set saves {v(xk.tankp) v(xk.tankn)}

# Kick the tank by only 50 mV, because the coupling MIMs carry any offset of the
# tank onto the varactor gates, where it takes microseconds to leak away.
set kick [list xk.tankp [expr {$vdd + 0.05}] xk.tankn [expr {$vdd - 0.05}]]

# Step every code through one free-running run at each threshold
# vtune is held for the whole run, so the varactor gates start from their own
# operating point and never carry part of a vtune step.
set levels [list [expr {$preset::low * $vdd}] [expr {$preset::high * $vdd}]]
set time $start
set bankSteps {}
set windows {}
for {set code 0} {$code <= 15} {incr code} {
    set time [expr {$time + $settleCode}]
    lappend windows $code $time [expr {$time + $measure}]
    set time [expr {$time + $measure}]
    lappend bankSteps $time
}
set stop $time
set ranges [dict create]
foreach level $levels name {tuning_low tuning_high} {
    set settings [dict create bank 0 gain 0 aux_en 1 osc_en 1 sense 0 preset 0 vtune "0 $level" \
        ic $kick stop $stop step $step save $saves]
    for {set unit 0} {$unit < 15} {incr unit} {
        dict set settings bank_steps $unit [list 0 0 [lindex $bankSteps $unit] 1]
    }
    set plot [top::run $name $settings]
    set times [raw::vector $plot time]
    set tank [top::differential $plot xk.tankp xk.tankn]
    foreach {code from to} $windows {
        dict lappend ranges $code [expr {1.0 / [tone::period $times $tank $from $to]}]
    }
}
dict for {code pair} $ranges {
    puts [format "code %2d: %.4f to %.4f GHz" $code {*}[lmap f $pair {expr {$f / 1e9}}]]
}
set cover [figures::tuning $ranges]
puts "f_min_ghz = [format %.4f [expr {[dict get $cover f_min] / 1e9}]]"
puts "f_max_ghz = [format %.4f [expr {[dict get $cover f_max] / 1e9}]]"
puts "overlap_mhz = [format %.2f [expr {[dict get $cover overlap] / 1e6}]]"

# Start-up from osc_en at the extreme codes
# The run of code 0 goes on with a vtune step from 0.50 to 0.55 vdd and follows the
# free-running frequency for 1 us after it.
set worst 0
set settled 300e-9
set stepAt $settled
foreach code {0 15} {
    set stop $settled
    set vtunePoints [list 0 [expr {0.5 * $vdd}]]
    if {$code == 0} {
        set stop [expr {$stepAt + 1.005e-6}]
        lappend vtunePoints [format %.5g $stepAt] [expr {0.5 * $vdd}] [format %.5g [expr {$stepAt + 0.5e-9}]] [expr {0.55 * $vdd}]
    }
    # Start from a 1 mV, 0.5 ns differential pulse at the input, since a transient has no noise
    set plot [top::run startup_$code [dict create bank $code gain 0 aux_en 1 osc_en {0 0 20e-9 1} sense 0 preset 0 \
        vtune [join $vtunePoints { }] kick_at 20e-9 stop $stop step 25e-12 save $saves]]
    set times [raw::vector $plot time]
    set tank [top::differential $plot xk.tankp xk.tankn]
    set final [tone::envelope_at $times $tank [expr {$settled - 20e-9}] $settled]
    set reached [tone::first_reaching $times $tank [expr {0.9 * $final}]]
    set startup [expr {($reached - 20e-9) * 1e9}]
    puts [format "code %d: final amplitude %.3f V, 90%% after %.1f ns" $code $final $startup]
    set worst [expr {max($worst, $startup)}]
    if {$code == 0} {
        set early [expr {1.0 / [tone::period $times $tank [expr {$stepAt + 15e-9}] [expr {$stepAt + 25e-9}]]}]
        set late [expr {1.0 / [tone::period $times $tank [expr {$stepAt + 995e-9}] [expr {$stepAt + 1005e-9}]]}]
    }
}
puts "startup_ns = [format %.2f $worst]"
puts [format "code 0, vtune 0.50 to 0.55 vdd: %.4f GHz after 20 ns, %.4f GHz after 1 us, %+.3f MHz" \
    [expr {$early / 1e9}] [expr {$late / 1e9}] [expr {($late - $early) / 1e6}]]
puts "step_creep_mhz = [format %.3f [expr {abs($late - $early) / 1e6}]]"

# Code whose free-running range puts 1.60 GHz nearest mid-window
set best {}
dict for {code pair} $ranges {
    set level [preset::vtune_of [list $levels $pair] 1.6e9]
    if {$level ne ""} {
        set distance [expr {abs($level - 0.5 * $vdd)}]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $code $level $distance]
        }
    }
}
if {$best eq ""} {
    error "no code reaches 1.60 GHz between the thresholds"
}
set code [lindex $best 0]
set pair [dict get $ranges $code]
puts [format "code %d, free-running: %.1f MHz/V from the lower to the upper search threshold" $code \
    [expr {([lindex $pair 1] - [lindex $pair 0]) / 1e6 / ([lindex $levels 1] - [lindex $levels 0])}]]

# Acquisition tank over the whole supply, from small-signal runs with osc_en low
set shares {}
for {set i 0} {$i <= 40} {incr i} {
    lappend shares [format %.3f [expr {$i * 0.025}]]
}
set sweepLevels [lmap share $shares {expr {$share * $vdd}}]
for {set attempt 0} {$attempt < 3} {incr attempt} {
    lassign [top::tank_sweep acquisition_$code $code $sweepLevels 1.2e9 2.1e9 481] frequencies ratios
    set resonances [lmap ratio $ratios {figures::peak $frequencies $ratio}]
    set acquisition [preset::vtune_of [list $sweepLevels $resonances] 1.6e9]
    if {$acquisition ne "" && abs($acquisition / $vdd - 0.5) <= 0.2} {
        break
    }
    set code [expr {[lindex $resonances [expr {[llength $shares] / 2}]] > 1.6e9 ? $code + 1 : $code - 1}]
}
if {$acquisition eq ""} {
    error "the acquisition tank of code $code does not reach 1.60 GHz between [lindex $shares 0] and [lindex $shares end] of vdd"
}
foreach share $shares resonance $resonances {
    puts [format "code %d, acquisition tank at %.3f vdd: %.4f GHz" $code $share [expr {$resonance / 1e9}]]
}
puts [format "code %d: acquisition at 1.60 GHz with vtune %.3f V" $code $acquisition]

# Tuning slope of the acquisition tank, in MHz/V
set slopes [figures::slopes $sweepLevels $resonances]
foreach {name share} {lower_tracking 0.2 lower_search 0.3 middle 0.5 upper_search 0.7 upper_tracking 0.8} {
    puts [format "slope_%s_mhz_per_v = %.1f" $name [expr {[figures::slope_at $slopes [expr {$share * $vdd}]] / 1e6}]]
}
puts "slope_ratio = [format %.3f [figures::slope_ratio $slopes [expr {$preset::low * $vdd}] [expr {$preset::high * $vdd}]]]"
puts "edge_slope_ratio = [format %.3f [figures::edge_ratio $slopes [list [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]]]]"
set half [figures::half_swing $shares $resonances]
puts [format "code %d: half the capacitance swing at %.3f vdd" $code $half]
puts "varactor_offset = [format %.4f [expr {abs($half - 0.5)}]]"

# Lock range at -35 dBm from a chirp through 1.60 GHz, vtune held where acquisition leaves it
set level $acquisition
set begin 100e-9
# The chirp reaches 70 MHz to each side, because the oscillator runs about 15 MHz below the acquisition tank
set span 70e6
set rate [expr {100e6 / 600e-9}]
set stop [expr {$begin + 2 * $span / $rate}]
set plot [top::run lock_range [dict create bank $code gain 0 aux_en 1 osc_en 1 sense 0 preset 0 vtune "0 $level" \
    chirp [list [expr {1.6e9 - $span}] $rate -35 $begin] ic $kick stop $stop step $step save $saves]]
set times [raw::vector $plot time]
set tank [top::differential $plot xk.tankp xk.tankn]
set free [expr {1.0 / [tone::period $times $tank 60e-9 $begin]}]
proc injected {time} {
    global begin span rate
    return [expr {1.6e9 - $span + $rate * ($time - $begin)}]
}
set track [tone::frequency_track $times $tank [expr {$begin + 20e-9}] $stop 5e-9]
lassign [tone::locked_span $track injected 2e6] low high
puts [format "code %d, vtune %.3f V: free-running %.4f GHz, follows %.4f to %.4f GHz" $code $level [expr {$free / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
puts "shift_mhz = [format %.2f [expr {($free - 1.6e9) / 1e6}]]"
puts "lock_range_low_mhz = [format %.2f [expr {($free - $low) / 1e6}]]"
puts "lock_range_high_mhz = [format %.2f [expr {($high - $free) / 1e6}]]"
