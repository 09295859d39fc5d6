# BANK DRIVERS
# Kit standard cells at the array's left edge, one row per bit: the inverter (ctlb) and then the
# buffer (ctl), both fed from code[k]. Outputs run east on Metal3 to the bit-line risers.
# The buffers run from vdd and the inverters from vbank, each column on its own supply strap.
# The columns keep 1.9 um of p-well between their n-wells, which sit on different nets (NW.b1).
# The off-state bias generator that makes vbank sits above the rows.

set stdcell_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# cell, width, input via box, output via box (cell coordinates); outputs of inverters sit high
# and those of buffers low, so the inverter's output can pass over the buffer.
set driver_cells {
    0 {{sg13g2_inv_1 1.44 {0.34 1.56 0.6 1.81} {0.855 2.5 1.085 3.0}} {sg13g2_buf_1 1.92 {0.35 1.97 0.61 2.22} {1.33 0.6 1.59 1.1}}}
    1 {{sg13g2_inv_1 1.44 {0.34 1.56 0.6 1.81} {0.855 2.5 1.085 3.0}} {sg13g2_buf_1 1.92 {0.35 1.97 0.61 2.22} {1.33 0.6 1.59 1.1}}}
    2 {{sg13g2_inv_1 1.44 {0.34 1.56 0.6 1.81} {0.855 2.5 1.085 3.0}} {sg13g2_buf_1 1.92 {0.35 1.97 0.61 2.22} {1.33 0.6 1.59 1.1}}}
    3 {{sg13g2_inv_2 1.92 {0.32 1.56 0.58 1.81} {0.795 2.5 1.055 3.0}} {sg13g2_buf_2 2.4 {1.82 1.55 2.08 1.81} {0.975 0.65 1.235 1.15}}}
    4 {{sg13g2_inv_2 1.92 {0.32 1.56 0.58 1.81} {0.795 2.5 1.055 3.0}} {sg13g2_buf_2 2.4 {1.82 1.55 2.08 1.81} {0.975 0.65 1.235 1.15}}}
    5 {{sg13g2_inv_4 2.88 {0.6 1.58 0.86 1.84} {1.795 2.5 2.055 3.0}} {sg13g2_buf_4 3.84 {2.8 1.55 3.06 1.81} {0.745 0.65 1.005 1.15}}}
    6 {{sg13g2_inv_8 4.8 {0.9 1.57 1.16 1.83} {1.735 2.5 1.995 3.0}} {sg13g2_buf_8 6.24 {0.8 1.55 1.06 1.81} {5.26 0.65 5.52 1.15}}}
}

