# ilo_core layout

# device sizes, as in the schematic
set pairW 5;     set pairL 0.15;  set pairM 48
set tailW 2;     set tailL 0.5;   set tailM 40
set invNW 0.65;  set invPW 1.3;   set invL 0.15
set releaseW 1;  set releaseL 0.15
set rampL 30;    set rampC 15
set outL 30;     set outC 15
set varW 5;      set varL 0.5;    set varUnits {12 12 14 14}
set coupleC 30;  set gateRL 300
set replicaW 5;  set replicaL 0.5; set replicaM 20
set followerM 20; set loadL 7.3;  set feedL 200
set dividerL {9.67 6.56 3.56 6.8 14.71}
set fixedC 16.2
set fixedW 5;    set fixedL 1;    set fixedM 4
set unitC 10.1
set switchW 5;   set switchL 0.15; set switchM 12
set holdW 0.42;  set holdL 0.15
set bits 15

# floorplan
set out build/layout
set maxBody 36

# Return a length on the 5 nm grid in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# Paint one rectangle given by two corners
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Stack contacts at a point between two levels (0 li, 1 m1 ... 4 m4)
# Narrow columns take upright contacts, whose metal grows north and south only.
proc stack {x y from to {width 0} {height 0} {upright 0}} {
    if {$from > $to} {
        lassign [list $to $from] from to
    }
    set sizes {0.17 0.26 0.28 0.32}
    set draws {sky130::mcon_draw sky130::via1_draw sky130::via2_draw sky130::via3_draw}
    for {set level $from} {$level < $to} {incr level} {
        set size [lindex $sizes $level]
        set halfX [expr {max($size, $width) / 2.0}]
        set halfY [expr {max($size, $height) / 2.0}]
        box values [um [expr {$x - $halfX}]] [um [expr {$y - $halfY}]] [um [expr {$x + $halfX}]] [um [expr {$y + $halfY}]]
        if {$upright && $level == 1} {
            paint via1
            rect m1 [expr {$x - $halfX}] [expr {$y - $halfY - 0.05}] [expr {$x + $halfX}] [expr {$y + $halfY + 0.05}]
            rect m2 [expr {$x - $halfX}] [expr {$y - $halfY - 0.05}] [expr {$x + $halfX}] [expr {$y + $halfY + 0.05}]
        } elseif {$upright && $level == 0} {
            sky130::mcon_draw vert
        } else {
            [lindex $draws $level]
        }
    }
    if {$from < 3 && $to > 3} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Join two levels at two heights through an m3 riser
proc riser {x y1 from y2 to} {
    stack $x $y1 $from 3
    rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    stack $x $y2 3 $to
}

# Place a poly resistor in segments of at most maxBody, top head at a point
# The segments stand 2 um apart and join head to head; returns the free head.
proc resistor {x yTop length {longest {}}} {
    global maxBody
    if {$longest eq ""} {
        set longest $maxBody
    }
    set count [expr {int(ceil(double($length) / $longest))}]
    set body [expr {double($length) / $count}]
    set yBottom [expr {$yTop - $body - 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x - 2.0 * $i}]
        place sky130_fd_pr__res_high_po_0p35 $xi [expr {$yTop - $body / 2.0 - 1.0}] 0 w 0.35 l $body guard 0
        if {$i > 0} {
            set y [expr {$i % 2 ? $yBottom : $yTop}]
            rect m1 [expr {$xi - 0.125}] [expr {$y - 0.6}] [expr {$xi + 2.125}] [expr {$y + 0.6}]
        }
    }
    return [list [expr {$x - 2.0 * ($count - 1)}] [expr {$count % 2 ? $yBottom : $yTop}]]
}

# Label a pin on a metal at a point
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.5 0 0 0 c $layer
}

# Place a generated device with its origin at a point
proc place {device x y {orient 0} args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    return $cell
}

