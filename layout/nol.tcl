# wavbolt nol layout: non-overlap generator with enable forcing, written to build/gds/nol.gds by make nol

set output "build/gds/nol.gds"

drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

# Floorplan
#
# The P path lies above the VSS rail on y = 0 and the N path is its mirror
# below, slot for slot. Each half has an NMOS tier next to the rail, a channel
# of Metal4 tracks, one a net, and a PMOS tier with its VDD rail at the outer
# edge. Device strips and gates reach the tracks on Metal3 stubs, and the nets
# that both halves use cross the rail on Metal3 risers.
#
# The starving devices of both paths and the two bias diodes form one block in
# the middle of the NMOS tiers. Each diode sits next to one of its starving
# devices and diagonally across the rail from the other, so xdref has xp1s and
# xn4s around it and xddac has xn1s and xp4s. The bias capacitors sit at the
# left end on the iref and idac tracks, and the enable logic with its
# resistors and capacitors at the right.

set gap 2.0
set ring_side 0.66
set rail_half 0.6
set tier_n 4.2
set track_base 8.7
set track_pitch 0.6
set track_half 0.14
set tier_p 21.1
set vdd_rail_inner 24.2
set vdd_rail_outer 25.4

# Devices: kind, finger width, length, fingers, drain, gate, source
array set device {
    xp3n {nmos 4 0.13 2 cp bp vss}
    xp2n {nmos 1 0.13 2 bp ap vss}
    xp0n {nmos 1 0.13 2 dp d vss}
    xpda {nmos 1 0.13 1 ap vss vss}
    xp1n {nmos 0.8 0.13 3 ap d tp1}
    xp1x {nmos 0.8 0.13 3 vdd dp tp1}
    xp1s {nmos 5 0.26 14 tp1 iref vss}
    xdref {nmos 5 0.26 1 iref iref vss}
    xp4s {nmos 5 0.26 12 tp4 idac vss}
    xp4x {nmos 1 0.13 3 vdd cpb tp4}
    xp4n {nmos 1 0.13 3 sp cp tp4}
    xp5n {nmos 1 0.13 2 cpb cp vss}
    xpfs {nmos 1 0.13 1 sp rc1b vss}
    xp3p {pmos 4 0.13 4 cp bp vdd}
    xp2p {pmos 2 0.13 2 bp ap vdd}
    xp0p {pmos 2 0.13 2 dp d vdd}
    xpfa {pmos 2 0.13 1 ap bias_on vdd}
    xp1p {pmos 1 0.13 2 ap d vdd}
    xp4p {pmos 1.19 0.13 2 sp cp vdd}
    xp5p {pmos 2 0.13 2 cpb cp vdd}
    xpds {pmos 2 0.13 1 sp vdd vdd}

    xn3n {nmos 4 0.13 2 cn bn vss}
    xn2n {nmos 1 0.13 2 bn an vss}
    xn0n {nmos 1 0.13 2 dn d vss}
    xnda {nmos 1 0.13 1 an vss vss}
    xn1n {nmos 1 0.13 3 an d tn1}
    xn1x {nmos 1 0.13 3 vdd dn tn1}
    xn1s {nmos 5 0.26 12 tn1 idac vss}
    xddac {nmos 5 0.26 1 idac idac vss}
    xn4s {nmos 5 0.26 13 tn4 iref vss}
    xn4x {nmos 0.8 0.13 3 vdd cnb tn4}
    xn4n {nmos 0.8 0.13 3 sn cn tn4}
    xn5n {nmos 1 0.13 2 cnb cn vss}
    xnfs {nmos 1 0.13 1 sn rc1b vss}
    xn3p {pmos 4 0.13 4 cn bn vdd}
    xn2p {pmos 2 0.13 2 bn an vdd}
    xn0p {pmos 2 0.13 2 dn d vdd}
    xnfa {pmos 2 0.13 1 an bias_on vdd}
    xn1p {pmos 1.08 0.13 2 an d vdd}
    xn4p {pmos 1 0.13 2 sn cn vdd}
    xn5p {pmos 2 0.13 2 cnb cn vdd}
    xnds {pmos 2 0.13 1 sn vdd vdd}

    xe1n {nmos 1 0.13 1 enb en vss}
    xe2n {nmos 1 0.13 1 ena enb vss}
    xe1p {pmos 2 0.13 1 enb en vdd}
    xe2p {pmos 2 0.13 1 ena enb vdd}

    xw1n {nmos 2 0.13 1 dw1 data vss}
    xw2n {nmos 2 0.13 1 dw2 dw1 vss}
    xw3n {nmos 3 0.13 1 dw3 dw2 vss}
    xw4n {nmos 4 0.13 1 dd dw3 vss}
    xk1n {nmos 2 0.13 1 shut dw1 km}
    xk2n {nmos 2 0.13 1 km dw3 vss}
    xk3n {nmos 2 0.13 1 open data vss}
    xk4n {nmos 1 0.13 1 open dd vss}
    xq1n {nmos 2 0.13 1 qn hold vss}
    xq2n {nmos 2 0.13 1 pass open qn}
    xq3n {nmos 1 0.13 1 passb pass vss}
    xq4n {nmos 1 0.13 1 ln passb vss}
    xq5n {nmos 1 0.13 1 pass shut ln}
    xw1p {pmos 4 0.13 1 dw1 data vdd}
    xw2p {pmos 4 0.13 1 dw2 dw1 vdd}
    xw3p {pmos 3 0.13 2 dw3 dw2 vdd}
    xw4p {pmos 4 0.13 2 dd dw3 vdd}
    xk1p {pmos 3 0.13 1 shut dw1 vdd}
    xk2p {pmos 1 0.13 1 shut dw3 vdd}
    xk3p {pmos 4 0.13 1 om data vdd}
    xk4p {pmos 2 0.13 2 open dd om}
    xq1p {pmos 4 0.13 1 qp hold vdd}
    xq2p {pmos 2 0.13 2 pass shut qp}
    xq3p {pmos 2 0.13 1 passb pass vdd}
    xq4p {pmos 1 0.13 1 lp passb vdd}
    xq5p {pmos 1 0.13 1 pass open lp}

    xd1n {nmos 0.5 0.13 1 rc1b rc1 vss}
    xd2n {nmos 0.5 0.13 1 endl rc1b vss}
    xg1n {nmos 1 0.13 1 goodb ena gm}
    xg2n {nmos 1 0.13 1 gm endl vss}
    xg3n {nmos 0.5 0.13 1 good goodb vss}
    xl1n {nmos 0.5 0.13 1 rc2b rc2 vss}
    xl2n {nmos 0.5 0.13 1 late rc2b vss}
    xh1n {nmos 1 0.13 1 hold good hm}
    xh2n {nmos 1 0.13 1 hm late vss}
    xs1n {nmos 1 0.13 1 forced ena vss}
    xs2n {nmos 1 0.13 1 forced endl vss}
    xs3n {nmos 1 0.13 1 bias_on forced vss}
    xm3n {nmos 4 0.13 1 m2 late vss}
    xm2n {nmos 4 0.13 1 m1 pass m2}
    xm1n {nmos 4 0.13 1 gb dd m1}
    xv1n {nmos 2 0.13 1 ga gb vss}
    xv2n {nmos 4 0.13 1 gc ga vss}
    xyn {nmos 4 0.13 2 dout gc vss}
    xd1p {pmos 1 0.13 1 rc1b rc1 vdd}
    xd2p {pmos 1 0.13 1 endl rc1b vdd}
    xg1p {pmos 1 0.13 1 goodb ena vdd}
    xg2p {pmos 1 0.13 1 goodb endl vdd}
    xg3p {pmos 1 0.13 1 good goodb vdd}
    xl1p {pmos 1 0.13 1 rc2b rc2 vdd}
    xl2p {pmos 1 0.13 1 late rc2b vdd}
    xh1p {pmos 1 0.13 1 hold good vdd}
    xh2p {pmos 1 0.13 1 hold late vdd}
    xs1p {pmos 2 0.13 1 sm ena vdd}
    xs2p {pmos 2 0.13 1 forced endl sm}
    xs3p {pmos 2 0.13 1 bias_on forced vdd}
    xm3p {pmos 2 0.13 1 gb late vdd}
    xm2p {pmos 1 0.13 1 gb pass vdd}
    xm1p {pmos 3.9 0.13 1 gb dd vdd}
    xv1p {pmos 4 0.13 1 ga gb vdd}
    xv2p {pmos 4 0.13 2 gc ga vdd}
    xyp {pmos 4 0.13 4 dout gc vdd}
}