proc offset_box {box x y} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc bank_drivers {base ground_strap} {
    global stdcell_gds driver_cells
    gds readonly true
    gds read $stdcell_gds
    load core

    set x0 [expr {[riser_x 13] - 18.8}]
    set buffer_x [expr {$x0 + 7.2}]
    set vss_x [list [expr {$x0 - 2.5}] [expr {$x0 - 1.5}]]
    set vbank_x [list [expr {$x0 - 5.0}] [expr {$x0 - 4.0}]]
    set vdd_x [list [expr {$x0 + 14.2}] [expr {$x0 + 15.2}]]
    set pitch 5.0
    dict for {bit pair} $driver_cells {
        set y [expr {$base + $bit * $pitch}]
        set inputs {}
        foreach cell $pair line [list [expr {2 * $bit + 1}] [expr {2 * $bit}]] x [list $x0 $buffer_x] {
            lassign $cell name width input output
            box 0 0 0 0
            getcell $name child 0 0 parent ${x}um ${y}um
            lappend inputs [offset_box $input $x $y]

            # output up to Metal3 and east to its riser
            lassign [offset_box $output $x $y] x1 y1 x2 y2
            vias 1 3 $x1 $y1 $x2 $y2
            rect metal2 [expr {$x1 - 0.07}] [expr {$y1 - 0.1}] [expr {$x2 + 0.07}] [expr {$y2 + 0.1}]
            set riser [riser_x $line]
            rect metal3 $x1 $y1 [expr {$riser + 0.2}] $y2
            rect via3 [expr {$riser - 0.2}] $y1 [expr {$riser + 0.2}] $y2
        }
        set inverter_width [lindex [lindex $pair 0] 1]
        set buffer_width [lindex [lindex $pair 1] 1]

        # code[k] joins both inputs on Metal2
        lassign [lindex $inputs 0] ax1 ay1 ax2 ay2
        lassign [lindex $inputs 1] bx1 by1 bx2 by2
        rect via1 $ax1 $ay1 $ax2 $ay2
        rect via1 $bx1 $by1 $bx2 $by2
        rect metal2 [expr {$ax1 - 0.05}] [expr {$ay1 - 0.05}] [expr {$bx2 + 0.05}] [expr {$ay1 + 0.25}]
        rect metal2 [expr {$bx1 - 0.05}] [expr {min($ay1, $by1) - 0.05}] [expr {$bx2 + 0.05}] [expr {max($ay2, $by2) + 0.05}]
        rect metal2 [expr {$ax1 - 0.05}] [expr {$ay1 - 0.05}] [expr {$ax2 + 0.05}] [expr {$ay2 + 0.05}]
        rect metal2 [expr {$bx1 - 0.05}] [expr {$by1 - 0.05}] [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}]
        pin code\[$bit\] metal2 [expr {($ax1 + $ax2) / 2.0}] [expr {($ay1 + $ay2) / 2.0}]

        # rails out to the supply straps
        rect metal1 [lindex $vss_x 0] [expr {$y - 0.22}] $x0 [expr {$y + 0.22}]
        rect via1 [lindex $vss_x 0] [expr {$y - 0.15}] [lindex $vss_x 1] [expr {$y + 0.15}]
        rect metal1 [expr {$x0 + $inverter_width}] [expr {$y - 0.22}] $buffer_x [expr {$y + 0.22}]
        rect metal1 [lindex $vbank_x 0] [expr {$y + 3.56}] $x0 [expr {$y + 4.0}]
        rect via1 [lindex $vbank_x 0] [expr {$y + 3.63}] [lindex $vbank_x 1] [expr {$y + 3.93}]
        rect metal1 [expr {$buffer_x + $buffer_width}] [expr {$y + 3.56}] [lindex $vdd_x 1] [expr {$y + 4.0}]
        rect via1 [lindex $vdd_x 0] [expr {$y + 3.63}] [lindex $vdd_x 1] [expr {$y + 3.93}]
    }
    set top [expr {$base + 6 * $pitch + 4.0}]
    rect metal2 [lindex $vss_x 0] [expr {$base - 0.3}] [lindex $vss_x 1] [expr {$top + 2.1}]
    rect metal2 [lindex $vbank_x 0] [expr {$base - 0.3}] [lindex $vbank_x 1] [expr {$top + 1.0}]
    rect metal2 [lindex $vdd_x 0] [expr {$base - 0.3}] [lindex $vdd_x 1] [expr {$top + 1.0}]
    pin vdd metal2 [expr {([lindex $vdd_x 0] + [lindex $vdd_x 1]) / 2.0}] [expr {$base + 10.0}]

    bank_bias $x0 $top

    # driver ground to the array's left ground strap along the first row's rail
    lassign $ground_strap gx1 gx2
    rect metal1 $x0 [expr {$base - 0.22}] $gx2 [expr {$base + 0.22}]
    vias 1 4 $gx1 [expr {$base - 0.22}] $gx2 [expr {$base + 0.22}]
}