# Return the diffusion pitch of a MOS, which the kit widens below 0.185 um
proc fingerPitch {l nf} {
    return [expr {2.0 * ceil(max($l, $nf > 1 ? 0.185 : $l) / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29}]
}

# Return the half width of a MOS's diffusion
proc halfWidth {l nf} {
    return [expr {$nf * [fingerPitch $l $nf] / 2.0 + 0.145}]
}

# Place a MOS of nf fingers centred at a point and strap its gates
# The sides name the gate straps wanted (top, bottom). Below 0.26 um the kit
# alternates the gate contacts, so both straps are drawn and joined by a bar on
# the left (bar -1) or right (bar 1). Returns the x of every diffusion column.
proc mos {device x y w l nf sides {bar -1}} {
    place $device $x $y 0 w $w l $l nf $nf guard 0
    set pitch [fingerPitch $l $nf]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set left [lindex $columns 0]
    set right [lindex $columns end]
    if {$l < 0.26} {
        set sides {top bottom}
    }
    if {$l < 0.26 && $nf > 1} {
        if {$bar < 0} {
            rect m1 [expr {$left - 0.64}] [expr {$y - $w / 2.0 - 0.5}] [expr {$left - 0.34}] [expr {$y + $w / 2.0 + 0.5}]
            set left [expr {$left - 0.64}]
        } else {
            rect m1 [expr {$right + 0.34}] [expr {$y - $w / 2.0 - 0.5}] [expr {$right + 0.64}] [expr {$y + $w / 2.0 + 0.5}]
            set right [expr {$right + 0.64}]
        }
    }
    foreach side $sides {
        set sign [expr {$side eq "top" ? 1 : -1}]
        rect m1 $left [expr {$y + $sign * ($w / 2.0 + 0.16)}] $right [expr {$y + $sign * ($w / 2.0 + 0.5)}]
    }
    return $columns
}

# Join every other column to an m2 strap at height y
proc strap {columns first y {height 0.4} {step 2} {from {}} {to {}}} {
    set x1 [expr {$from eq {} ? [lindex $columns $first] : $from}]
    set x2 [expr {$to eq {} ? [lindex $columns end] : $to}]
    rect m2 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    for {set k $first} {$k < [llength $columns]} {incr k $step} {
        stack [lindex $columns $k] $y 1 2
    }
}

load ilo_core

# bank rows
puts "ilo_core: bank rows"
set pitch [expr {ceil(2 * $unitC + 6.2) / 2.0}]
# The fixed MIM's capm sits 0.73 um off its centre, and the kit keeps a capm
# 1.34 um from any unrelated metal3, such as the first unit's bottom plate.
set inner [expr {ceil($fixedC / 2.0 + 0.73 + 1.34 + $unitC / 2.0 + 0.93)}]
set rowHalf [expr {$inner + ($bits + 1) * $pitch + $pitch / 2.0}]
set busTop [expr {1.6 + ($bits - 1) * 0.8}]
set yHold [expr {$busTop + 3.0}]
set yTap [expr {$yHold + 2.6}]
set ySwitch [expr {$yTap + 3.6}]
set yTank [expr {$ySwitch + 4.5}]
set yUnit [expr {$yTank + 1.15 + $unitC / 2.0 + 0.2}]
set yFixed [expr {$yTank + 1.15 + $fixedC / 2.0 + 0.2}]

# Draw the rails that the bank units share
rect m2 -$rowHalf [expr {$ySwitch - 1.5}] $rowHalf [expr {$ySwitch - 0.9}]
rect m2 -$rowHalf [expr {$yHold - 1.7}] $rowHalf [expr {$yHold - 1.1}]
rect nwell -$rowHalf [expr {$yHold - 2.3}] $rowHalf [expr {$yHold + 1.3}]
set tapHalf [expr {$rowHalf - 1}]
rect nsc -$tapHalf [expr {$yHold - 1.485}] $tapHalf [expr {$yHold - 1.315}]
rect li [expr {-$tapHalf - 0.1}] [expr {$yHold - 1.485}] [expr {$tapHalf + 0.1}] [expr {$yHold - 1.315}]
rect nsd [expr {-$tapHalf - 0.12}] [expr {$yHold - 1.545}] [expr {$tapHalf + 0.12}] [expr {$yHold - 1.255}]
box values [um -$tapHalf] [um [expr {$yTap - 0.085}]] [um $tapHalf] [um [expr {$yTap + 0.085}]]
sky130::subconn_draw

# The tank runs on m5 over the top plates, which shield it from the substrate,
# and on a short m4 bus at the centre that takes the core and the fixed MIM.
set busHalf [expr {$inner + $pitch + 3}]
rect m4 -$busHalf [expr {$yTank - 0.75}] -1.5 [expr {$yTank + 0.75}]
rect m4 1.5 [expr {$yTank - 0.75}] $busHalf [expr {$yTank + 0.75}]
foreach side {-1 1} {
    rect m5 [expr {$side * ($inner + $pitch - 1.5)}] [expr {$yUnit - 1.5}] [expr {$side * ($inner + $bits * $pitch + 1.5)}] [expr {$yUnit + 1.5}]
}

# Draw one bank unit per side and bit, with a dummy at each end
foreach side {-1 1} {
    for {set i 0} {$i <= $bits + 1} {incr i} {
        set u [expr {$side * ($inner + $i * $pitch)}]
        set flip [expr {$side < 0 ? 0 : "h"}]
        place sky130_fd_pr__cap_mim_m3_1 $u $yUnit $flip w $unitC l $unitC
        set plateBottom [expr {$yUnit - $unitC / 2.0 - 0.2}]
        if {$i == 0 || $i == $bits + 1} {
            # Short the dummy's plates and tie them to vss
            rect m4 [expr {$u - $side * ($unitC / 2.0 - 1.2)}] [expr {$yUnit - 1}] [expr {$u - $side * ($unitC / 2.0 + 0.6)}] [expr {$yUnit + 1}]
            rect m3 [expr {$u - 0.5}] $plateBottom [expr {$u + 0.5}] [expr {$ySwitch - 1.2}]
            stack $u [expr {$ySwitch - 1.2}] 2 3
            continue
        }
        set bit [expr {$i - 1}]

        # Tie the top plate to the tank
        box values [um [expr {$u + $side * 0.73 - 0.8}]] [um [expr {$yUnit - 0.8}]] [um [expr {$u + $side * 0.73 + 0.8}]] [um [expr {$yUnit + 0.8}]]
        sky130::via4_draw
        if {$i == 1} {
            rect m4 [expr {$u + $side * 1}] $yTank [expr {$u - $side * 3}] [expr {$yUnit - $unitC / 2.0 + 0.5}]
        }

        # Place the switch and the hold device
        # The bank node takes the inner columns, which have the least junction area.
        set columns [mos sky130_fd_pr__nfet_01v8 $u $ySwitch $switchW $switchL $switchM {} $side]
        strap $columns 1 [expr {$ySwitch + 1.2}]
        for {set k 0} {$k < [llength $columns]} {incr k 2} {
            stack [lindex $columns $k] [expr {$ySwitch - 1.2}] 1 2
        }
        mos sky130_fd_pr__pfet_01v8 [expr {$u - $side * 0.22}] $yHold $holdW $holdL 1 top
        set supply [expr {$u - $side * 0.44}]

        # Run the bank node from the bottom plate to both drains
        rect m3 [expr {$u - 0.4}] $plateBottom [expr {$u + 0.4}] [expr {$yHold - 0.2}]
        stack $u [expr {$ySwitch + 1.2}] 2 3
        stack $u $yHold 1 3 0 0 1

        # Tie the hold source to the well tap and vdd
        stack $supply $yHold 1 2 0 0 1
        rect m2 [expr {$supply - 0.13}] [expr {$yHold - 1.4}] [expr {$supply + 0.13}] $yHold
        stack $supply [expr {$yHold - 1.4}] 0 2

        # Tie the substrate tap to the vss rail
        set tapX [expr {$u - $side * 3.45}]
        rect m1 [expr {$tapX - 0.15}] $yTap [expr {$tapX + 0.15}] [expr {$ySwitch - 1.2}]
        stack $tapX $yTap 0 1
        stack $tapX [expr {$ySwitch - 1.2}] 1 2

        # Run the gate line down to its bit line
        set barX [expr {$u + $side * ([lindex $columns end] - $u + 0.49)}]
        set yBit [expr {$busTop - $bit * 0.8}]
        rect m1 [expr {$barX - 0.15}] $yBit [expr {$barX + 0.15}] [expr {$ySwitch - $switchW / 2.0 - 0.5}]
        rect m1 $barX [expr {$yHold + $holdW / 2.0 + 0.16}] $u [expr {$yHold + $holdW / 2.0 + 0.5}]
        stack $barX $yBit 1 2
        if {$side > 0} {
            rect m2 -$barX [expr {$yBit - 0.2}] $barX [expr {$yBit + 0.2}]
            pin b$bit m2 0 $yBit
        }
    }
}

# Place the fixed MIM between the rows, top plate on tankp
place sky130_fd_pr__cap_mim_m3_1 0 $yFixed 0 w $fixedC l $fixedC
rect m4 -6 $yTank -2.5 [expr {$yFixed - $fixedC / 2.0 + 0.5}]
rect m4 [expr {$fixedC / 2.0 + 0.45}] $yTank [expr {$fixedC / 2.0 + 0.9}] $yFixed

# core rows
puts "ilo_core: core rows"
set yPair -9.0
set yTail [expr {$yPair - 8}]
set yVar [expr {$yTail - 12}]
set pairPitch [expr {2 * [halfWidth $pairL [expr {($pairM + 1) / 2}]] + 2.0}]

# Draw the tank lines above and below the pair
set tankReach [expr {2 * $pairPitch + 1.5}]
rect m4 [expr {-$tankReach - 1.7}] $yTank [expr {-$tankReach}] [expr {$yPair + 4.4}]
rect m4 $tankReach $yTank [expr {$tankReach + 1.7}] [expr {$yPair - 4.4}]
set fixedHalf [halfWidth $fixedL $fixedM]
set fixedCentre [expr {$tankReach + 3.5 + $fixedHalf}]
set fixedOuter [expr {$fixedCentre + $fixedHalf + 1.0}]
rect m4 [expr {-$fixedOuter}] [expr {$yPair + 3.6}] [expr {$tankReach - 2.0}] [expr {$yPair + 4.4}]
rect m4 [expr {$tankReach - 0.5}] [expr {$yPair + 3.6}] $fixedOuter [expr {$yPair + 4.4}]
rect m4 [expr {-$tankReach}] [expr {$yPair - 4.4}] $tankReach [expr {$yPair - 3.6}]

# Place the cross-coupled pair, ABBA, drains on the inner columns
set yTop [expr {$yPair + $pairW / 2.0 + 0.33}]
set yBottom [expr {$yPair - $pairW / 2.0 - 0.33}]
rect m2 [expr {-2 * $pairPitch}] [expr {$yPair - 1.4}] [expr {2 * $pairPitch}] [expr {$yPair - 1.0}]
foreach block {0 1 2 3} half {a b b a} {
    set centre [expr {($block - 1.5) * $pairPitch}]
    set fingers [expr {$block < 2 ? $pairM / 2 : $pairM - $pairM / 2}]
    set columns [mos sky130_fd_pr__nfet_01v8 $centre $yPair $pairW $pairL $fingers {} [expr {$block < 2 ? -1 : 1}]]
    strap $columns 1 [expr {$yPair + 1.2}]
    for {set k 0} {$k < [llength $columns]} {incr k 2} {
        stack [lindex $columns $k] [expr {$yPair - 1.2}] 1 2
    }
    if {$half eq "a"} {
        riser [expr {$centre - 2}] [expr {$yPair + 1.2}] 2 [expr {$yPair + 4}] 4
        riser [expr {$centre + 2}] $yBottom 1 [expr {$yPair - 4}] 4
    } else {
        riser [expr {$centre + 2}] $yTop 1 [expr {$yPair + 4}] 4
        riser [expr {$centre - 2}] [expr {$yPair + 1.2}] 2 [expr {$yPair - 4}] 4
    }
}

# Place the fixed NMOS on each side, gates on the tank line above
foreach side {-1 1} {
    set centre [expr {$side * $fixedCentre}]
    set columns [mos sky130_fd_pr__nfet_01v8 $centre $yPair $fixedW $fixedL $fixedM top]
    strap $columns 0 $yPair 0.8 1 [expr {min([lindex $columns 0], $side * $fixedOuter)}] [expr {max([lindex $columns end], $side * $fixedOuter)}]
    for {set k -2} {$k <= 2} {incr k} {
        riser [expr {$centre + $k * $fixedHalf / 2.5}] $yTop 1 [expr {$yPair + 4}] 4
    }
    rect m3 [expr {$side * $fixedOuter - 0.2}] [expr {$yTail - 0.45}] [expr {$side * $fixedOuter + 0.2}] $yPair
    stack [expr {$side * $fixedOuter}] $yPair 2 3
    stack [expr {$side * $fixedOuter}] [expr {$yTail - 0.45}] 2 3
}

# Place the tail mirror and its diode
set tailHalf [halfWidth $tailL $tailM]
set columns [mos sky130_fd_pr__nfet_01v8 0 $yTail $tailW $tailL $tailM bottom]
strap $columns 0 [expr {$yTail + 0.45}]
rect m2 -$rowHalf [expr {$yTail - 0.65}] $rowHalf [expr {$yTail - 0.25}]
for {set k 1} {$k < [llength $columns]} {incr k 2} {
    stack [lindex $columns $k] [expr {$yTail - 0.45}] 1 2
}
set yTailgate [expr {$yTail - $tailW / 2.0 - 0.33}]
for {set k 2} {$k < [llength $columns]} {incr k 8} {
    stack [lindex $columns $k] $yTailgate 1 2
}
foreach x [list -12 -1 1 12] {
    riser $x [expr {$yPair - 1.2}] 2 [expr {$yTail + 0.45}] 2
}
set biasX [expr {-$tailHalf - 1.6}]
set columns [mos sky130_fd_pr__nfet_01v8 $biasX $yTail $tailW $tailL 1 top]
stack [lindex $columns 1] [expr {$yTail - 0.45}] 1 2
stack [lindex $columns 0] [expr {$yTail + 0.45}] 1 2
stack [lindex $columns 0] [expr {$yTail + $tailW / 2.0 + 0.33}] 1 2
rect m2 [expr {[lindex $columns 0] - 0.13}] [expr {$yTail + 0.45}] [expr {[lindex $columns 0] + 0.13}] [expr {$yTail + $tailW / 2.0 + 0.33}]
set ibX [lindex $columns 0]

# Tap the substrate under the vss rail
foreach side {-1 1} {
    set from [expr {$side * ($tailHalf + 3.5)}]
    set to [expr {$side * ($fixedOuter - 1)}]
    box values [um [expr {min($from, $to)}]] [um [expr {$yTail - 0.535}]] [um [expr {max($from, $to)}]] [um [expr {$yTail - 0.365}]]
    sky130::subconn_draw
    for {set x $from} {abs($x) < abs($to)} {set x [expr {$x + $side * 4}]} {
        stack $x [expr {$yTail - 0.45}] 0 2
    }
}

# Tap the substrate between the pair and the tail
set yCentreTap [expr {$yPair - $pairW / 2.0 - 2.3}]
box values [um -14] [um [expr {$yCentreTap - 0.085}]] [um 14] [um [expr {$yCentreTap + 0.085}]]
sky130::subconn_draw
foreach x {-6.5 6.5} {
    stack $x $yCentreTap 0 3
    riser $x $yCentreTap 3 [expr {$yTail - 0.45}] 2
}

# varactor row
puts "ilo_core: varactor row"
set vssX [expr {$rowHalf - 1.25}]
set vddX [expr {$rowHalf - 3.25}]

# Each half holds n1 p1 n2 p2 n3 p3 n4 p4 from the centre outwards, so every
# group's p and n halves share the centre as centroid. Groups 1 and 2 have their
# channels on vtune and take the inner places, groups 3 and 4 on shift the outer.
set yTrackP {}
set yTrackN {}
foreach k {0 1 2 3} {
    lappend yTrackP [expr {$yVar + 7.8 - 0.8 * $k}]
    lappend yTrackN [expr {$yVar - 5.5 - 0.8 * $k}]
}
set yShiftLine [expr {$yVar + 3.6}]
set yVtuneLine [expr {$yVar - 3.6}]
set yRowTap [expr {$yVar - 4.5}]
set yStrapP [expr {$yVar + $varW / 2.0 + 0.33}]
set yStrapN [expr {$yVar - $varW / 2.0 - 0.33}]

# Find each block's centre, leaving a wider gap where vtune meets shift
set blocks {}
set x -0.75
foreach {half group} {n 1 p 1 n 2 p 2 n 3 p 3 n 4 p 4} {
    set fingers [expr {[lindex $varUnits $group-1] / 2}]
    set width [expr {2 * [halfWidth $varL $fingers]}]
    if {$group == 3 && $half eq "n"} {
        set x [expr {$x - 1.5}]
    }
    lappend blocks [list $half $group $fingers [expr {$x - $width / 2.0}]]
    set x [expr {$x - $width - 1.5}]
}
set rowEnd [expr {-$x - 1.5}]

# Place both halves, gates strapped to the top (p) or bottom (n)
set risers [dict create]
set segments [dict create]
foreach side {-1 1} {
    foreach block $blocks {
        lassign $block half group fingers centre
        set centre [expr {-$side * $centre}]
        set columns [mos sky130_fd_pr__nfet_01v8 $centre $yVar $varW $varL $fingers [expr {$half eq "p" ? "top" : "bottom"}]]
        strap $columns 0 $yVar 0.8 1
        set net [expr {$group < 3 ? "vtune" : "shift$side"}]
        dict lappend segments $net [lindex $columns 0] [lindex $columns end]
        set quarter [expr {([lindex $columns end] - [lindex $columns 0]) / 4.0}]
        foreach x [list [expr {$centre - $quarter}] [expr {$centre + $quarter}]] {
            if {$half eq "p"} {
                stack $x $yStrapP 1 2
                rect m2 [expr {$x - 0.13}] $yStrapP [expr {$x + 0.13}] [lindex $yTrackP $group-1]
                stack $x [lindex $yTrackP $group-1] 2 3
            } else {
                stack $x $yStrapN 1 2
                rect m2 [expr {$x - 0.13}] [lindex $yTrackN $group-1] [expr {$x + 0.13}] $yStrapN
                stack $x [lindex $yTrackN $group-1] 2 3
            }
            dict lappend risers $half$group $x
        }
    }
}

# Join each channel segment's straps across its gaps
dict for {net ends} $segments {
    set from [tcl::mathfunc::min {*}$ends]
    set to [tcl::mathfunc::max {*}$ends]
    rect m2 $from [expr {$yVar - 0.4}] $to [expr {$yVar + 0.4}]
    dict set segments $net [list $from $to]
}
pin vtune m2 0 $yVar

# Take vtune below the row and shift above it through the gaps where they meet
lassign [dict get $segments vtune] - vtuneRight
set vtuneX [expr {$vtuneRight + 0.75}]
rect m2 $vtuneRight [expr {$yVar - 0.4}] [expr {$vtuneX + 0.16}] [expr {$yVar + 0.4}]
stack $vtuneX $yVar 1 2
rect m1 [expr {$vtuneX - 0.13}] $yVtuneLine [expr {$vtuneX + 0.13}] $yVar
foreach side {-1 1} {
    lassign [dict get $segments shift$side] from to
    set innerEnd [expr {$side < 0 ? $to : $from}]
    set shiftX [expr {$innerEnd - $side * 0.75}]
    rect m2 [expr {min($innerEnd, $shiftX - 0.16)}] [expr {$yVar - 0.4}] [expr {max($innerEnd, $shiftX + 0.16)}] [expr {$yVar + 0.4}]
    stack $shiftX $yVar 1 2
    rect m1 [expr {$shiftX - 0.13}] $yVar [expr {$shiftX + 0.13}] $yShiftLine
    lappend shiftEnds $shiftX
}

# Tap the substrate under the row, tied to vss at the left end
box values [um [expr {-$rowEnd - 1.1}]] [um [expr {$yRowTap - 0.085}]] [um $rowEnd] [um [expr {$yRowTap + 0.085}]]
sky130::subconn_draw
set tapX [expr {-$rowEnd - 0.8}]
stack $tapX $yRowTap 0 1
rect m1 [expr {$tapX - 0.13}] $yRowTap [expr {$tapX + 0.13}] [expr {$yTail - 0.45}]
stack $tapX [expr {$yTail - 0.45}] 1 2

# ramp side
puts "ilo_core: ramp side"

# Route ib and tailgate out to the ramp side, above the left gate feeds
set rampX [expr {-$rowEnd - 39.0}]
rect m2 $rampX [expr {$yTail + 0.25}] $ibX [expr {$yTail + 0.65}]
pin ib m2 [expr {$rampX + 1}] [expr {$yTail + 0.45}]
set yTailgateLine [expr {$yTail - 1.33}]

# Place the ramp resistor and the ramp MIM
lassign [resistor $rampX -3.0 $rampL] endX endY
riser $rampX -3.0 1 [expr {$yTail + 0.45}] 2
riser $endX $endY 1 $yTailgateLine 2
set capX [expr {$rampX - $rampC / 2.0 - 5}]
set yCap [expr {$yTail - $rampC / 2.0 - 8}]
place sky130_fd_pr__cap_mim_m3_1 $capX $yCap 0 w $rampC l $rampC
riser [expr {$capX + 2}] $yTailgateLine 2 [expr {$yTailgateLine - 0.5}] 4
rect m4 [expr {$capX + 1.6}] [expr {$yCap + $rampC / 2.0 - 0.5}] [expr {$capX + 2.4}] $yTailgateLine
riser [expr {$capX - 4}] [expr {$yCap + $rampC / 2.0}] 3 [expr {$yTail - 0.45}] 2

# Place the ramp output resistor and MIM
set outX [expr {$capX - $rampC / 2.0 - $outC - 8}]
set outCapX [expr {$outX + $outC / 2.0 + 4}]
place sky130_fd_pr__cap_mim_m3_1 $outCapX $yCap 0 w $outC l $outC
riser [expr {$outCapX - 4}] [expr {$yCap + $outC / 2.0}] 3 [expr {$yTail - 0.45}] 2
lassign [resistor $outX -3.0 $outL] endX endY
stack $endX $endY 1 4
rect m4 $endX [expr {$endY - 0.4}] [expr {$outCapX - 2}] [expr {$endY + 0.4}]
pin ramp m4 [expr {$endX + 1}] $endY

# Place the enable buffer, PMOS in a tapped well above the NMOS
set yP -4.5
set yN -9.5
set firstX [expr {$capX - 4}]
set secondX [expr {$firstX - 4}]
rect nwell [expr {$secondX - 1.5}] [expr {$yP - 2.0}] [expr {$firstX + 1.5}] -1.5
rect nsc [expr {$secondX - 1.0}] -2.685 [expr {$firstX + 1.0}] -2.515
rect li [expr {$secondX - 1.1}] -2.685 [expr {$firstX + 1.1}] -2.515
rect nsd [expr {$secondX - 1.12}] -2.745 [expr {$firstX + 1.12}] -2.455
rect m3 [expr {-$vddX}] -1.5 [expr {$firstX + 1.0}] -0.9
riser [expr {$firstX + 0.8}] -2.6 0 -1.2 3
foreach x [list $firstX $secondX] {
    set pColumns [mos sky130_fd_pr__pfet_01v8 $x $yP $invPW $invL 1 {}]
    set nColumns [mos sky130_fd_pr__nfet_01v8 $x $yN $invNW $invL 1 {}]
    rect m1 [expr {$x - 0.1}] [expr {$yN + $invNW / 2.0 + 0.16}] [expr {$x + 0.1}] [expr {$yP - $invPW / 2.0 - 0.16}]
    set drain [lindex $pColumns 0]
    set source [lindex $pColumns 1]
    stack $drain $yP 1 2 0 0 1
    stack $drain $yN 1 2 0 0 1
    rect m2 [expr {$drain - 0.13}] $yN [expr {$drain + 0.13}] $yP
    stack $source $yP 1 2 0 0 1
    stack $source -2.6 0 2
    rect m2 [expr {$source - 0.13}] $yP [expr {$source + 0.13}] -2.6
    stack $source $yN 1 2 0 0 1
    rect m2 [expr {$source - 0.13}] [expr {$yTail - 0.45}] [expr {$source + 0.13}] $yN
}
pin osc_en m1 $firstX -7

# Join enable_b to the gates it drives and enable to the output resistor
set yLink -7.0
rect m1 $secondX [expr {$yLink - 0.15}] [expr {$secondX + 1.0}] [expr {$yLink + 0.15}]
stack [expr {$secondX + 1.0}] $yLink 1 2
set releaseX [expr {$firstX + 4}]
rect m2 [expr {$secondX + 1.0}] [expr {$yLink - 0.2}] [expr {$releaseX + 1.0}] [expr {$yLink + 0.2}]
rect m2 [expr {$outX - 0.13}] [expr {$yLink - 0.2}] [expr {$secondX - 0.22}] [expr {$yLink + 0.2}]
rect m2 [expr {$outX - 0.13}] -3.0 [expr {$outX + 0.13}] $yLink
stack $outX -3.0 1 2 0 0 1

# Place the release switch, which empties tailgate while osc_en is low
set yRelease -12.0
rect m2 [expr {$releaseX - 1}] [expr {$yTailgateLine - 0.2}] 12 [expr {$yTailgateLine + 0.2}]
set columns [mos sky130_fd_pr__nfet_01v8 $releaseX $yRelease $releaseW $releaseL 1 {}]
stack [lindex $columns 0] $yRelease 1 2 0 0 1
riser [lindex $columns 0] $yRelease 2 $yTailgateLine 2
stack [lindex $columns 1] $yRelease 1 2 0 0 1
rect m2 [expr {[lindex $columns 1] - 0.13}] [expr {$yTail - 0.45}] [expr {[lindex $columns 1] + 0.13}] $yRelease
set yGateStrap [expr {$yRelease + $releaseW / 2.0 + 0.33}]
rect m1 [lindex $columns 1] [expr {$yGateStrap - 0.17}] [expr {$releaseX + 1.2}] [expr {$yGateStrap + 0.17}]
stack [expr {$releaseX + 1.0}] $yGateStrap 1 2
rect m2 [expr {$releaseX + 0.87}] $yGateStrap [expr {$releaseX + 1.13}] $yLink

# Tap the substrate under the ramp side's vss rail
box values [um [expr {$outX + 3}]] [um [expr {$yTail - 0.535}]] [um [expr {$rampX - 3}]] [um [expr {$yTail - 0.365}]]
sky130::subconn_draw
for {set x [expr {$outX + 3.5}]} {$x < $rampX - 3} {set x [expr {$x + 4}]} {
    stack $x [expr {$yTail - 0.45}] 0 2
}

# gate feeds and bias
puts "ilo_core: gate feeds and bias"

# Each group's coupling MIM is a block of 3 x 3 units under the row. The inner
# top block is reached straight down, the outer top one over a jog, the inner
# bottom one down the centre channel and the outer bottom one down the outer edge.
set quadrants {1 {0 0} 2 {1 0} 3 {0 1} 4 {1 1}}
set slots {1 1 2 2 3 0 4 3}
set mimPitch [expr {$coupleC + 3.1}]
set plateX [expr {$coupleC / 2.0 + 0.93}]
set plateY [expr {$coupleC / 2.0 + 0.2}]
set innerEdge 3.0
set channelX 1.5
set yResistor [expr {[lindex $yTrackN end] - 4.0}]
set gateBody [expr {$gateRL / 9.0}]
set yRef {}
foreach k {0 1 2 3} {
    lappend yRef [expr {$yResistor - 0.8 * 3 - $gateBody - 2.0 - 1.4 - 0.8 * $k}]
}
set yFieldTop [expr {[lindex $yRef end] - 4.0}]
set yJog [dict create 3 [expr {$yFieldTop + 4.5}] 2 [expr {$yFieldTop + 3.7}] 4 [expr {$yFieldTop + 2.9}]]
set yTab [expr {$yFieldTop + 1.3}]

# Return the centre of a field column or row, with a wider gap between the blocks
proc fieldColumn {i} {
    global innerEdge plateX mimPitch
    return [expr {$innerEdge + $plateX + $i * $mimPitch + ($i >= 3 ? 1.0 : 0.0)}]
}
proc fieldRow {j} {
    global yFieldTop plateY mimPitch
    return [expr {$yFieldTop - $plateY - $j * $mimPitch - ($j >= 3 ? 1.0 : 0.0)}]
}

# Place the units, tie their top plates to the tank on m5, and sheet each block's bottom plates
foreach side {-1 1} {
    set flip [expr {$side < 0 ? 0 : "h"}]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$side * [fieldColumn $i]}]
        set top [expr {$x + $side * 0.73}]
        for {set j 0} {$j < 6} {incr j} {
            set y [fieldRow $j]
            place sky130_fd_pr__cap_mim_m3_1 $x $y $flip w $coupleC l $coupleC
            box values [um [expr {$top - 0.8}]] [um [expr {$y - 0.8}]] [um [expr {$top + 0.8}]] [um [expr {$y + 0.8}]]
            sky130::via4_draw
        }
        rect m5 [expr {$top - 1.5}] [expr {[fieldRow 5] - 1.0}] [expr {$top + 1.5}] [expr {$yFieldTop + 2.3}]
    }
    rect m5 [expr {$side * $innerEdge}] [expr {$yFieldTop + 0.3}] [expr {$side * ([fieldColumn 5] + $plateX)}] [expr {$yFieldTop + 2.3}]
    dict for {group place} $quadrants {
        lassign $place outer bottom
        set x1 [expr {$side * ([fieldColumn [expr {3 * $outer}]] - $plateX)}]
        set x2 [expr {$side * ([fieldColumn [expr {3 * $outer + 2}]] + $plateX)}]
        set y1 [expr {[fieldRow [expr {3 * $bottom + 2}]] - $plateY}]
        set y2 [expr {$bottom ? [fieldRow [expr {3 * $bottom}]] + $plateY : $yTab}]
        rect m3 $x1 $y1 $x2 $y2
    }
}