# Slots from left to right: P NMOS, N NMOS, P PMOS, N PMOS ("-" for none)
set slots {
    {xp3n xn3n xp3p xn3p}
    {xp2n xn2n xp2p xn2p}
    {xp0n xn0n xp0p xn0p}
    {xpda xnda xpfa xnfa}
    {xp1n xn1n xp1p xn1p}
    {xp1x xn1x - -}
    {xp1s xn1s - -}
    {xdref xddac - -}
    {xp4s xn4s - -}
    {xp4x xn4x - -}
    {xp4n xn4n xp4p xn4p}
    {xp5n xn5n xp5p xn5p}
    {xpfs xnfs xpds xnds}
    {xe1n xd1n xe1p xd1p}
    {xe2n xd2n xe2p xd2p}
    {xw1n xg1n xw1p xg1p}
    {xw2n xg2n xw2p xg2p}
    {xw3n xg3n xw3p xg3p}
    {xw4n xl1n xw4p xl1p}
    {xk1n xl2n xk1p xl2p}
    {xk2n xh1n xk2p xh1p}
    {xk3n - xk3p -}
    {xk4n xh2n xk4p xh2p}
    {xq1n xs1n xq1p xs1p}
    {xq2n xs2n xq2p xs2p}
    {xq3n xs3n xq3p xs3p}
    {xq4n xm3n xq4p xm3p}
    {xq5n xm2n - xm2p}
    {- xm1n xq5p xm1p}
    {- xv1n - xv1p}
    {- xv2n - xv2p}
    {- xyn - xyp}
}

