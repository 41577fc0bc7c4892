# Gate pre-driver chains, drawn by layout/drvp.tcl and layout/drvn.tcl

set pitch 0.51
set ring_side 0.66

# Stages of both chains, as {NMOS fingers, width, PMOS fingers, width}.
# Both chains share one floorplan, so each column is as wide as the wider of
# its two stages and the ports of drvp and drvn mirror each other exactly.
set stages {
    drvp {{2 1 2 2} {2 4 4 4} {3 9.33 6 9.33} {5 18 9 20}}
    drvn {{2 1 2 2} {2 3 4 3.45} {2 8.2 4 11} {3 16.67 12 20}}
}

# Generator geometry, as distances from the row centre beyond half the
# finger width. Measured on the kit's rows, the same for every width.
set pad_inner 0.14
set pad_outer 0.30
set ring_metal_inner 0.51
set ring_active_outer 0.74
set strip_metal2_end -0.14
set via_end -0.19
set gate_bar_inner 0.075
set gate_bar_outer 1.475
set gate_strap_inner 0.115
set gate_strap_outer 0.325
set gate_via_inner 0.12
set gate_via_outer 0.32
set bus_inner 0.4
set ring_strap_outer 1.0
set ring_via_inner 0.7
set ring_via_outer 0.9

# floorplan
set margin 1.0
set column_gap 2.0
set rail_height 2.5
set rail_clearance 0.5
# Row centres sit this far beyond half their finger width from the band
# centre, which puts the NMOS and PMOS gate bars over each other as in the core.
set band_offset 1.3
set band_half 1.225
set output_half 0.7

# Straps one row as the core does. Even strips are sources and leave on
# Metal2, away from the gate bar on side g, into a source plate that taps the
# guard ring and reaches rail_y. Odd strips are drains, on Metal3 strips that
# end at drain_reach.
proc strap_row {row g rail_y drain_reach} {
    global pad_inner pad_outer strip_metal2_end via_end ring_metal_inner
    global gate_bar_inner gate_bar_outer gate_strap_inner gate_strap_outer gate_via_inner gate_via_outer
    global bus_inner ring_strap_outer ring_via_inner ring_via_outer
    set nf [dict get $row nf]
    set yc [dict get $row yc]
    set half [expr {[dict get $row width] / 2.0}]
    set first [dict get $row first]
    set last [dict get $row last]
    set pad_left [expr {$first + 0.125}]
    set pad_right [expr {$last - 0.125}]

    # gate contacts, both sides
    side_rect metal1 $pad_left $pad_right $yc $g [expr {$half + $gate_strap_inner}] [expr {$half + $gate_strap_outer}]
    side_rect metal1 $pad_left $pad_right $yc [expr {-$g}] [expr {$half + $pad_inner}] [expr {$half + $pad_outer}]
    side_rect metal2 [expr {$first - 0.1}] [expr {$last + 0.1}] $yc $g [expr {$half + $gate_bar_inner}] [expr {$half + $gate_bar_outer}]
    for {set k 1} {$k < $nf} {incr k} {
        set x [strip_x $row $k]
        side_rect via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc $g [expr {$half + $gate_via_inner}] [expr {$half + $gate_via_outer}]
    }

    # source and drain strips
    set metal2_end [expr {$half + $strip_metal2_end}]
    set cut_end [expr {$half + $via_end}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $row $k]
        rect metal2 [expr {$x - 0.13}] [expr {$yc - $metal2_end}] [expr {$x + 0.13}] [expr {$yc + $metal2_end}]
        rect via1 [expr {$x - 0.1}] [expr {$yc - $cut_end}] [expr {$x + 0.1}] [expr {$yc + $cut_end}]
        if {$k % 2 == 0} {
            side_rect metal2 [expr {$x - 0.13}] [expr {$x + 0.13}] $yc [expr {-$g}] 0 [expr {$half + $bus_inner + 0.1}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$yc - $cut_end}] [expr {$x + 0.1}] [expr {$yc + $cut_end}]
            rect metal3 [expr {$x - 0.13}] [expr {$yc - $g * $metal2_end}] [expr {$x + 0.13}] $drain_reach
        }
    }

    # source plate over the ring, tapping it in short tabs under every source strip
    rect metal2 [dict get $row ring_left] [expr {$yc - $g * ($half + $bus_inner)}] [dict get $row ring_right] $rail_y
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [strip_x $row $k]
        side_rect metal1 [expr {$x - 0.2}] [expr {$x + 0.2}] $yc [expr {-$g}] [expr {$half + $ring_metal_inner}] [expr {$half + $ring_strap_outer}]
        side_rect via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc [expr {-$g}] [expr {$half + $ring_via_inner}] [expr {$half + $ring_via_outer}]
    }
}