# Drop the tank lines to the field buses on m5
foreach side {-1 1} {
    set x [expr {$side * ($tankReach + 0.85)}]
    set y [expr {$yPair - $side * 4.0}]
    box values [um [expr {$x - 0.8}]] [um [expr {$y - 0.8}]] [um [expr {$x + 0.8}]] [um [expr {$y + 0.8}]]
    sky130::via4_draw
    rect m5 [expr {$x - 1.0}] [expr {$yFieldTop + 0.3}] [expr {$x + 1.0}] [expr {$y + 0.8}]
}

# Run each gate track to its drop and down to its block
foreach side {-1 1} half {p n} tracks [list $yTrackP $yTrackN] {
    foreach group {1 2 3 4} {
        set xs [dict get $risers $half$group]
        set yTrack [lindex $tracks $group-1]
        set drop [expr {$side * ($rowEnd + 2.0 + 1.2 * [dict get $slots $group])}]
        rect m3 [expr {min($drop, [tcl::mathfunc::min {*}$xs]) - 0.2}] [expr {$yTrack - 0.2}] \
            [expr {max($drop, [tcl::mathfunc::max {*}$xs]) + 0.2}] [expr {$yTrack + 0.2}]
        stack $drop $yTrack 2 3
        lassign [dict get $quadrants $group] outer bottom
        if {!$outer && !$bottom} {
            set yLand [expr {$yFieldTop + 0.65}]
            rect m2 [expr {$drop - 0.2}] $yLand [expr {$drop + 0.2}] $yTrack
            stack $drop $yLand 2 3
            dict set drops $side$group $drop
            continue
        }
        set yJogHere [dict get $yJog $group]
        rect m2 [expr {$drop - 0.2}] $yJogHere [expr {$drop + 0.2}] $yTrack
        stack $drop $yJogHere 2 3
        if {$outer && !$bottom} {
            set x [expr {$side * ([fieldColumn 3] + $mimPitch / 2.0)}]
            set yLand [expr {$yFieldTop + 0.65}]
        } elseif {$outer} {
            set x [expr {$side * ([fieldColumn 5] + $plateX + 1.6)}]
            set yLand [fieldRow 4]
        } else {
            set x [expr {$side * $channelX}]
            set yLand [fieldRow 4]
        }
        rect m3 [expr {min($drop, $x) - 0.2}] [expr {$yJogHere - 0.2}] [expr {max($drop, $x) + 0.2}] [expr {$yJogHere + 0.2}]
        stack $x $yJogHere 2 3
        rect m2 [expr {$x - 0.2}] $yLand [expr {$x + 0.2}] $yJogHere
        stack $x $yLand 2 3
        if {$bottom} {
            set edge [expr {$outer ? [fieldColumn 5] + $plateX - 0.5 : $innerEdge + 0.5}]
            rect m3 [expr {min($x, $side * $edge) - 0.2}] [expr {$yLand - 0.2}] [expr {max($x, $side * $edge) + 0.2}] [expr {$yLand + 0.2}]
        }
        dict set drops $side$group $drop
    }
}

