# Layout of bgr_core

# Take the unit counts from scripts/schematic_core.py
set Q1_UNITS 12
set Q2_UNITS [expr {8 * $Q1_UNITS}]
set Q3_UNITS 4
set R1_UNITS 6
set R2_UNITS 44
set RA_UNITS 7
set RB_UNITS 43
set RL_UNITS 23
set RZ_UNITS 7

# Arrange the active npn units 8 by 14 with Q1 as 2 rows in the centre, plus a ring of dummies
set ARRAY_ROWS 8
set ARRAY_COLUMNS 14
set Q1_ROWS 2

# Size the rppd units, w and l in um
set CORE_UNIT {1 7.2}     ;# R1 and R2: one unit, so their ratio tracks
set DIVIDER_UNIT {1 50}   ;# Ra and Rb: 1.5 uA of the output leg in little area
set LOAD_UNIT {0.5 50}    ;# RL and Rz: 590k and 180k in few squares of area

# Size the Miller capacitor, a square side in um
set CAP_SIDE 30           ;# about 1.35 pF, as in the schematic

# List the MOS as name, kind, w, l, drain, gate, source; the body is the group's
proc device {group args} { lappend ::$group $args }

device MIRROR_PMOS MD2 p 1 0.5 vcp pd_b vdd     ;# small: only leakage paths in power-down
device MIRROR_PMOS MPV p 1 8 vcp vcp vdd        ;# 1/8 at 1 uA: vcp 1.45 V below vdd
device MIRROR_PMOS MPNB p 4.8 6 nb vg vdd       ;# 0.2 of a leg unit, 1 uA
device MIRROR_PMOS MP1 p 24 6 m1 vg vdd         ;# 144 um2 for 0.25% current sigma
device MIRROR_PMOS MP2 p 24 6 m2 vg vdd         ;# matched to MP1, beside it
device MIRROR_PMOS MP3 p 24 6 m3 vg vdd         ;# output leg, matched to MP1
device MIRROR_PMOS MPT p 9.6 6 mt vg vdd        ;# tail, 0.4 of a leg unit, 2 uA
device MIRROR_PMOS MPNC p 4.8 6 ncas vg vdd     ;# as MPNB
device MIRROR_PMOS MC1 p 8 1 x vcp m1           ;# 8/1 cascode holds m1 against x, y and vref
device MIRROR_PMOS MC2 p 8 1 y vcp m2           ;# as MC1
device MIRROR_PMOS MC3 p 8 1 vref vcp m3        ;# as MC1
device MIRROR_PMOS MCT p 3.2 1 tail vcp mt      ;# tail cascode, 0.4 of MC1

# Keep the op-amp's power-down switches beside its load, so that the o1, da and vgo tracks stay short.
# o1's capacitance forms a pole with Rz that costs phase margin.
device LOAD_PMOS MD4 p 1 0.5 da pd_b vdd        ;# as MD2
device LOAD_PMOS MPLA p 2 8 da da vdd           ;# 2/8 at 1 uA: low gm/Id, 0.13 mV at the input
device LOAD_PMOS MPLB p 2 8 o1 da vdd           ;# matched to MPLA, beside it
device LOAD_PMOS MPS p 8 8 vgo o1 vdd           ;# 4x MPLB: 4 uA at zero systematic offset
device LOAD_PMOS MD3 p 1 0.5 o1 pd_b vdd        ;# as MD2
device LOAD_PMOS MD1 p 1 0.5 vgo pd_b vdd       ;# as MD2

device NMOS MNCA n 4 1 da ncas fa               ;# 4/1 fold cascode, low VGS
device NMOS MNCB n 4 1 o1 ncas fb               ;# matched to MNCA, beside it
device NMOS MNSA n 10 30 fa nb vss              ;# 10/30 sink: 300 um2, 0.2 mV at the input
device NMOS MNSB n 10 30 fb nb vss              ;# matched to MNSA, beside it
device NMOS MNB n 5 30 nb nb vss                ;# half of a sink
device NMOS MNV n 5 30 vcp nb vss               ;# as MNB
device NMOS MNNC n 1 24 ncas ncas vss           ;# 1/24 at 1 uA: ncas 1.36 V
device NMOS MRL n 1 0.5 rl pd_b vss             ;# opens the load in power-down
device NMOS MD5 n 1 0.5 nb pd vss               ;# small: only leakage paths in power-down
device NMOS MD6 n 1 0.5 ncas pd vss             ;# as MD5
device NMOS MD7 n 1 0.5 x pd vss                ;# as MD5, holds the diode tops low
device NMOS MD8 n 1 0.5 q2 pd vss               ;# as MD7
device NMOS MD9 n 1 0.5 fa pd vss               ;# as MD5, holds the folding nodes low
device NMOS MD10 n 1 0.5 fb pd vss              ;# as MD9

