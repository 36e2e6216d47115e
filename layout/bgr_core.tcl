# Layout of bgr_core
#
# Two tiers round one routing channel (layout/lib.tcl): the MOS of the mirror and the op-amp face the channel
# from above, the npn array, the resistor rows and their precision wiring from below. Every size below is read
# by the drawing, so a change of any of them moves the wiring with it.

# Take the unit counts from scripts/schematic_core.py
set Q1_UNITS 12
set Q2_UNITS [expr {8 * $Q1_UNITS}]
set Q3_UNITS 4
set R1_UNITS 6
set R2_UNITS 44
set RA_UNITS 7
set RB_UNITS 43
set RL_UNITS 23
set RZ_UNITS 10

# Arrange the active npn units 7 by 16 with Q1 as 3 rows of 4 in the centre, plus a ring of dummies
set ARRAY_ROWS 7
set ARRAY_COLUMNS 16
set Q1_ROWS 3

# Size the rppd units, w and l in um
set CORE_UNIT {1 7.2}     ;# R1 and R2: one unit, so their ratio tracks
set DIVIDER_UNIT {1 50}   ;# Ra and Rb: 1.5 uA of the output leg in little area
set LOAD_UNIT {0.5 50}    ;# RL and Rz: 590k and 257k in few squares of area

# Chains of 0.5 um units in the op-amp's resistor row, left to right: name, first net, last net, units.
# One more chain (a degeneration resistor, say) is one more line here and its units in the schematic.
set LOAD_CHAINS [list \
    [list RL vgo rl $RL_UNITS] \
    [list RZ cz o1 $RZ_UNITS] \
]

# Size the Miller capacitor, a square side in um
set CAP_SIDE 30           ;# about 1.35 pF, as in the schematic

# Size the MOS, w and l in um, as in the schematic
set MP {24 6}             ;# MP1, MP2, MP3: each two halves in parallel, placed A B C C B A
set MC {8 1}              ;# MC1, MC2, MC3: each two halves in parallel, placed A B C C B A
set MPT {9.6 6}           ;# tail source, 0.4 of a leg
set MCT {3.2 1}           ;# tail cascode
set MPNB {9.6 6}          ;# bias of nb, 2 uA
set MPNC {4.8 6}          ;# bias of ncas
set MPV {1 8}             ;# vcp diode
set PAIR {72 4.5}         ;# MPA and MPB: a side of the cross-coupled quad, each PAIR_FINGERS fingers
set PAIR_FINGERS 4        ;# even: the drains sit between the sources
set LOAD {2 8}            ;# MPLA, MPLB: each two halves in parallel, A B B A between dummies
set SINK {10 50}          ;# MNSA, MNSB: each two halves in parallel, A B B A between dummies
set FOLD {4 1}            ;# MNCA, MNCB
set MPS_SIZE {4 4}        ;# second stage
set MNB_SIZE {10 50}      ;# nb diode, a whole sink
set MNV_SIZE {5 50}       ;# vcp sink
set MNNC_SIZE {1 24}      ;# ncas diode
set SWITCH {1 0.5}        ;# MD1 to MD10 and MRL

# Routed nets that must not run in neighbouring tracks: their capacitance costs phase margin
set SENSITIVE {o1 vgo da}
set PORTS {vdd vss vref vbe x y q2 vg vgo vcp r2a r2b pd pd_b o1 nb}
set TRACK_PITCH 0.8
set TRACK_WIDTH 0.4
array set NET_WIDTH {r2b 1.2 vss 0.8 vdd 0.8}

set pdk $::env(PDK_ROOT)/ihp-sg13g2
source [file join [file dirname [info script]] lib.tcl]

# Place the kit's npn13G2 cell unchanged
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
snap internal

proc size {pair {factor 1}} { return [list [expr {[lindex $pair 0] * $factor}] [lindex $pair 1]] }
proc half {pair} { return [size $pair 0.5] }