# Place each gate's feed resistor beside the drops, top head on its gate
set refLeft 0
foreach side {-1 1} {
    foreach group {1 2 3 4} {
        set x [expr {$side * ($rowEnd + 2.0 + 3.6 + 2.0 + 20.0 * ($group - 1)) + ($side > 0 ? 16.0 : 0.0)}]
        set yTop [expr {$yResistor - 0.8 * ($group - 1)}]
        lassign [resistor $x $yTop $gateRL $gateBody] endX endY
        stack $x $yTop 1 3 0 0 1
        set drop [dict get $drops $side$group]
        rect m3 [expr {min($x, $drop) - 0.2}] [expr {$yTop - 0.2}] [expr {max($x, $drop) + 0.2}] [expr {$yTop + 0.2}]
        stack $drop $yTop 2 3
        set y [lindex $yRef $group-1]
        stack $endX $endY 1 2 0 0 1
        rect m2 [expr {$endX - 0.13}] $y [expr {$endX + 0.13}] $endY
        stack $endX $y 1 2
        set refLeft [expr {min($refLeft, $endX - 0.5)}]
    }
}

# bias block
set yMos [expr {$yResistor - 4.1}]
set yVss [expr {$yMos + 4.4}]
set yVdd [expr {$yVss + 1.3}]
set followerX 150.0
set replicaX {176.0 198.0}
set yRoute [expr {$yMos - 5.0}]
set dividerX 210.0
rect m2 [expr {$followerX - 8.0}] [expr {$yVss - 0.2}] $vssX [expr {$yVss + 0.2}]
stack $vssX $yVss 2 3 0.8
rect m3 [expr {$followerX - 8.0}] [expr {$yVdd - 0.3}] $vddX [expr {$yVdd + 0.3}]
foreach {from to} [list [expr {$followerX - 7.5}] [expr {$followerX + 8.5}] [expr {$followerX + 10.5}] [expr {[lindex $replicaX end] + 9.0}]] {
    box values [um $from] [um [expr {$yVss - 0.085}]] [um $to] [um [expr {$yVss + 0.085}]]
    sky130::subconn_draw
    for {set x [expr {$from + 0.5}]} {$x < $to} {set x [expr {$x + 4}]} {
        stack $x $yVss 0 2
    }
}

