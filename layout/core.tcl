# wavbolt core layout: final drivers and class-D switches, written to build/gds/core.gds by make core

set output "build/gds/core.gds"

drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

set pitch 0.51
set finger 5.0

# Generator geometry of a row of 5 um fingers, measured from its output.
# Strip k sits at first + k * pitch, and distances are from the row centre.
set pad_half_width 0.13
set pad_inner 2.64
set pad_outer 2.80
set ring_metal_inner 3.01
set ring_active_outer 3.24
set ring_side 0.66

# strap geometry
set strip_metal2_end 2.36
set via_end 2.31
set gate_bar_inner 2.575
set gate_bar_outer 3.975
set gate_strap_inner 2.615
set gate_strap_outer 2.825
set gate_via_inner 2.62
set gate_via_outer 2.82
set bus_inner 2.9
set ring_strap_outer 3.5
set ring_via_inner 3.2
set ring_via_outer 3.4

# Straps one row. The generator draws contacts only, and its fingers come
# unconnected. Even strips are sources and leave the row on Metal2, on the
# side away from the gate bar, into a source bus that also taps the guard
# ring. Odd strips are drains, taken up through Via2 to Metal3 strips that
# run to drain_reach on the gate side. Both rows of gate contacts are
# strapped on Metal1, and the Metal2 gate bar lies over the side g
# (+1 above the row, -1 below). Buses wider than the ring are the caller's.
proc strap_row {row g bus_height drain_reach} {
    global pad_half_width pad_inner pad_outer strip_metal2_end via_end
    global gate_via_inner gate_via_outer gate_bar_inner gate_bar_outer gate_strap_inner gate_strap_outer
    global bus_inner ring_metal_inner ring_strap_outer ring_via_inner ring_via_outer
    set nf [dict get $row nf]
    set yc [dict get $row yc]
    set first [dict get $row first]
    set last [dict get $row last]
    set ring_left [dict get $row ring_left]
    set ring_right [dict get $row ring_right]
    set pad_left [expr {$first + 0.255 - $pad_half_width}]
    set pad_right [expr {$last - 0.255 + $pad_half_width}]

    # gate contacts, both sides
    side_rect metal1 $pad_left $pad_right $yc $g $gate_strap_inner $gate_strap_outer
    side_rect metal1 $pad_left $pad_right $yc [expr {-$g}] $pad_inner $pad_outer
    side_rect metal2 [expr {$first - 0.1}] [expr {$last + 0.1}] $yc $g $gate_bar_inner $gate_bar_outer
    for {set k 1} {$k < $nf} {incr k} {
        set x [strip_x $row $k]
        side_rect via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc $g $gate_via_inner $gate_via_outer
    }

    # source and drain strips
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $row $k]
        rect metal2 [expr {$x - 0.13}] [expr {$yc - $strip_metal2_end}] [expr {$x + 0.13}] [expr {$yc + $strip_metal2_end}]
        rect via1 [expr {$x - 0.1}] [expr {$yc - $via_end}] [expr {$x + 0.1}] [expr {$yc + $via_end}]
        if {$k % 2 == 0} {
            side_rect metal2 [expr {$x - 0.13}] [expr {$x + 0.13}] $yc [expr {-$g}] 0 [expr {$bus_inner + 0.1}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$yc - $via_end}] [expr {$x + 0.1}] [expr {$yc + $via_end}]
            rect metal3 [expr {$x - 0.13}] [expr {$yc - $g * $strip_metal2_end}] [expr {$x + 0.13}] $drain_reach
        }
    }

    # Source bus over the ring, which it taps under every source strip. The
    # ring's Metal1 is widened in short tabs only: widened along its length it
    # would need 0.22 um (M1.e) from the strapped gate contacts.
    side_rect metal2 $ring_left $ring_right $yc [expr {-$g}] $bus_inner [expr {$bus_inner + $bus_height}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [strip_x $row $k]
        side_rect metal1 [expr {$x - 0.2}] [expr {$x + 0.2}] $yc [expr {-$g}] $ring_metal_inner $ring_strap_outer
        side_rect via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc [expr {-$g}] $ring_via_inner $ring_via_outer
    }
}

# Floorplan
#
# The switches sit right of x = 0, P above and N below the SW band on y = 0,
# each with its gate bar facing the band. The two final drivers sit left of
# x = -gap, mirrored about y = 0, so each output reaches its switch gate over
# the same path. Their NMOS rows share the VSS bus on the axis, and their PMOS
# rows have VDD buses at the top and bottom edges, joined on Metal4 at the
# left.
#
# SW, VDDPA and VSSPA carry about 80 mA at the peak. At 2 mA/um on Metal2 to
# Metal5 that needs 40 um of metal across the current: the SW band is 13.6 um
# of Metal3, Metal4 and Metal5, and the PA supply buses run 54 um along the
# switch block on Metal2, Metal3 and Metal4.

set gap 4.0
set switch_y 11.0
set band_half [expr {$switch_y - 4.2}]
set driver_n_y 5.4
set driver_p_y 13.0
set supply_pa_height 4.0
set vss_height 2.5
set vdd_height 3.0

load core_draw
box 0 0 0 0

set sp [place_row_right core_draw xsp pmos $finger 104 [expr {104 * $pitch + 2 * $ring_side}] $switch_y]
set sn [place_row_right core_draw xsn nmos $finger 33 [expr {33 * $pitch + 2 * $ring_side}] [expr {-$switch_y}]]
set pdn [place_row_right core_draw xpdn nmos $finger 38 [expr {-$gap}] $driver_n_y]
set pdp [place_row_right core_draw xpdp pmos $finger 66 [expr {-$gap}] $driver_p_y]
set ndn [place_row_right core_draw xndn nmos $finger 8 [expr {-$gap}] [expr {-$driver_n_y}]]
set ndp [place_row_right core_draw xndp pmos $finger 38 [expr {-$gap}] [expr {-$driver_p_y}]]