# Cross-couple the input pair, near row then far row: A B / B A
set PAIR {72 4.5}         ;# w and l: W/L 16 for gm at 1 uA, still 648 um2 a side for 0.18 mV
set PAIR_FINGERS 2        ;# 36 um fingers keep the quad as tall as before
set QUAD {
    {MPA_1 fa x} {MPB_1 fb y}
    {MPB_2 fb y} {MPA_2 fa x}
}

# Give each net a track on Metal4, lowest first. The tracks beside o1 end where it begins, to keep
# its coupling to vgo and da low.
set NETS {vss vbe r2b q2 x y vref r2a rl cz vgo mt o1 tail da fa fb nb ncas m1 m2 m3 vcp vg pd pd_b vdd}
set PORTS {vdd vss vref vbe x y q2 vg vgo vcp r2a r2b pd pd_b o1}
set TRACK_PITCH 1.0
set TRACK_WIDTH 0.4

set pdk $::env(PDK_ROOT)/ihp-sg13g2

# Place the kit's npn13G2 cell unchanged
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bgr_core -silent
snap internal

# Draw in um on the 5 nm grid
proc grid {value} { return [expr {round($value * 200) / 200.0}] }
proc um {value} { return "[grid $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal lo to metal hi, with pads that meet the minimum area
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        square metal$level $x $y 0.2
        square metal[expr {$level + 1}] $x $y 0.2
        square via$level $x $y 0.1
    }
}

proc track_y {net} {
    global NETS TRACK_PITCH
    set index [lsearch -exact $NETS $net]
    if {$index < 0} { error "no track for net $net" }
    return [expr {$index * $TRACK_PITCH}]
}

# Strap from above the channel: Metal3 down to the net's track
proc strap_down {net x y lo} {
    global taps
    set ty [track_y $net]
    if {$lo < 3} { stack $x $y $lo 3 }
    rect metal3 [expr {$x - 0.15}] [expr {$y + 0.15}] [expr {$x + 0.15}] [expr {$ty - 0.15}]
    square via3 $x $ty 0.1
    lappend taps($net) $x
}

# Strap from below the channel: Metal5 up to the net's track
proc strap_up {net x y lo} {
    global taps
    set ty [track_y $net]
    if {$lo < 5} { stack $x $y $lo 5 }
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    square via4 $x $ty 0.1
    lappend taps($net) $x
}

# Put a generated cell's centre at x y
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# hv MOS with its guard ring, gate contacts on both ends, w a finger
proc mos {name kind w l x y {fingers 1}} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $fingers m 1 guard 1
    centre $name $x $y
}

# The kit's generator puts, from the device centre, the drain and source stripes at l/2 + 0.19 um,
# the gate pads at w/2 + 0.22 um and the guard ring's outer edge at l/2 + 0.78 um and w/2 + 0.67 um.
# Half widths of a MOS cell: NWell for PMOS, ThickGateOx for NMOS
proc half_width {kind l} { return [expr {$l / 2.0 + ($kind eq "p" ? 1.47 : 1.12)}] }

# Terminals of a MOS that faces the channel below: drain left, source right, gate on the lower bar.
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
        strap_down $net $xt $via_y 3
    }
    set gate_y [expr {$y - $w / 2.0 - 0.22}]
    # short gates: the kit's gate pads fall under the Metal2 area rule, so lengthen both outwards
    if {$l < 1} {
        set bar [expr {$l / 2.0 - 0.11}]
        rect metal2 [expr {$x - $bar}] [expr {$gate_y - 0.45}] [expr {$x + $bar}] [expr {$gate_y + 0.145}]
        rect metal2 [expr {$x - $bar}] [expr {$y + $w / 2.0 + 0.075}] [expr {$x + $bar}] [expr {$y + $w / 2.0 + 0.67}]
    }
    square via2 $x $gate_y 0.1
    strap_down $gate $x $gate_y 3
}

