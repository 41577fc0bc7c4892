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