# Track of each net, counted from the NMOS tier. Nets of the paths and of the
# enable logic share tracks where their spans do not overlap.
array set track {
    p,tp1 0 p,en 0 p,dw1 0 p,hold 0 p,tp4 1 p,enb 1 p,dw2 1 p,km 1 p,qn 1
    p,iref 2 p,dw3 2 p,qp 2 p,idac 3 p,dd 3 p,vdd 4 p,passb 4
    p,d 5 p,ena 5 p,dp 6 p,data 6 p,ap 7 p,open 7 p,bp 8 p,shut 8
    p,cp 9 p,pass 9 p,cpb 10 p,ln 10 p,sp 11 p,lp 11 p,rc1b 12 p,bias_on 13 p,om 14
    n,tn1 0 n,rc1 0 n,tn4 1 n,rc1b 1 n,late 1 n,ga 1 n,iref 2 n,endl 2 n,gc 2
    n,idac 3 n,ena 3 n,vdd 4 n,gm 4 n,hm 4 n,m2 4 n,d 5 n,dout 5
    n,dn 6 n,goodb 6 n,rc2b 6 n,hold 6 n,m1 6 n,an 7 n,good 7 n,bn 8 n,rc2 8
    n,cn 9 n,cnb 10 n,gb 10 n,sn 11 n,pass 11 n,forced 12 n,sm 13 n,dd 13
    n,bias_on 14
}

# Generator geometry

proc pitch_of {length} {
    return [expr {$length + 0.38}]
}

proc row_width {name} {
    global device ring_side
    lassign $device($name) kind width length fingers
    return [expr {$fingers * [pitch_of $length] + 2 * $ring_side}]
}

