# Bank slice, dummy pair and the 4 x 32 array in common centroid

# SLICE GEOMETRY
# Local x from 0 to 5.2 um, local y from the bit lines (0) up to the top of C1. Each slice is
# one column: C1 (rfp), the switch, C2 (rfn), then its two rhigh of two 45 um segments each.
# The top plates of a row are joined into TopMetal1 bars. Their edges carry most of the
# wiring capacitance on the tank, so the slice is kept narrow: a first draft with the caps side
# by side and separate rails coupled rfp to rfn by 120 fF.
set slice_width 5.2
set slice_height 60.7
set switch_y 54.1
set cap_high [expr {$switch_y + 4.54}]
set cap_low [expr {$switch_y - 4.54}]
set tap_low [expr {$switch_y - 4.1}]
set tap_high [expr {$switch_y - 3.5}]
set segment_length 45
set resistor_y 23.78
set row_pitch 72.8
set rail_rfp [list [expr {$cap_high - 1.24}] [expr {$cap_high + 1.24}]]
set rail_rfn [list [expr {$cap_low - 1.24}] [expr {$cap_low + 1.24}]]
set columns 32
set rows 4

proc head_y {center length end} {
    return [expr {$center + $end * ($length / 2.0 + 0.28)}]
}

proc slice_cell {} {
    global cap_low cap_high switch_y resistor_y segment_length
    load slice
    box 0 0 0 0

    # capacitors, their top plates joined by the row's bars
    mim C1 2.6 $cap_high 2.88
    mim C2 2.6 $cap_low 2.88

    # switch between node a (left column, from C1 above) and node b (right column, from C2 below)
    nmos M1 2.6 $switch_y 4.2 1
    rect via1 2.215 [expr {$switch_y + 0.3}] 2.475 [expr {$switch_y + 1.8}]
    rect metal2 0.4 [expr {$switch_y + 0.2}] 2.56 [expr {$switch_y + 1.9}]
    rect via1 2.725 [expr {$switch_y - 1.8}] 2.985 [expr {$switch_y - 0.3}]
    rect metal2 2.64 [expr {$switch_y - 1.9}] 4.8 [expr {$switch_y - 0.2}]
    rect metal1 2.3 [expr {$switch_y + 2.24}] 2.9 [expr {$switch_y + 2.6}]
    rect metal5 0.6 [expr {$switch_y + 0.3}] 1.4 $cap_high
    vias 2 5 0.6 [expr {$switch_y + 0.3}] 1.4 [expr {$switch_y + 1.8}]
    rect metal5 3.8 $cap_low 4.6 [expr {$switch_y - 0.3}]
    vias 2 5 3.8 [expr {$switch_y - 1.8}] 4.6 [expr {$switch_y - 0.3}]

    # gate (ctl) down on Metal2 at x = 2.6
    set gate [expr {$switch_y - 2.4}]
    rect metal1 2.3 [expr {$switch_y - 3.0}] 2.9 [expr {$gate + 0.16}]
    rect via1 2.35 [expr {$switch_y - 2.95}] 2.85 [expr {$switch_y - 2.5}]
    rect metal2 2.3 [expr {$switch_y - 3.05}] 2.9 [expr {$switch_y - 2.4}]
    rect metal2 2.45 0.0 2.75 [expr {$switch_y - 2.5}]

    # resistors: a -> 0.65 top, 0.65 bottom -> 1.95 bottom, 1.95 top = ctlb = 3.25 top,
    # 3.25 bottom -> 4.55 bottom, 4.55 top -> b
    set index 0
    foreach x {0.65 1.95 3.25 4.55} {
        rhigh R$index $x $resistor_y $segment_length
        incr index
    }
    set top [head_y $resistor_y $segment_length 1]
    set bottom [head_y $resistor_y $segment_length -1]
    foreach {first second} {0.65 1.95 3.25 4.55} {
        rect metal1 [expr {$first - 0.23}] [expr {$bottom - 0.145}] [expr {$second + 0.23}] [expr {$bottom + 0.145}]
    }
    rect metal1 1.72 [expr {$top - 0.145}] 3.48 [expr {$top + 0.145}]

    # a and b down on Metal2 beside the switch and under C2 to the resistor heads
    foreach x {0.65 4.55} {
        rect metal1 [expr {$x - 0.3}] [expr {$top - 0.145}] [expr {$x + 0.3}] [expr {$top + 0.7}]
        rect via1 [expr {$x - 0.25}] [expr {$top + 0.2}] [expr {$x + 0.25}] [expr {$top + 0.65}]
    }
    rect metal2 0.35 [expr {$top + 0.1}] 0.95 [expr {$switch_y + 1.9}]
    rect metal2 4.25 [expr {$top + 0.1}] 4.85 [expr {$switch_y - 0.2}]

    # ctlb down on Metal2 at x = 1.95
    rect via1 1.8 [expr {$top - 0.145}] 2.1 [expr {$top + 0.145}]
    rect metal2 1.8 0.0 2.1 [expr {$top + 0.2}]
    save slice
}

