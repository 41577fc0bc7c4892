# wavbolt dac layout: bias mirror and non-overlap trim DAC, written to build/gds/dac.gds by make dac

set output "build/gds/dac.gds"

drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

# Every row comes from the generator with gate contacts on both sides, of
# which only the top ones are strapped. Each strip leaves the row on a Metal2
# stub down into the channel below, where it meets its net's Metal3 track.
# Each gate segment leaves on a Metal2 stub up into the channel above. The
# tracks run right to one Metal4 spine a net.

# generator geometry from the cell centre, in um
set ring_side 0.66
set ring_height 0.74
set track_space 0.24
set spine_pitch 0.6

proc ring_net {kind} {
    return [expr {$kind eq "pmos" ? "vdd" : "vss"}]
}

# A row: {name kind w l strip_nets gate_nets}, one net a strip and a finger
proc row_width {row} {
    global ring_side
    lassign $row name kind w l strips
    set nf [expr {[llength $strips] - 1}]
    return [expr {$nf * ($l + 0.38) + 2 * $ring_side}]
}

proc row_height {row} {
    lassign $row name kind w
    return [expr {$w + 1.32}]
}

# Geometry of a row placed with its ring's left edge at x_left and its
# ring's bottom edge at y_base
proc place_row {row x_left y_base} {
    global ring_side ring_height
    lassign $row name kind w l strips gates
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set xc [grid [expr {$x_left + $ring_side + $half}]]
    set yc [grid [expr {$y_base + $w / 2.0 + $ring_height}]]
    load dac_draw
    box 0 0 0 0
    getcell [generated_cell $kind $w $l $nf gtc 0] child 0 0 parent $xc $yc
    identify $name
    return [dict create name $name kind $kind w $w l $l nf $nf pitch $pitch \
        strips $strips gates $gates xc $xc yc $yc \
        first [expr {$xc - $half}] last [expr {$xc + $half}] \
        strip_top [expr {$yc + $w / 2.0 - 0.04}] \
        pad_bottom [expr {$yc + $w / 2.0 + 0.14}] \
        ring_top [expr {$yc - $w / 2.0 - 0.51}] \
        ring_bottom [expr {$yc - $w / 2.0 - 0.67}]]
}

# Stubs and the x positions where they meet each net's track, by band
array set stub_x {}

proc via_box {via xc yc} {
    rect $via [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
}

proc stub_down {band net x y_top} {
    global stub_x track_y
    set y [dict get $track_y($band,strip) $net]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $y_top
    via_box via2 $x $y
    lappend stub_x($band,strip,$net) $x
}

proc stub_up {band net x y_bottom} {
    global stub_x track_y
    set y [dict get $track_y($band,gate) $net]
    rect metal2 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] [expr {$y + 0.15}]
    via_box via2 $x $y
    lappend stub_x($band,gate,$net) $x
}