# ---------------------------------------------------------------- upper tier: MOS facing down

set BLOCKS {}
load bgr_core_upper -silent
set TIER upper
frame 0 0 1
puts "bgr_core: drawing the upper tier"

# Mirror: the legs' sources and cascodes as two halves each, A B C C B A; bias and tail beside them
set MIRROR_ROW {}
foreach leg {1 2 3 3 2 1} drain {m1 m2 m3 m3 m2 m1} suffix {a a a b b b} {
    lappend MIRROR_ROW [list MP${leg}_$suffix p {*}[half $MP] $drain vg vdd]
}
lappend MIRROR_ROW [list MPT p {*}$MPT mt vg vdd]
foreach leg {1 2 3 3 2 1} drain {x y vref vref y x} source {m1 m2 m3 m3 m2 m1} suffix {a a a b b b} {
    lappend MIRROR_ROW [list MC${leg}_$suffix p {*}[half $MC] $drain vcp $source]
}
lappend MIRROR_ROW [list MCT p {*}$MCT tail vcp mt] [list MPNB p {*}$MPNB nb vg vdd] \
    [list MPNC p {*}$MPNC ncas vg vdd] [list MD2 p {*}$SWITCH vcp pd_b vdd]
set x [mos_row $MIRROR_ROW 0.0 2.0 vdd]
lappend BLOCKS [list "mirror ABCCBA" 0 0 $x [expr {3.4 + [tcl::mathfunc::max {*}[lmap d $MIRROR_ROW {lindex $d 2}]]}] upper]

# Input quad: x and y sensed at Q1 and at R1 (routed nets x.s and y.s)
set x [expr {$x + 2.5}]
set x0 $x
lassign [quad $x 3.2 {*}$PAIR $PAIR_FINGERS {fa x.s} {fb y.s} tail vss] x quad_top
lappend BLOCKS [list "input quad" $x0 0 $x $quad_top upper]

# Sinks of the fold: A B B A between dummies, stacked
set x [expr {$x + 2.5}]
set SINK_COLUMN {}
foreach name {dummy_s1 MNSA_a MNSB_a MNSB_b MNSA_b dummy_s2} drain {vss fa fb fb fa vss} {
    lappend SINK_COLUMN [list $name {*}[half $SINK] $drain nb vss]
}
lassign [column_buses $SINK_COLUMN n 0 vss] buses left right
lassign [mos_column $SINK_COLUMN n [expr {$x - $left}] 2.0 vss] left right sink_top
lappend BLOCKS [list "sinks ABBA" $left 0 $right $sink_top upper]
set x $right

# Loads of the fold with the vcp diode: A B B A between dummies, stacked. da's bus runs next to the column,
# vcp's between it and o1's.
set x [expr {$x + 2.5}]
set LOAD_COLUMN [list [list MPV {*}$MPV vcp vcp vdd]]
foreach name {dummy_l1 MPLA_a MPLB_a MPLB_b MPLA_b dummy_l2} drain {vdd da o1 o1 da vdd} {
    lappend LOAD_COLUMN [list $name {*}[half $LOAD] $drain da vdd]
}
set order {da vcp o1}
lassign [column_buses $LOAD_COLUMN p 0 vdd $order] buses left right
lassign [mos_column $LOAD_COLUMN p [expr {$x - $left}] 2.0 vdd $order] left right load_top
lappend BLOCKS [list "loads ABBA" $left 0 $right $load_top upper]
set x $right

# Second stage and its switches, MD4 and MD3 next to the loads; then the fold cascodes and the switches to vss;
# the capacitor above both rows
set x [expr {$x + 2.5}]
set cap_left $x
set SECOND_ROW [list [list MD4 p {*}$SWITCH da pd_b vdd] [list MD3 p {*}$SWITCH o1 pd_b vdd] \
    [list MPS p {*}$MPS_SIZE vgo o1 vdd] [list MD1 p {*}$SWITCH vgo pd_b vdd]]
