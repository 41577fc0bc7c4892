# Supply rating table from the device stress of make rating's runs
#
#   tclsh scripts/rating.tcl LIMIT FIXED FOLDER BENCH...

lassign $argv limit fixed folder
set benches [lrange $argv 3 end]
if {![string is double -strict $limit] || ![string is double -strict $fixed] || $folder eq "" || ![llength $benches]} {
    puts stderr "rating: usage: tclsh scripts/rating.tcl LIMIT FIXED FOLDER BENCH..."
    exit 2
}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Worst stress of every run, keyed by bench and supply pair. Every folder
# under FOLDER holds the output of one signoff sim; deck benches print
# their stress from the post script, command benches in their own log.
# Every bench must have run at every supply pair found.
set worst [dict create]
set points {}
if {[catch {
    set sweeps [lsort [glob -nocomplain -directory $folder -type d *]]
    if {![llength $sweeps]} {
        error "rating: no runs under $folder"
    }
    foreach sweep $sweeps {
        set count 0
        foreach bench $benches {
            set runs [glob -nocomplain -directory [file join $sweep spec $bench] -type d *]
            incr count [llength $runs]
            foreach run $runs {
                set supplies [measure::run_supplies [file tail $run]]
                set log [file join $run post.log]
                if {![file exists $log]} {
                    set log [file join $run command.log]
                }
                dict set worst $bench $supplies [measure::worst_logged_stress $log]
                lappend points $supplies
            }
        }
        if {!$count} {
            error "rating: no runs of [join $benches {, }] under $sweep"
        }
    }
    set points [lsort -unique $points]
    foreach bench $benches {
        foreach supplies $points {
            if {![dict exists $worst $bench $supplies]} {
                error "rating: no $bench run at VDD [lindex $supplies 0] V and VDDPA [lindex $supplies 1] V"
            }
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

# One table for each way of moving the supplies: both together, VDDPA with
# VDD at FIXED, and VDD with VDDPA at FIXED
proc view {title points benches worst limit moved} {
    if {[llength $points] < 2} {
        return
    }
    puts ""
    puts "$title"
    puts ""
    puts "| VDD (V) | VDDPA (V) | [join [lmap bench $benches {string cat $bench { (V)}}] { | }] |"
    puts "|---|---|[string repeat ---| [llength $benches]]"
    set overall {}
    foreach supplies [lsort -real -index $moved $points] {
        set cells {}
        set highest 0.0
        foreach bench $benches {
            lassign [dict get $worst $bench $supplies] volts device
            lappend cells [format "%.3f %s" $volts $device]
            set highest [expr {max($highest, $volts)}]
        }
        puts "| [join $supplies { | }] | [join $cells { | }] |"
        lappend overall [list [lindex $supplies $moved] $highest]
    }
    set held [measure::largest_held $overall $limit]
    set name [expr {$moved ? "VDDPA" : "VDD"}]
    if {$held eq ""} {
        puts "\nNo swept supply holds every stress row at $limit V."
    } else {
        puts "\nLargest swept $name at which every stress row holds ($limit V): $held V"
    }
    foreach bench $benches {
        set rows [lmap supplies $points {list [lindex $supplies $moved] [lindex [dict get $worst $bench $supplies] 0]}]
        set held [measure::largest_held $rows $limit]
        puts "  $bench alone: [expr {$held eq {} ? {none} : "$held V"}]"
    }
}

proc select {points test} {
    global fixed
    lmap supplies $points {
        lassign $supplies vdd vddpa
        if {[expr $test]} {set supplies} else continue
    }
}

puts "Device stress at the ff process and -40 C, worst device of each bench (limit $limit V)"
view "VDD = VDDPA" [select $points {$vdd == $vddpa}] $benches $worst $limit 0
view "VDDPA moved, VDD at $fixed V" [select $points {$vdd == $fixed}] $benches $worst $limit 1
view "VDD moved, VDDPA at $fixed V" [select $points {$vddpa == $fixed}] $benches $worst $limit 0
