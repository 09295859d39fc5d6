source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] bank.tcl]
source [file join [file dirname [info script]] drivers.tcl]

# BANK CELLS
# One slice (C1 to rfp and C2 to rfn over nodes a and b, the switch and two rhigh of two
# series segments each), and a dummy pair whose plates are shorted to the ground taps.
slice_cell
dummy_cell

load core
box 0 0 0 0

# The tank axis is x = 0: rfp and the A devices on the left, rfn and the B devices on the right.
# Heights are measured from the centre line of the PO row.
set po_y 120.0
set line_y [dict create m -3.0 1 -4.2 2 -5.4 4 -6.6 i -7.8]
set foot_y [expr {$po_y - 12.0}]
set foot_gate_y [dict create m -3.0 1 -4.0 2 -5.0 4 -6.0 i -7.0]
set cfix_side 18.7                           ;# CFIX w = l in the core schematic
set spine_in 6.0
set spine_out 11.0
set coupling_y [expr {$po_y + 20.6}]
set bias_y [expr {$po_y + 42.0}]
set tank_y [expr {$po_y - 34.0}]
set grid_x 40.0
set bank_top [expr {$tank_y - 16.0}]


# POWER OSCILLATOR AND INJECTION PAIR
# Each side holds 35 fingers of 3 um: 14 two-finger units of the main pair, two of the 4x pair,
# the 2x pair as two single fingers and the 1x finger in the middle, so every pair is centred
# on unit 9. Two-finger units put their drain between two sources, which nearly halves the drain
# junction on rfp and rfn against a unit with its drains outside.
set unit_order {m m m 4 m m 2 m m 1 m m 2 m m 4 m m m}
set row_inner 5.0
set unit_gap 0.3
set unit_x {}
set edge $row_inner
foreach pair $unit_order {
    set nf [expr {$pair in {1 2} ? 1 : 2}]
    set half [expr {(0.3 + 0.51 * $nf) / 2.0}]
    lappend unit_x [expr {$edge + $half}]
    set edge [expr {$edge + 2.0 * $half + $unit_gap}]
}
set row_outer [expr {$edge - $unit_gap}]