proc strap_row {band row} {
    dict with row {}
    set ring [ring_net $kind]
    set w_half [expr {$w / 2.0}]

    # The generator leaves Metal1 over the uncontacted top of the ring, where
    # the gate vias must go.
    box [grid [expr {$first - 0.2}]]um [grid [expr {$pad_bottom + 0.2}]]um \
        [grid [expr {$last + 0.2}]]um [grid [expr {$yc + $w_half + 0.8}]]um
    erase metal1

    # Strips. Metal1 is widened for the Via1 endcaps, up to 0.18 um from
    # the gate contacts, which is just room enough at w = 0.3 um. There it
    # is also widened across to reach the Metal1 area (M1.d).
    set strip_half [expr {$w < 0.5 ? 0.21 : 0.145}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        rect metal1 [expr {$x - $strip_half}] [expr {2 * $yc - $strip_top}] [expr {$x + $strip_half}] $strip_top
        rect via1 [expr {$x - 0.1}] [expr {$yc - $w_half + 0.05}] [expr {$x + 0.1}] [expr {$yc + $w_half - 0.05}]
        stub_down $band [lindex $strips $k] $x [expr {$yc + $w_half}]
    }

    # ring tap beside the last strip
    set x [expr {$last + 0.48}]
    rect metal1 [expr {$x - 0.145}] [expr {$ring_bottom - 0.1}] [expr {$x + 0.145}] $ring_top
    rect via1 [expr {$x - 0.1}] [expr {$ring_bottom - 0.065}] [expr {$x + 0.1}] [expr {$ring_bottom + 0.135}]
    stub_down $band $ring $x [expr {$ring_bottom + 0.185}]

    # The bottom gate contacts would need Metal1 area (M1.d), and in the
    # mirror rows that Metal1 would add to the IBIAS node. There they are
    # taken out and the poly is left as a plain end. Elsewhere a bar joins
    # them along the segment.
    set bottom_top [expr {$yc - $w_half - 0.14}]
    if {$pitch > 0.6} {
        box [grid [expr {$first}]]um [grid [expr {$bottom_top - 0.2}]]um [grid [expr {$last}]]um [grid $bottom_top]um
        erase polycont
        erase metal1
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$first + ($k + 0.5) * $pitch}]
            rect poly [expr {$x - $l / 2.0}] [expr {$bottom_top - 0.16}] [expr {$x + $l / 2.0}] [expr {$bottom_top + 0.02}]
        }
    }

    # Gates, in segments of one net. Dummy gates sit at the row ends, tied
    # to the ring's side or to the outer strip when that strip is theirs.
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set end $k
        while {$end + 1 < $nf && [lindex $gates [expr {$end + 1}]] eq $net} {
            incr end
        }
        set left [expr {$first + ($k + 0.5) * $pitch}]
        set right [expr {$first + ($end + 0.5) * $pitch}]
        if {$k == $end && ($k == 0 && $net eq [lindex $strips 0] || $k == $nf - 1 && $net eq [lindex $strips end])} {
            set x [expr {$k == 0 ? $first : $last}]
            rect metal1 [expr {$x - 0.13}] [expr {$strip_top - 0.01}] [expr {$x + 0.13}] [expr {$pad_bottom + 0.16}]
            rect metal1 [expr {min($x, $left) - 0.13}] $pad_bottom [expr {max($x, $left) + 0.13}] [expr {$pad_bottom + 0.16}]
        } elseif {$net eq $ring} {
            if {$k == 0} {
                rect metal1 [expr {$first - 0.5}] $pad_bottom [expr {$right + 0.13}] [expr {$pad_bottom + 0.16}]
            } elseif {$end == $nf - 1} {
                rect metal1 [expr {$left - 0.13}] $pad_bottom [expr {$last + 0.5}] [expr {$pad_bottom + 0.16}]
            } else {
                error "dac: $name has a ring-tied gate inside the row"
            }
        } else {
            rect metal1 [expr {$left - 0.15}] $pad_bottom [expr {$right + 0.15}] [expr {$pad_bottom + 0.26}]
            if {$pitch < 0.6 && $k < $end} {
                rect metal1 [expr {$left - 0.15}] [expr {$bottom_top - 0.16}] [expr {$right + 0.15}] $bottom_top
            } elseif {$pitch < 0.6} {
                rect metal1 [expr {$left - 0.25}] [expr {$bottom_top - 0.19}] [expr {$right + 0.25}] $bottom_top
            }
            rect metal1 [expr {$right - 0.145}] $pad_bottom [expr {$right + 0.145}] [expr {$pad_bottom + 0.44}]
            rect via1 [expr {$right - 0.1}] [expr {$pad_bottom + 0.19}] [expr {$right + 0.1}] [expr {$pad_bottom + 0.39}]
            stub_up $band $net $right [expr {$pad_bottom + 0.13}]
        }
        set k [expr {$end + 1}]
    }
}

# Mirror array
#
# Four rows of 44 unit pairs, each pair two fingers about one drain strip.
# The rows are point-symmetric about the array centre, except where the odd
# counts forbid it, and the pattern was chosen so that the centroid of the
# reference, the base and every bit falls on the centre. Only the base is
# 0.08 um off in x, since 9 pairs cannot centre on the pair grid. Codes:
# r refm, b basem (base), 0 to 3 the bits.
set array_rows {
    31r21321231323b332332032r12312r13b3r33033332
    233303b3r3231r21331r013233323332313212b12r13
    31r212b123132333b3332313r1b213r1322r33b33332
    23333033r3231r21b21r323233333032310212312r13
}
array set unit_net {r refm b basem 0 bit0 1 bit1 2 bit2 3 bit3 x rxm y d2cm}

proc mirror_row {name pairs} {
    global unit_net
    set strips {vdd vdd}
    set gates {vdd}
    foreach unit [split $pairs ""] {
        lappend strips $unit_net($unit) vdd
        lappend gates ibias ibias
    }
    lappend strips vdd
    lappend gates vdd
    return [list $name pmos 0.3 0.3 $strips $gates]
}

# Centre row. The diode row holds the IBIAS diode's 5 fingers and the odd
# unit of bit 0. An odd count needs a row end on its own drain, so each end
# of that row has a dummy with gate, source and drain on that drain. LVS
# drops it as shorted only with the gate there too: with its gate on VDD it
# is an extra device.
# The receiver tails flank it, mirrored.
set diode_row {xdiode pmos 0.3 0.3
    {bit0 bit0 vdd diode vdd diode vdd diode diode}
    {bit0 ibias ibias ibias ibias ibias ibias diode}}
set tails_left [mirror_row xtails_left xyxyx]
set tails_right [mirror_row xtails_right yxyxy]