# Terminals of a two-finger MOS that faces the channel below: source on the outer stripes, drain on the
# shared middle one, both gate pads joined by a Metal2 bar under them. Each strap leaves at x plus
# its offset in finger pitches (tails mirrored), so that the far row can pass between the near row's straps.
proc finger_straps {w l x y drain gate source offsets} {
    lassign $offsets source_dx drain_dx gate_dx
    set pitch [expr {$l + 0.38}]
    set via_y [expr {$y - $w / 2.0 + 0.48}]
    foreach {net xs xt} [list \
            $source [expr {$x - $pitch}] [expr {$x - $source_dx * $pitch}] \
            $drain $x [expr {$x + $drain_dx * $pitch}] \
            $source [expr {$x + $pitch}] [expr {$x + $source_dx * $pitch}]] {
        square via2 $xs $via_y 0.1
        rect metal3 [expr {min($xs, $xt) - 0.15}] [expr {$via_y - 0.15}] [expr {max($xs, $xt) + 0.15}] [expr {$via_y + 0.15}]
        strap_down $net $xt $via_y 3
    }
    set bar_y [expr {$y - $w / 2.0 - 0.5}]
    set bar_x [expr {$pitch - 0.3}]
    rect metal2 [expr {$x - $bar_x}] [expr {$bar_y - 0.165}] [expr {$x + $bar_x}] [expr {$bar_y + 0.165}]
    set xg [expr {$x + $gate_dx * $pitch}]
    square via2 $xg $bar_y 0.1
    strap_down $gate $xg $bar_y 3
}

# Row of MOS above the channel, outer ring edges on ring_y, rings joined by a Metal1 strip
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
        ring_stubs $xc $l $ring_y
        if {$first} {
            set start [expr {$xc - $l / 2.0 - 0.78}]
            strap_down $body [expr {$xc - $l / 2.0 - 1.1}] [expr {$ring_y - 0.55}] 1
            set first 0
        }
        set x [expr {$xc + $half}]
        set stop [expr {$xc + $l / 2.0 + 0.78}]
    }
    rect metal1 [expr {$start - 0.6}] [expr {$ring_y - 0.8}] $stop [expr {$ring_y - 0.3}]
    return $x
}

# Join a guard ring to the strip below it at its corners only: a wide ring side next to the gate pad breaks M1.e
proc ring_stubs {xc l ring_y} {
    foreach side {-1 1} {
        set outer [expr {$xc + $side * ($l / 2.0 + 0.78)}]
        rect metal1 $outer [expr {$ring_y - 0.8}] [expr {$outer - $side * 0.16}] [expr {$ring_y + 0.16}]
    }
}

set channel_top [expr {([llength $NETS] - 1) * $TRACK_PITCH}]
set upper_ring [expr {$channel_top + 2.0}]
set lower_edge -2.0

# Draw the mirror legs, bias legs and power-down switches
puts "bgr_core: drawing the MOS row"
set x 0.0
set x [mos_row $MIRROR_PMOS $x $upper_ring vdd]

# Draw the input quad in its own well on tail
if {$PAIR_FINGERS != 2} { error "the quad's straps are laid out for two fingers a device" }
set x [expr {$x + 2.0}]
lassign $PAIR pair_w pair_l
set finger_w [expr {$pair_w / double($PAIR_FINGERS)}]
# span from the outer edge of the first gate to that of the last, which places the stripes and ring as one gate would
set span [expr {$PAIR_FINGERS * ($pair_l + 0.38) - 0.38}]
set half [half_width p $span]
set height [expr {$finger_w + 2 * 1.36}]
set near_y [expr {$upper_ring + $finger_w / 2.0 + 0.67}]
set far_y [expr {$near_y + $height - 1.0}]
set quad_start [expr {$x + $half - $span / 2.0 - 0.78}]
foreach column {0 1} {
    set xc [expr {$x + $half + $column * (2 * $half - 1.0)}]
    lassign [lindex $QUAD $column] name drain gate
    mos $name p $finger_w $pair_l $xc $near_y $PAIR_FINGERS
    finger_straps $finger_w $pair_l $xc $near_y $drain $gate tail {1 0 -0.5}
    lassign [lindex $QUAD [expr {$column + 2}]] name drain gate
    mos $name p $finger_w $pair_l $xc $far_y $PAIR_FINGERS
    # far row: straps pass a quarter pitch from the near device's own straps
    finger_straps $finger_w $pair_l $xc $far_y $drain $gate tail {0.75 0.25 -0.25}
    ring_stubs $xc $span $upper_ring
    ring_stubs $xc $span [expr {$far_y - $finger_w / 2.0 - 0.67}]
}
set x [expr {$xc + $half}]
rect metal1 [expr {$quad_start - 0.6}] [expr {$upper_ring - 0.8}] [expr {$xc + $span / 2.0 + 0.78}] [expr {$upper_ring - 0.3}]
strap_down tail [expr {$quad_start - 0.32}] [expr {$upper_ring - 0.55}] 1