# Place the follower, drain on vdd, gate on vtune, source on shift
set columns [mos sky130_fd_pr__nfet_01v8 $followerX $yMos $replicaW $replicaL $followerM bottom]
strap $columns 0 [expr {$yMos + 1.2}]
strap $columns 1 [expr {$yMos - 1.2}] 0.4 2 {} [expr {$followerX + 9.5}]
stack $followerX [expr {$yMos + 1.2}] 2 3
rect m3 [expr {$followerX - 0.2}] [expr {$yMos + 1.2}] [expr {$followerX + 0.2}] $yVdd
set vtuneEnd [expr {$followerX - 9.0}]
rect m1 [expr {$vtuneX - 0.13}] [expr {$yVtuneLine - 0.2}] [expr {$vtuneEnd + 0.13}] [expr {$yVtuneLine + 0.2}]
rect m1 [expr {$vtuneEnd - 0.13}] [expr {$yStrapN + $yMos - $yVar}] [expr {$vtuneEnd + 0.13}] $yVtuneLine
rect m1 $vtuneEnd [expr {$yMos - $varW / 2.0 - 0.5}] [lindex $columns 0] [expr {$yMos - $varW / 2.0 - 0.16}]
set shiftEnd [expr {$followerX + 9.5}]
rect m1 [expr {[lindex $shiftEnds 0] - 0.13}] [expr {$yShiftLine - 0.2}] [expr {$shiftEnd + 0.13}] [expr {$yShiftLine + 0.2}]