# Trim switches and the base branch's replica in one row, so that every
# finger has the same wiring: odd strips on dacm, even strips on the bit or
# the base. The odd switches take the row ends.
set trim_strips {bit0}
set trim_gates {}
foreach {source gate fingers} {bit0 trimb0 5 bit1 trimb1 20 basem vss 6 bit3 trimb3 50 bit2 trimb2 25} {
    for {set k 0} {$k < $fingers} {incr k} {
        lappend trim_gates $gate
        lappend trim_strips [expr {[llength $trim_strips] % 2 ? "dacm" : $source}]
    }
}

proc switch_row {name w nf even odd gate} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $odd : $even}]
    }
    return [list $name pmos $w 0.13 $strips [lrepeat $nf $gate]]
}

# Bands, top to bottom. A band is a row of rows and a channel below it.
set bands [list \
    [list [mirror_row xarray0 [lindex $array_rows 0]]] \
    [list [mirror_row xarray1 [lindex $array_rows 1]]] \
    [list $tails_left $diode_row $tails_right] \
    [list [mirror_row xarray2 [lindex $array_rows 2]]] \
    [list [mirror_row xarray3 [lindex $array_rows 3]]] \
    [list [list xsw pmos 1 0.13 $trim_strips $trim_gates] \
        {xreplica pmos 0.6 0.13 {diode ibias} {vss}}] \
    [list [switch_row xrefsw 1 11 refm refs vss] [switch_row xrefen 2 2 refs iref enb] \
        [switch_row xdacen 2 20 dacm idac enb] \
        [switch_row xrxen 2 1 rxm irx enb] [switch_row xd2cen 2 1 d2cm id2c enb]] \
    [list {xenp pmos 1 0.13 {vdd enb} {en}} {xt0p pmos 1 0.13 {vdd trimb0} {trim0}} \
        {xt1p pmos 1 0.13 {vdd trimb1} {trim1}} {xt2p pmos 1 0.13 {vdd trimb2} {trim2}} \
        {xt3p pmos 1 0.13 {vdd trimb3} {trim3}} \
        [list xstd pmos 0.3 0.3 {vdd sdet vdd sdet vdd sdet vdd sdet vdd} [lrepeat 8 ibias]] \
        {xstp pmos 0.5 0.13 {vdd kick} {sdet}}] \
    [list {xenn nmos 0.5 0.13 {vss enb} {en}} {xt0n nmos 0.5 0.13 {vss trimb0} {trim0}} \
        {xt1n nmos 0.5 0.13 {vss trimb1} {trim1}} {xt2n nmos 0.5 0.13 {vss trimb2} {trim2}} \
        {xt3n nmos 0.5 0.13 {vss trimb3} {trim3}} {xstl nmos 0.3 8 {vss sdet} {vdd}} \
        {xstn nmos 0.5 0.13 {vss kick} {sdet}} {xstk nmos 0.3 0.5 {vss ibias} {kick}}]]
set array_bands 5

# Spines, left to right. IBIAS comes first to keep its tracks short.
set spine_order {ibias sdet kick refm refs dacm basem bit0 bit1 bit2 bit3 rxm d2cm diode iref idac irx id2c
    enb trimb0 trimb1 trimb2 trimb3 en trim0 trim1 trim2 trim3 vdd vss}
proc track_width {net} {
    return [expr {$net in {vdd vss} ? 0.5 : 0.26}]
}

# Channel tracks of every band, in spine order. The array bands get the
# same channel height, so that their rows sit on an even pitch.
set array_width [row_width [lindex $bands 0 0]]
set array_tracks 7
array set track_y {}
set cursor 0.0
set band_base {}
for {set b 0} {$b < [llength $bands]} {incr b} {
    set rows [lindex $bands $b]
    set strip_nets {}
    set gate_nets {}
    set height 0
    foreach row $rows {
        lassign $row name kind w l strips gates
        set ring [ring_net $kind]
        foreach net [concat $strips [list $ring]] {
            if {$net ni $strip_nets} {
                lappend strip_nets $net
            }
        }
        foreach net $gates {
            if {$net ne $ring && $net ni $strips && $net ni $gate_nets} {
                lappend gate_nets $net
            }
        }
        set height [expr {max($height, [row_height $row])}]
    }
    set gate_tracks {}
    foreach net $spine_order {
        if {$net in $gate_nets} {
            set width [track_width $net]
            dict set gate_tracks $net [expr {$cursor - $width / 2.0}]
            set cursor [expr {$cursor - $width - $track_space}]
        }
    }
    set track_y($b,gate) $gate_tracks
    set cursor [expr {$cursor - 0.16 - $height}]
    lappend band_base $cursor
    set cursor [expr {$cursor - 0.4}]
    set strip_tracks {}
    set start $cursor
    foreach net $spine_order {
        if {$net in $strip_nets} {
            set width [track_width $net]
            dict set strip_tracks $net [expr {$cursor - $width / 2.0}]
            set cursor [expr {$cursor - $width - $track_space}]
        }
    }
    if {$b < $array_bands} {
        set cursor [expr {$start - 0.74 - ($array_tracks - 1) * 0.5}]
    }
    set track_y($b,strip) $strip_tracks
    set cursor [expr {$cursor - 0.3}]
}

