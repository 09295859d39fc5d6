# Painting and placement helpers for core.tcl, in microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack between two metal levels (1 = Metal1 ... 7 = TopMetal2) over one box.
# Magic's TopVia1 cuts keep only 0.2 um to the box edge, so TopMetal1 is grown to the kit's 0.42 um.
proc vias {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3 via4 via5 via6}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
        if {$level == 5} {
            rect metal6 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
        }
    }
}

# Kit generator placed with its bounding box centred on (x, y)
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    select cell $name
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

proc nmos {name x y w nf} {
    device sg13_lv_nmos $name $x $y w $w l 0.13 nf $nf guard 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 topc 1 botc 1
}

proc mim {name x y side} {
    device cap_cmim $name $x $y w $side l $side
}

proc rhigh {name x y length} {
    device rhigh $name $x $y w 0.5 l $length bar 0 guard 0 vias 0
}

# Drain and source straps of a multi-finger nmos centred on (x, y). The columns of one parity
# (upper, even by default) go to a Metal2 strap in the upper half, the others to one in the lower
# half, so an odd finger count or a drain between two sources is strapped the same way.
proc straps {x y w nf {upper even}} {
    set reach [expr {$w / 2.0 - 0.25}]
    set parity [expr {$upper eq "odd" ? 1 : 0}]
    set spans [dict create 0 {} 1 {}]
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x + ($column - $nf / 2.0) * 0.51}]
        if {$column % 2 == $parity} {
            rect via1 [expr {$cx - 0.13}] [expr {$y + 0.2}] [expr {$cx + 0.13}] [expr {$y + $reach}]
            dict lappend spans 1 $cx
        } else {
            rect via1 [expr {$cx - 0.13}] [expr {$y - $reach}] [expr {$cx + 0.13}] [expr {$y - 0.2}]
            dict lappend spans 0 $cx
        }
    }
    set columns [dict get $spans 1]
    rect metal2 [expr {[tcl::mathfunc::min {*}$columns] - 0.13}] [expr {$y + 0.15}] \
        [expr {[tcl::mathfunc::max {*}$columns] + 0.13}] [expr {$y + $reach + 0.05}]
    set columns [dict get $spans 0]
    rect metal2 [expr {[tcl::mathfunc::min {*}$columns] - 0.13}] [expr {$y - $reach - 0.05}] \
        [expr {[tcl::mathfunc::max {*}$columns] + 0.13}] [expr {$y - 0.15}]
}

# Substrate tap strip (pSD active with contacts and Metal1)
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Port label on a patch of its own metal in the top cell
proc pin {name layer x y} {
    set half [dict get {metal1 0.2 metal2 0.2 metal3 0.2 metal4 0.2 metal5 0.2 metal6 0.85 metal7 1.0} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