# Draw the folded-cascode load and the second stage
set x [expr {$x + 2.0}]
set x [mos_row $LOAD_PMOS $x $upper_ring vdd]

# Draw the NMOS of the op-amp and the bias
set x [expr {$x + 2.5}]
set x [mos_row $NMOS $x $upper_ring vss]

# npn13G2 cell: pitch where the pSD of neighbours abuts, pads relative to the emitter centre
set NPN_PITCH_X 6.7
set NPN_PITCH_Y 7.11
set NPN_TOP 3.78

# One npn unit. Collector and base go to column tracks over Metal2 stubs, the emitter to its row line.
proc npn {x y collector base track_c track_b} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [um $x] [um $y]
    if {$collector eq "vss"} {
        # dummy: collector and emitter shorted, base left open. With all three terminals on vss the
        # kit's VBIC unit never converges in Newton, so no operating point could start from a guess.
        rect metal1 [expr {$x - 0.35}] [expr {$y + 0.77}] [expr {$x + 0.35}] [expr {$y + 1.01}]
        return
    }
    if {$collector eq $base} {
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
    }
    if {$collector ne "vss"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y + 1.01}] [expr {$x + 0.2}] [expr {$y + 1.45}]
        square via1 $x [expr {$y + 1.275}] 0.1
        rect metal2 [expr {min($x, $track_c) - 0.2}] [expr {$y + 1.1}] [expr {max($x, $track_c) + 0.2}] [expr {$y + 1.45}]
        square via2 $track_c [expr {$y + 1.275}] 0.1
    }
    if {$collector ne $base} {
        set xb [expr {$x - 0.6}]
        rect metal1 [expr {$xb - 0.2}] [expr {$y - 1.45}] [expr {$xb + 0.2}] [expr {$y - 1.02}]
        square via1 $xb [expr {$y - 1.275}] 0.1
        rect metal2 [expr {min($xb, $track_b) - 0.2}] [expr {$y - 1.45}] [expr {max($xb, $track_b) + 0.2}] [expr {$y - 1.1}]
        square via2 $track_b [expr {$y - 1.275}] 0.1
    }
}