# Dummy pair: both plates of both MIMs joined and tied to the row's tap strip
proc dummy_cell {} {
    global cap_low cap_high tap_low tap_high
    load slice_dummy
    box 0 0 0 0
    mim C1 2.6 $cap_high 2.88
    mim C2 2.6 $cap_low 2.88
    rect metal6 1.36 [expr {$cap_low + 1.0}] 3.84 [expr {$cap_high - 1.0}]
    rect metal5 1.6 [expr {$cap_low + 1.5}] 3.6 [expr {$cap_high - 1.5}]
    vias 5 6 1.6 [expr {$cap_low + 3.54}] 3.6 [expr {$cap_high - 3.54}]
    vias 1 5 0.6 $tap_low 1.1 $tap_high
    save slice_dummy
}

# Bit of every array position: point-symmetric pairs about the array centre, bits interleaved
# along the first half in a ruler sequence (bit 6 every second pair, bit 5 every fourth, ...).
# The last pair holds bit 0 and the spare, which carries dummies.
proc bank_bits {} {
    global columns rows
    set half [expr {$rows * $columns / 2}]
    set bits [dict create]
    for {set j 0} {$j < $half} {incr j} {
        set n [expr {$j + 1}]
        set zeros 0
        while {$n % 2 == 0} { set n [expr {$n / 2}]; incr zeros }
        set bit [expr {6 - $zeros}]
        set row [expr {$j / $columns}]
        set column [expr {$j % $columns}]
        set mirror_row [expr {$rows - 1 - $row}]
        set mirror_column [expr {$columns - 1 - $column}]
        if {$bit == 0} {
            dict set bits $row,$column 0
            dict set bits $mirror_row,$mirror_column spare
        } else {
            dict set bits $row,$column $bit
            dict set bits $mirror_row,$mirror_column $bit
        }
    }
    return $bits
}

proc column_x {column} {
    global columns slice_width
    return [expr {($column - $columns / 2.0) * $slice_width}]
}

proc row_base {top row} {
    global slice_height row_pitch
    return [expr {$top - 1.5 - $slice_height - $row * $row_pitch}]
}

# Bit line i of a row: ctl of bit k is line 2k, ctlb line 2k + 1
proc line_y {base index} {
    return [expr {$base - 0.6 - 0.8 * $index}]
}