# Load the follower's source with its resistor to vss
set loadX [expr {$followerX + 12.5}]
set yLoad [expr {$yMos - 4.0}]
rect m1 [expr {$shiftEnd - 0.13}] $yLoad [expr {$shiftEnd + 0.13}] $yShiftLine
stack $shiftEnd [expr {$yMos - 1.2}] 1 2
rect m1 $shiftEnd [expr {$yLoad - 0.3}] $loadX [expr {$yLoad + 0.3}]
lassign [resistor $loadX $yLoad $loadL] endX endY
stack $endX $endY 1 3 0 0 1
rect m3 [expr {$endX - 0.2}] $endY [expr {$endX + 0.2}] $yVss
stack $endX $yVss 2 3

# Place the replicas, diodes from bias1 and bias2 to tap1 and tap2
foreach x $replicaX k {1 2} {
    set columns [mos sky130_fd_pr__nfet_01v8 $x $yMos $replicaW $replicaL $replicaM bottom]
    strap $columns 0 [expr {$yMos - 1.2}] 0.4 2 [expr {$x - 9.0}]
    strap $columns 1 [expr {$yMos + 1.2}] 0.4 2 {} [expr {$x + 9.0}]
    stack $x [expr {$yMos - $varW / 2.0 - 0.33}] 1 2
    rect m2 [expr {$x - 0.13}] [expr {$yMos - $varW / 2.0 - 0.33}] [expr {$x + 0.13}] [expr {$yMos - 1.2}]

    # Drop the bias node to its reference line
    set y [lindex $yRef $k-1]
    rect m2 [expr {$x - 9.13}] $y [expr {$x - 8.87}] [expr {$yMos - 1.2}]
    stack [expr {$x - 9.0}] $y 1 2

    # Run the tap node to the divider
    set yTapLine [expr {$yRoute - 2.2 - 0.8 * (2 - $k)}]
    rect m2 [expr {$x + 8.87}] $yTapLine [expr {$x + 9.13}] [expr {$yMos + 1.2}]
    stack [expr {$x + 9.0}] $yTapLine 2 3
    dict set tapLines $k [list [expr {$x + 9.0}] $yTapLine]
}