set x0 $x
set x [mos_row $SECOND_ROW $x 2.0 vdd]
lappend BLOCKS [list "second stage" $x0 0 $x [expr {3.4 + [lindex $MPS_SIZE 0]}] upper]
set x [expr {$x + 2.5}]
set NMOS_ROW [list [list MNCA n {*}$FOLD da ncas fa] [list MNCB n {*}$FOLD o1 ncas fb] \
    [list MRL n {*}$SWITCH rl pd_b vss]]
foreach name {MD5 MD6 MD7 MD8 MD9 MD10} drain {nb ncas x q2 fa fb} {
    lappend NMOS_ROW [list $name n {*}$SWITCH $drain pd vss]
}
set x0 $x
set x [mos_row $NMOS_ROW $x 2.0 vss]
lappend BLOCKS [list "cascodes, switches" $x0 0 $x [expr {3.4 + [lindex $FOLD 0]}] upper]
set rows_top [expr {2.0 + 0.67 * 2 + max([lindex $FOLD 0], [lindex $MPS_SIZE 0])}]

# Miller capacitor above the rows: bottom plate (Metal5) to cz, top plate (TopMetal1) to vgo over an island of
# Metal5, both down to the pin line on Metal5 where no strap of the rows below passes
set cap_half [expr {$CAP_SIDE / 2.0}]
set cap_x [expr {max($cap_left + $cap_half + 0.6, $x - $cap_half - 0.6)}]
set cap_y [expr {$rows_top + 3.6 + $cap_half + 0.6}]
set up_pins [pin_xs up]
set cz_x [clear_offset $up_pins {0} [expr {$cap_x - $cap_half + 1.0}] 0.05 0.8]
set island_x [clear_offset $up_pins {0} [expr {$cz_x + 2.5}] 0.05 0.8]
if {$island_x > $cap_x + $cap_half - 1.5} { error "no room under the capacitor for its straps" }
box 0 0 0 0
magic::gencell sg13g2::cap_cmim CC w $CAP_SIDE l $CAP_SIDE
centre CC $cap_x $cap_y
strap cz $cz_x [expr {$cap_y - $cap_half - 0.3}] 5 5
set island_y [expr {$cap_y - $cap_half - 2.5}]
rect metal6 [expr {$island_x - 0.82}] [expr {$island_y - 0.82}] [expr {$island_x + 0.82}] [expr {$cap_y - $cap_half + 1.0}]
square metal5 $island_x $island_y 0.5
square via5 $island_x $island_y 0.31
strap vgo $island_x $island_y 5 5
lappend BLOCKS [list "Miller capacitor" [expr {$cap_x - $cap_half}] [expr {$cap_y - $cap_half}] [expr {$cap_x + $cap_half}] [expr {$cap_y + $cap_half}] upper]
set upper_right [expr {max($x, $cap_x + $cap_half + 0.6)}]

# ---------------------------------------------------------------- lower tier: facing up

load bgr_core -silent
set TIER lower
frame 0 0 1
puts "bgr_core: drawing the lower tier"

# Buses over the npn array, from the channel down: net, y, width
set BUSES {{x.s -0.9 0.4} {x -1.8 0.4} {vbe -2.7 0.4} {r2b -3.8 1.0} {q2 -5.6 2.0}}
foreach bus $BUSES { lassign $bus net y w; set BUS_Y($net) $y; set BUS_W($net) $w }
set ARRAY_TOP -7.4