foreach side {-1 1} tag {A B} {
    set unit 0
    foreach pair $unit_order offset $unit_x {
        set x [expr {$side * $offset}]
        if {$pair in {1 2}} {
            # single finger, drain column on the outer side of both halves
            nmos M${tag}${pair}_$unit $x $po_y 3 1
            straps $x $po_y 3 1 [expr {$side < 0 ? "even" : "odd"}]
        } else {
            nmos M${tag}${pair}_$unit $x $po_y 3 2
            straps $x $po_y 3 2 odd
        }

        # source strap down to its pair's foot line
        set ly [expr {$po_y + [dict get $line_y $pair]}]
        rect via2 [expr {$x - 0.4}] [expr {$po_y - 1.15}] [expr {$x + 0.4}] [expr {$po_y - 0.35}]
        rect metal3 [expr {$x - 0.4}] [expr {$ly - 0.3}] [expr {$x + 0.4}] [expr {$po_y - 0.35}]
        rect via2 [expr {$x - 0.4}] [expr {$ly - 0.25}] [expr {$x + 0.4}] [expr {$ly + 0.25}]

        # drain stack up to Metal5
        vias 2 5 [expr {$x - 0.5}] [expr {$po_y + 0.3}] [expr {$x + 0.5}] [expr {$po_y + 1.15}]

        # gate to the cross-coupled gate line (gp on Metal3, gn on Metal4)
        rect metal1 [expr {$x - 0.5}] [expr {$po_y + 1.615}] [expr {$x + 0.5}] [expr {$po_y + 4.6}]
        if {$side < 0} {
            vias 1 3 [expr {$x - 0.4}] [expr {$po_y + 2.7}] [expr {$x + 0.4}] [expr {$po_y + 3.3}]
        } else {
            vias 1 4 [expr {$x - 0.4}] [expr {$po_y + 3.9}] [expr {$x + 0.4}] [expr {$po_y + 4.5}]
        }
        incr unit
    }
    set outer [expr {$side * $row_outer}]
    set inner [expr {$side * $row_inner}]

    # gate lines along the top and bottom gate contacts
    rect metal1 [expr {min($outer, $inner)}] [expr {$po_y + 1.615}] [expr {max($outer, $inner)}] [expr {$po_y + 1.825}]
    rect metal1 [expr {min($outer, $inner)}] [expr {$po_y - 1.825}] [expr {max($outer, $inner)}] [expr {$po_y - 1.615}]

    # drain line on Metal2, one TopVia1 strip and the tank bar on TopMetal1
    rect metal2 [expr {min($outer, 2.0 * $side)}] [expr {$po_y + 0.15}] [expr {max($outer, 2.0 * $side)}] [expr {$po_y + 1.25}]
    set first [expr {$side * ([lindex $unit_x 0] - 0.5)}]
    set last [expr {$side * ([lindex $unit_x end] + 0.5)}]
    vias 5 6 [expr {min($first, $last)}] [expr {$po_y - 0.4}] [expr {max($first, $last)}] [expr {$po_y + 1.7}]
    rect metal6 [expr {min($outer, 1.5 * $side)}] [expr {$po_y - 1.6}] [expr {max($outer, 1.5 * $side)}] [expr {$po_y + 2.4}]

    # injection device next to the axis, w = 2 um fingers
    set x [expr {$side * 3.0}]
    nmos MI$tag $x $po_y 2 4
    straps $x $po_y 2 4
    set ly [expr {$po_y + [dict get $line_y i]}]
    rect via2 [expr {$x - 0.4}] [expr {$po_y - 0.7}] [expr {$x + 0.4}] [expr {$po_y - 0.3}]
    rect metal3 [expr {$x - 0.4}] [expr {$ly - 0.3}] [expr {$x + 0.4}] [expr {$po_y - 0.3}]
    rect via2 [expr {$x - 0.4}] [expr {$ly - 0.25}] [expr {$x + 0.4}] [expr {$ly + 0.25}]
    vias 2 5 [expr {$x - 0.5}] [expr {$po_y + 0.25}] [expr {$x + 0.5}] [expr {$po_y + 0.7}]
    vias 5 6 [expr {$x - 1.0}] [expr {$po_y - 0.4}] [expr {$x + 1.0}] [expr {$po_y + 1.7}]
    # its gate rises on Metal2 to the injection bias resistor
    rect metal1 [expr {$x - 0.5}] [expr {$po_y + 1.115}] [expr {$x + 0.5}] [expr {$po_y + 2.0}]
    rect via1 [expr {$x - 0.4}] [expr {$po_y + 1.5}] [expr {$x + 0.4}] [expr {$po_y + 1.95}]
    rect metal2 [expr {$x - 0.4}] [expr {$po_y + 1.5}] [expr {$x + 0.4}] [expr {$bias_y - 3.95}]
}

# foot lines for sm, s1, s2, s4 and si across both halves
dict for {pair offset} $line_y {
    rect metal2 -34.0 [expr {$po_y + $offset - 0.3}] 34.0 [expr {$po_y + $offset + 0.3}]
}

# cross-coupled gate lines
rect metal3 -34.0 [expr {$po_y + 2.6}] 31.0 [expr {$po_y + 3.4}]
rect metal4 -31.0 [expr {$po_y + 3.8}] 34.0 [expr {$po_y + 4.6}]

# substrate tap above the PO row
ptap -34.0 [expr {$po_y + 5.6}] 34.0 [expr {$po_y + 6.0}]

# FOOT SWITCHES
# Each foot switch is split in two mirrored halves: {pair, centre, finger width, fingers, drain rises}.
# A rise comes up on Metal4 under a PO unit of its own pair or clear of the source drops that
# cross its foot line, which come down on Metal3 at the unit centres.
# MFm sits under the middle of the row with a rise at main units 7 and 11, and MF4 under unit 3.
set foot_plan [list \
    {i 3.0 2 4 {3.0}} \
    {1 6.0 3 1 {6.0}} \
    {2 8.0 3 2 {8.0}} \
    [list 4 [lindex $unit_x 3] 3 4 [list [lindex $unit_x 3]]] \
    [list m [lindex $unit_x 9] 3 28 [list [lindex $unit_x 7] [lindex $unit_x 11]]]]