# Place the rows. The array rows are centred on x = 0, and the diode row is
# placed so that the odd unit of bit 0 sits at x = -1.36, where the pairs of
# bit 0 balance it. The start-up aid's rows end at the array's right edge,
# next to the spines, which keeps the weakly driven sdet short.
set placed {}
set array_left [expr {-$array_width / 2.0}]
for {set b 0} {$b < [llength $bands]} {incr b} {
    set rows [lindex $bands $b]
    set y_base [lindex $band_base $b]
    if {$b == 2} {
        set diode_left [expr {-1.36 - 1.5 * 0.68 - $ring_side}]
        set x [expr {$diode_left - 0.6 - [row_width $tails_left]}]
    } else {
        set x $array_left
    }
    set start_width 0.0
    foreach row $rows {
        if {[string match xst* [lindex $row 0]]} {
            set start_width [expr {$start_width + [row_width $row] + 0.6}]
        }
    }
    foreach row $rows {
        if {[string match xst* [lindex $row 0]] && $start_width > 0} {
            set x [expr {-$array_left - $start_width + 0.6}]
            set start_width 0.0
        }
        lappend placed [list $b [place_row $row $x $y_base]]
        set x [expr {$x + [row_width $row] + 0.6}]
    }
}

flatten dac
load dac
box 0 0 0 0

foreach entry $placed {
    strap_row {*}$entry
}

# Centroids of the mirror branches, from the unit fingers as placed
array set centroid {}
foreach entry $placed {
    lassign $entry b row
    if {$b >= $array_bands} {
        continue
    }
    dict with row {}
    for {set k 0} {$k < $nf} {incr k} {
        if {[lindex $gates $k] ne "ibias"} {
            continue
        }
        set left [lindex $strips $k]
        set net [expr {$left eq "vdd" ? [lindex $strips [expr {$k + 1}]] : $left}]
        lappend centroid($net) [expr {$first + ($k + 0.5) * $pitch}] $yc
    }
}
set y_centre [dict get [lindex $placed 3 1] yc]
foreach net {refm basem bit0 bit1 bit2 bit3 rxm d2cm diode} {
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} $centroid($net) {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y - $y_centre}]
    }
    set count [expr {[llength $centroid($net)] / 2}]
    puts [format "dac: %-5s %3d fingers, centroid %+.3f %+.3f um" $net $count \
        [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Tracks and spines
set row_right [expr {-$array_left}]
foreach entry $placed {
    set row [lindex $entry 1]
    set row_right [expr {max($row_right, [dict get $row last] + 1.0)}]
}
set x [expr {$row_right + 1.0}]
array set spine_x {}
foreach net $spine_order {
    set width [expr {$net in {vdd vss} ? 1.0 : 0.26}]
    set spine_x($net) [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $spine_pitch - 0.26}]
}

array set spine_span {}
foreach name [array names stub_x] {
    lassign [split $name ,] b side net
    set y [dict get $track_y($b,$side) $net]
    set half [expr {[track_width $net] / 2.0}]
    set xs [lsort -real $stub_x($name)]
    set cut [expr {$net in {vdd vss} ? 0.2 : 0.1}]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $half}] [expr {$spine_x($net) + $cut + 0.05}] [expr {$y + $half}]
    rect via3 [expr {$spine_x($net) - $cut}] [expr {$y - $cut}] [expr {$spine_x($net) + $cut}] [expr {$y + $cut}]
    lappend spine_span($net) $y
}
foreach net $spine_order {
    set ys [lsort -real $spine_span($net)]
    set half [expr {$net in {vdd vss} ? 0.5 : 0.13}]
    set end 0.3
    rect metal4 [expr {$spine_x($net) - $half}] [expr {[lindex $ys 0] - $end}] \
        [expr {$spine_x($net) + $half}] [expr {[lindex $ys end] + $end}]
}

# Ports
set index 1
foreach net {ibias en trim0 trim1 trim2 trim3 iref idac irx id2c vdd vss} {
    set offset [expr {$net in {vdd vss} ? 0.25 : 0.13}]
    label_port $net metal4 $spine_x($net) [expr {[lindex [lsort -real $spine_span($net)] end] + $offset}] $index
    incr index
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "dac: wrote $output"
quit -noprompt