# Common-centroid npn array: Q1 in the centre, Q3 at the corners of the active units, Q2 around, dummies
# outside, a substrate stripe at most every 4 rows. Each column's tracks rise on Metal3 to their bus.
proc npn_array {x1 top} {
    global ARRAY_ROWS ARRAY_COLUMNS Q1_UNITS Q2_UNITS Q1_ROWS Q3_UNITS NPN_PITCH_X NPN_PITCH_Y NPN_TOP
    global NPN_BOTTOM STRIPE_GAP BUS_Y BUS_W
    if {$Q3_UNITS != 4} { error "Q3 must have 4 units, one a corner" }
    if {$Q1_UNITS % $Q1_ROWS != 0} { error "Q1 must fill its $Q1_ROWS rows" }
    # Q2 takes every active slot left, so the array must hold exactly the three devices
    if {$ARRAY_ROWS * $ARRAY_COLUMNS != $Q1_UNITS + $Q2_UNITS + $Q3_UNITS} {
        error "a $ARRAY_ROWS by $ARRAY_COLUMNS array does not hold $Q1_UNITS + $Q2_UNITS + $Q3_UNITS npn units"
    }
    set rows [expr {$ARRAY_ROWS + 2}]
    set columns [expr {$ARRAY_COLUMNS + 2}]
    set q1_columns [expr {$Q1_UNITS / $Q1_ROWS}]
    set q1_row [expr {($rows - $Q1_ROWS) / 2}]
    set q1_column [expr {($columns - $q1_columns) / 2}]
    set groups [expr {int(ceil($rows / 4.0))}]
    set size [expr {int(ceil($rows / double($groups)))}]
    set x0 [expr {$x1 + 1.2 + 3.35}]
    set y [expr {$top - 1.2 - $NPN_TOP}]
    set stripes {}
    for {set row 0} {$row < $rows} {incr row} {
        set row_y($row) $y
        set y [expr {$y - $NPN_PITCH_Y}]
        if {($row + 1) % $size == 0 && $row + 1 < $rows} {
            lappend stripes [expr {$row_y($row) - $NPN_BOTTOM - $STRIPE_GAP / 2.0}]
            set y [expr {$y - $STRIPE_GAP}]
        }
    }
    set bottom [expr {$row_y([expr {$rows - 1}]) - $NPN_BOTTOM - 1.2}]
    set x2 [expr {$x0 + ($columns - 1) * $NPN_PITCH_X + 3.35 + 1.2}]
    set corners [list 1 [expr {$columns - 2}]]
    unset -nocomplain spans
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $NPN_PITCH_X}]
        set left [expr {$x - 2.2}]
        set right [expr {$x + 2.2}]
        set middle [expr {$x - 1.4}]
        unset -nocomplain lowest
        for {set row 0} {$row < $rows} {incr row} {
            set y $row_y($row)
            set edge [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
            set q1 [expr {$row >= $q1_row && $row < $q1_row + $Q1_ROWS && $column >= $q1_column && $column < $q1_column + $q1_columns}]
            set q3 [expr {($row == 1 || $row == $rows - 2) && $column in $corners}]
            if {$edge} {
                npn $x $y vss vss 0 0
                continue
            } elseif {$q3} {
                npn $x $y r2b vbe $left $middle
                set lowest(r2b) [list $left $y 0.6]
                set lowest(vbe) [list $middle $y 0.3]
            } elseif {$q1} {
                # the collector's stub reaches the force track x and, on its way, the sense track x.s
                npn $x $y x x $left 0 $middle
                set lowest(x) [list $left $y 0.3]
                lappend units(x) $left
                set lowest(x.s) [list $middle $y 0.3]
            } else {
                npn $x $y q2 q2 $right 0
                set lowest(q2) [list $right $y 0.6]
                lappend units(q2) $right
            }
        }
        # column tracks on Metal3 up to their bus on Metal4
        foreach net [array names lowest] {
            lassign $lowest($net) xt yt w
            set by $BUS_Y($net)
            rect metal3 [expr {$xt - $w / 2.0}] [expr {$yt - 1.45}] [expr {$xt + $w / 2.0}] [expr {$by + $BUS_W($net) / 2.0}]
            if {$w > 0.5} {
                stack_array $xt $by 1 [expr {$BUS_W($net) >= 2.0 ? 3 : 2}] 3 4
            } else {
                stack $xt $by 3 4
            }
            lappend spans($net) $xt
        }
    }
    # emitter row lines on Metal2 and substrate stripes, joined at both sides over the substrate ring
    tie_ring $x1 $bottom $x2 $top
    foreach stripe $stripes { tie_stripe $x1 $x2 $stripe }
    for {set row 0} {$row < $rows} {incr row} {
        set y $row_y($row)
        rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        square via1 $x1 $y 0.1
        square via1 $x2 $y 0.1
    }
    foreach x [list $x1 $x2] {
        rect metal2 [expr {$x - 0.4}] [expr {$row_y([expr {$rows - 1}]) - 0.4}] [expr {$x + 0.4}] [expr {$top + 0.4}]
        riser vss $x $top 2
    }
    foreach net {x q2} {
        set centroid($net) [expr {[tcl::mathop::+ {*}$units($net)] / double([llength $units($net)])}]
    }
    return [list $x2 [array get spans] $bottom [array get centroid]]
}