# Common-centroid npn array: Q1 in the centre, Q3 at the corners of the active units, Q2 around, dummies outside
proc npn_array {x0 top} {
    global ARRAY_ROWS ARRAY_COLUMNS Q1_UNITS Q2_UNITS Q1_ROWS Q3_UNITS NPN_PITCH_X NPN_PITCH_Y NPN_TOP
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
    set y0 [expr {$top - $NPN_TOP - ($rows - 1) * $NPN_PITCH_Y}]
    set corners [list 1 [expr {$columns - 2}]]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $NPN_PITCH_X}]
        set left [expr {$x - 2.2}]
        set right [expr {$x + 2.2}]
        set middle [expr {$x - 1.4}]
        unset -nocomplain lowest
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + $row * $NPN_PITCH_Y}]
            set edge [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
            set q1 [expr {$row >= $q1_row && $row < $q1_row + $Q1_ROWS && $column >= $q1_column && $column < $q1_column + $q1_columns}]
            set q3 [expr {($row == 1 || $row == $rows - 2) && $column in $corners}]
            if {$edge} {
                npn $x $y vss vss 0 0
            } elseif {$q3} {
                npn $x $y r2b vbe $left $middle
                foreach {net track} [list r2b $left vbe $middle] {
                    if {![info exists lowest($net)]} { set lowest($net) [list $track $y] }
                }
            } elseif {$q1} {
                npn $x $y x x $left 0
                if {![info exists lowest(x)]} { set lowest(x) [list $left $y] }
            } else {
                npn $x $y q2 q2 $right 0
                if {![info exists lowest(q2)]} { set lowest(q2) [list $right $y] }
            }
        }
        # column tracks on Metal3, then up to the channel
        foreach net [array names lowest] {
            lassign $lowest($net) xt yt
            rect metal3 [expr {$xt - 0.15}] [expr {$yt - 1.45}] [expr {$xt + 0.15}] [expr {$top + 0.6}]
            strap_up $net $xt [expr {$top + 0.4}] 3
        }
    }
    # emitter row lines, joined at both sides over the substrate ring
    set x1 [expr {$x0 - 3.35 - 1.2}]
    set x2 [expr {$x0 + ($columns - 1) * $NPN_PITCH_X + 3.35 + 1.2}]
    set bottom [expr {$y0 - 3.33 - 1.2}]
    tie_ring $x1 $bottom $x2 [expr {$top + 1.2}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $NPN_PITCH_Y}]
        rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        square via1 $x1 $y 0.1
        square via1 $x2 $y 0.1
    }
    foreach x [list $x1 $x2] {
        rect metal2 [expr {$x - 0.4}] [expr {$y0 - 0.4}] [expr {$x + 0.4}] [expr {$top + 0.6}]
        strap_up vss $x [expr {$top + 0.4}] 2
    }
    return $x2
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

# Terminal of a resistor unit on one side: Metal1 from the head outwards, via point returned
proc resistor_end {x pad_y side half} {
    rect metal1 [expr {$x - $half}] [expr {$pad_y - $side * 0.08}] [expr {$x + $half}] [expr {$pad_y + $side * 0.45}]
    return [expr {$pad_y + $side * 0.25}]
}