flatten core
load core
box 0 0 0 0

# switches
set drain_end [expr {$band_half - 0.3}]
strap_row $sp -1 $supply_pa_height $drain_end
strap_row $sn 1 $supply_pa_height [expr {-$drain_end}]

set block_right [dict get $sp ring_right]
foreach layer {metal3 metal4 metal5} {
    rect $layer [expr {[dict get $sp first] - 0.3}] [expr {-$band_half}] [expr {[dict get $sp last] + 0.3}] $band_half
}
foreach via {via3 via4} {
    rect $via [expr {[dict get $sp first] - 0.2}] [expr {-$band_half + 0.1}] [expr {[dict get $sp last] + 0.2}] [expr {$band_half - 0.1}]
}

# VDDPA above, VSSPA below, both the full width of the switch block
set pa_near [expr {$switch_y + $bus_inner}]
set pa_far [expr {$pa_near + $supply_pa_height}]
bus 0 $block_right $pa_near $pa_far [expr {$switch_y + 3.2}]
bus 0 $block_right [expr {-$pa_near}] [expr {-$pa_far}] [expr {-$switch_y - 3.2}]

# The N switch body is VSSPA while the driver NMOS bodies are VSS, and both
# tap the one substrate. Magic's isolated-substrate marker over the N switch
# keeps the two nets apart in extraction.
rect digisub [expr {[dict get $sn ring_left] - 1.0}] [expr {-$switch_y - $ring_active_outer - 1.0}] \
    [expr {[dict get $sn ring_right] + 1.0}] [expr {-$switch_y + $ring_active_outer + 1.0}]

# Drivers. The drain strips of both rows of a driver meet on a Metal3 bar
# level with the switch gate bar, which carries the output across the gap.
set gate_near [expr {$switch_y - $gate_bar_outer}]
set gate_far [expr {$switch_y - $gate_bar_inner}]
set output_middle [expr {($gate_near + $gate_far) / 2.0}]
strap_row $pdn 1 $vss_height $output_middle
strap_row $pdp -1 $vdd_height $output_middle
strap_row $ndn -1 $vss_height [expr {-$output_middle}]
strap_row $ndp 1 $vdd_height [expr {-$output_middle}]

set driver_left [dict get $pdp ring_left]
set strap_left [expr {$driver_left - 3.5}]
set strap_right [expr {$driver_left - 0.5}]

foreach {nrow prow switch g} [list $pdn $pdp $sp 1 $ndn $ndp $sn -1] {
    set left [expr {min([dict get $nrow first], [dict get $prow first])}]
    set right [dict get $nrow last]

    # input: the NMOS and PMOS gate bars merge on Metal2
    rect metal2 [expr {$left - 0.1}] [expr {$g * ($driver_n_y + $gate_bar_inner)}] \
        [expr {$right + 0.1}] [expr {$g * ($driver_p_y - $gate_bar_inner)}]

    # output bar to the switch gate bar
    rect metal3 [expr {$left - 0.3}] [expr {$g * $gate_near}] -1.0 [expr {$g * $gate_far}]
    rect metal2 [expr {-$gap + 0.4}] [expr {$g * $gate_near}] [dict get $switch first] [expr {$g * $gate_far}]
    rect via2 [expr {-$gap + 0.6}] [expr {$g * ($gate_near + 0.1)}] -1.25 [expr {$g * ($gate_far - 0.1)}]
}

# VSS on the axis, VDD at the top and bottom edges
set vss_metal3 [expr {$vss_height - 0.5}]
rect metal2 $driver_left [expr {-$vss_height}] [expr {-$gap}] $vss_height
foreach layer {metal3 metal4} {
    rect $layer $driver_left [expr {-$vss_metal3}] [expr {-$gap}] $vss_metal3
}
foreach via {via2 via3} {
    rect $via [expr {$driver_left + 0.1}] [expr {-$vss_metal3 + 0.1}] [expr {-$gap - 0.1}] [expr {$vss_metal3 - 0.1}]
}

set vdd_near [expr {$driver_p_y + $bus_inner}]
set vdd_far [expr {$vdd_near + $vdd_height}]
bus $strap_left [expr {-$gap}] $vdd_near $vdd_far [expr {$driver_p_y + 3.2}]
bus $strap_left [expr {-$gap}] [expr {-$vdd_near}] [expr {-$vdd_far}] [expr {-$driver_p_y - 3.2}]
rect metal4 $strap_left [expr {-$vdd_far}] $strap_right $vdd_far

# Ports
label_port pin metal2 [expr {[dict get $pdp first] + 0.5}] [expr {$driver_n_y + 3.8}] 1
label_port nin metal2 [expr {[dict get $ndp first] + 0.5}] [expr {-$driver_n_y - 3.8}] 2
label_port sw metal5 [dict get $sn xc] 0 3
label_port vddpa metal4 [expr {$block_right / 2.0}] [expr {($pa_near + 3.2 + $pa_far) / 2.0}] 4
label_port vsspa metal4 [expr {$block_right / 2.0}] [expr {-($pa_near + 3.2 + $pa_far) / 2.0}] 5
label_port vdd metal4 [expr {($strap_left + $strap_right) / 2.0}] 0 6
label_port vss metal4 [expr {($driver_left - $gap) / 2.0}] 0 7

select top cell
file mkdir [file dirname $output]
gds write $output
puts "core: wrote $output"
quit -noprompt