# Place the divider from the top as a chain of single segments, joined head to head
set heads {}
set chain [lreverse $dividerL]
set x [expr {$dividerX + 2.0 * ([llength $chain] - 1)}]
set level $yRoute
set nodes {vdd tap4 tap3 tap2 tap1 vss}
for {set i 0} {$i < [llength $chain]} {incr i} {
    set length [lindex $chain $i]
    if {$i % 2 == 0} {
        set top $level
        set bottom [expr {$level - $length - 2.0}]
        set level $bottom
    } else {
        set bottom $level
        set top [expr {$level + $length + 2.0}]
        set level $top
    }
    place sky130_fd_pr__res_high_po_0p35 $x [expr {($top + $bottom) / 2.0}] 0 w 0.35 l $length guard 0
    if {$i > 0} {
        set y [expr {$i % 2 ? $bottom : $top}]
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.6}] [expr {$x + 2.125}] [expr {$y + 0.6}]
        dict set heads [lindex $nodes $i] [list [expr {$x + 1.0}] $y]
    } else {
        dict set heads vdd [list $x $top]
    }
    set last [list $x [expr {$i % 2 ? $top : $bottom}]]
    set x [expr {$x - 2.0}]
}
dict set heads vss $last

# Tie the divider's ends and taps
lassign [dict get $heads vdd] x y
stack $x $y 1 3 0 0 1
rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yVdd
lassign [dict get $heads vss] x y
stack $x $y 1 3 0 0 1
set yGround [expr {[lindex $yRef 0] + 1.8}]
rect m3 [expr {$x - 0.2}] $yGround [expr {$x + 0.2}] $y
rect m3 $x [expr {$yGround - 0.3}] $vssX [expr {$yGround + 0.3}]
foreach k {1 2} {
    lassign [dict get $heads tap$k] x y
    lassign [dict get $tapLines $k] from yLine
    stack $x $y 1 3 0 0 1
    rect m3 $from [expr {$yLine - 0.2}] [expr {$x + 0.2}] [expr {$yLine + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {min($y, $yLine)}] [expr {$x + 0.2}] [expr {max($y, $yLine)}]
}
set refRight $dividerX
foreach k {3 4} {
    lassign [dict get $heads tap$k] x y
    set yLine [lindex $yRef $k-1]
    stack $x $y 1 2 0 0 1
    rect m2 [expr {$x - 0.13}] $yLine [expr {$x + 0.13}] $y
    stack $x $yLine 1 2
    set refRight [expr {max($refRight, $x + 1.0)}]
}

# Place the feeds from vdd to bias1 and bias2 at the left, ending on their reference lines
set yFeed [expr {$yMos - 6.0}]
set yFeedVdd [expr {$yFeed + 1.6}]
set feedBody 25.0
set x [expr {-$rowEnd - 90.0}]
rect m3 [expr {-$vddX}] [expr {$yFeedVdd - 0.3}] $x [expr {$yFeedVdd + 0.3}]
foreach k {1 2} {
    lassign [resistor $x $yFeed $feedL $feedBody] endX endY
    stack $x $yFeed 1 3 0 0 1
    rect m3 [expr {$x - 0.2}] $yFeed [expr {$x + 0.2}] $yFeedVdd
    set y [lindex $yRef $k-1]
    stack $endX $endY 1 2 0 0 1
    rect m2 [expr {$endX - 0.13}] $y [expr {$endX + 0.13}] $endY
    stack $endX $y 1 2
    set refLeft [expr {min($refLeft, $endX - 0.5)}]
    set x [expr {$endX - 6.0}]
}

# Run the reference lines under the resistors
foreach y $yRef {
    rect m1 $refLeft [expr {$y - 0.2}] $refRight [expr {$y + 0.2}]
}

# Run vss and vdd down both ends from the bank rails
foreach side {-1 1} {
    set bottom [expr {$side > 0 ? $yGround - 0.3 : $yTail - 1.0}]
    rect m3 [expr {$side * $vssX - 0.5}] $bottom [expr {$side * $vssX + 0.5}] [expr {$ySwitch - 1.2}]
    set bottom [expr {$side > 0 ? $yVdd - 0.3 : $yFeedVdd - 0.3}]
    rect m3 [expr {$side * $vddX - 0.4}] $bottom [expr {$side * $vddX + 0.4}] [expr {$yHold - 1.4}]
    stack [expr {$side * $vssX}] [expr {$ySwitch - 1.2}] 2 3 0.8
    stack [expr {$side * $vssX}] [expr {$yTail - 0.45}] 2 3 0.8
    stack [expr {$side * $vddX}] [expr {$yHold - 1.4}] 2 3 0.6
}
pin vss m2 [expr {3 - $vssX}] [expr {$ySwitch - 1.2}]
pin vdd m2 [expr {3 - $vddX}] [expr {$yHold - 1.4}]
pin tankp m4 -20 $yTank
pin tankn m4 20 $yTank

# Tap the substrate under the vss rail beyond the fixed NMOS
box values [um [expr {$fixedOuter + 4}]] [um [expr {$yTail - 0.535}]] [um [expr {$vssX - 3}]] [um [expr {$yTail - 0.365}]]
sky130::subconn_draw
for {set x [expr {$fixedOuter + 4.5}]} {$x < $vssX - 3} {set x [expr {$x + 4}]} {
    stack $x [expr {$yTail - 0.45}] 0 2
}

# Write the GDS
file mkdir $out
gds write $out/ilo_core.gds
puts "ilo_core: wrote $out/ilo_core.gds"
quit -noprompt