# Places a row with its ring's left edge at x_left and its centre at yc.
# Gate side g is +1 above the row and -1 below; half names the channel.
proc place_row {name x_left yc g half} {
    global device ring_side
    lassign $device($name) kind width length fingers drain gate source
    set pitch [pitch_of $length]
    set span [expr {$fingers * $pitch / 2.0}]
    set xc [grid [expr {$x_left + $ring_side + $span}]]
    load nol_draw
    box 0 0 0 0
    getcell [generated_cell $kind $width $length $fingers] child 0 0 parent $xc [grid $yc]
    identify $name
    # the generator rounds the finger width up to 10 nm
    set h [expr {ceil($width / 0.01 - 1e-6) * 0.005}]
    return [dict create name $name kind $kind nf $fingers pitch $pitch h $h \
        xc $xc yc $yc g $g half $half drain $drain gate $gate source $source \
        first [expr {$xc - $span}] last [expr {$xc + $span}] \
        ring_left [expr {$xc - $span - $ring_side}] ring_right [expr {$xc + $span + $ring_side}]]
}

# Metal3 stubs to the tracks, kept for the crossing check
set stubs {}
array set span {}

proc track_y {half net} {
    global track track_base track_pitch
    set side [expr {$half eq "p" ? 1 : -1}]
    return [expr {$side * ($track_base + $track($half,$net) * $track_pitch)}]
}