puts "bgr_core: drawing the npn array"
lassign [npn_array 0.5 $ARRAY_TOP] array_right spans array_bottom centroids
array set SPAN $spans

# Magic's resistance extraction does not place the npn13G2 terminals and ties them to their net's label, so x
# and q2 are labelled on their buses over the centroid of Q1's and Q2's tracks, where their current gathers
foreach {net cx} $centroids { set LABEL($net) [list $cx $BUS_Y($net) metal4] }
lappend BLOCKS [list "npn array" 0.5 $array_bottom $array_right $ARRAY_TOP lower]

# Buses: each from its leftmost track to its riser right of the array (q2 on to R1's foot, further right)
set x [expr {$array_right + 1.2}]
foreach bus $BUSES {
    lassign $bus net y w
    set first [tcl::mathfunc::min {*}$SPAN($net)]
    set RISER($net) $x
    if {$net eq "q2"} {
        riser q2 $x $y 4
    } elseif {$net eq "r2b"} {
        rect metal4 [expr {$first - 0.4}] [expr {$y - $w / 2.0}] [expr {$x + 0.5}] [expr {$y + $w / 2.0}]
        riser r2b $x $y 4 0.8 2
        set x [expr {$x + 0.5}]
    } else {
        rect metal4 [expr {$first - 0.2}] [expr {$y - $w / 2.0}] [expr {$x + 0.2}] [expr {$y + $w / 2.0}]
        riser $net $x $y 4
    }
    set x [expr {$x + 0.9}]
}
set q2_first [tcl::mathfunc::min {*}$SPAN(q2)]

# Metal4 to TopMetal1 at both ends of a TopMetal1 strap along y
set FOOT_CUTS 6
set TOP_WIDTH 4.0
proc top_strap {x1 x2 y} {
    global TOP_WIDTH
    foreach x [list $x1 $x2] {
        stack_array $x $y 5 5 4 5
        square metal5 $x $y 1.25
        square via5 $x $y 1.15
    }
    rect metal6 [expr {min($x1, $x2) - 1.7}] [expr {$y - $TOP_WIDTH / 2.0}] [expr {max($x1, $x2) + 1.7}] [expr {$y + $TOP_WIDTH / 2.0}]
}

