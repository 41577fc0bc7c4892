# Drawing procedures shared by the layout scripts, in um on a 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A box on side g of a row, between distances near and far from its centre
proc side_rect {layer x1 x2 yc g near far} {
    rect $layer $x1 [expr {$yc + $g * $near}] $x2 [expr {$yc + $g * $far}]
}

# A bus of Metal2 to Metal4 between y1 and y2; Metal3 and up start at y3 on
# the device side, clear of the drain strips and of the ring vias.
proc bus {x1 x2 y1 y2 y3} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y3 $x2 $y2
    rect metal4 $x1 $y3 $x2 $y2
    set inner [expr {$y3 < $y2 ? $y3 + 0.3 : $y3 - 0.3}]
    set outer [expr {$y3 < $y2 ? $y2 - 0.1 : $y2 + 0.1}]
    rect via2 [expr {$x1 + 0.1}] $inner [expr {$x2 - 0.1}] $outer
    rect via3 [expr {$x1 + 0.1}] $inner [expr {$x2 - 0.1}] $outer
}

proc label_port {name layer x y index} {
    set x [grid $x]
    set y [grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Generator cells of kit devices, one for each kind, size and option set.
# Every row gets a guard ring and contacts on both sides of its gates; the
# script joins the fingers itself.
array set generated {}
proc generated_cell {kind width length nf args} {
    global generated
    set key [list $kind $width $length $nf {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::sg13_lv_$kind \
            w $width l $length nf $nf guard 1 {*}$args topc 1 botc 1 \
            viagate 0 viasrc 0 viadrn 0 doports 0]
    }
    return $generated($key)
}

# Places a row of l = 0.13 um fingers in cell parent with its ring's right
# edge at x_right and its centre at yc, and returns its key x positions.
# The callers set pitch and ring_side.
proc place_row_right {parent name kind width nf x_right yc} {
    global pitch ring_side
    set half [expr {$nf * $pitch / 2.0}]
    set xc [grid [expr {$x_right - $half - $ring_side}]]
    set cell [generated_cell $kind $width 0.13 $nf]
    load $parent
    box 0 0 0 0
    getcell $cell child 0 0 parent $xc [grid $yc]
    identify $name
    return [dict create name $name kind $kind width $width nf $nf xc $xc yc $yc \
        first [expr {$xc - $half}] last [expr {$xc + $half}] \
        ring_left [expr {$xc - $half - $ring_side}] ring_right [expr {$xc + $half + $ring_side}]]
}

proc strip_x {row k} {
    global pitch
    return [expr {[dict get $row first] + $k * $pitch}]
}
