# Merges the parallel fingers of an extracted netlist into one multi-finger device each.
# Usage: tclsh scripts/merge_fingers.tcl [-gates NET,...] EXTRACTED.spice MERGED.spice
#
# Magic gives one sg13_lv device a finger, which made the whole-macro benches
# about five times slower than on the schematic. Fingers that share gate,
# body, size and the pair of source/drain nets become one device with
# w = fingers * w and ng = fingers. Junction areas and perimeters are summed
# on the side they belong to, since the models take as and ad as given
# whenever as is not zero. Every capacitor is kept.
#
# The kit's lv model cards divide the outer fringe capacitance (cfrw) by ng,
# so one device of N fingers carries the fringe of one finger while N
# one-finger devices carry N of them. Each merged device therefore gets the
# missing (N - 1) fingers' fringe as a fixed capacitor from gate to drain and
# one from gate to source, which the fringe term is in the model.
#
# With -gates, only the fingers whose gate is one of the listed nets are
# merged (nol's starving devices, on iref and idac). A merged device keeps
# its first finger's name and place, a lone finger stays as it is, and every
# other line is written unchanged, kit resistors and MIMs included.

set gates {}
if {[lindex $argv 0] eq "-gates"} {
    set gates [split [lindex $argv 1] ,]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl \[-gates NET,...\] EXTRACTED.spice MERGED.spice"
    exit 2
}
lassign $argv source_path merged_path

# Outer fringe capacitance of one finger per um of its width, gate to each
# side, for extracted devices (rfmode 0)
array set fringe_per_um {sg13_lv_nmos 2e-16 sg13_lv_pmos 1e-16}

proc value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        if {$unit eq ""} {
            return $number
        }
        return [expr {$number * $scale($unit)}]
    }
    error "merge_fingers: cannot read the value '$text'"
}

set channel [open $source_path r]
set lines [split [read $channel] \n]
close $channel

set head {}
set tail {}
set groups {}
set body {}
array set fingers {}
set devices 0
set inside 0
foreach line $lines {
    if {[regexp -nocase {^\s*\.subckt} $line]} {
        set inside 1
        lappend head $line
        continue
    }
    if {!$inside || ![regexp -nocase {^X} $line]} {
        if {$inside} {
            lappend tail $line
            lappend body [list line $line]
        } else {
            lappend head $line
        }
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields name drain gate source bulk model
    if {[llength $gates] && (![info exists fringe_per_um($model)] || $gate ni $gates)} {
        lappend body [list line $line]
        continue
    }
    if {![info exists fringe_per_um($model)]} {
        error "merge_fingers: $name is not a kit lv MOS device: $line"
    }
    array unset parameter
    foreach pair [lrange $fields 6 end] {
        lassign [split $pair =] key text
        set parameter($key) $text
    }
    foreach key {w l as ad ps pd} {
        if {![info exists parameter($key)]} {
            error "merge_fingers: $name has no $key: $line"
        }
    }
    set count [expr {[info exists parameter(ng)] ? $parameter(ng) : 1}]
    set width [expr {[value $parameter(w)] / $count}]
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk [format %.6g $width] $parameter(l) $ends]
    if {![info exists fingers($key)]} {
        lappend groups $key
        lappend body [list group $key]
        set fingers($key) [dict create drain $drain source $source count 0 \
            ad 0.0 as 0.0 pd 0.0 ps 0.0 rest [array get parameter] name $name line $line]
    }
    set group $fingers($key)
    if {$drain eq [dict get $group drain]} {
        set drain_side ad
        set source_side as
    } else {
        set drain_side as
        set source_side ad
    }
    dict incr group count $count
    dict set group $drain_side [expr {[dict get $group $drain_side] + [value $parameter(ad)]}]
    dict set group $source_side [expr {[dict get $group $source_side] + [value $parameter(as)]}]
    set drain_perimeter [string map {a p} $drain_side]
    set source_perimeter [string map {a p} $source_side]
    dict set group $drain_perimeter [expr {[dict get $group $drain_perimeter] + [value $parameter(pd)]}]
    dict set group $source_perimeter [expr {[dict get $group $source_perimeter] + [value $parameter(ps)]}]
    set fingers($key) $group
    incr devices $count
}

# One merged device line, and its missing fringe when it has several fingers
proc write_device {out name key suffix} {
    global fingers fringe_per_um
    lassign $key model gate bulk width length
    set group $fingers($key)
    set count [dict get $group count]
    set extra {}
    foreach {parameter text} [dict get $group rest] {
        if {$parameter ni {w l as ad ps pd ng m}} {
            append extra " $parameter=$text"
        }
    }
    puts $out [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g%s" \
        $name [dict get $group drain] $gate [dict get $group source] $bulk $model \
        [expr {$count * $width}] $length $count \
        [dict get $group ad] [dict get $group pd] [dict get $group as] [dict get $group ps] $extra]
    if {$count > 1} {
        set missing [expr {($count - 1) * $fringe_per_um($model) * $width * 1e6}]
        foreach side {drain source} {
            puts $out [format "Cfringe%s%s %s %s %.6g" $suffix [string index $side 0] \
                $gate [dict get $group $side] $missing]
        }
    }
}

set out [open $merged_path w]
foreach line $head {
    puts $out $line
}

if {[llength $gates]} {
    set merged 0
    foreach item $body {
        lassign $item kind value
        if {$kind eq "line"} {
            puts $out $value
        } elseif {[dict get $fingers($value) count] == 1} {
            puts $out [dict get $fingers($value) line]
        } else {
            set name [dict get $fingers($value) name]
            write_device $out $name $value $name
            incr merged
        }
    }
    close $out
    puts "merge_fingers: $devices fingers on [join $gates {, }] into $merged devices and [expr {[llength $groups] - $merged}] single fingers in $merged_path"
    exit 0
}

set index 0
foreach key $groups {
    write_device $out X$index $key $index
    incr index
}
foreach line $tail {
    puts $out $line
}
close $out
puts "merge_fingers: $devices fingers into $index devices in $merged_path"