# R1 grouped between the halves of R2 in one row of the core unit, dummies at both ends. R2 joins its halves
# over R1 on a Metal2 jumper; R1's foot goes down on via arrays to the q2 bus; y is forced and sensed at R1's
# top head by two straps.
puts "bgr_core: drawing the resistor rows"
set x_b [expr {$x + 1.0}]
set r2_left [expr {$R2_UNITS / 2}]
set segments [list {D 1} [list B $r2_left] [list A $R1_UNITS] [list B [expr {$R2_UNITS - $r2_left}]] {D 1}]
set chains [list [list vref r2a 1 {{1 +} {3 +}} {}] [list y q2 -1 {{2 +}} {}]]
lassign [resistor_row RCORE $CORE_UNIT $segments $chains $x_b -2.4] core_right terminals core_bottom
lappend BLOCKS [list "R1 in R2" $x_b [expr {-2.4 - [lindex $CORE_UNIT 1] - 0.6}] $core_right -2.4 lower]
set y_done 0
foreach terminal $terminals {
    lassign $terminal net xt yt side kind
    switch -- $net {
        vss { riser vss $xt $yt 2 }
        q2 {
            # foot: via arrays to Metal4, Metal4 1 um wide to the q2 bus
            stack_array $xt $yt 2 $FOOT_CUTS 1 4
            rect metal4 [expr {$xt - 0.5}] $yt [expr {$xt + 0.5}] $BUS_Y(q2)
            lassign [list $BUS_Y(q2) $BUS_W(q2)] by bw
            rect metal4 [expr {$q2_first - 0.4}] [expr {$by - $bw / 2.0}] [expr {$xt + 0.5}] [expr {$by + $bw / 2.0}]

            # TopMetal1 over the bus from the foot to Q2's centroid: on the Metal4 bus alone that path put 11.9 Ohm in series with R1
            top_strap $xt [lindex $LABEL(q2) 0] $by
        }
        y {
            if {$y_done} { error "y has two terminals" }
            set y_done 1
            # force on via arrays from the head; sense from the head's far end on its own via, 1 um aside
            riser y $xt $yt 1 0.3 2
            set ys [expr {$yt + $side * 0.9}]
            set xs [expr {$xt - 1.0}]
            rect metal1 [expr {$xt - 0.46}] $yt [expr {$xt + 0.46}] [expr {$ys + $side * 0.2}]
            square via1 $xt $ys 0.1
            rect metal2 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xt + 0.2}] [expr {$ys + 0.2}]
            riser y.s $xs $ys 2
        }
        vref - r2a {
            riser $net $xt $yt 1 0.3 2
            set LABEL($net) [list $xt [expr {$yt - $side * 0.25}] metal1]
        }
        default { error "unexpected terminal $net of the core row" }
    }
}

# Ra grouped between the halves of Rb, dummies at both ends: r2b into Ra's top, vbe tapped where Ra meets Rb,
# Rb's halves joined under the row by a Metal2 jumper. Shifted sideways so that its straps clear the core row's.
set rb_left [expr {$RB_UNITS / 2}]
set segments [list {D 1} [list B $rb_left] [list A $RA_UNITS] [list B [expr {$RB_UNITS - $rb_left}]] {D 1}]
set chains [list [list r2b vss 1 {{2 +} {3 +} {1 -}} [list $RA_UNITS vbe]]]
set pitch [expr {[lindex $DIVIDER_UNIT 0] + 0.48}]
# its straps: the dummies, vss at the left half's end, r2b at Ra's first unit, vbe between Ra and Rb
set unit_x [expr {[lindex $DIVIDER_UNIT 0] / 2.0 + 0.2}]
set offsets {}
foreach slot [list 0 1 [expr {$rb_left + 1}] [expr {$rb_left + $RA_UNITS + 0.5}] [expr {$RA_UNITS + $RB_UNITS + 1}]] {
    lappend offsets [expr {$unit_x + $slot * $pitch}]
}
set x_div [clear_offset [pin_xs lo] $offsets $x_b 0.05 1.2]
lassign [resistor_row RDIV $DIVIDER_UNIT $segments $chains $x_div [expr {$core_bottom - 1.3}]] div_right terminals div_bottom
lappend BLOCKS [list "Ra in Rb" $x_div [expr {$core_bottom - 1.9 - [lindex $DIVIDER_UNIT 1]}] $div_right [expr {$core_bottom - 1.3}] lower]
foreach terminal $terminals {
    lassign $terminal net xt yt side kind
    switch -- $net {
        vss { riser vss $xt $yt [expr {$kind eq "dummy" ? 2 : 1}] [expr {$kind eq "dummy" ? 0.3 : 0.3}] [expr {$kind eq "dummy" ? 1 : 2}] }
        r2b { riser r2b $xt $yt 1 0.8 2 }
        vbe { riser vbe $xt $yt 1 }
        default { error "unexpected terminal $net of the divider row" }
    }
}