# Floorplan
#
# Stages run from in at the left edge to out at the right edge, which faces
# the core. drvp lies above its axis (side 1) and drvn below it (side -1),
# each the mirror of the other. The NMOS rows sit next to the VSS rail on the
# axis and the PMOS rows next to the VDD rail on the outer edge. Between them
# a band at the same distance from the axis in every stage holds the gate
# bars, merged on Metal2, and the Metal3 output bar, which drops to the next
# stage's gate on Via2 in the gap between columns. Every row sits right
# against its column's right edge.
proc draw_chain {name side output} {
    global stages pitch ring_side margin column_gap rail_height rail_clearance
    global band_offset band_half output_half ring_active_outer

    # column widths and the tallest rows over both chains
    set widths {}
    set tallest_n 0
    set tallest_p 0
    foreach k {0 1 2 3} {
        set fingers 0
        foreach chain {drvp drvn} {
            lassign [lindex [dict get $stages $chain] $k] nf_n w_n nf_p w_p
            set fingers [expr {max($fingers, $nf_n, $nf_p)}]
            set tallest_n [expr {max($tallest_n, $w_n)}]
            set tallest_p [expr {max($tallest_p, $w_p)}]
        }
        lappend widths [expr {$fingers * $pitch + 2 * $ring_side}]
    }
    set band [grid [expr {$rail_height + $rail_clearance + $tallest_n + $band_offset + $ring_active_outer}]]
    set vdd_near [expr {$band + $tallest_p + $band_offset + $ring_active_outer + $rail_clearance}]
    set vdd_far [expr {$vdd_near + $rail_height}]

    load ${name}_draw
    box 0 0 0 0
    set columns {}
    set x $margin
    foreach k {0 1 2 3} width $widths {
        set right [expr {$x + $width}]
        lassign [lindex [dict get $stages $name] $k] nf_n w_n nf_p w_p
        set stage [expr {$k + 1}]
        set yn [expr {$side * ($band - $w_n / 2.0 - $band_offset)}]
        set yp [expr {$side * ($band + $w_p / 2.0 + $band_offset)}]
        set nrow [place_row_right ${name}_draw xn$stage nmos $w_n $nf_n $right $yn]
        set prow [place_row_right ${name}_draw xp$stage pmos $w_p $nf_p $right $yp]
        lappend columns [list $x $right $nrow $prow]
        set x [expr {$right + $column_gap}]
    }
    set cell_right [expr {$x - $column_gap + $margin}]

    flatten $name
    load $name
    box 0 0 0 0

    set previous_right ""
    foreach column $columns {
        lassign $column left right nrow prow
        strap_row $nrow $side 0 [expr {$side * $band}]
        strap_row $prow [expr {-$side}] [expr {$side * $vdd_near}] [expr {$side * $band}]

        # input: both gate bars merged on Metal2, from the gap on the left
        set input_left [expr {$previous_right eq "" ? 0 : $previous_right + 0.4}]
        rect metal2 $input_left [expr {$side * ($band - $band_half)}] \
            [expr {$right - $ring_side + 0.1}] [expr {$side * ($band + $band_half)}]
        if {$previous_right ne ""} {
            rect via2 [expr {$previous_right + 0.6}] [expr {$side * ($band - $output_half + 0.2)}] \
                [expr {$previous_right + 1.4}] [expr {$side * ($band + $output_half - 0.2)}]
        }

        # output bar, into the next gap or to the out edge
        set first_drain [expr {min([strip_x $nrow 1], [strip_x $prow 1]) - 0.13}]
        set output_right [expr {$column eq [lindex $columns end] ? $cell_right : $right + 1.6}]
        rect metal3 $first_drain [expr {$side * ($band - $output_half)}] $output_right [expr {$side * ($band + $output_half)}]
        set previous_right $right
    }

    # VSS on the axis, VDD at the outer edge
    bus 0 $cell_right [expr {$side * $rail_height}] 0 [expr {$side * ($rail_height - $rail_clearance)}]
    bus 0 $cell_right [expr {$side * $vdd_near}] [expr {$side * $vdd_far}] [expr {$side * ($vdd_near + $rail_clearance)}]

    # ports
    label_port in metal2 0.3 [expr {$side * $band}] 1
    label_port out metal3 [expr {$cell_right - 0.3}] [expr {$side * $band}] 2
    label_port vdd metal4 [expr {$cell_right / 2.0}] [expr {$side * ($vdd_near + $rail_clearance + $vdd_far) / 2.0}] 3
    label_port vss metal4 [expr {$cell_right / 2.0}] [expr {$side * ($rail_height - $rail_clearance) / 2.0}] 4

    if {$output ne ""} {
        select top cell
        file mkdir [file dirname $output]
        gds write $output
        puts "$name: wrote $output"
    }
    return [list $cell_right $vdd_far]
}