foreach side {-1 1} tag {A B} {
    foreach entry $foot_plan {
        lassign $entry pair offset w nf rises
        set x [expr {$side * $offset}]
        nmos MF${pair}$tag $x $foot_y $w $nf
        if {$nf % 2} {
            straps $x $foot_y $w $nf [expr {$side < 0 ? "even" : "odd"}]
        } else {
            straps $x $foot_y $w $nf
        }
        set reach [expr {$w / 2.0 - 0.25}]

        # drain straps up to the foot line on Metal4
        set ly [expr {$po_y + [dict get $line_y $pair]}]
        foreach rise $rises {
            set rx [expr {$side * $rise}]
            vias 2 4 [expr {$rx - 0.4}] [expr {$foot_y + 0.25}] [expr {$rx + 0.4}] [expr {$foot_y + $reach}]
            rect metal4 [expr {$rx - 0.4}] [expr {$foot_y + 0.25}] [expr {$rx + 0.4}] [expr {$ly + 0.3}]
            vias 2 4 [expr {$rx - 0.4}] [expr {$ly - 0.25}] [expr {$rx + 0.4}] [expr {$ly + 0.25}]
        }

        # source straps down to the tap strip, four along MFm
        if {$nf > 4} {
            set drops {-5.61 -1.53 1.53 5.61}
        } else {
            set drops [list [expr {-$side * 0.255}]]
        }
        foreach drop $drops {
            set sx [expr {$x + $drop}]
            rect via2 [expr {$sx - 0.3}] [expr {$foot_y - $reach}] [expr {$sx + 0.3}] [expr {$foot_y - 0.25}]
            rect metal3 [expr {$sx - 0.3}] [expr {$foot_y - 8.6}] [expr {$sx + 0.3}] [expr {$foot_y - 0.25}]
            vias 1 3 [expr {$sx - 0.3}] [expr {$foot_y - 8.6}] [expr {$sx + 0.3}] [expr {$foot_y - 8.0}]
        }

        # gate down to its control line on Metal2
        set gy [expr {$foot_y - $w / 2.0 - 0.325}]
        set cy [expr {$foot_y + [dict get $foot_gate_y $pair]}]
        set gx [expr {$x - 0.9}]
        rect metal1 [expr {$gx - 0.3}] [expr {$cy - 0.25}] [expr {$gx + 0.3}] [expr {$gy + 0.21}]
        rect metal1 [expr {min($gx - 0.3, $x - $nf * 0.255)}] $gy [expr {$x + $nf * 0.255}] [expr {$gy + 0.21}]
        rect via1 [expr {$gx - 0.25}] [expr {$cy - 0.2}] [expr {$gx + 0.25}] [expr {$cy + 0.2}]

        # The unused top gate contact of a single finger is below the Metal1 area rule, so it is lengthened.
        if {$nf == 1} {
            set ty [expr {$foot_y + $w / 2.0 + 0.115}]
            rect metal1 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] [expr {$ty + 0.21}]
        }
    }
}
dict for {pair offset} $foot_gate_y {
    rect metal2 -34.0 [expr {$foot_y + $offset - 0.25}] 34.0 [expr {$foot_y + $offset + 0.25}]
}
ptap -34.0 [expr {$foot_y - 8.6}] 34.0 [expr {$foot_y - 8.0}]

# CROSS-COUPLING CAPACITORS
# CCN (rfp to gn) sits under the rfp spine and CCP (rfn to gp) under the rfn spine; their
# bottom plates reach the gate lines, gn on Metal4 and gp on Metal3.
mim CCN [expr {-20.6}] $coupling_y 26
mim CCP 20.6 $coupling_y 26
rect metal5 -30.0 [expr {$po_y + 3.8}] -28.0 [expr {$coupling_y - 13.4}]
rect via4 -30.0 [expr {$po_y + 3.9}] -28.0 [expr {$po_y + 4.5}]
rect metal5 28.0 [expr {$po_y + 2.7}] 30.0 [expr {$coupling_y - 13.4}]
vias 3 5 28.0 [expr {$po_y + 2.7}] 30.0 [expr {$po_y + 3.3}]

# BIAS RESISTORS AND INJECTION COUPLING
# RBP and RBN (vb_po to gp, gn) next to the axis, RIP and RIN (vb_inj to the injection gates) outside them
rhigh RBP -1.0 $bias_y 7
rhigh RBN 1.0 $bias_y 7
rhigh RIP -3.0 $bias_y 7
rhigh RIN 3.0 $bias_y 7
foreach x {-3.0 -1.0 1.0 3.0} {
    rect metal1 [expr {$x - 0.4}] [expr {$bias_y - 4.6}] [expr {$x + 0.4}] [expr {$bias_y - 3.6}]
    rect via1 [expr {$x - 0.3}] [expr {$bias_y - 4.5}] [expr {$x + 0.3}] [expr {$bias_y - 3.95}]
}
rect metal3 -1.4 [expr {$po_y + 2.6}] -0.6 [expr {$bias_y - 3.95}]
rect via2 -1.3 [expr {$bias_y - 4.5}] -0.7 [expr {$bias_y - 3.95}]
rect metal4 0.6 [expr {$po_y + 3.8}] 1.4 [expr {$bias_y - 3.95}]
vias 2 4 0.7 [expr {$bias_y - 4.5}] 1.3 [expr {$bias_y - 3.95}]