# Op-amp's resistor row nearest the channel; the NMOS bias column below it, facing up, shifted to clear it
set x_c [expr {max($core_right, $div_right) + 2.0}]
set segments {{D 1}}
set chains {}
set index 1
foreach chain $LOAD_CHAINS {
    lassign $chain name first last units
    lappend segments [list $name $units]
    lappend chains [list $first $last 1 [list [list $index +]] {}]
    incr index
}
lappend segments {D 1}
lassign [resistor_row RLOAD $LOAD_UNIT $segments $chains $x_c -2.4] load_right terminals load_bottom
lappend BLOCKS [list "RL, Rz" $x_c [expr {-3.0 - [lindex $LOAD_UNIT 1]}] $load_right -2.4 lower]
foreach terminal $terminals {
    lassign $terminal net xt yt side kind
    riser $net $xt $yt [expr {$kind eq "dummy" ? 2 : 1}]
}

set BIAS_COLUMN [list [list MNNC {*}$MNNC_SIZE ncas ncas vss] [list MNB {*}$MNB_SIZE nb nb vss] \
    [list MNV {*}$MNV_SIZE vcp nb vss]]
lassign [column_buses $BIAS_COLUMN n 0 vss] buses left right
set offsets {}
foreach {key bx} $buses { lappend offsets $bx }
set xc [clear_offset [pin_xs lo] $offsets [expr {$x_c - $left}] 0.05 0.8]
set pin_line [expr {$load_bottom - 1.0}]
frame 0 $pin_line -1
lassign [mos_column $BIAS_COLUMN n $xc 2.0 vss] left right bias_top
lappend BLOCKS [list "bias" $left [expr {$pin_line - $bias_top}] $right $pin_line lower]
set lower_right [expr {max($load_right, $right)}]
set lower_bottom [expr {min($array_bottom, $div_bottom, $pin_line - $bias_top) - 0.5}]
frame 0 0 1

# ---------------------------------------------------------------- channel

set height [plan_channel]
puts "bgr_core: channel of [llength [array names track_of]] nets, [format %.1f $height] um"
box 0 0 0 0
getcell bgr_core_upper child 0 0 parent 0 [um $height]
draw_channel $height

# Ports: vref and r2a at R2's own heads, the others on their tracks
foreach net $PORTS {
    if {[info exists LABEL($net)]} {
        lassign $LABEL($net) lx ly layer
        label_at $net $layer $lx $ly
    } elseif {[info exists track_of($net)]} {
        label_track $net
    } else {
        error "port $net has no track"
    }
}

file mkdir build/layout
# Blocks for the picture, in the parent's um
set handle [open build/layout/bgr_core_blocks.txt w]
foreach block $BLOCKS {
    lassign $block name x1 y1 x2 y2 tier
    set dy [expr {$tier eq "upper" ? $height : 0.0}]
    puts $handle [format "%.2f %.2f %.2f %.2f %s" $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] $name]
}
puts $handle [format "%.2f %.2f %.2f %.2f %s" 0 0 [expr {max($upper_right, $lower_right)}] $height channel]
close $handle

# Write the GDS
load bgr_core
select top cell
puts "bgr_core: [box values]"
file mkdir build/layout
gds write build/layout/bgr_core.gds
puts "bgr_core: wrote build/layout/bgr_core.gds"
quit -noprompt