proc note_span {half net x} {
    global span
    if {![info exists span($half,$net)]} {
        set span($half,$net) [list $x $x]
    }
    lassign $span($half,$net) low high
    set span($half,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# A Metal3 stub at x from y_from to the track of net, with its Via3
proc stub {half net x y_from} {
    global stubs
    set y [track_y $half $net]
    set over [expr {$y > $y_from ? 0.15 : -0.15}]
    rect metal3 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y + $over}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend stubs [list $net $x [expr {min($y_from, $y + $over)}] [expr {max($y_from, $y + $over)}]]
    note_span $half $net $x
}

# Metal3 riser from a track of the P channel to the same net's N track
proc riser {net x} {
    global stubs
    set top [track_y p $net]
    set bottom [track_y n $net]
    rect metal3 [expr {$x - 0.13}] [expr {$bottom - 0.15}] [expr {$x + 0.13}] [expr {$top + 0.15}]
    foreach y [list $top $bottom] {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    lappend stubs [list $net $x [expr {$bottom - 0.15}] [expr {$top + 0.15}]]
    note_span p $net $x
    note_span n $net $x
}

# Straps one row and takes its terminals to the tracks. Even strips are
# sources and odd strips drains. Both rows of gate contacts are strapped on
# Metal1, and a Metal2 gate bar lies over the side g. Drains go up through
# Via2 to Metal3 stubs across the gate side. The gate's stub leaves from the
# bar's left end outside the ring, because a gate stub beside the drain
# strips put the stage's Miller charge on the starved nodes, which slowed the
# N path's plain turn-on edge most. Sources leave on Metal2 to a bus on the far side, which joins the rail
# when the source is the tier's rail and otherwise runs out past the ring to a
# stub of its own. A gate tied to the rail goes round the row's end on Metal2.
proc strap_row {row rail rail_edge} {
    dict with row {}
    set pad_left [expr {$first + $pitch / 2.0 - 0.13}]
    set pad_right [expr {$last - $pitch / 2.0 + 0.13}]
    set strip_end [expr {max($h - 0.14, 0.15)}]
    set via_end [expr {max($h - 0.19, 0.1)}]
    set gate_tied [expr {$gate eq $rail}]
    set bar_right [expr {$gate_tied ? $last + 0.64 : $last + 0.1}]
    set bar_inner [expr {max($h + 0.075, $strip_end + 0.21)}]

    # gate
    set strap_left [expr {$nf == 1 ? $first - 0.16 : $pad_left}]
    side_rect metal1 $strap_left $pad_right $yc $g [expr {$h + 0.115}] [expr {$h + 0.325}]
    side_rect metal1 [expr {min($pad_left, $first - 0.05)}] [expr {max($pad_right, $last + 0.05)}] \
        $yc [expr {-$g}] [expr {$h + 0.115}] [expr {$h + 0.325}]
    set bar_left [expr {$gate_tied ? min($first - 0.1, $strap_left) : $ring_left - 0.45}]
    side_rect metal2 $bar_left $bar_right $yc $g $bar_inner [expr {$h + 1.475}]
    set via_strips {0}
    if {$nf > 1} {
        set via_strips {}
        for {set k 1} {$k < $nf} {incr k} {
            lappend via_strips $k
        }
    }
    foreach k $via_strips {
        set x [expr {$first + $k * $pitch}]
        side_rect via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc $g [expr {$h + 0.12}] [expr {$h + 0.32}]
    }
    if {$gate_tied} {
        side_rect metal2 [expr {$last + 0.34}] $bar_right $yc $g [expr {-$h - 0.9}] [expr {$h + 1.475}]
    } else {
        set x [expr {$ring_left - 0.3}]
        side_rect via2 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc $g [expr {$h + 1.0}] [expr {$h + 1.2}]
        stub $half $gate $x [expr {$yc + $g * ($h + 0.95)}]
    }

    # strips
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        rect via1 [expr {$x - 0.1}] [expr {$yc - $via_end}] [expr {$x + 0.1}] [expr {$yc + $via_end}]
        rect metal2 [expr {$x - 0.13}] [expr {$yc - $strip_end}] [expr {$x + 0.13}] [expr {$yc + $strip_end}]
        if {$k % 2 == 0} {
            side_rect metal2 [expr {$x - 0.13}] [expr {$x + 0.13}] $yc [expr {-$g}] 0 [expr {$h + 0.5}]
        } else {
            # Metal2 down to 0.41 um on the far side, for its area on narrow fingers
            side_rect metal2 [expr {$x - 0.13}] [expr {$x + 0.13}] $yc [expr {-$g}] 0 [expr {max($strip_end, 0.41)}]
            rect via2 [expr {$x - 0.1}] [expr {$yc - $via_end}] [expr {$x + 0.1}] [expr {$yc + $via_end}]
            stub $half $drain $x [expr {$yc - $g * $strip_end}]
        }
    }

    # source bus
    if {$source eq $rail} {
        side_rect metal2 $ring_left $ring_right $yc [expr {-$g}] [expr {$h + 0.4}] [expr {abs($rail_edge - $yc)}]
        for {set k 0} {$k <= $nf} {incr k 2} {
            set x [expr {$first + $k * $pitch}]
            side_rect metal1 [expr {$x - 0.2}] [expr {$x + 0.2}] $yc [expr {-$g}] [expr {$h + 0.51}] [expr {abs($rail_edge - $yc)}]
            side_rect via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $yc [expr {-$g}] [expr {$h + 0.7}] [expr {$h + 0.9}]
        }
    } else {
        side_rect metal2 $ring_left [expr {$ring_right + 0.5}] $yc [expr {-$g}] [expr {$h + 0.4}] [expr {$h + 0.9}]
        side_rect via2 [expr {$ring_right + 0.2}] [expr {$ring_right + 0.4}] $yc [expr {-$g}] [expr {$h + 0.55}] [expr {$h + 0.75}]
        stub $half $source [expr {$ring_right + 0.3}] [expr {$yc - $g * ($h + 0.8)}]
        # the ring reaches the rail on Metal1 at both ends
        foreach x [list $ring_left [expr {$ring_right - 0.3}]] {
            side_rect metal1 $x [expr {$x + 0.3}] $yc [expr {-$g}] [expr {$h + 0.55}] [expr {abs($rail_edge - $yc)}]
        }
    }
}

# Placement

load nol_draw
box 0 0 0 0

set rows {}
set x 0.0
set slot_left {}
foreach slot $slots {
    set width 0.0
    foreach name $slot {
        if {$name ne "-"} {
            set width [expr {max($width, [row_width $name])}]
        }
    }
    lappend slot_left $x
    lassign $slot pn nn pp np
    foreach name [list $pn $nn $pp $np] yc [list $tier_n -$tier_n $tier_p -$tier_p] \
        g {1 -1 -1 1} half {p n p n} {
        if {$name ne "-"} {
            lappend rows [place_row $name $x $yc $g $half]
        }
    }
    set x [expr {$x + $width + $gap}]
}
set rows_right [expr {$x - $gap}]

proc slot_gap {index} {
    global slot_left gap
    return [expr {[lindex $slot_left $index] - $gap / 2.0}]
}

# resistors and capacitors
set r1_x [expr {$rows_right + 6.0}]
set r2_x [expr {$rows_right + 3.0}]
getcell [magic::gencell_makecell sg13g2::rppd w 0.5 l 48 bar 0 doports 0] child 0 0 parent $r1_x 0
identify xr1
getcell [magic::gencell_makecell sg13g2::rppd w 0.5 l 19 bar 0 doports 0] child 0 0 parent $r2_x -12.5
identify xr2

set cref_x -14.0
set cap_y 11.8
getcell [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20 doports 0] child 0 0 parent $cref_x $cap_y
identify xcref
getcell [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20 doports 0] child 0 0 parent $cref_x -$cap_y
identify xcdac

set c1_x [expr {[lindex $slot_left 18] + 5.6}]
set c1_y -6.8
set c2_x [expr {[lindex $slot_left 15] + 2.0}]
set c2_y -5.8
getcell [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10 doports 0] child 0 0 parent $c1_x $c1_y
identify xc1
getcell [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8 doports 0] child 0 0 parent $c2_x $c2_y
identify xc2

flatten nol
load nol
box 0 0 0 0

# Rows

foreach row $rows {
    set half [dict get $row half]
    set side [expr {$half eq "p" ? 1 : -1}]
    if {[dict get $row kind] eq "nmos"} {
        strap_row $row vss [expr {$side * $rail_half}]
    } else {
        strap_row $row vdd [expr {$side * $vdd_rail_inner}]
    }
}

# Rails. The VSS rail on the axis runs from the bias capacitors to xr1's
# ring, and the VDD rails at the outer edges meet on a Metal3 strap at the left.
# Magic centres the Via1 array of a rail, and at some lengths the end cuts
# lose their Metal1 enclosure (V1.c); the VDD rails end 0.1 um past the last
# slot, where the present length is clear.
set strap_x -2.0
set rail_left [expr {$cref_x - 8.0}]
rect via1 $rail_left -$rail_half [expr {$r1_x - 0.73}] $rail_half
foreach side {1 -1} {
    rect via1 [expr {$strap_x - 0.5}] [expr {$side * $vdd_rail_inner}] [expr {$rows_right + 0.1}] [expr {$side * $vdd_rail_outer}]
    rect nwell [expr {$strap_x + 1.0}] [expr {$side * ($tier_p - 3.05)}] [expr {$rows_right + 0.4}] [expr {$side * $vdd_rail_inner}]
    rect via2 [expr {$strap_x - 0.4}] [expr {$side * ($vdd_rail_inner + 0.1)}] [expr {$strap_x + 0.4}] [expr {$side * ($vdd_rail_outer - 0.1)}]
}
rect metal3 [expr {$strap_x - 0.5}] -$vdd_rail_outer [expr {$strap_x + 0.5}] $vdd_rail_outer
foreach half {p n} {
    set y [track_y $half vdd]
    rect via3 [expr {$strap_x - 0.1}] [expr {$y - 0.1}] [expr {$strap_x + 0.1}] [expr {$y + 0.1}]
    note_span $half vdd $strap_x
}

# Nets that both halves use
riser d [slot_gap 2]
riser idac [slot_gap 7]
riser iref [slot_gap 8]
riser rc1b [slot_gap 13]
riser ena [slot_gap 15]
riser hold [slot_gap 23]
riser bias_on [slot_gap 26]
riser pass [slot_gap 27]
riser dd [slot_gap 28]

# The gated d runs from its driver at the right end to stage 1 on Metal5 just
# above the rail. On a Metal4 track across the paths it loaded the N path's
# stage 3 and 4 nodes alone and moved the falling edge's non-overlap by 0.3 ps.
# The driver's routing name dout keeps that track out of the path region.
set d_y 1.1
set d_from [slot_gap 2]
set d_to [slot_gap [lsearch -index 1 $slots xyn]]
rect metal5 [expr {$d_from - 0.25}] [expr {$d_y - 0.25}] [expr {$d_to + 0.25}] [expr {$d_y + 0.25}]
foreach x [list $d_from $d_to] {
    rect metal4 [expr {$x - 0.2}] [expr {$d_y - 0.2}] [expr {$x + 0.2}] [expr {$d_y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$d_y - 0.1}] [expr {$x + 0.1}] [expr {$d_y + 0.1}]
    rect via4 [expr {$x - 0.1}] [expr {$d_y - 0.1}] [expr {$x + 0.1}] [expr {$d_y + 0.1}]
}
set y [track_y n dout]
rect metal3 [expr {$d_to - 0.13}] [expr {$y - 0.15}] [expr {$d_to + 0.13}] [expr {$d_y + 0.15}]
rect via3 [expr {$d_to - 0.1}] [expr {$y - 0.1}] [expr {$d_to + 0.1}] [expr {$y + 0.1}]
lappend stubs [list dout $d_to [expr {$y - 0.15}] [expr {$d_y + 0.15}]]
note_span n dout $d_to

# Resistors. Their terminals sit 0.24 um past the body's ends, and the rings
# are tied to the VSS rail, xr1's directly and xr2's on a Metal1 strip.
foreach {x yc length top bottom} [list $r1_x 0 48 {p ena} {n rc1} $r2_x -12.5 19 {n good} {n rc2}] {
    foreach end [list $top $bottom] sign {1 -1} {
        lassign $end half net
        set y [expr {$yc + $sign * ($length / 2.0 + 0.24)}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        stub $half $net $x [expr {$y + $sign * 0.15}]
    }
}
rect metal1 [expr {$r2_x - 0.89}] [expr {-12.5 + 10.4}] [expr {$r2_x - 0.73}] 0

# Magic writes no EXTBlock over rppd, so it goes in as a mask hint, in um
set hints {}
foreach {x yc length} [list $r1_x 0 48 $r2_x -12.5 19] {
    set reach [expr {$length / 2.0 + 0.61}]
    foreach value [list [expr {$x - 0.43}] [expr {$yc - $reach}] [expr {$x + 0.43}] [expr {$yc + $reach}]] {
        lappend hints [grid $value]
    }
}
property MASKHINTS_EXTBLOCK $hints

# MIM capacitors. A Metal5 tab takes each bottom plate onto a via stack on the
# VSS rail, and a TopMetal1 tab takes the top plate past the bottom plate's
# edge to a Metal5 island over its net's track.
proc rail_stack {x1 x2} {
    global rail_half
    foreach via {via2 via3 via4} {
        rect $via [expr {$x1 + 0.2}] [expr {-$rail_half + 0.3}] [expr {$x2 - 0.2}] [expr {$rail_half - 0.3}]
    }
}

proc top_plate {half net x_from x_to} {
    set y [track_y $half $net]
    rect metal6 $x_from [expr {$y - 0.82}] $x_to [expr {$y + 0.82}]
    set x [expr {$x_to - 0.82}]
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    note_span $half $net $x
}

# xcref and xcdac
set plate 10.6
rect metal5 [expr {$cref_x - 2.0}] [expr {-$cap_y + $plate}] [expr {$cref_x + 2.0}] [expr {$cap_y - $plate}]
rail_stack [expr {$cref_x - 2.0}] [expr {$cref_x + 2.0}]
top_plate p iref $cref_x [expr {$cref_x + $plate + 2.6}]
top_plate n idac $cref_x [expr {$cref_x + $plate + 2.6}]

# xc1 and xc2 hang from the rail over the enable logic
set plate1 5.6
set plate2 4.6
rect metal5 [expr {$c1_x - 1.0}] [expr {$c1_y + $plate1}] [expr {$c1_x + 1.0}] $rail_half
rail_stack [expr {$c1_x - 1.0}] [expr {$c1_x + 1.0}]
top_plate n rc1 $c1_x [expr {$c1_x + $plate1 + 2.6}]
rect metal5 [expr {$c2_x - 1.0}] [expr {$c2_y + $plate2}] [expr {$c2_x + 1.0}] $rail_half
rail_stack [expr {$c2_x - 1.0}] [expr {$c2_x + 1.0}]
set y [track_y n rc2]
rect metal6 [expr {$c2_x - 0.82}] [expr {$y - 0.82}] [expr {$c2_x + 0.82}] $c2_y
rect metal5 [expr {$c2_x - 0.6}] [expr {$y - 0.6}] [expr {$c2_x + 0.6}] [expr {$y + 0.6}]
rect via5 [expr {$c2_x - 0.31}] [expr {$y - 0.31}] [expr {$c2_x + 0.31}] [expr {$y + 0.31}]
rect via4 [expr {$c2_x - 0.1}] [expr {$y - 0.1}] [expr {$c2_x + 0.1}] [expr {$y + 0.1}]
note_span n rc2 $c2_x

# Tracks, with a check that no two nets share Metal3 or a track
set errors 0
foreach key [array names span] {
    lassign [split $key ,] half net
    lassign $span($key) low high
    set y [track_y $half $net]
    set middle [expr {($low + $high) / 2.0}]
    set reach [expr {max(($high - $low) / 2.0 + 0.2, 0.3)}]
    rect metal4 [expr {$middle - $reach}] [expr {$y - $track_half}] [expr {$middle + $reach}] [expr {$y + $track_half}]
    foreach other [array names span] {
        lassign [split $other ,] other_half other_net
        if {$other_half ne $half || $other_net eq $net || $track($other) != $track($key)} {
            continue
        }
        lassign $span($other) other_low other_high
        if {$other_low < $high + 0.7 && $low < $other_high + 0.7} {
            puts stderr "nol: tracks $key and $other overlap"
            incr errors
        }
    }
}
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $i] net x y1 y2
        lassign [lindex $stubs $j] other_net other_x other_y1 other_y2
        if {$net ne $other_net && abs($other_x - $x) < 0.47
            && $y1 < $other_y2 + 0.21 && $other_y1 < $y2 + 0.21} {
            puts stderr "nol: stubs of $net and $other_net cross at x = $x"
            incr errors
        }
    }
}
if {$errors} {
    error "nol: $errors routing conflicts"
}

# Ports
label_port data metal4 [lindex $span(p,data) 0] [track_y p data] 1
label_port en metal4 [lindex $span(p,en) 0] [track_y p en] 2
label_port iref metal4 [lindex $span(p,iref) 0] [track_y p iref] 3
label_port idac metal4 [lindex $span(n,idac) 0] [track_y n idac] 4
label_port sp metal4 [lindex $span(p,sp) 1] [track_y p sp] 5
label_port sn metal4 [lindex $span(n,sn) 1] [track_y n sn] 6
label_port bias_on metal4 [lindex $span(n,bias_on) 1] [track_y n bias_on] 7
label_port vdd metal2 [expr {$rows_right / 2.0}] [expr {($vdd_rail_inner + $vdd_rail_outer) / 2.0}] 8
label_port vss metal2 [expr {$rows_right / 2.0}] 0 9

select top cell
file mkdir [file dirname $output]
gds write $output
puts "nol: wrote $output"
quit -noprompt