# vb_po on Metal1 across the top heads of RBP and RBN, up to the decoupling MIM
rect metal1 -1.3 [expr {$bias_y + 3.595}] 1.3 [expr {$bias_y + 3.885}]
rect metal1 -0.5 [expr {$bias_y + 3.595}] 0.5 [expr {$bias_y + 7.2}]
vias 1 6 -1.0 [expr {$bias_y + 5.2}] 1.0 [expr {$bias_y + 7.2}]
rect metal6 -1.3 [expr {$bias_y + 4.9}] 1.3 [expr {$bias_y + 9.0}]
set cd_y [expr {$bias_y + 23.6}]
mim CD 0.0 $cd_y 30

# vb_inj on Metal2 across the top heads of RIP and RIN
foreach x {-3.0 3.0} {
    rect metal1 [expr {$x - 0.3}] [expr {$bias_y + 3.595}] [expr {$x + 0.3}] [expr {$bias_y + 4.8}]
    rect via1 [expr {$x - 0.25}] [expr {$bias_y + 4.25}] [expr {$x + 0.25}] [expr {$bias_y + 4.75}]
}
rect metal2 -3.4 [expr {$bias_y + 4.2}] 3.4 [expr {$bias_y + 4.8}]

# CIP (xin to gpi) and CIN (xout to gni), bottom plates to the injection gate rises
foreach side {-1 1} name {CIP CIN} {
    set x [expr {$side * 9.5}]
    mim $name $x $bias_y 5.8
    set near [expr {$side * 2.6}]
    set far [expr {$side * 7.0}]
    rect metal5 [expr {min($near, $far)}] [expr {$bias_y - 6.0}] [expr {max($near, $far)}] [expr {$bias_y - 5.2}]
    rect metal5 [expr {min($far, $side * 6.0)}] [expr {$bias_y - 6.0}] [expr {max($far, $side * 6.0)}] [expr {$bias_y - 3.4}]
    vias 2 5 [expr {$side * 3.0 - 0.4}] [expr {$bias_y - 6.0}] [expr {$side * 3.0 + 0.4}] [expr {$bias_y - 5.2}]
}

# TANK ROW: CFIX on the axis, the prescaler tap CTAP on rfp, its dummy CTAPD with CDUM and RTD on rfn
mim CFIX 0.0 $tank_y $cfix_side
rect metal5 [expr {$cfix_side / 2.0 + 0.3}] [expr {$tank_y - 4.0}] 15.6 [expr {$tank_y + 4.0}]
vias 5 7 12.7 [expr {$tank_y - 4.0}] 15.6 [expr {$tank_y + 4.0}]
mim CTAP -20.0 $tank_y 3.2
rect metal6 -21.4 [expr {$tank_y - 1.0}] -10.0 [expr {$tank_y + 1.0}]
mim CTAPD 20.0 $tank_y 3.2
rect metal6 15.0 [expr {$tank_y - 1.0}] 21.4 [expr {$tank_y + 1.0}]
mim CDUM 29.0 $tank_y 2.0
rect metal5 21.8 [expr {$tank_y - 1.0}] 25.2 [expr {$tank_y + 1.0}]
vias 5 6 23.6 [expr {$tank_y - 1.0}] 25.2 [expr {$tank_y + 1.0}]
rect metal6 23.6 [expr {$tank_y - 1.0}] 29.8 [expr {$tank_y + 1.0}]
rhigh RTD 33.0 $tank_y 7
rect metal1 32.6 [expr {$tank_y + 3.595}] 33.4 [expr {$tank_y + 4.6}]
vias 1 5 32.6 [expr {$tank_y + 4.0}] 33.4 [expr {$tank_y + 4.6}]
rect metal5 24.2 [expr {$tank_y + 4.0}] 33.4 [expr {$tank_y + 4.6}]
rect metal5 24.2 [expr {$tank_y + 0.9}] 25.2 [expr {$tank_y + 4.6}]
rect metal1 32.7 [expr {$tank_y - 13.5}] 33.3 [expr {$tank_y - 3.595}]
rect metal5 28.0 [expr {$tank_y - 13.5}] 30.0 [expr {$tank_y - 1.5}]
vias 1 5 28.0 [expr {$tank_y - 13.5}] 30.0 [expr {$tank_y - 12.9}]
ptap -36.0 [expr {$tank_y - 13.5}] 36.0 [expr {$tank_y - 12.9}]