# OFF-STATE BIAS
# MB (diode-connected, vdd to vbank), RB and CB make vbank above the driver rows, on the
# drivers' straps carried up. CB sits clear of the row 0 bit lines.
proc bank_bias {x0 top} {
    set vbank_x [list [expr {$x0 - 5.0}] [expr {$x0 - 4.0}]]
    set vss_x [list [expr {$x0 - 2.5}] [expr {$x0 - 1.5}]]
    set vdd_x [list [expr {$x0 + 14.2}] [expr {$x0 + 15.2}]]

    # tap strip
    ptap [lindex $vss_x 0] [expr {$top + 1.5}] [expr {$x0 + 12.5}] [expr {$top + 2.1}]
    rect via1 [lindex $vss_x 0] [expr {$top + 1.65}] [lindex $vss_x 1] [expr {$top + 1.95}]

    # follower MB, l = 1 um
    set mx [expr {$x0 + 8.5}]
    set my [expr {$top + 5.5}]
    device sg13_lv_nmos MB $mx $my w 2 l 1 nf 4 guard 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 topc 1 botc 1
    foreach column {0 1 2 3 4} {
        set cx [expr {$mx + ($column - 2) * 1.38}]
        if {$column % 2 == 0} {
            rect metal1 [expr {$cx - 0.13}] [expr {$my + 0.8}] [expr {$cx + 0.13}] [expr {$my + 1.3}]
        } else {
            rect via1 [expr {$cx - 0.13}] [expr {$my - 0.75}] [expr {$cx + 0.13}] [expr {$my - 0.2}]
        }
    }
    rect metal1 [expr {$mx - 2.76}] [expr {$my + 1.14}] [lindex $vdd_x 1] [expr {$my + 1.7}]
    rect via1 [lindex $vdd_x 0] [expr {$my + 1.27}] [lindex $vdd_x 1] [expr {$my + 1.57}]
    rect metal2 [lindex $vdd_x 0] [expr {$top + 0.5}] [lindex $vdd_x 1] [expr {$my + 1.7}]
    rect metal2 [lindex $vbank_x 0] [expr {$my - 0.8}] [expr {$mx + 1.51}] [expr {$my - 0.15}]

    # load RB, its foot dropped onto the tap strip
    set rx [expr {$x0 + 1.5}]
    set ry [expr {$top + 15.28}]
    rhigh RB $rx $ry 20
    set foot [expr {$ry - 10.28}]
    set head [expr {$ry + 10.28}]
    rect metal1 [expr {$rx - 0.23}] [expr {$top + 1.5}] [expr {$rx + 0.23}] [expr {$foot + 0.08}]
    rect metal1 [lindex $vbank_x 0] [expr {$head - 0.145}] [expr {$rx + 0.23}] [expr {$head + 0.145}]
    rect metal1 [lindex $vbank_x 0] [expr {$head - 0.22}] [lindex $vbank_x 1] [expr {$head + 0.22}]
    rect via1 [lindex $vbank_x 0] [expr {$head - 0.15}] [lindex $vbank_x 1] [expr {$head + 0.15}]

    # reservoir CB, its plates down to via stacks below it
    # The TopMetal1 strap stops at the top plate's lower edge: an overlap at the corner leaves
    # a neck and a tab under the 1.64 um TM1.a width.
    set cy [expr {$top + 50.6}]
    set low [expr {$cy - 15.6}]
    mim CB [expr {$x0 + 10.6}] $cy 30
    rect metal2 [lindex $vbank_x 0] [expr {$top + 0.5}] [lindex $vbank_x 1] [expr {$low - 2.2}]
    vias 2 6 [expr {$x0 - 4.7}] [expr {$low - 3.6}] [expr {$x0 - 3.3}] [expr {$low - 2.2}]
    rect metal6 [expr {$x0 - 5.0}] [expr {$low - 3.9}] [expr {$x0 - 2.0}] [expr {$low + 0.8}]
    vias 2 3 [lindex $vss_x 0] [expr {$top + 1.5}] [lindex $vss_x 1] [expr {$top + 2.1}]
    rect metal3 [lindex $vss_x 0] [expr {$top + 1.5}] [lindex $vss_x 1] [expr {$low - 0.6}]
    vias 3 5 [lindex $vss_x 0] [expr {$low - 1.6}] [lindex $vss_x 1] [expr {$low - 0.6}]
    rect metal5 [lindex $vss_x 0] [expr {$low - 1.6}] [lindex $vss_x 1] [expr {$low + 0.6}]
}