# Row of rppd units from one generated cell. pattern holds a chain letter a slot (D for a dummy on vss);
# chains maps a letter to its first and last net. The majority chain hops on Metal2, the others on Metal3.
proc resistor_row {name unit pattern chains x_left top} {
    lassign $unit w l
    set count [llength $pattern]
    set pitch [expr {$w + 0.48}]
    set half [expr {$w / 2.0 - 0.02}]
    set xc [expr {$x_left + ($count - 1) * $pitch / 2.0 + $w / 2.0 + 0.44}]
    set yc [expr {$top - $l / 2.0 - 0.61}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx $count bar 0 guard 0 vias 0
    centre $name $xc $yc
    set pad(1) [expr {$yc + $l / 2.0 + 0.28}]
    set pad(-1) [expr {$yc - $l / 2.0 - 0.28}]
    set counts {}
    foreach letter $pattern { dict incr counts $letter }
    set majority [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
    for {set slot 0} {$slot < $count} {incr slot} {
        set x($slot) [expr {$xc + ($slot - ($count - 1) / 2.0) * $pitch}]
        set letter [lindex $pattern $slot]
        if {$letter eq "D"} {
            set top_via [resistor_end $x($slot) $pad(1) 1 $half]
            set bottom_via [resistor_end $x($slot) $pad(-1) -1 $half]
            square via1 $x($slot) $top_via 0.1
            square via1 $x($slot) $bottom_via 0.1
            rect metal2 [expr {$x($slot) - 0.15}] [expr {$bottom_via - 0.15}] [expr {$x($slot) + 0.15}] [expr {$top_via + 0.15}]
            strap_up vss $x($slot) $top_via 2
        } else {
            lappend slots($letter) $slot
        }
    }
    dict for {letter ends} $chains {
        lassign $ends first last
        set side 1
        set previous ""
        foreach slot $slots($letter) {
            set entry [resistor_end $x($slot) $pad($side) $side $half]
            if {$previous eq ""} {
                strap_up $first $x($slot) $entry 1
            } elseif {$slot == $previous + 1} {
                rect metal1 [expr {$x($previous) - $half}] [expr {$pad($side) - $side * 0.08}] [expr {$x($slot) + $half}] [expr {$pad($side) + $side * 0.45}]
            } else {
                set level [expr {$letter eq $majority ? 2 : 3}]
                set hop [expr {$pad($side) + $side * ($level == 2 ? 1.0 : 1.8)}]
                foreach end [list $previous $slot] {
                    stack $x($end) $entry 1 $level
                    rect metal$level [expr {$x($end) - 0.15}] $entry [expr {$x($end) + 0.15}] [expr {$hop + $side * 0.15}]
                }
                rect metal$level $x($previous) [expr {$hop - 0.15}] $x($slot) [expr {$hop + 0.15}]
            }
            set side [expr {-$side}]
            set exit [resistor_end $x($slot) $pad($side) $side $half]
            set previous $slot
        }
        strap_up $last $x($previous) $exit 1
    }
    return [expr {$xc + ($count - 1) * $pitch / 2.0 + $w / 2.0 + 0.44}]
}

# Interleave a minority chain evenly into a majority chain, dummies at both ends
proc interleave {minority many majority most} {
    set total [expr {$many + $most}]
    set pattern [lrepeat $total $majority]
    for {set index 0} {$index < $many} {incr index} {
        lset pattern [expr {int(($index + 0.5) * $total / $many)}] $minority
    }
    return [list D {*}$pattern D]
}

# Spread R1 through R2
puts "bgr_core: drawing the resistor rows, the npn array and the capacitor"
set x 0.0
set pattern [interleave A $R1_UNITS B $R2_UNITS]
set x [resistor_row RCORE $CORE_UNIT $pattern {A {y q2} B {vref r2a}} $x [expr {$lower_edge - 1.0}]]

# Draw the npn array
set x [expr {$x + 4.0}]
set x [npn_array [expr {$x + 3.35}] $lower_edge]

# Spread Ra through Rb, the divider of the VBE multiplier
set x [expr {$x + 3.0}]
set pattern [interleave A $RA_UNITS B $RB_UNITS]
set x [resistor_row RDIV $DIVIDER_UNIT $pattern {A {r2b vbe} B {vbe vss}} $x [expr {$lower_edge - 1.0}]]

# Draw the second-stage load and the nulling resistor
set x [expr {$x + 3.0}]
set pattern [list D {*}[lrepeat $RL_UNITS A] {*}[lrepeat $RZ_UNITS B] D]
set x [resistor_row RLOAD $LOAD_UNIT $pattern {A {vgo rl} B {cz o1}} $x [expr {$lower_edge - 1.0}]]

# Join the Miller capacitor's bottom plate (Metal5) to cz and its top plate (TopMetal1) to vgo through an island of Metal5
set x [expr {$x + 3.0}]
set cap_half [expr {$CAP_SIDE / 2.0}]
set cap_x [expr {$x + $cap_half + 0.6}]
set cap_y [expr {$lower_edge - 1.0 - $cap_half - 0.6}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim CC w $CAP_SIDE l $CAP_SIDE
centre CC $cap_x $cap_y
strap_up cz [expr {$cap_x - $cap_half + 5.0}] [expr {$cap_y + $cap_half + 0.3}] 5
set island_x [expr {$cap_x + $cap_half - 5.0}]
set island_y [expr {$cap_y + $cap_half + 2.5}]
rect metal6 [expr {$island_x - 0.82}] [expr {$cap_y + $cap_half - 1.0}] [expr {$island_x + 0.82}] [expr {$island_y + 0.82}]
square metal5 $island_x $island_y 0.5
square via5 $island_x $island_y 0.31
strap_up vgo $island_x $island_y 5

# Draw the tracks and label the ports
foreach net $NETS {
    if {![info exists taps($net)]} { continue }
    set ty [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.3}]
    rect metal4 $x1 [expr {$ty - $TRACK_WIDTH / 2}] $x2 [expr {$ty + $TRACK_WIDTH / 2}]
    if {[lsearch -exact $PORTS $net] >= 0} {
        box [um $x1] [um [expr {$ty - 0.1}]] [um [expr {$x1 + 0.2}]] [um [expr {$ty + 0.1}]]
        label $net center metal4
    }
}

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/bgr_core.gds
puts "bgr_core: wrote build/layout/bgr_core.gds"
quit -noprompt
