# Procedures shared by the layout scripts: drawing in um, via stacks and arrays, the kit's devices, groups of
# MOS facing a routing channel, rows of rppd units, the npn array and the channel router.
#
# The layout is two tiers round one horizontal channel. The upper tier is a cell of its own whose y = 0 is its
# edge on the channel; its groups face down and bring every terminal to that edge on Metal3. The lower tier is
# drawn in the parent below y = 0 and brings every terminal to y = 0 on Metal5. Each terminal that reaches the
# channel is a pin; the channel gives each routed net a Metal4 track and joins its pins to it. A routed net
# "name.s" is the sense wire of net "name": it joins that net only at the point where the script taps it.

# ---------------------------------------------------------------- drawing

proc grid {value} { return [expr {round($value * 200) / 200.0}] }
proc um {value} { return "[grid $value]um" }

# A group is drawn in its own frame: parent x = X0 + x, parent y = Y0 + FY * y
set ::X0 0.0
set ::Y0 0.0
set ::FY 1
proc frame {x0 y0 fy} { set ::X0 $x0; set ::Y0 $y0; set ::FY $fy }
proc px {x} { return [expr {$::X0 + $x}] }
proc py {y} { return [expr {$::Y0 + $::FY * $y}] }

proc rect {layer x1 y1 x2 y2} {
    set a [px $x1]; set b [px $x2]; set c [py $y1]; set d [py $y2]
    box [um [expr {min($a, $b)}]] [um [expr {min($c, $d)}]] [um [expr {max($a, $b)}]] [um [expr {max($c, $d)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Single vias from metal lo to metal hi, with pads that meet the minimum area
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        square metal$level $x $y 0.2
        square metal[expr {$level + 1}] $x $y 0.2
        square via$level $x $y 0.1
    }
}

# Side of a via area that Magic fills with n cuts (0.19 um cuts at 0.41 um pitch)
proc cuts {n} { return [expr {$n <= 1 ? 0.2 : 0.41 * $n - 0.15}] }

# Via arrays from metal lo to metal hi over an area of nx by ny cuts centred on x y, metal 0.1 um round them
proc stack_array {x y nx ny lo hi} {
    set hx [expr {[cuts $nx] / 2.0}]
    set hy [expr {[cuts $ny] / 2.0}]
    for {set level $lo} {$level < $hi} {incr level} {
        foreach layer [list metal$level metal[expr {$level + 1}]] {
            rect $layer [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
        }
        rect via$level [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Put a generated cell's centre at x y of the current frame
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [px $x]
    set cy [py $y]
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# ---------------------------------------------------------------- pins

set ::PINS {}
set ::TIER upper
proc pin {net x side {width 0.3}} { lappend ::PINS [list $net [grid $x] $side $width] }

# A vertical strap from a terminal at x y (on metal lo) to the pin line of the current group (local y 0), on
# metal layer, then on to the channel: in the upper tier on Metal3 to the cell's edge, in the lower tier on
# Metal5 up to y = 0 of the parent.
proc strap {net x y lo layer {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$lo < $layer} { stack $x $y $lo $layer }
    if {$::TIER eq "upper" && $layer == 3} {
        rect metal3 [expr {$x - $h}] 0 [expr {$x + $h}] [expr {$y + $h}]
        pin $net [px $x] up $width
        return
    }
    rect metal$layer [expr {$x - $h}] 0.45 [expr {$x + $h}] [expr {$y + $h}]
    if {$::TIER eq "upper"} {
        stack $x 0.45 3 $layer
        rect metal3 [expr {$x - $h}] 0 [expr {$x + $h}] 0.45
        pin $net [px $x] up $width
    } else {
        if {$layer < 5} { stack $x 0.45 $layer 5 }
        rect metal5 [expr {$x - $h}] 0.45 [expr {$x + $h}] [expr {-$::Y0 / double($::FY)}]
        pin $net [px $x] lo $width
    }
}

# A pin of the lower tier from x y of the parent on metal lo: vias up to Metal5 (arrays of n by n cuts when
# n > 1), then Metal5 up to y = 0
proc riser {net x y lo {width 0.3} {n 1}} {
    frame 0 0 1
    if {$lo < 5} {
        if {$n > 1} { stack_array $x $y $n $n $lo 5 } else { stack $x $y $lo 5 }
    }
    set h [expr {$width / 2.0}]
    rect metal5 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] 0
    pin $net $x lo $width
}

# x positions of the pins of one side, for placing what must pass between them
proc pin_xs {side} {
    set xs {}
    foreach p $::PINS { if {[lindex $p 2] eq $side} { lappend xs [lindex $p 1] } }
    return $xs
}

# The first x at or after x0 (stepping by step) where none of the offsets clears the given positions by less
# than gap
proc clear_offset {positions offsets x0 step gap} {
    for {set i 0} {$i < 4000} {incr i} {
        set x [expr {$x0 + $i * $step}]
        set ok 1
        foreach offset $offsets {
            foreach p $positions {
                if {abs($x + $offset - $p) < $gap} { set ok 0; break }
            }
            if {!$ok} { break }
        }
        if {$ok} { return $x }
    }
    error "no clear offset from $x0"
}

# ---------------------------------------------------------------- MOS

# hv MOS with its guard ring, from the kit's generator
proc mos {name kind w l x y {fingers 1}} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $fingers m 1 guard 1
    centre $name $x $y
}

# From the device centre the kit's generator puts the drain and source stripes at l/2 + 0.19 um, the gate pads
# at w/2 + 0.22 um and the guard ring's Metal1 outer edge at l/2 + 0.78 um and w/2 + 0.67 um; the NWell of a
# PMOS reaches l/2 + 1.47 um and w/2 + 1.36 um, the ThickGateOx of an NMOS l/2 + 1.12 um and w/2 + 1.01 um.
proc half_width {kind l} { return [expr {$l / 2.0 + ($kind eq "p" ? 1.47 : 1.12)}] }
proc half_height {kind w} { return [expr {$w / 2.0 + ($kind eq "p" ? 1.36 : 1.01)}] }

# Terminals of a MOS that faces the pin line below: drain left, source right, gate on the lower pad.
# Under 1 um of length the drain and source straps step out to clear the gate strap.
proc mos_straps {kind w l x y drain gate source} {
    set stripe [expr {$l / 2.0 + 0.19}]
    set via_y [expr {$y - $w / 2.0 + 0.03 + 0.45}]
    set step [expr {$l < 1 ? $stripe + 0.3 : $stripe}]
    foreach {net side} [list $drain -1 $source 1] {
        set xs [expr {$x + $side * $stripe}]
        set xt [expr {$x + $side * $step}]
        square via2 $xs $via_y 0.1
        rect metal3 [expr {min($xs, $xt) - 0.15}] [expr {$via_y - 0.15}] [expr {max($xs, $xt) + 0.15}] [expr {$via_y + 0.15}]
        strap $net $xt $via_y 3 3
    }
    set gate_y [expr {$y - $w / 2.0 - 0.22}]
    # short gates: the kit's gate pads fall under the Metal2 area rule, so lengthen both outwards
    if {$l < 1} {
        set bar [expr {$l / 2.0 - 0.11}]
        rect metal2 [expr {$x - $bar}] [expr {$gate_y - 0.45}] [expr {$x + $bar}] [expr {$gate_y + 0.145}]
        rect metal2 [expr {$x - $bar}] [expr {$y + $w / 2.0 + 0.075}] [expr {$x + $bar}] [expr {$y + $w / 2.0 + 0.67}]
    }
    square via2 $x $gate_y 0.1
    strap $gate $x $gate_y 3 3
}

# Join a guard ring to the strip below it at its corners only: a wide ring side next to the gate pad breaks M1.e
proc ring_stubs {xc half ring_y} {
    foreach side {-1 1} {
        set outer [expr {$xc + $side * $half}]
        rect metal1 $outer [expr {$ring_y - 0.8}] [expr {$outer - $side * 0.16}] [expr {$ring_y + 0.16}]
    }
}

# Row of MOS above the pin line, outer ring edges on ring_y, rings joined by a Metal1 strip tied to body.
# devices: {name kind w l drain gate source} each. Returns the right edge.
proc mos_row {devices x ring_y body} {
    set first 1
    foreach device $devices {
        lassign $device name kind w l drain gate source
        set half [half_width $kind $l]
        if {!$first} { set x [expr {$x - ($kind eq "p" ? 1.0 : 0.0)}] }
        set xc [expr {$x + $half}]
        set yc [expr {$ring_y + $w / 2.0 + 0.67}]
        mos $name $kind $w $l $xc $yc
        mos_straps $kind $w $l $xc $yc $drain $gate $source
        ring_stubs $xc [expr {$l / 2.0 + 0.78}] $ring_y
        if {$first} {
            set start [expr {$xc - $l / 2.0 - 0.78}]
            strap $body [expr {$start - 0.32}] [expr {$ring_y - 0.55}] 1 3
            set first 0
        }
        set x [expr {$xc + $half}]
        set stop [expr {$xc + $l / 2.0 + 0.78}]
    }
    rect metal1 [expr {$start - 0.6}] [expr {$ring_y - 0.8}] $stop [expr {$ring_y - 0.3}]
    return $x
}

# Buses of a MOS column: drains left of it (nearest first in the order of the list order, then as met), sources
# right of it, gates over the middle, 0.8 um apart; a gate whose net has a drain bus jogs to that bus instead.
# Returns {bus_dict left right}: bus x by side,net and the column's extent.
proc column_buses {devices kind xc body {order {}}} {
    set left_nets {}
    set right_nets {}
    set gate_nets {}
    set x_left 1e9
    set x_right -1e9
    set half 0
    foreach device $devices {
        lassign $device name w l drain gate source
        if {$l < 2} { error "mos_column: $name is shorter than 2 um" }
        if {[string match dummy* $name]} {
            set source $body
        } else {
            if {$drain ni $left_nets} { lappend left_nets $drain }
            if {$gate ni $gate_nets} { lappend gate_nets $gate }
        }
        if {$source ni $right_nets} { lappend right_nets $source }
        set x_left [expr {min($x_left, $xc - $l / 2.0 - 0.19)}]
        set x_right [expr {max($x_right, $xc + $l / 2.0 + 0.19)}]
        set half [expr {max($half, [half_width $kind $l])}]
    }
    if {$body ni $right_nets} { lappend right_nets $body }
    set ranked {}
    foreach net $left_nets {
        set rank [lsearch -exact $order $net]
        lappend ranked [list $net [expr {$rank < 0 ? 1000 + [llength $ranked] : $rank}]]
    }
    set left_nets [lmap item [lsort -integer -index 1 $ranked] {lindex $item 0}]
    set gate_nets [lmap net $gate_nets {expr {$net in $left_nets ? [continue] : $net}}]
    set index 0
    foreach net $left_nets { incr index; set bus(L,$net) [expr {$x_left - 0.8 * $index}] }
    set index 0
    foreach net $right_nets { incr index; set bus(R,$net) [expr {$x_right + 0.8 * $index}] }
    set index 0
    set count [llength $gate_nets]
    foreach net $gate_nets {
        set bus(G,$net) [expr {$xc + 0.8 * ($index - ($count - 1) / 2.0)}]
        incr index
    }
    set left [expr {min($xc - $half, $x_left - 0.8 * [llength $left_nets] - 0.3)}]
    set right [expr {max($xc + $half, $x_right + 0.8 * [llength $right_nets] + 0.3)}]
    return [list [array get bus] $left $right]
}

# Column of MOS stacked above the pin line, each centred on xc, the lowest guard ring's outer edge on ring_y.
# devices: {name w l drain gate source} each, lowest first; a name starting with "dummy" is drawn with all its
# terminals on body. Each terminal joins, over a Metal3 jog, a Metal4 bus of its net: drains on buses left of
# the column, sources right of it, gates over the middle. Returns {left right top} of the column.
proc mos_column {devices kind xc ring_y body {order {}}} {
    lassign [column_buses $devices $kind $xc $body $order] buses left right
    array set bus $buses
    foreach device $devices {
        lassign $device name w l drain gate source
        if {$l < 2} { error "mos_column: $name is shorter than 2 um" }
    }
    set gap [expr {$kind eq "p" ? 1.72 : 2.02}]
    set y $ring_y
    set previous ""
    foreach device $devices {
        lassign $device name w l drain gate source
        set yc [expr {$y + $w / 2.0 + 0.67}]
        mos $name $kind $w $l $xc $yc
        set xl [expr {$xc - $l / 2.0 - 0.19}]
        set xr [expr {$xc + $l / 2.0 + 0.19}]
        set gate_y [expr {$yc - $w / 2.0 - 0.22}]
        square via2 $xl $yc 0.1
        square via2 $xr $yc 0.1
        if {[string match dummy* $name]} {
            # drain, gate and source on body: one jog across the device, the gate pad tied up to it
            set xg [expr {$xc + $l / 2.0 - 0.6}]
            rect metal3 [expr {$xl - 0.15}] [expr {$yc - 0.15}] [expr {$bus(R,$body) + 0.15}] [expr {$yc + 0.15}]
            square via2 $xg $gate_y 0.1
            rect metal3 [expr {$xg - 0.15}] [expr {$gate_y - 0.15}] [expr {$xg + 0.15}] [expr {$yc + 0.15}]
            stack $bus(R,$body) $yc 3 4
            if {![info exists top(R,$body)] || $top(R,$body) < $yc} { set top(R,$body) $yc }
        } else {
            rect metal3 [expr {$bus(L,$drain) - 0.15}] [expr {$yc - 0.15}] [expr {$xl + 0.15}] [expr {$yc + 0.15}]
            stack $bus(L,$drain) $yc 3 4
            if {![info exists top(L,$drain)] || $top(L,$drain) < $yc} { set top(L,$drain) $yc }
            rect metal3 [expr {$xr - 0.15}] [expr {$yc - 0.15}] [expr {$bus(R,$source) + 0.15}] [expr {$yc + 0.15}]
            stack $bus(R,$source) $yc 3 4
            if {![info exists top(R,$source)] || $top(R,$source) < $yc} { set top(R,$source) $yc }
            if {[info exists bus(G,$gate)]} {
                stack $bus(G,$gate) $gate_y 2 4
                if {![info exists top(G,$gate)] || $top(G,$gate) < $gate_y} { set top(G,$gate) $gate_y }
            } else {
                # the gate's net has a drain bus: jog from the pad's left end to it
                set xg [expr {$xc - $l / 2.0 + 0.4}]
                square via2 $xg $gate_y 0.1
                rect metal3 [expr {$bus(L,$gate) - 0.15}] [expr {$gate_y - 0.15}] [expr {$xg + 0.15}] [expr {$gate_y + 0.15}]
                stack $bus(L,$gate) $gate_y 3 4
                if {![info exists top(L,$gate)] || $top(L,$gate) < $gate_y} { set top(L,$gate) $gate_y }
            }
        }
        # guard rings joined at their corners to the one below, or to the body strip
        set ring_bottom [expr {$yc - $w / 2.0 - 0.67}]
        set outer [expr {$l / 2.0 + 0.78}]
        if {$previous eq ""} {
            ring_stubs $xc $outer $ring_bottom
        } else {
            lassign $previous previous_top previous_outer
            foreach side {-1 1} {
                set edge [expr {$xc + $side * min($outer, $previous_outer)}]
                rect metal1 $edge [expr {$previous_top - 0.16}] [expr {$edge - $side * 0.16}] [expr {$ring_bottom + 0.16}]
            }
        }
        set previous [list [expr {$yc + $w / 2.0 + 0.67}] $outer]
        set y [expr {$yc + $w / 2.0 + $gap - 0.67}]
        set y_top [expr {$yc + $w / 2.0 + 0.67}]
    }
    # body strip under the lowest ring, out to the body's bus
    set strip_right [expr {$bus(R,$body) + 0.2}]
    set strip_left [expr {$xc - [lindex $devices 0 2] / 2.0 - 0.78 - 0.6}]
    rect metal1 $strip_left [expr {$ring_y - 0.8}] $strip_right [expr {$ring_y - 0.3}]
    stack $bus(R,$body) [expr {$ring_y - 0.55}] 1 4
    if {![info exists top(R,$body)]} { set top(R,$body) [expr {$ring_y - 0.55}] }
    foreach key [array names top] {
        lassign [split $key ,] side net
        strap $net $bus($key) $top($key) 4 4
    }
    return [list $left $right $y_top]
}

# Cross-coupled input pair: near row A B, far row B A, each device of nf fingers, a dummy device of one finger at
# both ends of each row, all in one well on tail, inside a substrate ring. a and b are {drain gate} each.
# Sources join a Metal3 bar along the top of each row, drains a Metal3 bar along the bottom of each device,
# gates a Metal2 bar under the gate pads; near straps go down on Metal3, far ones on Metal4 over the near row.
# Returns the right edge of the substrate ring.
proc quad {x ring_y w l nf a b tail sub} {
    if {$nf % 2} { error "quad: the pair needs an even number of fingers, not $nf" }
    set fw [expr {$w / double($nf)}]
    set p [expr {$l + 0.38}]
    set span [expr {$nf * $p - 0.38}]
    set half [expr {$span / 2.0 + 1.47}]
    set half_d [expr {$l / 2.0 + 1.47}]
    # substrate ring 1.5 um outside the well
    set well_left [expr {$x + 1.5 + 0.3}]
    set xd0 [expr {$well_left + $half_d}]
    set xc0 [expr {$xd0 + $half_d + $half - 1.0}]
    set xc1 [expr {$xc0 + 2 * $half - 1.0}]
    set xd1 [expr {$xc1 + $half + $half_d - 1.0}]
    set well_right [expr {$xd1 + $half_d}]
    set near [expr {$ring_y + $fw / 2.0 + 0.67}]
    set far [expr {$near + $fw + 2 * 1.36 - 1.0}]
    set rows [list [list $near [list $a $b] 3] [list $far [list $b $a] 4]]
    set bar_left [expr {$xd0 - $l / 2.0 - 0.19 - 0.7}]
    set bar_right [expr {$xd1 + $l / 2.0 + 0.19 + 0.7}]
    set names {A B}
    foreach row $rows {
        lassign $row yc devices layer
        set top_y [expr {$yc + $fw / 2.0 - 0.48}]
        set bottom_y [expr {$yc - $fw / 2.0 + 0.48}]
        set bar_y [expr {$yc - $fw / 2.0 - 0.5}]
        rect metal3 $bar_left [expr {$top_y - 0.15}] $bar_right [expr {$top_y + 0.15}]
        # dummies: both stripes and the gate pad on tail
        foreach xd [list $xd0 $xd1] side {left right} {
            mos dummy_${layer}_$side p $fw $l $xd $yc
            foreach s {-1 1} { square via2 [expr {$xd + $s * ($l / 2.0 + 0.19)}] $top_y 0.1 }
            set gate_y [expr {$yc - $fw / 2.0 - 0.22}]
            square via2 $xd $gate_y 0.1
            rect metal3 [expr {$xd - 0.15}] [expr {$gate_y - 0.15}] [expr {$xd + 0.15}] [expr {$top_y + 0.15}]
        }
        foreach xc [list $xc0 $xc1] device $devices {
            lassign $device drain gate
            mos pair_${layer}_[string map {. _} $gate] p $fw $l $xc $yc $nf
            for {set i 0} {$i <= $nf} {incr i} {
                set xs [expr {$xc + ($i - $nf / 2.0) * $p}]
                square via2 $xs [expr {$i % 2 ? $bottom_y : $top_y}] 0.1
            }
            set d1 [expr {min($xc - ($nf / 2.0 - 1) * $p, $xc - 0.25 * $p)}]
            set d2 [expr {max($xc + ($nf / 2.0 - 1) * $p, $xc + 0.25 * $p)}]
            rect metal3 [expr {$d1 - 0.15}] [expr {$bottom_y - 0.15}] [expr {$d2 + 0.15}] [expr {$bottom_y + 0.15}]
            rect metal2 [expr {$xc - $nf / 2.0 * $p + 0.3}] [expr {$bar_y - 0.165}] [expr {$xc + $nf / 2.0 * $p - 0.3}] [expr {$bar_y + 0.165}]
            if {$layer == 3} {
                strap $drain [expr {$xc - 0.25 * $p}] $bottom_y 3 3
                square via2 [expr {$xc + 0.6 * $p}] $bar_y 0.1
                strap $gate [expr {$xc + 0.6 * $p}] $bar_y 3 3
            } else {
                strap $drain [expr {$xc + 0.25 * $p}] $bottom_y 3 4
                strap $gate [expr {$xc - 0.6 * $p}] $bar_y 2 4
            }
        }
    }
    # rings: the far row's to the near row's at their corners, the near row's to a strip below
    set ring_far [expr {$far - $fw / 2.0 - 0.67}]
    foreach xc [list $xd0 $xc0 $xc1 $xd1] outer [list [expr {$l / 2.0 + 0.78}] [expr {$span / 2.0 + 0.78}] [expr {$span / 2.0 + 0.78}] [expr {$l / 2.0 + 0.78}]] {
        ring_stubs $xc $outer $ring_y
        ring_stubs $xc $outer $ring_far
    }
    rect metal1 [expr {$xd0 - $l / 2.0 - 0.78 - 0.6}] [expr {$ring_y - 0.8}] [expr {$xd1 + $l / 2.0 + 0.78 + 0.6}] [expr {$ring_y - 0.3}]
    # tail: the two source bars joined at both ends, to the strip and down to the pin line
    set far_top [expr {$far + $fw / 2.0 - 0.48}]
    foreach xt [list $bar_left $bar_right] {
        rect metal3 [expr {$xt - 0.15}] [expr {$ring_y - 0.55}] [expr {$xt + 0.15}] [expr {$far_top + 0.15}]
        stack $xt [expr {$ring_y - 0.55}] 1 3
        strap $tail $xt [expr {$ring_y - 0.55}] 3 3
    }
    # substrate ring round the well
    set well_bottom [expr {$ring_y - 0.69}]
    set well_top [expr {$far + $fw / 2.0 + 1.36}]
    set r1 [expr {$well_left - 1.5}]
    set r2 [expr {$well_right + 1.5}]
    set s1 [expr {min($well_bottom, $ring_y - 0.8) - 1.5}]
    set s2 [expr {$well_top + 1.5}]
    tie_ring $r1 $s1 $r2 $s2
    stack $r1 $s1 1 3
    strap $sub $r1 $s1 3 3
    return [list [expr {$r2 + 0.3}] [expr {$s2 + 0.3}]]
}

# Substrate ring, contacted all round, centred on the given rectangle
proc tie_ring {x1 y1 x2 y2} {
    foreach {layer half} {ptap 0.3 ptapc 0.15 metal1 0.2} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Substrate stripe, contacted, from x1 to x2 at y
proc tie_stripe {x1 x2 y} {
    foreach {layer half} {ptap 0.3 ptapc 0.15 metal1 0.2} {
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

# ---------------------------------------------------------------- rppd rows

# Row of rppd units from one generated cell, drawn in the parent with its top heads at top_pad.
# segments: {letter count} each, left to right; D is a dummy unit with both heads on vss.
# chains: {first last start segments taps} each: the chain runs from net first to net last through the
# segments given as {index direction} (index in the segments list, direction + left to right or - right to
# left), entering its first unit at side start (1 top, -1 bottom); taps maps a unit count to the net of the
# node after that many units. Adjacent units of a chain are joined on Metal1, others by a Metal2 jumper on via
# arrays. Returns {right_edge terminals}, terminals a list of {net x y side} at the ends and taps.
proc resistor_row {name unit segments chains x_left top_pad} {
    lassign $unit w l
    set count 0
    set first_slot {}
    foreach segment $segments {
        lappend first_slot $count
        incr count [lindex $segment 1]
    }
    set pitch [expr {$w + 0.48}]
    set half [expr {$w / 2.0 - 0.02}]
    set x0 [expr {$x_left + $w / 2.0 + 0.2}]
    set yc [expr {$top_pad - $l / 2.0 - 0.28}]
    set pad(1) $top_pad
    set pad(-1) [expr {$yc - $l / 2.0 - 0.28}]
    frame 0 0 1
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx $count bar 0 guard 0 vias 0
    centre $name [expr {$x0 + ($count - 1) * $pitch / 2.0}] $yc
    for {set slot 0} {$slot < $count} {incr slot} { set x($slot) [expr {$x0 + $slot * $pitch}] }
    set nvia [expr {$w >= 0.9 ? 2 : 1}]
    set terminals {}
    # dummies: both heads on Metal1, joined over the unit on Metal2, a vss pin from the top
    foreach segment $segments start $first_slot {
        lassign $segment letter n
        if {$letter ne "D"} { continue }
        for {set slot $start} {$slot < $start + $n} {incr slot} {
            foreach side {1 -1} {
                rect metal1 [expr {$x($slot) - $half}] [expr {$pad($side) - $side * 0.08}] [expr {$x($slot) + $half}] [expr {$pad($side) + $side * 0.45}]
                square via1 $x($slot) [expr {$pad($side) + $side * 0.25}] 0.1
                square metal2 $x($slot) [expr {$pad($side) + $side * 0.25}] 0.2
            }
            rect metal2 [expr {$x($slot) - 0.15}] [expr {$pad(-1) - 0.25}] [expr {$x($slot) + 0.15}] [expr {$pad(1) + 0.25}]
            lappend terminals [list vss $x($slot) [expr {$pad(1) + 0.25}] 1 dummy]
        }
    }
    set level(1) 0
    set level(-1) 0
    foreach chain $chains {
        lassign $chain first last start order taps
        set units {}
        foreach item $order {
            lassign $item index direction
            set s0 [lindex $first_slot $index]
            set n [lindex $segments $index 1]
            for {set k 0} {$k < $n} {incr k} {
                lappend units [expr {$direction eq "+" ? $s0 + $k : $s0 + $n - 1 - $k}]
            }
        }
        set side $start
        set previous ""
        set k 0
        foreach slot $units {
            incr k
            # the head where the unit is entered
            rect metal1 [expr {$x($slot) - $half}] [expr {$pad($side) - $side * 0.08}] [expr {$x($slot) + $half}] [expr {$pad($side) + $side * 0.45}]
            if {$previous eq ""} {
                lappend terminals [list $first $x($slot) [expr {$pad($side) + $side * 0.25}] $side]
            } elseif {abs($slot - $previous) == 1} {
                rect metal1 [expr {min($x($previous), $x($slot)) - $half}] [expr {$pad($side) - $side * 0.08}] [expr {max($x($previous), $x($slot)) + $half}] [expr {$pad($side) + $side * 0.45}]
            } else {
                set jump [expr {$pad($side) + $side * (1.5 + 1.2 * $level($side))}]
                incr level($side)
                foreach end [list $previous $slot] {
                    rect metal1 [expr {$x($end) - $half}] $pad($side) [expr {$x($end) + $half}] [expr {$jump + $side * 0.4}]
                    stack_array $x($end) $jump $nvia 2 1 2
                }
                rect metal2 [expr {min($x($previous), $x($slot)) - 0.4}] [expr {$jump - 0.4}] [expr {max($x($previous), $x($slot)) + 0.4}] [expr {$jump + 0.4}]
            }
            set side [expr {-$side}]
            # the head where the unit is left
            rect metal1 [expr {$x($slot) - $half}] [expr {$pad($side) - $side * 0.08}] [expr {$x($slot) + $half}] [expr {$pad($side) + $side * 0.45}]
            if {[dict exists $taps $k]} {
                set next [lindex $units $k]
                lappend terminals [list [dict get $taps $k] [expr {($x($slot) + $x($next)) / 2.0}] [expr {$pad($side) + $side * 0.25}] $side]
            }
            set previous $slot
        }
        lappend terminals [list $last $x($previous) [expr {$pad($side) + $side * 0.25}] $side]
    }
    return [list [expr {$x([expr {$count - 1}]) + $w / 2.0 + 0.2}] $terminals [expr {$pad(-1) - 1.5 - 1.2 * $level(-1)}]]
}

# ---------------------------------------------------------------- npn

# npn13G2 cell: pitch where the pSD of neighbours abuts, pads relative to the emitter centre
set NPN_PITCH_X 6.7
set NPN_PITCH_Y 7.11
set NPN_TOP 3.78
set NPN_BOTTOM 3.33
set STRIPE_GAP 1.4

# One npn unit. Collector and base go to column tracks over Metal2 stubs, the emitter to its row line.
# A dummy has collector and emitter on vss and its base open: with all three terminals on vss the kit's VBIC
# unit never converges in Newton, so no operating point could start from a guess.
proc npn {x y collector base track_c track_b {track_s ""}} {
    frame 0 0 1
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [um $x] [um $y]
    if {$collector eq "vss"} {
        rect metal1 [expr {$x - 0.35}] [expr {$y + 0.77}] [expr {$x + 0.35}] [expr {$y + 1.01}]
        return
    }
    if {$collector eq $base} {
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
    }
    rect metal1 [expr {$x - 0.2}] [expr {$y + 1.01}] [expr {$x + 0.2}] [expr {$y + 1.45}]
    square via1 $x [expr {$y + 1.275}] 0.1
    rect metal2 [expr {min($x, $track_c) - 0.2}] [expr {$y + 1.1}] [expr {max($x, $track_c) + 0.2}] [expr {$y + 1.45}]
    square via2 $track_c [expr {$y + 1.275}] 0.1
    if {$track_s ne ""} { square via2 $track_s [expr {$y + 1.275}] 0.1 }
    if {$collector ne $base} {
        set xb [expr {$x - 0.6}]
        rect metal1 [expr {$xb - 0.2}] [expr {$y - 1.45}] [expr {$xb + 0.2}] [expr {$y - 1.02}]
        square via1 $xb [expr {$y - 1.275}] 0.1
        rect metal2 [expr {min($xb, $track_b) - 0.2}] [expr {$y - 1.45}] [expr {max($xb, $track_b) + 0.2}] [expr {$y - 1.1}]
        square via2 $track_b [expr {$y - 1.275}] 0.1
    }
}

# ---------------------------------------------------------------- channel

# Give each routed net a Metal4 track: nets sorted by their left end take the lowest slots free over their
# span (left-edge packing); a net wider than one slot takes several; nets in SENSITIVE never run in
# neighbouring slots over the same span. Returns the channel's height.
proc plan_channel {} {
    global PINS TRACK_PITCH TRACK_WIDTH NET_WIDTH SENSITIVE track_of slots_of span_of
    unset -nocomplain lo hi
    foreach p $PINS {
        lassign $p net x side width
        if {![info exists lo($net)] || $x - $width < $lo($net)} { set lo($net) [expr {$x - $width}] }
        if {![info exists hi($net)] || $x + $width > $hi($net)} { set hi($net) [expr {$x + $width}] }
    }
    set order {}
    foreach net [array names lo] { lappend order [list $net $lo($net)] }
    set order [lsort -real -index 1 $order]
    set used {}
    set slots 0
    foreach item $order {
        set net [lindex $item 0]
        set x1 [expr {$lo($net) - 0.6}]
        set x2 [expr {$hi($net) + 0.6}]
        set width [expr {[info exists NET_WIDTH($net)] ? $NET_WIDTH($net) : $TRACK_WIDTH}]
        set k [expr {1 + int(ceil(($width - $TRACK_WIDTH) / $TRACK_PITCH - 1e-6))}]
        for {set s 0} {1} {incr s} {
            set ok 1
            foreach u $used {
                lassign $u un us uk u1 u2
                if {$u2 < $x1 || $u1 > $x2} { continue }
                set gap 0
                if {$net in $SENSITIVE && $un in $SENSITIVE} { set gap 1 }
                if {$us < $s + $k + $gap && $us + $uk + $gap > $s} { set ok 0; break }
            }
            if {$ok} { break }
        }
        lappend used [list $net $s $k $x1 $x2]
        set slots [expr {max($slots, $s + $k)}]
        set track_of($net) [expr {$TRACK_PITCH * (1 + $s + ($k - 1) / 2.0)}]
        set span_of($net) [list $lo($net) $hi($net) $width]
        puts "track $net slot $s x [format %.1f $lo($net)] [format %.1f $hi($net)] pins [llength [lsearch -all -index 0 $PINS $net]]"
    }
    return [expr {$TRACK_PITCH * ($slots + 1)}]
}

# Draw the channel of height top: each pin's strap to its net's track with vias, then the tracks
proc draw_channel {top} {
    global PINS track_of span_of
    frame 0 0 1
    # pins of one side must clear each other
    foreach side {up lo} {
        set list {}
        foreach p $PINS { if {[lindex $p 2] eq $side} { lappend list $p } }
        set list [lsort -real -index 1 $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            lassign [lindex $list [expr {$i - 1}]] n1 x1 s1 w1
            lassign [lindex $list $i] n2 x2 s2 w2
            if {$x2 - $x1 < ($w1 + $w2) / 2.0 + 0.3} {
                error "channel: pins $n1 at $x1 and $n2 at $x2 of side $side are too close"
            }
        }
    }
    foreach p $PINS {
        lassign $p net x side width
        set ty $track_of($net)
        set tw [lindex $span_of($net) 2]
        set h [expr {$width / 2.0}]
        set nx [expr {$width >= 0.8 ? 2 : 1}]
        set ny [expr {$tw >= 0.8 ? 2 : 1}]
        set vx [expr {[cuts $nx] / 2.0}]
        set vy [expr {[cuts $ny] / 2.0}]
        if {$side eq "up"} {
            rect metal3 [expr {$x - $h}] [expr {$ty - $tw / 2.0}] [expr {$x + $h}] $top
            rect via3 [expr {$x - $vx}] [expr {$ty - $vy}] [expr {$x + $vx}] [expr {$ty + $vy}]
        } else {
            rect metal5 [expr {$x - $h}] 0 [expr {$x + $h}] [expr {$ty + $tw / 2.0}]
            rect via4 [expr {$x - $vx}] [expr {$ty - $vy}] [expr {$x + $vx}] [expr {$ty + $vy}]
        }
    }
    foreach net [array names track_of] {
        lassign $span_of($net) x1 x2 tw
        set ty $track_of($net)
        rect metal4 [expr {$x1 - 0.1}] [expr {$ty - $tw / 2.0}] [expr {$x2 + 0.1}] [expr {$ty + $tw / 2.0}]
    }
}

# Label a port on its track, at the track's left end
proc label_track {net} {
    global track_of span_of
    lassign $span_of($net) x1 x2 tw
    set ty $track_of($net)
    label_at $net metal4 [expr {$x1 + 0.2}] $ty
}

proc label_at {net layer x y} {
    frame 0 0 1
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center $layer
}