proc bank_array {top} {
    global columns rows slice_width tap_low tap_high rail_rfp rail_rfn
    set bits [bank_bits]
    set left [column_x -1]
    set right [expr {[column_x $columns] + $slice_width}]
    for {set row 0} {$row < $rows} {incr row} {
        set base [row_base $top $row]
        set first 0
        set last [expr {$columns - 1}]
        for {set column -1} {$column <= $columns} {incr column} {
            set x [column_x $column]
            if {$column < 0 || $column == $columns} {
                set bit spare
            } else {
                set bit [dict get $bits $row,$column]
            }
            box 0 0 0 0
            if {$bit eq "spare"} {
                getcell slice_dummy child 0 0 parent ${x}um ${base}um
                if {$column == 0} { set first 1 }
                if {$column == $columns - 1} { set last [expr {$columns - 2}] }
                continue
            }
            getcell slice child 0 0 parent ${x}um ${base}um

            # drops to this bit's ctl and ctlb lines
            set ctl [line_y $base [expr {2 * $bit}]]
            set ctlb [line_y $base [expr {2 * $bit + 1}]]
            rect metal2 [expr {$x + 2.45}] [expr {$ctl - 0.2}] [expr {$x + 2.75}] $base
            rect via2 [expr {$x + 2.4}] [expr {$ctl - 0.2}] [expr {$x + 2.8}] [expr {$ctl + 0.2}]
            rect metal2 [expr {$x + 1.8}] [expr {$ctlb - 0.2}] [expr {$x + 2.1}] $base
            rect via2 [expr {$x + 1.75}] [expr {$ctlb - 0.2}] [expr {$x + 2.15}] [expr {$ctlb + 0.2}]
        }

        # top-plate bars, tap strip and bit lines of the row
        rect metal6 [expr {[column_x $first] + 1.36}] [expr {$base + [lindex $rail_rfp 0]}] \
            [expr {[column_x $last] + 3.84}] [expr {$base + [lindex $rail_rfp 1]}]
        rect metal6 [expr {[column_x $first] + 1.36}] [expr {$base + [lindex $rail_rfn 0]}] \
            [expr {[column_x $last] + 3.84}] [expr {$base + [lindex $rail_rfn 1]}]
        ptap $left [expr {$base + $tap_low}] $right [expr {$base + $tap_high}]
        for {set index 0} {$index < 14} {incr index} {
            set y [line_y $base $index]
            rect metal3 [expr {$left - 19.5}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
    }
}

# Bit line i of every row is joined by a Metal4 riser at the array's left edge, where the drivers sit
proc riser_x {index} {
    return [expr {[column_x -1] - 5.0 - $index}]
}

proc bank_risers {top} {
    global rows
    set high [expr {[line_y [row_base $top 0] 0] + 0.2}]
    set low [expr {[line_y [row_base $top [expr {$rows - 1}]] 13] - 0.2}]
    for {set index 0} {$index < 14} {incr index} {
        set x [riser_x $index]
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        for {set row 0} {$row < $rows} {incr row} {
            set y [line_y [row_base $top $row] $index]
            rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Ground of the array: every row's tap strip reaches a Metal4 strap at each end, and a tap strip
# along the top of the array joins both straps to the PO's ground straps.
proc bank_ground {top po_straps} {
    global rows columns slice_width tap_low tap_high
    set left [column_x -1]
    set right [expr {[column_x $columns] + $slice_width}]
    set straps [list [list [expr {$left - 4.2}] [expr {$left - 1.2}]] \
                     [list [expr {$right + 0.6}] [expr {$right + 3.6}]]]
    set low [expr {[row_base $top [expr {$rows - 1}]] + $tap_low}]
    ptap [expr {$left - 4.2}] [expr {$top - 0.6}] [expr {$right + 3.6}] $top
    foreach strap [concat $straps $po_straps] {
        lassign $strap x1 x2
        vias 1 4 $x1 [expr {$top - 0.6}] $x2 $top
    }
    foreach strap $straps {
        lassign $strap x1 x2
        rect metal4 $x1 $low $x2 $top
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {[row_base $top $row] + $tap_low}]
        set y2 [expr {[row_base $top $row] + $tap_high}]
        rect metal1 [expr {$left - 4.2}] $y [expr {$right + 3.6}] $y2
        foreach strap $straps {
            lassign $strap x1 x2
            vias 1 4 $x1 $y $x2 $y2
        }
    }
    return [lindex $straps 0]
}

# TopVia2 from each spine to its bar in every row
proc bank_spines {top spines} {
    global rows rail_rfp rail_rfn
    foreach spine $spines rail [list $rail_rfp $rail_rfn] {
        lassign $spine x1 x2
        for {set row 0} {$row < $rows} {incr row} {
            set base [row_base $top $row]
            rect via6 [expr {$x1 + 1.0}] [expr {$base + [lindex $rail 0] + 0.14}] [expr {$x2 - 1.0}] [expr {$base + [lindex $rail 1] - 0.14}]
        }
    }
    return [expr {[row_base $top [expr {$rows - 1}]] + [lindex $rail_rfn 0]}]
}