# RF SPINES
# rfp and rfn run on 5 um of TopMetal2 from the bank to the coupling capacitors, joined by
# TopVia2 to the PO bars, CFIX and the coupling capacitors' top plates. Their fringe adds to the
# tank, so they are no wider; rfn widens only over CFIX's bottom-plate landing.
foreach side {-1 1} {
    set x1 [expr {min($side * $spine_in, $side * $spine_out)}]
    set x2 [expr {max($side * $spine_in, $side * $spine_out)}]
    rect metal7 $x1 $bank_top $x2 [expr {$coupling_y + 12.0}]
    rect via6 [expr {$x1 + 0.5}] [expr {$po_y - 1.3}] [expr {$x2 - 0.5}] [expr {$po_y + 2.1}]
    set x1 [expr {min($side * 8.2, $side * ($spine_out - 0.5))}]
    set x2 [expr {max($side * 8.2, $side * ($spine_out - 0.5))}]
    rect via6 $x1 [expr {$coupling_y - 11.0}] $x2 [expr {$coupling_y + 11.0}]
}
rect via6 -10.0 [expr {$tank_y - 9.0}] -6.6 [expr {$tank_y + 9.0}]
rect metal7 $spine_in [expr {$tank_y - 4.5}] 16.0 [expr {$tank_y + 4.5}]

# GROUND GRID
# Every tap strip reaches the Metal4 straps at both edges; CD's bottom plate lands on the left one.
foreach y [list [expr {$po_y + 5.6}] [expr {$foot_y - 8.6}] [expr {$tank_y - 13.5}]] {
    foreach side {-1 1} {
        set x1 [expr {min($side * 33.0, $side * $grid_x)}]
        set x2 [expr {max($side * 33.0, $side * $grid_x)}]
        rect metal1 $x1 $y $x2 [expr {$y + 0.4}]
        vias 1 4 [expr {$side * $grid_x - 1.5 - 1.5 * $side}] $y [expr {$side * $grid_x + 1.5 - 1.5 * $side}] [expr {$y + 0.4}]
    }
}
foreach side {-1 1} {
    set x1 [expr {min($side * ($grid_x - 3.0), $side * $grid_x)}]
    set x2 [expr {max($side * ($grid_x - 3.0), $side * $grid_x)}]
    rect metal4 $x1 [expr {$bank_top - 0.6}] $x2 [expr {$cd_y}]
}
rect metal5 -$grid_x [expr {$cd_y - 1.0}] -14.0 [expr {$cd_y + 1.0}]
rect via4 -$grid_x [expr {$cd_y - 1.0}] [expr {3.0 - $grid_x}] [expr {$cd_y + 1.0}]

# BANK ARRAY
bank_array $bank_top
bank_risers $bank_top
set ground_strap [bank_ground $bank_top [list [list [expr {-$grid_x}] [expr {3.0 - $grid_x}]] [list [expr {$grid_x - 3.0}] $grid_x]]]
set spine_bottom [bank_spines $bank_top [list [list -$spine_out -$spine_in] [list $spine_in $spine_out]]]
rect metal7 -$spine_out $spine_bottom -$spine_in $bank_top
rect metal7 $spine_in $spine_bottom $spine_out $bank_top

# DRIVERS (drivers.tcl)
bank_drivers [expr {[row_base $bank_top 1] + 4.0}] $ground_strap

# PORT LABELS
pin rfp metal7 -8.5 $coupling_y
pin rfn metal7 8.5 $coupling_y
pin vss metal4 [expr {1.5 - $grid_x}] $po_y
pin vb_po metal1 0.0 [expr {$bias_y + 3.74}]
pin vb_inj metal2 0.0 [expr {$bias_y + 4.5}]
pin xin metal6 -9.5 $bias_y
pin xout metal6 9.5 $bias_y
pin po_tap metal5 -20.0 [expr {$tank_y - 1.8}]
foreach {pair name} {m foot_m 1 foot1 2 foot2 4 foot4 i foot_inj} {
    pin $name metal2 -33.5 [expr {$foot_y + [dict get $foot_gate_y $pair]}]
}

# OUTPUT
save core
gds write core_magic.gds
quit -noprompt
